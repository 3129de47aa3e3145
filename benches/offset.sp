* sigil-watch offset: zero rf output offset referred to the emitters
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source
rsource rfin 0 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p
bvos vos 0 v = {1000/core_gain}*(v(outp) - v(outn))
bemitters emitters 0 v = 1000*(v(xdut.xcore.e1) - v(xdut.xcore.e2))

.control
set num_threads=1
op
let vos_mv = v(vos)
let emitters_mv = v(emitters)
print vos_mv emitters_mv
quit
.endc
.end
