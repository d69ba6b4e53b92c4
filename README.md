# domainbias: constant-gm bias generator for SKY130

domainbias is a supply-independent constant-gm bias generator for the CML drivers and the TIA of a SKY130 optical-link transceiver. A beta multiplier with K = 4 and a res_high_po resistor sets gm*R of its loads. An error amplifier with an nfet_01v8_lvt input pair forces the two branch drains to the same voltage, so neither channel-length modulation nor the supply moves the current. A three-device start-up releases the zero-current state, and a wide-swing cascode bias generator drives a PMOS cascode bank of four outputs that source 20 uA (range low) or 80 uA (range high) into diode-connected replica CML tails. The supply is 1.62 V to 1.98 V over -40 C to 125 C, with no trim. The output current follows mobility and the resistor over corners, and it is reported rather than bound.

```
                 vdd
                  |
   +--------------+---------------+-----------------------------+
   |  cgm_core                    |  cascode_bias               |  output_bank
   |                              |                             |
   |  M3   M4 (lvt) <-- vbp --+---+--> pfet copies              |  4 x (1 + 3 switched)
   |  |     |                 |   |    |                        |  output_slice
   |  vbn   vreg ---> error_amp   |    NMOS diode, cascoded     |  mirror (vpm)
   |  |     |         (lvt pair)  |    sinks                    |  cascode (vpc)
   |  M1   4 x M2                 |    vpm reference slice ---> vpm
   |        |                     |    vpc diode + 33 pF -----> vpc
   |        R (res_high_po)       |                             |  range_driver
   |  startup (MSU1-3) -> vbp     |                             |  (non-overlap)
   +------------------------------+-----------------------------+--> out1..out4
                  |                                                  range
                 vss
```

## Results

Every row of the specification's limits at the typical corner, from `signoff run signoff/cgm_bias.toml` on the schematic (no block is drawn yet). The worst corner column gives the worst value over the five locked corners from the same run. Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. The run ends in `SIGNOFF OPEN` while the items in signoff/pending are open.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| iout_typical: output current against 20 uA and 80 uA | -3% to 3%, tt only | -0.32% to -0.03% | | met |
| range_ratio: range 1 over range 0 | 3.92 to 4.08 | 4.000 | 4.000 | met |
| gmr_typical: gm*R against the bench's typical value | -0.2% to 0.2%, tt only | -0.07% to 0.07% | | met |
| gmr: gm*R change from its typical 27 C value | -9.8% to 9.8% | -0.07% to 0.07% | 5.01% (ff_cold) | met |
| line: output current change from 1.62 V to 1.98 V | at most 1% | 0.12% | 0.50% (ss_cold) | met |
| line_stretch (stretch) | at most 0.3% | 0.12% | 0.50% (ss_cold) | missed at ss_cold, ss_hot, ff_cold |
| mismatch: sigma of (out1 - out2)/mean, 30 samples | at most 1% | 0.41% | 0.56% (ff_cold) | met |
| supply_current: supply less the outputs | at most 100 uA, tt only | 58.4 uA | | met |
| startup_time: 1 us and 100 us ramps | at most 20 us | 10.5 us | 19.3 us (ff_cold, 100 us ramp) | met |
| startup_lock: final over nominal current | at least 0.25 | 1.00 | 0.60 (ff_cold) | met |
| startup_current: start-up over core current | at most 1% | 0.042% | 0.41% (ff_cold) | met |
| phase_margin | at least 60 deg | 70.9 deg | 70.9 deg (tt) | met |
| range_settling: every output within 1% | at most 2 us | 1.12 us | 1.74 us (ff_cold) | met |
| model_agreement: model against transistors | -2% to 2% | | | pending, no model yet |
| noise (stretch): out1 noise at 100 kHz, 20 uA | reported | 18.5 pA/rtHz | 27.4 pA/rtHz | measured |
| noise_model (stretch) | reported | | | no model yet |
| gmr_mismatch (own): gm*R at mean +- 3 sigma, 30 samples | -9.8% to 9.8% | -1.7% to 2.0% | 7.5% (ff_cold) | met |
| zero_state_release (own): start from the zero-current state | at most 20 us | 20.4 us | 110 us (ss_cold) | pending, missed |
| zero_state_lock (own): final over nominal current | at least 0.25 | 1.00 | 0.60 (ff_cold) | met |

The noise figure includes the thermal noise of the core resistor, 4.4 of the 18.5 pA/rtHz at tt, read once from the per-device contributions of the noise bench's .noise run. The rows startup_current_hot and startup_time_hot of signoff/cgm_bias_cases.toml run the start-up at ff, 125 C and 1.98 V with the resistor high and low, a corner that the locked five leave out.

## Blocks

| Block | View | Ports |
|---|---|---|
| cgm_bias | SPICE, design/cgm_bias.spice | vdd vss range out1 out2 out3 out4 |
| cgm_core | SPICE, design/cgm_core.spice; drawn by layout/cgm_core.tcl | vdd vdd_startup vss vss_startup vbn vbp vbp_loop |
| beta_multiplier | xschem, design/beta_multiplier.sch | vdd vss vbp_loop vbn vreg |
| error_amp | xschem, design/error_amp.sch | vdd vss vreg vbn vbp |
| startup | xschem, design/startup.sch | vdd_startup vss vss_startup vbn vbp |
| cascode_bias | xschem, design/cascode_bias.sch | vdd vss vbp vpm vpc |
| output_bank | SPICE, design/output_bank.spice | vdd vss vpm vpc range out1 out2 out3 out4 |
| output_slice | xschem, design/output_slice.sch | vdd vss vpm vpc on on_n out |
| range_driver | xschem, design/range_driver.sch | vdd vss range on on_n |

range high selects 80 uA. cgm_bias joins vbp_loop to vbp, vdd_startup to vdd and vss_startup to vss; the start-up's own rails are ports so that its current reads apart on the extracted core. The reasons for the sizes are written beside each device in the schematics. doc/design_review.rst holds the review of the plan and the changes that simulation forced, and doc/design_notes.md the failures met on the way.

## Tools

The project needs GNU make, Python 3 with numpy, scipy and pytest (requirements.txt), xschem, ngspice, Magic and netgen, the sky130A kit under $PDK_ROOT (/opt/pdk unless set), and `signoff`, the sign-off command installed on the machine, which the project needs for its sign-off. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `make picture` also needs KLayout's Python module ($PYTHON_EXE). `signoff run` builds nothing, so run `make` first.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic with xschem into build/spice, draws cgm_core with Magic into build/gds/cgm_core.gds, and joins the core's LVS netlist |
| `make main` | builds, then simulates the whole circuit at tt with the extracted core and prints the four output currents at both ranges and gm*R (installs the Python packages if one is missing) |
| `make test` | runs the tests of the project's own measurement code (installs numpy, scipy and pytest if one is missing) |
| `make picture` | draws doc/cgm_core_layout.png from the GDS |
| `make crossings` | outside CI: every bench once at the crossings of the specification's ranges, and the schematic's device margins (doc/crossings.md) |
| `make mismatch300` | outside CI: the mismatch and gmr benches with 300 fixed-seed samples at tt and at the worst corners (doc/design_notes.md) |
| `make signoff` | runs `signoff run` on each configuration in signoff/ |
| `.ci/run` | what CI runs: installs, builds, signs off every configuration in signoff/, prints signoff/pending and runs the tests |

The benches are plain ngspice decks in benches/. Figures that ngspice cannot compute itself (settling times, the phase margin from the Tian probe's two runs) come from `python3 -m measure.post`, which signoff runs after each deck.
