Design review
=============

The plan was reviewed before any design work, by reading the specification, the plan and the kit's model files and by hand calculation.
A second review of the plan added S1 to S3.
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
     - Rectifier alone: σ 0.687 mV, 3σ 2.06 mV (`make budget`, rectifier_offset at typical, on the top level's own base network). Offset row: 3σ 3.78 mV against ±4 mV, met (signoff run, typical, 30 samples).
   * - R2
     - Input network: the HBT array and a wide termination leave S11 near −5 dB, and over 2.7 dB of loss from the pad to Q1's junction fails function_typical.
     - high
     - A shunt stub of 46 pH at the termination node and a fixed 70 Ω, 150 µm feed line in pad_feed.sp, every element at Q 15.
     - s11 row at every corner; loss_db printed by the s11 bench and held by the pad_loss row; function_typical.
     - Met. S11 −19.5, −15.3 and −15.4 dB and loss 0.88, 1.49 and 0.46 dB at typical, slow_cold and fast_hot; function_typical 6.82 mV (signoff run).
   * - R3
     - Transient length: the closed-loop pole and a 77 GHz carrier make detect far longer than its budget.
     - high
     - R1 of 100 kΩ, filters at 0.7 and 2.1 pF, Cf reduced to 0.3 pF so that each level settles within 1% in about 130 ns, dwell of 160 ns a level, integration at 12 points a carrier cycle.
     - detect prints each level's drift over the last fifth of its dwell and the seconds per timepoint; CI's total time.
     - Measured, over the plan's budget. 2.2 to 2.5 ms a timepoint; detect 34 to 37 min a corner against 10, flat 24 to 26 min against 6, and 38 min for the whole CI run (.ci/run on a clean clone, all corners). The worst drift over a last fifth is 1.57 mV at +5 dBm at slow_cold, 0.4% of the reading. Both budgets are listed in signoff/pending.
   * - R4
     - Conformance at the rsil crossings (rsil bcs at −40 °C, wcs at 125 °C) reaches −1.6 and +1.3 dB at +5 dBm from the termination alone.
     - medium
     - None in this circuit: the termination stays rsil as the specification names it, and every other term is held within ±0.4 dB.
     - detect at the two crossings.
     - Not run yet, and listed in signoff/pending.
   * - R5
     - Common-mode loop with two low poles, from the rhigh sensing and the large fold sinks.
     - medium
     - cap_cmim across each rhigh, and an error amplifier that steers a separate share of the fold current through small devices while the large sinks sit on a bias gate.
     - pm_cm row at every corner.
     - Met. pm_cm 77.0°, 72.1° and 87.3° at typical, slow_cold and fast_hot (signoff run).
   * - R6
     - Error paths that pass silently: an operating point that fell back to a transient, and a rawfile cut short or ending before its stop time.
     - medium
     - Every post script checks the log, and the rawfile reader requires the stop time.
     - pytest: test_transient_op_fallback_fails, test_timestep_too_small_fails, test_truncated_file_fails, test_aborted_run_is_short.
     - Passing (`make test`).
   * - R7
     - The ota's offset is doubled at the emitters by the noise gain of 2.
     - medium
     - Input pair sized for 0.25 mV σ at its own input.
     - offset row.
     - Open. The gain stage adds about 1.0 mV σ at the emitters against the 0.57 mV that the budget allows it, so σ is 1.25 mV against 1.1 mV; the offset row still holds at 3.78 mV (signoff run, typical, 30 samples). Listed in signoff/pending.
   * - R8
     - Output polarity: read literally, the plan gave a falling output.
     - low
     - outp − outn = (R2/R1)·(V(e1) − V(e2)), with outn the output whose R2 returns to the node fed by e1.
     - function row; pytest test_swapped_polarity_is_caught and test_swapped_polarity_fails_the_fit.
     - Met. The smallest step is 5.08 mV at fast_hot (signoff run); the pytest cases pass.
   * - R9
     - The law with G, n and VT has a singular Jacobian.
     - low
     - The fit takes only A, b and c of V = A·ln I0(b·√P) + c.
     - pytest test_fit_recovers_constants_and_inverts and test_fit_with_seeded_noise.
     - Passing (`make test`).
   * - S1
     - No simulation held the series inductance of the RF wiring to Q1's array, which alone can raise the junction voltage by about 2 dB and detune the match.
     - high
     - Estimated wiring of 15 pH in the base and 10 pH in the emitter path, each at Q 12, is part of the top level and the rectifier, so every RF bench has it; the stub was sized with it in place. The values are to be replaced from the layout.
     - s11 row and pad_loss row at every corner, detect and flat.
     - Fixed with estimates. S11 and pad loss are met at every corner with the wiring in place (signoff run); the values await the layout.
   * - S2
     - Equal feedback resistors draw the same current from emitters with 10 and 30 µA sinks, an offset of about 1.9 mV that moves with the corner.
     - medium
     - Two balance branches of R1 plus R2 from e2, one to each output, so both emitters lose the same fraction of their sink current.
     - offset_nominal row (±1 mV without mismatch, every corner); the planted fault tests/faults/balance_on_e1.patch must fail it.
     - Fixed. offset_nominal is −0.004, −0.003 and −0.005 mV at typical, slow_cold and fast_hot; the planted fault moves it to +5.9 mV (offset bench, typical), and the fault check passes (signoff run).
   * - S3
     - The iref pin had no voltage limit, and an ideal bench source delivers 10 µA at any pin voltage, where a chip's PMOS reference would leave saturation.
     - medium
     - The pin is limited to vdd − 0.3 V at every corner (stated with the ports in the README), and every bench feeds it from a PMOS mirror on vdd with a 10 MΩ source resistance.
     - iref_headroom row at every corner, from the power bench.
     - Fixed. vdd − V(iref) is 0.88, 0.71 and 1.06 V at typical, slow_cold and fast_hot (signoff run).
