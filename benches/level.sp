* sigil-watch level: zero rf, then one power level at one frequency
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2
.param pin=-10
.param freq=77e9
.param points=12
.param zero_dwell=40n
.param dwell=250n
.param edge=1n
* no blank inside this expression, or signoff sim takes the deck for one that never uses pin
.param amplitude={sqrt(0.4*pwr(10,pin/10))}

* trapezoidal steps of a twelfth of the carrier's cycle, the carrier prewarped for them
.option reltol=2e-4 trtol=50 method=trap klu
.param step={cycle_step(freq,points)}
.param drive_freq={prewarp(freq,step)}
.param seen_hz={seen(drive_freq,step)}

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* the step from zero rf is the largest, so the level dwells longer than in detect
venv env 0 pwl(0 0 {zero_dwell} 0 {zero_dwell+edge} {amplitude})
vcarrier carrier 0 sin(0 1 {drive_freq})
brf source 0 v = v(env)*v(carrier)
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p
boutput output 0 v = v(outp) - v(outn)
bemitters emitters 0 v = v(xdut.xcore.e1) - v(xdut.xcore.e2)

.meas tran out_zero avg v(output) from={0.8*zero_dwell} to={zero_dwell}
.meas tran emit_zero avg v(emitters) from={0.8*zero_dwell} to={zero_dwell}
.meas tran out_level avg v(output) from={zero_dwell+0.8*dwell} to={zero_dwell+dwell}
.meas tran emit_level avg v(emitters) from={zero_dwell+0.8*dwell} to={zero_dwell+dwell}
.meas tran early_level avg v(output) from={zero_dwell+0.8*dwell} to={zero_dwell+0.9*dwell}
.meas tran late_level avg v(output) from={zero_dwell+0.9*dwell} to={zero_dwell+dwell}

.meas tran stop_s param='zero_dwell+dwell'
.meas tran freq_hz param='seen_hz'
.meas tran drive_hz param='drive_freq'
.save v(outp) v(outn) v(output) v(emitters)
.tran 1n {zero_dwell+dwell} 0 {step}

.control
set num_threads=1
run
rusage all
linearize v(outp) v(outn) v(output) v(emitters)
write level.raw
quit
.endc
.end
