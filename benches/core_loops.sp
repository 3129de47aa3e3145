* sigil-watch core loops: differential and common-mode loop gain of the core alone
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2
.param sv=1 si=0 side=-1

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* the base network of the top level biases b1 and b2
xbase vdd 0 b1 b2 base_network
xcore vdd 0 iref b1 b2 outp outn core
cloadp outp 0 1p
cloadn outn 0 1p

* Tian probes across the output isolation resistors
* The voltage probe sits in parallel with the isolation resistor, so the break current is the probe current plus the resistor current, taken from an identical resistor driven by the same voltage.
vprobe_p outp xcore.amp_p dc 0 ac {0.5*sv}
vprobe_n outn xcore.amp_n dc 0 ac {0.5*sv*side}
iprobe_p 0 outp dc 0 ac {0.5*si}
iprobe_n 0 outn dc 0 ac {0.5*si*side}
Xisolation_copy copy 0 0 rppd w={core_isolation_w} l={core_isolation_l}
vcopy copy 0 dc 0 ac {sv}

.control
set num_threads=1
save outp outn vprobe_p#branch vprobe_n#branch vcopy#branch vdd xcore.nsink xcore.e1 xcore.e2

* operating point
op
let vdd_v = v(vdd)
let common_v = (v(outp) + v(outn))/2
let nsink_v = v(xcore.nsink)
let e1_v = v(xcore.e1)
let e2_v = v(xcore.e2)
print vdd_v common_v nsink_v e1_v e2_v

* differential loop
ac dec 20 1e3 1e10
let v_v = v(outp) - v(outn)
let i_v = i(vprobe_p) - i(vprobe_n) - i(vcopy)
alterparam sv=0
alterparam si=1
reset
ac dec 20 1e3 1e10
let v_i = v(outp) - v(outn)
let i_i = i(vprobe_p) - i(vprobe_n)
let loop = -1/(1 - 1/(2*(ac1.i_v*v_i - ac1.v_v*i_i) + ac1.v_v + i_i))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_dm when loop_db=0 fall=1
meas ac ph_dm find loop_deg at=fc_dm
let pm_dm_deg = 180 + ph_dm
let fc_dm_mhz = fc_dm/1e6
meas ac dc_dm_db find loop_db at=1e3
echo "pm_dm_deg = $&pm_dm_deg"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "dc_dm_db = $&dc_dm_db"

* common-mode loop
alterparam side=1
alterparam si=0
alterparam sv=1
reset
ac dec 20 1e3 1e10
let v_v = v(outp) + v(outn)
let i_v = i(vprobe_p) + i(vprobe_n) - i(vcopy)
alterparam sv=0
alterparam si=1
reset
ac dec 20 1e3 1e10
let v_i = v(outp) + v(outn)
let i_i = i(vprobe_p) + i(vprobe_n)
let loop = -1/(1 - 1/(2*(ac3.i_v*v_i - ac3.v_v*i_i) + ac3.v_v + i_i))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_cm when loop_db=0 fall=1
meas ac ph_cm find loop_deg at=fc_cm
let pm_cm_deg = 180 + ph_cm
let fc_cm_mhz = fc_cm/1e6
meas ac dc_cm_db find loop_db at=1e3

echo "pm_cm_deg = $&pm_cm_deg"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "dc_cm_db = $&dc_cm_db"
quit
.endc
.end
