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

Detect over its CPU budget
--------------------------

detect took 1144, 1343 and 1300 s of transient at typical, slow_cold and fast_hot against the plan's 10 min a corner (rusage in the clean-clone sign-off of e48d18a, extracted core).
Every run took 462 041 timepoints and rejected none, which is 500 ns at the step cap of a twelfth of a carrier cycle plus the breakpoints, so the step never fell under its cap and trtol did not bind.
A timepoint needed 2.9 to 3.4 Newton iterations and cost 2.5 to 2.9 ms, 76 to 83% of it in loading the devices.
At slow_cold, 600 s buys about 206 000 such timepoints, which is 5.4 points a carrier cycle over the whole run, or 223 ns of dwell in all at 12 points.

Three cuts were tried at slow_cold against that sign-off, allowing no reading (out1 to out6 through the law) to move by more than 0.02 dB.
Each was a copy of the bench run with `signoff sim ... --corner slow_cold --samples 0 -j 1` through a configuration that includes signoff/sigil_watch.toml and names the copy as a bench of its own, with other runs sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - change
     - transient
     - −20 dBm
     - −15 dBm
     - −10 dBm
     - −5 dBm
     - 0 dBm
     - +5 dBm
     - iterations a timepoint
   * - none (sign-off of e48d18a)
     - 1343 s
     - −0.351
     - −0.507
     - −0.722
     - −0.910
     - −1.009
     - −1.011
     - 3.43
   * - 8 points a carrier cycle
     - 931 s
     - −0.171
     - −0.168
     - −0.157
     - −0.130
     - −0.066
     - +0.043
     - 3.63
   * - reltol 1e-3
     - 1295 s
     - +0.205
     - +1.166
     - −0.134
     - −0.053
     - +0.545
     - −0.032
     - 3.37
   * - 80 ns on −20 dBm, 60 ns on each later level
     - 992 s
     - 0.000
     - −0.051
     - −0.052
     - −0.052
     - −0.054
     - −0.073
     - 3.39

The first row gives the input-referred error of each reading in dB, and the others the move of each reading from it.
At 8 points a cycle every reading moved by 0.04 to 0.17 dB, and the run still took 15.5 min.
The moves agree with the frequency warping of trapezoidal integration, under which the reactances of the input network see the carrier 2.3% high at 12 points a cycle and 5.5% high at 8, and flat at 8 points moved its three readings in the same way.
reltol at its default of 1e-3 saved only 2% of the iterations, and the readings moved by up to 1.17 dB in no order with the level, as in the entry on the rectified level above.
The shorter dwells moved every later level by 0.05 to 0.07 dB, because the levels still drift at the end of their 80 ns (0.025 to 0.75 mV between the halves of the last fifth at slow_cold, and 0.09 to 3.06 mV, 0.6 to 1.3% of the reading, at fast_hot).
No cut held the readings at slow_cold, so none was run at the other corners.

The readings need about 12 points a cycle and the whole 500 ns, that is 462 000 timepoints, to hold within 0.02 dB.
At 2.5 to 2.9 ms a timepoint that is 19 to 22 min a corner, and the plan's 10 min would need a timepoint of 1.3 ms, under half of today's, so the budget cannot be met by the bench's step, tolerances or dwells.
With the pad stub and the 25 Ω feed line, detect took 842, 995 and 1122 s of transient at typical, slow_cold and fast_hot, 1.8 to 2.4 ms a timepoint (clean-clone sign-off of e4f84e5), and 749, 865 and 990 s, 1.6 to 2.1 ms a timepoint, in the next one (adf65f9), which is still over 10 min at every corner.
The bench is unchanged, and signoff/pending keeps the budget open.

After the prewarp, each cut was judged again at all four corners against the 48-point reference runs of `make reference`, with the largest distance of the uncut benches from them, 0.512 dB, as the bar (`signoff sim signoff/sigil_watch.toml detect --corner typical,slow_cold,fast_hot,slow_hot --samples 0 --at points=12,8`, on the extracted core of 7ce3881).
At 8 points a cycle detect stayed within it at every corner (0.512 dB at worst, slow_cold at +5 dBm), so detect now steps at 8 points, with 292 041 timepoints in place of 451 441.
With KLU and the 8-point step, detect took 697, 819, 711 and 655 s of transient at typical, slow_cold, fast_hot and slow_hot, 2.24 to 2.80 ms a timepoint (clean-clone sign-off of ca46479, no other work on the machine), still over 10 min at every corner; the plan's 10 min would need 2.05 ms a timepoint at every corner.
The levels still drift at the end of their 80 ns: 2.82 mV at fast_hot and 3.30 mV at slow_hot at +5 dBm over the last fifth, 0.050 and 0.067 dB input-referred, and 0.085 dB at slow_hot at −20 dBm (same run), where the reference's 12-point level run, 250 ns on the level, reads 0.125 dB higher than detect at 8 points; the two differ in step and dwell, and which of them makes the difference was not run.
No cut of the dwell was tried again, because of that drift, and the reference is not converged (section "Benches far from the 48-point reference"), so a finer judgement of a cut is not yet possible.

Flat over its CPU budget
------------------------

flat took 472, 558 and 562 s of transient at typical, slow_cold and fast_hot against the plan's 6 min a corner (rusage in the clean-clone sign-off of e48d18a).
It takes 196 820 timepoints, all at the step cap of a twelfth of the 82 GHz cycle, at 2.4 to 2.9 ms each.
At slow_cold, 360 s buys about 127 000 timepoints, which is 7.7 points of an 82 GHz cycle over the 200 ns, or 129 ns in all at 12 points.

The same three cuts were tried at slow_cold, as for detect, with the third taking the dwells down to 70 ns on the first carrier and 30 ns on each later one.
The third was `signoff sim signoff/sigil_watch.toml flat --corner slow_cold --samples 0 -j 1 --at first=70n --at dwell=30n`, and the first two ran as copies of the bench as for detect.
The unchanged bench, run in the same way alongside them, read exactly the figures of the sign-off and took 505 s of transient.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - change
     - transient
     - 72 GHz
     - 77 GHz
     - 82 GHz
     - spread_db
     - iterations a timepoint
   * - none (sign-off of e48d18a)
     - 558 s
     - −10.751
     - −10.677
     - −11.144
     - 0.467
     - 3.26
   * - 8 points of the 82 GHz cycle
     - 342 s
     - +0.100
     - −0.102
     - −0.257
     - 0.751
     - 3.33
   * - reltol 1e-3
     - 500 s
     - +0.036
     - +0.040
     - +0.159
     - 0.348
     - 3.22
   * - 70 ns on the first carrier, 30 ns on each later one
     - 324 s
     - −0.052
     - −0.037
     - +0.063
     - 0.367
     - 3.26

The first row gives the reading of each carrier in dBm at −10 dBm applied, and the others the move of each reading from it.
The first and the third cut brought flat within 6 min on the machine where the unchanged bench took 505 s, but moved a reading by 0.26 and 0.063 dB.
The 8-point run raised the frequency that the input network sees by 2.3 to 3.1% over the 12-point one, so the reading at 72 GHz rose and those at 77 and 82 GHz fell, and the spread grew by 0.28 dB.
reltol at its default of 1e-3, run alone on another machine of the same kind, took 500 s, saved 1% of the iterations, and moved the reading at 82 GHz by 0.16 dB.
The shorter dwells read each carrier earlier in its settling, which in the sign-off still rose at 72 and 77 GHz and fell at 82 GHz (drifts of +0.060, +0.030 and −0.063 mV), so the readings moved both ways.
No cut held the readings at slow_cold within 0.02 dB, so none was run at the other corners, and the bench is unchanged.
The readings need the 196 820 timepoints of 12 points a cycle over 200 ns, and the plan's 6 min would need a timepoint of 1.8 ms where slow_cold takes 2.5 to 2.9 ms, so the budget cannot be met by the bench's step, tolerances or dwells either.
With the pad stub and the 25 Ω feed line, flat took 371, 412 and 432 s of transient at typical, slow_cold and fast_hot, 1.9 to 2.2 ms a timepoint against the 1.83 ms that 6 min allows (clean-clone sign-off of e4f84e5).
The next clean-clone sign-off (adf65f9), with the same netlist and bench, took 325, 354 and 362 s at 1.65 to 1.84 ms, so flat met 6 min at typical and slow_cold and missed it by 2 s at fast_hot.
A timepoint's cost moved by 11 to 19% between the two runs, so flat meets or misses its budget by run, and a margin of that size would need a cut that none of the three above gives without moving a reading.
Joining the 64 unit HBTs and their unit sinks into two devices with a multiplier would cut the device load, but was not tried, because the offset rows draw each unit's mismatch on its own instance.
The bench was left unchanged then.

After the prewarp, flat at 8 points a cycle of its fastest carrier stayed within 0.433 dB of the 48-point reference at every corner, inside the 0.512 dB bar, and steps there now, with 124 405 timepoints in place of 196 820; the dwell cut (70 ns, then 30 ns a carrier) reached 0.703 dB at fast_hot and was not taken (`signoff sim signoff/sigil_watch.toml flat --corner typical,slow_cold,fast_hot,slow_hot --samples 0 --at points=12,8` and `--at first=70n --at dwell=30n`, extracted core of 7ce3881).
flat then took 271, 328, 263 and 277 s of transient at typical, slow_cold, fast_hot and slow_hot, 2.11 to 2.64 ms a timepoint, within 6 min at every corner (clean-clone sign-off of ca46479, no other work on the machine), and the row left signoff/pending; the next clean-clone sign-off (3d8e79a) took 298 to 351 s, 9 s inside the budget at slow_cold.
With other simulations sharing the machine, the clean-clone run of bf9fa2c took 440 to 481 s, so flat still misses its budget on a loaded machine.

Stretch rows for S11 and conformance missed
-------------------------------------------

With a 30 Ω, 250 µm feed line and a 21 pH stub at the termination node, S11 read −10.50 dB at slow_cold and −11.76 dB at fast_hot against the −12 dB stretch row, and conformance from −15 to +5 dBm read 1.011 dB at slow_cold against its 1 dB (.ci/run on a clean clone of 759f38a, extracted core).
rsil's 34 Ω at slow_cold lowers the voltage at Q1's junction, and the slow HBT's input changes the load that the line must match: the same network read −12.93 dB at fast_cold_crossed, which differs from slow_cold only in the MOS and HBT skew.
A lossless network that delivers the power available to rsil still gives it 1.7 dB less voltage at 34 Ω than at 50 Ω (V² = P·R), so the conformance stretch row rests on how much of that the line takes back, and a line that holds the junction voltage moves the termination's match.

The s11 bench prints the loss from the available voltage to the junction at 77 GHz, and its rise from typical to slow_cold stands in for the conformance error at slow_cold, which was 1.169 dB of rise for 1.011 dB of error.
Three searches were run with the s11 bench at typical, slow_cold and fast_hot (`signoff sim signoff/sigil_watch.toml s11 --corner typical,slow_cold,fast_hot --samples 0 --at line_z=... --at line_length=... --at stub_l=...`, a grid a run, on the extracted core of e537005, with the pad stub added to a copy of design/pad_feed.sp for the second and third).

.. list-table::
   :header-rows: 1
   :widths: 52 10 24 14

   * - search
     - points
     - best worst-corner S11
     - its loss rise to slow_cold
   * - line 20 to 50 Ω, 150 to 350 µm, stub 12 to 36 pH, then 22 to 32 Ω, 220 to 290 µm, 14 to 23 pH, then 25 to 28 Ω, 255 to 265 µm, 16.5 to 19 pH
     - 984
     - −11.77 dB (27 Ω, 255 µm, 17.5 pH)
     - 1.009 dB
   * - a shunt stub at the pad of 300 to 1500 pH, with 26 and 30 Ω lines of 240 to 300 µm and the stub at 15 to 23 pH
     - 240
     - −12.15 dB (26 Ω, 300 µm, 400 pH, 19 pH)
     - 1.147 dB
   * - the pad stub at 350 to 600 pH, with lines of 25 to 27 Ω and 280 to 320 µm and the stub at 17 to 20 pH
     - 300
     - −12.59 dB (25 Ω, 310 µm, 350 pH, 18 pH)
     - 1.090 dB

The line and stub alone reach −11.77 dB at best, so the S11 stretch row is out of their reach at the locked corners; a 26 Ω, 260 µm line with a 17 pH stub gave −11.54 dB with a rise of 0.960 dB, which would have met the conformance stretch row alone.
The pad stub turns the line's low impedance back towards 50 Ω at the pad, so a 25 Ω line, which holds the junction voltage, matches as well.
Of the third search, 25 Ω and 290 µm with 450 pH at the pad and 17 pH at the termination node give −12.60, −15.20 and −12.41 dB at slow_cold, typical and fast_hot with 1.033 dB of rise, and design/pad_feed.sp now holds them.
The law was refitted for it (`make law`, typical, worst fit error 0.052 dB).
detect then read conformance of 0.092, 0.912 and 0.700 dB at typical, slow_cold and fast_hot, and 0.092, 0.912 and 0.534 dB from −15 to +5 dBm, and flat a spread of 0.803, 0.301 and 1.888 dB (`signoff sim signoff/sigil_watch.toml detect` and `flat`, each corner, on the extracted core of d04e395).
Both stretch rows are met, and the flatness row gives up margin for them: 1.888 dB at fast_hot against 0.990 dB before, against its 2.5 dB.

Layout fault missed after the input network's retune
----------------------------------------------------

After the retune for the stretch rows, the planted layout fault tests/faults/b1_landing_size.patch no longer failed the s11 row that it was aimed at: S11 read −10.46, −8.30 and −9.34 dB at typical, slow_cold and fast_hot with the fault, within −8 dB (fault run of the clean-clone sign-off of 360176b).
The pad stub and the 25 Ω line hold the match against the 25 fF that the oversized landing adds on b1, while the same capacitance still takes voltage from Q1's junction: the loss from the pad to the junction read 2.12 dB at slow_cold in the same run.
The fault is now aimed at the pad_loss row, which holds that loss under 2 dB at every corner; no row or limit was changed.

Carrier seen 2.35% above its stated frequency
---------------------------------------------

Every transient RF bench stepped at a twelfth of the carrier's cycle, and the trapezoidal rule at a fixed step h makes a linear network respond at tan(πfh)/(πh) in place of f: 1.0235 times the carrier at 12 points a cycle.
Flatness was therefore taken near 73.7, 78.8 and 83.9 GHz, and the model row's 0.176, 0.005 and 0.292 dB was mostly this shift, because the model's network comes from an AC run (review of the signed-off detector, finding U1: the level bench at fast_hot read −10.41 dBm for −10 dBm at 12 points a cycle and −10.62 dBm at 24).
The fix is free in CPU: benches/harness.sp gives the step of N points a cycle, cycle_step(f, N) = tan(π/N)/(πf), and drives the carrier at prewarp(f, h) = atan(πfh)/(πh), which the network sees at f; flat, whose one step serves three carriers, prewarps each by its own points a cycle.
Each RF bench prints the carrier that the network sees (freq_hz) beside the one driven (drive_hz); at 12 points the 77 GHz carrier is driven at 75.233 GHz.
The law was refitted on the prewarped level bench, and what the step still leaves is measured against the reference runs of `make reference`, which are not converged yet (the datasheet, section "Simulation uncertainty").

Level runs at the slow hot corner past their time-out
-----------------------------------------------------

With ngspice's default sparse solver, no level run at slow_hot (ss MOS, hbt and cap wcs, res bcs, 1.08 V, 125 °C) finished within signoff sim's 30 minutes: a timepoint cost 8.0 ms there against 1.8 ms at typical, and the difference was all in factoring the matrix.
KLU factors the same matrix several times faster, so every transient bench now sets `.option klu` (ngspice's KLU breaks only .noise, which no bench runs).
A 20 ns cut of the level bench (zero_dwell 5 ns, dwell 15 ns, −10 dBm) took 80.6 s, 4.36 ms a timepoint of which 21.8 s were factoring, with the default solver and the unwarped carrier, and 42.2 s, 2.34 ms a timepoint with 3.3 s of factoring, with KLU and the prewarped carrier, at slow_hot; at typical it took 46.9 and 45.2 s (`signoff sim` of a probe configuration outside the repository that held the earlier deck as a second bench, `--corner typical,slow_hot --samples 0 --at zero_dwell=5n --at dwell=15n`, on the extracted core of 7a7464b).
The two decks differ in their carriers too, so their readings were not compared there; the 20 ns level runs at −20 dBm at typical, slow_hot and fast_hot that chose KLU were recorded with the same figures to four or five digits on both solvers, and that comparison was not repeated with the prewarped deck.

make sim stopped on a fresh clone
---------------------------------

On a fresh clone, `make sim`, the README's first command, stopped with signoff sim's "there is no file build/extracted/core_merged.spice" and then blamed a missing run.sp: only `make test` drew the core first (review of the signed-off detector, finding U5).
tools/runs.py went on after a failed signoff sim, and read run folders that the failed run had emptied, so a failed rerun also lost the last good one; `PIN=-1e1` reached argparse as a word of its own and was taken for an option, and a wrong PDK_ROOT was never named.
The joined netlist is now a file target of the Makefile, built from layout/core.py, tools/merge_fingers.py, the design and the sizes, and every simulation target depends on it; a run is written to a folder ending in .partial that replaces the last good one only when signoff sim ends with status 0, and otherwise the tool stops with signoff's own message; arguments reach the tools as --pin='...'; the tools and the layout script name PDK_ROOT when the kit is not under it.
tests/test_make.py checks on a copy of the tree without build/ that make's dry run draws the core before `make sim` simulates, and tests/test_tools.py the kept run, the message and the kit's name.

Reference runs at 48 points past their time-out
-----------------------------------------------

The first runs of the level bench at 48 points a cycle (`signoff sim signoff/sigil_watch.toml level --corner typical,slow_cold,fast_hot,slow_hot --samples 0 -j 4 --at points=48 --at pin=-10 --at freq=7.7e+10`, four at once beside four runs of `make law`) were stopped by signoff sim after 30 minutes at every corner: 48 points a cycle over the bench's 290 ns are 1.07 million timepoints, over 1.7 ms each on the loaded machine.
The level bench now allows 90 minutes, which only the make targets use; the sign-off does not run it.

Benches far from the 48-point reference
---------------------------------------

The prewarp puts each carrier where the network sees it, but at −10 dBm and 77 GHz the level bench read 51.37, 51.38 and 52.61 mV at typical at 12, 24 and 48 points a cycle (`signoff sim signoff/sigil_watch.toml level --corner typical,slow_cold,fast_hot,slow_hot --samples 0 --at points=24` and `--at points=48`, `--at pin=-10 --at freq=7.7e+10`, on the extracted core of 7ce3881; the 12-point run is `make law`'s): 12 and 24 points agree within 0.01 dB and 48 points read 0.14 dB higher.
At the other corners the 24-point runs read −0.38 (slow_cold), −0.39 (fast_hot) and −1.55 dB (slow_hot) against the law and the 48-point runs −0.17, −0.18 and −1.32 dB.
The step error therefore does not shrink as the square of the step between 12 and 24 points; the rectified level rests on the carrier's harmonics at Q1's junction, and the trapezoidal rule warps each harmonic by its own points a cycle (the second sees 2.155 times the carrier at 12 points and 2.035 at 24, the third 3.73 and 3.15), so a harmonic can cross a resonance of the input network between two step sizes.
detect and flat, at 12 points and at 8, read 0.03 to 0.47 dB below the 48-point runs at −10 dBm, far from the aim of 0.05 dB.
Running CI's benches at 48 points would take four times their timepoints, and detect alone would take about 50 minutes a corner, so the benches stay at a few points a cycle and the datasheet states the difference as the simulation's uncertainty; signoff/pending lists the aim as unmet.

A run at 96 points a cycle at typical, −10 dBm and 77 GHz (`make reference`'s last run, `signoff sim signoff/sigil_watch.toml level --corner typical --samples 0 --at points=96 --at pin=-10 --at freq=7.7e+10`, on the extracted core of bf9fa2c, whose circuit and level bench are those of 7ce3881) read 57.91 mV, 0.574 dB above the 48-point run, and still drifted −0.509% of its output over the last fifth of its dwell; it took 3729 s over 2.14 million timepoints.
The reading therefore rises with the points a cycle past 24 instead of settling, and the 48-point runs are not converged either: the bound that the datasheet states is the benches' distance from the 48-point runs, not the step error, which these runs leave open.
The +5 dBm reference at typical, at 12 points a cycle, also drifts −0.139% of its output over the last fifth of a 500 ns dwell, above the reference's 0.1% bar.
Where the step error comes from, and whether a step finer than 96 points a cycle settles it, was not run; signoff/pending keeps the aim open.

Conformance missed at the slow hot corner
-----------------------------------------

At slow_hot (ss MOS, hbt and cap wcs, res bcs, 1.08 V, 125 °C), the corner that the lock gained, detect read −2.075 dB at −20 dBm and −1.17 dB at +5 dBm against the law, so conformance read 2.075 dB against its 2 dB and the stretch row from −15 dBm 1.975 dB against its 1 dB (.ci/run on a clean clone of bf9fa2c, extracted core, 8 points a cycle; the same bench at 12 points read −2.147 dB at −20 dBm on the extracted core of 7ce3881).
Every other row is met there.
At small signals the rectifier follows V0 = VRF²/(4·VT), so from 27 to 125 °C the reading at −20 dBm falls by about 1.2 dB input-referred from VT alone, while at +5 dBm, on the law's nearly linear part, the heat moves it less.
fast_hot pairs the heat with rsil's high sheet, which raises the voltage at Q1's junction and hides the loss; slow_hot pairs it with the low sheet, so nothing makes up for it.
No fix is in yet: the law stays fitted at typical, no row is eased, and conformance at slow_hot stands in signoff/pending with its figure until the detector's responsivity is held over temperature.

Q1 loop fed through one via stack
---------------------------------

The first drawn return (2bcb4be) fed the b1 landing to Q1's bases through one 3 × 3 via stack from Metal5 down to a Metal3 pin over the centre base strap, and `make layout` computed a loop of about 3 Ω, most of it in that stack's 9 Ω vias and in the 2 µm base strap that spread its current to the other two.
The fix is a pin on every base strap under the landing: three on the centre straps (01237b7), then 2.4 × 4.0 µm pins at the centre row on each of the three straps and 2.4 × 2.4 µm pins on the two outer straps a row above and a row below it, each with as many vias as fit from Metal2 to Metal5 (750f99d).

Return plane under the b1 landing
---------------------------------

The first return plane ran on Metal4 under the b1 landing as well as under the e1 sheet, so that the return lay right under the whole forward path.
On the extracted core of 01237b7, b1 then carried 131 fF in all against about 73 fF of Q1 and its estimated wiring on the schematic, and Q1's junction impedance at 77 GHz read 1.13 − 15.1j Ω at typical against 3.65 − 27.3j Ω on the schematic: the same junction conductance behind a larger admittance, so the circulating current lost its power in the loop's series resistance.
Drawing the core without the landing took b1's wiring capacitance to vss from 37.6 to 15.2 fF, so the plane under the landing had put 22.5 fF across the junction (`signoff extract` of variant GDS files outside the repository).
With that loop (6.73 pH and 2.92 Ω), the network of that time read pad_loss 4.24, 5.11, 3.65 and 4.42 dB and S11 −19.0, −18.4, −14.5 and −20.2 dB at typical, slow_cold, fast_hot and slow_hot (`signoff sim signoff/sigil_watch.toml s11` at each corner, extracted core of 01237b7).
The fix: the plane stops at the landing's east edge and the rf port moved there from the landing's west side (6354702), which leaves b1 with 20.4 fF of wiring capacitance to e1, 15.6 fF to vss and 6.3 fF to vdd (make layout of 750f99d).

Pad loss over its aim at the slow corners
-----------------------------------------

The aim is pad_loss within 1.6 dB (20% under its 2 dB) with every loop inductance at 0.7, 1 and 1.3 times its computed value, at every corner, with S11 within −9.6 dB.
Each search below tuned the feed line's impedance and length, the stub at the termination node, a series inductor between the termination and the coupling capacitor and, in the first, the pad stub, with every element at Q 15, on a network model: ABCD matrices of pad_feed and the series branch on the impedances of b1 (the extracted core with its base network), the termination and cap_cmim from an AC run at each corner.
That model and its AC bench are scratch files outside the repository; where both were run it agreed with the s11 bench to 0.01 dB (slow_cold, 4.440 dB and −18.309 dB on both, the network of 6354702).

1. The loop of 6354702, 5.95 pH and 1.77 Ω: at best 2.25 dB at slow_cold at the computed inductance and 2.33 dB at 0.7 and 1.3 times it, and 1.97 to 2.07 dB at slow_hot, over the 2 dB row itself.
   The coupling capacitor's feed widened from 2 to 14 µm, the widest that the kit's model takes on this plate, which took its rmim from 0.58 to 0.17 Ω and its lfeed from 5.8 to 2.4 pH.
2. Seven b1 pins, a 4 µm e1 island at filter_1 and the return's via4 arrays at the via pitch (42eb2e0), 5.35 pH and 1.41 Ω: at best 2.00 dB at slow_cold.
3. b1's pins widened to 2.4 µm with four via columns (750f99d), 5.44 pH and 1.36 Ω: at best 1.96 dB at slow_cold at 0.7 times, 1.88 dB at the computed inductance and 1.64 to 1.74 dB at slow_hot, with S11 −9.78 dB at worst (fast_hot, 0.7 times) but −10.74 dB at fast_hot at the computed inductance, which misses the S11 stretch row's −12 dB; the s11 bench read the same to 0.01 dB at all twelve points (`signoff sim signoff/sigil_watch.toml s11 --corner C --at loop_scale=K`, extracted core of 750f99d).

With S11 held under −12 dB at the computed inductance as well, as the stretch row asks, the widest common margin of the two is 0.01 dB: the s11 bench reads pad_loss 1.992 dB at slow_cold at 1.3 times and S11 −12.066 dB at fast_hot, and design/pad_feed.sp holds that network (19.4 Ω, 332 µm, 13.5 pH at the termination node, 23.4 pH in series).
The available power divides at slow_cold about as 23% into the Q1 array at b1 (the real part of b1's impedance, 1.84 Ω), 34% into the series branch's own resistance (the loop 1.36 Ω, the series inductor's 0.75 Ω at Q 15, the capacitor's skin and plate sections 0.42 Ω and the return link 0.12 Ω), 11% into rsil, 4% into the stub and 28% into the line and pad and reflection (network model, the network of design/pad_feed.sp at the computed inductance).
A network tuned for slow_cold alone reaches no better than 1.81 dB there, and a shunt capacitor at the pad or at the termination node, or an inductor in series with the line, brought none of the searches lower, so with the pad and line at Q 15 the aim needs a lower loop resistance or less capacitance on b1: each 0.2 Ω or 5 fF off is worth about 0.2 dB at slow_cold.
Two more layout changes were tried and not kept: a Metal5 vss sheet beside the plane from the port to filter_1's plate took the return from 0.376 to 0.352 Ω and failed DRC, and an e1 sheet without the slots over the base strips took the loop from 1.359 to 1.331 Ω but added 1.7 fF to b1.
The aim stands unmet in signoff/pending with its best figure; the rows themselves are met.

Conformance further off at the slow hot corner after the retune
---------------------------------------------------------------

On the retuned input network, detect at slow_hot read −2.653 dB at −20 dBm and −1.606 dB at +5 dBm against the law refitted at typical, so conformance there went from 2.075 to 2.653 dB; the other three corners read 0.094, 0.925 and 0.580 dB (.ci/run on a clean clone of ab75d55, against 3d8e79a's).
pad_loss now reads 0.745 dB at typical and 1.659 dB at slow_hot, 0.91 dB apart, where the network before read 0.43 and 0.88 dB, 0.45 dB apart: on the computed loop the network has less junction voltage to spare at the slow corners, and what the slow corners lose against typical comes through the law almost whole at −20 dBm.
No fix is in this change: the rows on the loop spread hold, conformance at slow_hot stays in signoff/pending with its new figure, and holding the responsivity over temperature and corners is the next work on the circuit.

Responsivity tilt through the gain stage
----------------------------------------

Each attempt below made R1 (and the balance resistors that match it) of rhigh, whose resistance falls about 2300 ppm/K, against the rppd of R2, so that the gain rises with temperature against the square law's 1/VT; rhigh's low sheet at res bcs raises the gain further at the slow corners, which read lowest.
The gain stage's gain is flat in frequency only while R1·C1 equals R2·Cf, and C1 and Cf must stay large against the input pair's gate capacitance, about 2.3 pF for its weak inversion and the area that the offset asks: with C1 and Cf at 0.2 pF the differential loop crosses over at 5 to 7 MHz.
Away from 27 °C the gain therefore starts at the capacitor ratio, 1, and settles to the resistor ratio within R2·Cf, and detect reads each level 64 to 80 ns after its step.

1. R1 of 60 kΩ rppd and 240 kΩ rhigh in series, C1 and Cf at 1 pF (schematic, a step of current into e1 at slow_hot): the gain settled at 1.23 against 0.96 with R1 of rppd, but the output stood at 78% of its move at 72 ns and 89% at 250 ns, with R2·Cf at 0.3 µs.
2. C1 and Cf at 0.2 pF, with R1 78% and 90% rhigh, and all rhigh at 0.15 pF (schematic, detect at slow_hot and fast_hot against the same schematic with R1 of rppd): slow_hot gained 0.74, 0.87 and 1.15 dB at −20 dBm and 1.86, 2.16 and 2.63 dB at +5 dBm, fast_hot 0.07 to 0.13 dB and 0.56 to 0.83 dB.
   At 0.1 pF the differential phase margin fell to 54 to 60°, and with R1 and R2 at 100 to 200 kΩ the output overshot by 3 to 12% at 72 to 100 ns even at typical with no tilt, because the heavier load took the DC gain to 0.93 to 0.96 while the capacitor ratio held the high-frequency gain at 1.
3. R1 all rhigh at 0.5 µm, C1 and Cf at 0.2 pF, drawn and extracted (fbaff82, `signoff run signoff/sigil_watch.toml --only =spec`): conformance read 1.778 dB at slow_hot (−1.778 dB at −20 dBm, +0.772 dB at +5 dBm), and 0.210, 0.640 and 0.839 dB at typical, slow_cold and fast_hot.
   The offset rose to 4.82 mV (3σ of 30) and 5.27 mV over 100, because the narrow rhigh's mismatch acts on the 0.1 V that R1 and R2 carry at zero RF, and pad_loss_loop_spread to 2.047 dB at slow_cold, because C1 at 0.2 pF no longer gave e1 the RF ground that 1 pF gave.
4. rhigh at 2 µm, with 0.5 and 1.5 pF bypass capacitors on e1 and e2 (a7d05f7, the same command): the offset came back to 3.62 mV and pad_loss_loop_spread to 1.98 dB, and conformance read 1.864 dB at slow_hot against the law of ab75d55, with typical at +0.35 dB at +5 dBm.
   The envelope lag that the model bench fits rose to 57.8 ns at slow_hot against its row's 50 ns, and the model bench's transient operating point failed at fast_hot.
   detect's reading at −20 dBm at slow_hot took a gain of 1.09 from the emitters within its dwell, where the settled gain is about 1.4; the level bench, whose dwell is 250 ns, read +0.07, +0.71 and +1.80 dB at −20, −10 and +5 dBm at typical and 125 °C, over the ±1 dB aim at the top, and still drifted 0.5 to 1% over the last fifth of its dwell at 27 and 125 °C (`tools/sweep.py temperature --temps=27` and `--temps=125`).

A search of the input network alone for the smallest worst conformance over the corners, with S11 within −10 dB at the computed loop and −9.6 dB at 0.7 and 1.3 times it and pad_loss within 1.95 dB, on the network model of the section "Pad loss over its aim at the slow corners", found 2.64 dB at best, against 2.65 dB now: at every tuning that holds the match, the junction voltage follows b1's capacitance and rsil's sheet.
Every change above was taken back, and the design is that of ab75d55.
A gain stage whose gain tilts with temperature and still settles within detect's dwell needs a smaller input capacitance than the input pair's offset allows, or a capacitor that tilts as rhigh does; conformance at slow_hot stays in signoff/pending with its figure of 2.653 dB.

Supply ripple read low from its onset
-------------------------------------

The supply bench's first version fitted the output's ripple over the first period after the sine started on vdd, and read 7.2 µV at 100 kHz and 161 µV at 1 MHz at typical, where the AC run of the same circuit gives 8.8 and 194 µV.
The onset excites the bias and base networks, and the output takes about 2 µs to settle onto its steady ripple.
The fit now starts 2 µs after the onset, both halves of its window must agree within 2%, and each frequency must agree with the AC run within 5%; the bench then reads 8.79, 194.3 and 404.5 µV at typical against 8.79, 194.2 and 404.6 µV from the AC run.

Supply ripple through the base network
--------------------------------------

Ripple on vdd reaches both bases through the divider, and b1 (20 kΩ, with the coupling capacitor and Q1's junctions) and b2 (6.67 kΩ, with its 2 pF bypass and Q2's junctions) filter it with time constants about 5.7 ns apart, taken from b1 − b2 at 100 kHz in the AC run at typical.
At 10 MHz the bases then differ by 0.59 mV for 10 mV on vdd, the emitters by 0.54 mV and outp − outn by 0.40 mV, which moves a −20 dBm reading by 0.26 to 0.32 dB over the corners (slow_cold at worst) and by up to 0.40 dB at the AC run's peak near 5 MHz (slow_hot, 568 µV); the 0.5 dB supply_rejection row holds.
Matching the time constants by shrinking b2's bypass to 1.2 or 1.4 pF cut the 10 MHz ripple to 89 to 173 µV over the corners, but left 121 to 182 µV at 1 MHz and raised 100 kHz from 6 to 13 µV to 25 to 40 µV, so another path takes over and the change was not kept.
A capacitor from vbb to vss puts a pole on the divider's 21.6 kΩ and works at every corner: 20 pF (a cap_cmim about 115 µm square) cut the worst of the three frequencies to 76 µV (0.052 dB, slow_cold, 10 MHz) and the AC peak to 124 µV (0.086 dB, slow_hot), and 40 pF to 54 µV and 86 µV.
These figures come from AC runs of a scratch copy of the supply bench's deck with the base network edited, at the four corners, outside the repository; the base network is unchanged, because the row holds without the capacitor.

Bias reference cascodes in triode
---------------------------------

The headroom bench found the reference leg's cascode in triode at every corner but slow_cold, 36 mV under its vdsat at typical and 176 mV under it at fast_hot, and the PMOS reference's cascode 22 mV under at fast_hot (`signoff sim signoff/sigil_watch.toml headroom --corner typical,slow_cold,fast_hot,slow_hot --samples 0`, extracted core of 65c34e6).
Both references were low-voltage cascodes, with the reference's gate on the cascode's drain, so the cascode's vds is the reference's vgs less the reference's own vds.
Both devices stay saturated only while that vgs exceeds the two saturation voltages and both margins, about 0.48 V at fast_hot, where the NMOS reference's vgs was 0.26 V.
No sizing closes a gap of that size, so each reference is now a plain diode (the NMOS one on iref, the PMOS one on vbp) and the two cascodes are gone.
The copies now sit at a lower vds than their diodes, which costs them 2 to 5% of current (operating points of each diode with a copy at 0.2 and 0.3 V, at the four corners).

Unit sink current off by up to 73%
----------------------------------

The unit sinks carried 0.737 to 1.082 µA at typical, fast_hot and slow_hot and 0.581 to 0.776 µA at slow_cold, against 0.625 µA (the run of 65c34e6 above).
At gm/id 24 and 2 µm the sink's current rises with its drain voltage by drain-induced barrier lowering, and the relative rise grows with gm/id: the diodes sit at 0.12 to 0.31 V, the units at the emitters, from 0.22 V at slow_cold to 1.12 V on e1 at +5 dBm at fast_hot.
The sinks are now 3 µm long at gm/id 11, which roughly halves that rise and keeps the product of gm/id and the mismatch of a unit, so their share of the offset, about where it was.
The units then carry 0.541 to 0.739 µA, within 18.2% of 0.625 µA (the same command on the extracted core of ebafb0a), and the rectifier alone reads σ 0.71 mV over 30 samples against 0.69 mV before (`signoff sim signoff/sigil_watch.toml rectifier_offset --corner typical --samples 30`, schematic).

Weak-inversion diodes under vdsat when hot
------------------------------------------

PSP's saturation voltage does not fall below about 4.2 kT/q in weak inversion, 0.107 V at 27 °C and 0.143 V at 125 °C (an operating point of sg13_lv_nmos, W = 10 µm, L = 2 µm, at ss).
A diode-connected device keeps vds − vdsat = vgs − vdsat, so a diode in weak inversion at fast_hot, where vth is lowest, falls under its own vdsat: the sink diodes at gm/id 24 read −33 mV, and the CMFB control diode read 4.7 mV once it was taken to gm/id 16 for the control sinks' headroom (the run of 65c34e6, and the same bench on the sizes of ed701cb with the control sinks and their diode at gm/id 16).
Every NMOS diode that sets a mirror's gate now sits at gm/id 11, which leaves the mirror's copies a vdsat of about 0.18 V at typical: the reference and its copies (51.8 mV for the reference at fast_hot), the control sinks and their diode, and the unit sinks.
The control diode at gm/id 12 read 64.3 mV at fast_hot in two fingers of 4.1 µm but 50.0 mV in one finger of 8.3 µm, so the narrow fingers' higher threshold had carried 14 mV of it, and the diode went to gm/id 11 when it was drawn in one finger (the next section).

Wider control sinks pushed the cascode row's PMOS part off its ties
-------------------------------------------------------------------

At gm/id 16 the two control sinks and the control diode are 18.6 µm wide, and in four fingers of 6 µm length they widened the row of cascodes by about 57 µm, which moved its PMOS part clear of the vbp rows' well.
That part's well had reached vdd only through the vbp well, so LVS found eight PMOS bodies on a net of their own (`make layout`, "port vdd lacks 8 sg13_lv_pmos body").
In two fingers at gm/id 12 the row was still 18 µm wider than before, and DRC found a PMOS active area more than 20 µm from any well tie at its east end (LU.a, `signoff run signoff/sigil_core.toml` of ed701cb).
The three devices are now drawn in one finger each, the row comes out narrower than before, and the sign-off of the core passes.

Sink array lost filter_2's ground at 0.33 µm
--------------------------------------------

With the unit sinks at gm/id 10, 0.33 µm wide, `make layout` drew an array whose substrate ties no longer reached filter_2's bottom plate, and LVS found that plate on a net of its own ("port vss lacks 1 cap_cmim bottom plate").
The array's rows and ties are placed from the sink width, and at 0.42 µm (gm/id 11) the connection holds.
At 0.42 µm and 3 µm the array still failed DRC: rows 0.42 µm wide put their substrate ties 0.28 µm apart against the 0.31 µm pSD space, and the longer sinks put the array's east spine past the end of the e2 bus, which left its Via2s without Metal3 (pSD.b and M3.c1, `signoff run signoff/sigil_core.toml` of ed701cb).
Rows closer than two ties now share one, and the e2 bus is carried on to the east spine where the array reaches past it.

Headroom bench read the outputs while they slewed
-------------------------------------------------

In its first version the headroom bench stepped from zero RF to +5 dBm and read the devices 80 ns later, while the outputs still moved 4 to 8 mV over the last 8 ns at slow_cold, fast_hot and slow_hot: the OTA slews for about 60 ns over the 0.44 V step and then settles on about 15 ns.
The bench now dwells 150 ns, and its post step fails a run whose output moves by more than 2 mV over the last tenth of the dwell (at most 0.66 mV in the run of ebafb0a).

Saturation margin at +5 dBm out of reach
----------------------------------------

At +5 dBm the outputs stand 0.36 to 0.44 V apart about their common mode, so the low output holds a fold sink and a fold cascode and the high output a top source and a top cascode in what is left.
With 50 mV over vdsat on each and vdsat no lower than 0.143 V at 125 °C, each stack needs 0.386 V, so at slow_hot (1.08 V) the outputs could stand at most 0.31 V apart; they stand 0.36 V apart, and the fold cascode there reads −109 mV.
At the other corners the stacks would need their sinks and sources in deep weak inversion, while the diodes that set those gates must stay at gm/id 11 to keep their own margin at fast_hot (the section "Weak-inversion diodes under vdsat when hot"); at typical the low output's stack then needs about 0.42 V against the 0.39 V that it has.
The margin at +5 dBm therefore reads 16.1, 31.4, −29.4 and −108.7 mV at typical, slow_cold, fast_hot and slow_hot (the run of ebafb0a), always in the output stack, and the saturation_margin row stays open in signoff/pending.
Within the blocks as named, the margin at +5 dBm needs a smaller output swing at the top of the range, which is the gain stage's resistors, or a folded cascode whose sink gates are not set by a diode of the same density.

Metal4 drops closer than the wide-line space
--------------------------------------------

Two of the amplifier's Metal4 drops to the channel stood 0.21 µm apart over a 3.8 µm run, at (337.2, −1.15) µm in the drawn core, where M4.e asks 0.24 µm beside a line wider than 0.39 µm over a run of more than 1 µm.
The lane search of layout/core.py kept only the 0.21 µm of M4.b from other Metal4, though every drop is 0.5 µm wide.
It now keeps 0.24 µm; a KLayout projection space check of 0.24 µm over runs of more than 1 µm beside Metal1 to Metal5 wider than 0.39 µm finds no pair in the core that `make layout` draws, and `signoff run signoff/sigil_core.toml` still ends SIGNOFF PASS.
