* sigil-watch supply carrier: -20 dbm at 77 ghz with 10 mV of 10 mhz sine on vdd
.include harness.sp
.include ../design/sigil_watch.sp

* The check of the supply bench's zero-RF method, run once at typical outside the sign-off: the carrier and the
* ripple start together, 300 ns settle them, and the post step fits the ripple over the last two periods.
.param vdd=1.2
.param freq=77e9
.param pin=-20
.param ripple=10m
.param ripple_hz=1e7
.param quiet=20n
.param settle=300n
.param edge=1n
.param stop={quiet + settle + 2/ripple_hz}

* trapezoidal steps of an eighth of the carrier's cycle, the carrier prewarped for them, as in detect
.option reltol=2e-4 trtol=50 method=trap klu
.param points=8
.param step={cycle_step(freq,points)}
.param drive_freq={prewarp(freq,step)}

vdd vdd 0 sin({vdd} {ripple} {ripple_hz} {quiet})
vref supply 0 {vdd}
xref supply iref reference_source

venv env 0 pwl(0 0 {quiet} 0 {quiet+edge} {sqrt(0.4*pwr(10, pin/10))})
vcarrier carrier 0 sin(0 1 {drive_freq})
brf source 0 v = v(env)*v(carrier)
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

.meas tran stop_s param='stop'
.meas tran ripple_hz param='ripple_hz'
.meas tran start_s param='quiet + settle'
.save v(vdd) v(outp) v(outn)
.tran 1n {stop} 0 {step}

.control
set num_threads=1
run
rusage all
linearize v(vdd) v(outp) v(outn)
write supply_carrier.raw v(vdd) v(outp) v(outn)
quit
.endc
.end
