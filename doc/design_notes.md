# Design notes

Each entry is a failure met while the first cut was designed, with its cause and fix. Unless stated otherwise the figures come from exploration runs of the core alone in plain ngspice on the schematic (kit models through the same corner files that signoff uses, supply ramped from 0 V, no output side). Those decks were scratch work and are not kept, so the figures here are records and not reproducible from the project.

## Amplifier output in triode at ss_cold

With M3 and M4 as pfet_01v8 (W=20, L=2 at 10 uA) vbp settled at 0.33 V at ss_cold and 1.62 V, while the amplifier tail node sat at 0.29 V. The output device of the pair then had 40 mV across it and was in triode. The cause is the pfet_01v8 threshold of about 1.17 V at ss_cold, which leaves little room under a 1.62 V supply. M3 and M4 became pfet_01v8_lvt, which puts vbp at 0.82 V there.

## Systematic offset and a high-current latch with a pfet_01v8 load

With lvt M3 and M4 but a pfet_01v8 mirror load, the load's diode node sat about 0.6 V below vbp, and the finite amplifier gain turned that into 6.4 mV of offset at tt (vreg against vbn). At ff_hot the ramp also ended in a second stable state at 62 uA per branch with vbp at 0.15 V, where the tail (gated by vbn) outpulled the weak load and every amplifier node sat near ground. The load became pfet_01v8_lvt at the current density of M3, so its diode node tracks vbp. The offset fell under 0.5 mV and the latch did not recur at any of the five corners.

## Start-up stopped early at ss_cold

With MSU1 at W=1, L=1 the start-up inverter switched off the injection once vbn reached about 0.55 V at ss_cold, below where the amplifier tail conducts, and the core stayed off for the whole 40 us run. MSU1 became W=0.42, L=15, so the inverter trips only when vbn nears its working level.

## Overdrive of 0.37 V was too much

M1 at W=4, L=8 raised the resistor drop to 0.18 V at tt, but the current then ran from 6.8 uA (ff_cold) to 23 uA (ss_hot) with an overdrive near 0.7 V at 125 C, and ss_cold did not start. M1 went back to W/L = 1.

## Loop unstable with a MOS compensation capacitor

A pfet_01v8 MOS capacitor from vbp to vdd sat in depletion, because vbp is only about 0.66 V below vdd with lvt M3 and M4. C(vreg) was also larger than C(vbn), which puts the zero of the two opposing paths in the right half-plane. The ramp ended in a low-frequency relaxation at tt, and the Tian probe gave -15 degrees. The compensation became a cap_mim_m3_1 (40 um square, 3.2 pF) and an nfet_01v8 MOS capacitor (14 um square) was added on vbn. The phase margin rose to 73 to 77 degrees at tt, ss_cold and ff_hot.

## Slow start-up with the compensation capacitor to vdd

With the capacitor from vbp to vdd, the supply ramp pulled vbp up with it, and the amplifier, whose tail current depends on a vbn that the start-up leaves near 0.57 V, slewed vbp down at about 25 mV/us. Start-up took 26 us at ss_cold on a 1 us ramp against the 20 us limit. The capacitor was moved to vss, which holds vbp low during the ramp. Start-up then took under 2 us at every corner and the loop gain was unchanged, since vdd and vss are the same node for small signals.

## Core current spread of 3.5 to 6.4 percent

A 30-sample mismatch run gave a sigma of 6.4% on the branch current at ff_cold with a W=40, L=2 pair and W=5, L=2 loads. A sensitivity run (1 mV in series with one gate at a time, weighted by the kit's Pelgrom coefficients) showed that M3 and M4 (pfet_01v8_lvt, 10.9 mV um) and the amplifier load led, ahead of M1 against M2 and the pair. M3 and M4 became W=40, L=16, the loads W=10, L=16 (the same current density as before, so va still tracks vbp), M1 and the four M2 W=8, L=8, and the pair W=80, L=4. The sigma fell to 1.6% at ff_cold and 1.4% at tt. The larger gates lowered the loop crossover to 0.23 to 0.4 MHz with 69 degrees of margin.

## Model range

A pfet_01v8 with L=30 gave "incomplete or empty netlist", because the kit's 1.8 V models stop at L = 20 um. Every device is now at or under L = 20 um.

## Output side, first cut

These came from exploration runs of the output side on the first-cut core in plain ngspice, before integration.

- An lvt output cascode (W=80, L=0.5) leaked 3.7 uA when off at ff_hot, with its gate at vdd and 1.2 V across it. Three off slices would add about 11 uA to a 35 uA range-0 output. The slice cascode and the vpc diode became pfet_01v8, which leaks 0.6 nA there.
- The NMOS cascode-gate diode at L=1 gave only 0.11 V of sink VDS, and at L=4 it pushed MN7 into triode at ss_hot. L=2 sits between them.
- A W=160, L=1 cascode gave a 147 mV vpc step and 2.9 us of range settling at ff_cold. W=80, L=0.5 halves its gate charge.
- The slice mirror sat 10 to 20 mV from triode with a W=3 vpc diode, and the output moved 1 to 1.5% with its voltage at ff_cold. The diode was narrowed to W=2. The cost is a ss_hot headroom of 0.395 V (mirror VSD plus cascode Vdsat) against the 0.35 V that the plan budgeted, with the cascode still saturated at vdd - 0.4 V.

## Trapezoidal ringing in the output holds

After a range step down, the current through the 0.4 V output holds settled at 18.6 uA instead of 19.99 uA, still 7% off 12 us later, with vpm and vpc flat. The trapezoidal integrator rings in the currents of ideal sources on capacitive nodes. Every run now uses gear integration ([spice] options in the configurations), and the same bench then returns to 19.99 uA within 2 us.

## gm from two replica devices

The first gmr bench took gm from two replica devices at 0.98 and 1.02 times the out1 current. Their own threshold mismatch, about 0.5 mV on a 5 mV difference of VGS, would have entered the gm of every mismatch sample. The bench now steps the current of one device from 0.98 to 1.02 times out1 in the same transient.

## Supply slew offset

With the compensation capacitor on vss the amplifier must source its charging current while the supply ramps, 58 nA at tt on the 100 us ramp. The input offset that this takes sets the output current high until the ramp ends: 1.4% at tt, and 3.1% at ff_cold with 1.7 mV between vreg and vbn, read from a copy of the ff_cold startup deck with those nodes saved. startup_time on the 100 us ramp therefore counts from the 1.62 V crossing to the end of the ramp: 10.5 us at tt and 19.3 us at ff_cold, where the ramp runs on to 1.98 V (signoff run, schematic). It meets the 20 us limit with little margin. With the capacitor cut to 30 um square the ff_cold figure fell only to 18.9 us, while the ss_cold start-up on the 1 us ramp grew from 10.3 us to 17.1 us (signoff sim startup), so the 40 um capacitor stayed.

## gm*R spread at three sigma

The first integrated gmr_mismatch run reached 10.6% at ff_cold and 11.1% at ss_cold (mean plus 3 sigma of 30 samples, limit 9.8%). The cascode_bias sinks at L=1 (8 um2 for the diode) set the current of every output together, so their mismatch went straight into gm. MN1, MN4 and MN6 became L=4 at the same W/L, and the row now reads 7.5% at ff_cold and 7.0% at ss_cold (signoff sim gmr).

## Noise operating point

The .noise analysis of the noise bench stopped with "Too many iterations without convergence", although the .op before it had converged with gmin stepping. The analysis repeats the operating point without it. The loop and noise benches now allow 500 DC iterations (itl1).

## Second cut: corners, supply rejection and the drawn core

These came while the review of the first cut (F1 to F5 in doc/design_review.rst) was worked off. Figures name their run; "schematic" means the core was simulated from its schematic, "extracted" from Magic's extraction of layout/cgm_core.tcl.

### Start-up that hunted from the zero-current state

The old zero_state bench started with `tran ... uic` and an .ic on a few nodes, and the first step threw vbp, vpm and va 0.8 to 1.1 V over a 1.62 V supply. From there the start-up node toggled with a period of about 40 us at ss_cold while vbn hovered where the amplifier tail barely conducts, and the amplifier slewed vbp down at about 19 mV/us: 110 us to settle (first-cut signoff run). The cause was twofold: a start from no reachable state, and a start-up that injected into vbn while nothing pulled vbp, the node that held the loop off. The bench now holds vbn at vss and vbp at vdd through bench-only switches during the operating point and opens them at 1 us, and MSU3 pulls vbp towards vss_startup, gated by vsu. Release now takes 3.5 to 4.9 us at the five corners (schematic, signoff sim zero_state).

### Start-up current counted twice

The startup bench summed the currents of the start-up supply and its return. The inverter's current passes both, so it was counted twice: 0.83% at ff_cold and 0.95% at ff_hot_high_supply_res_high against the 1% row. The figure is now the larger of the two rail currents over the core current, and the bench prints both parts (0.41% and 0.47% there, schematic).

### Wider pfets stopped the old start-up at ss_cold

With M3 and M4 widened for F3 and the old start-up (MSU3 injecting into vbn), the gmr bench at ss_cold ended in the zero-current state (gmr_error_pct -99.998%). The wider pfets hold vbp near vdd with more charge than the injection could move before the inverter switched it off. This was not followed further, because the start-up of F1, which pulls vbp itself, starts every corner (startup and zero_state benches).

### Resistor length read from a plain model load

R moved to res_high_po_1p41 for F5. Its first length, L=48.6, was scaled from the W=1 resistor's 11.69 kOhm in a plain .lib tt run of the kit, and the output current came out 8.9% high at tt. signoff's tt model header gives 11.963 kOhm for the old resistor and 11.47 kOhm for the new one at L=48.6, so the scale was taken from the wrong reference. L=50.8 brings iout_typical to +0.11% and -0.18% (schematic, signoff sim iout --corner tt). The gmr bench's matched resistor follows R, and LVS does not compare resistor bodies, so its length is kept in step by hand in design/beta_multiplier.sch, layout/cgm_core.tcl and benches/gmr.sp.

### Supply ripple through the output bank's wiring estimate

With the capacitor on vdd, out1 still moved 15.1 %/V at 1 MHz at ss_cold (9.7 %/V at tt), against the 10 %/V row, on a copy whose output bank kept its 300 fF wiring estimates on vpm and vpc to vss (signoff sim supply_ripple). Those gate lines are referred to vdd, so any capacitance to vss turns ripple into gate drive. The estimate now puts 270 fF of each on vdd, the shield that the drawn bank must have, and 30 fF of fringe on vss: 8.5 %/V (schematic) and 7.6 %/V (extracted) at ss_cold.

### Range kick

The off slices' cascode gates switched in about a nanosecond, and their charge reached the outputs as a kick of 2.35 times the final current at ff_cold with a reverse current before it (floor -1.57 times the final), 2.63 times at sf_hot_low (range bench with the F3 sizes, outputs at 0.4 V). About 100 kOhm of res_high_po_0p35 in each slice's cascode gate brings these to 1.24 (floor 0.59, no reverse) and 1.43, with range_settling at ff_cold 1.77 us against 1.74 us before.

### Node names of the extracted core in a nodeset

Once cgm_core was simulated extracted, supply_ripple stopped with ".nodeset syntax error" at every corner. Magic's extraction is flat, so the amplifier's inner nets are xamp_vt and xamp_va inside cgm_core, not xamp.vt; signoff renames such probes in the control section but not in a .nodeset two levels down (xdut.xcore.xamp.vt), and ngspice failed on the line after warning of the missing nodes. The nodeset now names only nodes that keep their names (vbn, vbp and the core's vreg), and the operating point still lands at the working point (op_branch_ua 6.3 at ss_cold, extracted).

### Layout of cgm_core

- Magic's `box position` and `magic::gencell` placed nothing under `-dnull`; the script draws each device with the kit's generator procedure (`magic::gencell_makecell`) and places the cell with `getcell`.
- A guard-ring tap's first metal was wide enough to break met1.3b spacing to a wide dummy strap; the taps keep a narrow first metal and go up to m2 at once.
- The short start-up device MSU3 (L=1) had an unused lower gate contact under the first-metal area rule; it is widened.
- The first core_loop bench loaded vbp with a cell that existed only as a schematic, and the row could not run on the core alone. The bench now writes the input devices of cascode_bias (MP1, MP3) and their diodes out as kit devices; their sizes are copied from design/cascode_bias.sch and kept in step by hand.

### The start-up fault at ff_hot

With MSU3's gate on vss (tests/faults/startup_gate_on_vss.patch), the zero_state runs at tt and ss_cold end in the zero-current state, final_fraction about 0, and zero_state_lock fails. At ff_hot the output current creeps up to 2% of nominal by 145 us, and the post step stopped the run because the current never settled. signoff then had no value at ff_hot for either zero_state row, and the first `signoff run` in CI counted the fault as not caught (an error is no catch). An output that has not settled by the end of its trace has no settle time, so the startup post step now prints `settle_us = nan` for it, with `not_settled` naming the output, and exits 0: signoff reads nan as no value, so zero_state_release is not measured there and cannot pass, while the deck's final_fraction (0.02) fails zero_state_lock as it should (signoff sim zero_state at ff_hot and tt on a patched copy). A trace that cannot be read, or whose outputs all end at zero, still stops the run.

### Mismatch at 300 samples

On the second cut, `make mismatch300` ran `signoff sim signoff/cgm_bias.toml mismatch gmr --corner tt,ss_cold,ff_cold --samples 300 --at range=0 --at output_high=0 -j 3` on 2026-12-25, with the core extracted and the other blocks from their schematics, fixed seeds (signoff's default draw). ff_cold was the worst corner of both rows at 30 samples (mismatch 0.51%, gmr_mismatch 7.44%, schematic sign-off run); ss_cold was added because gmr_mismatch was worst there in the first cut. Range 0 and out1 at 0.4 V only, which were the worst cases at 30 samples.

| Corner | mismatch: sigma of (out1 - out2)/mean | gmr: mean and sigma | gmr_mismatch: mean - 3 sigma, mean + 3 sigma | gmr, single worst sample |
|---|---|---|---|---|
| tt | 0.39% | 0.08%, 0.71% | -2.05%, 2.22% | -2.57% |
| ss_cold | 0.53% | 4.81%, 1.03% | 1.72%, 7.90% | 8.24% |
| ff_cold | 0.53% | 4.84%, 1.02% | 1.79%, 7.89% | 8.31% |

Both rows are met at 300 samples: mismatch at most 0.53% against 1%, gmr_mismatch at most 7.90% against 9.8%. The 300-sample 3-sigma figure at ss_cold is 0.46 points above the 30-sample figure of the locked run, so the 30-sample row is not far off. The run also printed gmr_typical as missed at ss_cold and ff_cold (4.77% and 4.81%): that row binds tt only and `--corner` put it at the other corners, so it is not a miss of the design.

## Model

These came while the model and its bench were built (signoff sim model at tt, then at the five locked corners, extracted core).

### Loop solution outside the curves

The first bench run stopped with "0.0002 A lies outside the characterised VGS range": the solver bracketed the loop equation between 0.05 uA and 200 uA, and the unit curves end at VGS = 1.3 V and VSB = 0.5 V. The solver now steps a log grid of branch currents, skips the points outside the curves and brackets the first sign change inside them.

### Later analyses left empty by the transient's save list

The whole-circuit deck saved only the transient's vectors, and the ac and .noise runs after it came out empty ("no data saved for Noise analysis"). The deck clears the save list after the transient. The .op that .noise uses must also be the transient's state, so the bench fails when the two currents differ by more than 0.2%; at the five corners they agree to the printed digits.

### Model agreement

With only the unit nfet and R's material characterised and the mirror ratios as constants, the model agreed with the second cut within -0.36% (ss_hot) to +0.07% (ff_cold) on the 20 uA output, gm*R within -0.53% (ss_hot) to -0.002% (ff_cold), and the noise estimate within +1.2% (ss_hot) to +5.9% (ff_cold). These are the model bench's figures against the extracted core in `signoff sim signoff/cgm_bias.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at commit bf84338, whose output and noise figures equal those of the second cut's CI run at commit 91fd2b4. The K = 2 fault on a patched copy gave +173% at tt.

### Supply-ripple peak between the judged frequencies

The datasheet's supply-rejection curve (`make plots`, range 0, out1 at 0.4 V, extracted core) shows a peak near 300 kHz that the supply_ripple row, judged at 100 kHz and 1 MHz, does not see: 11.8 %/V at 355 kHz at ss_cold and 10.3 %/V at 282 kHz at ff_cold, against the row's 10 %/V. Its cause has not been analysed. It was not mended in the second cut. The third cut judges the peak over the band and mends it (G4 and D10 in doc/design_review.rst, and "Supply-ripple peak of the extracted core" below).

### The K = 2 fault at ff_cold

The first CI run counted the K = 2 fault as not caught: at ff_cold the faulted circuit's model bench stopped, because its .op (6.48 uA) differed from the transient's end (8.42 uA), and a run that stops gives no value. A longer transient of the faulted circuit at ff_cold showed the output still creeping, 6.45 uA at 30 us, 7.09 uA at 100 us and 8.0 uA at 195 us, where the sound design settles within its 30 us and its .op agrees with the transient to five digits at every corner. The bench no longer stops on the disagreement: model_error_pct is the larger in magnitude of the model's error against the transient's end and against the .op, so the model must agree with both. On a patched copy the fault now fails model_agreement at all five corners, by +85% to +217% (signoff sim model), and the sound design's figures did not change.

## Third cut: output stage, noise copy, supply rejection and power-down

These came while G1 to G5 and S4 of doc/design_review.rst were worked off and the power-down mode was added. Unless an entry says otherwise, a figure comes from `signoff sim signoff/cgm_bias.toml` of the bench named, with the core extracted and the other blocks from their schematics; "bench copy" means a copy of the deck in a scratch tree with one element added, not kept.

### Cascode out of saturation at the top of the window

The mirror's Vdsat (0.214 V at 39 uA at ss_hot) and the cascode's (0.121 V) left 64 mV for both margins inside the 0.4 V window. The mirror went from W/L 28 to 136 at about the same gate area (W=300, L=2.2), which brings its Vdsat to 0.116 V, and rout_v at ss_hot with out1 at vdd - 0.4 V rose from 69 V to 262 V.

### vpc diode that did not follow the cascode over temperature

A strongly inverted W=2, L=0.5 vpc diode keeps its VSG almost flat over temperature, while the cascode's VSG falls about 170 mV from cold to hot, so the mirror had 20 to 30 mV of margin at cold against about 90 mV at hot. W=2, L=1 put the cascode 124 mV into triode at ss_hot, and W=8, L=2 left it 30 mV in. A long low-density diode (W=32, L=4) follows the cascode, with 49 to 53 mV of mirror margin at cold and 70 to 80 mV on both devices at hot.

### Impact ionisation of the L = 0.5 cascode

The substrate current of the L = 0.5 cascode was 0.30% of the output at ss_cold, 1.98 V, out1 at 0.4 V. The cascode is now L = 1, for which the kit's model gives no substrate current at ss_cold, ff_cold and tt, so the 0.05% goal rests on the model and not on a measured small figure.

### Range settling with a larger cascode

A W=160, L=1 cascode moved a 122 mV step onto vpc and settled in 1.97 us at ff_cold. C1 at MF=27 cut the step to 89 mV but settled in 1.91 us, because vpc comes back by slewing on its Ib sink and the gate charge over Ib sets the time, not C1. W=100 with the wider mirror settles in 1.77 us with an 85 mV step, over the plan's 60 mV budget, which no row judges (D11 of doc/design_review.rst).

### Supply ripple near 500 kHz from the Ib copy

With the copy at Ib and the new slice, the peak of out1's ripple at ss_cold (range 0, out1 at 0.4 V) was 11.71 %/V (probe deck of the output stage work, schematic core). The copy's current already carried 11.4 %/V at 500 kHz from the core loop, and the held output's capacitance to vdd added about 7 %/V at 1 MHz. The NMOS diode and sinks at twice L and W gave 10.00 %/V, two and a half times 10.12 %/V (the 1 MHz value rose), and twice L and W with the cascode at four fingers 9.94 %/V, which was kept.

### Supply-ripple peak of the extracted core

With the power-down devices drawn, the extracted core gave 10.07 %/V at 339 kHz at ss_cold, range 0, out1 at 0.4 V, where the schematic core gave 9.89 %/V at 979 kHz. Near the loop's crossover vbp lags vdd by the share of its capacitance that goes to vss, and the extracted wiring adds about 45 fF of it (34 fF to vss and 11 fF to vbn, from the extracted netlist). Four and eight more 20 um units on vbp in a bench copy gave 9.41 and 8.89 %/V, and the drawn core now has twelve units in all: 8.96 %/V at ss_cold, the worst of the locked corners.

### Supply ripple at sf_cold_low, a crossing

At sf_cold_low (sf, -40 C, 1.62 V, passives high, outside CI) the peak with out1 at 0.4 V and range 0 sits at the 1 MHz end of the band, 10.81 %/V against 10 %/V (`make crossings`). Its parts at 1 MHz, from node probes in a bench copy: vpm lags vdd by 3.6 mV/V, which alone moves the slice current about 6 %/V, and the displacement current of out1's capacitance to vdd (the four cascodes' drain junctions and gate overlaps) adds about 5 %/V because the bench holds out1 at a fixed 0.4 V. Attempts, each in a bench copy at sf_cold_low:

1. Eight more units on vbp (6.4 pF): 11.05 %/V, worse, because the loop's crossover falls.
2. 9.6 pF of cap_mim_m3_1 from the NMOS diode gate gn to vss: 10.33 %/V; 19.2 pF: 10.12 %/V.
3. 9.6 pF from gn to vss and 3.2 pF from vpm to vdd: 10.01 %/V. 9.6 pF from vpm to vdd alone: 9.81 %/V, but range_settling at sf_cold_low then reads 1.986 us against 2 us (1.873 us without it), so it was not kept.

The best figure that keeps range_settling is 10.01 %/V. The miss stands in signoff/pending (supply_ripple_sf_cold_low) until the output bank is drawn, when vpm's real capacitance to vss and the cascode drains replace the estimates.

### Wider mirror and matching

The W/L 136 mirror raised the pair sigma at ss_cold and ff_cold, range 0, from 0.55% to about 0.77% at 560 um2 and to 0.65 to 0.70% at 660 um2, which was kept (budget 0.85%, row 1%).

### Mismatch at 300 samples, third cut

`make mismatch300 JOBS=7` ran `signoff sim signoff/cgm_bias.toml mismatch gmr --corner tt,ss_cold,ff_cold --samples 300 --at range=0 --at output_high=0 -j 7` on 2026-12-25 at commit edf5f58, with the core extracted and the other blocks from their schematics, fixed seeds (signoff's default draw).

| Corner | mismatch: sigma of (out1 - out2)/mean | gmr: mean and sigma | gmr_mismatch: mean - 3 sigma, mean + 3 sigma | gmr, single worst sample |
|---|---|---|---|---|
| tt | 0.50% | 0.06%, 0.65% | -1.88%, 2.00% | 1.78% |
| ss_cold | 0.65% | 4.83%, 0.92% | 2.07%, 7.60% | 7.38% |
| ff_cold | 0.65% | 4.89%, 0.91% | 2.15%, 7.62% | 7.37% |

Both rows are met at 300 samples, mismatch at most 0.65% against 1% and gmr_mismatch at most 7.62% against 9.8%. The wider slice mirror (D12 of doc/design_review.rst) raised the mismatch sigma from 0.53% to 0.65% at the cold corners. As before, the command exits 1 only because `--corner` puts the tt-only row gmr_typical at ss_cold and ff_cold.

### Model noise with a slower loop

With twelve compensation units the loop crosses unity at 97 to 170 kHz, and the model's noise estimate, which takes the amplifier's gain as infinite and so passes the core's noise to the output unfiltered, reads +4.5% (ss_hot) to +18.1% (ff_cold) against .noise at 100 kHz, where it read +1.2% to +5.9% on the second cut. noise_model is a stretch row and gates nothing. The model's output current and gm*R are unaffected (model_agreement -0.63% to -0.20%).

### Start-up figures through vecmax

The known-answer test of the start-up figures found that the larger of the two start-up rail currents was taken with `vecmax` of a `vector(2)`, which ngspice fills with 0 and 1, so a rail whose measure failed printed startup_pct = 1. The figure is now (a + b + |a - b|) / 2, and a failed rail leaves no figure (tests/test_deck_figures.py). The same bench figures came out at tt and ff_cold before and after.

### Include order of the shared start-up figures

ngspice runs .control blocks in the order in which they stand in the deck, included or not. With the shared fragment included above the deck's own .control block it ran before the transient and found nothing, so both decks include benches/startup_figures.inc after their own .endc.

### Too many figures in one run line

The first powerdown bench measured each output's current while off and each final value with its own `meas`, about 30 lines whose results signoff prints with the figures. signoff shortens such a run line ("and 5 more"), which hid the post step's figures from crossings/report.py. The deck now writes the supply and output currents to its trace and the post step reads every figure from it (measure/post.py powerdown, tests/test_powerdown.py).

### Layout of the power-down devices

MSU4 and the two core shunts sit in the start-up stack below MSU3, because two devices side by side in one band would need their buses on the same metal2 levels; this costs about 24 um of height and 4.8 um of trunks. The first band procedure merged the source-drain and gate bus dictionaries, and the load band has va in both, so the va bus at the row centre was lost; a layer-by-layer XOR of the GDS against the earlier script showed it, and the two sets of buses are now drawn one after the other (XOR clean).

## Fourth cut: temperature slope

These came while slope_ref, the steered unit copies and the code decode were added (S1 to S3 and D13 to D16 of doc/design_review.rst). Unless an entry says otherwise, a figure comes from `signoff run signoff/cgm_bias.toml` or `signoff sim` of the bench named, with the core extracted and the other blocks from their schematics. "Exploration run" means a scratch deck with signoff's header, not kept.

### slope_ref's tail near triode at 125 C

The first slope_ref had a 16/1 input pair and a 40/4 tail mirrored from a 40/4 diode. With the inputs at VBE (0.52 V at 125 C) its tail had 19 mV of VDS - Vdsat at ss_hot, 125 C (exploration runs at -40, 27 and 125 C on each corner's process). A 32/0.5 pair lowered the pair's VGS by about 36 mV, and an 80/2 tail and diode cut Vdsat by about 33 mV, which leaves at least 85 mV. The pair's gate stays near 0.1 pF of Cgg, so the pole at the top of Rt stays at 6.3 MHz or above.

### Code 0 lower by 0.17%

Four W=40, L=16 vbp units carry 2.5028 uA each at tt where one W=160 copy carried 10.0285 uA, 0.17% less per width, because of the kit's width dependence (a plain copy of signoff's run deck with the old and the new cascode_bias, exploration run). Every output at code 0 reads 20.033 uA at tt against 20.068 uA before. The units stay equal, since the vbp and vbt units must be one device for the code steps to be equal, and iout_typical (+0.17%) and gmr_typical (-0.10%) keep their margin.

### The K = 2 fault stopped the model bench

In the first full run with the slope codes, the K = 2 fault was not caught: under the patch at ss_cold the model bench stopped on its check that out1 has settled between its two read windows (code 1, -40 C: 4.03 uA, then 5.73 uA), and a stopped bench is no catch. The faulted core creeps for hundreds of microseconds, as the notes of the model recorded for the first model bench. The bench now judges the model against both windows and prints the larger error, with the count of runs still moving (slope_runs_moving), so an unsettled circuit can only make the figure worse (tests/test_model.py, test_moving_runs_are_judged_in_both_windows).

### Start-up at code 3 on the edge of the limit

At code 3 the outputs wait for vbt, which slewed its 29 pF and the gates of four W=40, L=16 pfets from vdd on slope_ref's tail of about Ib/4. On the 1 us ramp the outputs settled 19.87 us after the supply crossed 1.62 V at ss_cold (range 1, core extracted), 14.2 us at ff_cold and 10.2 us at tt, and 20.11 us at ss_cold with the schematic core. Node probes of that run (a copy of its deck with vbt, vbp and the top of Rt saved) showed vbt falling at about 39 mV/us from 1.62 V to 0.75 V, with It and every output at zero until vbt arrived at about 18 us.

1. A tail of Ib/2 (tail nfet twice its diode) halves the slew time but raises the pair's gm with it: slope_ref's phase margin fell to 55.7 degrees at ss_hot and 57.5 at ff_hot (slope_loop, every corner), against 60.
2. Source degeneration at the same gm would drop 35 to 70 mV more across the pair, and the tail had 85 mV to spare at ss_hot, 125 C, with the inputs at VBE.
3. A slew path (D17 of doc/design_review.rst): an inverter on the top of Rt (MSA1, nfet_01v8_lvt, and a weak W=0.42, L=8 pfet) gates MSA3, which pulls vbt down while Rt carries nothing, behind an enable switch. Code 3 then starts in at most 8.14 us and wakes in at most 8.09 us (ss_cold, range 1), the phase margin reads 70.9 to 75.4 degrees and the slope figures are unchanged. The start-up peak at code 3 on the 1 us ramp is 2.5 to 4.3 times the final current, in the range that the code 0 start-up shows (review finding H1, signoff/pending: wake_peak).

### The slew path held on at fs, 125 C, 1.98 V

`make crossings` at commit a69f2c2 found slope_ref broken at the crossing fs_hot_high (fs, 125 C, 1.98 V, passives low): slope_ref_phase_margin read -61 degrees, the code 3 start-up and wake and the code step never settled, and code 2 spread by 7.26%. The first slew path's inverter had its pull-up gated by vr, so at 1.98 V the pfet had 1.4 V of drive against a narrow lvt nfet whose gate sat at the hot VBE of 0.53 V. An operating point of the slope_loop deck at that crossing (a copy with the inverter output saved) showed the inverter output at 0.91 V and MSA3 pulling 1.18 uA from vbt, which the amplifier fought with 31 mV between its inputs. A DC sweep of the inverter alone at every process, -40/27/125 C and both supply ends put its trip (output through 0.45 V) at 0.40 to 0.63 V; at 125 C and 1.98 V it read 0.48 to 0.57 V over the five processes, against a hot VBE of about 0.50 to 0.53 V (scratch decks, not kept). The locked hot corners are at 1.62 V, so no locked run showed it.

The pull-up is now a W=0.42, L=8 pfet_01v8_lvt on vbp, about 52 nA at tt, so the trip follows Ib rather than the supply, and MSA1 is W=4, L=0.5. The same sweep puts the trip at 0.26 to 0.34 V at 125 C, 0.33 to 0.41 V at 27 C and 0.39 to 0.48 V at -40 C, on every process and at both supply ends, against a VBE of at least 0.50, 0.70 and 0.82 V; the path lets go when It reaches 50% to 68% of its final value. At fs_hot_high slope_loop reads 72.2 degrees with 2.5 mV between the amplifier's inputs, and code 2 spreads 4.38% (crossings.toml, one bench at that corner). At ss_cold the code 3 start-up takes 8.68 us (8.14 us before) and the code 3 wake 8.46 us, because the path now lets go a little earlier.

In the CI run at commit 12bdf99 the 30-sample mismatch figure at ff_cold moved from 0.73% to 0.79% (extracted core; 0.69% to 0.61% with the schematic core), although no device of the output path changed. Every device of the netlist draws from the one fixed seed, so a device that changes model may change the samples that the output devices get; this was not isolated. The 300-sample runs of doc/design_notes.md were not rerun.

## Brown-out

These came while the brownout bench and its measurement were added (H4 of doc/design_review.rst), from `signoff sim signoff/cgm_bias.toml brownout` with the core extracted and the other blocks from their schematics.

### Node probes from a copy of a run deck

A copy of the ss_cold run deck (range 0) with vbp, vbn, vpm and vpc added to its save list stopped at once under a plain `ngspice -b`, with "Pclm = -0.00102272 is not positive" for the pshort model of MSU2 (W = 0.42, L = 20). signoff starts ngspice in the kit's compatibility mode (its run.log reads "Compatibility modes selected: hs a"), and the run deck does not set that mode itself. With $PDK_ROOT/sky130A/libs.tech/ngspice/spinit copied beside the deck as .spiceinit, the copy ran and its out1 trace matched the sign-off run's within 0.1 nA.

## Digital pins

These came while the pin keepers, their capacitors and enable's Schmitt trigger were added (H2 and P2 of doc/design_review.rst). The figures come from exploration runs of the first part of the pins bench (a copy of its deck cut at 40 us, every pin open with 10 nA of leakage towards vdd, the core extracted and the other blocks from their schematics) at tt, ss_cold and ff_cold, and at all five corners for the final size.

### Open pins lifted by the input gates

With the keepers in but no capacitor on the pins, every open pin rose with the 10 us supply ramp to 1.51 to 1.79 V and stayed at vdd, and the IP woke (416 to 459 uA from vdd). The gate capacitance of the input pfets to their wells lifts an open pin with the supply, its inverter output falls, the keeper turns off, and the leakage then holds the pin high. A cap_mim_m3_1 from each pin to vss sets the divider instead. At 5 um square (54 fF) enable still reached 0.45 V at ss_cold, which is the Schmitt trigger's falling threshold there, and at 7 um square it reached 0.20 V. At 10 um square (208 fF) every pin stays under 0.1 V through the ramp and under 1 mV after it, and the pins bench reads 1.0 to 129 nA from vdd with every pin open (signoff sim pins, one corner at a time).

## Fifth cut: wake without overshoot

These came while the start-up pull was limited, the large capacitors were kept through power-down and the peak rows were added (H1, H3, P3 and P5 of doc/design_review.rst). Unless an entry says otherwise, the figures come from exploration runs on 2026-12-26: copies of the run decks of `signoff sim build/explore.toml BENCH --corner C`, a scratch copy of signoff/cgm_bias.toml without cgm_core's layout key (so the core is simulated from its schematic), with the leaf netlist edited in the copy, node traces added, and the peak read by measure.settle.peak_ratio. The copies were scratch work and are not kept.

### Limited pull alone

MSU3 at W = 0.42, L = 0.5 under a 32 kohm res_high_po_0p35 (L = 35) brought the wake after the 100 ns pulse to 1.06 to 1.09 times and the zero-state release at ff_cold, range 1, to 2.77 times, but left the 1 us start-up at 4.97 times (ff_cold, range 1) and 4.24 times (ss_cold, range 0) and the wake after enable low at 5.0 times. The start-up took 12.3 us at ff_cold against 6.1 us before. vpc still slewed its 33 pF down from vdd on the Ib sink while the reference slice's cascode MP5 was off, and the 2 Ib sink pulled vpm to 0.15 V against its final 0.85 V (ff_cold).

### Kept charge alone

A series nfet on enable_on between vpc and C1 fixed every wake after enable had been high once (1.00 to 1.07 times, and 1.25 to 1.33 times after the 20 ns pulse), but the 1 us start-up and the first wake after a ramp with enable low start with C1 empty and still peaked at 4.2 to 5.0 times.

### A pfet diode from vpc to vpm

A pfet_01v8 W = 4, L = 0.5 with its gate and drain on vpm and its source on vpc, meant to let vpm's sink pull vpc down while vpc sat above vpm, changed no peak by more than 0.5% (4.94 times on the 1 us start-up at ff_cold, range 1). It was dropped without further analysis.

### Slew path for vpc

A sense pfet of an eighth of MP6 on vpc against an Ib/32 sink on gn drives an inverter whose output gates a W = 0.42, L = 2 nfet from vpc to vss, so vpc is pulled down while it sits above its level, and a shunt holds the sense node high while the IP is off. With it every case of the startup, zero_state, powerdown and brownout benches at the five locked corners peaked at 1.00 to 1.34 times, the start-up took at most 7.9 us and the wake at most 8.0 us (exploration runs of every case, schematic core).

### vbt's switch at L = 0.5

A pfet_01v8_lvt W = 32, L = 0.5 on enable_off in series with vbt's capacitor brought slope_ref_phase_margin at ss_cold to 52.6 degrees against 60 (`signoff sim signoff/cgm_bias.toml slope_loop --corner ss_cold`, extracted core). A DC run of the switch alone with its gate at 0 V and 0.82 V on its channel read 13.4 kohm at ss_cold, against 1.16 kohm at W = 64, L = 0.35, because the threshold of the lvt pfet falls steeply from L = 0.5 to its least length. With W = 64, L = 0.35 the same bench reads 88.9 degrees at ss_cold and 72.2 at ss_hot.

### vpc's switch and supply ripple

vpc's switch sits on the node whose coupling to vdd sets the supply-ripple peak at ss_cold. On the schematic core the peak read 10.17 %/V with the switch at W = 8, 10.23 at W = 24 and 10.14 at W = 3 (10.16 before the switch), so the switch's junction on vpc counts for more than its resistance. It is W = 4, L = 0.5, about 1.5 kohm. The extracted core reads 9.90 %/V there against 9.87 before. The switch's resistance delays C1's hold on a range change, so vpc now moves up to 166 mV (ss_hot) against 96 mV before, and out1 peaks at up to 1.26 times after the step up (ff_hot) against 1.20, while every output still settles within 1.77 us (`make plots` range runs at commit d90c7e7, outputs at 0.4 V, extracted core).

### The 20 ns enable pulse with a strong vbn shunt

On the extracted core at ff_cold, range 1, out1 peaked at 1.52 times after the 20 ns enable pulse (`signoff sim signoff/cgm_bias.toml powerdown --corner ff_cold`). Node traces of a copy of that deck showed the vbn shunt (W = 2, L = 0.5) emptying vbn within the pulse while vbp rose by only 70 mV, so the start-up fired for about 0.5 us on a core that was still running and pulled vbp under its level. A vbn shunt of W = 0.42 and L = 4, 8 or 16 gave 1.23 times in the same copy. It is W = 0.42, L = 4. The price is at the hot corners: a 100 ns pulse now leaves vbn above the start-up's trip while the vbp shunt has lifted vbp to vdd, so the core comes back through the amplifier alone, and that wake takes 9.43 us at ff_hot and 9.29 us at ss_hot against about 5 us before (`signoff sim signoff/cgm_bias.toml powerdown` at the five corners, extracted core, commit 5a8ff0a with this shunt).

## Sixth cut: the whole IP drawn

These came while cascode_bias, slope_ref, the output bank and mode_driver were drawn and the top cell assembled. Unless an entry says otherwise, the figures come from `signoff sim signoff/cgm_bias.toml BENCH --corner C` on 2026-12-26 with the blocks named as extracted, or from `signoff run` of a block's own configuration, at the commit that the entry names. Node probes and added capacitors were tried in copies of the run decks, which were scratch work and are not kept.

### slope_ref's pnp was empty in the layout

Magic's pnp generator stops when Magic runs headless ("The box is in cell slope_ref, not in the edit cell") and leaves an empty cell, so LVS found no pnp. The layout script places the kit's cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 directly. On the way two DRC errors were mended: via4 painted at 0.8 um left the upper capacitor array's top plates floating (via4 must be 1.18 um, as sky130::via4_draw draws it), and the unused lower gate contacts of the L = 0.35 switch units broke the m1 area rule and are widened as in cgm_core.

### slope_ref's loop margin at ff_cold

The first drawing gave 56.7 degrees at ff_cold against 65.6 on the schematic (row: at least 60). vr, the top of Rt and the loop's second pole, carried about 110 fF of wiring, because every bus ran the whole band and the slew sense's gate sat about 80 um away. Clearing all wiring capacitance in a copy of the extracted deck gave 65.5 degrees, and clearing vr's alone 64.7. Attempts, on the block's own configuration:

| Change | vr | va | Margin at ff_cold |
|---|---|---|---|
| buses end at their last via, the slew sense beside Rt's vr end, the vbt master beside the trunks (6c1fd78) | 44.1 fF | 68.0 fF | 61.42 deg |
| input pair and mirror side by side, va's trunk gone | 43.5 fF | 32.8 fF | 62.05 deg |
| the capacitor array moved to the cell's right end, vr's trunk replaced by one m3 line over the slew sense's gate (5e190e3) | 33.3 fF | 29.2 fF | 62.85 deg |
| that line midway between the slew sense and the first vbt copy (024ae8c) | 31.0 fF | 29.2 fF | 63.03 deg |

About 12 fF of what remains on vr lies in the drain strips of the vbt copies themselves. In the main configuration slope_ref_phase_margin reads 72.9 degrees at tt and 73.8 at ff_cold with slope_ref extracted.

### cascode_bias: vpc's capacitor over the rows

vpc's 33 pF was first drawn as 18 MIM units over the block's own rows, DRC and LVS clean. Its bottom plate on vdd lay over the NMOS diode's side, 252 fF from gn to vdd with the drains and cascode nodes under it, and supply_ripple at tt rose from about 6.3 to 18.7 to 20.5 %/V. Swapping the plates would put vpc_keep there, which follows vdd just the same. The capacitor is a pfet_01v8_lvt MOS capacitor in inversion (its gate on vpc_keep, channel and well on vdd), 7.3 to 7.6 fF/um2 at each corner's vpc level, now seven units of W = 34, L = 18.65 (4,439 um2 of gate, 32.5 to 33.7 pF). At L = 21.76 ngspice found no model bin for pfet_01v8_lvt.

### cascode_bias: couplings into the diode side

Every femtofarad from a net that follows vdd (vdd and the n-wells, vbp, vbt, vpm, vpc, vpc_keep, rm) to the diode side (gn, the copies' drains bp1 to bp3 and bt1 to bt3, dn, sm, sp, cn) moves the sinks at 1 MHz, since gn carries about 70 pF of sink gate and the diode's gm. With every wiring capacitor removed from a copy of the extracted deck, the drawn devices alone read 10.11 %/V at ss_cold against 9.90 for the schematic block, because separate diffusions carry more junction than the schematic's ad and as. Attempts (supply_ripple with the core and this block extracted, bank from its schematic, until the bank was drawn):

| Layout | Area | Diode side to vdd side | supply_ripple tt | ss_cold |
|---|---|---|---|---|
| first drawing, MIM replaced by the MOS capacitor, buses ending at their last device (56a5e0a) | 47,017 um2 | 124 fF | 8.88 to 9.74 %/V | 13.02 to 14.27 %/V (two runs) |
| copies' drain m1 cut to the middle quarter of the strip (45c645b) | 47,017 um2 | 112 fF | | 13.04 to 13.84 %/V |
| copies' drains led up out of the ring to their own levels, no drain bus over an n-well (0971b61) | 48,300 um2 | 74 fF | 7.86 to 8.61 %/V | 11.76 to 12.56 %/V |
| compact redraw: sinks as shared-diffusion rows, capacitor under the trunk strip (0a8ad68), every leaf extracted | 36,960 um2 | 181 fF | 8.05 to 10.48 %/V | 12.03 to 15.26 %/V |
| vss shield in li over the capacitor under the inner trunks, cn's and vbt's gate buses moved, inner trunks reordered (e7a16dc), every leaf extracted | 36,921 um2 | 92 fF | 7.67 to 9.07 %/V | 11.47 to 13.33 %/V |

### cascode_bias: the reference slice's finger width

The compact redraw halved the width of the pfet fingers to lower their band, and MP4, the reference slice's mirror, became 20 fingers of 15 um against the bank's 10 fingers of 30 um. The two then fall in different model bins, and every output read 2.9% low at tt (iout_typical -2.89 % against its ±3 % row, schematic -2.94 %); MP4 at nf = 10 in a copy of the schematic netlist gave -0.05 %. MP4 is back at fingers of 30 um and MP5, the reference cascode, at the slice cascode's 25 um (fb12a50): iout_typical 0.18 % at tt, and the block grows to 39,852 um2.

### cascode_bias: DRC on the way

The sinks at fingers of W = 32 broke Magic's LU.2 rule (diffusion more than 15 um from a tap), so they are fingers of 16 um (MN1, MN4 and MN6 at nf 16, 32 and 16 in the schematic). The MOS capacitor's n-well came within 1.27 um of the pfet band's and the two wells were joined. Its contacts reached past the end of vpc_keep's trunk (m1 area) and one vdd stack sat beside a vdd bus (m2 spacing).

### Benches that read devices inside a drawn block

The line bench read the sinks' saturation margins and the output_resistance bench the mirror's and cascode's of out1's always-on slice by device name. Extraction renumbers devices, so with cascode_bias and the bank extracted every run of both benches failed ("no such vector as margin"). Those figures moved to benches/margins.sp, which `make crossings` runs on the schematic, and crossings/report.py lists them there.

### The output bank and supply ripple

With the bank extracted (cascode_bias from its schematic) supply_ripple at ss_cold read 11.92 %/V. Cutting the m1 of the cascode drain strips to the area round their vias took out1's coupling to the switched slices' gates and sources down by about 20 fF (11.11 %/V), and feeding the mirror gates of the outer rows from the inner plates only took vpm's capacitance to vss from 46.6 to 29.9 fF (10.63 %/V). The rest of vpm's 29.9 fF is the substrate capacitance of the mirror gate poly inside the generated cells. Moving out1's drain bus off the track beside vdd (a328541) took out1 to vdd from 7.74 to 6.56 fF and the figure with every leaf extracted from 14.497 to 14.490 %/V. In a copy of that deck 30 fF more or less from out1 to vdd moved the peak (363 kHz) by only 0.23 %/V, and the slice cascode is already four fingers with its two drains between gates, so two fingers would not lower its drain junction.

### The top cell's channel and vbp

The first top cell ran its tracks over the substrate, and the wiring between the leaves put 43.3 fF from vbp to vss and 10.9 fF from vpm to vss (layout/wire_loads.py on the top cell's extraction). An m2 sheet on vdd under the channel and the tracks of vbp, vpm, vpc and vbt placed beside vdd rather than beside vss took them to 4.0 and 1.8 fF; their capacitance now goes to vdd, which they follow.

### Supply ripple with every leaf extracted

With every leaf drawn, supply_ripple reads 11.43 to 13.00 %/V at ss_cold and 10.14 to 13.15 %/V at ff_cold (the CI run at a9bbb0d) against the row's 10; this cut's schematic leaves read at most 8.19 %/V at ss_cold (`signoff sim ... --schematic --samples 0` on the design of a9bbb0d), against 10.15 for the fifth cut's. Node probes at the ss_cold peak (about 355 kHz, out1 at 0.4 V, range 0, the whole ip extracted) show vbp lagging vdd by 6.4 mV/V, gn moving 5.0 mV/V and vpm lagging 6.3 mV/V: the copies into cascode_bias's diode carry vbp's lag, and the drawn diode side adds its own coupling. Capacitance from vbp to vdd does not cure it: 3.2, 6.4 and 12.8 pF more in a copy of the deck gave 14.18, 13.86 and 13.35 %/V at the peak against 14.58, and raised the 1 MHz value. vpm to vss -30 fF gave 14.12 %/V and vbp to vss -30 fF 14.31 %/V (bank's copy of the deck). The layout attempts are in the two entries above and in "The top cell's channel and vbp". The row stands in signoff/pending with these figures; a fix needs the circuit (the lag of vbp near the loop's crossover and the diode side's sensitivity), which this cut did not change.

### Area of the whole IP

The leaves add up to about 112,000 um2 (cgm_core 36,224, cascode_bias 39,852, the bank 23,844, slope_ref 11,349, mode_driver 2,686), and the top cell places them in two columns either side of a channel of tracks, the core and mode_driver flipped so that their trunks face it. The right column (slope_ref, cascode_bias, the bank) is the taller one and sets the height. Attempts: the first placement, with cascode_bias at 47,017 um2 and the pins on channel tracks, gave 157,110 um2; pins led straight from the bank's and mode_driver's trunks to the edges and narrower supply tracks gave 150,360 um2; cascode_bias's compact redraw (36,921 um2) gave 132,470 um2, and the wider reference slice 137,660 um2 against the row's 120,000. Putting slope_ref or the bank in the left column makes it wider than the core and the whole larger (about 147,000 um2 by estimate). cascode_bias's gate area alone is about 20,200 um2 (sinks 8,192, copies 4,480, vpc's capacitor 4,440, dummies about 2,300), which leaves little of its 22,000 um2 budget for rings, buses and its 24 switches. The row stands in signoff/pending.

### Range settling with every leaf drawn

range_settling, a locked row, reads 1.93 us at ss_cold with every leaf extracted (the CI run at a9bbb0d) against 1.77 us with the core alone drawn, and the finished runs of the stopped `make crossings` at a9bbb0d read 2.03 us at sf_cold_low and sf_cold_high with out1 at vdd - 0.4 V, against 2 us (1.88 us there at 12bdf99). The crossings are outside CI. The drawn cascode_bias and bank carry more capacitance on vpm and vpc than the estimates did, which is the likely cause, but it has not been analysed and no attempt has been made yet; the miss stands in signoff/pending (range_settling_crossings).

## CI time

### Benches held at their print step

The CI run at c481ef5 (documents only, the circuits of a9bbb0d) was stopped at its 7200 s limit after cgm_bias's spec and faults had run, where an earlier CI run of the same circuits had passed in 4905 s. The cause was the benches' time step: no transient bench gave tran a largest step, and ngspice then keeps its step at or under the print step (5 to 50 ns here) from start to end, so with every leaf extracted a 40 us mismatch sample took about 22 s of CPU and a start-up run about 113 s. Summed over its runs, cgm_bias's spec took about 39,800 CPU seconds in a `.ci/run` at c481ef5 on this machine (8 runs at once).

The fix gives tran its fourth argument, the largest step, and leaves every circuit, corner, case, sample count and limit as it was. The figures below come from `signoff sim` and `signoff run` on the extracted leaves at c481ef5's circuits, every row's corners and cases, compared with that CI run.

- Benches that read averages over settled windows (mismatch, gmr, iout, line, supply, output_resistance, slope and the model's two circuit decks) step up to 200 ns. Every figure they print is unchanged to its printed digits, except gmr_mismatch (6e-5 % apart) and output_resistance away from its worst case (968.7 against 972.5 V at ss_cold, range 1, out1 at 0.4 V; the worst, 254.8 V, is unchanged). mismatch takes 8.8 s a sample.
- The benches that time edges and read peaks drifted with a longer step at ngspice's default trtol of 7: at 100 ns powerdown_peak at ff_cold, range 1, read 1.151 against 1.213 at the old 10 ns step and 1.216 at 5 ns. At 200 ns with trtol 0.3 the peaks held (1.216 there) but the settling times did not: range_settling read 1.861 us at ss_cold against 1.934 us at the old step and 1.934 us at 2 ns, code_settling 1.190 us against 1.355 us at 2 ns.
- So startup, zero_state, ip_startup, powerdown, supply_step, brownout, code_step and range step up to 50 ns with trtol 0.3. Every row's worst figure is then within 0.3 % of the old step's, except powerdown_off_time (0.1762 against 0.1742 us), powerdown_output (+0.7 %), code_settling (1.346 against 1.359 us; 1.355 us at 2 ns) and powerdown_peak at ff_cold, range 1 (1.206 against 1.213; 1.216 at 5 ns, and between 1.208 and 1.215 at other steps from 20 to 100 ns with trtol 0.1 to 0.3, so about half a percent is the simulation's own spread there). The tightest peak, powerdown_peak_code3 at ss_cold, range 1, reads 1.4728 against 1.4702 at the old step and 1.4731 at 5 ns. A start-up run takes about 48 s, a powerdown run 97 s, a range run 33 s.
- pins keeps its 50 ns step and default trtol.
