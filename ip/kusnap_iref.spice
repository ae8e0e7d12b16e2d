* kusnap current reference

* ngspice drops the temperature coefficient of res_xhigh_po, so the model card's tc1 and tc2 are applied
* to the length here. rtemp must be set by every deck to its own temperature.
.subckt kusnap_rtc r0 r1 sub w=1 l=10
xr r0 r1 sub sky130_fd_pr__res_xhigh_po w={w} l={l*(1 - 2.47e-3*(rtemp-25) + 2.7e-6*(rtemp-25)**2)}
.ends kusnap_rtc

.subckt kusnap_iref vdd vss en enb iout hold

* beta multiplier
xmirror vdd vss vbp vbn vr iout kusnap_refmirror
xr vr vss vss kusnap_rtc w=0.35 l=583 $ 4.3 Mohm, 14 nA a leg at tt with phi*ln 8 and the mirror offsets across it

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold off while en is low
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its leakage never feeds the k device at ff, 70 c
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffo iout enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up leg
* st is high in the zero-current state and latched low once the dac input conducts. While it is high,
* hold is high and xinj sinks a fixed current from vbp, so xp2 slews vbn and xp3 slews the dac line.
* xdet copies the dac input diode and trips st once the dac current passes about 1/36 of the mirror current
* (xcopy through xlatch). st then latches low, and no start-up current flows while the reference runs.

* zero-state sense: on only while vbp - vbn is large, stacked so that it passes 0.2 na at ff, 70 c once running
xsup su vbn vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup2 st vbn su vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip comparator
* the dac input diode's length, so the copy tracks it over process; 1/4.25 of its width
xdet st iout vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1/152 of xp1
xcopy sc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch st stb sc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injector
* 88 na at ss, 0.57 v, 0 c and 0.59 ua at ff, 0.63 v, 70 c with hold at vdd; l=4 keeps its leakage from vbp near 5 pa
xinj vbp hold si vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xine si en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset while en is low; l=8 keeps its leakage into st near 0.05 na at ff, 70 c
xstr st en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up state
* The devices are too slow to set the latch while vdd ramps at ss and 0 c, so these capacitors do: st and
* hold follow vdd, and stb stays at vss.
xcst st vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcstb stb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xchold hold vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* hold driver
xstbp stb st vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstbn stb st vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=2: a 0.5 um lvt pfet leaks 7 na at ff, 70 c with hold low
xholdp hold stb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn hold stb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_vbp vbp vss 5f
cw_vbn vbn vss 5f
cw_vr vr vss 3f
cw_st st vss 2f
cw_si si vss 1f
cw_su su vss 1f
cw_sc sc vss 1f
cw_stb stb vss 1f
.ends kusnap_iref
