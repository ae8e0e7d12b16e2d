* kusnap startup: first full clock period after a 10 us supply ramp and after a long enable low, and the first edge after enable, codes 0 and 63
.include ../ip/kusnap_iref.spice
.include ../ip/kusnap.spice
.param rtemp=27

* supply, and the code 63 pins following the ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vhigh highsrc 0 pwl(0 0 10u {vdd})

* en follows the ramp, falls at 350 us and rises again 1 ms later with 100 ns edges
ven ensrc 0 pwl(0 0 10u {vdd} 350u {vdd} 350.1u 0 1.35m 0 1.3501m {vdd})

* code 0
ren0 ensrc en0 10k
rlow0 0 low0 10k
xdut0 vdd 0 en0 low0 low0 low0 low0 low0 low0 clk0 kusnap
xff0 clk0 0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
cl0 clk0 0 20f

* code 63
ren63 ensrc en63 10k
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
save v(vdd) v(en0) v(en63) v(clk0) v(clk63) v(xdut0.vc)
tran 50n 1.67m 0 50n
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]

* time from the start of the ramp, rising edge to rising edge after 90 % of vdd
meas tran end0 when v(clk0)=$&half rise=2 td=9u
meas tran end63 when v(clk63)=$&half rise=2 td=9u
let t_first_us = 1e6 * end0
print t_first_us
let t_first_us = 1e6 * end63
print t_first_us

* code 0 for the datasheet: vc every 4 us to 240 us, and the times at which clk crosses half the
* supply. signoff keeps one of equal values printed under a name, so clk at its rail can't be sampled.
let wave_step = 4e-6
let wave_index = 1
while wave_index <= 60
  let wave_at = wave_index * wave_step
  meas tran wave_vc find v(xdut0.vc) at=$&wave_at
  let wave_time_us = 1e6 * wave_at
  let wave_vc_mv = 1e3 * wave_vc
  print wave_time_us wave_vc_mv
  let wave_index = wave_index + 1
end
let wave_clk = v(clk0)
let wave_last = length(time) - 1
let wave_index = 1
while wave_index <= wave_last
  if time[wave_index] > 60 * wave_step
    break
  end
  let wave_before = wave_clk[wave_index - 1] - half
  let wave_after = wave_clk[wave_index] - half
  if wave_before * wave_after < 0
    let wave_t0 = time[wave_index - 1]
    let wave_t1 = time[wave_index]
    let clk_edge_us = 1e6 * (wave_t0 + (wave_t1 - wave_t0) * wave_before / (wave_before - wave_after))
    print clk_edge_us
  end
  let wave_index = wave_index + 1
end

* restart: time from the en edge at the pin
meas tran on0 when v(en0)=$&half rise=1 td=1m
meas tran on63 when v(en63)=$&half rise=1 td=1m
meas tran again0 when v(clk0)=$&half rise=2 td=$&on0
meas tran again63 when v(clk63)=$&half rise=2 td=$&on63
let t_restart_us = 1e6 * (again0 - on0)
print t_restart_us
let t_restart_us = 1e6 * (again63 - on63)
print t_restart_us

* wake-up: en edge to the first rising clk edge, which the model's wake-up time is set against
meas tran wake0 when v(clk0)=$&half rise=1 td=$&on0
meas tran wake63 when v(clk63)=$&half rise=1 td=$&on63
let t_first_edge_us = 1e6 * (wake0 - on0)
print t_first_edge_us
let t_first_edge_us = 1e6 * (wake63 - on63)
print t_first_edge_us
.endc
.end
