* kusnap ref_start: reference with the whole dac load, after power-up and after enable
.include "../ip/kusnap_iref.spice"
.param rtemp=27

* supply, 10 us ramp; the reference has a source of its own, so its current is read there
vdd vdd 0 pwl(0 0 10u {vdd})
vddref vddref 0 pwl(0 0 10u {vdd})

* en through 10 kohm, low from 200 us to 230 us
ven ens 0 pwl(0 0 10u {vdd} 200u {vdd} 200.1u 0 230u 0 230.1u {vdd})
ren ens en 10k

* code 25 through 10 kohm
vhi his 0 pwl(0 0 10u {vdd})
rt0 his trim0 10k
rt1 0 trim1 10k
rt2 0 trim2 10k
rt3 his trim3 10k
rt4 his trim4 10k
rt5 0 trim5 10k

* reference and dac
xiref vddref 0 en enb iout hold kusnap_iref
* hold's load in the timer: the buffer's two headers (16 um2 of gate), its clk pull-down and the ramp reset
chold hold 0 140f
xdac vdd 0 iout trim0 trim1 trim2 trim3 trim4 trim5 vbp vbn kusnap_dac
cvbp vbp vdd 100f
cvbn vbn 0 100f

* a second reference and dac on a 10 ms supply ramp, en following the supply
vslow vslow 0 pwl(0 0 10m {vdd})
vslowref vslowref 0 pwl(0 0 10m {vdd})
rens vslow ens2 10k
rslow1 vslow his2 10k
xiref2 vslowref 0 ens2 enb2 iout2 hold2 kusnap_iref
chold2 hold2 0 140f
xdac2 vslow 0 iout2 his2 0 0 his2 his2 0 vbp2 vbn2 kusnap_dac
cvbp2 vbp2 vslow 100f
cvbn2 vbn2 0 100f

.control
alterparam rtemp = $temp
reset
save v(vdd) v(en) i(vddref)
tran 0.1u 400u

let supply = v(vdd)/v(vdd)[length(v(vdd))-1]
let enable = v(en)/v(vdd)[length(v(vdd))-1]

* power-up window
meas tran iref_up find i(vddref) at=195u
let dev = abs(i(vddref)/iref_up - 1)
meas tran t_last when dev=0.05 cross=last to=199u
meas tran t_supply when supply=0.9 rise=1
let t_settle_us = (t_last - t_supply)*1e6
let iref_na = -iref_up*1e9
set iref_settled = $&iref_up
print t_settle_us iref_na

* enable window
meas tran iref_en find i(vddref) at=395u
let dev_en = abs(i(vddref)/iref_en - 1)
meas tran t_last_en when dev_en=0.05 cross=last from=231u
meas tran t_enable when enable=0.5 rise=1 from=220u
let t_settle_us = (t_last_en - t_enable)*1e6
print t_settle_us

* slow ramp: the current 300 us after the ramp against that of the 10 us ramp, settled
save i(vslowref)
tran 1u 10.3m 0 2u
meas tran islow find i(vslowref) at=10.3m
let slow_ramp_dev_pct = 100*abs(islow/$iref_settled - 1)
print slow_ramp_dev_pct
.endc
.end
