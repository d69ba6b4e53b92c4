* constant-gm bias generator, top level

.subckt cgm_bias vdd vss range out1 out2 out3 out4
xcore vdd vdd vss vss vbn vbp vbp cgm_core
xbias vdd vss vbp vpm vpc cascode_bias
xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank
.ends cgm_bias
