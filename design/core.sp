* sigil-watch core
.include sizes.spice
.include rectifier.sp
.include bias.sp
.include ota.sp
.include cmfb.sp

.param core_gain={core_r2_r/core_r1_r}

.subckt core vdd vss iref b1 b2 outp outn

xrect vdd vss b1 b2 e1 e2 nsink rectifier
xbias vdd vss iref nsink vcn vbp vcp bias
xota vdd vss x1 x2 amp_p amp_n vbp vcp vcn iref cmc ota
xcmfb vdd vss outp outn vref cmc iref cmfb

* output isolation
Xiso_p amp_p outp vss rppd w={core_isolation_w} l={core_isolation_l} ; 500 ohm, zero near 250 MHz
Xiso_n amp_n outn vss rppd w={core_isolation_w} l={core_isolation_l} ; 500 ohm, zero near 250 MHz

* inverting feedback
* C1 across each R1 matches Cf across R2, so the gain from the emitters stays R2/R1 at every frequency and the loop alone sets the settling.
Xr1_1 e1 x1 vss rppd w={core_r1_w} l={core_r1_l} b={core_r1_b} ; 300 kohm
Xr1_2 e2 x2 vss rppd w={core_r1_w} l={core_r1_l} b={core_r1_b} ; 300 kohm
Xr2_1 outn x1 vss rppd w={core_r2_w} l={core_r2_l} b={core_r2_b} ; gain of one
Xr2_2 outp x2 vss rppd w={core_r2_w} l={core_r2_l} b={core_r2_b} ; gain of one
Xc1_1 e1 x1 cap_cmim w={core_c1_w} l={core_c1_l} ; r1 c1 equals r2 cf
Xc1_2 e2 x2 cap_cmim w={core_c1_w} l={core_c1_l} ; r1 c1 equals r2 cf
Xcf_1 x1 outn cap_cmim w={core_cf_w} l={core_cf_l} ; flat feedback with c1
Xcf_2 x2 outp cap_cmim w={core_cf_w} l={core_cf_l} ; flat feedback with c1

* e2 balance
* Both outputs feed e2 through r1 plus r2 each, so e2 takes three times the feedback current of e1 and both sinks lose the same fraction at zero RF.
Xbalance_p1 e2 balance_p vss rppd w={core_r1_w} l={core_r1_l} b={core_r1_b} ; matches r1
Xbalance_p2 balance_p outp vss rppd w={core_r2_w} l={core_r2_l} b={core_r2_b} ; matches r2
Xbalance_n1 e2 balance_n vss rppd w={core_r1_w} l={core_r1_l} b={core_r1_b} ; matches r1
Xbalance_n2 balance_n outn vss rppd w={core_r2_w} l={core_r2_l} b={core_r2_b} ; matches r2

* output common-mode reference
Xreference_top vdd vref vss rppd w={core_reference_top_w} l={core_reference_top_l} b={core_reference_top_b} ; 5 uA divider
Xreference_bottom vref vss vss rppd w={core_reference_bottom_w} l={core_reference_bottom_l} b={core_reference_bottom_b} ; half of vdd

.ends core
