* sigil-watch s11: ac match at the pad with the circuit biased
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* 50 ohm port, open-circuit voltage 1, so the available voltage is 0.5
vsource source 0 dc 0 ac 1
rport source port 50
vport port rfin dc 0

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save rfin vport#branch xdut.b1 vdd outp outn xdut.xcore.nsink xdut.xcore.e1 xdut.xcore.e2

* operating point
op
let vdd_v = v(vdd)
let common_v = (v(outp) + v(outn))/2
let nsink_v = v(xdut.xcore.nsink)
let e1_v = v(xdut.xcore.e1)
let e2_v = v(xdut.xcore.e2)
print vdd_v common_v nsink_v e1_v e2_v

* half a gigahertz a step, so that 72, 77 and 82 ghz are points of the run
ac lin 61 62e9 92e9
write s11.raw v(rfin) i(vport)

* loss from the available voltage to q1's junction
let junction = mag(v(xdut.b1) - v(xdut.xcore.e1))
meas ac junction_72 find junction at=72e9
meas ac junction_77 find junction at=77e9
meas ac junction_82 find junction at=82e9
let loss_72_db = 20*log10(0.5/junction_72)
let loss_db = 20*log10(0.5/junction_77)
let loss_82_db = 20*log10(0.5/junction_82)
echo "loss_72_db = $&loss_72_db"
echo "loss_db = $&loss_db"
echo "loss_82_db = $&loss_82_db"
quit
.endc
.end
