* kusnap dac_steps: charging current at codes 0, 31, 32 and 63, reference to ramp
.include ../ip/kusnap_iref.spice
.param rtemp=27

* each code has its own reference, dac and ramp, with vc held at mid-supply and clk low
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 2u 0 2.1u {vdd})
vhigh high 0 pwl(0 0 100n {vdd})
rclk 0 clk 10k

ren0 ens en0 10k
rlow0 0 low0 10k
xiref0 vdd 0 en0 enb0 iout0 hold0 kusnap_iref
xdac0 vdd 0 iout0 low0 low0 low0 low0 low0 low0 vbp0 vbn0 kusnap_dac
xramp0 vdd 0 vbp0 vbn0 clk hold0 vc0 kusnap_ramp
vc0 vc0 0 {vdd/2}

ren31 ens en31 10k
rhigh31 high on31 10k
rlow31 0 off31 10k
xiref31 vdd 0 en31 enb31 iout31 hold31 kusnap_iref
xdac31 vdd 0 iout31 on31 on31 on31 on31 on31 off31 vbp31 vbn31 kusnap_dac
xramp31 vdd 0 vbp31 vbn31 clk hold31 vc31 kusnap_ramp
vc31 vc31 0 {vdd/2}

ren32 ens en32 10k
rhigh32 high on32 10k
rlow32 0 off32 10k
xiref32 vdd 0 en32 enb32 iout32 hold32 kusnap_iref
xdac32 vdd 0 iout32 off32 off32 off32 off32 off32 on32 vbp32 vbn32 kusnap_dac
xramp32 vdd 0 vbp32 vbn32 clk hold32 vc32 kusnap_ramp
vc32 vc32 0 {vdd/2}

ren63 ens en63 10k
rhigh63 high on63 10k
xiref63 vdd 0 en63 enb63 iout63 hold63 kusnap_iref
xdac63 vdd 0 iout63 on63 on63 on63 on63 on63 on63 vbp63 vbn63 kusnap_dac
xramp63 vdd 0 vbp63 vbn63 clk hold63 vc63 kusnap_ramp
vc63 vc63 0 {vdd/2}

.control
alterparam rtemp = $temp
reset
save i(vc0) i(vc31) i(vc32) i(vc63)
tran 1u 400u

* the charging current flows into each vc source at its positive node
meas tran i0 avg i(vc0) from=350u to=400u
meas tran i31 avg i(vc31) from=350u to=400u
meas tran i32 avg i(vc32) from=350u to=400u
meas tran i63 avg i(vc63) from=350u to=400u
let ich_code0_na = 1e9 * i0
let ich_code31_na = 1e9 * i31
let ich_code32_na = 1e9 * i32
let ich_code63_na = 1e9 * i63
let dac_ratio = i63 / i0
let carry_step_pct = 100 * (i32 / i31 - 1)
print ich_code0_na ich_code31_na ich_code32_na ich_code63_na dac_ratio carry_step_pct
.endc
.end
