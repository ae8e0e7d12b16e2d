* kusnap schmitt trigger: six-transistor inverting trigger in weak inversion
* in: the timing capacitor; out: to the buffer; fb: the buffer output clk, which closes the loop (DR1).
* Sizes follow equations (8) and (12) of the reference with n and I0 from bench/ekv.py at these sizes.
* The trip speed is set by the current at each trip over the capacitance of out: the pfets are short,
* because a 0.35 um lvt pfet carries about 20x the current per width of a 1 um one, and the nfets are
* wide, because an lvt nfet carries about 2 nA/um at 0.3 V whatever its length.
.subckt kusnap_schmitt vdd vss in out fb

* input pair
* short pfet: strong enough at vdd - vhl = 0.12 v to slew out within 1 us at the code-63 ramp
xm1 out in p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide nfet: sinks the trip current at vlh with only vin on its gate; with m6 sets vhl near 0.48 v
xm2 out in n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* degeneration diodes
* sets v(p) near 0.38 v at the vlh trip, and with m1 vlh near 0.21 v
xm5 p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice m2: keeps v(n) low at the vhl trip, so out falls well below the buffer's threshold
xm6 n n vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* bypasses gated by fb
* shorts m6 while clk is high; at a full 0.6 v gate it carries microamps against nanoamps in m6
xm3 n fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* shorts m5 while clk is low; the smallest gate keeps the load on clk low
xm4 p fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_p p vss 1f
cw_n n vss 2f
cw_out out vss 1f
.ends kusnap_schmitt
