* kusnap clk_hold: clk held low by hold through a 10 us supply ramp, then released
.include ../ip/kusnap_iref.spice
.param rtemp=27

* hold follows the supply up, as the reference's hold output does, and is released at 40 us
vdd vdd 0 pwl(0 0 10u {vdd})
vhold holdsrc 0 pwl(0 0 10u {vdd} 40u {vdd} 40.1u 0)
rhold holdsrc hold 10k
ren vdd en 10k
rlow 0 low 10k

* the timer's blocks as in the top, at code 0, with hold from the bench in place of the reference's own on the
* ramp reset and the buffer
xiref vdd 0 en enb iref_out ready kusnap_iref
xdac vdd 0 iref_out low low low low low low vbp vbn kusnap_dac
xramp vdd 0 vbp vbn clk hold vc kusnap_ramp
xst vdd 0 vc x clk kusnap_schmitt
xbuf vdd 0 x clk hold kusnap_buf
cw_enb enb 0 4f
cw_iref_out iref_out 0 5f
cw_vbp vbp 0 4f
cw_vbn vbn 0 4f
cw_vc vc 0 3f
cw_x x 0 2f
cw_clk clk 0 5f
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cl clk 0 20f

.options reltol=1e-4

.control
alterparam rtemp = $temp
reset
save v(vdd) v(clk) v(hold) v(x)
tran 20n 50u 0 20n
let supply = v(vdd)[length(v(vdd)) - 1]

* clk while hold is high, against the supply at that instant from 0.1 V up: held_over_half is 1 if
* clk ever crossed half of it, as the counter's flop would take that as an edge
let live = (v(vdd) ge 0.1) * (time le 40u)
let share = 100 * live * v(clk) / (v(vdd) + 1e-3)
let held_max_pct = vecmax(share)
let held_over_half = vecmax(share gt 50)

* highest clk in the 10 us after hold is released
meas tran released_top max v(clk) from=40u to=50u
let release_max_pct = 100 * released_top / supply
print held_over_half held_max_pct release_max_pct
.endc
.end
