Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.
The figures of the first four entries come from operating-point and loop runs of the gain-stage blocks made while they were designed; those runs were not kept, and their corner was not recorded.
The later entries name their runs.

Bias mirror ratios off by 8%
----------------------------

The sink, tail and top-source copies came out up to 8% away from their intended ratios to the 10 µA reference.
The copies had been sized as single devices of different widths, so their edge effects did not scale with width.
Every mirror is now built from fingers of one fixed width, and a ratio is set by the number of fingers.

Output common mode stuck at 0.70 V
----------------------------------

The CMFB could not pull the output common mode down to its 0.6 V reference at typical.
The PMOS diode of the bias was fed by an uncascoded NMOS copy, whose drain-induced barrier lowering raised the top-source current above the fold sinks' share.
The feed is now cascoded at vcn.
Its current comes from a copy of the vcp diode rather than from vbp, because vbp itself needs vcn to start, and the first version locked up at zero current.

Rectifier sink gate current 27% high
------------------------------------

The current into the sink diodes was 27% above its 2.5 µA target, so every emitter sink ran high.
The PMOS source that feeds the diodes was not cascoded and sat at a different drain voltage from its reference.
A PMOS cascode on vcp now holds its drain near that of the reference.

Longer CMFB control sinks cost phase margin
-------------------------------------------

Control sinks lengthened for matching moved the second pole of the common-mode loop down and reduced pm_cm.
The change was reverted.
The control sinks stay at 6 µm, and the large fold sinks carry the offset budget on a fixed bias gate.

No point to inject a loop-gain probe
------------------------------------

The loop bench needs to break both loops at the outputs without opening the DC path, and the outputs had no series element.
A 500 Ω rppd now isolates each amplifier output from its pin.
It also places a zero near 250 MHz with the 1 pF load, which adds phase margin.

Parameter name clash in the bench
---------------------------------

A bench parameter named sgn collided with ngspice's built-in function of that name and silently evaluated as the function.
The parameter was renamed.

Device tables too short for the long mirrors
--------------------------------------------

`make size` refused the 10 µm reference and fold-sink lengths, because the gm/ID tables were swept only up to 8 µm.
The sweep now reaches 12 µm.

Rectified level wrong with the default tolerances
-------------------------------------------------

The rise of V(e1) − V(e2) at −20 dBm moved between 5.9 and 14 mV with the time step, in no order, at the default reltol of 1e-3.
Gear integration also damped the carrier at the junction and read 10% low at 16 points a cycle.
With reltol at 1e-4 and 64 points a cycle, trapezoidal and gear runs agree on 7.09 mV, which is near the 7.2 mV that the loss and the law predict.
The RF benches now set trapezoidal integration, reltol 2e-4 and trtol 50 with a step of a twelfth of a carrier cycle.
Against the 64-point run this reads 7.11 mV at −20 dBm and 1.2% high at +5 dBm (about 0.1 dB), at a third of the cost.
These figures come from 15 ns runs of the whole circuit at typical from RF turn-on, averaging the emitters over the last 5 ns; they were design runs and are not kept as benches.

Gain stage too slow for the detect run
--------------------------------------

The output settled with a time constant of 55 ns after each step, and needed 260 ns to come within 1%.
Cf had been set to Cin·R1/R2 (0.55 pF), which flattens the feedback factor but puts the closed-loop pole at R2·Cf.
At the measured 2 ms a timepoint, seven levels would have taken about an hour a corner.
Cf is now 0.3 pF, the output comes within 1% in 130 ns at typical, and the differential loop keeps 84° of phase margin (signoff run).
Smaller values settle hardly faster, because the response then overshoots.
The settling times come from a 1 µA current step into e1 at typical, a design run that is not kept as a bench.

Two-node voltages in measures
-----------------------------

`.meas` on v(outp,outn) or on v(xdut.xcore.e1,xdut.xcore.e2) stopped the run with "no such vector".
The benches now form each difference with a behavioural source (output, emitters) and measure that node.

Loop gain of the gain stage under 30 dB
---------------------------------------

The differential loop gain was 21.6 to 23.2 dB over the three corners, and the gain from the emitters to the outputs was 0.89 to 0.91 where R2/R1 is 1 (`signoff sim signoff/sigil_watch.toml loops offset`, typical, slow_cold and fast_hot, before the change).
Each ota output drove R2 and R1 in series, a balance branch and a 500 kΩ sense resistor, about 70 kΩ in all, so the ota's gain was its gm times that load.
Weak-inversion gm falls as 1/T, so the gain fell by 3% from slow_cold to fast_hot, about 0.3 dB input-referred.
The feedback network is now three times higher in impedance (R1 and R2 of 300 kΩ, so each balance branch is 600 kΩ), the sense resistors are 1.5 MΩ, and the input pair runs at 20 µA with twice the area.
The pair's extra 5 µA comes from the folded branches, which now carry 7.5 µA each, so the supply current fell by 5 µA.

Slow and ringing settling with Cf alone
---------------------------------------

With the higher-impedance network and Cf of 0.1 to 0.2 pF across R2, a 2 µA step into e1 overshot by 6 to 15% and took 250 to 300 ns to come within 1% of its final value, against 129 ns before.
These figures come from a current-step deck run at the three corners while the stage was designed; the deck was not kept.
The closed-loop pole sat at R2·Cf, and the feedback factor at high frequency was Cf/(Cf + Cin), under 0.15 with the larger input pair, so the loop crossed near 5 MHz with little margin.
A cap_cmim C1 of 1 pF now bridges each R1, equal to Cf across the equal R2.
The gain from the emitters is then R2/R1 at every frequency, the feedback factor stays near 0.4, and the loop crosses at 8.6 to 12.6 MHz with 87° of margin (signoff sim loops, three corners).
The same step now comes within 1% in 70 to 90 ns.

Offset row missed once referred through the real gain
-----------------------------------------------------

The offset bench divided the output offset by R2/R1, but the gain from the emitters to the outputs was 0.90, so the row read 4.20 mV against ±4 mV over 30 samples (`signoff sim signoff/sigil_watch.toml offset`, typical, with the first gain stage).
The bench now measures the gain in place in every sample, from a second operating point with 0.4 µA into e1, and divides by it.
The larger input pair and its higher gm bring σ from 1.27 to 1.00 mV over 100 samples (same command, before and after the resize).

S11 lost with the coupling capacitor's inductance
-------------------------------------------------

With the 20 pH of plate and feed inductance that the kit's RF MIM formulas give for the 0.6 pF coupling capacitor, S11 was −8.1, −6.5 and −10.6 dB at typical, slow_cold and fast_hot (`signoff sim signoff/sigil_watch.toml s11`, three corners, old feed line).
The Q1 branch had moved towards its series resonance with the plate and wiring inductance, near 95 GHz, which nearly doubled its capacitance as seen at the termination.
Retuning only the line and stub reached −9.7 dB at best, and only with a 25 to 35 Ω line.
The coupling capacitor is now 0.3 pF (17 pH, resonance near 103 GHz), the feed line 44 Ω and 210 µm, and the stub 49 pH.
The lower line impedance also holds the junction voltage steadier against rsil's 34 to 74.5 Ω spread.

Level bench not reachable from signoff sim
------------------------------------------

`signoff sim ... level --at pin=-20` was refused with "the deck of bench level never uses {pin}".
The sign-off's check for a parameter's use stopped reading the expression at the blank in `pwr(10, pin/10)`.
The expression is now written without the blank.

Law fit off at the bottom of the range
--------------------------------------

Refitted on the new circuit, the law missed the level at −20 dBm by −0.29 dB, with an rms residual of 0.37 mV (`make law`, typical).
The fit minimised the error in volts, so the readings of a few millivolts at the bottom of the range weighed almost nothing against the hundreds at the top.
The fit now minimises the error relative to each reading, which weighs every level alike in input-referred dB, and its worst error over the same runs is 0.048 dB.

Input match lost on the extracted core
--------------------------------------

With the drawn core in place, S11 was −5.3, −5.1 and −5.6 dB and the loss from the pad to Q1's junction 1.8, 3.2 and 0.5 dB at typical, slow_cold and fast_hot (`signoff sim signoff/sigil_watch.toml s11`, three corners, b1 brought in on a 3 µm Metal5 run from the core's edge).
The drawn Q1 array puts about 40 fF of wiring capacitance on b1, 22 fF of it to e1 across the junction, against the 4 fF of the estimate.
The run from the edge to the Q1 block was 37 µm long, which adds about 26 pH, and the Q1 branch then sat at its series resonance at 77 GHz.
No retuning of the stub and the coupling capacitor with that run in place reached −8 dB at typical.
b1 now lands under the coupling capacitor, over the Q1 block, so the base wiring inside the core is about 2 pH.
The input network was retuned on the extracted core: coupling capacitor 0.37 pF, feed line 30 Ω and 250 µm, stub 21 pH.
S11 is then −12.2, −10.5 and −11.8 dB, and the loss 0.26, 1.43 and −0.47 dB (same command).

Extracted core too slow to simulate
-----------------------------------

Magic extracts every MOS finger as its own device and keeps the shorted dummies, so the core's netlist held 286 MOS and 100 HBTs against the schematic's 104 and 64.
The first 10 ns of detect at typical took 3.8 ms a timepoint, against 2.0 to 2.2 ms in the schematic's whole detect runs, and flat took 1565 s at typical against 379 to 587 s before (ngspice alone on the deck that `signoff sim signoff/sigil_watch.toml detect` wrote, cut to 10 ns, and `signoff sim ... flat`).
Dropping only the dummies took the same 10 ns run from 4.2 to 3.0 ms a timepoint, both with six other runs on the machine.
tools/merge_fingers.py, run by `make layout`, now joins the fingers of each MOS back into the schematic's device, keeps the separately instanced unit sinks and HBTs as they are, drops the shorted dummies and keeps every capacitance, and the whole-detector sign-off simulates that netlist.
The same 10 ns run takes 2.0 ms a timepoint with it.

Channel drop blocked by a higher pin
------------------------------------

The first core assembly stopped with "no clear metal4 lane under the pin" at the rectifier's e2 pin, because the Metal4 drop from the e1 pin above it had taken the same lane.
Pins now drop in order from the lowest up, and a drop whose lane is taken steps along its pin's row on Metal4 until it finds a clear one.

Circuit faults that missed the drawn core
-----------------------------------------

The two circuit faults patched design/core.sp and design/bias.sp only, while the whole-detector sign-off now simulates the drawn core, so the patched circuit was never the one simulated and only LVS would have seen the change.
Each of them now carries the same slip into layout/core.py, as a slip made in the design before the core was drawn would be, and the fault's build runs `make layout`.
The offset_nominal row then reads 4.0 mV at slow_cold with the balance fault, and the startup row finds no settling with the bias fault (`signoff sim` on a patched copy, three corners).

Model fitted against the drive amplitude
----------------------------------------

The first model read 0.81 dB below the transistors at −10 dBm and 77 GHz, within the model row but with little margin (`signoff sim signoff/sigil_watch.toml model`, typical, with the rectifier fitted against the drive).
The rectifier run drives Q1's base from Q2's, and its fit took the drive as the junction amplitude.
At 77 GHz the junction's capacitive current leaves 8 to 9% of the drive across filter_1, so the junction saw 0.914 to 0.923 of the drive from 20 to 400 mV, while the network's AC run gives the amplitude across the junction itself.
The rectifier run now measures the junction's amplitude at the carrier over the last 20 cycles of each level, and the fit uses it.
The same command then gives 0.081 dB.
