Behavioural model
=================

model/sigil_watch.va is a Verilog-A model of the whole detector for system simulation.
It maps the available power at the pad, the carrier frequency and the temperature to outp and outn, with a first-order lag for the envelope.
OpenVAF compiles it (`make osdi` writes build/model/sigil_watch.osdi), and ngspice loads it with `pre_osdi`.
The model has no event functions, because OpenVAF supports only continuous-time Verilog-A.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - pin
     - input
     - available power at the pad in dBm, as a voltage to vss
   * - freq
     - input
     - carrier frequency in GHz, as a voltage to vss
   * - outp, outn
     - output
     - differential output, ideal voltage sources about the output common mode
   * - vss
     - reference
     - ground of both control voltages and of the outputs

Temperature is the simulator's.
Power and frequency are control voltages, so one deck can sweep both with `dc`.

Equations
---------

With P the available power, f the carrier in GHz and VT = kT/q:

.. math::

   v_j = 10^{H(f)/20}\sqrt{8 R_0 P}, \qquad H(f) = H_0 + H_1 (f - 77) + H_2 (f - 77)^2

   V_0 = n_A V_T \ln I_0\!\left(\frac{v_j}{n_b V_T}\right)

   \tau \frac{dV}{dt} + V = V_{os} + G V_0, \qquad V_{outp} = V_{cm} + V/2, \quad V_{outn} = V_{cm} - V/2

v_j is the amplitude across Q1's junction, and R_0 is the 50 Ω source.
ln I0 follows Abramowitz and Stegun, equations 9.8.1 and 9.8.2, whose error is under 2e-7.
For small v_j the rectifier term reduces to the square law v_j²/(4 V_T) of the Meyer detector, and for large v_j it approaches v_j less a logarithmic term.

Parameters
----------

Every parameter comes from a simulation of a block at the corner in question, in the model bench.

.. list-table::
   :header-rows: 1

   * - parameter
     - symbol
     - fitted from
   * - network_db, network_slope_db, network_curve_db
     - H_0, H_1, H_2
     - AC run of the whole circuit, biased, with the drawn core extracted: |V(b1) − V(e1)| over the source's open-circuit voltage, fitted as a quadratic in dB over 72 to 82 GHz
   * - level_n, drive_n
     - n_A, n_b
     - transient of the rectifier and its sink bias alone (schematic), driven at Q1's base from Q2's in six rising levels from 20 to 800 mV at 77 GHz; the rise of V(e1) − V(e2) against the measured junction amplitude, fitted in ratio
   * - gain, offset, common
     - G, V_os, V_cm
     - two operating points of the whole circuit with zero RF, without and with 0.4 µA into e1
   * - lag
     - τ
     - transient of the same circuit after a 0.4 µA step into e1: the time to 63% of the output's move

The rectifier run measures the junction amplitude at the carrier over the last 20 cycles of each level, because the junction's capacitive current leaves about 8% of the drive across filter_1 at 77 GHz.
Fitted against the drive instead, the model read 0.8 dB low at −10 dBm.

Model bench
-----------

The model bench is the command bench named model in signoff/sigil_watch.toml, run by `python -m sigil_watch.model`.
At each corner it runs the four block decks (benches/model_rectifier.sp, model_network.sp, model_gain.sp), fits the parameters, runs the compiled model (benches/model_sweep.sp) and a whole-circuit transient on transistors at −10 dBm and 77 GHz (benches/model_whole.sp), and prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - err_db
     - input-referred difference between the model and the transistors at −10 dBm, 77 GHz (row model, at most 1 dB)
   * - lag_ns
     - fitted envelope lag (row model_lag, the project's own, at most 50 ns)
   * - model_mv, transistor_mv
     - outp − outn of each at −10 dBm
   * - network_fit_db, rectifier_fit_db
     - worst residual of each fit
   * - the fitted parameters
     - as in the table above

Each deck's log is checked as every bench's is, the zero-RF operating point must be the intended one, and any failed simulation or fit ends the bench with a non-zero status.
The bench writes power_sweep.csv (−25 to +10 dBm in 1 dB steps at 77 GHz), frequency_sweep.csv (72 to 82 GHz in 1 GHz steps at −10 dBm) and parameters.csv into its run folder.
`make model CORNER=slow` runs it at one corner through `signoff sim` and copies those files to build/model/CORNER.

Limits of the model
-------------------

The model holds no mismatch, so its zero-RF offset is the nominal one.
The lag is that of a small step, and a large falling step of power is slower, because filter_1 then discharges through its sinks alone.
The network response is the small-signal one, and the rectifier is fitted against the junction amplitude that the network would give, so the model leaves out the change in Q1's input impedance at large levels.
