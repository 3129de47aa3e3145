* sigil-watch model: input network from the pad to q1's junction, circuit biased
.include header.spice
.include cells.spice
.include top.spice
.include harness.sp


vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* 50 ohm source, open-circuit voltage 1
vsource source 0 dc 0 ac 1
rsource source rfin 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save xdut.b1 xdut.xcore.e1 outp outn xdut.xcore.nsink xdut.xcore.e2 vdd
op
let vdd_v = v(vdd)
let common_v = (v(outp) + v(outn))/2
let nsink_v = v(xdut.xcore.nsink)
let e1_v = v(xdut.xcore.e1)
let e2_v = v(xdut.xcore.e2)
print vdd_v common_v nsink_v e1_v e2_v

* a quarter of a gigahertz a step, 70 to 84 ghz
ac lin 57 70e9 84e9
write network.raw v(xdut.b1) v(xdut.xcore.e1)
quit
.endc
.end
