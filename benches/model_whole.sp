* sigil-watch model: whole circuit on transistors at one level, from zero rf
.include header.spice
.include cells.spice
.include top.spice
.include harness.sp

.param pin=-10
.param freq=77e9
.param points=12
.param zero_dwell=20n
.param dwell=100n
.param edge=1n
.param amplitude={sqrt(0.4*pwr(10,pin/10))}

* trapezoidal steps of a twelfth of the carrier's cycle, the carrier prewarped for them
.option reltol=2e-4 trtol=50 method=trap klu
.param step={cycle_step(freq,points)}
.param drive_freq={prewarp(freq,step)}
.param seen_hz={seen(drive_freq,step)}

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

venv env 0 pwl(0 0 {zero_dwell} 0 {zero_dwell+edge} {amplitude})
vcarrier carrier 0 sin(0 1 {drive_freq})
brf source 0 v = v(env)*v(carrier)
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p
boutput output 0 v = v(outp) - v(outn)

.meas tran out_zero avg v(output) from={0.6*zero_dwell} to={zero_dwell}
.meas tran out_level avg v(output) from={zero_dwell+0.8*dwell} to={zero_dwell+dwell}
.meas tran early_level avg v(output) from={zero_dwell+0.8*dwell} to={zero_dwell+0.9*dwell}
.meas tran late_level avg v(output) from={zero_dwell+0.9*dwell} to={zero_dwell+dwell}
.meas tran pin_dbm param='pin'
.meas tran stop_s param='zero_dwell+dwell'
.meas tran freq_hz param='seen_hz'
.meas tran drive_hz param='drive_freq'

.save v(output) v(outp) v(outn)
.tran 1n {zero_dwell+dwell} 0 {step}

.control
set num_threads=1
op
let common_v = (v(outp) + v(outn))/2
print common_v
run
rusage all
linearize v(output)
write whole.raw v(output)
quit
.endc
.end
