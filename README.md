# sigil-watch

sigil-watch is a 77 GHz RF power detector for the transmit monitor of an automotive radar chip on IHP SG13G2.
A 50 Ω rsil termination absorbs the RF, a Meyer rectifier of two npn13G2 arrays turns the voltage across it into a DC difference between two emitters, and a fully differential folded-cascode amplifier with CMFB buffers that difference into a differential output that rises with power.
It takes −20 to +5 dBm at 72 to 82 GHz, runs from one 1.08 to 1.32 V supply over −40 to 125 °C, and draws a 10 µA reference current from the chip.

```
 rfin ─ pad ─ feed line ─┬─ rsil 50 Ω ─ vss
                         ├─ stub (shunt L) ─ vss
                         └─ series L ─ cap_cmim 0.37 pF ─ Q1 loop L and R ─ b1 ─ Q1 array (16 units) ─ e1 ─ 16 unit sinks, 0.7 pF
 vdd ─ divider ─ vbb ─┬─ rb1 ─ b1
                      └─ rb2 ─ b2 ─ Q2 array (48 units) ─ e2 ─ 48 unit sinks, 2.1 pF
 e1 ─ R1 ∥ C1 ─ x1 ─┐                      ┌─ 500 Ω ─ outp   (R2 ∥ Cf from outp back to x2)
 e2 ─ R1 ∥ C1 ─ x2 ─┴─ folded cascode ota ─┴─ 500 Ω ─ outn   (R2 ∥ Cf from outn back to x1)
 e2 ─ R1+R2 ─ outp, e2 ─ R1+R2 ─ outn   balance of the feedback current
 cmfb: rhigh sense bridged by cap_cmim ─ error amplifier ─ fold current share
 bias: iref ─ cascode mirrors ─ sink gate, ota tail, cascode and cmfb biases
```

R1 and R2 are 300 kΩ, and C1 and Cf are both 1 pF, so the gain from the emitters to the output is R2/R1 at every frequency and the loop alone sets the settling.
The differential loop gain is 33 to 35 dB, which holds the gain at 0.971 to 0.976 over the corners (loops and offset benches in the clean-clone run of a11c22f, on the schematic).

The core (rectifier, bias, OTA, CMFB and the feedback network) is drawn by layout/core.py, and the sign-off simulates it extracted.
The pad, the feed line, the stub, the series inductor, the termination, the base network and the coupling capacitor stay at the top level.
The Q1 loop (the coupling capacitor's landing, Q1's bases and emitters, filter_1 and the return under them to the core's rf port) is drawn with a Metal4 return plane, and `make layout` computes its series inductance and resistance from the drawing by partial inductances, forward path, return and mutual term (5.44 pH and 1.36 Ω), for the whole-detector sign-off to take.
doc/layout.rst describes the floorplan, the matching and the Q1 loop.

## Results

The figures below come from `.ci/run` on a clean clone of c4d0797 (71 min, 4236 s), whose sign-off is `signoff run signoff/sigil_core.toml` (the drawn core alone) and `signoff run signoff/sigil_watch.toml` (the whole detector on the extracted core).
The corners are typical (tt, 1.2 V, 27 °C), slow_cold (ss MOS, hbt and cap wcs, res bcs, 1.08 V, −40 °C), fast_hot (ff MOS, hbt and cap bcs, res wcs, 1.32 V, 125 °C) and slow_hot (ss MOS, hbt and cap wcs, res bcs, 1.08 V, 125 °C).
slow_cold and fast_hot pair the resistor skew against the temperature, so rsil reaches about 34 Ω at slow_cold and 74.5 Ω at fast_hot; slow_hot pairs the heat with the low sheet, so nothing there makes up for the square law's 1/VT.
Every figure is the extracted core's, except those of the model and model_lag rows, which come from the Verilog-A model and its command bench (the rectifier and its bias simulated from their schematic, the rest of the detector with the extracted core).
Every RF transient drives its carrier prewarped for its step, so the network sees the stated frequency; detect, flat and the headroom bench step at 8 points a carrier cycle and the level bench, on which the law is fitted, at 12.
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the same rows from the same run with their sources.
Its comparison with the 48-point reference runs is that of the design of ab75d55, whose RF network and core are those of this run but for the bias: 0.562 dB at worst (detect at slow_hot, −10 dBm), and a largest bound of 0.803 dB (flat at slow_hot, −10 dBm, 82 GHz) where the reference is a 12-point run and its step error is added; a 96-point run reads 0.661 dB above the 48-point one at typical, so that reference is not converged and the simulation's uncertainty is not bounded yet.

| row | limit | typical | slow_cold | fast_hot | slow_hot | state |
|---|---|---|---|---|---|---|
| conformance, −20 to +5 dBm | ≤ 2 dB | 0.098 | 0.858 | 0.575 | **2.624** | missed at slow_hot, open |
| conformance_stretch, −15 to +5 dBm | ≤ 1 dB | 0.098 | 0.858 | 0.457 | 2.234 | missed at slow_hot (stretch) |
| function_typical, rise of V(e1) − V(e2) at −20 dBm | ≥ 4.8 mV | 7.087 |  |  |  | met |
| function, smallest step of outp − outn | ≥ 2 mV | 6.783 | 6.554 | 6.084 | 3.915 | met |
| s11, 72 to 82 GHz | ≤ −8 dB | −15.50 | −15.86 | −12.03 | −17.21 | met |
| s11_stretch | ≤ −12 dB | −15.50 | −15.86 | −12.03 | −17.21 | met (stretch) |
| s11_loop_spread, loop inductance × 0.7 | ≤ −8 dB | −14.67 | −17.16 | −10.89 | −17.65 | met |
| s11_loop_spread, loop inductance × 1.3 | ≤ −8 dB | −15.46 | −13.72 | −13.12 | −14.48 | met |
| flatness at −10 dBm, 72 to 82 GHz | ≤ 2.5 dB | 0.318 | 0.664 | 0.988 | 0.529 | met |
| offset, 3σ of 30 samples at the emitters | ±4 mV | 3.35 |  |  |  | met |
| pm_dm | ≥ 50° | 86.7 | 86.7 | 86.8 | 87.9 | met |
| pm_cm | ≥ 50° | 70.5 | 69.7 | 71.5 | 74.8 | met |
| power at 1.2 V | ≤ 240 µW | 185.9 |  |  |  | met |
| startup, from vdd reaching 90% of a 1 µs ramp from 0, with the 10 µA reference current drawn from the start, to outp − outn within 1 mV and the output common mode within 10 mV of their final values, zero RF | ≤ 20 µs | 1.26 | 1.26 | 1.13 | 0.91 | met |
| model, Verilog-A against the transistors at −10 dBm | ≤ 1 dB | 0.049 | 0.196 | 0.010 | 0.165 | met (model) |
| model_lag, fitted envelope lag | ≤ 50 ns | 23.9 | 21.5 | 27.9 | 31.3 | met (model) |
| iref_headroom, vdd − V(iref) | ≥ 0.3 V | 0.857 | 0.692 | 1.031 | 0.729 | met |
| pad_loss, pad to Q1's junction at 77 GHz | ≤ 2 dB | 0.746 | 1.911 | 0.055 | 1.653 | met |
| pad_loss_loop_spread, loop inductance × 0.7 | ≤ 2 dB | 1.036 | 1.992 | 0.556 | 1.700 | met |
| pad_loss_loop_spread, loop inductance × 1.3 | ≤ 2 dB | 0.614 | 1.991 | −0.333 | 1.757 | met |
| offset_nominal, without mismatch | ±1 mV | 0.0003 | 0.0008 | −0.0006 | 0.0005 | met |
| offset_100, 3σ of 100 samples at the emitters | ±4 mV | 3.09 |  |  |  | met |
| supply_rejection, move of a −20 dBm reading | ≤ 0.5 dB | 0.260 | 0.303 | 0.227 | 0.256 | met |
| saturation_margin, least vds − vdsat of the core's MOS | ≥ 50 mV | **16.1** | **31.4** | **−29.4** | **−108.7** | missed, open |
| sink_current, departure from 0.625 µA | ≤ 20% | 8.2 | 13.4 | 18.2 | 6.9 | met |
| pm_dm, core alone (sigil_core) | ≥ 50° | 86.7 | 86.6 | 86.8 | 87.8 | met |

iref_headroom, pad_loss, the two loop spread rows, offset_nominal, offset_100, model_lag, supply_rejection, saturation_margin and sink_current are the project's own rows; the loop spread rows set every inductance of the Q1 loop's wiring, forward and return, to 0.7 and 1.3 times the value that `make layout` computes from the drawn core.
The last row is the locked row of signoff/sigil_core.toml, which also holds the core's DRC (no errors), LVS (a match) and extraction.
The runs end SIGNOFF PASS for the core and SIGNOFF OPEN for the whole detector: conformance misses its 2 dB at slow_hot alone and saturation_margin misses its 50 mV at +5 dBm at every corner, and both stand in signoff/pending, which CI prints; the five planted faults are caught in the same run.
At slow_hot detect reads −2.624 dB at −20 dBm and −1.555 dB at +5 dBm against the law: the square law's 1/VT lowers the responsivity at 125 °C, and the input network loses 0.91 dB more there than at typical ("Design failures", sections "Conformance missed at the slow hot corner", "Conformance further off at the slow hot corner after the retune" and "Responsivity tilt through the gain stage").
The RF rows' margins against their limits: S11 50% (−12.03 dB at fast_hot) and 36% with the loop spread (−10.89 dB at fast_hot, 0.7 times), flatness 60% (0.988 dB at fast_hot), pad_loss 4.5% (1.911 dB at slow_cold) and 0.4% with the loop spread (1.992 dB at slow_cold, 0.7 times).
pad_loss misses the aim of 20% margin at slow_cold and slow_hot: on the computed loop the network gives no more, and signoff/pending lists the aim with its three attempts ("Design failures", section "Pad loss over its aim at the slow corners").
Of the other binding rows, power has 23%, offset 16% and the project's own offset_100 23%, sink_current 9% (18.2% at fast_hot) and saturation_margin at zero RF 3.6% (51.8 mV in the bias's NMOS reference at fast_hot); the rest have more than 20%.
The law is that of ab75d55 (`make law`, typical, worst fit error 0.050 dB); the level bench reads the design of 93fd2c3, whose drawn core differs from this run's only in the place of one Metal4 drop, 0.1 µm further west, +0.026, +0.041 and +0.098 dB from it at −20, −10 and +5 dBm at typical and 27 °C (`make temperature`), so it was not fitted again.

The offset is referred to the emitters through the gain measured in each sample, by a second operating point with 0.4 µA into e1.
The planted faults tests/faults/balance_on_e1.patch, tests/faults/startup_dead_bias.patch, tests/faults/b1_landing_size.patch, tests/faults/return_plate_vias.patch and tests/faults/c1_decade_low.patch are caught by the offset_nominal, startup, pad_loss, pad_loss_loop_spread and model_lag rows in the same run.
The first two are circuit slips carried into the layout script, and the third and fourth are layout slips.
The fifth is a circuit slip in the sizing targets, C1 a decade low, which `make size layout` carries into the drawn core; it moves the envelope lag that the model bench fits from 21.5 to 31.3 ns to 278.7 to 294.1 ns over the four corners (the fault runs of the same sign-off).
The oversized b1 landing fails pad_loss at every corner, 2.19 to 4.85 dB (slow_cold at worst); the empty via array under filter_1's plate takes the computed loop from 1.36 to 3.64 Ω and fails pad_loss_loop_spread at seven of its eight points, 4.01 dB at slow_cold at 1.3 times at worst.

### Supply rejection

The supply bench (benches/supply.sp) puts 10 mV of sine (amplitude) on vdd at 100 kHz, 1 MHz and 10 MHz on the whole detector with the extracted core, at zero RF and with the reference current from a clean supply.
It fits the amplitude of outp − outn at the ripple's frequency over whole periods, 2 µs after the onset, and holds it to an AC run of the same circuit within 5%.
A transient with the carrier over 100 kHz periods would take hours a corner, so the carrier is left out and the ripple is referred to the input through the law: the move is the largest change of the reading when the output of a −20 dBm reading moves by that amplitude either way.
The project's supply_rejection row holds that move within 0.5 dB, a quarter of the conformance limit.
In the run above (the amplitude, then the move):

| ripple | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| 100 kHz | 8.90 µV, 0.006 dB | 6.02 µV, 0.004 dB | 13.12 µV, 0.009 dB | 7.82 µV, 0.005 dB |
| 1 MHz | 194.9 µV, 0.135 dB | 193.0 µV, 0.133 dB | 203.2 µV, 0.140 dB | 204.7 µV, 0.141 dB |
| 10 MHz | 373.2 µV, 0.260 dB | 433.5 µV, 0.303 dB | 327.0 µV, 0.227 dB | 369.5 µV, 0.256 dB |
| AC peak, 10 kHz to 100 MHz | 496 µV at 5.0 MHz | 527 µV at 6.3 MHz | 496 µV at 5.0 MHz | 562 µV at 5.0 MHz |

The AC peak between the stated frequencies moves the reading by up to 0.40 dB (slow_hot, through the law as the row reads it).
Once at typical, outside CI (`make supply_carrier`, on the design of ab75d55), a transient with −20 dBm at 77 GHz and the 10 MHz ripple read 408.0 µV and 0.286 dB at a reading of −19.99 dBm, against 404.5 µV and 0.283 dB at zero RF, so the zero-RF figure comes within 1% of the ripple and 0.003 dB of the move at the bottom of the range; that transient took 691 s (doc/supply_carrier.txt).
The ripple reaches the output because b1 and b2 filter vbb's ripple with time constants about 5.7 ns apart ("Design failures", section "Supply ripple through the base network").
A 20 pF capacitor from vbb to vss in the base network cut the worst of the three frequencies to 76 µV (0.052 dB) and the AC peak to 124 µV (0.086 dB) on a scratch copy of the schematic of ab75d55; the base network has no such capacitor, because the row holds without it.

### Headroom

The headroom bench (benches/headroom.sp) reads vds and vdsat, the PSP model's vdss, of every MOS of the extracted core at zero RF and 150 ns after a step to +5 dBm at 77 GHz, and the current of every unit sink; every MOS of the core is meant to be saturated, so none is left out.
saturation_margin is the least of both states, which the run above gives as:

| state | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| zero RF | 63.8 mV (ota.control_sink_n) | 56.1 mV (cmfb.error_tail) | 51.8 mV (bias.reference) | 52.8 mV (bias.ncascode_source) |
| +5 dBm | 16.1 mV (ota.fold_cascode_n) | 31.4 mV (ota.fold_sink_n) | −29.4 mV (ota.fold_cascode_n) | −108.7 mV (ota.fold_cascode_n) |
| unit sinks | 0.622 to 0.676 µA | 0.541 to 0.607 µA | 0.699 to 0.739 µA | 0.629 to 0.668 µA |

Both bias references are plain diodes, the mirrors and sinks were resized for 50 mV over vdsat at zero RF and the unit sinks run within 20% of 0.625 µA (the design review, finding U10).
At +5 dBm the least margin is always in the OTA's output stack, and at slow_hot it is out of reach with this amplifier, whose outputs stand 0.36 V apart there on 1.08 V ("Design failures", section "Saturation margin at +5 dBm out of reach"); signoff/pending lists the row.

The temperature sweep (`make temperature JOBS=8`, the level bench on the extracted core at typical process, 1.2 V and 77 GHz, doc/temperature.csv) gives the input-referred error against the law:

| temperature | −20 dBm | −10 dBm | +5 dBm |
|---|---|---|---|
| −40 °C | +0.948 dB | +0.597 dB | +0.216 dB |
| 0 °C | +0.387 dB | +0.272 dB | +0.162 dB |
| 27 °C | +0.026 dB | +0.041 dB | +0.098 dB |
| 85 °C | −0.704 dB | −0.474 dB | −0.076 dB |
| 125 °C | −1.179 dB | −0.840 dB | −0.274 dB |

The aim of ±1 dB at every temperature and level is missed at 125 °C and −20 dBm, where the square law's 1/VT takes about 1.2 dB, and signoff/pending lists it.
The gain stage's gain is not tilted over temperature: rhigh in R1 against the rppd of R2 tilts the DC gain, but C1 and Cf, which must stay large against the input pair's gate capacitance, hold the high-frequency gain, so the gain settles to the tilted ratio only within R2·Cf, and every version tried broke the offset, pad_loss_loop_spread or the model's envelope lag ("Design failures", section "Responsivity tilt through the gain stage").
The run at 85 °C and +5 dBm drifts 0.166% over the last fifth of its dwell against the sweep's bar of 0.1%, so `make temperature` wrote the table and then ended with an error.

`make budget JOBS=8` (the offset benches over seeds 1 to 30 and the level bench at −10 dBm and 27 °C at 72, 77 and 82 GHz at typical, with the temperature term from doc/temperature.csv, on the design of 54a3e72) gives the input-referred error budget:

| item | figure |
|---|---|
| offset at the emitters, 30 seeds | mean −0.100 mV, σ 1.148 mV, 3σ 3.445 mV, gain 0.9736 |
| rectifier alone, 30 seeds | σ 0.710 mV, 3σ 2.129 mV |
| offset at the emitters, input-referred at −20 dBm | 3σ +1.751 dB |
| error over −40 to 125 °C | −1.179 dB at −20 dBm, −0.840 dB at −10 dBm, −0.274 dB at +5 dBm, all at 125 °C |
| reading at −10 dBm, 72 and 82 GHz against the law | −0.274 dB, −0.253 dB (+0.041 dB at 77 GHz) |

These runs simulate the extracted core, where the budget of a11c22f before them simulated the schematic.
Note that the offset row's own ±4 mV, taken whole, moves the reading at −20 dBm by about 1.7 dB, so an untrimmed part can use most of the conformance limit at the bottom of the range.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF at the pad, 50 Ω, −20 to +5 dBm, 72 to 82 GHz |
| outp, outn | output | differential DC, outp − outn rises with power, 1 pF to vss on each |
| iref | input | 10 µA from the chip's reference, at most vdd − 0.3 V on the pin at every corner |
| vdd, vss | supply | 1.08 to 1.32 V |

The iref pin sits at 0.34 V at typical.
The testbenches feed it from a PMOS mirror on vdd with a 10 MΩ source resistance, so a bias that climbs towards the rail loses its current as a chip's reference would.

## Use

Two commands set up the work and run it:

    make sim          # one detector transient at typical: zero RF, then -10 dBm at 77 GHz
    make test         # the measurement package's tests

On a fresh clone the first `make sim` or `make test` builds the venv, then draws the core, extracts it and joins its fingers (build/extracted/core_merged.spice), which takes under a minute, before it simulates; the level run then takes 8 to 18 minutes with the machine (`make sim` took 8 min 8 s in all on a fresh clone of 92fe6bb with an empty HOME, 456 s of it the transient at typical, and 19 min 8 s on a fresh clone of eca7335, 1081 s of it the transient, on the machine that took 71 min for the `.ci/run` of c4d0797; both read −9.959 dBm for −10 dBm).
Every simulation target draws the core again when layout/core.py, the design or design/sizes.spice is newer than that netlist.
`make sim CORNER=slow_cold TEMP=125 PIN=-20` picks another corner, temperature and level, and FREQ and VDD are set the same way.
CORNER is one of the locked corners, typical, slow_cold, fast_hot or slow_hot (fast stands for fast_hot), and every target runs its benches through `signoff sim` at the locked corners.
Each argument is checked before anything runs, and a run at other settings gets its own folder under build/sim.
A run is written to a folder ending in .partial, which replaces the last good run only when `signoff sim` ends with status 0; otherwise the tool stops with signoff's own message and the last good run stays.
A missing kit is named by the folder that PDK_ROOT gives.
`make sim` prints the settings simulated, the carrier that the network sees and the one driven, the reading against the applied level, the output at zero RF and at the level, and the drift over the last fifth of the dwell.
`make tables size` rebuilds the gm/ID tables and design/sizes.spice, `make layout` draws the core into build/gds/core.gds and writes its extracted netlists under build/extracted, `make law` refits the detector law into design/law.txt, `make s11 CORNER=fast_hot` runs the match, and `make budget` prints the input-referred error budget.
`make temperature JOBS=2` runs the level bench outside CI at typical process and 1.2 V at −40, 0, 27, 85 and 125 °C, at −20, −10 and +5 dBm and 77 GHz (15 runs of about 10 minutes each), and writes the input-referred error against design/law.txt at every point to doc/temperature.csv and prints it, against an aim of ±1 dB.
`tools/sweep.py temperature --read` rebuilds the table from the runs already in build/temperature, and `--temps=-40,125 --levels=-10` runs a subset, whose table goes into the run folder unless `--table` names one.
`make reference JOBS=8` runs the reference outside CI, the level bench at each locked corner at 12 points a carrier cycle at −20, −10 and +5 dBm at 77 GHz and at −10 dBm at 72 and 82 GHz, at 24 and 48 points at −10 dBm and 77 GHz, and at 96 points there at typical to check convergence, and writes doc/reference.csv, which the datasheet compares with detect and flat; its 48-point runs take over half an hour each.
`make supply_carrier` runs the supply bench's carrier check at typical outside CI, −20 dBm at 77 GHz with the 10 MHz ripple beside the zero-RF supply bench, and records both in doc/supply_carrier.txt for the datasheet.
`make crossings` runs the short benches and the model bench outside CI at four corners of benches/crossings.toml that skew the passives against the transistors, and doc/crossings.rst gives their figures.
`make osdi` compiles the Verilog-A model model/sigil_watch.va with OpenVAF into build/model/sigil_watch.osdi, and `make model CORNER=slow_cold` runs the model bench at one corner and copies its power sweep (−25 to +10 dBm in 1 dB steps), frequency sweep (72 to 82 GHz in 1 GHz steps) and fitted parameters to build/model/slow_cold.
`make datasheet` writes doc/datasheet.rst and its plots under doc/plots from the last sign-off run in build/signoff and the core's GDS; SIGNOFF_DIR and GDS name another run, and `DATASHEET_OPTIONS=--no-model` leaves the model out of a run that has none.
The datasheet plots and lists the error over temperature from doc/temperature.csv and stops without it, unless `DATASHEET_OPTIONS=--no-temperature` leaves the sweep out and states that it was not run.
`.ci/run` is the whole check.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| Python 3.11 | the measurement package in a venv (NumPy, SciPy, scikit-rf, pytest, Matplotlib), and the layout script with KLayout's Python module and psutil |
| Magic and Netgen | extraction and LVS, through `signoff extract` and `signoff run` |
| OpenVAF | compiles the Verilog-A model for ngspice |
| signoff | the project's sign-off |

`signoff run signoff/sigil_core.toml` and `signoff run signoff/sigil_watch.toml` are the sign-off, and `make signoff` runs both after `make layout`.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, which CI prints.
The same list holds, under keys with no colon, what is not built yet: the absolute maximum input, the error budget with both signs of the offset, the model's tags, the fixed layout script, power-down, offset trim and the control logic.

## Simulation time

Every transient bench solves with KLU (`.option klu`) on one thread and steps the carrier with the trapezoidal rule at a fixed number of points a cycle, the carrier prewarped for that step: detect and flat at 8 points a cycle, the level bench and the model bench at 12.
detect dwells 20 ns at zero RF and 80 ns at each level, and flat 100 ns on the first carrier and 50 ns on each later one.
Magic extracts every MOS finger as a device of its own, which made a timepoint of the whole circuit cost 3.8 ms against 2.0 to 2.2 ms on the schematic.
`make layout` therefore joins the fingers back into the schematic's devices and drops the shorted dummies (tools/merge_fingers.py), keeping every extracted capacitance, and the whole-detector sign-off simulates that netlist.

In the clean-clone run of 54a3e72, on 8 cores with no other work on the machine, detect took 716 to 788 s of transient a corner (2.45 to 2.70 ms a timepoint) and flat 252 to 300 s; slow_cold is the slowest corner in both.
The whole-detector rows took 15 min (882 s), the headroom bench about 3 min a corner and the supply bench 14 to 17 s of transient a corner.
The model bench runs its whole-circuit transient beside its block runs, which take none of its results, so a corner costs its longest transient (292 to 319 s) rather than the sum; the five fault runs took 14 min (846 s), 833 s of it the C1 fault, whose model bench runs its four corners one after another.
.ci/run passed again on a clean clone of 4c6dbc0, which shares the temperature sweep's drift check with the reference's and changes nothing else, with every figure the same, in 28 min (1678 s).
.ci/run passed again on a clean clone of d2c34b2, which moves one test fixture into tests/conftest.py, with the same figures, in 30 min (1829 s).
The whole `.ci/run` of 54a3e72 took 31 min (1856 s) with the layout, both sign-offs and the tests, against 41 min (2438 s) for ab75d55, where the model bench ran its decks one after another and the C1 fault's run took 25 min.
.ci/run on a clean clone of c4d0797 took 71 min (4236 s), with no other work on the machine: over the same timepoints as in the run of 54a3e72, detect took 1640 to 1896 s a corner, flat 609 to 680 s and the model bench's whole-circuit transient 716 to 765 s, about 2.3 times as long a timepoint, and the five fault runs took 1962 s, most of it the C1 fault's four whole-circuit transients of 410 to 535 s one after another; that is over the 45 minutes that CI is meant to keep under.
The clean-clone run of bf9fa2c, the same design and benches with other simulations sharing the machine, took 13.1 to 15.1 min for detect and 7.3 to 8.0 min for flat, 11 to 20% and 47 to 68% longer than that of ca46479, so a timepoint's cost moves that much with the machine's load.
Before KLU and the 8-point step, in the clean-clone run of adf65f9 at three corners, detect took 749 to 990 s over 462 041 timepoints at 1.6 to 2.1 ms, and flat 325 to 362 s over 196 820 timepoints at 1.65 to 1.84 ms.
KLU was no slower at typical (a 20 ns level run took 45.2 s against 46.9) and makes slow_hot possible: with the default solver no level run there finished within signoff sim's 30 minutes, at 8.0 ms a timepoint, and KLU took a 20 ns level run at slow_hot from 80.6 to 42.2 s ("Design failures", section "Level runs at the slow hot corner past their time-out").
The 8-point step takes two thirds of the 12-point timepoints, and detect and flat at 8 points read as close to the 48-point reference of `make reference` as at 12 (0.512 dB at worst against 0.512 on the design of 7ce3881), at every corner, though that reference is not converged; the datasheet's section "Simulation uncertainty" states the distance on the present design.
flat is within the plan's 6 min at every corner in the run of 54a3e72 (300 s at slow_cold at worst); detect is over its 10 min at every corner, and signoff/pending keeps it open ("Design failures", section "Detect over its CPU budget").

`make reference` runs outside CI: a 12-point level run took 6 to 9 minutes there, a 48-point one over half an hour, and its 96-point check at typical took 62 min (3729 s over 2.14 million timepoints).
For the design of ab75d55, doc/reference.csv was rebuilt with `tools/sweep.py reference --read` from the reference's six sets of level runs, each run through tools/runs.py at that set's own settings, three sets side by side on 8 cores; the 96-point check took 77 min there (4605 s of transient).

## Documents

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), and the model, its equations and its bench are described in [doc/model.rst](doc/model.rst).
The design review table, the notes on design failures, the notes on the core's layout and the corner crossings are kept under doc/.
