* constant-gm bias generator, top level

.subckt cgm_bias vdd vss enable range slope1 slope0 out1 out2 out3 out4
xmode vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n mode_driver
xcore vdd vdd vss vss enable_on enable_off vbn vbp vbp cgm_core
xslope vdd vss enable_on enable_off vbp vbt vbt slope_ref
xbias vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc cascode_bias
xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank

* wiring between the leaves, from the top cell's extraction (design/cgm_bias_wiring.spice)
xwiring vdd vss enable range slope1 slope0 out1 out2 out3 out4 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n vbn vbp vbt vpm vpc cgm_bias_wiring
.ends cgm_bias
