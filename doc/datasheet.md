# domainbias datasheet

domainbias is a constant-gm bias generator for the CML drivers and the TIA of a SKY130 optical-link transceiver. It sources four cascoded currents of 20 uA or 80 uA, selected by the range pin, into diode-connected replica CML tails, and it holds the transconductance of those tails times a res_high_po resistor constant over process, supply and temperature. The output current itself follows mobility and the resistor. There is no trim, so every figure here is untrimmed.

A beta multiplier with K = 4 sets the bias. Its branch current is

    Ib = 2 (1 - 1/sqrt(K))^2 / (beta1 R^2)

in the square law, where beta1 is the transconductance parameter of M1 (nfet_01v8, W = 8 um, L = 8 um) and R is one res_high_po_1p41 strip of L = 50.8 um. The gm of a device at M1's current density is then 2 (1 - 1/sqrt(K)) / R, independent of mobility. An error amplifier with an nfet_01v8_lvt input pair holds the drains of the two branches at the same voltage, so channel-length modulation and the supply do not move Ib. A three-device start-up pulls the amplifier's output down while the core carries no current. The cascode bias generator copies Ib into a wide-swing NMOS reference and sets the mirror (vpm) and cascode (vpc) gates of the output bank, where each output is four equal slices, one always on and three switched by range. Each output carries 2 Ib in range 0 and 8 Ib in range 1.

## Pins

| Pin | Direction | Voltage range | Function |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | supply of every block |
| vss | ground | 0 V | ground |
| range | input | 0 V or vdd, CMOS levels | low selects 20 uA, high selects 80 uA on every output |
| out1 to out4 | output | 0.4 V to vdd - 0.4 V | cascoded PMOS current source into a replica CML tail |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 125 C |
| Output voltage | 0.4 V to vdd - 0.4 V on each output |
| Load | a diode-connected nfet_01v8 tail, L = 8 um and W = 16 um per 20 uA (M1's current density), and about 100 fF of wiring |
| Range input | driven through about 1 kOhm with 1 ns edges in the benches; it may change while the supply is up |
| Supply ramp | 1 us to 100 us from 0 V |

The locked sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C, passives low), ff_cold (1.98 V, -40 C, passives high) and ff_hot (1.62 V, 125 C, passives low).

## Electrical characteristics

<!-- characteristics: written by doc/characteristics.py -->
<!-- end of characteristics -->

The rows above the last four are the sign-off rows of signoff/cgm_bias.toml (the specification's and the project's own), signoff/cgm_bias_cases.toml (ff, 125 C, 1.98 V with either resistor corner) and signoff/cgm_core.toml (the drawn core alone). The output current, gm*R and noise of the model come from the model bench, which characterises unit devices and R at each corner and compares its prediction with the whole circuit; the model is described in README.md and its long record in doc/model_sweep.md.

The drawn core (beta multiplier, amplifier, start-up, R and the compensation capacitor) measures 126 um by 203 um, 25,515 um2, as signoff/cgm_core.toml reports it with DRC clean and LVS matched. cascode_bias, the output bank and range_driver are not drawn.

## Curves

The model's output current and gm*R against temperature at the five corners, with transistor runs of the whole circuit at -40 C, 27 C and 125 C at both supply ends (`make sweep`, doc/model_sweep.md):

![Output current and gm*R against temperature](output_vs_temperature.png)

Start-up of out1 on the 1 us and 100 us supply ramps, range 0 (`make plots`):

![Start-up](startup.png)

out1 after the range pin goes high and then low, outputs at 0.4 V (`make plots`):

![Range step](range_step.png)

Change of out1 per volt of supply ripple against frequency, range 0, outputs at 0.4 V; the dashed line is the project's own 10 %/V row, which is judged at 100 kHz and 1 MHz (`make plots`):

![Supply rejection](supply_rejection.png)

The drawn core (`make picture`):

![cgm_core layout](cgm_core_layout.png)

## Known limitations

signoff/pending is empty: every row of the specification and of the project's own is met at the five locked corners with the extracted core. What the sign-off does not cover is listed here.

- line_stretch, the 0.3% stretch goal for line regulation, is missed with out1 at 0.4 V at ss_cold and ff_cold (0.50% at ss_cold in the table). The 1% row is met.
- cascode_bias, the output bank and range_driver are simulated from their schematics with estimated wiring loads. The supply rejection relies on vpm and vpc running over a vdd shield when they are drawn (270 fF of each to vdd and 30 fF to vss in the estimate).
- A range change kicks the outputs for some tens of nanoseconds. In the `make plots` run (outputs at 0.4 V, extracted core) the highest current after a step is up to 1.44 times the final value (ss_hot, range going high) and the lowest after a step down 0.59 times it (ss_cold). No row bounds the kick, and every output settles within 1% in under 2 us.
- The supply_ripple row judges out1 at 100 kHz and at 1 MHz. Between them the response peaks near 300 kHz, at 11.8 %/V at ss_cold and 10.3 %/V at ff_cold (range 0, out1 at 0.4 V, `make plots` run), above the row's 10 %/V, and it rises to about 50 %/V at 10 MHz. The specification sets no limit on supply rejection.
- The noise is an estimate from .noise at the operating point; the model's estimate is printed beside it (noise_model) and gates nothing.
- The model has no supply term and takes the amplifier's gain as infinite, so it does not predict line regulation.
