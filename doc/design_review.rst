Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and it was fixed for each finding R1 to R11 below. Two later cases on the plan (C1, C2) and the changes that simulation of the first cut forced (D1 to D5) are in the same table. Every run named here is a ``signoff sim`` of the schematic at the corner given, unless the entry says it was an exploration run of the core alone, whose decks were not kept, or names the extracted core. The review of the first cut (F1 to F5) and the changes that its fixes forced (D6, D7) follow them, and D8 is a change of the plan's model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - With M2's gate on vbn, vreg is a second high-impedance node (0.5 to 1.2 MOhm, a pole at 1 to 3 MHz), and a few pF on vbp leave 7 to 40 degrees of margin at tt.
     - blocks phase_margin
     - M2 is four diode-connected copies of M1, as in the reference circuit with an amplifier of "CMOS: Circuit Design, Layout, and Simulation", chapter 20 problem solutions (problems 20.10 and 20.12). vreg then sits near 1.5/gm1 and vbp is the one slow node. An nfet_01v8 MOS capacitor on vbn holds C(vbn) above C(vreg), which keeps the zero of the two opposing paths in the left half-plane.
     - loop bench, every corner and range.
   * - R2
     - A long pfet pull-up with its gate on vss keeps conducting after start, 1.4 to 1.8% of the core current at tt and up to 4.7% at ff_cold and 1.98 V.
     - blocks startup_current
     - MSU1 and MSU2 both take their gate from vbn, so MSU2 is fully on only in the zero-current state.
     - startup bench, startup_pct at every corner and both ramps.
   * - R3
     - Start-up current that flows between internal nodes is not measured, and cgm_bias joins vdd_startup to vdd.
     - risks startup_current
     - The plan had MSU3 inject from vdd_startup into vbn. Since F1 it is an nfet gated by the start-up node vsu that pulls vbp down to the port vss_startup, through the enable switch MSU4 (D9), so its current leaves the core through a rail of its own. The startup and zero_state benches build the IP from its blocks themselves and feed vdd_startup and vss_startup each through its own 0 V source (vleg, vleg_return), apart from the core's supply (vcore). The loop and noise benches read no start-up current and tie vdd_startup to vdd and vss_startup to vss, as cgm_bias does.
     - startup bench, startup_pct at every corner and both ramps: 0.043% at tt and at most 0.41% (ff_cold), ``signoff sim signoff/cgm_bias.toml startup --corner CORNER`` at each locked corner in turn at commit 3c6e20d (core extracted, the other blocks from their schematics).
   * - R4
     - A tail gated by vbn has M1's overdrive as its Vdsat, and a small pair leaves 37 mV of margin at ff_hot.
     - risks every row at ff_hot
     - The pair is nfet_01v8_lvt W=80, L=4 (W/L 20) in weak inversion. The tail stays on vbn, so the one pull of the start-up on vbp starts core and amplifier together.
     - margins bench prints tail_margin_v (VDS - Vdsat of MA5), 0.105 V at tt in the ``make crossings`` run.
   * - R5
     - Sinks gated by vbn leave saturation at 125 C and cost about 2% of line regulation at ss_hot and ff_hot.
     - blocks line at ss_hot and ff_hot
     - cascode_bias mirrors its sinks from its own wide NMOS diode, fed by a pfet copy of vbp, with a separate diode for the NMOS cascode gates. The output cascodes and the vpc diode stayed pfet_01v8 (D5), because the sinks fit under vpm without the lift that lvt devices would give.
     - line bench prints sink_margin_mnN_v for every sink at 1.62 V. At tt the smallest is 0.074 V (MN6).
   * - R6
     - 250 um2 of mirror gate gives a pair sigma of 0.93 to 1.19% at ss_cold and ff_cold.
     - risks mismatch
     - The slice mirror is pfet_01v8 W=126, L=4.5 (567 um2), and the vpm reference slice is a copy of it.
     - mismatch bench, every corner (0.41% at tt and 0.56% at ff_cold, range 0, first cut). 300 samples outside CI (make mismatch300, extracted core): 0.39% at tt, 0.53% at ss_cold and ff_cold (doc/design_notes.md).
   * - R7
     - A range change moves a third of the channel charge of 12 mirrors onto vpm (25 to 35 mV), and a 5 to 10 uA reference takes 1.3 to 1.8 us at ff_cold.
     - risks range_settling
     - The vpm reference slice carries 2 Ib (20 uA at tt).
     - range bench prints vpm_step_mv (39 mV at tt).
   * - R8
     - 12 switched cascode gates dump 1.8 to 2.5 pC on vpc, and overlapping drives tie vpc to vdd.
     - risks range_settling
     - 33 pF of cap_mim_m3_1 from vpc to vdd, an Ib branch in the vpc diode, short-L cascodes and non-overlapping on and on_n from the range driver (at least 325 ps apart).
     - range bench prints vpc_step_mv (47 mV at tt). The 325 ps gap is from an exploration run of the driver.
   * - R9
     - A diode-connected replica pins out1 at its own VGS, so output_high changes nothing in gmr, and a 20 uA replica at 80 uA leaves M1's current density.
     - risks gmr
     - gmr holds out1 with its output_high source and feeds one replica with the measured current, scaled by 0.98 and then 1.02, so one device gives both points of gm. The replica is one unit (range 0) or four (range 1), each W=16, L=8 for M1's density at 20 uA.
     - gmr bench prints vout1_v (0.4 V and vdd - 0.4 V).
   * - R10
     - An .op can settle in the zero-current state, and the time at which a ramp crosses 1.62 V is ill defined at 1.62 V corners.
     - risks phase_margin, noise, startup_time
     - The loop and noise benches set nodesets near the working point, and the post step fails the run when the operating point carries less than 5 uA per branch (half of Ib). The reference time is ramp_us * min(1.62/vdd, 1).
     - loop and noise benches print op_branch_ua. The post step is tested on a case in the zero-current state.
   * - R11
     - A model that reads M2 from the patched netlist cannot see the K = 2 fault.
     - blocks the faults check
     - K, R's drawn width and length, the device sizes and the mirror ratios are constants of model/design.py, and the model bench characterises only the unit nfet, R's material at two other lengths and each device's noise at the model's own operating point.
     - [[fault]] tests/faults/beta_multiplier_k2.patch on model_agreement in signoff run of signoff/cgm_bias.toml. On a copy of commit 3c6e20d with the patch applied and ``make -B all`` (core extracted, the other blocks from their schematics), ``signoff sim signoff/cgm_bias.toml model --corner CORNER`` at each locked corner in turn: at tt the transistors give 7.36 uA against the model's 19.985 uA, model_error_pct +173%, and over the five corners +84% (ff_cold) to +217% (ss_hot).
   * - C1
     - Amplifier offset adds to the resistor drop (about 0.1 V), so the untrimmed core spread can move gm*R by 10% at three sigma. No row held gm*R under mismatch.
     - risks gmr
     - A sensitivity run weighted by the kit's mismatch coefficients put M3/M4 and the amplifier loads ahead of M1 against M2 and the pair. They were lengthened (D4), and so were the cascode_bias sinks, whose mismatch moves every output together. The new row gmr_mismatch holds gm*R at the mean plus and minus three sigma within the 9.8% of the gmr row.
     - gmr_mismatch row, 30 seeded samples, every corner. ``signoff sim signoff/cgm_bias.toml gmr --corner ff_cold`` at commit 3c6e20d (core extracted, the other blocks from their schematics): 7.995% at ff_cold with out1 at 0.4 V in range 0, with the sinks at L = 8 (G3, G4). In the first cut the sinks' move to L = 4 had taken it from 10.6% to 7.5%.
   * - C2
     - Start-up current is largest at 125 C and 1.98 V, a corner that none of the five locked ones reaches.
     - risks startup_current
     - The leg holds there. Rows startup_current_hot and startup_time_hot in signoff/cgm_bias_cases.toml run it at ff, 125 C, 1.98 V with the resistor high and low.
     - ``signoff sim signoff/cgm_bias_cases.toml startup --corner CORNER`` at each of its two corners in turn at commit 3c6e20d (core extracted, the other blocks from their schematics): startup_pct 0.47% with the resistor high and 0.13% with it low, start-up at most 6.26 us on the 1 us ramp and 0 us on the 100 us ramp.
   * - D1
     - With pfet_01v8 for M3 and M4, vbp settles at 0.33 V at ss_cold and 1.62 V, under the 0.29 V tail node plus the output device's VDS, so the amplifier output is in triode.
     - blocks every row at ss_cold
     - M3, M4 and the cascode_bias copies of vbp are pfet_01v8_lvt, with the amplifier load at the same current density so that its diode node tracks vbp.
     - exploration run of the core at ss_cold. loop and line benches at ss_cold.
   * - D2
     - With a pfet_01v8 amplifier load under lvt M3 and M4, the offset is 6.4 mV at tt and the ff_hot ramp ends in a latch at 62 uA with vbp at 0.15 V.
     - blocks iout and startup_lock
     - pfet_01v8_lvt load at M3's current density.
     - exploration run of the core. startup bench at ff_hot.
   * - D3
     - With the compensation capacitor from vbp to vdd, start-up at ss_cold on a 1 us ramp takes 26 to 38 us, because vbp rises with the supply and the starved amplifier slews it down at about 25 mV/us.
     - blocks startup_time at ss_cold
     - The cap_mim_m3_1 goes from vbp to vss, which the loop does not see. The cost is a dynamic offset while the supply slews, 1.4% of output current at tt and 3.1% at ff_cold on the 100 us ramp, which stretches startup_time to the end of the ramp (19.3 us at ff_cold in signoff run, against 20 us).
     - startup bench, every corner. zero_state bench for the start from the zero-current state. Reversed by F2: the capacitor is on vdd again, and the start-up pulls vbp down instead, so the slow slew of this entry no longer arises.
   * - D4
     - A 30-sample run gave 6.4% sigma on the core current at ff_cold with the first sizes.
     - risks gmr_mismatch
     - M3 and M4 W=40, L=16, amplifier loads W=10, L=16, M1 and M2 W=8, L=8, pair W=80, L=4. The crossover fell to 0.29 MHz with 71 degrees of margin at tt.
     - gmr_mismatch row, every corner. Changed by F3: M3 and M4 are now W=160, L=16 and the loads W=40, L=16, the same ratios at a quarter of the current density.
   * - D5
     - An lvt output cascode leaks 3.7 uA when off at ff_hot, about 11 uA on a 35 uA range-0 output.
     - blocks iout and range_ratio at ff_hot
     - The slice cascode and the vpc diode are pfet_01v8, which leaks 0.6 nA there.
     - exploration run of the slice at ff_hot. iout bench, range_ratio at every corner (4.000).
   * - F1
     - The zero_state bench started from a state that no circuit reaches (``uic`` with an .ic on a few nodes put vbp, vpm and va 0.8 to 1.1 V over a 1.62 V supply), and the start-up hunted instead of releasing: 110 us to settle at ss_cold, 20.4 us at tt.
     - blocks zero_state_release; hid the start-up fault
     - The bench now holds vbn at vss and vbp at vdd through bench-only switches during the operating point and opens them at 1 us, so every node starts from a solved zero-current state; it prints overshoot_v, the highest held node over vdd before the release. MSU3 is now an nfet from vbp to a new port vss_startup, gated by the start-up node vsu, so one device releases core and amplifier at once. startup_pct is the larger of the two start-up rail currents over the core current (the inverter's current passes both rails and would be counted twice in their sum); both parts are printed.
     - zero_state and startup benches, five locked corners (signoff sim before the core was listed as drawn): release 3.5 to 4.9 us against 20 us, lock 0.60 or more, overshoot_v -0.2 to -0.07 mV (no node over vdd), vsu settles at vss (0.1 to 40 mV, no swing over the last 20 us). startup_current 0.41% at ff_cold and 0.47% at ff_hot_high_supply_res_high (signoff sim of signoff/cgm_bias_cases.toml). Extracted core (signoff run in CI, 2026-12-25): release 3.7 to 5.1 us, lock 0.60 or more. The fault startup_gate_on_vss is caught by zero_state_lock in the same run.
   * - F2
     - The compensation capacitor from vbp to vss let supply ripple into every output above the loop's bandwidth: out1 moved 49 %/V at 100 kHz at tt and 196 %/V at 316 kHz at ff_cold, and a 1.98 to 1.62 V step at ss_cold dropped out1 by 54% for 4.1 us (first cut).
     - quality of every output; risked startup_time
     - The capacitor is back on vdd (four cap_mim_m3_1 units of 20 um square, twelve since D10), and the start-up of F1 pulls vbp down while the core is off. D6 keeps the wiring of vpm and vpc off vss. New benches supply_ripple (ac from vdd, out1's change in %/V, judged at its peak from 10 kHz to 1 MHz since G4) and supply_step (10 ns steps 1.98 to 1.62 V and back, outputs held), with rows of the project's own at 10 %/V and 2 us.
     - supply_ripple, supply_step and startup benches at the five locked corners, ``signoff sim signoff/cgm_bias.toml BENCH --corner CORNER`` one bench and corner at a time at commit 3c6e20d (core extracted, the other blocks from their schematics). The ripple peak is 4.17 %/V (ff_hot) to 9.87 %/V (ss_cold, out1 at 0.4 V, range 0, at 381 kHz). Every output is back within 1% at most 1.38 us after either step (ff_cold). startup_time on the 100 us ramp is 0 us at every corner (every output is within 1% when the supply crosses 1.62 V), against 19.3 us at ff_cold before the fix. At 10 MHz, where no row looks, out1 at 0.4 V still moves up to 61.5 %/V (ss_cold, range 0). With the schematic core (``--schematic``, ss_cold, same commit) the peak is 10.16 %/V at 979 kHz, over the row (signoff/pending).
   * - F3
     - At sf, 125 C, 1.62 V, resistor low, M3 needed 1.05 V of VSG at 18.7 uA, vbp sat 80 mV over the tail node, MA2 had 11 mV over Vdsat, the loop's DC gain was 8.5 dB and line read 1.20% against 1%; 14 dB at ss_hot.
     - blocked line at an allowed corner
     - M3 and M4 pfet_01v8_lvt W=160, L=16 (was 40), amplifier loads W=40, L=16 (was 10), cascode_bias MP1 W=40 and MP3 W=20 at L=16: a quarter of the current density at the same ratios. The loop bench prints tail_vds_v and pair_vds_v as node voltages, so they read on the extracted core too; margins.sp (schematic only) prints VDS - Vdsat of MA5, MA2, MA1, M3 and M4. New row loop_gain, at least 30 dB.
     - loop bench on the schematic (signoff sim of crossings/crossings.toml): sf_hot_low line 0.033%, DC loop gain 40.3 dB, tail margin 54.5 mV, pair margin 0.30 V; ss_hot 40.3 dB, 51 mV, 0.34 V; ff_hot 39.2 dB; phase margin about 67.5 degrees at every locked corner (70.9 before). Crossings in doc/crossings.md.
   * - F4
     - A range change kicked every output hard for a few ns: at ff_cold, outputs at 0.4 V, out1 reversed to -18.8 uA and then peaked at 112 uA against 47.7 uA final; 392 uA at sf_hot (first cut).
     - quality, if range changes while the link carries data
     - Each slice's cascode gate is fed through about 100 kOhm of res_high_po_0p35 (L=100) from its switches, which with the gate's own capacitance slows its edges to tens of ns (D7). The range bench prints peak_ratio and floor_ratio, the highest and lowest output current over the final value after each step. No row gates it.
     - range bench, F3 sizes, without and with the resistor, outputs at 0.4 V (signoff sim; crossings config for sf_hot_low): ff_cold peak 2.35 and floor -1.57 times the final (a reverse current) before, 1.24 and 0.59 after; sf_hot_low peak 2.63 before, 1.43 after. range_settling unchanged: 1.74 us before and 1.77 us after at ff_cold.
   * - F5
     - R was W=1 and the compensation capacitor 40 um square, neither drawable by the kit's generators.
     - blocked layout
     - R is res_high_po_1p41, L=50.8, one strip (the gmr bench's matched resistor follows). The capacitor is four cap_mim_m3_1 units of 20 um square, in the schematic as in the layout.
     - LVS of the drawn core in signoff run of signoff/cgm_core.toml (CI, 2026-12-25): passed, with the fault of crossed amplifier inputs caught by LVS. iout_typical +0.11% and -0.18% at tt on the schematic after the change, +0.16% and -0.13% on the extracted core.
   * - D6
     - With the output bank's estimated wiring of vpm and vpc (300 fF each) to vss, out1 moved 15.1 %/V at 1 MHz at ss_cold, against the 10 %/V row; every femtofarad from a PMOS gate line to vss turns supply ripple into gate drive.
     - blocks supply_ripple
     - vpm and vpc are to run over a vdd shield when the output bank is drawn; the estimate puts 270 fF of each on vdd and 30 fF of fringe on vss.
     - supply_ripple at ss_cold and tt on a copy with the old estimate (signoff sim): 15.1 and 9.7 %/V at 1 MHz; with the shield 8.5 %/V on the schematic core and 7.6 %/V on the extracted core at ss_cold.
   * - D7
     - The cascode gates of the off slices switch in about a nanosecond, and the charge they move through the mirror and cascode capacitances lands on the outputs as the kick of F4.
     - quality
     - About 100 kOhm (res_high_po_0p35, L=100) between each slice's gate switches and its cascode gate.
     - range bench, see F4.
   * - D8
     - The plan had the model characterise pfet_01v8 transfer curves as well. The output current needs none: the amplifier holds the drains of M3 and M4 equal, the copies of vbp are long (L = 16 um), and the NMOS sinks and output slices are cascoded, so the mirror chain stays close to its ratios. The model takes the pfets' gm and noise only, from .noise of each device at its operating point.
     - none (plan change)
     - The model's output is Ib times the ratios of model/design.py (2 in range 0). Where the ratios fail, model_agreement says so.
     - model bench, five locked corners, extracted core (signoff sim model, 2026-12-25): model_error_pct -0.36% (ss_hot) to +0.07% (ff_cold).

Review of the second cut and of the modes plan
----------------------------------------------

The second cut, with the core drawn and extracted, was reviewed for what its rows did not show (G1 to G5), and the plan of the two modes beyond the specification was reviewed before design work (S1 to S4). The third cut fixes G1 to G5 and S4 and adds the power-down mode, and the fourth cut adds the temperature slope with the fixes of S1 to S3. D9 to D12 are changes that simulation of the third cut forced, and D13 to D18 those of the fourth. The S1 to S3 and D13 to D16 entries name the fourth cut's own run, ``signoff run signoff/cgm_bias.toml`` of 2026-12-25 (core extracted, slope_ref, cascode_bias and mode_driver from their schematics), and the final CI run of the fourth cut, ``.ci/run`` on a clean clone at commit 12bdf99 (2026-12-26), gave the same slope figures (README.md); where the final run differs, the entry gives both. Unless an entry says otherwise, its run is ``signoff sim signoff/cgm_bias.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` of 2026-12-25 at commit 14c3d22, with the core extracted from layout/cgm_core.tcl and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - G1
     - With out1 at vdd - 0.4 V at ss_hot the slice cascode left saturation (VSD - Vdsat = -2.2 mV), and the output resistance fell to 0.85 to 1.1 MOhm at range 0 and 0.21 MOhm at range 1, because the mirror's Vdsat (0.214 V at 39 uA) and the cascode's filled the 0.4 V window.
     - quality
     - The slice mirror is pfet_01v8 W=300, L=2.2 (660 um2, W/L 136 instead of 28), so its Vdsat is about 0.116 V at ss_hot. The cascode is W=100, L=1. The reference slice in cascode_bias follows the slice, and the vpc diode is a long low-density pfet_01v8 (W=32, L=4, was W=2, L=0.5), whose VSG falls with temperature as the cascode's does, so both devices keep margin at both temperature ends.
     - New bench output_resistance and its row (I times Rout at least 100 V): 262 V at ss_hot with out1 at vdd - 0.4 V (68.9 V with the second cut's sizes in the same bench), 475 V or more at the other corners there, 1101 V or more at 0.4 V. At ss_hot and vdd - 0.4 V the mirror keeps 69 mV and the cascode 77 mV over Vdsat (mirror_margin_v, cascode_margin_v).
   * - G2
     - The 0.50% line figure at ss_cold came from impact ionisation in the L = 0.5 cascode and a mirror 33 mV from triode, and the line bench held its outputs, which missed the larger figure into real loads (0.34% at ff_cold).
     - misses line_stretch; the bench missed its worst case
     - Cascode L = 1 with G1's re-centring. The line bench drives a second copy of the circuit into replica tails beside the held outputs, and both copies print line_pct for the locked rows. The kit's model reports no substrate current for the L = 1 cascode at ss_cold, ff_cold and tt, so the 0.05% goal is met by the model, not by a measured small figure.
     - line bench: at most 0.168% (ff_cold), held outputs and replica tails alike; line_stretch (0.3%) is met at every corner.
   * - G3
     - The quarter-current copy into cascode_bias's NMOS diode carried 29% of out1's noise power at tt.
     - quality
     - MP1 is an Ib copy the size of M3 (pfet_01v8_lvt W=160, L=16), the NMOS diode MN1 is W=256, L=8 with its cascode MN2 W=32, L=1, and the sinks are two diodes' worth for vpm (MN4, 2 Ib) and one for vpc (MN6, Ib). model/design.py follows (COPY_RATIO 1, SINK_RATIO 2).
     - noise bench: 15.3 pA/rtHz at tt (19.4 before), 10.1 to 24.6 over the corners. supply bench: 66.0 uA at tt (58.4 before). noise_model (stretch) reads +4.5% to +18.1% (D10).
   * - G4
     - The supply_ripple row judged 100 kHz and 1 MHz only, and the response peaked between them at 11.8 %/V at ss_cold.
     - the row missed the worst frequency
     - The bench sweeps 1 kHz to 20 MHz at 100 points a decade, the post step prints the peak from 10 kHz to 1 MHz (ripple_pct_v, judged at 10 %/V) with its frequency and the value at 10 MHz (not judged). The NMOS diode and sinks went to L = 8, whose gate area filters the copy's ripple, and the core's compensation to twelve units (D10).
     - supply_ripple: at most 8.96 %/V (ss_cold, out1 at 0.4 V, range 0, at 339 kHz). At 10 MHz out1 at 0.4 V still moves up to 61 %/V (ss_cold, range 0).
   * - G5
     - Records lagged the code: a stale model record, a plot target that failed on a fresh clone, a bare error without the kit, a loop measure that read only the first crossing, no known-answer test of the deck-side measurements, and stale sentences.
     - record quality
     - measure/loop.py takes the lowest margin over every unity-gain crossing. tests/test_deck_figures.py runs the start-up figures (benches/startup_figures.inc, shared by the startup and zero_state benches) and the gmr bench's control block on decks of known sources; it found that the larger of the two start-up rails was read through ``vecmax`` of a ``vector(2)`` that starts as 0 and 1, so a failed rail measure printed 1, and the figure is now taken by arithmetic. ``make`` names a missing kit and ``make plots`` names ``make sweep``. doc/model_sweep.md and the plots name their commit.
     - ``make test``. doc/model_sweep.md and doc/*.png regenerated on the final design.
   * - S1
     - slope_ref's loop has a second high-impedance node at the top of Rt.
     - blocks slope_ref's phase margin
     - The input pair is nfet_01v8_lvt W=32, L=0.5 (about 0.1 pF of Cgg in all), its tail about Ib/4, and 16 cap_mim_m3_1 units of 30 um square (about 29 pF) sit from vbt to vdd. The pole at the top of Rt lies at 6.3 to 8.9 MHz over corners and temperatures (exploration runs of the loop, not kept).
     - slope_loop bench and the row slope_ref_phase_margin: 71.3 degrees (ss_hot) to 75.2 degrees, 73.8 at tt, with vbt loaded by cascode_bias itself and the slew path of D18 in place (CI run at 12bdf99; 71.9 to 76.1 degrees before D17, 70.9 to 75.4 with D17's first path).
   * - S2
     - slope_ref's amplifier tail leaves saturation when hot.
     - risks the slope rows at 125 C
     - The tail MNT mirrors slope_ref's own diode MND (both nfet_01v8 W=80, L=2), fed by a W=40, L=16 copy of vbp. A first cut with a 16/1 pair and a 40/4 tail left 19 mV of VDS - Vdsat at ss_hot, 125 C (D14).
     - slope_loop prints tail_vds_v at the corner. VDS - Vdsat at least 85 mV at ss_hot, 125 C in exploration runs at -40, 27 and 125 C on each corner's process (not kept).
   * - S3
     - The flat code misses 6% at the low-resistor corners with one vbt unit equal to one vbp unit.
     - blocks the flat-code row
     - Rt is eight res_high_po_0p69 strips of 61 um in series (about 234 kOhm), so It is 3.006 uA against 2.499 uA of a vbp unit at 27 C, tt (1.203 times).
     - slope bench and the rows slope_flat_typical (code 2: -1.32% at tt) and slope_flat (-5.04% at ff_cold to +4.74%), slope_step (at least 1376 ppm/K, ff_cold).
   * - S4
     - L = 0.15 pfets in range_driver leak 0.73 uA at ff, 125 C, 1.62 V, about the whole power-down budget.
     - risks the power-down rows
     - range_driver and the new mode_driver are static CMOS at L = 0.5 throughout.
     - powerdown bench: idd_off_na 3.5 nA at tt (limit 20) and at most 86.9 nA at ff_hot (limit 2000); range_settling unchanged at 1.77 us at ff_cold with the L = 0.5 driver (schematic core, before the G1 sizes).
   * - D9
     - The plan's power-down mode needs shunts that lift tens of pF of gate line in well under the 2 us off budget and must not leak while the IP is on.
     - design of the mode
     - mode_driver buffers enable into enable_on and enable_off. pfet_01v8 shunts, L = 0.5, hold vbp (W=4), vpm (W=4) and vpc (W=2) at vdd, and nfet_01v8 shunts hold vbn (W=2), cascode_bias's diode gate gn (W=2) and cascode gate cn (W=1) at vss. MSU4 (nfet W=2, L=0.5, gate enable_on) sits under MSU3, so the start-up cannot pull vbp against its shunt. The [[fault]] tests/faults/startup_enable_on_enable_off.patch gates MSU4 by enable_off in the schematic and the layout alike.
     - powerdown bench and its rows: off_us at most 0.26 us, wake_us at most 5.9 us after the ramp, after enable low and after a 100 ns low pulse (ss_cold), final_fraction at least 0.60, out_off_na at most 0.65 nA. On a patched copy the fault reads 101 uA with enable low at tt.
   * - D10
     - With the G1 and G3 sizes and the power-down devices drawn, the extracted core's supply-ripple peak at ss_cold was 10.07 %/V (339 kHz) against 9.89 %/V for the schematic core. Near the loop's crossover vbp lags vdd by the share of its capacitance that goes to vss (pfet gate overlaps onto the diode nodes, the amplifier's output junction and the extracted wiring, about 45 fF of it to vss and vbn).
     - blocks supply_ripple
     - Twelve cap_mim_m3_1 units of 20 um square on vbp (9.6 pF, was four), which dilute that share. The loop's crossover falls to 97 to 170 kHz, so the model's noise estimate, which takes the amplifier's gain as infinite, now overstates the noise at 100 kHz. The core grows to 35,457 um2.
     - supply_ripple at ss_cold, range 0, out1 at 0.4 V: 9.41 %/V with four more units and 8.89 %/V with eight more, added in a copy of the bench; 8.96 %/V in the drawn core. loop: 73.9 to 75.8 degrees. startup_time at most 6.9 us (ss_cold, 1 us ramp, 4.8 us before).
   * - D11
     - The W=100, L=1 cascodes move more gate charge onto vpc on a range change: 85 to 96 mV against the plan's 60 mV budget.
     - budget (no row)
     - Kept: vpc comes back by slewing on its Ib sink, so a larger C1 (MF=27 in a trial) cut the step to 89 mV without shortening the settling, and a W=160 cascode settled in 1.97 us at ff_cold.
     - range bench: range_settling at most 1.78 us (ss_cold), vpc_step_mv at most 95.7 mV (ss_hot), peak_ratio at most 1.20.
   * - D12
     - The wider slice mirror (W/L 136 at 660 um2) raises the pair mismatch, because its gm/Id is higher.
     - risks mismatch
     - Kept, with the gate area at 660 um2 rather than 560 um2.
     - mismatch: sigma at most 0.652% (ff_cold, range 0) against 1% and the plan's 0.85%, 0.55% in the second cut.
   * - D13
     - A Tian probe needs the loop of slope_ref broken at a port, and the plan's tail on vbn was replaced by slope_ref's own diode (S2), so slope_ref has no use for vbn.
     - bench (slope_ref's phase margin could not be measured)
     - slope_ref's ports are vdd vss enable_on enable_off vbp vbt vbt_loop, where vbt_loop is the gate of the master MPT alone. cgm_bias ties vbt_loop to vbt, as it ties vbp_loop to vbp.
     - slope_loop bench, every corner.
   * - D14
     - slope_ref's first cut (pair 16/1, tail and diode 40/4) left the tail 19 mV from triode at ss_hot, 125 C.
     - risks the slope rows at 125 C
     - A shorter, wider pair (32/0.5, about 36 mV lower VGS) and a wider tail and diode (80/2, about 33 mV less Vdsat).
     - slope_loop at ss_hot: tail_vds_v printed; exploration runs gave at least 85 mV of margin.
   * - D15
     - Four W=40 vbp units in place of one W=160 copy carry 0.17% less current at tt, because the kit's model gives a narrower device a little less current per width.
     - none (iout_typical and gmr_typical keep their margin)
     - Kept, so the vbp and vbt units stay equal devices. The model's COPY ratio is still four units over M3.
     - iout at tt: +0.17% (was +0.34%); gmr_typical -0.10% against 0.2%.
   * - D16
     - With slope_ref and the steered unit copies added, the extracted core's supply-ripple peak at ss_cold rose from 8.96 %/V to 9.87 %/V (out1 at 0.4 V, range 0), close to the 10 %/V row. slope_ref's two vbp copies (the pnp bias and the tail feed) add gate to vbp, but the share of each addition was not isolated.
     - risks supply_ripple
     - Kept: the row is met at every locked corner. The crossing sf_cold_low, which already missed before (signoff/pending), now reads 11.06 %/V against 10.81 %/V on the third cut (``make crossings`` at 12bdf99).
     - supply_ripple at the five locked corners, 9.87 %/V at most.
   * - D17
     - At code 3 the outputs wait for vbt, which slewed its capacitor and four unit gates from vdd on slope_ref's tail of about Ib/4 (about 39 mV/us at ss_cold). The code 3 start-up on the 1 us ramp took 19.87 us at ss_cold with the core extracted and 20.11 us with its schematic, and the code 3 wake 19.04 us and 20.05 us. A tail of Ib/2 cut the slew time in half but took slope_ref's phase margin to 55.7 degrees at ss_hot, and a degenerated pair has no headroom with its inputs at VBE.
     - breaks startup_time_code3 and powerdown_wake_code3 at ss_cold
     - Review finding P4, taken now: a three-device slew path in slope_ref. MSA1 (nfet_01v8_lvt, gate on the top of Rt) and a weak long pfet MSA2 form an inverter whose output gates MSA3 (nfet_01v8 W=0.42, L=4), which pulls vbt down while Rt carries no current, in series with MSA4 on enable_on so that it cannot fight the vbt shunt. It lets go once It reaches a little over half its final value, and adds under 0.1 uA at tt.
     - startup at code 3, 1 us ramp: at most 8.14 us (ss_cold, range 1); powerdown at code 3: wake at most 8.09 us; slope_loop: 70.9 to 75.4 degrees (``signoff run`` at a69f2c2, core extracted, the other blocks from their schematics). D18 replaced this path's pull-up.
   * - D18
     - The first slew path (D17) had its pull-up pfet gated by the top of Rt. At the crossing fs_hot_high (fs, 125 C, 1.98 V) it held MSA3 on and pulled 1.18 uA from vbt, so slope_ref's phase margin read -61 degrees and the code 3 start-up never settled (``make crossings`` at commit a69f2c2). Its trip rose with the supply, and the locked hot corners are at 1.62 V.
     - breaks slope_ref at a crossing of the specification's ranges
     - The pull-up is a W=0.42, L=8 pfet_01v8_lvt on vbp (about Ib/200), and MSA1 is W=4, L=0.5, so the trip follows Ib and sits at 0.26 to 0.48 V over every process, temperature and supply end, below the VBE of each temperature.
     - slope_loop at fs_hot_high: 72.2 degrees (crossings.toml); CI run at 12bdf99: startup_time_code3 at most 8.68 us and powerdown_wake_code3 at most 8.46 us (ss_cold, range 1), slope_ref_phase_margin 71.3 to 75.2 degrees, slope figures unchanged; ``make crossings`` at 12bdf99 (doc/crossings.md).

Review of the third cut and of the repairs plan
-----------------------------------------------

The third cut was reviewed for what its rows did not show (H1 to H6), and the plan of its repairs and of the drawn IP was reviewed before design work (P1 to P5). The fourth cut, which adds the temperature slope, fixed P4. The fifth cut fixes H1 to H4, H6, P2, P3 and P5, and D19 to D22 are changes that its simulation forced. The sixth cut, which draws the whole IP, fixes P1 and part of H5. Unless an entry says otherwise, the fifth cut's figures come from the CI run named in README.md (``.ci/run`` on a clean clone at commit d90c7e7, 2026-12-26, core extracted, the other blocks from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - H1
     - Every wake and start-up drives the outputs to several times their final current (11.3 times at ff_cold, range 1, after a 100 ns enable pulse), through the start-up's strong pull on vbp and through vpm collapsing while vpc slews down.
     - breaks a user's circuit
     - Fixed (P3). MSU3 is W = 0.42, L = 0.5 under a 32 kOhm res_high_po_0p35 (L = 35), so the pull is about three times Ib and follows R, and vsu's load is a few fF. vpc's capacitor keeps its charge behind a series switch (H3), and a slew path pulls vpc down while it sits above its level after a start with the capacitor empty (D19). Neither alone was enough (doc/design_notes.md, fifth cut).
     - Rows startup_peak, startup_peak_code3, zero_state_peak, powerdown_peak, powerdown_peak_code3, brownout_peak and pins_peak, at most 1.5 at every locked corner: startup at most 1.05 times (code 0) and 1.04 (code 3), zero_state at most 1.26 (ff_cold, range 1), powerdown at most 1.23 (ff_cold, range 1, after the 20 ns pulse) and 1.12 at code 3 (ss_hot), brownout at most 1.28 (ff_cold, range 1), pins at most 1.05 (tt), against 11.3 times in the review. Fault startup_pull_unlimited (MSU3 back at W = 1, L = 1 without RSU) fails zero_state_peak, 1.55 to 12.4 times over the corners.
   * - H2
     - The digital pins have no defined state when open, and enable has no hysteresis.
     - risk to a user's circuit
     - Fixed (P2). Every pin (enable, range, slope1, slope0) has a keeper, an nfet W = 0.42, L = 4 gated by the pin's own inverted buffer, and 208 fF of MIM to vss, so an open pin starts low through the ramp. enable enters mode_driver through a six-device Schmitt trigger with 0.34 V to 0.53 V of hysteresis over the five corners (scratch decks of mode_driver, not kept).
     - pins bench, every corner: with every pin open the IP draws 1.73 nA at tt and at most 129.6 nA (ff_hot); enable_on crosses mid-rail once on the 1 ms ramp at every corner, with out1 peaking at most 1.05 times.
   * - H3
     - The wake waits on the large capacitors that the power-down discharges, vbt's among them in the fourth cut.
     - risks the wake rows at code 3
     - Fixed. vpc's capacitor sits behind an nfet on enable_on (W = 4, L = 0.5, D22) and vbt's behind a pfet_01v8_lvt on enable_off (W = 64, L = 0.35, D21), both open while enable is low.
     - powerdown_wake and powerdown_wake_code3: at most 9.43 us at code 0 and 8.89 us at code 3 (ff_hot, range 0, after the 100 ns pulse, D20), against 19.04 us at code 3 before the fourth cut's slew path.
   * - H4
     - Brown-out recovery has lost margin and no bench covers it.
     - risks the start-up limit after a brown-out
     - Fixed. The brownout bench dips the supply from the corner's vdd to 0 V, 0.6 V and 1.0 V for 5 us with 1 us edges, both ranges. The 0.6 V dip leaves vbn above the start-up's trip, so the core comes back through the amplifier alone, and that recovery is the longest (node probes of a copy of the ss_cold deck at commit 3c6e20d, before the fifth cut, whose inverter MSU1 and MSU2 it did not change).
     - brownout_recovery, brownout_final and brownout_peak, every corner: recovery at most 16.54 us (ss_cold, range 0, the 0.6 V dip), every output back within 1% of its current before the dip, peak at most 1.28 times (ff_cold, range 1).
   * - H5
     - The two large capacitors still to be drawn would double the IP's area.
     - area
     - Partly fixed in the sixth cut (D23). vbt's capacitor is stacked MIM, eight cap_mim_m3_1 units under eight cap_mim_m3_2 units of 30 um, at slope_ref's right end (slope_ref 11,349 um2). vpc's is a pfet_01v8_lvt MOS capacitor in inversion, 4,439 um2 of gate under cascode_bias's trunk strip, since MIM over that block's rows coupled vdd into its diode. The whole IP is still 137,660 um2 against the 120,000 um2 row, because cascode_bias (39,852 um2) sets the height of the right column (doc/design_notes.md, sixth cut).
     - Row area of signoff/cgm_bias_top.toml, in signoff/pending; each leaf's area in its own configuration.
   * - H6
     - Several records are untrue or stale (review entry R3, the start-up fault's comment, the shunt comments, a plot label, five tests that cannot fail on a wrong figure, Magic's chatter in make main, rsync missing from the README's tools).
     - record quality
     - Fixed. R3, R4, R11, C1, C2 and F2 are corrected against runs that they name, the start-up fault's comment says the startup bench fails too, the shunt comments count the charge that each moves, the plots name the commit of their runs, the datasheet stands without the plan, every fault patch applies without fuzz or offset, the five tests assert the figure they guard, Magic's output goes to build/magic.log, and the README names rsync.
     - ``make test``; ``patch -p1 --dry-run`` of every patch in tests/faults on the fifth cut.
   * - P1
     - Listing the drawn top cell alone in the models configuration stops the loop, start-up, zero-state and model benches.
     - breaks several rows
     - Fixed in the sixth cut. signoff/cgm_bias.toml lists the five drawn leaves with their layouts, so every bench there runs on the extracted leaves, and the wiring between them enters as wire loads from the top cell's extraction (design/cgm_bias_wiring.spice, written by layout/wire_loads.py). signoff/cgm_bias_top.toml runs the rows that need only the IP's pins on the whole IP extracted flat: iout, range, supply_ripple, powerdown and ip_startup, a start-up deck on the pins, because the startup bench splits the start-up rails off the core.
     - Every row at every locked corner in both configurations (README.md, results).
   * - P2
     - Pull-downs on the digital pins would break the power-down rows.
     - breaks the power-down rows
     - Fixed with H2: keepers, which draw no current in either driven state. The powerdown bench drives range and the code pins from the supply through 1 kOhm, so its supply readings include any current that they take.
     - powerdown_current_code3_typical (code 3, range 1: every pin but enable high): 3.85 to 3.86 nA at tt against 20 nA.
   * - P3
     - A narrow, long start-up device cannot meet a peak row and 20 us together.
     - breaks the peak row or the brown-out row
     - Fixed with H1: the pull is set by RSU, a res_high_po_0p35 strip, and the device that vsu gates is W = 0.42, L = 0.5.
     - startup and zero_state at every corner; brownout at ss_cold: startup_time at most 7.20 us and zero_state_release at most 6.98 us (ss_cold); the 0.6 V brown-out at ss_cold recovers in 16.54 us (18.2 us in the review).
   * - P4
     - Kept charge does not help a start from empty capacitors: vbt slews its capacitor on an Ib/4 tail.
     - breaks the code 3 start-up and wake rows at the cold corners
     - Fixed in the fourth cut (D17): a slew path pulls vbt down while Rt carries no current, so vbt no longer waits on the Ib/4 tail.
     - startup_time_code3 and powerdown_wake_code3, every corner.
   * - P5
     - A standard switch or an lvt MOS capacitor on vbt has no headroom.
     - breaks slope_ref's phase margin at ss_cold
     - Fixed. vbt's capacitor stays MIM and its switch is a pfet_01v8_lvt on enable_off inside the slope_loop bench. At W = 32, L = 0.5 the switch read 13.4 kOhm at ss_cold and the phase margin 52.6 degrees, so it is W = 64, L = 0.35 (D21).
     - slope_ref_phase_margin, every corner: 72.22 degrees (ss_hot) to 88.86 degrees (ss_cold).
   * - D19
     - A start with vpc's capacitor empty (a supply ramp, the first wake after a ramp with enable low, a brown-out to 0 V) still slews vpc from vdd on the Ib sink, and the reference slice's 2 Ib sink pulls vpm far under its level meanwhile: the 1 us start-up peaked at 4.2 to 5.0 times with the limited pull and the kept charge in.
     - breaks the peak rows
     - A slew path in cascode_bias: a sense pfet MSS (an eighth of MP6) on vpc against an Ib/32 sink MSK on gn, an inverter, and MSL (nfet W = 0.42, L = 2) from vpc to vss, with MSH holding the sense node high while enable is low. It pulls vpc down while vpc sits above its level and lets go near it, and adds about Ib/32 of supply current.
     - startup_peak and powerdown_peak at every corner: startup_peak at most 1.05 times and powerdown_peak at most 1.23; startup_time at most 7.20 us and startup_time_code3 at most 7.79 us (ss_cold).
   * - D20
     - On the extracted core at ff_cold, range 1, out1 peaked at 1.52 times after the 20 ns enable pulse: the vbn shunt (W = 2, L = 0.5) emptied vbn within the pulse, the start-up fired on a core that was still running, and vbp went under its level.
     - breaks powerdown_peak at ff_cold
     - The vbn shunt is W = 0.42, L = 4, so a 20 ns pulse leaves vbn above the start-up's trip. At the hot corners a 100 ns pulse then wakes through the amplifier alone, in 9.43 us at ff_hot against about 5 us before.
     - powerdown at ff_cold (``signoff sim``, extracted core, commit 5a8ff0a): 1.23 times after the 20 ns pulse; powerdown_wake at most 9.43 us (ff_hot, range 0) in the CI run.
   * - D21
     - vbt's switch as a pfet_01v8_lvt W = 32, L = 0.5 read 13.4 kOhm with 0.82 V on its channel at ss_cold, and slope_ref's phase margin fell to 52.6 degrees there.
     - breaks slope_ref_phase_margin at ss_cold
     - W = 64, L = 0.35, about 1.2 kOhm at ss_cold, because the lvt threshold falls steeply towards the least length.
     - slope_ref_phase_margin: 72.22 degrees (ss_hot) to 88.86 degrees (ss_cold).
   * - D22
     - vpc's switch adds its junction to the node whose coupling to vdd sets the supply-ripple peak at ss_cold: on the schematic core the peak read 10.17 %/V with the switch at W = 8 and 10.23 at W = 24.
     - risks supply_ripple
     - An nfet on enable_on (vpc sits 0.35 V to 1.1 V above vss, too low for a pfet at ss_cold) of W = 4, L = 0.5, about 1.5 kOhm.
     - supply_ripple at ss_cold: at most 9.90 %/V on the extracted core (CI run); 10.15 %/V on the schematic core (signoff/pending). vpc moves up to 166 mV on a range change (ss_hot) against 96 mV before (``make plots`` at d90c7e7), and range_settling reads at most 1.77 us.


Changes forced in the sixth cut
-------------------------------

The sixth cut draws cascode_bias, slope_ref, the output bank (its 16 slices and range_driver in one leaf) and mode_driver, and places them with the core in the top cell. These are the changes that its layout and simulation forced. Their figures come from ``signoff sim`` and ``signoff run`` on 2026-12-26 at the commits named in doc/design_notes.md (sixth cut), every leaf extracted unless an entry says otherwise, and from the CI run named in README.md (``.ci/run`` on a clean clone at commit a9bbb0d) where an entry says so. That run also shows three rows that the drawn leaves moved close to their limits without missing them: range_settling 1.93 us at ss_cold, supply_step 1.93 us at ff_cold and powerdown_peak_code3 1.47 times at ss_cold, range 1, whose causes have not been analysed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D23
     - vpc's 33 pF drawn as MIM over cascode_bias's rows put its vdd plate over the diode side (252 fF from gn to vdd), and supply_ripple at tt rose from about 6.3 to 18.7 to 20.5 %/V.
     - breaks supply_ripple
     - vpc's capacitor is a pfet_01v8_lvt MOS capacitor in inversion (gate on vpc_keep, channel and well on vdd), seven units of W = 34, L = 18.65, written so in the schematic. vbt's stays MIM (P5), stacked in two layers to halve its area.
     - cascode_bias's vpm_level and vpc_level rows at every corner; supply_ripple at most 8.86 %/V at tt (CI run at a9bbb0d).
   * - D24
     - Drawn slope_ref put about 110 fF of wiring on vr, the top of Rt and its loop's second pole, and the phase margin at ff_cold fell from 65.6 degrees (schematic) to 56.7.
     - breaks slope_ref_phase_margin
     - Layout only: buses end at their last via, vr is one m3 line beside the slew sense, va spans the pair and the mirror side by side, and the capacitor array sits at the cell's right end. vr carries 31.0 fF.
     - slope_ref_loop_phase_margin of signoff/slope_ref.toml: 63.03 degrees at ff_cold, 71.64 to 84.49 elsewhere; slope_ref_phase_margin in the main configuration 70.85 degrees (ss_hot) to 87.40 (CI run at a9bbb0d).
   * - D25
     - The compact cascode_bias drew the reference slice's mirror MP4 as fingers of 15 um against the bank's 30 um, in another model bin, and every output read 2.9% low at tt.
     - breaks iout_typical and model_agreement
     - MP4 at nf = 10 (fingers of 30 um) and MP5 at nf = 4 (25 um), as the bank's slices, in the schematic and the layout.
     - iout_typical 0.18 % at tt (-2.89 % before).
   * - D26
     - The line and output_resistance benches read device operating points inside cascode_bias and the bank, which extraction renumbers, and every run failed.
     - stops two benches
     - Those saturation margins move to benches/margins.sp, which ``make crossings`` runs on the schematic at every locked corner and crossing.
     - line and output_resistance at every corner; doc/crossings_runs.md.
   * - D27
     - The top cell's first channel ran vbp, vpm, vpc and vbt over the substrate, 43.3 fF of vbp and 10.9 fF of vpm to vss, which turns supply ripple into gate drive.
     - risks supply_ripple
     - An m2 sheet on vdd under the channel, and those tracks beside vdd: 4.0 and 1.8 fF to vss.
     - design/cgm_bias_wiring.spice from ``make wire_loads``.
   * - D28
     - With every leaf drawn and extracted, supply_ripple reads 11.43 to 13.00 %/V at ss_cold and 10.14 to 13.15 %/V at ff_cold against 10 (CI run at a9bbb0d); this cut's schematic leaves read at most 8.19 %/V (ss_cold). vbp lags vdd near the core loop's crossover, the copies into cascode_bias's diode carry that lag, and the drawn diode side adds its coupling to nets that follow vdd.
     - breaks supply_ripple at ss_cold and ff_cold
     - None in this cut. Layout attempts on cascode_bias, the bank and the top cell took it from 15.26 to 13.00 %/V and brought tt back under the row, and more capacitance from vbp to vdd did not help (doc/design_notes.md). A fix needs the circuit.
     - signoff/pending: cgm_bias:spec:supply_ripple and cgm_bias_top:spec:supply_ripple.
   * - D29
     - The slope_loop bench's meter puts a fourth unit gate directly on vbt, which the IP lacks, so slope_ref's margins read high, most at sf_cold_low.
     - overstates slope_ref_phase_margin
     - None yet; the bench is unchanged.
     - signoff/pending: slope_ref_margin_crossings.
