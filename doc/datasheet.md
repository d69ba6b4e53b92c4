# domainbias datasheet

domainbias is a constant-gm bias generator for the CML drivers and the TIA of a SKY130 optical-link transceiver. It sources four cascoded currents of 20 uA or 80 uA, selected by the range pin, into diode-connected replica CML tails, and it holds the transconductance of those tails times a res_high_po resistor constant over process, supply and temperature. The output current itself follows mobility and the resistor. There is no trim, so every figure here is untrimmed.

A beta multiplier with K = 4 sets the bias. Its branch current is

    Ib = 2 (1 - 1/sqrt(K))^2 / (beta1 R^2)

in the square law, where beta1 is the transconductance parameter of M1 (nfet_01v8, W = 8 um, L = 8 um) and R is one res_high_po_1p41 strip of L = 50.8 um. The gm of a device at M1's current density is then 2 (1 - 1/sqrt(K)) / R, independent of mobility. An error amplifier with an nfet_01v8_lvt input pair holds the drains of the two branches at the same voltage, so channel-length modulation and the supply do not move Ib. A three-device start-up pulls the amplifier's output down while the core carries no current, through a 32 kOhm res_high_po that limits the pull to about three times Ib. The cascode bias generator copies Ib into a wide-swing NMOS reference and sets the mirror (vpm) and cascode (vpc) gates of the output bank, where each output is four equal slices, one always on and three switched by range. Each output carries 2 Ib in range 0 and 8 Ib in range 1. The enable pin turns the whole IP off: shunts hold every bias line at the rail that turns its devices off, and when enable rises the start-up releases the core from its zero-current state. The pins slope1 and slope0 choose the temperature slope of every output. Code 0 feeds the NMOS diode of the cascode bias generator with Ib, the constant-gm current. Codes 1 to 3 replace one to three quarters of it with unit copies of It = VBE/Rt, made by a vertical pnp at Ib/4 whose VBE an amplifier forces across a second res_high_po, Rt. It falls with temperature, so each code lowers the slope by about 1600 ppm/K at tt.

## Pins

| Pin | Direction | Voltage range | Function |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | supply of every block |
| vss | ground | 0 V | ground |
| enable | input | 0 V or vdd, CMOS levels | high turns the IP on; low stops every current, outputs included; enters through a Schmitt trigger; left open it reads low and the IP stays off |
| range | input | 0 V or vdd, CMOS levels | low selects 20 uA, high selects 80 uA on every output; left open it reads low (20 uA) |
| slope1, slope0 | input | 0 V or vdd, CMOS levels | temperature slope code 2 slope1 + slope0 (table below); both low is the constant-gm current; left open each reads low |
| out1 to out4 | output | 0.4 V to vdd - 0.4 V | cascoded PMOS current source into a replica CML tail |

| Code | slope1 | slope0 | out1 at 27 C, tt | Slope of out1, tt | Code 2 spread over -40 C to 125 C |
|---|---|---|---|---|---|
| 0 | low | low | 20.04 uA | +3394 ppm/K | |
| 1 | low | high | 21.06 uA | +1572 ppm/K | |
| 2 | high | low | 22.09 uA | -80 ppm/K | -1.35% at tt, -5.04% to +4.67% over the corners |
| 3 | high | high | 23.12 uA | -1586 ppm/K | |

Currents in the 20 uA range with out1 held at 0.4 V (the 80 uA range scales them by four). The slope is the change from -40 C to 125 C over the 27 C current, from the slope bench of the CI run named under Electrical characteristics. The least difference between neighbouring codes is 1376 ppm/K (ff_cold). Every other figure of this datasheet is at code 0 unless it names a code.

Each digital pin has a keeper, a weak nfet (W = 0.42 um, L = 4 um) from the pin to vss gated by the pin's own inverted buffer, and 208 fF of MIM from the pin to vss, so an open pin starts low through a supply ramp and stays low against 10 nA of leakage towards vdd. A driven pin draws no static current in either state, and a driver behind 1 kOhm loses at most 26 mV to the keeper while it switches. enable's Schmitt trigger switches on at 0.94 V to 1.15 V and off at 0.41 V to 0.62 V, 355 mV (ss_hot) to 596 mV (ss_cold) of hysteresis over the five locked corners, on the drawn mode_driver (its thresholds bench, enable through 1 kOhm on 200 us ramps, in the CI run named under Electrical characteristics). The pins bench ramps the supply with every pin open and then raises enable on a 1 ms ramp with 10 Ohm between the IP's vss and ground, and its rows (pins_*) are in the table below.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 125 C |
| Output voltage | 0.4 V to vdd - 0.4 V on each output |
| Load | a diode-connected nfet_01v8 tail, L = 8 um and W = 16 um per 20 uA (M1's current density), and about 100 fF of wiring |
| Range, enable and slope inputs | driven through about 1 kOhm with 1 ns edges in the benches; range and the slope code may change while the supply is up, enable may be low through the supply ramp or rise slowly (1 ms ramp in the pins bench), and any pin may be left open |
| Supply ramp | 1 us to 100 us from 0 V |

The locked sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C, passives low), ff_cold (1.98 V, -40 C, passives high) and ff_hot (1.62 V, 125 C, passives low).

## Electrical characteristics

<!-- characteristics: written by doc/characteristics.py -->

Minimum, typical (median at tt) and maximum over the five locked corners and every case that a row runs (range, output level, ramp), from `.ci/run` on a clean clone with an empty HOME, 2026-12-26, at commit a9bbb0d. The last column names the configuration and whether the figure comes from the extracted leaves, the extracted whole ip, the schematic or the model.

| Row | Characteristic | Limit | Min | Typ | Max | Unit | Run and source |
|---|---|---|---|---|---|---|---|
| iout_typical | Output current against 20 uA and 80 uA, every output, both ranges | at least -3 %, at most 3 %, tt only | 0.07395 | 0.1845 | 0.1845 | % | cgm_bias, extracted leaves |
| range_ratio | Output current at range 1 over range 0, every output | at least 3.92, at most 4.08 | 4 | 4 | 4 |  | cgm_bias, extracted leaves |
| gmr_typical | gm*R of the replica input device against the bench's stated typical 27 C value | at least -0.2 %, at most 0.2 %, tt only | -0.09858 | -0.07313 | -0.04752 | % | cgm_bias, extracted leaves |
| gmr | gm*R of the replica input device, change from its typical 27 C value (9.8% here plus 0.2% in gmr_typical is the 10% of the specification) | at least -9.8 %, at most 9.8 % | -4.431 | -0.07313 | 4.826 | % | cgm_bias, extracted leaves |
| line | Output current change from 1.62 V to 1.98 V, worst output | at most 1 % | 0.00352 | 0.07447 | 0.1737 | % | cgm_bias, extracted leaves |
| line_stretch | Line regulation, stretch goal | at most 0.3 % (stretch) | 0.00352 | 0.07447 | 0.1737 | % | cgm_bias, extracted leaves |
| mismatch | Sigma of (out1 - out2) over their mean, schematic mismatch run | at most 1 % | 0.2014 | 0.3447 | 0.544 | % | cgm_bias, extracted leaves |
| supply_current | Supply current less the output currents | at most 100 uA, tt only | 85.83 | 85.83 | 85.83 | uA | cgm_bias, extracted leaves |
| startup_time | Time from the supply crossing 1.62 V until every output stays within 1% of its final value | at most 20 us | 0 | 5.743 | 7.424 | us | cgm_bias, extracted leaves |
| startup_lock | Final output current over its nominal value, so no zero-current lock | at least 0.25 | 0.6007 | 1.002 | 1.969 |  | cgm_bias, extracted leaves |
| startup_current | Start-up current after start over the core current | at most 1 % | 0.0006493 | 0.04258 | 0.4117 | % | cgm_bias, extracted leaves |
| phase_margin | Phase margin of the regulation loop | at least 60 deg | 75.74 | 76.4 | 77.31 | deg | cgm_bias, extracted leaves |
| range_settling | Time for every output to settle within 1% after a range change, both directions | at most 2 us | 0.5205 | 1.01 | 1.934 | us | cgm_bias, extracted leaves |
| model_agreement | Model against transistors on the 20 uA output | at least -2 %, at most 2 % | -0.3132 | -0.2269 | -0.1641 | % | cgm_bias, model against the extracted leaves |
| noise | Output noise current density at 100 kHz, 20 uA range, estimate from .noise | reported (stretch) | 9.626 | 14.67 | 23.99 | pA/rtHz | cgm_bias, extracted leaves |
| noise_model | Model noise estimate against .noise at 100 kHz | reported (stretch) | 7.262 | 15.29 | 23.95 | % | cgm_bias, model against the extracted leaves |
| gmr_mismatch | gm*R against its typical 27 C value at the mean plus and minus 3 sigma of 30 seeded samples, core, mirror and replica mismatch together | at least -9.8 %, at most 9.8 % | -5.635 | 0.157 | 7.847 | % | cgm_bias, extracted leaves |
| zero_state_release | Time for every output to settle within 1% when the supply is already up and every bias node starts in the zero-current state | at most 20 us | 4.538 | 5.773 | 7.141 | us | cgm_bias, extracted leaves |
| zero_state_lock | Final output current over its nominal value after a start from the zero-current state | at least 0.25 | 0.6007 | 1.002 | 1.969 |  | cgm_bias, extracted leaves |
| loop_gain | DC gain of the regulation loop, so the amplifier holds both drains equal at hot and low supply | at least 30 dB | 39.22 | 40.41 | 40.41 | dB | cgm_bias, extracted leaves |
| output_resistance | out1 current times its output resistance, from a 50 mV step of out1 at 0.4 V and at vdd - 0.4 V | at least 100 V | 254.8 | 922.1 | 1576 | V | cgm_bias, extracted leaves |
| supply_ripple | Peak out1 current change per volt of supply ripple from 10 kHz to 1 MHz, over its DC current, outputs held at 0.4 V or vdd - 0.4 V | at most 10 %/V | 5.25 | 8.121 | 13.15 | %/V | cgm_bias, extracted leaves |
| supply_step | Time for every output to settle within 1% after a 10 ns supply step from 1.98 V to 1.62 V and after the step back | at most 2 us | 0.5903 | 1.153 | 1.926 | us | cgm_bias, extracted leaves |
| powerdown_current | Supply current with enable low, outputs into replica tails, logic leakage included | at most 2000 nA | 3.23 | 4.333 | 129.2 | nA | cgm_bias, extracted leaves |
| powerdown_current_typical | Supply current with enable low at the typical corner | at most 20 nA, tt only | 4.326 | 4.333 | 4.341 | nA | cgm_bias, extracted leaves |
| powerdown_ramp_current | Supply current after a supply ramp with enable held low, so the IP stays off through power-up | at most 2000 nA | 0.4733 | 1.616 | 130.5 | nA | cgm_bias, extracted leaves |
| powerdown_ramp_current_typical | Supply current after a supply ramp with enable held low, at the typical corner | at most 20 nA, tt only | 1.135 | 1.616 | 2.098 | nA | cgm_bias, extracted leaves |
| powerdown_output | Each output current with enable low, after the ramp and after enable falls | at most 20 nA | 0.01923 | 0.4957 | 0.9233 | nA | cgm_bias, extracted leaves |
| powerdown_off_time | Time from enable falling until every output is under 1% of its value before the edge | at most 2 us | 0.0916 | 0.1053 | 0.1742 | us | cgm_bias, extracted leaves |
| powerdown_wake | Time from enable rising until every output stays within 1% of its final value, after the ramp with enable low, after enable low and after low pulses of 100 ns, 20 ns and 1 us | at most 20 us | 2.698 | 5.466 | 9.038 | us | cgm_bias, extracted leaves |
| powerdown_lock | Final output current over its nominal value after each wake, so no zero-current lock | at least 0.25 | 0.6008 | 1.002 | 1.969 |  | cgm_bias, extracted leaves |
| startup_time_code3 | Start-up time at slope code 3, where the outputs also wait for vbt | at most 20 us | 0 | 2.807 | 8.133 | us | cgm_bias, extracted leaves |
| startup_lock_code3 | Final output current over its nominal value after start-up at slope code 3 | at least 0.25 | 1.083 | 1.156 | 1.268 |  | cgm_bias, extracted leaves |
| powerdown_current_code3 | Supply current with enable low at slope code 3, both code pins high | at most 2000 nA | 3.234 | 4.34 | 129.2 | nA | cgm_bias, extracted leaves |
| powerdown_wake_code3 | Wake-up time at slope code 3 after the ramp with enable low, after enable low and after low pulses of 100 ns, 20 ns and 1 us | at most 20 us | 2.21 | 4.239 | 8.485 | us | cgm_bias, extracted leaves |
| powerdown_lock_code3 | Final output current over its nominal value after each wake at slope code 3 | at least 0.25 | 1.083 | 1.156 | 1.268 |  | cgm_bias, extracted leaves |
| startup_peak | Largest output current over its final value from the supply crossing 1.62 V until the end of the run | at most 1.5 | 1 | 1.018 | 1.044 |  | cgm_bias, extracted leaves |
| startup_peak_code3 | Largest output current over its final value after start-up at slope code 3 | at most 1.5 | 1 | 1.001 | 1.006 |  | cgm_bias, extracted leaves |
| zero_state_peak | Largest output current over its final value after the release from the zero-current state | at most 1.5 | 1 | 1.133 | 1.231 |  | cgm_bias, extracted leaves |
| powerdown_peak | Largest output current over its final value after each wake: after the ramp with enable low, after enable low and after low pulses of 100 ns, 20 ns and 1 us | at most 1.5 | 1 | 1.027 | 1.213 |  | cgm_bias, extracted leaves |
| powerdown_peak_code3 | Largest output current over its final value after each wake at slope code 3 | at most 1.5 | 1 | 1.003 | 1.47 |  | cgm_bias, extracted leaves |
| powerdown_current_code3_typical | Supply current with enable low at slope code 3 at the typical corner; at range 1 every pin but enable is held high | at most 20 nA, tt only | 4.332 | 4.34 | 4.348 | nA | cgm_bias, extracted leaves |
| slope_flat_typical | Code 2: largest change of out1 from its 27 C value over -40 C to 125 C, at the typical corner | at least -3 %, at most 3 %, tt only | -1.347 | -1.347 | -1.347 | % | cgm_bias, extracted leaves |
| slope_flat | Code 2: largest change of out1 from its 27 C value over -40 C to 125 C | at least -6 %, at most 6 % | -5.044 | -1.347 | 4.674 | % | cgm_bias, extracted leaves |
| slope_step | Least fall of the temperature slope of out1 from each code to the next | at least 1000 ppm/K | 1376 | 1505 | 1701 | ppm/K | cgm_bias, extracted leaves |
| slope_code0 | Temperature slope of out1 at code 0, the constant-gm current | reported (stretch) | 3038 | 3394 | 3947 | ppm/K | cgm_bias, extracted leaves |
| slope_ref_phase_margin | Phase margin of slope_ref's loop, vbt loaded by the three vbt units of cascode_bias | at least 60 deg | 70.85 | 72.88 | 87.4 | deg | cgm_bias, extracted leaves |
| code_settling | Time for every output to settle within 1% after slope code 0 to 3 and back | at most 5 us | 0.2648 | 0.6777 | 1.359 | us | cgm_bias, extracted leaves |
| model_slope_agreement | Model against transistors on out1 at every slope code at -40 C, 27 C and 125 C, the largest disagreement | at least -3 %, at most 3 % | -0.5758 | -0.4382 | -0.4005 | % | cgm_bias, model against the extracted leaves |
| brownout_recovery | Time from the supply's return to vdd after a 5 us dip to 0 V, 0.6 V or 1.0 V until every output stays within 1% of its current before the dip | at most 20 us | 0.3721 | 3.665 | 16.13 | us | cgm_bias, extracted leaves |
| brownout_final | Output current at the end of each recovery window over its current before the dip | at least 0.99, at most 1.01 | 1 | 1 | 1 |  | cgm_bias, extracted leaves |
| brownout_peak | Largest output current from the start of the supply's rise out of each dip to the end of its recovery window, over its current before the dip | at most 1.5 | 1 | 1.002 | 1.262 |  | cgm_bias, extracted leaves |
| pins_open_current | Supply current after a supply ramp with every pin left open and 10 nA of leakage towards vdd on each, so the IP stays off | at most 2000 nA | 1.698 | 2.386 | 130.8 | nA | cgm_bias, extracted leaves |
| pins_open_current_typical | Supply current with every pin left open at the typical corner | at most 20 nA, tt only | 2.386 | 2.386 | 2.386 | nA | cgm_bias, extracted leaves |
| pins_enable_crossings | Crossings of mid-rail by enable_on while enable rises from 0 V to vdd over 1 ms with 10 ohm under the IP's vss, so a slow edge wakes the IP once | at least 1, at most 1 | 1 | 1 | 1 |  | cgm_bias, extracted leaves |
| pins_peak | Largest output current over its final value from the wake on the slow enable edge to the end of the ramp | at most 1.5 | 1 | 1.04 | 1.04 |  | cgm_bias, extracted leaves |
| model.iout_ua | Output current, 20 uA range, into a replica tail | reported | 12.02 | 20.03 | 39.38 | uA | cgm_bias model bench, extracted leaves |
| model.model_iout_ua | Output current, 20 uA range, predicted | reported | 11.98 | 19.98 | 39.28 | uA | cgm_bias model bench, model |
| model.gmr | gm*R of the replica tail, 20 uA range, R's material at 10 uA | reported | 1.549 | 1.617 | 1.696 |  | cgm_bias model bench, extracted leaves |
| model.model_gmr | gm*R of the replica, 20 uA range, predicted | reported | 1.543 | 1.613 | 1.693 |  | cgm_bias model bench, model |
| startup_current_hot | Start-up current after start over the core current at 125 C and 1.98 V, where the start-up pfet is strongest | at most 1 % | 0.1263 |  | 0.4723 | % | cgm_bias_cases, extracted cgm_core, output_bank, the rest schematic |
| startup_time_hot | Start-up time at 125 C and 1.98 V | at most 20 us | 0 |  | 6.561 | us | cgm_bias_cases, extracted cgm_core, output_bank, the rest schematic |
| powerdown_current_hot | Supply current with enable low at 125 C and 1.98 V | at most 2000 nA | 131.2 |  | 131.5 | nA | cgm_bias_cases, extracted cgm_core, output_bank, the rest schematic |
| powerdown_output_hot | Each output current with enable low at 125 C and 1.98 V | at most 20 nA | 0.5555 |  | 0.7941 | nA | cgm_bias_cases, extracted cgm_core, output_bank, the rest schematic |
| powerdown_wake_hot | Wake-up time at 125 C and 1.98 V | at most 20 us | 2.853 |  | 7.145 | us | cgm_bias_cases, extracted cgm_core, output_bank, the rest schematic |
| area | Area of the whole ip's bounding box | at most 120000 um2 | 1.377e+05 |  | 1.377e+05 | um2 | cgm_bias_top, layout |
| iout_typical | Output current against 20 uA and 80 uA, every output, both ranges | at least -3 %, at most 3 %, tt only | 0.07395 | 0.1845 | 0.1845 | % | cgm_bias_top, extracted whole ip |
| range_settling | Time for every output to settle within 1% after a range change, both directions | at most 2 us | 0.5204 | 1.01 | 1.934 | us | cgm_bias_top, extracted whole ip |
| supply_ripple | Peak out1 current change per volt of supply ripple from 10 kHz to 1 MHz, over its DC current, outputs held at 0.4 V or vdd - 0.4 V | at most 10 %/V | 5.259 | 8.143 | 13.2 | %/V | cgm_bias_top, extracted whole ip |
| startup_time | Time from the supply crossing 1.62 V until every output stays within 1% of its final value | at most 20 us | 0 | 5.744 | 7.423 | us | cgm_bias_top, extracted whole ip |
| startup_lock | Final output current over its nominal value after start-up, so no zero-current lock | at least 0.25 | 0.6007 | 1.002 | 1.969 |  | cgm_bias_top, extracted whole ip |
| startup_peak | Largest output current over its final value from the supply crossing 1.62 V until the end of the run | at most 1.5 | 1 | 1.018 | 1.044 |  | cgm_bias_top, extracted whole ip |
| powerdown_current | Supply current with enable low, outputs into replica tails, logic leakage included | at most 2000 nA | 3.23 | 4.334 | 129.2 | nA | cgm_bias_top, extracted whole ip |
| powerdown_current_typical | Supply current with enable low at the typical corner | at most 20 nA, tt only | 4.326 | 4.334 | 4.342 | nA | cgm_bias_top, extracted whole ip |
| powerdown_wake | Time from enable rising until every output stays within 1% of its final value, after the ramp with enable low, after enable low and after low pulses of 100 ns, 20 ns and 1 us | at most 20 us | 2.706 | 5.459 | 9.044 | us | cgm_bias_top, extracted whole ip |
| powerdown_peak | Largest output current over its final value after each wake: after the ramp with enable low, after enable low and after low pulses of 100 ns, 20 ns and 1 us | at most 1.5 | 1 | 1.027 | 1.213 |  | cgm_bias_top, extracted whole ip |
| core_phase_margin | Phase margin of the regulation loop of the core alone, loaded on vbp by the input devices of cascode_bias | at least 60 deg | 75.65 | 76.31 | 77.21 | deg | cgm_core, extracted cgm_core |
| vpm_level | vdd less vpm, the slice mirror's gate drive, at code 0 | at least 0.8 V, at most 1.27 V | 0.8779 | 1.056 | 1.18 | V | cascode_bias, extracted cascode_bias |
| vpc_level | vdd less vpc, the slice cascode's gate drive, at code 0 | at least 1.02 V, at most 1.4 V | 1.073 | 1.218 | 1.316 | V | cascode_bias, extracted cascode_bias |
| slope_ref_loop_phase_margin | Phase margin of slope_ref's loop alone, vbp from a diode on 10 uA and vbt loaded by the three vbt units of cascode_bias | at least 60 deg | 63.03 | 71.64 | 84.49 | deg | slope_ref, extracted slope_ref |
| bank_pair_mismatch | Sigma of (out1 - out2) over their mean on the bank alone, range low, outputs at 0.4 V, 30 seeded samples | at most 0.85 % | 0.4626 |  | 0.7009 | % | output_bank, extracted output_bank |
| enable_hysteresis | Hysteresis of enable's Schmitt trigger, between the enable levels at which enable_on crosses half the supply on a slow rise and a slow fall | at least 100 mV | 355.4 | 452.9 | 596.1 | mV | mode_driver, extracted mode_driver |
| cgm_bias.area_um2 | Area of cgm_bias's bounding box | reported | | 137658 | | um2 | cgm_bias_top, layout |
| cgm_bias.wiring_fF | Extracted wiring capacitance of cgm_bias | reported | | 14057 | | fF | cgm_bias_top, layout |
| cgm_core.area_um2 | Area of cgm_core's bounding box | reported | | 36224 | | um2 | cgm_core, layout |
| cgm_core.wiring_fF | Extracted wiring capacitance of cgm_core | reported | | 2588 | | fF | cgm_core, layout |
| cascode_bias.area_um2 | Area of cascode_bias's bounding box | reported | | 39852 | | um2 | cascode_bias, layout |
| cascode_bias.wiring_fF | Extracted wiring capacitance of cascode_bias | reported | | 3605 | | fF | cascode_bias, layout |
| slope_ref.area_um2 | Area of slope_ref's bounding box | reported | | 11349 | | um2 | slope_ref, layout |
| slope_ref.wiring_fF | Extracted wiring capacitance of slope_ref | reported | | 2467 | | fF | slope_ref, layout |
| output_bank.area_um2 | Area of output_bank's bounding box | reported | | 23844 | | um2 | output_bank, layout |
| output_bank.wiring_fF | Extracted wiring capacitance of output_bank | reported | | 4416 | | fF | output_bank, layout |
| mode_driver.area_um2 | Area of mode_driver's bounding box | reported | | 2686 | | um2 | mode_driver, layout |
| mode_driver.wiring_fF | Extracted wiring capacitance of mode_driver | reported | | 320 | | fF | mode_driver, layout |

<!-- end of characteristics -->

Each figure of the mismatch row is the sigma of 30 seeded samples at one corner and case, the locked row's sample count, and a sigma from 30 samples is loose: for normally distributed pairs the circuit's sigma lies between 0.80 and 1.34 times such a figure with 95 % confidence (chi-square with 29 degrees of freedom).

The rows come from signoff/cgm_bias.toml (the specification's rows and the project's own, every leaf extracted), signoff/cgm_bias_cases.toml (ff, 125 C, 1.98 V with either resistor corner), signoff/cgm_bias_top.toml (the whole IP extracted flat, the rows that need only its pins, and its area), and the configurations of the drawn blocks alone: cgm_core (its loop's phase margin), cascode_bias (the levels of vpm and vpc below vdd), slope_ref (its loop's phase margin), output_bank (the outputs' pair mismatch on the bank alone) and mode_driver (enable's hysteresis). The rows named model.* are figures that the model bench prints beside its rows: the output current and gm*R of the whole circuit into replica tails, and the model's prediction of each. The model is described in README.md and its long record over temperature is in doc/model_sweep.md. supply_ripple misses at ss_cold and ff_cold and the whole IP's area misses its row; both stand in signoff/pending (Known limitations).

The slope rows judge out1 at -40 C, 27 C and 125 C at each corner's process, supply and passives (one deck that reruns its transient at each temperature). The code 3 rows of start-up and power-down hold the limits of code 0.

Every block is drawn: the core (the beta multiplier, the amplifier, the start-up with its enable switch and its limiting resistor RSU, R, the compensation capacitor of twelve cap_mim_m3_1 units of 20 um square, and the vbp and vbn shunts), cascode_bias, slope_ref, the output bank with range_driver, and mode_driver. Each area is as its configuration reports it with DRC clean and LVS matched, and the whole IP's as signoff/cgm_bias_top.toml reports it.

## Power-down

While enable is low, mode_driver holds enable_on low and enable_off high. pfet shunts hold vbp, vbt, vpm and vpc at vdd, an nfet shunt holds slope_ref's tail gate at vss, nfet shunts hold vbn and the NMOS diode and cascode gates of cascode_bias at vss, and the switches MSU4 and MSA4 open the start-up's pull on vbp and slope_ref's pull on vbt, so neither can fight its shunt. vpc's and vbt's capacitors sit behind series switches (an nfet on enable_on for vpc, a wide pfet_01v8_lvt on enable_off for vbt) that open while enable is low, so both keep their charge and their nodes restart near their working level. Every output then sources only leakage into its load.

When enable rises, the core sits in its zero-current state and the start-up releases it as it does after a supply ramp. Its pull on vbp is limited to about three times Ib by a 32 kOhm res_high_po in series, so vbp does not overshoot its level while the amplifier takes over, and vpm and vpc arrive together: vpc restarts from its kept level, and after a start with its capacitor empty (a supply ramp, or the first wake after a ramp with enable low) a slew path pulls vpc down while it sits above its level. The outputs therefore rise to their final current without a surge (the peak rows in the table above). The powerdown rows come from one bench that ramps the supply with enable low, raises enable, lowers it, raises it again and then pulses it low for 100 ns, 20 ns and 1 us, with every output into a replica tail and the other pins driven from the supply, so the supply readings include any current they take. Every other row is judged with enable tied to vdd through 1 kOhm.

## Curves

The curves come from `make sweep` and `make plots` on 2026-12-26 at commit d90c7e7, with the core extracted and the other blocks from their schematics. The plots' labels read "with uncommitted changes" because doc/design_review.rst was being edited in the same tree, and no design file differed from the commit.

The model's output current and gm*R against temperature at the five corners, with transistor runs of the whole circuit at -40 C, 27 C and 125 C at both supply ends (`make sweep`, doc/model_sweep.md):

![Output current and gm*R against temperature](output_vs_temperature.png)

Start-up of out1 into a replica tail on the 1 us and 100 us supply ramps, range 0 (`make plots`):

![Start-up](startup.png)

out1 after the range pin goes high and then low, outputs at 0.4 V (`make plots`):

![Range step](range_step.png)

Change of out1 per volt of supply ripple against frequency, range 0, outputs at 0.4 V; the dashed line is the project's own 10 %/V row, which judges the peak from 10 kHz to 1 MHz (`make plots`):

![Supply rejection](supply_rejection.png)

out1 around the enable edges, range 0, outputs into replica tails, after enable low and after the 100 ns pulse (`make plots`):

![Power-down and wake](powerdown.png)

out1 against temperature at the four slope codes at tt, out1 held at 0.4 V: the slope bench's transistor runs at -40 C, 27 C and 125 C with the model's curve of each code (`make plots` and `make sweep`):

![out1 against temperature at each slope code](slope_codes.png)

## Layout

The IP is one block, cgm_bias, of 345.8 um by 398.0 um (137,660 um2), drawn in Magic with the kit's devices and checked by DRC (the kit's KLayout deck and Magic's full rules) and LVS (Magic and netgen) against its schematic. Its LEF (build/lef/cgm_bias.lef, written by Magic from the drawn cell, CLASS BLOCK) gives every pin on met3 and the rest of the cell as obstruction on every layer up to met5. All pins sit on the top and bottom edges near the middle of the cell, where the channel between the two columns of blocks runs.

| Pin | Edge | x from the left edge, um | Layer |
|---|---|---|---|
| vss | top | 133.86 to 135.26 | met3 |
| vdd | top | 135.66 to 137.06 | met3 |
| out1 | top | 152.06 to 152.86 | met3 |
| out2 | top | 153.66 to 154.46 | met3 |
| out3 | top | 155.26 to 156.06 | met3 |
| out4 | top | 156.86 to 157.66 | met3 |
| range | top | 158.46 to 159.26 | met3 |
| slope0 | bottom | 125.66 to 126.46 | met3 |
| slope1 | bottom | 127.26 to 128.06 | met3 |
| enable | bottom | 128.86 to 129.66 | met3 |

The left column holds the core (bottom: mode_driver) and the right column slope_ref, the cascode bias generator and the output bank from the bottom up (`make picture`):

![cgm_bias layout](layout_cgm_bias.png)

## Known limitations

Every binding row of the specification is met at the five locked corners with every block drawn and extracted, and so is every row of the project's own except two. signoff/pending lists what is not met or not built, and what the sign-off does not cover is listed here.

- supply_ripple, a row of the project's own, misses with every block drawn: at worst 13.15 %/V against 10 at ff_cold and 13.00 %/V at ss_cold, out1 held at 0.4 V in range 0, and every case at those two corners is over 10 %/V, while tt reads at most 8.86 %/V (the CI run named above; the whole IP extracted flat gives 13.20 %/V at ff_cold). Near the core loop's crossover vbp lags vdd, the copies into the cascode bias generator's NMOS diode carry that lag, and the drawn diode side adds its coupling to the nets that follow vdd. The schematic blocks read at most 8.19 %/V (ss_cold, the schematic run of README.md's results), so the miss comes from the drawn layout. Above 1 MHz the response rises further, because the bench holds out1 at a fixed voltage while vdd ripples and the output's capacitance to vdd carries the difference.
- The whole IP is 137,660 um2 against the project's area row of 120,000 um2 (aim 100,000). The cascode bias generator alone takes 39,852 um2, most of it the sinks' and copies' gate area and vpc's 33 pF MOS capacitor.
- Outside the locked corners, at the crossings of doc/crossings.md (runs at commit a9bbb0d, not yet analysed): range_settling reads 2.03 us against 2 us at sf_cold_low and sf_cold_high with out1 at vdd - 0.4 V, slope_ref's phase margin misses its 60 degree row at sf_cold_low, the recovery from the 0.6 V brown-out takes 27.97 us at sf_cold_low, and the wake after a 100 ns enable pulse at ss_cold_res_low (ss, -40 C, passives low) does not settle at code 0 and takes 21.61 us at code 3. The slope_loop bench, which gives slope_ref's phase margin, hangs a meter on vbt whose unit gate the IP does not have, so its margins read high, most at sf_cold_low, and there is no figure there with vbt loaded as in the IP.
- The drawn blocks took three rows close to their limits at one corner each: range_settling 1.93 us at ss_cold (1.77 us with the core alone drawn), supply_step 1.93 us at ff_cold (1.39 us) and the wake's peak at code 3 1.47 times at ss_cold, range 1 (1.12 times), against 2 us, 2 us and 1.5 times. The causes have not been analysed.
- The curves under Curves come from runs of the fifth cut at commit d90c7e7, with the core drawn and the other blocks from their schematics, and have not been redrawn with every block extracted.
- A range change kicks the outputs for some tens of nanoseconds. In the `make plots` runs named under Curves (outputs at 0.4 V, extracted core) the highest current after a step is up to 1.26 times the final value (ff_hot) and the lowest after a step down 0.61 times it (ff_cold). vpc moves up to 166 mV on a range change (ss_hot), against 96 mV before vpc's capacitor was put behind its power-down switch, whose 1.5 kOhm delays the capacitor's hold. No row bounds either, and every output settles within 1% in under 2 us.
- A 5 us dip of the supply to 0.6 V leaves vbn above the start-up's trip, so the core comes back through the amplifier alone: at ss_cold, range 0, every output is back within 1% 16.13 us after the supply returns, against the 20 us row and the 10 us that the start-up and wake aim at. For the same reason a 100 ns enable pulse at the hot corners wakes in up to 9.04 us (ff_hot).
- The slope codes are untrimmed, so code 2 spreads by up to about 5% over temperature at the passives' corners, where mobility and Rt move the ratio of It to Ib.
- The noise is an estimate from .noise at the operating point. The model's estimate is printed beside it (noise_model) and gates nothing. It reads 7.3% to 24.0% high (the CI run named above), because the model takes the amplifier's gain as infinite while the loop now crosses unity at 97 to 170 kHz, close to the 100 kHz of the figure.
- The model has no supply term and takes the amplifier's gain as infinite, so it does not predict line regulation or supply rejection.
- The kit's model reports no substrate current for the L = 1 output cascode, so the impact-ionisation part of line regulation is taken from the model as zero.
