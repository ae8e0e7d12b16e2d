* kusnap output buffer
.subckt kusnap_buf vdd vss in out
* l=1 keeps the crowbar low while the trigger output slews
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the counter flop, 20 ff and the bypass gates in well under 100 ns at ss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kusnap_buf
