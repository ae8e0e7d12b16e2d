* kusnap mc_start: power-up at the slow corner, one mismatch sample
.include ../ip/kusnap_iref.spice
.include ../ip/kusnap.spice
.param rtemp=27

* code 0 has the lowest bias currents and the longest period
vdd vdd 0 pwl(0 0 10u {vdd})
ren vdd en 10k
rlow 0 low 10k
xdut vdd 0 en low low low low low low clk kusnap
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cl clk 0 20f

* 50 ns steps at reltol 1e-4, because coarser steps move the trigger's slow trip by up to 3 %
.options reltol=1e-4

.control
alterparam rtemp = $temp
reset
save v(vdd) v(clk) v(xdut.x) v(xdut.vc)
* the first full period ends by about 240 us in every sample at slow, so 450 us holds at least two
tran 50n 450u 0 50n
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
let half = 0.5 * supply

* first full period, from the start of the ramp
let up = 0.9 * supply
meas tran ready when v(vdd)=$&up rise=1
meas tran done when v(clk)=$&half rise=2 td=$&ready
let t_first_us = 1e6 * done
print t_first_us

* clock edges before the first ramp of ct
meas tran ramp when v(xdut.vc)=0.05 rise=1
let high = v(clk) gt half
let change = abs(high[1,last] - high[0,last - 1])
let early = change * (time[1,last] lt ramp)
let early_edges = length(early) * mean(early)
print early_edges

* rising clock edges once the supply is up
let rising = (high[1,last] - high[0,last - 1]) * (time[1,last] gt ready)
let edges = length(rising) * mean(rising gt 0.5)
let full_periods = edges - 1
print full_periods

* thresholds at the last trips
meas tran vhl find v(xdut.vc) when v(xdut.x)=$&half fall=last
meas tran vlh find v(xdut.vc) when v(xdut.x)=$&half rise=last
let hyst_mv = 1e3 * (vhl - vlh)
let vlh_mv = 1e3 * vlh
let vdd_vhl_mv = 1e3 * (supply - vhl)
print hyst_mv vlh_mv vdd_vhl_mv

* swing over whole periods; an edge that overshoots a rail counts as reaching it
meas tran first when v(clk)=$&half rise=1 td=$&ready
meas tran final when v(clk)=$&half rise=last
meas tran low min v(clk) from=$&first to=$&final
meas tran top max v(clk) from=$&first to=$&final
let out_low_pct = 100 * (low + abs(low)) / (2 * supply)
let out_high_pct = 100 * (top - abs(top - supply) + supply) / (2 * supply)
print out_low_pct out_high_pct
.endc
.end
