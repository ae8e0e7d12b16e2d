* kusnap output buffer: three tapered inverters, inverting overall
* The first stage is small, so that the trigger output sees little load, and its threshold (0.42 v at tt)
* lies between v(n) at the vhl trip and v(p) at the vlh trip. The last stage drives the counter flop,
* 20 ff of wire and the trigger's bypass gates.
.subckt kusnap_buf vdd vss in out

* first stage: about 2 ff of gate on the trigger output
xp1 b1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=0.5 weakens the nfet against the pfet, so the threshold stays under v(p) at the slow corner
xn1 b1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage: twice the first
xp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third stage: edges of about 20 ns into 25 ff at tt
xp3 out b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 out b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
.ends kusnap_buf
