* kusnap bracket: whole timer at code 0 and at code 63
.include ../ip/kusnap_iref.spice
.include ../ip/kusnap.spice
.param rtemp=27

vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 2u 0 2.1u {vdd})

* code 0
ren0 ensrc en0 10k
rlow0 0 low0 10k
xdut0 vdd 0 en0 low0 low0 low0 low0 low0 low0 clk0 kusnap
xff0 clk0 0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
cl0 clk0 0 20f

* code 63
ren63 ensrc en63 10k
vhigh highsrc 0 pwl(0 0 100n {vdd})
rhigh0 highsrc trim63_0 10k
rhigh1 highsrc trim63_1 10k
rhigh2 highsrc trim63_2 10k
rhigh3 highsrc trim63_3 10k
rhigh4 highsrc trim63_4 10k
rhigh5 highsrc trim63_5 10k
xdut63 vdd 0 en63 trim63_0 trim63_1 trim63_2 trim63_3 trim63_4 trim63_5 clk63 kusnap
xff63 clk63 0 0 0 vdd vdd q63 sky130_fd_sc_hd__dfxtp_1
cl63 clk63 0 20f

* 50 ns steps at reltol 1e-4, because coarser steps move the trigger's slow trip by up to 3 %
.options reltol=1e-4

.control
alterparam rtemp = $temp
reset
save v(vdd) v(clk0) v(clk63)
tran 50n 450u 0 50n
let half = 0.5 * v(vdd)[0]

* three whole periods once the start-up leg's overdrive of the dac gate line has settled
meas tran start0 when v(clk0)=$&half rise=1 td=100u
meas tran stop0 when v(clk0)=$&half rise=4 td=100u
meas tran start63 when v(clk63)=$&half rise=1 td=100u
meas tran stop63 when v(clk63)=$&half rise=4 td=100u
let f_code0_khz = 3e-3 / (stop0 - start0)
let f_code63_khz = 3e-3 / (stop63 - start63)
print f_code0_khz f_code63_khz
.endc
.end
