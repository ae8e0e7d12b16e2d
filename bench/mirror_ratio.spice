* kusnap mirror_ratio: the reference mirror alone with its resistor, into a copy of the dac input diode
.include ../ip/kusnap_iref.spice
.param rtemp=27

vdd vdd 0 {vdd}

* a start-up kick: 20 na drawn from vbp for 20 us, then nothing
ikick vbp 0 pwl(0 0 1u 20n 20u 20n 21u 0)

xmirror vdd 0 vbp vbn vr iout kusnap_refmirror
xr vr rb 0 kusnap_rtc w=0.35 l=583
vbranch rb 0 0
vout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=170 l=0.25

.control
alterparam rtemp = $temp
reset
save i(vbranch) i(vout) v(vbp) v(vbn) v(vr)
tran 1u 400u

meas tran ibranch avg i(vbranch) from=350u to=400u
meas tran iout avg i(vout) from=350u to=400u
let ibranch_na = 1e9 * ibranch
let iout_na = 1e9 * iout
let mirror_ratio = iout / ibranch
print ibranch_na iout_na mirror_ratio
.endc
.end
