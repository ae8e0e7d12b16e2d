* kusnap rtc: the reference resistor's temperature coefficient as the benches apply it
.include ../ip/kusnap_iref.spice
.param rtemp=27

* the reference resistor alone, fed 10 nA
iforce 0 top 10n
xr top 0 0 kusnap_rtc w=0.35 l=583

.control
alterparam rtemp = 25
reset
op
alterparam rtemp = 70
reset
op
alterparam rtemp = 0
reset
op

* the card gives 1 - 2.47e-3 dt + 2.7e-6 dt^2 about 25 c: 0.8943 at 70 c and 1.0634 at 0 c
let r25_mohm = op1.top / 10n / 1e6
let ratio_hot = op2.top / op1.top
let ratio_cold = op3.top / op1.top
print r25_mohm ratio_hot ratio_cold
.endc
.end
