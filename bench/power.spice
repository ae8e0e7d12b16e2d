* kusnap power: supply power at code 63 over whole periods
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

* the counter's flop has its own supply, so only the timer's current is counted
vload vload 0 {vdd}
xff clk 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1
cl clk 0 20f

* 50 ns steps at reltol 1e-4, because coarser steps move the trigger's slow trip by up to 3 %
.options reltol=1e-4

.control
alterparam rtemp = $temp
reset
save v(vdd) v(clk) i(vdd)
tran 50n 250u 0 50n
let half = 0.5 * v(vdd)[0]

* three whole periods after the bias lines have settled
meas tran start when v(clk)=$&half rise=1 td=100u
meas tran stop when v(clk)=$&half rise=4 td=100u
meas tran supply avg i(vdd) from=$&start to=$&stop
let p_nw = -1e9 * supply * v(vdd)[0]
print p_nw
.endc
.end
