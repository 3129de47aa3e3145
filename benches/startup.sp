* sigil-watch startup: vdd ramps from 0 in 1 us, zero rf
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2

vdd vdd 0 pwl(0 0 1u {vdd})
xref vdd iref reference_source
rsource rfin 0 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

.meas tran stop_s find time at=40u
.save v(vdd) v(outp) v(outn) v(xdut.xcore.nsink) v(xdut.xcore.e1) v(xdut.xcore.e2)
.tran 5n 40u uic

* klu, because the default solver factors the hot corners' matrix slowly
.option klu

.control
set num_threads=1
run
write startup.raw v(vdd) v(outp) v(outn) v(xdut.xcore.nsink) v(xdut.xcore.e1) v(xdut.xcore.e2)
quit
.endc
.end
