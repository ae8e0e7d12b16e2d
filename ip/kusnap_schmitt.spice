* kusnap schmitt trigger: six-transistor inverting trigger in weak inversion
* in: the timing capacitor; out: to the buffer; fb: the buffer output clk, which closes the loop (DR1).
* The thresholds are predicted by equations (8) and (12) of the reference, with n and I0 from
* bench/ekv.py at these sizes (ln lambda = -1.7): vhl 0.507 v and vlh 0.258 v at tt and 0.60 v, against
* 0.491 v and 0.287 v simulated.
* The trip speed is set by the current at each trip over the capacitance of out: the pfets are short,
* because a 0.35 um lvt pfet carries about 20x the current per width of a 1 um one, and the nfets are
* wide, because an lvt nfet carries about 2 nA/um at 0.3 V whatever its length.
.subckt kusnap_schmitt vdd vss in out fb

* input pair
* short pfet: slews out within about 0.3 us of the vhl trip at tt
xm1 out in p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wide nfet: sinks the trip current at vlh with only vin on its gate
* drawn as 4 fingers with shared drains, which halves the drain junction on out
xm2 out in n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=3.48 as=3.48 pd=13.16 ps=13.16

* degeneration diodes
* strong enough that v(p) stays near 0.45 v while it feeds the vlh transition
xm5 p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight times m2 keeps v(n) low at the vhl trip, so out falls well below the buffer's threshold;
* drawn as 8 fingers with shared drains
xm6 n n vss vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.5 ad=27.84 as=27.84 pd=196.6 ps=196.6

* bypasses gated by fb
* shorts m6 while clk is high. At l=0.15 the hot end of the drift (70 c, 0.57 v) read about 9 points
* higher at slow and fast; l=0.5 leaks less while off, and w=1.5 holds v(n) down against m6 at ff and
* 70 c, where w=0.42 read 6 points higher
xm3 n fb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* shorts m5 while clk is low. l=0.7 took about 1 point off the cold end of the drift at fast (0 c,
* 0.57 v) against l=0.35 and added it at the hot end; the smallest width keeps the load on clk low
xm4 p fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kusnap_schmitt
