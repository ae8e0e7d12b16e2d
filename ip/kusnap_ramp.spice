* kusnap ramp: charge and discharge switches into the timing capacitor
.subckt kusnap_ramp vdd vss vbp vbn clk enb vc

* charge path
* twin of the charge-bias diode xpc; w/l 8 leaves it 0.27 v of vsg at tt, so it keeps its vds up to vhl
xsource source vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* l=1.5 holds its off leakage near 1 nA at ff and 70 c (a 0.35 um lvt pfet leaks 80 nA), and it still passes 84 nA at ss and 0 c
xcharge vc clk source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge path
* l=0.5 because a 0.15 um lvt nfet passes under 20 nA at ss and 0.57 v
xdischarge vc clk sink vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twin of the discharge-bias diode xnd; w/l 8 with 32 um2 of gate for matching to the diode
xsink sink vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* enable reset
* l=0.5 keeps its off leakage near 10 pA at ff and 70 c
xreset vc enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timing capacitor
* about 1.1 pf: f(0) near 21.7 khz at tt, 27 c, 0.60 v with the trigger's 0.22 v window
xct vc vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2

cw_source source vss 2f
cw_sink sink vss 2f
.ends kusnap_ramp
