* constant-gm bias generator, top level

.subckt cgm_bias vdd vss enable range slope1 slope0 out1 out2 out3 out4
xmode vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n mode_driver
xcore vdd vdd vss vss enable_on enable_off vbn vbp vbp cgm_core
xslope vdd vss enable_on enable_off vbp vbt vbt slope_ref
xbias vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc cascode_bias
xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank

* estimated routing load between slope_ref, mode_driver and cascode_bias
Cwire_vbt vbt vdd 100f
Cwire_mix1 mix1 vss 20f
Cwire_mix2 mix2 vss 20f
Cwire_mix3 mix3 vss 20f
Cwire_mix1_n mix1_n vss 20f
Cwire_mix2_n mix2_n vss 20f
Cwire_mix3_n mix3_n vss 20f
.ends cgm_bias
