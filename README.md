# sigil-watch

sigil-watch is a 77 GHz RF power detector for the transmit monitor of an automotive radar chip on IHP SG13G2.
A 50 Ω rsil termination absorbs the RF, a Meyer rectifier of two npn13G2 arrays turns the voltage across it into a DC difference between two emitters, and a fully differential folded-cascode amplifier with CMFB buffers that difference into a differential output that rises with power.
It takes −20 to +5 dBm at 72 to 82 GHz, runs from one 1.08 to 1.32 V supply over −40 to 125 °C, and draws a 10 µA reference current from the chip.

```
 rfin ─ pad ─┬─ pad stub (shunt L) ─ vss
             └─ feed line ─┬─ rsil 50 Ω ─ vss
                           ├─ stub (shunt L) ─ vss
                           └─ cap_cmim 0.37 pF ─ plate and wiring L ─ b1 ─ Q1 array (16 units) ─ e1 ─ 16 unit sinks, 0.7 pF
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
The pad and its stub, the feed line, termination, base network and coupling capacitor stay at the top level, with the series inductance of the Q1 loop as an estimated wire load taken from the drawn lengths.
doc/layout.rst describes the floorplan, the matching and the inductance estimate.

## Results

The figures below come from `.ci/run` on a clean clone of adf65f9, whose sign-off is `signoff run signoff/sigil_core.toml` (the drawn core alone) and `signoff run signoff/sigil_watch.toml` (the whole detector on the extracted core).
The corners are typical (tt, 1.2 V, 27 °C), slow_cold (ss MOS, hbt and cap wcs, res bcs, 1.08 V, −40 °C) and fast_hot (ff MOS, hbt and cap bcs, res wcs, 1.32 V, 125 °C).
The resistor skew is paired against the temperature, so rsil reaches about 34 Ω at slow_cold and 74.5 Ω at fast_hot.
Every figure is the extracted core's, except those of the model and model_lag rows, which come from the Verilog-A model and its command bench (the rectifier and its bias simulated from their schematic, the rest of the detector with the extracted core).
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the same rows from the same run with their sources.

| row | limit | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| conformance, −20 to +5 dBm | ≤ 2 dB | 0.092 | 0.912 | 0.700 | met |
| conformance_stretch, −15 to +5 dBm | ≤ 1 dB | 0.092 | 0.912 | 0.534 | met (stretch) |
| function_typical, rise of V(e1) − V(e2) at −20 dBm | ≥ 4.8 mV | 7.792 |  |  | met |
| function, smallest step of outp − outn | ≥ 2 mV | 7.475 | 7.138 | 6.525 | met |
| s11, 72 to 82 GHz | ≤ −8 dB | −15.20 | −12.59 | −12.41 | met |
| s11_stretch | ≤ −12 dB | −15.20 | −12.59 | −12.41 | met (stretch) |
| flatness at −10 dBm, 72 to 82 GHz | ≤ 2.5 dB | 0.803 | 0.301 | 1.888 | met |
| offset, 3σ of 30 samples at the emitters | ±4 mV | 2.89 |  |  | met |
| pm_dm | ≥ 50° | 86.3 | 86.4 | 86.2 | met |
| pm_cm | ≥ 50° | 77.0 | 76.6 | 77.7 | met |
| power at 1.2 V | ≤ 240 µW | 200.0 |  |  | met |
| startup | ≤ 20 µs | 1.06 | 1.02 | 0.97 | met |
| model, Verilog-A against the transistors at −10 dBm | ≤ 1 dB | 0.176 | 0.005 | 0.292 | met (model) |
| model_lag, fitted envelope lag | ≤ 50 ns | 22.4 | 20.2 | 25.9 | met (model) |
| iref_headroom, vdd − V(iref) | ≥ 0.3 V | 0.880 | 0.710 | 1.060 | met |
| pad_loss, pad to Q1's junction at 77 GHz | ≤ 2 dB | 0.43 | 1.47 | −0.03 | met |
| offset_nominal, without mismatch | ±1 mV | 0.0003 | 0.0008 | −0.0008 | met |
| offset_100, 3σ of 100 samples at the emitters | ±4 mV | 3.30 |  |  | met |
| pm_dm, core alone (sigil_core) | ≥ 50° | 86.2 | 86.3 | 86.2 | met |

iref_headroom, pad_loss, offset_nominal, offset_100 and model_lag are the project's own rows.
The last row is the locked row of signoff/sigil_core.toml, which also holds the core's DRC (no errors), LVS (a match) and extraction.
The runs end SIGNOFF PASS for the core and SIGNOFF PASS for the whole detector, with the four planted faults caught.
Every binding row has 20% of margin against its limit except power, at 17%, which the input pair's 20 µA buys for the loop gain.
The project's own offset_100 has 18%, because its 100 samples give a 3σ of 3.30 mV where the offset row's 30 give 2.89 mV.
The conformance stretch row is met with 0.088 dB to spare at slow_cold, where rsil's 34 Ω lowers the voltage at the junction; the 25 Ω feed line and the shunt stub at the pad hold it, at the cost of flatness, which rose from 0.990 to 1.888 dB at fast_hot ("Design failures", section "Stretch rows for S11 and conformance missed").
The law was refitted on the extracted core with this input network (`make law`, typical), with a worst fit error of 0.052 dB.
The model reads 0.176, 0.005 and 0.292 dB above the transistors at −10 dBm and 77 GHz, input-referred, at typical, slow_cold and fast_hot.

The offset is referred to the emitters through the gain measured in each sample, by a second operating point with 0.4 µA into e1.
The planted faults tests/faults/balance_on_e1.patch, tests/faults/startup_dead_bias.patch, tests/faults/b1_landing_size.patch and tests/faults/c1_decade_low.patch are caught by the offset_nominal, startup, pad_loss and model_lag rows in the same run.
The first two are circuit slips carried into the layout script, and the third is a layout slip.
The fourth is a circuit slip in the sizing targets, C1 a decade low, which `make size layout` carries into the drawn core; it moves the envelope lag that the model bench fits from 20.2 to 25.9 ns to 277.9 to 291.7 ns over the three corners (the fault runs of the same sign-off).

`make budget` (level bench at −10 dBm with typical models, at −40, 27 and 125 °C and at 72, 77 and 82 GHz, and the offset benches over seeds 1 to 30, on the schematic of a11c22f) gives the input-referred error budget:

| item | figure |
|---|---|
| offset at the emitters, 30 seeds | σ 1.02 mV, 3σ 3.06 mV, gain 0.9745 |
| rectifier alone, 30 seeds | σ 0.69 mV, 3σ 2.06 mV |
| offset at the emitters, input-referred at −20 dBm | 3σ +1.36 dB |
| responsivity at −10 dBm, −40 °C and 125 °C against 27 °C | +0.23 dB, −0.54 dB |
| reading at −10 dBm, 72 and 82 GHz against 77 GHz | −0.24 dB, +0.15 dB |

Note that the offset row's own ±4 mV, taken whole, moves the reading at −20 dBm by about 1.7 dB, so an untrimmed part can use most of the conformance limit at the bottom of the range.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF at the pad, 50 Ω, −20 to +5 dBm, 72 to 82 GHz |
| outp, outn | output | differential DC, outp − outn rises with power, 1 pF to vss on each |
| iref | input | 10 µA from the chip's reference, at most vdd − 0.3 V on the pin at every corner |
| vdd, vss | supply | 1.08 to 1.32 V |

The iref pin sits at 0.32 V at typical.
The testbenches feed it from a PMOS mirror on vdd with a 10 MΩ source resistance, so a bias that climbs towards the rail loses its current as a chip's reference would.

## Use

Two commands set up the work and run it:

    make sim          # one detector transient at typical: zero RF, then -10 dBm at 77 GHz
    make test         # the measurement package's tests

On a fresh clone the first `make sim` or `make test` builds the venv, then draws the core, extracts it and joins its fingers (build/extracted/core_merged.spice), which takes under a minute, before it simulates; a level run then takes 7 to 10 minutes.
Every simulation target draws the core again when layout/core.py, the design or design/sizes.spice is newer than that netlist.
`make sim CORNER=slow_cold TEMP=125 PIN=-20` picks another corner, temperature and level, and FREQ and VDD are set the same way.
CORNER is one of the locked corners, typical, slow_cold, fast_hot or slow_hot (fast stands for fast_hot), and every target runs its benches through `signoff sim` at the locked corners.
Each argument is checked before anything runs, and a run at other settings gets its own folder under build/sim.
A run is written to a folder ending in .partial, which replaces the last good run only when `signoff sim` ends with status 0; otherwise the tool stops with signoff's own message and the last good run stays.
A missing kit is named by the folder that PDK_ROOT gives.
`make sim` prints the settings simulated, the carrier that the network sees and the one driven, the reading against the applied level, the output at zero RF and at the level, and the drift over the last fifth of the dwell.
`make tables size` rebuilds the gm/ID tables and design/sizes.spice, `make layout` draws the core into build/gds/core.gds and writes its extracted netlists under build/extracted, `make law` refits the detector law into design/law.txt, `make s11 CORNER=fast_hot` runs the match, and `make budget` prints the input-referred error budget.
`make reference JOBS=8` runs the converged reference outside CI, the level bench at each locked corner at 12 points a carrier cycle at −20, −10 and +5 dBm at 77 GHz and at −10 dBm at 72 and 82 GHz, and at 24 and 48 points at −10 dBm and 77 GHz, and writes doc/reference.csv, which the datasheet compares with detect and flat; its 48-point runs take over half an hour each.
`make crossings` runs the short benches and the model bench outside CI at four corners of benches/crossings.toml that skew the passives against the transistors, and doc/crossings.rst gives their figures.
`make osdi` compiles the Verilog-A model model/sigil_watch.va with OpenVAF into build/model/sigil_watch.osdi, and `make model CORNER=slow_cold` runs the model bench at one corner and copies its power sweep (−25 to +10 dBm in 1 dB steps), frequency sweep (72 to 82 GHz in 1 GHz steps) and fitted parameters to build/model/slow_cold.
`make datasheet` writes doc/datasheet.rst and its plots under doc/plots from the last sign-off run in build/signoff and the core's GDS; SIGNOFF_DIR and GDS name another run, and `DATASHEET_OPTIONS=--no-model` leaves the model out of a run that has none.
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

## Simulation time

The transient benches integrate the 77 GHz carrier at 12 points a cycle on one thread.
detect dwells 20 ns at zero RF and 80 ns at each level, and flat 100 ns on the first carrier and 50 ns on each later one.
Against runs of the same circuit at typical with 160 ns a level (detect) and 320 ns plus 160 ns a carrier (flat), the shorter dwells read 0.03 to 0.05 dB low in detect and 0.006 to 0.015 dB low in flat (schematic, a11c22f).
Magic extracts every MOS finger as a device of its own, which made a timepoint of the whole circuit cost 3.8 ms against 2.0 to 2.2 ms on the schematic.
`make layout` therefore joins the fingers back into the schematic's devices and drops the shorted dummies (tools/merge_fingers.py), keeping every extracted capacitance, and the whole-detector sign-off simulates that netlist.
In the clean-clone run of adf65f9, detect took 12.5 to 16.5 min a corner (749 to 990 s of transient, 462 041 timepoints at 1.6 to 2.1 ms) and flat 5.4 to 6.0 min (325 to 362 s, 196 820 timepoints at 1.65 to 1.84 ms).
The model bench took 4.5 to 5.3 min a corner, the whole-detector rows 17 min (992 s) and its four fault runs 11 min (631 s), on 8 cores, and the whole `.ci/run` took 28 min (1683 s) with the layout, both sign-offs and the tests.
The clean-clone run of e4f84e5, the same design and benches, took 14.0 to 18.7 min for detect and 6.2 to 7.2 min for flat, so the time of a timepoint moved by 11 to 19% between the two runs.
Earlier clean-clone runs on the joined-finger netlist, before the input network's retune, gave up to 22.6 min for detect and 9.9 min for flat (3c4f3b0 and c8747dc) at 2.5 to 2.9 ms a timepoint (e48d18a).
How much of that change comes from the network and how much from the machine was not measured.
detect is over the plan's 10 min at every corner and flat over its 6 min at fast_hot, by 2 s in the last run, and signoff/pending lists them as out of reach ("Design failures", sections "Detect over its CPU budget" and "Flat over its CPU budget").

## Documents

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), and the model, its equations and its bench are described in [doc/model.rst](doc/model.rst).
The design review table, the notes on design failures, the notes on the core's layout and the corner crossings are kept under doc/.
