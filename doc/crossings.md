# Crossings of the specification's ranges

This page is from commit 12bdf99, when only the core was drawn. A rerun with every leaf drawn and extracted (`make crossings JOBS=3` at commit a9bbb0d) was stopped unfinished, so no new report was written. Its finished runs, read from their run folders, and a separate `signoff sim crossings/crossings.toml brownout pins slope slope_loop code_step powerdown --corner <the ten> --samples 0 -j 8` at the same design show these misses: range_settling, a locked row, 2.03 us against 2 us at sf_cold_low and sf_cold_high (out1 at vdd - 0.4 V); supply_ripple 15.39 %/V at sf_cold_low; slope_ref_phase_margin at sf_cold_low, with no figure, because the slope_loop bench hangs a meter on vbt whose unit gate the IP does not have, so its margins read high, most at sf_cold_low, and so does the slope_ref_phase_margin figure in the table below; brownout_recovery 27.97 us at sf_cold_low, range 0; and the wake after the 100 ns enable pulse at ss_cold_res_low, which does not settle within its window at code 0 and takes 21.61 us at code 3. They stand in signoff/pending and have not been analysed.

The five locked corners leave out crossings that the specification's ranges allow. Every bench of signoff/cgm_bias.toml except mismatch and model was run once at ten more corners, outside CI, by `make crossings`, with the core extracted from layout/cgm_core.tcl and the other blocks from their schematics. crossings/crossings.toml holds the corners:

| Corner | Process | Supply | Temperature | Resistor and capacitor |
|---|---|---|---|---|
| ss_cold_res_low | ss | 1.62 V | -40 C | low |
| ff_hot_res_high | ff | 1.62 V | 125 C | high |
| sf_cold_low, sf_cold_high | sf | 1.62 V, 1.98 V | -40 C | high |
| sf_hot_low, sf_hot_high | sf | 1.62 V, 1.98 V | 125 C | low |
| fs_cold_low, fs_cold_high | fs | 1.62 V, 1.98 V | -40 C | high |
| fs_hot_low, fs_hot_high | fs | 1.62 V, 1.98 V | 125 C | low |

Slow and cold (ss_cold) and fast and hot at low supply (ff_hot) are locked corners already. The mixed processes take the resistor at the end that the locked corner of the same temperature takes.

Every figure of every run is in doc/crossings_runs.md, written by crossings/report.py from the output of `make crossings JOBS=8` on 2026-12-26 at commit 12bdf99 (the fourth cut, with the temperature slope):

- `signoff sim crossings/crossings.toml iout gmr line supply startup zero_state loop range noise supply_ripple supply_step output_resistance powerdown slope slope_loop code_step --corner <the ten> --samples 0 -j 8`, with the core extracted from layout/cgm_core.tcl and the other blocks from their schematics.
- `signoff sim crossings/crossings.toml margins --schematic --corner <the five locked and the ten> --at range=0 --at output_high=0 -j 8`, VDS - Vdsat of the amplifier tail (MA5), pair (MA2 and MA1) and of M3 and M4, on the schematic core, because the extracted core keeps no device names for operating-point probes.

The target exits 1, because signoff sim judges the tt-only rows (iout_typical, gmr_typical, supply_current, the typical power-down rows and slope_flat_typical) at these corners too, and because supply_ripple misses at sf_cold_low.

The run before it, at commit a69f2c2, found slope_ref broken at fs_hot_high: its slew path held on at 125 C and 1.98 V, slope_ref's phase margin read -61 degrees and the code 3 start-up, wake and code step never settled. The path was mended (D18 of doc/design_review.rst, doc/design_notes.md), and the run at 12bdf99 above is the one this page reports.

## What the crossings show

Every row of the specification that binds all corners is met at all ten crossings, and so is every row of the project's own except supply_ripple at sf_cold_low. Figures are the worst over the ten, from the runs above.

| Row | Limit | Worst at the crossings | Where |
|---|---|---|---|
| range_ratio | 3.92 to 4.08 | 4.000 | every crossing |
| gmr | -9.8% to 9.8% | 4.84% | sf_cold_high |
| line | at most 1% | 0.187% | sf_cold_low |
| line_stretch (stretch) | at most 0.3% | 0.187% | sf_cold_low |
| startup_time | at most 20 us | 7.09 us | sf_cold_low, 1 us ramp, range 1 |
| startup_lock | at least 0.25 | 0.609 | sf_cold_low |
| startup_current | at most 1% | 0.41% | fs_cold_high |
| phase_margin | at least 60 deg | 75.7 deg | sf_hot_high |
| range_settling | at most 2 us | 1.88 us | sf_cold_low, out1 at vdd - 0.4 V |
| zero_state_release (own) | at most 20 us | 6.67 us | fs_cold_low |
| zero_state_lock (own) | at least 0.25 | 0.609 | sf_cold_low |
| loop_gain (own) | at least 30 dB | 38.2 dB | fs_hot_low |
| output_resistance (own) | at least 100 V | 269 V | sf_hot_low, out1 at vdd - 0.4 V, range 1 |
| supply_ripple (own) | at most 10 %/V | 11.06 %/V, missed (out1 at 0.4 V, range 0); also 10.60 %/V (range 1) and 10.14 %/V (out1 at vdd - 0.4 V, range 1) | sf_cold_low |
| supply_step (own) | at most 2 us | 1.39 us | fs_cold_low |
| powerdown_current (own) | at most 2000 nA | 344 nA | fs_hot_high |
| powerdown_ramp_current (own) | at most 2000 nA | 344 nA | fs_hot_high |
| powerdown_output (own) | at most 20 nA | 0.68 nA | fs_cold_high |
| powerdown_off_time (own) | at most 2 us | 0.28 us | sf_cold_low |
| powerdown_wake (own) | at most 20 us | 6.68 us | fs_cold_low |
| powerdown_lock (own) | at least 0.25 | 0.609 | sf_cold_low |
| startup_time_code3 (own) | at most 20 us | 8.97 us | ff_hot_res_high, 1 us ramp, range 1 |
| startup_lock_code3 (own) | at least 0.25 | 0.792 | ff_hot_res_high |
| powerdown_current_code3 (own) | at most 2000 nA | 344 nA | fs_hot_high |
| powerdown_wake_code3 (own) | at most 20 us | 8.93 us | ff_hot_res_high, range 1 |
| powerdown_lock_code3 (own) | at least 0.25 | 0.792 | ff_hot_res_high |
| slope_flat (own) | -6% to 6% | -4.97% | ff_hot_res_high |
| slope_step (own) | at least 1000 ppm/K | 1371 ppm/K | ff_hot_res_high |
| slope_ref_phase_margin (own) | at least 60 deg | 69.8 deg | ss_cold_res_low |
| code_settling (own) | at most 5 us | 1.48 us | sf_cold_low, range 0 |

The supply_ripple miss at sf_cold_low, its parts and three attempts at it are in doc/design_notes.md ("Supply ripple at sf_cold_low, a crossing"), and it stands in signoff/pending. It read 10.81 %/V on the third cut; with slope_ref and the steered unit copies added, the peak at ss_cold rose too (D16 of doc/design_review.rst). No case was added to signoff/cgm_bias_cases.toml for it, because CI would then carry a row that is known to miss; the pending row keeps it printed.

Figures that no row bounds at these corners:

- Output current: -39.1% (sf_cold_low) to +92.3% (fs_hot_low) against 20 uA and 80 uA. The locked row iout_typical binds tt only, because the current follows mobility and the resistor; the runs print it against the typical row's limits all the same, so the log shows it as missed. gmr_typical is a tt row for the same reason.
- Supply current less the outputs: 57.3 uA (sf_cold_low) to 151.0 uA (fs_hot_low). The specification bounds it at typical only (85.5 uA at tt in the CI run at 12bdf99); at 125 C with the mixed processes the core and mirror currents are about 1.9 times nominal, and so is the supply current.
- Code 2 spreads -4.97% (ff_hot_res_high) to +4.74% (ss_cold_res_low) over -40 C to 125 C; code 0's slope is +3044 to +3946 ppm/K. slope_flat_typical is a tt row.
- Noise of out1 at 100 kHz, 9.5 to 23.6 pA/rtHz.
- Range kick (F4 of doc/design_review.rst): peak_ratio at most 1.21 (ff_hot_res_high) and floor_ratio at least 0.58 (ss_cold_res_low); no reverse current.
- Supply step, out1 at 0.4 V: the largest dip is 41% of the final current (sf_cold_low).
- Headroom (schematic): the amplifier tail has the least margin at hot, 51 mV at ss_hot and 55 to 58 mV at sf_hot and fs_hot; the pair's output device keeps 0.30 V or more (sf_hot_low), M3 and M4 0.31 V or more (fs_hot_low). The cascode_bias sink MN6 keeps 47 mV at sf_cold_high (line bench, sink_margin_mn6_v). slope_ref's tail keeps 0.148 V of VDS at fs_hot_low (slope_loop, tail_vds_v).

The thinnest margins are supply_ripple at the cold corners with out1 at 0.4 V, range_settling at sf_cold_low (1.88 us against 2 us) and the amplifier tail at hot (about 50 mV).
