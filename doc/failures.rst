Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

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
