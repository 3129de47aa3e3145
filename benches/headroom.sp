* sigil-watch headroom: every core mos at zero rf and at +5 dbm, 77 ghz
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2
.param freq=77e9
.param pin=5
.param points=8
* The outputs slew for about 60 ns from zero rf to +5 dbm and then settle on a time constant near 15 ns, slower at slow_hot.
.param dwell=150n
.param edge=1n

* trapezoidal steps of an eighth of the carrier's cycle, the carrier prewarped for them, as in detect
.option reltol=2e-4 trtol=50 method=trap klu
.param step={cycle_step(freq,points)}
.param drive_freq={prewarp(freq,step)}

.func peak(dbm) {sqrt(0.4*pwr(10, dbm/10))}

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

venv env 0 pwl(0 0 {edge} {peak(pin)})
vcarrier carrier 0 sin(0 1 {drive_freq})
brf source 0 v = v(env)*v(carrier)
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p
boutput output 0 v = v(outp) - v(outn)
bemitters emitters 0 v = v(xdut.xcore.e1) - v(xdut.xcore.e2)

* settling over the last fifth of the dwell
.meas tran output_v avg v(output) from={0.8*dwell} to={dwell}
.meas tran emitters_v avg v(emitters) from={0.8*dwell} to={dwell}
.meas tran early_v avg v(output) from={0.8*dwell} to={0.9*dwell}
.meas tran late_v avg v(output) from={0.9*dwell} to={dwell}
.meas tran stop_s param='dwell'
.tran 1n {dwell} 0 {step}

* The devices' own operating-point outputs are read with show, whose default layout cuts names at 20 characters;
* altshow prints one device at a time with its whole name. Each listing goes to a file of its own, so that its
* "model = ..." lines are not taken for figures.
.control
set num_threads=1
set altshow

* zero rf
op
let vdd_v = v(vdd)
let common_v = (v(outp) + v(outn))/2
let nsink_v = v(xdut.xcore.nsink)
let e1_v = v(xdut.xcore.e1)
let e2_v = v(xdut.xcore.e2)
print vdd_v common_v nsink_v e1_v e2_v
show n : vds vdss ids > zero.show

* +5 dbm, the devices as they stand at the last timepoint
save v(output) v(emitters)
run
show n : vds vdss ids > rf.show
write headroom.raw v(output) v(emitters)
quit
.endc
.end
