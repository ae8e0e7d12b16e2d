* kusnap ramp: charge and discharge switches into the timing capacitor
.subckt kusnap_ramp vdd vss vbp vbn clk enb vc

* charge path
* twin of the charge-bias diode xpc. l=8 holds the current within 5 % from vlh to vhl at every corner,
* down to 90 mv of vdd - vhl at fast; l=4.5 lost 7.7 % there. Its 512 um2 of gate on vbp is slewed by the
* dac current alone and sets the first period at slow, code 0.
xsource source vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.6 ps=128.6
* l=1.5 holds its off leakage near 1 nA at ff and 70 c (a 0.35 um lvt pfet leaks 80 nA), and it still passes 84 nA at ss and 0 c
xcharge vc clk source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge path
* l=0.5 because a 0.15 um lvt nfet passes under 20 nA at ss and 0.57 v
xdischarge vc clk sink vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the w/l of the discharge-bias diode xnd, 128 um2 for matching
xsink sink vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* enable reset
* l=0.5 keeps its off leakage near 10 pA at ff and 70 c
xreset vc enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timing capacitor
* about 1.1 pf: f(0) near 21.6 khz and f(63) near 51 khz at tt, 27 c, 0.60 v with the trigger's 0.2 v window
xct vc vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2

cw_source source vss 2f
cw_sink sink vss 2f
.ends kusnap_ramp
