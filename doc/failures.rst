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
