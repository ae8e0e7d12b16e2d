* kusnap schmitt trigger: six-transistor inverting trigger in weak inversion
.subckt kusnap_schmitt vdd vss in out fb

* input pair
* weak pfet so that vhl sits near 0.47 v (predicted 0.45 v at tt, 0.60 v, 27 c)
xm1 out in p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide nfet for the current at the vlh trip (predicted vlh 0.19 v)
xm2 out in n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degeneration diodes
* sets vlh through v(p) near 0.40 v
xm5 p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sets vhl through v(n) near 0.25 v
xm6 n n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bypasses gated by fb
* shorts m6 while clk is high
xm3 n fb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shorts m5 while clk is low
xm4 p fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_p p vss 1f
cw_n n vss 1f
.ends kusnap_schmitt
