# domainbias: constant-gm bias generator for SKY130

domainbias is a supply-independent constant-gm bias generator for the CML drivers and the TIA of a SKY130 optical-link transceiver. A beta multiplier with K = 4 and a res_high_po resistor sets gm*R of its loads. An error amplifier with an nfet_01v8_lvt input pair forces the two branch drains to the same voltage, so neither channel-length modulation nor the supply moves the current. A three-device start-up, with an enable switch and a limiting res_high_po under its pull-down, releases the zero-current state with a pull of about three times Ib, and a wide-swing cascode bias generator drives a PMOS cascode bank of four outputs that source 20 uA (range low) or 80 uA (range high) into diode-connected replica CML tails. The supply is 1.62 V to 1.98 V over -40 C to 125 C, with no trim. The output current follows mobility and the resistor over corners, and it is reported rather than bound. An enable pin powers the IP down: shunts hold every bias line at the rail that turns it off, the large capacitors on vpc and vbt keep their charge behind series switches, and the start-up brings the core back when enable rises, with no output passing 1.5 times its final current. Every digital pin reads low when left open, and enable enters through a Schmitt trigger. Two pins, slope1 and slope0, choose one of four temperature slopes of every output. Code 0 is the constant-gm current, and codes 1 to 3 mix in a current It = VBE/Rt from a vertical pnp, which falls with temperature. Every block is drawn, and the IP is one 345.8 um by 398.0 um block with a LEF written from the drawn cell.

```
                 vdd
                  |
   +--------------+---------------+-----------------------------+
   |  cgm_core                    |  cascode_bias               |  output_bank
   |                              |                             |
   |  M3   M4 (lvt) <-- vbp --+---+--> 4 vbp units (Ib/4) --+   |  4 x (1 + 3 switched)
   |  |     |                 |   |    3 vbt units (It) ----+   |  output_slice
   |  vbn   vreg ---> error_amp   |    steered by mix1..3   |   |  mirror (vpm)
   |  |     |         (lvt pair)  |    NMOS diode <---------+   |  cascode (vpc)
   |  M1   4 x M2                 |    cascoded sinks           |
   |        |                     |    vpm reference slice ---> vpm
   |        R (res_high_po)       |    vpc diode + 33 pF -----> vpc
   |  startup (MSU1-4, RSU) -> vbp|                             |  range_driver
   +------------------------------+                             |  (non-overlap)
   |  slope_ref: pnp at Ib/4, VBE across Rt, small amplifier    |
   |  -> vbt (29 pF to vdd)  ------------------------> vbt      |
   +-------------------------------------------------------------+--> out1..out4
   |  mode_driver: enable (Schmitt) -> enable_on, enable_off     |     range
   |  slope1, slope0 -> thermometer mix1..mix3 and complements   |
   +-------------------------------------------------------------+
                  |
                 vss
```
## Results

Every row of signoff/cgm_bias.toml (the specification's locked rows and the project's own) with every leaf simulated from its schematic and with every leaf drawn and extracted, and, for the rows that need only the IP's pins, on the whole IP drawn and extracted flat (signoff/cgm_bias_top.toml), whose own area row ends the table. Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off.

- Extracted leaves and whole IP: `.ci/run` on a clean clone with an empty HOME, 2026-12-26, at commit a9bbb0d. cgm_bias ends SIGNOFF OPEN: 51 of its 52 rows met at the five locked corners and all five of its faults caught, supply_ripple missed and listed in signoff/pending. cgm_bias_top ends SIGNOFF OPEN with supply_ripple and area in signoff/pending. Every other configuration ends SIGNOFF PASS.
- Schematic leaves: `signoff sim signoff/cgm_bias.toml iout gmr line mismatch supply startup loop range noise zero_state output_resistance supply_ripple supply_step powerdown slope slope_loop code_step brownout pins model --schematic --samples 0 -j 3`, 2026-12-26, on the design of a9bbb0d. With no mismatch samples its mismatch and gmr_mismatch cells read "not run", and signoff sim exits 1 for those two rows; every row that ran is met. The output bank's and the core's schematics are their SPICE levels over the leaves' LVS netlists, which carry no junction areas, so those two blocks read a little better on the schematic than their xschem leaves would.

The tt columns give the range over every case at tt, and "worst" the value nearest the limit over the five locked corners and every case (range, output level, ramp, code), with where it was taken. A row limited to tt has no worst column. Rows after model_agreement are the project's own, and every locked row is judged at slope code 0 with enable tied to vdd through 1 kOhm. The model bench's figures (model_agreement, model_slope_agreement, noise_model) compare the model with the circuit of their column. After a run the leaves' extracted netlists are in build/signoff/cgm_bias/netlists and the whole IP's in build/signoff/cgm_bias_top/netlists/cgm_bias.spice.

<!-- results: written by doc/results.py -->

From the runs named above.

| Row | Limit | Unit | Schematic: tt | Schematic: worst | Extracted leaves: tt | Extracted leaves: worst | Whole ip extracted: tt | Whole ip extracted: worst |
|---|---|---|---|---|---|---|---|---|
| iout_typical: Output current against 20 uA and 80 uA, every output, both ranges | at least -3 %, at most 3 %, tt only | % | -0.07933 to 0.0309 |  | 0.07395 to 0.1845 |  | 0.07395 to 0.1845 |  |
| range_ratio: Output current at range 1 over range 0, every output | at least 3.92, at most 4.08 |  | 4 | 4 (tt output_high=0) | 4 | 4 (ss_cold output_high=0) |  |  |
| gmr_typical: gm*R of the replica input device against the bench's stated typical 27 C value | at least -0.2 %, at most 0.2 %, tt only | % | -0.1707 to -0.1167 |  | -0.09858 to -0.04752 |  |  |  |
| gmr: gm*R of the replica input device, change from its typical 27 C value (9.8% here plus 0.2% in gmr_typical is the 10% of the specification) | at least -9.8 %, at most 9.8 % | % | -0.1707 to -0.1167 | 4.793 (ff_cold output_high=0 range=0) | -0.09858 to -0.04752 | 4.826 (ff_cold output_high=0 range=0) |  |  |
| line: Output current change from 1.62 V to 1.98 V, worst output | at most 1 % | % | 0.04533 to 0.07798 | 0.1754 (ff_cold output_high=0 range=0) | 0.04543 to 0.07811 | 0.1737 (ff_cold output_high=0 range=0) |  |  |
| line_stretch: Line regulation, stretch goal | at most 0.3 % (stretch) | % | 0.04533 to 0.07798 | 0.1754 (ff_cold output_high=0 range=0) | 0.04543 to 0.07811 | 0.1737 (ff_cold output_high=0 range=0) |  |  |
| mismatch: Sigma of (out1 - out2) over their mean, schematic mismatch run | at most 1 % | % | not run |  | 0.2709 to 0.4191 | 0.544 (ff_cold output_high=0 range=0, sigma of 30 samples) |  |  |
| supply_current: Supply current less the output currents | at most 100 uA, tt only | uA | 85.74 to 85.74 |  | 85.83 to 85.83 |  |  |  |
| startup_time: Time from the supply crossing 1.62 V until every output stays within 1% of its final value | at most 20 us | us | 0 to 5.626 | 7.155 (ss_cold ramp_us=1 range=1) | 0 to 5.772 | 7.424 (ss_cold ramp_us=1 range=1) | 0 to 5.774 | 7.423 (ss_cold ramp_us=1 range=1) |
| startup_lock: Final output current over its nominal value, so no zero-current lock | at least 0.25 |  | 1 to 1 | 0.6004 (ff_cold ramp_us=1 range=0) | 1.002 | 0.6007 (ff_cold ramp_us=1 range=0) | 1.002 | 0.6007 (ff_cold ramp_us=1 range=0) |
| startup_current: Start-up current after start over the core current | at most 1 % | % | 0.04258 | 0.4117 (ff_cold ramp_us=1 range=0) | 0.04258 | 0.4117 (ff_cold ramp_us=1 range=0) |  |  |
| phase_margin: Phase margin of the regulation loop | at least 60 deg | deg | 76.81 | 76.24 (ss_hot range=0) | 76.4 | 75.74 (ss_hot range=0) |  |  |
| range_settling: Time for every output to settle within 1% after a range change, both directions | at most 2 us | us | 0.7258 to 1.181 | 1.812 (ss_cold output_high=1) | 0.7511 to 1.273 | 1.934 (ss_cold output_high=1) | 0.7511 to 1.273 | 1.934 (ss_cold output_high=1) |
| model_agreement: Model against transistors on the 20 uA output | at least -2 %, at most 2 % | % | -0.0738 | -0.2669 (ff_hot) | -0.2269 | -0.3132 (ff_cold) |  |  |
| noise: Output noise current density at 100 kHz, 20 uA range, estimate from .noise | reported (stretch) | pA/rtHz | 14.7 | 9.664 to 23.98 | 14.67 | 9.626 to 23.99 |  |  |
| noise_model: Model noise estimate against .noise at 100 kHz | reported (stretch) | % | 15.11 | 7.303 to 23.47 | 15.29 | 7.262 to 23.95 |  |  |
| gmr_mismatch: gm*R against its typical 27 C value at the mean plus and minus 3 sigma of 30 seeded samples, core, mirror and replica mismatch together | at least -9.8 %, at most 9.8 % | % | not run |  | -1.782 to 2.047 | 7.847 (ff_cold output_high=0 range=0, 3sigma of 30 samples) |  |  |
| zero_state_release: Time for every output to settle within 1% when the supply is already up and every bias node starts in the zero-current state | at most 20 us | us | 5.666 to 5.702 | 6.981 (ss_cold range=0) | 5.753 to 5.794 | 7.141 (ss_cold range=0) |  |  |
| zero_state_lock: Final output current over its nominal value after a start from the zero-current state | at least 0.25 |  | 1 to 1 | 0.6004 (ff_cold range=0) | 1.002 | 0.6007 (ff_cold range=0) |  |  |
| loop_gain: DC gain of the regulation loop, so the amplifier holds both drains equal at hot and low supply | at least 30 dB | dB | 40.41 | 39.22 (ff_hot range=0) | 40.41 | 39.22 (ff_hot range=0) |  |  |
| output_resistance: out1 current times its output resistance, from a 50 mV step of out1 at 0.4 V and at vdd - 0.4 V | at least 100 V | V | 454.2 to 1409 | 255 (ss_hot output_high=1 range=1) | 452.8 to 1401 | 254.8 (ss_hot output_high=1 range=1) |  |  |
| supply_ripple: Peak out1 current change per volt of supply ripple from 10 kHz to 1 MHz, over its DC current, outputs held at 0.4 V or vdd - 0.4 V | at most 10 %/V | %/V | 4.631 to 5.689 | 8.188 (ss_cold output_high=0 range=0) | 7.637 to 8.861 | 13.15 (ff_cold output_high=0 range=0) (missed) | 7.651 to 8.894 | 13.2 (ff_cold output_high=0 range=0) (missed) |
| supply_step: Time for every output to settle within 1% after a 10 ns supply step from 1.98 V to 1.62 V and after the step back | at most 2 us | us | 0.4525 to 0.5174 | 0.9522 (ss_cold output_high=1 range=0) | 1.097 to 1.209 | 1.926 (ff_cold output_high=1 range=0) |  |  |
| powerdown_current: Supply current with enable low, outputs into replica tails, logic leakage included | at most 2000 nA | nA | 3.368 to 3.376 | 127.6 (ff_hot range=1) | 4.326 to 4.341 | 129.2 (ff_hot range=1) | 4.326 to 4.342 | 129.2 (ff_hot range=0) |
| powerdown_current_typical: Supply current with enable low at the typical corner | at most 20 nA, tt only | nA | 3.368 to 3.376 |  | 4.326 to 4.341 |  | 4.326 to 4.342 |  |
| powerdown_ramp_current: Supply current after a supply ramp with enable held low, so the IP stays off through power-up | at most 2000 nA | nA | 0.5504 to 1.099 | 124.9 (ff_hot range=0) | 1.135 to 2.098 | 130.5 (ff_hot range=0) |  |  |
| powerdown_ramp_current_typical: Supply current after a supply ramp with enable held low, at the typical corner | at most 20 nA, tt only | nA | 0.5504 to 1.099 |  | 1.135 to 2.098 |  |  |  |
| powerdown_output: Each output current with enable low, after the ramp and after enable falls | at most 20 nA | nA | 0.01629 to 0.3827 | 1.157 (ss_hot range=1) | 0.1386 to 0.5705 | 0.9233 (ff_cold range=0) |  |  |
| powerdown_off_time: Time from enable falling until every output is under 1% of its value before the edge | at most 2 us | us | 0.072 to 0.0816 | 0.1115 (ss_cold range=0) | 0.0916 to 0.1201 | 0.1742 (ss_cold range=0) |  |  |
| powerdown_wake: Time from enable rising until every output stays within 1% of its final value, after the ramp with enable low, after enable low and after low pulses of 100 ns, 20 ns and 1 us | at most 20 us | us | 4.308 to 5.706 | 9.111 (ff_hot range=0) | 3.367 to 5.78 | 9.038 (ff_hot range=0) | 3.961 to 5.78 | 9.044 (ff_hot range=0) |
| powerdown_lock: Final output current over its nominal value after each wake, so no zero-current lock | at least 0.25 |  | 1 | 0.6004 (ff_cold range=0) | 1.002 | 0.6008 (ff_cold range=0) |  |  |
| startup_time_code3: Start-up time at slope code 3, where the outputs also wait for vbt | at most 20 us | us | 0 to 5.439 | 7.619 (ss_cold code=3 ramp_us=1 range=0) | 0 to 5.804 | 8.133 (ss_cold code=3 ramp_us=1 range=0) |  |  |
| startup_lock_code3: Final output current over its nominal value after start-up at slope code 3 | at least 0.25 |  | 1.154 | 1.083 (ff_cold code=3 ramp_us=1 range=0) | 1.156 | 1.083 (ff_cold code=3 ramp_us=1 range=0) |  |  |
| powerdown_current_code3: Supply current with enable low at slope code 3, both code pins high | at most 2000 nA | nA | 3.375 to 3.382 | 127.6 (ff_hot code=3 range=1) | 4.332 to 4.348 | 129.2 (ff_hot code=3 range=1) |  |  |
| powerdown_wake_code3: Wake-up time at slope code 3 after the ramp with enable low, after enable low and after low pulses of 100 ns, 20 ns and 1 us | at most 20 us | us | 3.092 to 5.512 | 8.566 (ff_hot code=3 range=0) | 3.577 to 5.792 | 8.485 (ff_hot code=3 range=0) |  |  |
| powerdown_lock_code3: Final output current over its nominal value after each wake at slope code 3 | at least 0.25 |  | 1.154 | 1.083 (ff_cold code=3 range=0) | 1.156 | 1.083 (ff_cold code=3 range=0) |  |  |
| startup_peak: Largest output current over its final value from the supply crossing 1.62 V until the end of the run | at most 1.5 |  | 1.001 to 1.043 | 1.043 (tt ramp_us=1 range=1) | 1.002 to 1.044 | 1.044 (tt ramp_us=1 range=1) | 1.002 to 1.044 | 1.044 (tt ramp_us=1 range=1) |
| startup_peak_code3: Largest output current over its final value after start-up at slope code 3 | at most 1.5 |  | 1 to 1.004 | 1.008 (ss_hot code=3 ramp_us=1 range=1) | 1.001 to 1.003 | 1.006 (ss_hot code=3 ramp_us=1 range=1) |  |  |
| zero_state_peak: Largest output current over its final value after the release from the zero-current state | at most 1.5 |  | 1.093 to 1.122 | 1.19 (ff_cold range=1) | 1.115 to 1.15 | 1.231 (ff_cold range=1) |  |  |
| powerdown_peak: Largest output current over its final value after each wake: after the ramp with enable low, after enable low and after low pulses of 100 ns, 20 ns and 1 us | at most 1.5 |  | 1 to 1.048 | 1.109 (ff_cold range=1) | 1 to 1.054 | 1.213 (ff_cold range=1) | 1 to 1.054 | 1.213 (ff_cold range=1) |
| powerdown_peak_code3: Largest output current over its final value after each wake at slope code 3 | at most 1.5 |  | 1 to 1.007 | 1.016 (ss_cold code=3 range=1) | 1 to 1.011 | 1.47 (ss_cold code=3 range=1) |  |  |
| powerdown_current_code3_typical: Supply current with enable low at slope code 3 at the typical corner; at range 1 every pin but enable is held high | at most 20 nA, tt only | nA | 3.375 to 3.382 |  | 4.332 to 4.348 |  |  |  |
| slope_flat_typical: Code 2: largest change of out1 from its 27 C value over -40 C to 125 C, at the typical corner | at least -3 %, at most 3 %, tt only | % | -1.332 |  | -1.347 |  |  |  |
| slope_flat: Code 2: largest change of out1 from its 27 C value over -40 C to 125 C | at least -6 %, at most 6 % | % | -1.332 | -5.046 (ff_cold) | -1.347 | -5.044 (ff_cold) |  |  |
| slope_step: Least fall of the temperature slope of out1 from each code to the next | at least 1000 ppm/K | ppm/K | 1506 | 1377 (ff_cold) | 1505 | 1376 (ff_cold) |  |  |
| slope_code0: Temperature slope of out1 at code 0, the constant-gm current | reported (stretch) | ppm/K | 3399 | 3040 to 3955 | 3394 | 3038 to 3947 |  |  |
| slope_ref_phase_margin: Phase margin of slope_ref's loop, vbt loaded by the three vbt units of cascode_bias | at least 60 deg | deg | 74.48 | 72.24 (ss_hot) | 72.88 | 70.85 (ss_hot) |  |  |
| code_settling: Time for every output to settle within 1% after slope code 0 to 3 and back | at most 5 us | us | 0.5522 to 0.7611 | 1.442 (ff_cold range=0) | 0.2648 to 0.8263 | 1.359 (ff_cold range=0) |  |  |
| model_slope_agreement: Model against transistors on out1 at every slope code at -40 C, 27 C and 125 C, the largest disagreement | at least -3 %, at most 3 % | % | -0.2759 | -0.417 (ff_hot) | -0.4382 | -0.5758 (ss_hot) |  |  |
| brownout_recovery: Time from the supply's return to vdd after a 5 us dip to 0 V, 0.6 V or 1.0 V until every output stays within 1% of its current before the dip | at most 20 us | us | 0.2304 to 9.281 | 17.29 (ss_cold range=0) | 0.3721 to 9.003 | 16.13 (ss_cold range=0) |  |  |
| brownout_final: Output current at the end of each recovery window over its current before the dip | at least 0.99, at most 1.01 |  | 1 | 1 (tt range=0) | 1 | 1 (tt range=0) |  |  |
| brownout_peak: Largest output current from the start of the supply's rise out of each dip to the end of its recovery window, over its current before the dip | at most 1.5 |  | 1 to 1.005 | 1.176 (ff_cold range=1) | 1 to 1.036 | 1.262 (ff_cold range=1) |  |  |
| pins_open_current: Supply current after a supply ramp with every pin left open and 10 nA of leakage towards vdd on each, so the IP stays off | at most 2000 nA | nA | 1.21 | 125.2 (ff_hot) | 2.386 | 130.8 (ff_hot) |  |  |
| pins_open_current_typical: Supply current with every pin left open at the typical corner | at most 20 nA, tt only | nA | 1.21 |  | 2.386 |  |  |  |
| pins_enable_crossings: Crossings of mid-rail by enable_on while enable rises from 0 V to vdd over 1 ms with 10 ohm under the IP's vss, so a slow edge wakes the IP once | at least 1, at most 1 |  | 1 | 1 (tt) | 1 | 1 (tt) |  |  |
| pins_peak: Largest output current over its final value from the wake on the slow enable edge to the end of the ramp | at most 1.5 |  | 1.036 | 1.036 (tt) | 1.04 | 1.04 (tt) |  |  |
| area: Area of the whole ip's bounding box | at most 120000 um2 | um2 |  |  |  |  |  | 1.377e+05 (the bounding box of cgm_bias) (missed) |

<!-- end of results -->

supply_ripple, a row of the project's own, misses with every leaf drawn: 13.15 %/V at worst (ff_cold, out1 at 0.4 V, range 0) and 13.00 %/V at ss_cold, every case at those two corners over 10 %/V, while tt reads at most 8.86 %/V. On the schematic leaves it reads at most 8.19 %/V (ss_cold), so the miss comes from the drawn layout. Near the core loop's crossover vbp lags vdd, the copies into cascode_bias's NMOS diode carry that lag, and the drawn diode side adds its own coupling to the nets that follow vdd; the layout attempts, which took the figure from 15.26 %/V down, are in doc/design_notes.md (sixth cut), and the row stands in signoff/pending. The whole IP extracted flat gives the same picture (13.20 %/V at ff_cold) and misses its area row, 137,660 um2 against 120,000 um2, also in signoff/pending. The noise figure includes the thermal noise of the core resistor.

No output passes 1.5 times its final current at start-up, on the release from the zero-current state, on any wake, after a brown-out or on a 1 ms enable ramp, but the drawn leaves brought the wake at code 3 to 1.47 times (ss_cold, range 1, 1.12 times with the core alone drawn). The drawn leaves also moved range_settling to 1.93 us at ss_cold (1.77 us) and supply_step to 1.93 us at ff_cold (1.39 us), both against 2 us; their causes have not been analysed. The longest recovery is from a 5 us dip of the supply to 0.6 V at ss_cold, 16.13 us against 20 us, because that dip leaves vbn above the start-up's trip and the core comes back through the amplifier alone. For the same reason a 100 ns enable pulse at the hot corners wakes in up to 9.04 us.

The same CI run signs off the other configurations. signoff/cgm_bias_cases.toml runs the start-up and the power-down at ff, 125 C and 1.98 V with the resistor high and low, a corner that the locked five leave out: startup_current_hot 0.47% against 1%, startup_time_hot at most 6.56 us against 20 us, powerdown_current_hot 131.5 nA against 2000 nA, powerdown_output_hot at most 0.79 nA against 20 nA and powerdown_wake_hot at most 7.14 us against 20 us (SIGNOFF PASS). Each drawn block has its own configuration with DRC clean in KLayout and Magic, LVS matched and one row on the block alone, and each ends SIGNOFF PASS:

| Configuration | Area | Extracted wiring | Row on the block alone |
|---|---|---|---|
| cgm_core | 36,224 um2 | 2,588 fF | core_phase_margin 75.65 deg (ss_hot) to 77.21 deg, at least 60 |
| cascode_bias | 39,852 um2 | 3,605 fF | vdd - vpm 0.878 V (ff_hot) to 1.180 V, window 0.80 V to 1.27 V; vdd - vpc 1.073 V (ff_hot) to 1.316 V, window 1.02 V to 1.40 V |
| slope_ref | 11,349 um2 | 2,467 fF | slope_ref_loop_phase_margin 63.03 deg (ff_cold) to 84.49 deg, at least 60 |
| output_bank | 23,844 um2 | 4,416 fF | bank_pair_mismatch 0.46 % to 0.70 % (ff_cold), 30 samples, at most 0.85 % |
| mode_driver | 2,686 um2 | 320 fF | enable_hysteresis 355 mV (ss_hot) to 596 mV, at least 100 mV |
| cgm_bias_top (the whole IP) | 137,660 um2 | 14,057 fF | the pin rows of the table above, area, and a LEF check |

The seven faults are caught in the same run: the start-up pull-down's gate on vss fails zero_state_lock, MSU3 back at W = 1, L = 1 without its limiting resistor fails zero_state_peak (12.3 times at ff_cold, range 1), two of the four M2 copies left out (K = 2) fail model_agreement, the start-up's enable switch gated by enable_off fails powerdown_current, mix and mix_n swapped at every steering switch of cascode_bias (in the schematic and the layout alike) fail slope_step (-1887 ppm/K at ss_cold), the amplifier's inputs crossed in the core's layout fail LVS of cgm_core, and the drains of one slice of out1 and one of out2 swapped in the bank's layout fail LVS of output_bank.

The ten crossings of the specification's ranges outside the locked corners are in doc/crossings.md, which is still from commit 12bdf99 (core alone drawn): its rerun with every leaf drawn was stopped unfinished, and its finished runs with a separate run of the remaining benches (commit a9bbb0d) show four misses outside CI: range_settling at 2.03 us against 2 us at sf_cold_low and sf_cold_high, slope_ref_phase_margin at sf_cold_low, brownout_recovery at 27.97 us at sf_cold_low, and the wake after the 100 ns pulse at ss_cold_res_low, which does not settle at code 0 and takes 21.61 us at code 3. The slope_loop bench, which gives slope_ref_phase_margin, hangs a meter on vbt whose unit gate the IP does not have, so its margins read high, most at sf_cold_low, and that miss has no figure with vbt loaded as in the IP. They are listed in signoff/pending and not yet analysed. 300-sample mismatch runs are in doc/design_notes.md.

## Model

model/ holds a Python model of the bias generator (numpy, scipy). model/design.py writes K, R's drawn width and length, the device sizes and every mirror ratio once, and none of them is read from a netlist, so a slip in the circuit shows as a disagreement with the transistors. What the corner changes is taken from runs of the kit's devices at that corner. The model bench, `python3 -m model.bench`, is a command bench of signoff/cgm_bias.toml and runs at each corner:

1. One ngspice run sweeps the unit nfet (M1's size) as a diode against VGS at VSB from 0 V to 0.5 V, and R's material at half and at twice R's length, which gives its sheet and head resistance.
2. The loop equation VGS1(Ib, 0) = VGS2(Ib/K, Ib R) + Ib R is solved on the unit curves. The output current is Ib times the mirror ratios, and gm*R of the replica is the slope of the unit curve at M1's density times R.
3. A second run takes each device's drain noise current and conductance from .noise of that device alone at the model's operating point. The output noise at 100 kHz sums them through the small-signal loop (the amplifier's gain taken as infinite) and the mirror chain.
4. The whole circuit, with the core extracted, is simulated into replica tails. The bench prints model_error_pct (model against transistors on the 20 uA output), model_iout_ua, model_gmr and noise_error_pct against the same .noise analysis as the noise bench. It exits non-zero when a simulation fails or a figure cannot be read.
5. For the slope codes, one more run at -40 C, 27 C and 125 C sweeps the pnp's VBE against emitter current and Rt's material. At each temperature Ib comes from step 2, the pnp carries Ib/4, It = VBE/Rt, and code k feeds the NMOS diode of cascode_bias with (4 - k) Ib/4 + k It. The whole circuit is then run at every code and temperature, and model_slope_error_pct is the largest disagreement on out1. A run whose out1 still moves between its two read windows is judged against both.

`make sweep` runs the model over -40 C to 125 C in 5 C steps at each locked corner and at every slope code, beside whole-circuit runs at -40 C, 27 C and 125 C at both supply ends and at every code, and writes doc/model_sweep.md. The model has no supply term. The tests in tests/test_model.py check it against the square-law closed form, the sign of its temperature slope, its noise transfer and It = VBE/Rt with the slope of each code on cases in tests/cases/.

## Blocks

| Block | View | Ports |
|---|---|---|
| cgm_bias | SPICE, design/cgm_bias.spice with design/cgm_bias_wiring.spice; drawn by layout/cgm_bias.tcl, LEF build/lef/cgm_bias.lef | vdd vss enable range slope1 slope0 out1 out2 out3 out4 |
| cgm_core | SPICE, design/cgm_core.spice; drawn by layout/cgm_core.tcl | vdd vdd_startup vss vss_startup enable_on enable_off vbn vbp vbp_loop |
| beta_multiplier | xschem, design/beta_multiplier.sch | vdd vss vbp_loop vbn vreg |
| error_amp | xschem, design/error_amp.sch | vdd vss vreg vbn vbp |
| startup | xschem, design/startup.sch | vdd_startup vss vss_startup enable_on vbn vbp |
| slope_ref | xschem, design/slope_ref.sch; drawn by layout/slope_ref.tcl | vdd vss enable_on enable_off vbp vbt vbt_loop |
| cascode_bias | xschem, design/cascode_bias.sch; drawn by layout/cascode_bias.tcl | vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc |
| output_bank | SPICE, design/output_bank.spice; drawn by layout/output_bank.tcl | vdd vss vpm vpc range out1 out2 out3 out4 |
| output_slice | xschem, design/output_slice.sch | vdd vss vpm vpc on on_n out |
| range_driver | xschem, design/range_driver.sch | vdd vss range on on_n |
| mode_driver | xschem, design/mode_driver.sch; drawn by layout/mode_driver.tcl | vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n |

range high selects 80 uA, and enable high turns the IP on. While enable is low, mode_driver holds enable_on low and enable_off high, and shunts hold vbp, vpm and vpc at vdd and vbn and cascode_bias's NMOS diode gates at vss, so every current stops. An nfet in series with the start-up's pull-down (MSU4) opens while enable is low, so the start-up cannot fight the vbp shunt. When enable rises, the core is in its zero-current state and the start-up releases it. mode_driver and range_driver are static CMOS at L = 0.5 um, because L = 0.15 um pfets leak about 135 nA each at ff, 125 C. Every locked row is judged with enable tied to vdd through 1 kOhm.

slope1 and slope0 set the code 2 slope1 + slope0. mode_driver decodes it into the thermometer code mix1 (code 1 or more), mix2 (2 or more) and mix3 (3), each with its complement. cascode_bias feeds its NMOS diode from four unit copies of vbp (pfet_01v8_lvt W=40, L=16, Ib/4 each) and three unit copies of vbt of the same size, each carrying It. Code k steers k vbt units into the diode and the matching k vbp units into vss, and the others the other way, so every copy keeps conducting and one vbp unit is always in. slope_ref makes It: a W=40, L=16 copy of vbp biases the vertical pnp (base and collector on vss), and a small amplifier forces its VBE across Rt (eight res_high_po_0p69 strips of 61 um) through the master pfet on vbt, whose 29 pF to vdd compensates the loop. While Rt carries no current (after a supply ramp or a wake) a three-device slew path pulls vbt down, so the outputs at codes 1 to 3 do not wait on the amplifier's small tail. Rt is sized so that It is 1.2 times a vbp unit at 27 C and tt, which centres code 2 over the corners. Every locked row is judged at code 0, with both pins tied to vss through 1 kOhm.

| Code | slope1 | slope0 | out1 at 27 C, tt | Slope of out1, tt |
|---|---|---|---|---|
| 0 | low | low | 20.04 uA | +3394 ppm/K |
| 1 | low | high | 21.06 uA | +1572 ppm/K |
| 2 | high | low | 22.09 uA | -80 ppm/K |
| 3 | high | high | 23.12 uA | -1586 ppm/K |

The slope is the end-to-end change from -40 C to 125 C over the 27 C current, out1 held at 0.4 V in range 0, from the slope bench of the CI run named under Results (every leaf extracted). The 80 uA range scales every entry by four.

cgm_bias joins vbp_loop to vbp, vbt_loop to vbt, vdd_startup to vdd and vss_startup to vss; the start-up's own rails are ports so that its current reads apart on the extracted core. The reasons for the sizes are written beside each device in the schematics. doc/design_review.rst holds the review of the plan and the changes that simulation forced, and doc/design_notes.md the failures met on the way.

## Layout

Each drawn block is a Magic script in layout/ that sources layout/lib.tcl, the procedures that every script shares: rectangles, vias and via stacks, guard rings and their taps, the kit's devices placed by their centre, rows of unit devices with dummies, lone devices and resistor strips led to their buses, and one m3 trunk for each net. Every wire is written where it runs, with no router. Each block brings its ports out as m3 trunks in a strip at its left edge, labelled in the order of its schematic's ports, and keeps met4 and met5 off that strip.

| Cell | Width by height | Area | Drawn as |
|---|---|---|---|
| cgm_core | 132.9 by 272.7 um | 36,224 um2 | M1 amid the four M2 units, M3 and M4 and the amplifier common-centroid, R as one strip, twelve MIM units on vbp |
| cascode_bias | 195.4 by 204.0 um | 39,852 um2 | the vbp and vbt copies as one common-centroid row, the sinks as shared-diffusion rows with their drains in common centroid, vpc's MOS capacitor under the trunks |
| slope_ref | 180.4 by 62.9 um | 11,349 um2 | the kit's pnp, Rt's eight strips side by side, the input pair common-centroid, vbt's capacitor as two stacked MIM arrays |
| output_bank | 187.5 by 127.2 um | 23,844 um2 | the 16 slices in a 4 by 4 array in which every row and column holds each output once, range_driver beside it |
| mode_driver | 73.0 by 36.8 um | 2,686 um2 | an nfet row and a pfet row at L = 0.5 um, the three pin capacitors as MIM over them |
| cgm_bias | 345.8 by 398.0 um | 137,660 um2 | the five leaves and the channel between them |

The top cell (layout/cgm_bias.tcl) places cgm_core and mode_driver, flipped so that their trunks face the channel, in the left column, and slope_ref, cascode_bias and the output bank in the right one. The channel holds one m3 track for each net between the leaves, on an m2 sheet tied to vdd, and met4 straps join each leaf's trunk to its track at the first free height; layout/ports.py reads the trunk under every port label of the leaves' GDS for the script. vdd and vss are wide tracks that every leaf taps every 20 um along its supply trunks. The wiring between the leaves enters the simulated netlists as design/cgm_bias_wiring.spice, which layout/wire_loads.py writes from the top cell's extraction less each leaf's own (`make wire_loads`). Magic writes the LEF (build/lef/cgm_bias.lef) with every pin on met3 and everything else as obstruction.

| Pin | Edge | x, um | Layer |
|---|---|---|---|
| vdd | top | 135.66 to 137.06 | met3 |
| vss | top | 133.86 to 135.26 | met3 |
| out1 | top | 152.06 to 152.86 | met3 |
| out2 | top | 153.66 to 154.46 | met3 |
| out3 | top | 155.26 to 156.06 | met3 |
| out4 | top | 156.86 to 157.66 | met3 |
| range | top | 158.46 to 159.26 | met3 |
| enable | bottom | 128.86 to 129.66 | met3 |
| slope1 | bottom | 127.26 to 128.06 | met3 |
| slope0 | bottom | 125.66 to 126.46 | met3 |

doc/layout_cgm_bias.png shows the whole IP and doc/layout_CELL.png each leaf.

## Tools

The project needs GNU make, rsync, Python 3 with numpy, scipy and pytest (requirements.txt), xschem, ngspice, Magic and netgen, the sky130A kit under $PDK_ROOT (/opt/pdk unless set), and `signoff`, the sign-off command installed on the machine, which the project needs for its sign-off. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `make` and `make picture` also need KLayout's Python module (the python3 on PATH, or $PYTHON_EXE where set), which reads the drawn leaves' ports for the top cell, and `make plots` needs matplotlib. `signoff run` builds nothing, so run `make` first.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic with xschem into build/spice, draws every leaf and the top cell with Magic into build/gds (the top cell's LEF into build/lef), and joins the LVS netlists of cgm_core, output_bank and cgm_bias |
| `make main` | builds, then simulates the whole circuit at tt with the extracted core and prints the four output currents at both ranges and gm*R (installs the Python packages if one is missing) |
| `make test` | runs the tests of the project's own measurement code (installs numpy, scipy and pytest if one is missing) |
| `make picture` | draws doc/layout_CELL.png of the whole IP and of each drawn leaf from the GDS |
| `make wire_loads` | extracts the leaves and the top cell and writes the wiring between the leaves into design/cgm_bias_wiring.spice (committed; rerun after a layout change) |
| `make crossings` | outside CI: every bench once at the crossings of the specification's ranges, and the schematic's device margins (doc/crossings.md); `JOBS=N` sets its cores, 3 by default, as for `make mismatch300` |
| `make sweep` | outside CI: the model's long record over temperature at each locked corner (doc/model_sweep.md) |
| `make plots` | the datasheet's curves in doc/ from the long record and from start-up, range, supply-ripple, power-down and slope runs (needs matplotlib, doc/requirements.txt, and `make sweep` first); `RECORD_JOBS=N` sets the cores of both, 5 by default |
| `python3 doc/characteristics.py build/signoff "LABEL"` | after `make signoff`, writes the electrical characteristics of doc/datasheet.md from that run, LABEL naming it |
| `python3 doc/results.py SCHEMATIC_RUN build/signoff/cgm_bias build/signoff/cgm_bias_top "LABEL"` | after `make signoff` and a `signoff sim ... --schematic --out SCHEMATIC_RUN` of every bench, writes the results table of this README |
| `make mismatch300` | outside CI: the mismatch and gmr benches with 300 fixed-seed samples at tt and at the worst corners (doc/design_notes.md) |
| `make signoff` | runs `signoff run` on each configuration in signoff/ |
| `.ci/run` | what CI runs: installs, builds, signs off every configuration in signoff/, prints signoff/pending and runs the tests |

The benches are plain ngspice decks in benches/. Figures that ngspice cannot compute itself (settling times, the phase margin from the Tian probe's two runs, the supply-ripple peak, the output resistance, the power-down figures and the slope of each code) come from `python3 -m measure.post`, which signoff runs after each deck.
