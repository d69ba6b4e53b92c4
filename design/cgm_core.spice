* constant-gm core

.subckt cgm_core vdd vdd_startup vss vbn vbp vbp_loop

* beta multiplier and loop
xbeta vdd vss vbp_loop vbn vreg beta_multiplier
xamp vdd vss vreg vbn vbp error_amp
xstartup vdd_startup vss vbn startup

* compensation
xcc vbp vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1

.ends cgm_core
