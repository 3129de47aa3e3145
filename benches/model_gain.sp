* sigil-watch model: gain stage in place, dc gain and step from a current into e1, zero rf
.include header.spice
.include cells.spice
.include top.spice
.include harness.sp

.param probe_ua=0
.param step_ua=0.4
.param step_time=50n
.param edge=1n

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source
rsource rfin 0 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p
boutput output 0 v = v(outp) - v(outn)

* 0.4 ua into e1 moves the emitters by about a millivolt
iprobe 0 xdut.xcore.e1 pwl(0 {probe_ua*1u} {step_time} {probe_ua*1u} {step_time+edge} {step_ua*1u})

.meas tran step_s param='step_time'
.meas tran step_ua_set param='step_ua'

* klu, because the default solver factors the hot corners' matrix slowly
.option klu

.control
set num_threads=1
save output outp outn vdd xdut.xcore.nsink xdut.xcore.e1 xdut.xcore.e2

* zero rf
op
let out_zero = v(outp) - v(outn)
let emit_zero = v(xdut.xcore.e1) - v(xdut.xcore.e2)
let vdd_v = v(vdd)
let common_v = (v(outp) + v(outn))/2
let nsink_v = v(xdut.xcore.nsink)
let e1_v = v(xdut.xcore.e1)
let e2_v = v(xdut.xcore.e2)
print vdd_v common_v nsink_v e1_v e2_v out_zero emit_zero

* probe held on
alterparam probe_ua=0.4
reset
op
let out_on = v(outp) - v(outn)
let emit_on = v(xdut.xcore.e1) - v(xdut.xcore.e2)
print out_on emit_on

* step
alterparam probe_ua=0
reset
tran 1n 3u
rusage all
linearize output
write gain.raw output
quit
.endc
.end
