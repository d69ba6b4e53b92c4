# domainbias: constant-gm bias generator for SKY130

domainbias is a supply-independent constant-gm bias generator for the CML drivers and the TIA of a SKY130 optical-link transceiver. A beta multiplier with K = 4 and a res_high_po resistor sets gm*R of its loads. An error amplifier with an nfet_01v8_lvt input pair forces the two branch drains to the same voltage, so neither channel-length modulation nor the supply moves the current. A three-device start-up, with an enable switch under its pull-down, releases the zero-current state, and a wide-swing cascode bias generator drives a PMOS cascode bank of four outputs that source 20 uA (range low) or 80 uA (range high) into diode-connected replica CML tails. The supply is 1.62 V to 1.98 V over -40 C to 125 C, with no trim. The output current follows mobility and the resistor over corners, and it is reported rather than bound. An enable pin powers the IP down: shunts hold every bias line at the rail that turns it off, and the start-up brings the core back when enable rises. Two pins, slope1 and slope0, choose one of four temperature slopes of every output. Code 0 is the constant-gm current, and codes 1 to 3 mix in a current It = VBE/Rt from a vertical pnp, which falls with temperature.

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
   |  startup (MSU1-4) -> vbp     |                             |  range_driver
   +------------------------------+                             |  (non-overlap)
   |  slope_ref: pnp at Ib/4, VBE across Rt, small amplifier    |
   |  -> vbt (29 pF to vdd)  ------------------------> vbt      |
   +-------------------------------------------------------------+--> out1..out4
   |  mode_driver: enable -> enable_on, enable_off (every shunt) |     range
   |  slope1, slope0 -> thermometer mix1..mix3 and complements   |
   +-------------------------------------------------------------+
                  |
                 vss
```
## Results

Every row of signoff/cgm_bias.toml (the specification's locked rows and the project's own), with the core simulated from its schematic and from its drawn and extracted layout, and the model's figure where it predicts one; cascode_bias, output_slice, range_driver and mode_driver are not drawn yet and are simulated from their schematics in every column. Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off.

signoff labels the rows of a models configuration "met on the schematic" while any listed cell is still a schematic, as cascode_bias, output_slice, range_driver and mode_driver are, even though cgm_core is simulated from its extraction. After a run the extracted core's netlist is build/signoff/cgm_bias/netlists/cgm_core.spice, and a schematic cell's is CELL.schematic.spice in the same folder.

- Extracted core: `signoff run signoff/cgm_bias.toml` in `.ci/run` on a clean clone with an empty HOME, 2026-12-25, at commit cfcd023 (SIGNOFF PASS: every row met, the start-up, K = 2 and enable-switch faults caught), and again at commit 59f8343 after a refactor of the settling measure, with the same figures.
- Schematic core: `signoff sim signoff/cgm_bias.toml iout gmr line mismatch supply startup loop range noise zero_state output_resistance supply_ripple supply_step powerdown --schematic -j 7`, 2026-12-25, at commit 5aceeb5, the same design.
- Model: the model bench in the same CI run. It predicts the 20 uA output into a replica tail, gm*R and the noise, and its range 1 current is four times its range 0 current by its own ratios. model_agreement and noise_model compare it with the extracted core, so their figures stand in the extracted columns.

"Worst" is the worst value over the five locked corners, both ranges and both output levels, with its corner; tt is the range over those cases at tt. The model's gm*R is compared with the gmr bench's typical value, 1.6178. Rows marked (own) are the project's own, and every locked row is judged with enable tied to vdd through 1 kOhm.

| Row | Limit | Schematic: tt | Schematic: worst | Extracted: tt | Extracted: worst | Model | Status (extracted) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| iout_typical: output current against 20 uA and 80 uA | -3% to 3%, tt only | 0.07% to 0.17% |  | 0.24% to 0.34% |  | -0.08% (19.985 uA) | met |
| range_ratio: range 1 over range 0 | 3.92 to 4.08 | 4.000 | 4.000 | 4.000 | 4.000 | 4 (its own ratio) | met |
| gmr_typical: gm*R against the bench's typical value | -0.2% to 0.2%, tt only | -0.10% to -0.06% |  | -0.02% to 0.02% |  | -0.32% (1.6127) | met |
| gmr: gm*R change from its typical 27 C value | -9.8% to 9.8% |  | 4.80% (ff_cold) |  | 4.88% (ss_cold) | -4.65% (ss_hot) to +4.64% (ff_cold) | met |
| line: output current change from 1.62 V to 1.98 V, held outputs and replica tails | at most 1% | 0.04% to 0.07% | 0.17% (ff_cold) | 0.04% to 0.07% | 0.17% (ff_cold) |  | met |
| line_stretch (stretch) | at most 0.3% | 0.04% to 0.07% | 0.17% (ff_cold) | 0.04% to 0.07% | 0.17% (ff_cold) |  | met |
| mismatch: sigma of (out1 - out2)/mean, 30 samples | at most 1% | 0.30% to 0.64% | 0.83% (ff_cold) | 0.29% to 0.50% | 0.65% (ff_cold) |  | met |
| supply_current: supply less the outputs | at most 100 uA, tt only | 65.9 uA |  | 66.0 uA |  |  | met |
| startup_time: 1 us and 100 us ramps | at most 20 us | 0 to 4.2 us | 7.1 us (ss_cold, 1 us ramp) | 0 to 4.2 us | 6.9 us (ss_cold, 1 us ramp) |  | met |
| startup_lock: final over nominal current | at least 0.25 | 1.00 | 0.60 (ff_cold) | 1.00 | 0.60 (ff_cold) |  | met |
| startup_current: start-up over core current | at most 1% | 0.043% | 0.41% (ff_cold) | 0.043% | 0.41% (ff_cold) |  | met |
| phase_margin | at least 60 deg | 75.1 deg | 74.4 deg (ff_hot) | 74.6 deg | 73.9 deg (ss_hot) |  | met |
| range_settling: every output within 1% | at most 2 us | 0.73 to 1.18 us | 1.79 us (ss_cold) | 0.73 to 1.18 us | 1.78 us (ss_cold) |  | met |
| model_agreement: model against transistors | -2% to 2% |  |  | -0.38% | -0.63% (ss_cold) |  | met |
| noise (stretch): out1 noise at 100 kHz, 20 uA | reported | 15.3 pA/rtHz | 10.1 to 24.6 pA/rtHz | 15.3 pA/rtHz | 10.1 to 24.6 pA/rtHz | 16.9 pA/rtHz at tt, 11.9 to 25.7 pA/rtHz | measured |
| noise_model (stretch) | reported |  |  | +10.8% | +4.5% to +18.1% |  | measured |
| gmr_mismatch (own): gm*R at mean +- 3 sigma, 30 samples | -9.8% to 9.8% | -2.27% to 1.64% | 7.37% (ff_cold) | -2.27% to 2.27% | 7.99% (ff_cold) |  | met |
| zero_state_release (own): start from the zero-current state | at most 20 us | 3.7 to 3.8 us | 5.1 us (ff_cold) | 3.7 to 3.8 us | 5.0 us (ff_cold) |  | met |
| zero_state_lock (own): final over nominal current | at least 0.25 | 1.00 | 0.60 (ff_cold) | 1.00 | 0.60 (ff_cold) |  | met |
| loop_gain (own): DC gain of the regulation loop | at least 30 dB | 40.4 dB | 39.2 dB (ff_hot) | 40.4 dB | 39.2 dB (ff_hot) |  | met |
| output_resistance (own): out1 current times its output resistance | at least 100 V | 500 to 1590 V | 263 V (ss_hot, vdd - 0.4 V) | 501 to 1574 V | 262 V (ss_hot, vdd - 0.4 V) |  | met |
| supply_ripple (own): peak out1 change per volt, 10 kHz to 1 MHz | at most 10 %/V | 4.0 to 6.4 %/V | 10.02 %/V (ss_cold, 1 MHz), missed | 5.4 to 6.0 %/V | 8.96 %/V (ss_cold, 339 kHz) |  | met |
| supply_step (own): outputs within 1% after 10 ns steps 1.98 V to 1.62 V and back | at most 2 us | 0.23 to 0.28 us | 0.78 us (ss_cold) | 0.76 to 0.83 us | 1.33 us (ff_cold) |  | met |
| powerdown_current (own): supply current with enable low | at most 2000 nA, and 20 nA at tt | 3.0 to 3.3 nA | 83.5 nA (ff_hot) | 3.2 to 3.5 nA | 86.9 nA (ff_hot) |  | met |
| powerdown_ramp_current (own): the same after a ramp with enable low | at most 2000 nA, and 20 nA at tt | 0.4 to 1.2 nA | 83.9 nA (ff_hot) | 0.5 to 1.3 nA | 87.1 nA (ff_hot) |  | met |
| powerdown_output (own): each output with enable low | at most 20 nA | 0.04 to 0.44 nA | 0.65 nA (ss_hot) | 0.04 to 0.44 nA | 0.65 nA (ss_hot) |  | met |
| powerdown_off_time (own): every output under 1% after enable falls | at most 2 us | 0.15 to 0.16 us | 0.26 us (ss_cold) | 0.15 to 0.16 us | 0.26 us (ss_cold) |  | met |
| powerdown_wake (own): every output within 1% after enable rises or a 100 ns low pulse | at most 20 us | 3.6 to 4.2 us | 7.0 us (ss_cold) | 3.6 to 3.9 us | 5.9 us (ss_cold) |  | met |
| powerdown_lock (own): final over nominal current after each wake | at least 0.25 | 1.00 | 0.60 (ff_cold) | 1.00 | 0.60 (ff_cold) |  | met |

The schematic core misses supply_ripple at ss_cold by 0.02 %/V at the 1 MHz end of the band (out1 at 0.4 V, range 0), while the extracted core, which the sign-off judges, peaks at 8.96 %/V. The same end of the band misses at the crossing sf_cold_low on the extracted core (10.81 %/V, doc/crossings.md), where node probes put it down to the lag of vpm and the displacement current of out1's capacitance to vdd (doc/design_notes.md); it stands in signoff/pending. The noise figure includes the thermal noise of the core resistor. signoff/cgm_bias_cases.toml runs the start-up and the power-down at ff, 125 C and 1.98 V with the resistor high and low, a corner that the locked five leave out (extracted core, same CI run): startup_current_hot 0.47% (resistor high) and 0.13% (resistor low) against 1%, startup_time_hot at most 5.1 us against 20 us, powerdown_current_hot 88.3 nA against 2000 nA, powerdown_output_hot at most 0.62 nA against 20 nA and powerdown_wake_hot at most 5.1 us against 20 us (SIGNOFF PASS). signoff/cgm_core.toml signs off the drawn core alone (same CI run): SIGNOFF PASS with DRC clean in KLayout and Magic, LVS matched, 35,457 um2 (131 by 270 um), 2,571 fF of extracted wiring, and core_phase_margin, the core's loop loaded by the input devices of cascode_bias, 73.9 deg (ss_hot) to 75.8 deg (ss_cold) against 60 deg. The four faults are caught in the same run: the start-up pull-down's gate on vss fails zero_state_lock, two of the four M2 copies left out (K = 2) fail model_agreement, the start-up's enable switch gated by enable_off fails powerdown_current, and the amplifier's inputs crossed in the layout fail LVS.

The ten crossings of the specification's ranges outside the locked corners are in doc/crossings.md, and 300-sample mismatch runs in doc/design_notes.md. doc/cgm_core_layout.png shows the drawn core.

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
| cgm_bias | SPICE, design/cgm_bias.spice | vdd vss enable range slope1 slope0 out1 out2 out3 out4 |
| cgm_core | SPICE, design/cgm_core.spice; drawn by layout/cgm_core.tcl | vdd vdd_startup vss vss_startup enable_on enable_off vbn vbp vbp_loop |
| beta_multiplier | xschem, design/beta_multiplier.sch | vdd vss vbp_loop vbn vreg |
| error_amp | xschem, design/error_amp.sch | vdd vss vreg vbn vbp |
| startup | xschem, design/startup.sch | vdd_startup vss vss_startup enable_on vbn vbp |
| slope_ref | xschem, design/slope_ref.sch | vdd vss enable_on enable_off vbp vbt vbt_loop |
| cascode_bias | xschem, design/cascode_bias.sch | vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc |
| output_bank | SPICE, design/output_bank.spice | vdd vss vpm vpc range out1 out2 out3 out4 |
| output_slice | xschem, design/output_slice.sch | vdd vss vpm vpc on on_n out |
| range_driver | xschem, design/range_driver.sch | vdd vss range on on_n |
| mode_driver | xschem, design/mode_driver.sch | vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n |

range high selects 80 uA, and enable high turns the IP on. While enable is low, mode_driver holds enable_on low and enable_off high, and shunts hold vbp, vpm and vpc at vdd and vbn and cascode_bias's NMOS diode gates at vss, so every current stops. An nfet in series with the start-up's pull-down (MSU4) opens while enable is low, so the start-up cannot fight the vbp shunt. When enable rises, the core is in its zero-current state and the start-up releases it. mode_driver and range_driver are static CMOS at L = 0.5 um, because L = 0.15 um pfets leak about 135 nA each at ff, 125 C. Every locked row is judged with enable tied to vdd through 1 kOhm.

slope1 and slope0 set the code 2 slope1 + slope0. mode_driver decodes it into the thermometer code mix1 (code 1 or more), mix2 (2 or more) and mix3 (3), each with its complement. cascode_bias feeds its NMOS diode from four unit copies of vbp (pfet_01v8_lvt W=40, L=16, Ib/4 each) and three unit copies of vbt of the same size, each carrying It. Code k steers k vbt units into the diode and the matching k vbp units into vss, and the others the other way, so every copy keeps conducting and one vbp unit is always in. slope_ref makes It: a W=40, L=16 copy of vbp biases the vertical pnp (base and collector on vss), and a small amplifier forces its VBE across Rt (eight res_high_po_0p69 strips of 61 um) through the master pfet on vbt, whose 29 pF to vdd compensates the loop. Rt is sized so that It is 1.2 times a vbp unit at 27 C and tt, which centres code 2 over the corners. Every locked row is judged at code 0, with both pins tied to vss through 1 kOhm.

| Code | slope1 | slope0 | out1 at 27 C, tt | Slope of out1, tt |
|---|---|---|---|---|
| 0 | low | low | 20.03 uA | +3394 ppm/K |
| 1 | low | high | 21.05 uA | +1575 ppm/K |
| 2 | high | low | 22.07 uA | -76 ppm/K |
| 3 | high | high | 23.08 uA | -1582 ppm/K |

The slope is the end-to-end change from -40 C to 125 C over the 27 C current, out1 held at 0.4 V in range 0, from the slope bench of the schematic-leaf run named under Results (core extracted). The 80 uA range scales every entry by four.

cgm_bias joins vbp_loop to vbp, vbt_loop to vbt, vdd_startup to vdd and vss_startup to vss; the start-up's own rails are ports so that its current reads apart on the extracted core. The reasons for the sizes are written beside each device in the schematics. doc/design_review.rst holds the review of the plan and the changes that simulation forced, and doc/design_notes.md the failures met on the way.

## Tools

The project needs GNU make, Python 3 with numpy, scipy and pytest (requirements.txt), xschem, ngspice, Magic and netgen, the sky130A kit under $PDK_ROOT (/opt/pdk unless set), and `signoff`, the sign-off command installed on the machine, which the project needs for its sign-off. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `make picture` also needs KLayout's Python module ($PYTHON_EXE), and `make plots` needs matplotlib. `signoff run` builds nothing, so run `make` first.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic with xschem into build/spice, draws cgm_core with Magic into build/gds/cgm_core.gds, and joins the core's LVS netlist |
| `make main` | builds, then simulates the whole circuit at tt with the extracted core and prints the four output currents at both ranges and gm*R (installs the Python packages if one is missing) |
| `make test` | runs the tests of the project's own measurement code (installs numpy, scipy and pytest if one is missing) |
| `make picture` | draws doc/cgm_core_layout.png from the GDS |
| `make crossings` | outside CI: every bench once at the crossings of the specification's ranges, and the schematic's device margins (doc/crossings.md); `JOBS=N` sets its cores, 3 by default, as for `make mismatch300` |
| `make sweep` | outside CI: the model's long record over temperature at each locked corner (doc/model_sweep.md) |
| `make plots` | the datasheet's curves in doc/ from the long record and from start-up, range, supply-ripple and power-down runs (needs matplotlib, doc/requirements.txt, and `make sweep` first) |
| `python3 doc/characteristics.py build/signoff "LABEL"` | after `make signoff`, writes the electrical characteristics of doc/datasheet.md from that run, LABEL naming it |
| `make mismatch300` | outside CI: the mismatch and gmr benches with 300 fixed-seed samples at tt and at the worst corners (doc/design_notes.md) |
| `make signoff` | runs `signoff run` on each configuration in signoff/ |
| `.ci/run` | what CI runs: installs, builds, signs off every configuration in signoff/, prints signoff/pending and runs the tests |

The benches are plain ngspice decks in benches/. Figures that ngspice cannot compute itself (settling times, the phase margin from the Tian probe's two runs, the supply-ripple peak, the output resistance and the power-down figures) come from `python3 -m measure.post`, which signoff runs after each deck.
