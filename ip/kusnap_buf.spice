* kusnap output buffer: three tapered stages, inverting overall, clk held low while hold is high
* A 0.35 um lvt pfet leaks about 115 nA/um at ff and 70 c, so every pfet that is off while the timer
* is disabled sits under a long header gated by hold. The headers carry the whole pull-up current in
* running, so they are sized for the edges at ss and 0 c; their gates load hold with about 16 um2.
.subckt kusnap_buf vdd vss in out hold

* first stage: about 2 ff of gate on the trigger output
* its threshold (0.42 v at tt) lies between v(n) at the vhl trip and v(p) at the vlh trip
xh1 s1 hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.6 nA off at ff and 70 c; it lowers this stage's threshold by 8 mV there, which moves vhl up 1 mV
xp1 b1 in s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=0.5 weakens the nfet against the pfet, so the threshold stays under v(p) at the slow corner
xn1 b1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
xp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off for half of every period: 7 nA at ff and 70 c against 108 nA at w=0.84 l=0.35
* l=0.3 carries four times the current of l=0.15 at ss and 0 c for little more gate on b1
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third stage: nor of b2 and hold into the counter flop, 20 ff of wire and the ramp and bypass gates
* rise is set by the header, about 170 ns at ss and 0 c and 26 ns at tt
xh3 s3 hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.6 nA off at ff, 70 c
xp3 out b2 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.5 cuts its running leakage at ff to 16 nA
xn3 out b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fall about 45 ns at ss and 0 c
* pulls clk low from the start of a supply ramp, whatever the trigger holds
xc3 out hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
.ends kusnap_buf
