* sigil-watch detect: zero rf, then -20 to +5 dbm in 5 db steps at 77 ghz
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2
.param freq=77e9
* 8 points a carrier cycle, prewarped, read within 0.07 dB of 12 at typical and fast_hot and closer to the 48-point
* reference at slow_cold and slow_hot, for two thirds of the timepoints (datasheet, "Simulation uncertainty")
.param points=8
* The zero-RF level starts from the operating point, so it needs only its window.
* 80 ns a level read within 0.07 dB of 160 ns at slow_cold on an earlier circuit (Design failures, "Detect over its CPU
* budget"); the datasheet's comparison with the 48-point reference states what the dwell leaves now.
.param zero_dwell=20n
.param dwell=80n
.param edge=1n

* trapezoidal steps of an eighth of the carrier's cycle, the carrier prewarped for them
* Gear damps the carrier at the junction and the default reltol moves the rectified level by tens of percent, so both are set here over the sign-off defaults.
.option reltol=2e-4 trtol=50 method=trap klu
.param step={cycle_step(freq,points)}
.param drive_freq={prewarp(freq,step)}
.param seen_hz={seen(drive_freq,step)}

* available power p gives an open-circuit peak of sqrt(8*50*p)
.func peak(dbm) {sqrt(0.4*pwr(10, dbm/10))}
.func finish(level) {zero_dwell + level*dwell}

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

venv env 0 pwl(0 0 {zero_dwell} 0 {zero_dwell+edge} {peak(-20)} {finish(1)} {peak(-20)}
+ {finish(1)+edge} {peak(-15)} {finish(2)} {peak(-15)} {finish(2)+edge} {peak(-10)} {finish(3)} {peak(-10)}
+ {finish(3)+edge} {peak(-5)} {finish(4)} {peak(-5)} {finish(4)+edge} {peak(0)} {finish(5)} {peak(0)}
+ {finish(5)+edge} {peak(5)})
vcarrier carrier 0 sin(0 1 {drive_freq})
brf source 0 v = v(env)*v(carrier)
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p
boutput output 0 v = v(outp) - v(outn)
bemitters emitters 0 v = v(xdut.xcore.e1) - v(xdut.xcore.e2)

* each level over the last fifth of its dwell, and its two halves for the drift
.meas tran out0 avg v(output) from={0.8*zero_dwell} to={zero_dwell}
.meas tran emit0 avg v(emitters) from={0.8*zero_dwell} to={zero_dwell}
.meas tran early0 avg v(output) from={0.8*zero_dwell} to={0.9*zero_dwell}
.meas tran late0 avg v(output) from={0.9*zero_dwell} to={zero_dwell}
.meas tran out1 avg v(output) from={finish(1)-0.2*dwell} to={finish(1)}
.meas tran emit1 avg v(emitters) from={finish(1)-0.2*dwell} to={finish(1)}
.meas tran early1 avg v(output) from={finish(1)-0.2*dwell} to={finish(1)-0.1*dwell}
.meas tran late1 avg v(output) from={finish(1)-0.1*dwell} to={finish(1)}
.meas tran out2 avg v(output) from={finish(2)-0.2*dwell} to={finish(2)}
.meas tran emit2 avg v(emitters) from={finish(2)-0.2*dwell} to={finish(2)}
.meas tran early2 avg v(output) from={finish(2)-0.2*dwell} to={finish(2)-0.1*dwell}
.meas tran late2 avg v(output) from={finish(2)-0.1*dwell} to={finish(2)}
.meas tran out3 avg v(output) from={finish(3)-0.2*dwell} to={finish(3)}
.meas tran emit3 avg v(emitters) from={finish(3)-0.2*dwell} to={finish(3)}
.meas tran early3 avg v(output) from={finish(3)-0.2*dwell} to={finish(3)-0.1*dwell}
.meas tran late3 avg v(output) from={finish(3)-0.1*dwell} to={finish(3)}
.meas tran out4 avg v(output) from={finish(4)-0.2*dwell} to={finish(4)}
.meas tran emit4 avg v(emitters) from={finish(4)-0.2*dwell} to={finish(4)}
.meas tran early4 avg v(output) from={finish(4)-0.2*dwell} to={finish(4)-0.1*dwell}
.meas tran late4 avg v(output) from={finish(4)-0.1*dwell} to={finish(4)}
.meas tran out5 avg v(output) from={finish(5)-0.2*dwell} to={finish(5)}
.meas tran emit5 avg v(emitters) from={finish(5)-0.2*dwell} to={finish(5)}
.meas tran early5 avg v(output) from={finish(5)-0.2*dwell} to={finish(5)-0.1*dwell}
.meas tran late5 avg v(output) from={finish(5)-0.1*dwell} to={finish(5)}
.meas tran out6 avg v(output) from={finish(6)-0.2*dwell} to={finish(6)}
.meas tran emit6 avg v(emitters) from={finish(6)-0.2*dwell} to={finish(6)}
.meas tran early6 avg v(output) from={finish(6)-0.2*dwell} to={finish(6)-0.1*dwell}
.meas tran late6 avg v(output) from={finish(6)-0.1*dwell} to={finish(6)}

.meas tran stop_s param='zero_dwell+6*dwell'
.meas tran freq_hz param='seen_hz'
.meas tran drive_hz param='drive_freq'
.save v(outp) v(outn) v(output) v(emitters)
.tran 1n {finish(6)} 0 {step}

.control
set num_threads=1
run
rusage all
linearize v(outp) v(outn) v(output) v(emitters)
write detect.raw
quit
.endc
.end
