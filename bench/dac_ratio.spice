* kusnap dac_ratio: the dac alone at codes 0 and 63, fed a fixed input current, into the ramp's source and sink
.include ../ip/kusnap_ramp.spice

* the reference's output near its typical value; the ratio hardly moves with it
.param iin=40n

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rlow 0 low 10k
rhigh high on 10k
rclk 0 clk 10k

* code 0
iin0 vdd in0 pwl(0 0 1u {iin})
xdac0 vdd 0 in0 low low low low low low vbp0 vbn0 kusnap_dac
xramp0 vdd 0 vbp0 vbn0 clk low vc0 kusnap_ramp
vc0 vc0 0 {vdd/2}

* code 63
iin63 vdd in63 pwl(0 0 1u {iin})
xdac63 vdd 0 in63 on on on on on on vbp63 vbn63 kusnap_dac
xramp63 vdd 0 vbp63 vbn63 clk low vc63 kusnap_ramp
vc63 vc63 0 {vdd/2}

.control
save i(vc0) i(vc63)
tran 1u 200u

* the charging current flows into each vc source at its positive node
meas tran i0 avg i(vc0) from=150u to=200u
meas tran i63 avg i(vc63) from=150u to=200u
let ich_code0_na = 1e9 * i0
let ich_code63_na = 1e9 * i63
let dac_ratio = i63 / i0
print ich_code0_na ich_code63_na dac_ratio
.endc
.end
