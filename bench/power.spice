* kusnap power: supply power at code 63 over whole periods, and the supply current with en low
.include ../ip/kusnap_iref.spice
.include ../ip/kusnap.spice
.param rtemp=27

vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 2u 0 2.1u {vdd})
vhigh highsrc 0 pwl(0 0 100n {vdd})

ren ensrc en 10k
rhigh0 highsrc trim0 10k
rhigh1 highsrc trim1 10k
rhigh2 highsrc trim2 10k
rhigh3 highsrc trim3 10k
rhigh4 highsrc trim4 10k
rhigh5 highsrc trim5 10k
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk kusnap

* disabled twin on its own supply
voff vdd_off 0 {vdd}
roff 0 en_off 10k
xoff vdd_off 0 en_off trim0 trim1 trim2 trim3 trim4 trim5 clk_off kusnap

* the counter's flops have their own supply, so only the timer's current is counted
vload vload 0 {vdd}
xff clk 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1
cl clk 0 20f
xff_off clk_off 0 0 0 vload vload q_off sky130_fd_sc_hd__dfxtp_1
cl_off clk_off 0 20f

* 50 ns steps at reltol 1e-4, because coarser steps move the trigger's slow trip by up to 3 %
.options reltol=1e-4

.control
alterparam rtemp = $temp
reset
save v(vdd) v(clk) i(vdd) i(voff) v(xdut.vc)
* the first period at ss and 0 c ends near 220 us, so the window starts at 250 us
tran 50n 450u 0 50n
let half = 0.5 * v(vdd)[0]

* three whole periods after the bias lines have settled
meas tran start when v(clk)=$&half rise=1 td=250u
meas tran stop when v(clk)=$&half rise=4 td=250u
meas tran supply avg i(vdd) from=$&start to=$&stop
let p_nw = -1e9 * supply * v(vdd)[0]
print p_nw

* ramp extremes and clock edges in the same periods; the trip delays show as overshoot of vc
let low_level = 0.2 * half
let high_level = 1.8 * half
meas tran vc_top max v(xdut.vc) from=$&start to=$&stop
meas tran vc_bottom min v(xdut.vc) from=$&start to=$&stop
meas tran clk_rise trig v(clk) val=$&low_level rise=2 td=250u targ v(clk) val=$&high_level rise=2 td=250u
meas tran clk_fall trig v(clk) val=$&high_level fall=2 td=250u targ v(clk) val=$&low_level fall=2 td=250u
let vc_top_mv = 1e3 * vc_top
let vc_bottom_mv = 1e3 * vc_bottom
let clk_rise_ns = 1e9 * clk_rise
let clk_fall_ns = 1e9 * clk_fall
print vc_top_mv vc_bottom_mv clk_rise_ns clk_fall_ns

* the idle current is read from the transient: a failed operating point would become a transient
* one silently and could leave the trigger and buffer between states
meas tran idle avg i(voff) from=300u to=450u
let i_disabled_na = -1e9 * idle
print i_disabled_na
.endc
.end
