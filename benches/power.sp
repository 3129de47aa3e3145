* sigil-watch power: supply and reference current at zero rf, from a transient
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source
viref iref irefpin 0
rsource rfin 0 50

xdut vdd 0 irefpin rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

.meas tran supply_ua avg par('-1e6*i(vdd)') from=1u to=2u
.meas tran iref_ua avg par('1e6*i(viref)') from=1u to=2u
.meas tran total_uw param='(supply_ua + iref_ua)*vdd'
.meas tran iref_headroom_v avg par('vdd - v(irefpin)') from=1u to=2u

* operating point
.meas tran vdd_v avg v(vdd) from=1u to=2u
.meas tran common_v avg par('(v(outp) + v(outn))/2') from=1u to=2u
.meas tran nsink_v avg v(xdut.xcore.nsink) from=1u to=2u
.meas tran e1_v avg v(xdut.xcore.e1) from=1u to=2u
.meas tran e2_v avg v(xdut.xcore.e2) from=1u to=2u

.tran 2n 2u
* klu, because the default solver factors the hot corners' matrix slowly
.option klu

.control
set num_threads=1
run
quit
.endc
.end
