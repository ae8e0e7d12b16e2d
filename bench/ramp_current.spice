* kusnap ramp_current: charging and discharging currents held at the trigger's static trips
.include ../ip/kusnap_iref.spice
.param rtemp=27
.param vlow=0.25
.param vhigh=0.45

vdd vdd 0 {vdd}

* trigger and buffer on a slow triangle, for the static trips
vsweep sweep 0 pwl(0 0 10m {vdd} 20m 0)
rsweep sweep tin 10k
xst vdd 0 tin tx tclk kusnap_schmitt
xbuf vdd 0 tx tclk 0 kusnap_buf
xff tclk 0 0 0 vdd vdd tq sky130_fd_sc_hd__dfxtp_1
ctclk tclk 0 20f

* reference, dac and ramp at code 0 until 390 us, then at code 63; the bias lines take about 60 us
* to settle after the change
ven ens 0 {vdd}
ren ens en 10k
vcode codes 0 pwl(0 0 390u 0 390.1u {vdd})
rt0 codes trim0 10k
rt1 codes trim1 10k
rt2 codes trim2 10k
rt3 codes trim3 10k
rt4 codes trim4 10k
rt5 codes trim5 10k
xiref vdd 0 en enb iout hold kusnap_iref
viref iout in 0
xdac vdd 0 in trim0 trim1 trim2 trim3 trim4 trim5 vbp vbn kusnap_dac
xramp vdd 0 vbp vbn clk hold vc kusnap_ramp

* clk low to charge, high to discharge; vc held at each trip in turn
vclk clks 0 pwl(0 0 330u 0 330.1u {vdd} 390u {vdd} 390.1u 0 530u 0 530.1u {vdd})
rclk clks clk 10k
vc vc 0 pwl(0 {vlow} 300u {vlow} 301u {vhigh} 360u {vhigh} 361u {vlow} 500u {vlow} 501u {vhigh} 560u {vhigh} 561u {vlow})

.control
alterparam rtemp = $temp
reset

* static trips, where tx crosses half the supply
save v(vdd) v(tin) v(tx)
tran 10u 20m 0 10u
let supply = v(vdd)[0]
let half = 0.5 * supply
meas tran t_hl when v(tx)=$&half fall=1
meas tran t_lh when v(tx)=$&half rise=1
meas tran vhl find v(tin) at=t_hl
meas tran vlh find v(tin) at=t_lh
let vhl_mv = 1e3 * vhl
let vlh_mv = 1e3 * vlh
let hyst_mv = vhl_mv - vlh_mv
let headroom_mv = 1e3 * supply - vhl_mv
print vlh_mv vhl_mv hyst_mv headroom_mv

* currents with vc held at the trips
alterparam vlow = $&vlh
alterparam vhigh = $&vhl
reset
save i(vc) i(viref)
tran 0.1u 590u 0 0.2u
meas tran iref avg i(viref) from=280u to=300u
meas tran ich0_low avg i(vc) from=280u to=300u
meas tran ich0_high avg i(vc) from=320u to=330u
meas tran idis0_high avg i(vc) from=350u to=360u
meas tran idis0_low avg i(vc) from=380u to=390u
meas tran ich63_low avg i(vc) from=480u to=500u
meas tran ich63_high avg i(vc) from=520u to=530u
meas tran idis63_high avg i(vc) from=550u to=560u
meas tran idis63_low avg i(vc) from=580u to=590u

* currents in na at mid-window, change along the ramp in percent of the current at its start
let iref_na = 1e9 * iref
let ich0_na = 0.5e9 * (ich0_low + ich0_high)
let ich63_na = 0.5e9 * (ich63_low + ich63_high)
let idis0_na = -0.5e9 * (idis0_low + idis0_high)
let idis63_na = -0.5e9 * (idis63_low + idis63_high)
print iref_na ich0_na ich63_na idis0_na idis63_na
let ich_droop_pct = 100 * abs(1 - ich0_high / ich0_low)
print ich_droop_pct
let ich_droop_pct = 100 * abs(1 - ich63_high / ich63_low)
print ich_droop_pct
let idis_droop_pct = 100 * abs(1 - idis0_low / idis0_high)
print idis_droop_pct
let idis_droop_pct = 100 * abs(1 - idis63_low / idis63_high)
print idis_droop_pct
.endc
.end
