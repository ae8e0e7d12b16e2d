* kusnap current reference

* ngspice drops the temperature coefficient of res_xhigh_po, so the model card's tc1 and tc2 are applied
* to the length here. rtemp must be set by every deck to its own temperature.
.subckt kusnap_rtc r0 r1 sub w=1 l=10
xr r0 r1 sub sky130_fd_pr__res_xhigh_po w={w} l={l*(1 - 2.47e-3*(rtemp-25) + 2.7e-6*(rtemp-25)**2)}
.ends kusnap_rtc

.subckt kusnap_iref vdd vss en enb iout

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
* xsup senses vbp - vbn, which is near vdd only in the zero-current state and well below it once the
* loop runs. Its drain current also comes through xp1, so it kicks the loop by itself as well.
xsup st vbn vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its running current stays far below the reference current
xsun st vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode current holds st low
xinj vbp st si vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls vbp down, so xp3 slews the dac gate line
xine si en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstr st en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ presets st while en is low, so the leg fires as en rises

* wire loads
cw_vbp vbp vss 5f
cw_vbn vbn vss 5f
cw_vr vr vss 3f
cw_st st vss 2f
cw_si si vss 1f
.ends kusnap_iref
