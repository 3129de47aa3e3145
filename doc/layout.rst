Core layout
===========

The core is drawn by layout/core.py (``make layout``) into build/gds/core.gds.
Its three blocks sit in a row, rectifier, feedback network and amplifier, over a channel of Metal5 tracks, one a net.
Each block pin drops to its track on Metal4, so the blocks keep Metal1 to Metal3 for themselves, with the capacitors' own Metal5 and TopMetal1.
The ports are labelled on Metal5 in the top cell, at the left end of their tracks, except b1.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - place
   * - vdd, vss, iref, b2, outp, outn
     - Metal5
     - left end of the channel track
   * - b1
     - Metal5
     - landing over the centre of the Q1 block, the size of the coupling capacitor's bottom plate

The coupling capacitor of the top level is placed on the b1 landing, over the Q1 block.
A run from the core's edge to the Q1 block would be at least 35 µm long, and would add about 25 pH to the Q1 loop, which already sits near its series resonance at 77 GHz.

Matching
--------

.. list-table::
   :header-rows: 1

   * - devices
     - arrangement
   * - Q1 and Q2 (npn13G2 fixed cells)
     - 8 × 8 array with Q1 as the central 4 × 4 block and Q2's 48 units in the ring around it, so the centroids coincide, inside a ring of 36 dummies
   * - unit sinks and the four sink diodes
     - 6 × 19 array below the HBTs, the diodes in the centre column, S1 as two 2 × 4 halves on either side of it, S2 around them, dummies at the edge, one common centroid
   * - OTA input pair
     - ABBA ABBA over BAAB BAAB, in its own well on the tail node, dummies at both ends
   * - fold sinks, top sources, tail and bias mirrors
     - interdigitated strips of equal fingers with a dummy at each end
   * - R1, R2 and the balance resistors
     - one row of equal bent rppd units, matched pairs side by side, a dummy at each end
   * - C1, Cf and the CMFB sense capacitors
     - one row, mirrored about its centre

The filters sit east of the HBT array, filter_1 level with the Q1 block.
LVS drops the shorted dummies, so the schematics hold none.

Extracted netlist
-----------------

Magic extracts every MOS finger as a device of its own and keeps the dummies, which doubled the cost of a timepoint of the whole detector.
`make layout` therefore runs tools/merge_fingers.py on Magic's netlist of `signoff extract`: the fingers of each MOS are joined back into the schematic's device, the separately instanced unit sinks and HBTs stay as they are, the shorted dummies are dropped, and every wiring capacitance is kept.
Both configurations name the result as the core's extracted netlist, so the pex check of signoff/sigil_core.toml matches it against the schematic and against Magic's capacitance, and every row of both runs simulates it.

Wiring inductance of the Q1 loop
--------------------------------

Extraction gives capacitance only, so the series inductance of the Q1 loop stays an estimated wire load at the top level (design/sigil_watch.sp).
The RF current is the same in every series element of the loop, so the emitter wiring is lumped after the base wiring, outside the core.
Each piece is taken as the partial self-inductance of a straight rectangular bar of length l, width w and thickness t (Grover):

.. math::

   L = \frac{\mu_0 l}{2\pi}\left[\ln\frac{2l}{w+t} + \frac{1}{2} + 0.2235\,\frac{w+t}{l}\right], \qquad \frac{\mu_0}{2\pi} = 0.2\ \mathrm{pH/µm}

A conductor that feeds N equal taps spread evenly along it carries, on average, a third of its current over its whole length, so its share is L/3.
Lengths are the drawn centre-line lengths of layout/core.py.

.. list-table::
   :header-rows: 1

   * - piece
     - drawn
     - L (pH)
     - share (pH)
   * - b1 landing to the Q1 bases: three 2 µm Metal2 straps, 10.7 µm each way from the landing, even taps
     - l 10.7, w 2.0, t 0.49
     - 5.8
     - 0.6 (L/3, two halves in parallel, three straps with their mutual coupling taken as a factor of 1.5)
   * - base bars to each unit: 0.9 µm Metal1, 3.35 µm, 16 in parallel with mutual coupling taken as a factor of 4
     - l 3.35, w 0.9, t 0.42
     - 1.5
     - 0.4
   * - landing via stack, Metal5 to Metal3
     - 3 × 3 vias
     -
     - 1.0
   * - **base wiring, Lwire_base**
     -
     -
     - **2**
   * - Q1 emitter fingers, four Metal3 fingers over the Q1 rows taken as one 23.6 µm sheet, even taps
     - l 23.55, w 23.6, t 0.49
     - 6.6
     - 2.2
   * - Metal3 plane from the Q1 block to the filter_1 stack
     - l 23, w 25.5, t 0.49
     - 6.1
     - 6.1
   * - filter_1 stack, Metal3 to TopMetal1, and its TopMetal1 extension to the plate
     - 2.6 × 20.55 µm; l 2.8, w 20.55
     -
     - 1.5
   * - **emitter wiring, Lwire_emitter**
     -
     -
     - **10**

Both carry the loss of a Q of 12 at 77 GHz (0.08 and 0.4 Ω).
The coupling capacitor keeps its plate and feed inductance from the kit's RF MIM formulas for its 15.65 µm plate: 6.0 pH of plate and two feed sections of 6.0 pH make 18.0 pH, with 0.73 Ω.
The schematic's earlier estimates were 15 pH of base and 10 pH of emitter wiring.
The drawn base wiring is shorter because b1 lands over the Q1 block, but the drawn array adds about 40 fF of wiring capacitance on b1 (22 fF of it to e1), which the estimate of 4 fF had missed.
The input network was retuned on the extracted core with these values: coupling capacitor 0.37 pF, feed line 30 Ω and 250 µm, stub 21 pH.
It was retuned once more for the stretch rows, to a 25 Ω, 290 µm line, a 17 pH stub at the termination node and a 450 pH stub at the pad ("Design failures", section "Stretch rows for S11 and conformance missed").

Layout fault
------------

tests/faults/b1_landing_size.patch sizes the b1 landing from the filter_2 plate instead of the coupling capacitor, as a key copied from the filter code would.
The landing then covers five times the area over the e1 plane, and b1 carries 65 fF of wiring capacitance instead of 40 fF.
With the earlier input network the s11 row failed at slow_cold and fast_hot (−7.24 dB at slow_cold, `signoff sim signoff/sigil_watch.toml s11` on a patched copy).
With the pad stub and the 25 Ω line, S11 stays at −8.30 dB at slow_cold, within the s11 row, and the pad_loss row fails there instead with 2.12 dB against 2 dB, so the fault is aimed at pad_loss (fault run of the clean-clone sign-off of 360176b).
