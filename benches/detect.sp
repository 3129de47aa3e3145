* sigil-watch detect: zero rf, then -20 to +5 dbm in 5 db steps at 77 ghz
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2
.param freq=77e9
.param dwell=400n
.param edge=2n

* available power p gives an open-circuit peak of sqrt(8*50*p)
.func peak(dbm) {sqrt(0.4*pwr(10, dbm/10))}

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

venv env 0 pwl(0 0 {dwell} 0 {dwell+edge} {peak(-20)} {2*dwell} {peak(-20)} {2*dwell+edge} {peak(-15)}
+ {3*dwell} {peak(-15)} {3*dwell+edge} {peak(-10)} {4*dwell} {peak(-10)} {4*dwell+edge} {peak(-5)}
+ {5*dwell} {peak(-5)} {5*dwell+edge} {peak(0)} {6*dwell} {peak(0)} {6*dwell+edge} {peak(5)})
vcarrier carrier 0 sin(0 1 {freq})
brf source 0 v = v(env)*v(carrier)
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

* level averages over the last fifth of each dwell, and the drift across it
.meas tran out0 avg v(outp,outn) from={1*dwell-0.2*dwell} to={1*dwell}
.meas tran emit0 avg v(xdut.xcore.e1,xdut.xcore.e2) from={1*dwell-0.2*dwell} to={1*dwell}
.meas tran early0 avg v(outp,outn) from={1*dwell-0.2*dwell} to={1*dwell-0.1*dwell}
.meas tran late0 avg v(outp,outn) from={1*dwell-0.1*dwell} to={1*dwell}
.meas tran out1 avg v(outp,outn) from={2*dwell-0.2*dwell} to={2*dwell}
.meas tran emit1 avg v(xdut.xcore.e1,xdut.xcore.e2) from={2*dwell-0.2*dwell} to={2*dwell}
.meas tran early1 avg v(outp,outn) from={2*dwell-0.2*dwell} to={2*dwell-0.1*dwell}
.meas tran late1 avg v(outp,outn) from={2*dwell-0.1*dwell} to={2*dwell}
.meas tran out2 avg v(outp,outn) from={3*dwell-0.2*dwell} to={3*dwell}
.meas tran emit2 avg v(xdut.xcore.e1,xdut.xcore.e2) from={3*dwell-0.2*dwell} to={3*dwell}
.meas tran early2 avg v(outp,outn) from={3*dwell-0.2*dwell} to={3*dwell-0.1*dwell}
.meas tran late2 avg v(outp,outn) from={3*dwell-0.1*dwell} to={3*dwell}
.meas tran out3 avg v(outp,outn) from={4*dwell-0.2*dwell} to={4*dwell}
.meas tran emit3 avg v(xdut.xcore.e1,xdut.xcore.e2) from={4*dwell-0.2*dwell} to={4*dwell}
.meas tran early3 avg v(outp,outn) from={4*dwell-0.2*dwell} to={4*dwell-0.1*dwell}
.meas tran late3 avg v(outp,outn) from={4*dwell-0.1*dwell} to={4*dwell}
.meas tran out4 avg v(outp,outn) from={5*dwell-0.2*dwell} to={5*dwell}
.meas tran emit4 avg v(xdut.xcore.e1,xdut.xcore.e2) from={5*dwell-0.2*dwell} to={5*dwell}
.meas tran early4 avg v(outp,outn) from={5*dwell-0.2*dwell} to={5*dwell-0.1*dwell}
.meas tran late4 avg v(outp,outn) from={5*dwell-0.1*dwell} to={5*dwell}
.meas tran out5 avg v(outp,outn) from={6*dwell-0.2*dwell} to={6*dwell}
.meas tran emit5 avg v(xdut.xcore.e1,xdut.xcore.e2) from={6*dwell-0.2*dwell} to={6*dwell}
.meas tran early5 avg v(outp,outn) from={6*dwell-0.2*dwell} to={6*dwell-0.1*dwell}
.meas tran late5 avg v(outp,outn) from={6*dwell-0.1*dwell} to={6*dwell}
.meas tran out6 avg v(outp,outn) from={7*dwell-0.2*dwell} to={7*dwell}
.meas tran emit6 avg v(xdut.xcore.e1,xdut.xcore.e2) from={7*dwell-0.2*dwell} to={7*dwell}
.meas tran early6 avg v(outp,outn) from={7*dwell-0.2*dwell} to={7*dwell-0.1*dwell}
.meas tran late6 avg v(outp,outn) from={7*dwell-0.1*dwell} to={7*dwell}

.meas tran stop_s find time at={7*dwell}
.save v(outp) v(outn) v(xdut.xcore.e1) v(xdut.xcore.e2)
.tran 1n {7*dwell} 0 {1/(16*freq)}

.control
set num_threads=1
run
linearize v(outp) v(outn) v(xdut.xcore.e1) v(xdut.xcore.e2)
write detect.raw
quit
.endc
.end
