* kusnap trips: static trips of the trigger and the buffer's swing on a slow triangle
.include ../ip/kusnap_buf.spice

* 40 ms up and 40 ms down keeps the lag behind the ramp near 1 mV
vdd vdd 0 {vdd}
vin source 0 pwl(0 0 40m {vdd} 80m 0)
rin source in 10k
xst vdd 0 in x clk kusnap_schmitt
xbuf vdd 0 x clk 0 kusnap_buf
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cl clk 0 20f

.control
save v(vdd) v(source) v(x) v(clk)
tran 4u 80m
let half = 0.5 * v(vdd)[0]

* the input where x crosses mid-supply, falling on the way up and rising on the way down
meas tran vhl find v(source) when v(x)=$&half fall=1
meas tran vlh find v(source) when v(x)=$&half rise=1
let vhl_mv = 1e3 * vhl
let vlh_mv = 1e3 * vlh
let hyst_mv = vhl_mv - vlh_mv
let vdd_vhl_mv = 1e3 * (v(vdd)[0] - vhl)

* clk at rest with the input near either rail
meas tran clk_low find v(clk) at=2m
meas tran clk_high find v(clk) at=40m
let clk_low_mv = 1e3 * clk_low
let clk_high_mv = 1e3 * clk_high
print vlh_mv vhl_mv hyst_mv vdd_vhl_mv clk_low_mv clk_high_mv
.endc
.end
