* constant-gm bias generator, top level

.subckt cgm_bias vdd vss enable range out1 out2 out3 out4
xmode vdd vss enable enable_on enable_off mode_driver
xcore vdd vdd vss vss enable_on enable_off vbn vbp vbp cgm_core
xbias vdd vss enable_on enable_off vbp vpm vpc cascode_bias
xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank
.ends cgm_bias
