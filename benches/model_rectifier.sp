* sigil-watch model: rectifier alone, driven at q1's bases in rising levels at 77 ghz
.include header.spice
.include cells.spice
.include top.spice
.include harness.sp

.param freq=77e9
.param points=12
* e1 follows a rising level within a few nanoseconds, because q1 charges filter_1 with the peak current
.param zero_dwell=5n
.param dwell=12n
.param edge=0.5n
.func finish(level) {zero_dwell + level*dwell}
.param drive1=20m drive2=50m drive3=100m drive4=200m drive5=400m drive6=800m

* the carrier prewarped for steps of a twelfth of its cycle
.option reltol=2e-4 trtol=50 method=trap klu
.param step={cycle_step(freq,points)}
.param drive_freq={prewarp(freq,step)}
.param seen_hz={seen(drive_freq,step)}

vdd vdd 0 {vdd}
vref supply 0 {vdd}
xref supply iref reference_source

* bases at the divider, q1's base driven from q2's
* The junction's capacitive current leaves about 8% of the drive across filter_1 at 77 ghz, so the
* junction amplitude itself is measured, over the last 20 cycles of each level.
xbase vdd 0 base_1 b2 base_network
xbias vdd 0 iref nsink vcn vbp vcp bias
xrect vdd 0 b1 b2 e1 e2 nsink rectifier
venv env 0 pwl(0 0 {zero_dwell} 0 {zero_dwell+edge} {drive1} {finish(1)} {drive1}
+ {finish(1)+edge} {drive2} {finish(2)} {drive2} {finish(2)+edge} {drive3} {finish(3)} {drive3}
+ {finish(3)+edge} {drive4} {finish(4)} {drive4} {finish(4)+edge} {drive5} {finish(5)} {drive5}
+ {finish(5)+edge} {drive6})
vcarrier carrier 0 sin(0 1 {drive_freq})
bdrive b1 b2 v = v(env)*v(carrier)
bemitters emitters 0 v = v(e1) - v(e2)
bin_phase in_phase 0 v = (v(b1) - v(e1))*sin(6.283185307179586*drive_freq*time)
bquadrature quadrature 0 v = (v(b1) - v(e1))*cos(6.283185307179586*drive_freq*time)

.meas tran emit0 avg v(emitters) from={0.6*zero_dwell} to={zero_dwell}
.meas tran emit1 avg v(emitters) from={finish(1)-0.25*dwell} to={finish(1)}
.meas tran emit2 avg v(emitters) from={finish(2)-0.25*dwell} to={finish(2)}
.meas tran emit3 avg v(emitters) from={finish(3)-0.25*dwell} to={finish(3)}
.meas tran emit4 avg v(emitters) from={finish(4)-0.25*dwell} to={finish(4)}
.meas tran emit5 avg v(emitters) from={finish(5)-0.25*dwell} to={finish(5)}
.meas tran emit6 avg v(emitters) from={finish(6)-0.25*dwell} to={finish(6)}
.meas tran early1 avg v(emitters) from={finish(1)-0.5*dwell} to={finish(1)-0.25*dwell}
.meas tran early6 avg v(emitters) from={finish(6)-0.5*dwell} to={finish(6)-0.25*dwell}
.meas tran stop_s param='finish(6)'
.meas tran freq_hz param='seen_hz'
.meas tran drive_hz param='drive_freq'
.meas tran in_phase1 integ v(in_phase) from={finish(1)-20/drive_freq} to={finish(1)}
.meas tran quadrature1 integ v(quadrature) from={finish(1)-20/drive_freq} to={finish(1)}
.meas tran in_phase2 integ v(in_phase) from={finish(2)-20/drive_freq} to={finish(2)}
.meas tran quadrature2 integ v(quadrature) from={finish(2)-20/drive_freq} to={finish(2)}
.meas tran in_phase3 integ v(in_phase) from={finish(3)-20/drive_freq} to={finish(3)}
.meas tran quadrature3 integ v(quadrature) from={finish(3)-20/drive_freq} to={finish(3)}
.meas tran in_phase4 integ v(in_phase) from={finish(4)-20/drive_freq} to={finish(4)}
.meas tran quadrature4 integ v(quadrature) from={finish(4)-20/drive_freq} to={finish(4)}
.meas tran in_phase5 integ v(in_phase) from={finish(5)-20/drive_freq} to={finish(5)}
.meas tran quadrature5 integ v(quadrature) from={finish(5)-20/drive_freq} to={finish(5)}
.meas tran in_phase6 integ v(in_phase) from={finish(6)-20/drive_freq} to={finish(6)}
.meas tran quadrature6 integ v(quadrature) from={finish(6)-20/drive_freq} to={finish(6)}

.save v(emitters) v(in_phase) v(quadrature) v(nsink) v(e1) v(e2)
.tran 1n {finish(6)} 0 {step}

.control
set num_threads=1
op
let nsink_v = v(nsink)
let e1_v = v(e1)
let e2_v = v(e2)
print nsink_v e1_v e2_v
run
rusage all
quit
.endc
.end
