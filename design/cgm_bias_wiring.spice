* wiring between the leaves of cgm_bias, written by layout/wire_loads.py (make wire_loads) from
* the extraction of the top cell less each leaf's own, layout at commit fb12a50; not edited by hand

.subckt cgm_bias_wiring vdd vss enable range slope1 slope0 out1 out2 out3 out4 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n vbn vbp vbt vpm vpc
Cwire_enable_slope1 enable slope1 0.7f
Cwire_enable_vss enable vss 0.9f
Cwire_enable_off_enable_on enable_off enable_on 7.4f
Cwire_enable_off_mix1 enable_off mix1 5.6f
Cwire_enable_off_mix3 enable_off mix3 1.8f
Cwire_enable_off_mix3_n enable_off mix3_n 1.5f
Cwire_enable_off_vbp enable_off vbp 0.6f
Cwire_enable_off_vbt enable_off vbt 2.1f
Cwire_enable_off_vdd enable_off vdd 9.4f
Cwire_enable_off_vss enable_off vss 3.6f
Cwire_enable_on_slope0 enable_on slope0 0.7f
Cwire_enable_on_vbp enable_on vbp 1.2f
Cwire_enable_on_vbt enable_on vbt 5.4f
Cwire_enable_on_vdd enable_on vdd 17.2f
Cwire_enable_on_vss enable_on vss 5.3f
Cwire_mix1_mix1_n mix1 mix1_n 2.8f
Cwire_mix1_mix2 mix1 mix2 7.6f
Cwire_mix1_mix2_n mix1 mix2_n 2.8f
Cwire_mix1_vdd mix1 vdd 8.3f
Cwire_mix1_vss mix1 vss 1.0f
Cwire_mix1_n_mix2_n mix1_n mix2_n 8.6f
Cwire_mix1_n_mix3 mix1_n mix3 7.8f
Cwire_mix1_n_vbp mix1_n vbp 1.1f
Cwire_mix1_n_vdd mix1_n vdd 8.4f
Cwire_mix1_n_vss mix1_n vss 1.6f
Cwire_mix2_mix2_n mix2 mix2_n 3.0f
Cwire_mix2_mix3 mix2 mix3 7.6f
Cwire_mix2_mix3_n mix2 mix3_n 3.1f
Cwire_mix2_vdd mix2 vdd 7.6f
Cwire_mix2_vss mix2 vss 0.8f
Cwire_mix2_n_mix3_n mix2_n mix3_n 8.6f
Cwire_mix2_n_vdd mix2_n vdd 8.1f
Cwire_mix2_n_vss mix2_n vss 1.0f
Cwire_mix3_mix3_n mix3 mix3_n 2.2f
Cwire_mix3_vdd mix3 vdd 7.6f
Cwire_mix3_vss mix3 vss 1.2f
Cwire_mix3_n_vdd mix3_n vdd 10.7f
Cwire_mix3_n_vss mix3_n vss 2.1f
Cwire_out1_out2 out1 out2 0.9f
Cwire_out1_vdd out1 vdd 2.2f
Cwire_out2_out3 out2 out3 1.2f
Cwire_out2_vdd out2 vdd 1.2f
Cwire_out3_out4 out3 out4 1.0f
Cwire_out3_vdd out3 vdd 1.1f
Cwire_out4_range out4 range 5.6f
Cwire_range_vdd range vdd 4.0f
Cwire_range_vss range vss 1.5f
Cwire_slope0_slope1 slope0 slope1 0.8f
Cwire_vbp_vbt vbp vbt 6.5f
Cwire_vbp_vdd vbp vdd 67.5f
Cwire_vbp_vpm vbp vpm 9.2f
Cwire_vbp_vss vbp vss 4.0f
Cwire_vbt_vdd vbt vdd 31.2f
Cwire_vbt_vpc vbt vpc 1.1f
Cwire_vbt_vss vbt vss 4.3f
Cwire_vdd_vpc vdd vpc 10.5f
Cwire_vdd_vpm vdd vpm 27.3f
Cwire_vpc_vpm vpc vpm 9.1f
Cwire_vpc_vss vpc vss 3.5f
Cwire_vpm_vss vpm vss 3.0f
.ends cgm_bias_wiring
