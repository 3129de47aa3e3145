# sigil-watch

sigil-watch is a 77 GHz RF power detector for the transmit monitor of an automotive radar chip on IHP SG13G2.
A 50 Ω rsil termination absorbs the RF, a Meyer rectifier of two npn13G2 arrays turns the voltage across it into a DC difference between two emitters, and a fully differential folded-cascode amplifier with CMFB buffers that difference into a differential output that rises with power.
It takes −20 to +5 dBm at 72 to 82 GHz, runs from one 1.08 to 1.32 V supply over −40 to 125 °C, and draws a 10 µA reference current from the chip.

```
 rfin ─ pad ─ feed line ─┬─ rsil 50 Ω ─ vss
                         ├─ stub (shunt L) ─ vss
                         └─ cap_cmim ─ wiring L ─ b1 ─ Q1 array (16 units) ─ e1 ─ 16 unit sinks, 0.7 pF
 vdd ─ divider ─ vbb ─┬─ rb1 ─ b1
                      └─ rb2 ─ b2 ─ Q2 array (48 units) ─ e2 ─ 48 unit sinks, 2.1 pF
 e1 ─ R1 ─ x1 ─┐                      ┌─ 500 Ω ─ outp   (R2 and Cf from outp back to x2)
 e2 ─ R1 ─ x2 ─┴─ folded cascode ota ─┴─ 500 Ω ─ outn   (R2 and Cf from outn back to x1)
 e2 ─ R1+R2 ─ outp, e2 ─ R1+R2 ─ outn   balance of the feedback current
 cmfb: rhigh sense bridged by cap_cmim ─ error amplifier ─ fold current share
 bias: iref ─ cascode mirrors ─ sink gate, ota tail, cascode and cmfb biases
```

## Results

The figures below come from the whole sign-off, `signoff run signoff/sigil_watch.toml`, as `.ci/run` runs it, on the schematic with estimated wire loads.
The corners are typical (tt, 1.2 V, 27 °C), slow_cold (ss and wcs, 1.08 V, −40 °C) and fast_hot (ff and bcs, 1.32 V, 125 °C).

| row | limit | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| conformance, −20 to +5 dBm | ≤ 2 dB | 0.020 | 0.349 | 0.856 | met |
| conformance_stretch, −15 to +5 dBm | ≤ 1 dB | 0.020 | 0.320 | 0.784 | met (stretch) |
| function_typical, rise of V(e1) − V(e2) at −20 dBm | ≥ 4.8 mV | 6.818 | | | met |
| function, smallest step of outp − outn | ≥ 2 mV | 6.115 | 6.607 | 5.083 | met |
| s11, 72 to 82 GHz | ≤ −8 dB | −19.51 | −15.31 | −15.39 | met |
| s11_stretch | ≤ −12 dB | −19.51 | −15.31 | −15.39 | met (stretch) |
| flatness at −10 dBm, 72 to 82 GHz | ≤ 2.5 dB | 0.347 | 0.086 | 0.626 | met |
| offset, 3σ of 30 samples at the emitters | ±4 mV | 3.78 | | | met |
| pm_dm | ≥ 50° | 83.9 | 84.7 | 83.6 | met |
| pm_cm | ≥ 50° | 77.0 | 72.1 | 87.3 | met |
| power at 1.2 V | ≤ 240 µW | 206.9 | | | met |
| startup | ≤ 20 µs | 0.30 | 0.38 | 0.11 | met |
| model, Verilog-A against the transistors | ≤ 1 dB | | | | not built, pending |
| iref_headroom, vdd − V(iref) | ≥ 0.3 V | 0.880 | 0.710 | 1.061 | met |
| pad_loss, pad to Q1's junction at 77 GHz | ≤ 2 dB | 0.88 | 1.49 | 0.46 | met |
| offset_nominal, without mismatch | ±1 mV | −0.004 | −0.003 | −0.005 | met |

The last three rows are the project's own.
Every MOS carries the junction areas and perimeters that the kit's sg13_lv wrappers compute from its width and finger count, because the netlists pass no as, ad, ps or pd.
The run ends SIGNOFF OPEN, because the model row and the drawn core are not built yet.
signoff/pending lists them, with every other item still open.

`make budget` (level bench at −10 dBm with typical models, at −40, 27 and 125 °C and at 72, 77 and 82 GHz, and the offset benches over seeds 1 to 30) gives the first input-referred error budget:

| item | figure |
|---|---|
| offset at the emitters, 30 seeds | σ 1.25 mV, 3σ 3.74 mV |
| rectifier alone, 30 seeds | σ 0.69 mV, 3σ 2.06 mV |
| offset at the emitters, input-referred at −20 dBm | 3σ +2.06 dB |
| responsivity at −10 dBm, −40 °C and 125 °C against 27 °C | +0.18 dB, −0.49 dB |
| reading at −10 dBm, 72 and 82 GHz against 77 GHz | −0.13 dB, +0.13 dB |

Note that the offset row's own ±4 mV, taken whole, moves the reading at −20 dBm by about 2 dB, so an untrimmed part can use the whole conformance limit at the bottom of the range.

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

`make sim CORNER=slow TEMP=125 PIN=-20` picks another corner, temperature and level.
`make tables size` rebuilds the gm/ID tables and design/sizes.spice, `make law` refits the detector law into design/law.txt, `make s11 CORNER=fast` runs the match, and `make budget` prints the first input-referred error budget.
`.ci/run` is the whole check.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| Python 3.11 | the measurement package in a venv (NumPy, SciPy, scikit-rf, pytest, Matplotlib) |
| signoff | the project's sign-off |

`signoff run signoff/sigil_watch.toml` is the sign-off.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, which CI prints.

## Simulation time

The transient benches integrate the 77 GHz carrier at 12 points a cycle.
Each timepoint of the whole circuit costs 2.2 to 2.5 ms on one thread.
detect (1 µs: 40 ns at zero RF, then six levels of 160 ns) takes 34 min at typical and 37 min at slow_cold and fast_hot.
flat (640 ns) takes 24 to 26 min.
A whole `.ci/run` on a clean clone took 38 min (2273 s) on 8 cores, 37 min of it in the sign-off.
These times come from that run, detect and flat at all three corners.

## Documents

The design review table and the notes on design failures are kept under doc/.
