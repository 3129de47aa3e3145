* sigil-watch offset: zero rf output offset referred to the emitters through the gain measured in place
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2
.param probe_ua=0

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source
rsource rfin 0 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

* gain probe
* A small current into e1 moves the emitters by about a millivolt, which gives the gain from the emitters to the outputs in this sample.
iprobe 0 xdut.xcore.e1 dc {probe_ua*1u}

.control
set num_threads=1

* zero rf
op
let out_zero = v(outp) - v(outn)
let emit_zero = v(xdut.xcore.e1) - v(xdut.xcore.e2)
let vdd_v = v(vdd)
let common_v = (v(outp) + v(outn))/2
let nsink_v = v(xdut.xcore.nsink)
let e1_v = v(xdut.xcore.e1)
let e2_v = v(xdut.xcore.e2)
let emitters_mv = 1000*emit_zero
print vdd_v common_v nsink_v e1_v e2_v emitters_mv

* probe on
alterparam probe_ua=0.4
reset
op
let out_step = v(outp) - v(outn) - op1.out_zero
let emit_step = v(xdut.xcore.e1) - v(xdut.xcore.e2) - op1.emit_zero
let emit_step_mv = 1000*emit_step
let gain = out_step/emit_step
let vos_mv = 1000*op1.out_zero/gain
print emit_step_mv gain vos_mv
quit
.endc
.end
