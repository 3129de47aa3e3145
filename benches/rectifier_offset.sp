* sigil-watch rectifier offset: e1 - e2 at zero rf with the rectifier and bias alone
.include harness.sp
.include ../design/sigil_watch.sp

.param vdd=1.2

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* the top level's own base network
xbase vdd 0 b1 b2 base_network

xrect vdd 0 b1 b2 e1 e2 nsink rectifier
xbias vdd 0 iref nsink vcn vbp vcp bias

.control
set num_threads=1
op
let emitters_mv = 1000*(v(e1) - v(e2))
print emitters_mv
quit
.endc
.end
