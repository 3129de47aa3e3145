Corner crossings
================

The locked corners skew the passives together with the transistors.
slow_cold takes res bcs and cap wcs with the slow MOS and HBT at 1.08 V and −40 °C, and fast_hot takes res wcs and cap bcs with the fast devices at 1.32 V and 125 °C.
rsil's +3100 ppm/K then moves the termination furthest from 50 Ω, to 34.9 Ω at slow_cold and 75.2 Ω at fast_hot.
The crossings below skew res and cap the other way from the MOS and HBT, and are run once outside CI on the short benches (s11, loops, offset, power and startup) and the model bench, whose rectifier run is the rectifier's own, with the extracted core.

benches/crossings.toml includes the sign-off configuration and adds the four corners.
It is kept out of signoff/ so that CI does not run it.
`make crossings` runs each of these benches at the four corners with `signoff sim`, one bench a call, into build/crossings.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 18 6 6 6 6 7 7 8 36

   * - corner
     - MOS
     - HBT
     - res
     - cap
     - vdd
     - temp
     - rsil
     - case
   * - slow_cold_crossed
     - ss
     - wcs
     - wcs
     - bcs
     - 1.08 V
     - −40 °C
     - 45.7 Ω
     - The slow devices of slow_cold with the capacitors 10% small and a termination near 50 Ω, which moves the input match and the loop poles the other way from slow_cold.
   * - slow_hot_crossed
     - ss
     - wcs
     - wcs
     - bcs
     - 1.08 V
     - 125 °C
     - 75.2 Ω
     - fast_hot's termination with the slow devices at the low supply, where the loop gain is lowest and the junction sees the highest source impedance.
   * - fast_hot_crossed
     - ff
     - bcs
     - bcs
     - wcs
     - 1.32 V
     - 125 °C
     - 57.4 Ω
     - The fast devices of fast_hot with the capacitors 10% large, which puts the loop poles lowest while the loop gain is low.
   * - fast_cold_crossed
     - ff
     - bcs
     - bcs
     - wcs
     - 1.08 V
     - −40 °C
     - 34.9 Ω
     - slow_cold's termination with the fast devices and the largest coupling capacitor, at the low supply.

The rsil column is the termination's resistance from an operating point of the rsil device alone (4.5 µm by 31.47 µm) with the kit's resistor corner at that temperature, a design run that is not kept as a bench.

Results
-------

Every figure in the table below comes from `make crossings`, that is `signoff sim benches/crossings.toml BENCH --corner slow_cold_crossed,slow_hot_crossed,fast_hot_crossed,fast_cold_crossed --samples 0 -j 2 --out build/crossings/BENCH` for the bench named in the first column, on the extracted core of d04e395.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - bench, figure (row)
     - limit
     - slow_cold_crossed
     - slow_hot_crossed
     - fast_hot_crossed
     - fast_cold_crossed
   * - s11, worst_db (s11)
     - ≤ −8 dB
     - −15.30
     - −16.12
     - −14.53
     - −16.07
   * - s11, loss_db (pad_loss)
     - ≤ 2 dB
     - 1.38
     - 0.89
     - −0.32
     - 0.49
   * - loops, pm_dm_deg (pm_dm)
     - ≥ 50°
     - 85.7
     - 86.4
     - 87.0
     - 86.2
   * - loops, pm_cm_deg (pm_cm)
     - ≥ 50°
     - 75.7
     - 80.4
     - 78.9
     - 74.8
   * - offset, vos_mv (offset_nominal)
     - ±1 mV
     - 0.0001
     - −0.0020
     - 0.0002
     - 0.0003
   * - power, iref_headroom_v (iref_headroom)
     - ≥ 0.3 V
     - 0.710
     - 0.760
     - 1.061
     - 0.771
   * - startup, settle_us (startup)
     - ≤ 20 µs
     - 1.52
     - 1.04
     - 0.72
     - 0.93
   * - model, err_db (model)
     - ≤ 1 dB
     - 0.115
     - 0.137
     - 0.217
     - 0.224
   * - model, lag_ns (model_lag)
     - ≤ 50 ns
     - 19.1
     - 28.1
     - 27.1
     - 19.8
   * - power, total_uw (power, held at typical only)
     - ≤ 240 µW
     - 163.3
     - 178.3
     - 249.1
     - 172.1

Every row that holds at every corner is met at the four crossings, model and model_lag included, and s11 also meets its −12 dB stretch row.
The worst S11 and the highest loss, −14.53 dB and 1.38 dB, are better than the −12.41 dB at fast_hot and the 1.47 dB at slow_cold that the s11 bench gives on the same netlist.
With the earlier input network (a 30 Ω, 250 µm line, a 21 pH stub and no pad stub, on e48d18a), S11 read −12.12 to −12.93 dB and the loss −0.60 to 1.26 dB at these corners, and fast_cold_crossed, which differs from slow_cold only in the MOS and HBT skew, was 2.4 dB better than slow_cold.
The lowest pm_cm, 74.8° at fast_cold_crossed, is 1.8° under slow_cold's.

The power figure is the supply and reference current times vdd, so at fast_hot_crossed it is taken at 1.32 V.
The power row is held at typical only, but `signoff sim` judges each row at the corners that it is given, so it reports the row as missed there and `make crossings` ends with an error after all six benches have run.

The model bench runs the rectifier and its sink bias alone over six levels, the input network's AC response and the gain stage's operating points and step, fits the model and compares it with the whole circuit at −10 dBm.
Its whole-circuit transient at fast_hot_crossed costs about 18 ms a timepoint against 2.5 ms at the locked corners (a 30 ns cut of it took 511 s for 27 731 timepoints with 2.3 iterations each and none rejected), so it did not finish within the 20 minutes that signoff/sigil_watch.toml gives the model bench.
benches/crossings.toml therefore adds model_long, the same command with 90 minutes, which `make crossings` runs.
The model figures at fast_hot_crossed come from `signoff sim benches/crossings.toml model_long --corner fast_hot_crossed --samples 0 -j 1`, whose whole-circuit transient took 2533 s for 110 891 timepoints, 22.8 ms each, at low priority beside a sign-off run; those of the other three crossings come from the model bench itself, before model_long was added.
The rectifier's fit is worst at the hot crossings, 0.309 dB at slow_hot_crossed and 0.378 dB at fast_hot_crossed against at most 0.017 dB at the cold ones, and the model still reads within 0.224 dB of the transistors at every crossing.

detect and flat were not run at these corners, because they take about 20 and 9 min a corner.
