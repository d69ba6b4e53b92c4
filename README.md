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

Every row of signoff/cgm_bias.toml (the specification's locked rows and the project's own), with the core simulated from its schematic and from its drawn and extracted layout. slope_ref, cascode_bias, output_slice, range_driver and mode_driver are not drawn yet and are simulated from their schematics in both columns. Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off.

signoff labels the rows of a models configuration "met on the schematic" while any listed cell is still a schematic, even though cgm_core is simulated from its extraction. After a run the extracted core's netlist is build/signoff/cgm_bias/netlists/cgm_core.spice, and a schematic cell's is CELL.schematic.spice in the same folder.

- Extracted core: EXTRACTED_RUN
- Schematic core: SCHEMATIC_RUN

The tt columns give the range over every case at tt, and "worst" the value nearest the limit over the five locked corners and every case (range, output level, ramp, code), with where it was taken. A row limited to tt has no worst column. Rows after model_agreement are the project's own, and every locked row is judged at slope code 0 with enable tied to vdd through 1 kOhm. The model bench's figures (model_agreement, model_slope_agreement, noise_model) compare the model with the core of their column.

<!-- results: written by doc/results.py -->
<!-- end of results -->

RESULTS_NOTES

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

slope1 and slope0 set the code 2 slope1 + slope0. mode_driver decodes it into the thermometer code mix1 (code 1 or more), mix2 (2 or more) and mix3 (3), each with its complement. cascode_bias feeds its NMOS diode from four unit copies of vbp (pfet_01v8_lvt W=40, L=16, Ib/4 each) and three unit copies of vbt of the same size, each carrying It. Code k steers k vbt units into the diode and the matching k vbp units into vss, and the others the other way, so every copy keeps conducting and one vbp unit is always in. slope_ref makes It: a W=40, L=16 copy of vbp biases the vertical pnp (base and collector on vss), and a small amplifier forces its VBE across Rt (eight res_high_po_0p69 strips of 61 um) through the master pfet on vbt, whose 29 pF to vdd compensates the loop. While Rt carries no current (after a supply ramp or a wake) a three-device slew path pulls vbt down, so the outputs at codes 1 to 3 do not wait on the amplifier's small tail. Rt is sized so that It is 1.2 times a vbp unit at 27 C and tt, which centres code 2 over the corners. Every locked row is judged at code 0, with both pins tied to vss through 1 kOhm.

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
| `make plots` | the datasheet's curves in doc/ from the long record and from start-up, range, supply-ripple, power-down and slope runs (needs matplotlib, doc/requirements.txt, and `make sweep` first) |
| `python3 doc/characteristics.py build/signoff "LABEL"` | after `make signoff`, writes the electrical characteristics of doc/datasheet.md from that run, LABEL naming it |
| `python3 doc/results.py SCHEMATIC_RUN build/signoff/cgm_bias "LABEL"` | after `make signoff` and a `signoff sim ... --schematic --out SCHEMATIC_RUN` of every bench, writes the results table of this README |
| `make mismatch300` | outside CI: the mismatch and gmr benches with 300 fixed-seed samples at tt and at the worst corners (doc/design_notes.md) |
| `make signoff` | runs `signoff run` on each configuration in signoff/ |
| `.ci/run` | what CI runs: installs, builds, signs off every configuration in signoff/, prints signoff/pending and runs the tests |

The benches are plain ngspice decks in benches/. Figures that ngspice cannot compute itself (settling times, the phase margin from the Tian probe's two runs, the supply-ripple peak, the output resistance, the power-down figures and the slope of each code) come from `python3 -m measure.post`, which signoff runs after each deck.
