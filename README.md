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

RESULTS_TABLE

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

SIMULATION_TIME

## Documents

The design review table and the notes on design failures are kept under doc/.
