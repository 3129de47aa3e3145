* sigil-watch flat: -10 dbm at 72, 77 and 82 ghz
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2
* The first carrier settles from zero RF; the later ones are steps of a few percent and need less.
.param first=100n
.param dwell=50n
.param edge=1n
* 8 points a cycle of the fastest carrier read within 0.07 dB of 12 at every corner, for two thirds of the timepoints
.param points=8
.param amplitude={sqrt(0.4*pwr(10, -10/10))}

* trapezoidal steps of an eighth of the fastest carrier's cycle
* One step serves the three carriers, so each is prewarped by its own points a cycle.
.option reltol=2e-4 trtol=50 method=trap klu
.param step={cycle_step(82e9,points)}
.param drive72={prewarp(72e9,step)} drive77={prewarp(77e9,step)} drive82={prewarp(82e9,step)}
.param seen72={seen(drive72,step)} seen77={seen(drive77,step)} seen82={seen(drive82,step)}

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* one carrier at a time, handed over with real edges so the total envelope stays at -10 dbm
venv72 env72 0 pwl(0 0 {edge} {amplitude} {first} {amplitude} {first+edge} 0)
venv77 env77 0 pwl(0 0 {first} 0 {first+edge} {amplitude} {first+dwell} {amplitude} {first+dwell+edge} 0)
venv82 env82 0 pwl(0 0 {first+dwell} 0 {first+dwell+edge} {amplitude})
vcarrier72 carrier72 0 sin(0 1 {drive72})
vcarrier77 carrier77 0 sin(0 1 {drive77})
vcarrier82 carrier82 0 sin(0 1 {drive82})
brf source 0 v = v(env72)*v(carrier72) + v(env77)*v(carrier77) + v(env82)*v(carrier82)
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p
boutput output 0 v = v(outp) - v(outn)

* each carrier over the last fifth of its dwell, and its two halves for the drift
.meas tran out72 avg v(output) from={0.8*first} to={first}
.meas tran out77 avg v(output) from={first+0.8*dwell} to={first+dwell}
.meas tran out82 avg v(output) from={first+1.8*dwell} to={first+2*dwell}
.meas tran early72 avg v(output) from={0.8*first} to={0.9*first}
.meas tran late72 avg v(output) from={0.9*first} to={first}
.meas tran early77 avg v(output) from={first+0.8*dwell} to={first+0.9*dwell}
.meas tran late77 avg v(output) from={first+0.9*dwell} to={first+dwell}
.meas tran early82 avg v(output) from={first+1.8*dwell} to={first+1.9*dwell}
.meas tran late82 avg v(output) from={first+1.9*dwell} to={first+2*dwell}

.meas tran stop_s param='first+2*dwell'
.meas tran freq72_hz param='seen72'
.meas tran freq77_hz param='seen77'
.meas tran freq82_hz param='seen82'
.save v(outp) v(outn) v(output)
.tran 1n {first+2*dwell} 0 {step}

.control
set num_threads=1
run
rusage all
linearize v(outp) v(outn) v(output)
write flat.raw
quit
.endc
.end
