* run at ss, 1.08 V, -40 C, res bcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.option seed=7 reltol=1e-4 method=gear
.temp -40
.param vdd=1.08
.subckt inner a b
.param vdd=0.5
r1 a b 1k
.ends inner
.param vdd=1.2
.param pin=-10 freq=77e9
.param dwell=250n zero_dwell=40n
vdd vdd 0 {vdd}
.control
let vdd = 3
.endc
.param vdd=1.08
.param pin=-20
.param freq=82e9
.end
