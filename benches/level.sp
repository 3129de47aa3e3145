* sigil-watch level: zero rf, then one power level at one frequency
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2
.param pin=-10
.param freq=77e9
.param dwell=400n
.param edge=2n
.param amplitude={sqrt(0.4*pwr(10, pin/10))}

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* the step from zero rf is the largest, so the level dwells twice
venv env 0 pwl(0 0 {dwell} 0 {dwell+edge} {amplitude})
vcarrier carrier 0 sin(0 1 {freq})
brf source 0 v = v(env)*v(carrier)
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

.meas tran out_zero avg v(outp,outn) from={0.8*dwell} to={dwell}
.meas tran emit_zero avg v(xdut.xcore.e1,xdut.xcore.e2) from={0.8*dwell} to={dwell}
.meas tran out_level avg v(outp,outn) from={2.6*dwell} to={3*dwell}
.meas tran emit_level avg v(xdut.xcore.e1,xdut.xcore.e2) from={2.6*dwell} to={3*dwell}
.meas tran drift_level avg v(outp,outn) from={2.8*dwell} to={3*dwell}

.meas tran stop_s find time at={3*dwell}
.save v(outp) v(outn) v(xdut.xcore.e1) v(xdut.xcore.e2)
.tran 1n {3*dwell} 0 {1/(16*freq)}

.control
set num_threads=1
run
linearize v(outp) v(outn) v(xdut.xcore.e1) v(xdut.xcore.e2)
write level.raw
quit
.endc
.end
