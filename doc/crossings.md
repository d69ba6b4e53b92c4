# Crossings of the specification's ranges

The five locked corners leave out crossings that the specification's ranges allow. Every bench of signoff/cgm_bias.toml except mismatch was run once at ten more corners, outside CI, by `make crossings`, with the core extracted from layout/cgm_core.tcl and the other blocks from their schematics. crossings/crossings.toml holds the corners:

| Corner | Process | Supply | Temperature | Resistor and capacitor |
|---|---|---|---|---|
| ss_cold_res_low | ss | 1.62 V | -40 C | low |
| ff_hot_res_high | ff | 1.62 V | 125 C | high |
| sf_cold_low, sf_cold_high | sf | 1.62 V, 1.98 V | -40 C | high |
| sf_hot_low, sf_hot_high | sf | 1.62 V, 1.98 V | 125 C | low |
| fs_cold_low, fs_cold_high | fs | 1.62 V, 1.98 V | -40 C | high |
| fs_hot_low, fs_hot_high | fs | 1.62 V, 1.98 V | 125 C | low |

Slow and cold (ss_cold) and fast and hot at low supply (ff_hot) are locked corners already. The mixed processes take the resistor at the end that the locked corner of the same temperature takes.

Every figure of every run is in doc/crossings_runs.md, written by crossings/report.py from the output of three runs of 2026-12-25:

- `signoff sim crossings/crossings.toml iout gmr line supply startup zero_state loop range noise supply_ripple supply_step --corner <the ten> --samples 0 -j 3` (extracted core). Its 40 supply_ripple runs failed on a `.nodeset` that named inner nets of the core, which the extracted core names otherwise (doc/design_notes.md, "Node names of the extracted core in a nodeset").
- `signoff sim crossings/crossings.toml supply_ripple --corner <the ten> --samples 0 -j 3`, the same bench with the nodeset mended.
- `signoff sim crossings/crossings.toml margins --schematic --corner <the five locked and the ten> --at range=0 --at output_high=0 -j 3`, VDS - Vdsat of the amplifier tail (MA5), pair (MA2 and MA1) and of M3 and M4, on the schematic core, because the extracted core keeps no device names for operating-point probes.

`make crossings` now runs the first and third and writes doc/crossings_runs.md itself, failing when a run fails.

## What the crossings show

Every row of the specification that binds all corners, and every row of the project's own, is met at all ten crossings. Figures are the worst over the ten, from the runs above.

| Row | Limit | Worst at the crossings | Where |
|---|---|---|---|
| range_ratio | 3.92 to 4.08 | 4.000 | every crossing |
| gmr | -9.8% to 9.8% | 5.01% | fs_cold_high |
| line | at most 1% | 0.38% | ss_cold_res_low |
| startup_time | at most 20 us | 4.98 us | ff_hot_res_high, 1 us ramp |
| startup_lock | at least 0.25 | 0.605 | sf_cold_low |
| startup_current | at most 1% | 0.41% | fs_cold_high |
| phase_margin | at least 60 deg | 66.9 deg | ss_cold_res_low |
| range_settling | at most 2 us | 1.74 us | fs_cold_low |
| zero_state_release (own) | at most 20 us | 5.34 us | sf_cold_low |
| zero_state_lock (own) | at least 0.25 | 0.605 | sf_cold_low |
| loop_gain (own) | at least 30 dB | 38.2 dB | fs_hot_low |
| supply_ripple (own) | at most 10 %/V | 9.08 %/V (1 MHz, out1 at 0.4 V, range 1) | sf_cold_low |
| supply_step (own) | at most 2 us | 1.31 us | fs_cold_low |

Figures that no row bounds at these corners:

- Output current: -39.6% (sf_cold_low) to +92.8% (fs_hot_low) against 20 uA and 80 uA. The locked row iout_typical binds tt only, because the current follows mobility and the resistor; the runs print it against the typical row's limits all the same, so the log shows it as missed. gmr_typical is a tt row for the same reason.
- Supply current less the outputs: 35.4 uA (sf_cold_low) to 112.9 uA (fs_hot_high). The specification bounds it at typical only (58.4 uA at tt); at 125 C with the mixed processes the core and mirror currents are 1.9 times nominal, and so is the supply current.
- line_stretch (0.3%, stretch) is missed at ss_cold_res_low (0.38%), as it is at ss_cold and ff_cold, two of the five locked corners, in the CI run of the README's results.
- Noise of out1 at 100 kHz, 13.7 to 29.1 pA/rtHz.
- Range kick (F4 of doc/design_review.rst): peak_ratio at most 1.43 (sf_hot_high) and floor_ratio at least 0.58 (ss_cold_res_low); no reverse current.
- Supply step, out1 at 0.4 V: the largest dip is 38% of the final current (sf_cold_low), back within 1% in 1.15 us.
- Headroom (schematic): the amplifier tail has the least margin at hot, 51 mV at ss_hot and 55 to 58 mV at sf_hot and fs_hot; the pair's output device keeps 0.30 V or more (sf_hot_low), M3 and M4 0.32 V or more (fs_hot_low). The cascode_bias sink MN6 keeps 47 mV at sf_cold (line bench, sink_margin_mn6_v).

No block stopped working and no row missed, so signoff/cgm_bias_cases.toml gained no case and signoff/pending no row from the crossings. The thinnest margins are the amplifier tail at hot (about 50 mV) and supply_ripple at sf_cold_low (9.1 %/V against 10).
