* kusnap schmitt trigger and buffer on a 1 pf ramp
* run from the project root: ngspice -b bench/schmitt_block.spice; for the other corners change the
* .lib section, .temp and vdd (ss 0 0.57, ff 70 0.63, and ff 70 0.57 for the window)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=0.6
.param slew=19n
.include ip/kusnap_schmitt.spice
.include ip/kusnap_buf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ramp
* the charge current reverses smoothly with clk and fades within 30 mV of either rail, as the ramp's
* switches and saturating source and sink do
vdd vdd 0 {vdd}
vtrigger vdd vdd_trigger 0
vbuffer vdd vdd_buffer 0
xct vc 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
bramp 0 vc i={slew} * ((1 - exp((v(vc) - {vdd}) / 0.03)) / (1 + exp((v(clk) - 0.5 * {vdd}) / 0.02))
+ - (1 - exp(-v(vc) / 0.03)) / (1 + exp(-(v(clk) - 0.5 * {vdd}) / 0.02)))
xst vdd_trigger 0 vc x clk kusnap_schmitt
xbuf vdd_buffer 0 x clk kusnap_buf
cw_x x 0 2f
cw_clk clk 0 5f
xflop clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cload clk 0 20f

* static thresholds
vslow slow_source 0 pwl(0 0 20m {vdd} 40m 0)
rslow slow_source slow_in 10k
xst_static vdd 0 slow_in slow_x slow_clk kusnap_schmitt
xbuf_static vdd 0 slow_x slow_clk kusnap_buf
cload_static slow_clk 0 25f

.ic v(vc)=0
.control
set num_threads=1
save v(vdd) v(vc) v(x) v(clk) v(slow_source) v(slow_x) i(vtrigger) i(vbuffer)
tran 10u 40m
let half = 0.5 * v(vdd)[0]
meas tran t_hl when v(slow_x)=$&half fall=1
meas tran t_lh when v(slow_x)=$&half rise=1
meas tran vhl find v(slow_source) at=t_hl
meas tran vlh find v(slow_source) at=t_lh
let vhl_mv = 1e3 * vhl
let vlh_mv = 1e3 * vlh
let hyst_mv = vhl_mv - vlh_mv
print vhl_mv vlh_mv hyst_mv

reset
tran 2n 600u
let half = 0.5 * v(vdd)[0]
let low_level = 0.2 * half
let high_level = 1.8 * half
let vhl_now = tran1.vhl
let vlh_now = tran1.vlh
meas tran t_start when v(clk)=$&half rise=2
meas tran t_stop when v(clk)=$&half rise=4
meas tran crossing_up when v(vc)=$&vhl_now rise=3
meas tran edge_up when v(clk)=$&half rise=3
meas tran crossing_down when v(vc)=$&vlh_now fall=3
meas tran edge_down when v(clk)=$&half fall=3
meas tran vc_top max v(vc) from=t_start to=t_stop
meas tran vc_bottom min v(vc) from=t_start to=t_stop
meas tran trigger_avg avg i(vtrigger) from=t_start to=t_stop
meas tran buffer_avg avg i(vbuffer) from=t_start to=t_stop
meas tran clk_high max v(clk) from=t_start to=t_stop
meas tran clk_low min v(clk) from=t_start to=t_stop
meas tran clk_rise trig v(clk) val=$&low_level rise=3 targ v(clk) val=$&high_level rise=3
meas tran clk_fall trig v(clk) val=$&high_level fall=3 targ v(clk) val=$&low_level fall=3
let delay_hl_ns = 1e9 * (edge_up - crossing_up)
let delay_lh_ns = 1e9 * (edge_down - crossing_down)
let f_khz = 2e-3 / (t_stop - t_start)
let trigger_na = 1e9 * trigger_avg
let buffer_na = 1e9 * buffer_avg
let swing_mv = 1e3 * (vc_top - vc_bottom)
let clk_rise_ns = 1e9 * clk_rise
let clk_fall_ns = 1e9 * clk_fall
print delay_hl_ns delay_lh_ns f_khz trigger_na buffer_na swing_mv clk_rise_ns clk_fall_ns clk_high clk_low
.endc
.end
