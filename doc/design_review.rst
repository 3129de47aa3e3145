Design review
=============

The plan was reviewed before any design work, by reading the specification, the plan and the kit's model files and by hand calculation.
A second review of the plan added S1 to S3, and a review of the first whole circuit added T1 to T7.
A review of the signed-off detector found U1 to U8, and a run off the locked grid after it U9; of that review's lesser findings, the saturation margins and the unit sink current are held here as U10; this table holds U1, U2, U5, U7, U8's inductance part, U9 and U10, and U3, U4, U6 and the rest of U8 (the absolute maximum input, the one-sided error budget, the model's figures and the fixed-placement layout script) are open and not yet worked on.
The runs of a11c22f and earlier simulate the schematic with estimated wire loads, and later runs the extracted core; the README gives every sign-off row on the extracted core.
Each finding is listed with its failing case, its severity, the fix or the reason for none, the test or run that covers it, and its state.
Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - HBT mismatch: one npn13G2 a side gives 3σ of 11 mV at the emitters against ±4 mV, because the kit draws the area error once per instance.
     - high
     - Q1 is 16 and Q2 48 separately instanced Nx=1 units at 0.625 µA each, with unit sinks in the same ratio.
     - rectifier_offset bench over seeds 1 to 30 before the ota was sized; offset row (30 samples).
     - Rectifier alone: σ 0.687 mV, 3σ 2.06 mV (`make budget` on a11c22f, rectifier_offset at typical). Offset row: 3σ 3.06 mV over 30 samples and 3.04 mV over 100, against ±4 mV, met (.ci/run on a clean clone of a11c22f).
   * - R2
     - Input network: the HBT array and a wide termination leave S11 near −5 dB, and over 2.7 dB of loss from the pad to Q1's junction fails function_typical.
     - high
     - A shunt stub of 49 pH at the termination node and a fixed 44 Ω, 210 µm feed line in pad_feed.sp, every element at Q 15.
     - s11 row at every corner; loss_db printed by the s11 bench and held by the pad_loss row; function_typical.
     - Met. S11 −12.19, −10.65 and −10.44 dB and loss −0.02, 1.27 and −0.99 dB at typical, slow_cold and fast_hot; function_typical 8.40 mV (.ci/run on a clean clone of a11c22f). With the drawn core and the network retuned to a 25 Ω, 290 µm line, a 17 pH stub and a 450 pH stub at the pad, S11 −15.20, −12.59 and −12.41 dB, loss 0.43, 1.47 and −0.03 dB, and function_typical 7.79 mV (.ci/run on a clean clone of adf65f9).
   * - R3
     - Transient length: the closed-loop pole and a 77 GHz carrier make detect far longer than its budget.
     - high
     - Filters at 0.7 and 2.1 pF, C1 across R1 equal to Cf across R2 so that the loop alone sets the settling, a dwell of 80 ns a level in detect and of 100 plus 50 ns a carrier in flat, integration at 12 points a carrier cycle.
     - detect prints each level's drift over the last fifth of its dwell and the seconds per timepoint; CI's total time.
     - Measured, over the plan's budget. 2.0 to 2.2 ms a timepoint; detect 15 to 17 min a corner against 10, flat 6.3 to 7.5 min against 6, and 18 min for the whole CI run (.ci/run on a clean clone of a11c22f). The worst drift over a last fifth is 2.32 mV at fast_hot, 0.5% of the reading. Both budgets are listed in signoff/pending.
   * - R4
     - Conformance at the rsil crossings (rsil bcs at −40 °C, wcs at 125 °C) reaches −1.6 and +1.3 dB at +5 dBm from the termination alone.
     - medium
     - None in this circuit: the termination stays rsil as the specification names it, and every other term is held within ±0.4 dB.
     - The locked corners are now the rsil crossings (see T3), so every row meets them; the short benches at four further crossings of supply and temperature.
     - Met. Conformance 1.152 dB at slow_cold and 0.496 dB at fast_hot (.ci/run on a clean clone of a11c22f), and 0.912 and 0.700 dB on the extracted core with the retuned input network, which meets the stretch row from −15 to +5 dBm at every corner (.ci/run on a clean clone of adf65f9). The short benches met every row at fast_hot with 1.08 V, slow_cold with 1.32 V, slow_cold at 125 °C and fast_hot at −40 °C (`signoff sim signoff/sigil_watch.toml s11 loops offset power startup --corner fast_hot --at vdd=1.08` and the like). At four corners that skew res and cap against the MOS and HBT, every such row is met as well, with S11 no worse than −14.53 dB, pm_cm no lower than 74.8° and the model within 0.224 dB of the transistors (`make crossings` on d04e395, extracted core; at fast_hot_crossed the model bench needed 90 minutes, because its whole-circuit transient costs 22.8 ms a timepoint there). detect and flat, the whole circuit's long benches, were not run at the crossings.
   * - R5
     - Common-mode loop with two low poles, from the rhigh sensing and the large fold sinks.
     - medium
     - cap_cmim across each rhigh, and an error amplifier that steers a separate share of the fold current through small devices while the large sinks sit on a bias gate.
     - pm_cm row at every corner.
     - Met. pm_cm 75.2°, 74.9° and 75.6° at typical, slow_cold and fast_hot (.ci/run on a clean clone of a11c22f).
   * - R6
     - Error paths that pass silently: an operating point that fell back to a transient, and a rawfile cut short or ending before its stop time.
     - medium
     - Every post script checks the log, and the rawfile reader requires the stop time.
     - pytest: test_transient_op_fallback_fails, test_timestep_too_small_fails, test_truncated_file_fails, test_aborted_run_is_short, and the cases of T5.
     - Passing (`make test`).
   * - R7
     - The ota's offset is doubled at the emitters by the noise gain of 2.
     - medium
     - Input pair of about 215 µm² a side at 20 µA, and folded branches of 7.5 µA so that the fold sinks and top sources weigh less against the pair's gm.
     - offset row.
     - Met. σ at the emitters is 1.02 mV over 30 samples and 1.00 mV over 100, against the plan's 1.1 mV, with the rectifier alone at 0.69 mV (`make budget` and the offset_100 row (.ci/run on a clean clone of a11c22f)).
   * - R8
     - Output polarity: read literally, the plan gave a falling output.
     - low
     - outp − outn = (R2/R1)·(V(e1) − V(e2)), with outn the output whose R2 returns to the node fed by e1.
     - function row; pytest test_swapped_polarity_is_caught and test_swapped_polarity_fails_the_fit.
     - Met. The smallest step is 7.69 mV at slow_cold (.ci/run on a clean clone of a11c22f); the pytest cases pass.
   * - R9
     - The law with G, n and VT has a singular Jacobian.
     - low
     - The fit takes only A, b and c of V = A·ln I0(b·√P) + c.
     - pytest test_fit_recovers_constants_and_inverts and test_fit_with_seeded_noise.
     - Passing (`make test`).
   * - S1
     - No simulation held the series inductance of the RF wiring to Q1's array, which alone can raise the junction voltage by about 2 dB and detune the match.
     - high
     - The wiring is an estimated wire load at the top level, at Q 12, taken from the drawn lengths: 2 pH of base wiring from the b1 landing over the Q1 block, 10 pH of emitter wiring to filter_1, and the coupling capacitor's own 18.0 pH from the kit's RF MIM formulas ("Core layout", section "Wiring inductance of the Q1 loop"). The input network was retuned on the extracted core with these in place.
     - s11 and pad_loss rows at every corner, detect and flat, on the extracted core.
     - Fixed. S11 −12.20, −10.50 and −11.76 dB and pad_loss 0.26, 1.43 and −0.47 dB at typical, slow_cold and fast_hot (.ci/run on a clean clone of 759f38a).
   * - S2
     - Equal feedback resistors draw the same current from emitters with 10 and 30 µA sinks, an offset of about 1.9 mV that moves with the corner.
     - medium
     - Two balance branches of R1 plus R2 from e2, one to each output, so both emitters lose the same fraction of their sink current.
     - offset_nominal row (±1 mV without mismatch, every corner); the planted fault tests/faults/balance_on_e1.patch must fail it.
     - Fixed. offset_nominal is −0.004, −0.003 and −0.007 mV at typical, slow_cold and fast_hot, and the fault check passes (.ci/run on a clean clone of a11c22f).
   * - S3
     - The iref pin had no voltage limit, and an ideal bench source delivers 10 µA at any pin voltage, where a chip's PMOS reference would leave saturation.
     - medium
     - The pin is limited to vdd − 0.3 V at every corner (stated with the ports in the README), and every bench feeds it from a PMOS mirror on vdd with a 10 MΩ source resistance.
     - iref_headroom row at every corner, from the power bench.
     - Fixed. vdd − V(iref) is 0.88, 0.71 and 1.06 V at typical, slow_cold and fast_hot (.ci/run on a clean clone of a11c22f).
   * - T1
     - The offset bench divided by R2/R1, but the gain from the emitters to the outputs was 0.90, so the offset row read 4.20 mV over 30 samples.
     - high
     - The bench measures the gain in every sample from a second operating point with 0.4 µA into e1, and divides by it. The input pair and the folded branches were resized (see R7).
     - offset row (30 samples) and the project's offset_100 row (100 samples), both at typical.
     - Met. 3σ 3.06 mV over 30 samples and 3.04 mV over 100; gain 0.974, 0.976 and 0.971 at typical, slow_cold and fast_hot (.ci/run on a clean clone of a11c22f).
   * - T2
     - The coupling capacitor's plate and feed inductance (about 20 pH) and the drawn array's wiring were in no bench, and S11 failed with them.
     - high
     - The coupling capacitor stays cap_cmim, now 0.37 pF, with its plate and feed inductance from the kit's RF MIM formulas as a wire load. Q1 is drawn as a compact 4 × 4 block at the centre of the array with Q2 in a ring around it, filter_1 against its emitters, and b1 as a landing over the Q1 block under the coupling capacitor. The inductances were recomputed from the drawn lengths, and the feed line (30 Ω, 250 µm) and stub (21 pH) retuned on the extracted core.
     - s11 and pad_loss rows at every corner, first with the estimates and then on the extracted core with the drawn values; the planted layout fault tests/faults/b1_landing_size.patch.
     - Fixed. With the estimates, S11 −12.19, −10.65 and −10.44 dB (.ci/run on a clean clone of a11c22f). On the extracted core, S11 −12.20, −10.50 and −11.76 dB and pad_loss 0.26, 1.43 and −0.47 dB (.ci/run on a clean clone of 759f38a). A first drawing with b1 run in from the core's edge gave S11 of −5.1 to −5.6 dB ("Design failures", section "Input match lost on the extracted core").
   * - T3
     - The locked corners paired the resistor skew with the temperature so that rsil stayed near 50 Ω, and the pad loss failed at the real cold extreme.
     - high
     - The locked corners now pair res bcs with slow_cold and res wcs with fast_hot, and the input network was retuned for them.
     - every row at the new corners.
     - Met, with the stretch rows conformance_stretch (1.152 dB at slow_cold) and s11_stretch (−10.65 and −10.44 dB) missed and listed (.ci/run on a clean clone of a11c22f). Both stretch rows are met on the extracted core since the input network's retune, with 0.912 dB and −12.41 dB at worst (.ci/run on a clean clone of adf65f9).
   * - T4
     - The ota's gain was gm times a load of about 70 kΩ, so the loop gain was 19 to 23 dB and the closed-loop gain fell with temperature.
     - medium
     - R1 and R2 of 300 kΩ, sense resistors of 1.5 MΩ, the input pair at 20 µA, and C1 across R1 equal to Cf across R2.
     - dc_dm_db printed by the loops bench and the gain printed by the offset bench, at every corner; conformance.
     - Fixed. Loop gain 34.5, 35.2 and 33.4 dB and gain 0.974, 0.976 and 0.971 at typical, slow_cold and fast_hot (.ci/run on a clean clone of a11c22f).
   * - T5
     - Checks that could not fail: a dead core met the startup row, offset, loops and power had no log check, the s11 worst-case test passed with a wrong worst(), and a rawfile cut at a plot boundary read as whole.
     - medium
     - Posts for offset, loops and power run the log check; offset, power, startup, loops and s11 require the intended operating point (output common mode within 0.1 V of vdd/2, sink gate 0.09 to 0.6 V, both emitters above 0.1 V); startup prints its figure as failed otherwise; the rawfile reader is told how many plots a file holds.
     - The planted fault tests/faults/startup_dead_bias.patch, caught by the startup row; pytest cases in test_post.py, test_s11.py and test_rawfile.py.
     - Fixed. Both faults are caught and 161 pytest cases pass (.ci/run on a clean clone of a11c22f).
   * - T6
     - detect and flat took three times their CPU budget, because each level dwelt 160 ns for a closed-loop time constant near 25 ns.
     - medium
     - A dwell of 20 ns at zero RF and 80 ns a level in detect, and of 100 ns on the first carrier and 50 ns on each later one in flat. The extracted core is simulated with its MOS fingers joined into the schematic's devices and its shorted dummies dropped, every capacitance kept.
     - CI's time; each cut against a run of the same circuit at typical with the old dwells (`signoff sim signoff/sigil_watch.toml detect --corner typical --at zero_dwell=40n --at dwell=160n`, and flat with first=320n and dwell=160n).
     - Over the plan's budget and listed in signoff/pending. On the extracted core, detect took 18.1 to 20.9 min a corner, flat 8.0 to 9.4 min and the whole CI 23 min (.ci/run on a clean clone of 759f38a), and up to 22.6, 9.9 and 25 min in the runs of 3c4f3b0 and c8747dc; Magic's finger-by-finger netlist had cost 3.8 ms a timepoint against 2.0 ms after the fingers were joined. With the retuned input network, detect took 12.5 to 16.5 min, flat 5.4 to 6.0 min (362 s at fast_hot), the model bench 4.5 to 5.3 min and the whole CI 28 min (.ci/run on a clean clone of adf65f9), and detect 14.0 to 18.7 min and flat 6.2 to 7.2 min in the run of e4f84e5. Three cuts of each bench's step, tolerance and dwells moved a reading by 0.06 dB or more at slow_cold, so both budgets are listed as out of reach ("Design failures", sections "Detect over its CPU budget" and "Flat over its CPU budget"). The cuts read 0.03 to 0.05 dB low in detect and 0.006 to 0.015 dB low in flat at typical (schematic).
   * - T7
     - tools/sim.py ran every corner at 1.2 V with a corner table of its own, printed no reading, and passed bad arguments to ngspice.
     - low
     - The make targets run their benches through `signoff sim` at the locked corners, check CORNER, PIN, FREQ, VDD and TEMP first, print the reading against the law, and keep each run's folder.
     - pytest test_tools.py; `make s11` at each corner.
     - Fixed. `make s11` printed a supply of 1.2, 1.08 and 1.32 V at typical, slow_cold and fast_hot (run on the circuit before the input network was retuned).
   * - U1
     - Trapezoidal steps of a twelfth of a cycle made the network respond at 1.0235 times the carrier, so every transient RF figure was taken near 78.8 GHz and flatness near 73.7, 78.8 and 83.9 GHz.
     - high
     - Every RF transient drives its carrier at atan(πfh)/(πh) for its step h = tan(π/N)/(πf) (benches/harness.sp), so the network sees f; flat prewarps each carrier by its own points a cycle; each bench prints the carrier seen and the one driven. The law was refitted on the prewarped level bench (`make law`, typical, worst fit error 0.028 dB). `make reference` runs the level bench at 12, 24 and 48 points a cycle.
     - Every row at the four corners; `make reference`; the datasheet's section "Simulation uncertainty".
     - Fixed for the carrier: flatness now 1.102, 0.451, 2.050 and 0.371 dB at typical, slow_cold, fast_hot and slow_hot, and the model row 0.008 to 0.030 dB (.ci/run on a clean clone of 3d8e79a). Against the 48-point reference the benches read up to 0.512 dB away (detect at slow_cold, +5 dBm), because the step error does not shrink evenly between 12, 24 and 48 points, and a 96-point run at typical, −10 dBm reads 0.574 dB above the 48-point one, so the reference itself is not converged; the aim of 0.05 dB is unmet and listed in signoff/pending ("Design failures", section "Benches far from the 48-point reference").
   * - U2
     - The Q1 loop's ground return was in no bench: filter_1's bottom plate returned through one 2 × 2 via stack, 0.6 µm Metal1, a Metal1 ring, Metal4 drops and a Metal5 track to the core's far end (about 100 to 150 pH and 20 to 30 Ω by hand), the inductance table held the forward path alone, the top level counted the kit's MIM feed inductance twice (18 pH where the kit's equations give about 10), and the 54° feed line was one π section; 20 pH more in the loop took S11 to −6.87 and −6.63 dB and pad_loss to 3.17 and 5.03 dB at typical and slow_cold.
     - high
     - A Metal4 return plane under the e1 sheet, with via4 arrays under filter_1's bottom plate and at an 8 µm Metal5 rf port at the b1 landing's east edge, and seven via stacks from the landing to b1's base straps; `make layout` computes the loop's series inductance and resistance from the GDS by partial inductances (forward 12.27 pH and 0.98 Ω, return 9.80 pH and 0.38 Ω, mutual −16.64 pH, total 5.44 pH and 1.36 Ω), which the extracted sign-off takes; the coupling capacitor's series section from the kit's RF MIM equations with one feed; the line as ten π sections; the input network retuned at the four corners (a 19.4 Ω, 332 µm line, 13.5 pH at the termination node, 23.4 pH in series, a 14 µm capacitor feed, no pad stub).
     - Rows s11_loop_spread and pad_loss_loop_spread, with every loop inductance at 0.7 and 1.3 times its computed value at every corner; tests/test_loop.py (a straight bar against Grover, a strip over a plane against Hammerstad); the planted fault tests/faults/return_plate_vias.patch.
     - Fixed, with the aim for pad_loss missed. s11_loop_spread reads at most −10.92 dB (fast_hot, 0.7 times) and pad_loss_loop_spread at most 1.992 dB (slow_cold, 1.3 times), and at the computed inductance S11 reads at most −12.07 dB (fast_hot) and pad_loss at most 1.910 dB (slow_cold) (.ci/run on a clean clone of ab75d55). S11 meets the aim of −9.6 dB everywhere; pad_loss misses the aim of 1.6 dB at slow_cold and slow_hot, which signoff/pending lists with its three attempts ("Design failures", section "Pad loss over its aim at the slow corners"). The return fault takes the loop to 3.64 Ω and is caught by pad_loss_loop_spread at seven of its eight points, 4.01 dB at slow_cold at 1.3 times, in the same run. The retune moved conformance at slow_hot from 2.075 to 2.653 dB ("Design failures", section "Conformance further off at the slow hot corner after the retune").
   * - U5
     - `make sim`, the README's first command, stopped on a fresh clone for want of the extracted netlist; a failed rerun emptied the last good run, `PIN=-1e1` failed in argparse and a wrong PDK_ROOT was never named.
     - medium
     - The joined netlist is a file target that every simulation target depends on; the tools stop on signoff sim's status with its message; a run goes to a .partial folder renamed on success; arguments are passed as --pin='...'; the tools and the layout script name PDK_ROOT.
     - tests/test_make.py (make's dry run on a copy of the tree without build/), tests/test_tools.py (the kept run, signoff's message, the kit's name, -1e1); `.ci/run` on a clean clone with an empty HOME.
     - Fixed. 351 pytest cases pass, and `.ci/run` on a clean clone of 54a3e72 with an empty HOME took 31 min (1856 s) with four corners; `make sim` ran on a fresh clone of 92fe6bb with an empty HOME (8 min 8 s, reading −9.959 dBm for −10 dBm), and `make test` inside `.ci/run` on a clean clone of 54a3e72.
   * - U7
     - The cuts to detect and flat were judged at 0.02 dB, ten times finer than the benches' own step error, at slow_cold only.
     - low
     - Each cut was run at every corner and judged against the reference with the uncertainty that the datasheet states, the largest bound of the uncut benches, 0.512 dB (detect at 12 points, slow_hot, −20 dBm). detect and flat at 8 points a cycle stayed within it (0.512 and 0.433 dB at worst) and are adopted; flat with 70 ns and then 30 ns a carrier reached 0.703 dB at fast_hot and is not.
     - `signoff sim signoff/sigil_watch.toml detect --at points=12,8` and `flat --at points=12,8` and `flat --at first=70n --at dwell=30n`, each at the four corners on the extracted core of 7ce3881, against doc/reference.csv; the CPU rows from CI's times.
     - Partly met. In the clean-clone run of 3d8e79a, flat took 298 to 351 s of transient a corner (124 405 timepoints at 2.39 to 2.82 ms), within the plan's 6 min, and detect 686 to 861 s (292 041 timepoints at 2.35 to 2.95 ms), over its 10 min at every corner; signoff/pending keeps detect's row open. The reference that judged the cuts is not converged (a 96-point run at typical reads 0.574 dB above the 48-point one), so the cuts were judged against the benches' distance from it, not against a bound on the step error. detect's settling check, the drift of each level over the last fifth of its dwell, reads at most 2.82 mV at fast_hot and 3.30 mV at slow_hot, both at +5 dBm (0.64% and 0.87% of the reading, 0.050 and 0.067 dB input-referred), and 0.085 dB input-referred at worst (slow_hot, −20 dBm, 1.83%); against the reference, whose levels dwell 250 ns (500 ns at +5 dBm), detect at 8 points and 80 ns a level reads 0.125 to 0.165 dB low at slow_hot, inside the stated 0.512 dB; how much of that is the dwell and how much the step was not run. The check prints these drifts and fails no run; no bar on them is set.
   * - U8
     - The Q1 loop's inductance was worked out by hand from layout/core.py, so a change of sizes could reroute the loop with no check failing (the inductance part of U8).
     - medium
     - `make layout` computes the loop from the drawn GDS on every build and writes the subcircuit that the whole-detector sign-off takes; the schematic keeps a stated estimate (design/q1_loop.sp).
     - tests/test_loop.py; the return fault, which the computed loop turns into a pad_loss_loop_spread failure; every build.
     - Inductance part fixed: the table is rebuilt by every `make layout` (3.6 s) and the fault's loop is computed the same way. The fixed-placement script stays open as layout_script in signoff/pending.
   * - U9
     - The locked corners missed the slow hot one (ss MOS, hbt and cap wcs, res bcs, 1.08 V, 125 °C), where conformance read −2.14 dB at −20 dBm, and no level run there finished within 30 minutes on ngspice's default solver.
     - high
     - The lock gained slow_hot, which every make target accepts by name; every transient bench runs with `.option klu`, which cut a 20 ns level run at slow_hot from 80.6 to 42.2 s (4.36 to 2.34 ms a timepoint).
     - Every row at slow_hot; conformance at slow_hot stands in signoff/pending.
     - Open. conformance reads 2.624 dB at slow_hot, −2.624 dB at −20 dBm and −1.555 dB at +5 dBm; every other row is met there but saturation_margin at +5 dBm (U10), with S11 −17.21 dB, pad_loss 1.653 dB, flatness 0.529 dB, pm_dm 87.9°, pm_cm 74.8°, startup 0.91 µs and the model 0.165 dB (.ci/run on a clean clone of 54a3e72; 2.653 dB in that of ab75d55, and 2.075 dB in that of 3d8e79a, before the return was drawn and the input network retuned). The temperature sweep at typical process (`make temperature JOBS=8`) reads −1.179 dB at 125 °C and −20 dBm and +0.948 dB at −40 °C, against an aim of ±1 dB. Four attempts to tilt the gain stage's gain over temperature with rhigh in R1 reached 1.778 dB at slow_hot on the extracted core, but each broke another row (the offset, pad_loss_loop_spread, or the model's envelope lag at 57.8 ns against 50 ns), because C1 and Cf hold the high-frequency gain while R1 tilts, and were taken back ("Design failures", section "Responsivity tilt through the gain stage"); a search of the input network alone found 2.64 dB at best.
   * - U10
     - Saturation margins at zero RF of 24 to 32 mV in the OTA's top sources, 12 to 24 mV in its control sinks and 8 to 18 mV in the bias's PMOS reference, the bias's reference cascode in triode at fast_hot, and unit sinks at 0.59 to 0.94 µA against 0.625 µA; no bench held either. The headroom bench, which takes vdsat from PSP's vdss, read 33.1 to 40.1 mV in the top sources, 18.4 to 21.8 mV in the control sinks and 33.8 to 36.9 mV in the PMOS reference at zero RF on the extracted core of 65c34e6.
     - medium
     - The headroom bench reads vds and vdsat (the PSP model's vdss) of every MOS of the extracted core with ngspice's show command, at zero RF and 150 ns after a step to +5 dBm at 77 GHz, and every unit sink's current; its post step names each device from its nets and the schematic. Both references are now plain diodes, because a low-voltage cascode reference needs its vgs above both saturation voltages; the mirrors on iref sit at gm/id 11, the vbp mirrors at 14, the control sinks and their diode at 11, the CMFB pair at 26, vcn about 30 mV higher and vcp about 25 mV lower, and the unit sinks at gm/id 11 and 3 µm ("Design failures", sections "Bias reference cascodes in triode" to "Saturation margin at +5 dBm out of reach").
     - Project rows saturation_margin (at least 50 mV, at zero RF and at +5 dBm) and sink_current (within 20% of 0.625 µA) at every corner; tests/test_headroom.py.
     - Partly met. On the extracted core of 65c34e6 the least margin read −36.1, 20.1, −176.4 and −129.0 mV at zero RF at typical, slow_cold, fast_hot and slow_hot, and the unit sinks 0.581 to 1.082 µA (73.2% off at worst); on that of ebafb0a the margin reads 63.8, 56.1, 51.8 and 52.8 mV at zero RF and 16.1, 31.4, −29.4 and −108.7 mV at +5 dBm, and the unit sinks 0.541 to 0.739 µA (18.2% off at worst, at fast_hot) (`signoff sim signoff/sigil_watch.toml headroom --corner typical,slow_cold,fast_hot,slow_hot --samples 0`). sink_current is met; saturation_margin is met at zero RF and missed at +5 dBm, in the OTA's output stack, and stands in signoff/pending. The rows that the change could move were run again on ebafb0a: pm_dm 86.7 to 87.9°, pm_cm 69.7 to 74.8° (76.6 to 81.4° in the clean-clone run of ab75d55), power 185.9 µW at typical (200.0), startup 0.91 to 1.26 µs, iref_headroom 0.692 V at worst, S11 −12.03 dB and pad_loss 1.911 dB at worst, and with the loop spread −10.89 dB and 1.992 dB; offset 3.55 mV over 30 samples and 3.50 mV over 100 (3.25 and 3.65 mV in the clean-clone run of ab75d55, and 3.66 and 3.20 mV on f8190f7, whose control sinks sat at gm/id 12), where the schematic reads 2.99 mV over the same 30 seeds against 3.07 mV for the design of 9eef59a (`signoff sim signoff/sigil_watch.toml offset --corner typical --samples 30 --schematic`), so the design's offset is unchanged and the draws moved with the extracted netlist's new device order; `signoff run signoff/sigil_core.toml` passed, and the planted fault tests/faults/startup_dead_bias.patch, rebased on the new bias, still fails startup at every corner (settle_us failed, common mode 0.40 to 0.91 V). detect at typical and slow_hot reads conformance 0.098 and 2.624 dB (0.094 and 2.653 dB in the clean-clone run of ab75d55), function_typical 7.087 mV (7.023) and the smallest step 6.783 and 3.915 mV (6.742 and 3.890) (`signoff sim signoff/sigil_watch.toml detect --corner typical,slow_hot --samples 0` on ebafb0a); detect at slow_cold and fast_hot, flat, the model bench and the other four planted faults were not run on the new design, and the law was not refitted. In .ci/run on a clean clone of 54a3e72 every row is met at every corner but conformance at slow_hot and saturation_margin at +5 dBm (16.1, 31.4, −29.4 and −108.7 mV), with saturation_margin at zero RF 63.8, 56.1, 51.8 and 52.8 mV, sink_current 18.2% at worst, offset 3.35 mV over 30 samples and 3.09 mV over 100, pm_cm 69.7° at worst and power 185.9 µW, and the five planted faults are caught.
