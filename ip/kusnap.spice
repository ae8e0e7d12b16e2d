* kusnap sleep timer top
.subckt kusnap vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 clk
xiref vdd vss en enb iref_out kusnap_iref
xdac vdd vss iref_out trim0 trim1 trim2 trim3 trim4 trim5 vbp vbn kusnap_dac
xramp vdd vss vbp vbn clk enb vc kusnap_ramp
xst vdd vss vc x clk kusnap_schmitt
xbuf vdd vss x clk enb kusnap_buf

* wire loads
cw_enb enb vss 4f
cw_iref_out iref_out vss 5f
cw_vbp vbp vss 4f
cw_vbn vbn vss 4f
cw_vc vc vss 3f
cw_x x vss 2f
cw_clk clk vss 5f
.ends kusnap
