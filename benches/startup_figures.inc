* start-up figures of the startup and zero_state benches
* include this after the deck's own .control block: ngspice runs control blocks in the order
* they stand, and this one reads the deck's transient and its nominal
.control
* start-up current after start
meas tran core avg i(vcore) from=140u to=144.9u
meas tran leg_vdd avg i(vleg) from=140u to=144.9u
meas tran leg_vss avg i(vleg_return) from=140u to=144.9u
let startup_vdd = abs(leg_vdd) / core * 100
let startup_vss = abs(leg_vss) / core * 100
echo "startup_vdd_pct = $&startup_vdd"
echo "startup_vss_pct = $&startup_vss"
* the inverter's current passes both rails and the pull on vbp only vss_startup, so the larger rail counts it all once
* vecmax over vector(2) is not used: that vector starts as 0 and 1, and a rail whose measure failed left the 1 in it
let startup = (startup_vdd + startup_vss + abs(startup_vdd - startup_vss)) / 2
echo "startup_pct = $&startup"

* start-up node at a rail, not hunting
meas tran vsu_final find v(xcore.xstartup.vsu) at=144.9u
meas tran vsu_top max v(xcore.xstartup.vsu) from=125u to=145u
meas tran vsu_bottom min v(xcore.xstartup.vsu) from=125u to=145u
let vsu_swing = (vsu_top - vsu_bottom) * 1e3
echo "vsu_final_v = $&vsu_final"
echo "vsu_swing_mv = $&vsu_swing"
.endc

* final fractions and the trace
.include benches/startup_outputs.inc
