* sigil-watch rectifier offset: e1 - e2 at zero rf with the rectifier and bias alone
.include harness.sp
.include ../design/sizes.spice
.include ../design/rectifier.sp
.include ../design/bias.sp

.param vdd=1.2

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* base network as in the top level
Xdivider_top vdd vbb 0 rhigh w={top_divider_top_w} l={top_divider_top_l}
Xdivider_bottom vbb 0 0 rhigh w={top_divider_bottom_w} l={top_divider_bottom_l}
Xbase_1 vbb b1 0 rppd w={top_base_1_w} l={top_base_1_l}
Xbase_2 vbb b2 0 rppd w={top_base_2_w} l={top_base_2_l}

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
