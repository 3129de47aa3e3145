* sigil-watch supply: 10 mV of sine on vdd at 100 kHz, 1 and 10 MHz, zero rf
.include harness.sp
.include ../design/sigil_watch.sp

* The ripple is simulated at zero RF, with no carrier, so each frequency costs seconds and not the hours that a
* carrier over 100 kHz periods would take. The post step fits the amplitude of outp - outn at the ripple's frequency
* and refers it to the input through the law, as the move of a -20 dBm reading. A carrier run at -20 dBm with the
* 10 MHz ripple (benches/supply_carrier.sp, make supply_carrier) read 408.0 uV at typical against 404.5 uV here.
* The reference current comes from a clean supply, so the figures are the detector's own.
.param vdd=1.2
.param ripple=10m
.param ripple_hz=1e5
* quiet time for the baseline, then 2 us for the onset to settle and two equal windows of whole periods
.param quiet=200n

vdd vdd 0 dc {vdd} ac 1 sin({vdd} {ripple} {ripple_hz} {quiet})
vref supply 0 {vdd}
xref supply iref reference_source
rsource rfin 0 50

xdut vdd 0 iref rfin outp outn sigil_watch
cloadp outp 0 1p
cloadn outn 0 1p

* klu, because the default solver factors the hot corners' matrix slowly
* The differential ripple is microvolts on a 0.6 V common mode, so the post step holds each transient to the ac
* run's small-signal answer; a step of a two-hundredth of the period keeps them within 0.1% at the sign-off's reltol.
.option klu

.control
set num_threads=1

* operating point
op
let vdd_v = v(vdd)
let common_v = (v(outp) + v(outn))/2
let nsink_v = v(xdut.xcore.nsink)
let e1_v = v(xdut.xcore.e1)
let e2_v = v(xdut.xcore.e2)
print vdd_v common_v nsink_v e1_v e2_v

* small signal, 1 V on vdd
ac dec 10 1e4 1e8
write supply_ac.raw v(outp) v(outn)

* 100 khz, two periods measured
tran 10n 22.2u 0 50n
rusage all
linearize v(vdd) v(outp) v(outn)
write supply_100k.raw v(vdd) v(outp) v(outn)

* 1 mhz, two periods measured
alterparam ripple_hz=1e6
reset
tran 1n 4.2u 0 5n
rusage all
linearize v(vdd) v(outp) v(outn)
write supply_1m.raw v(vdd) v(outp) v(outn)

* 10 mhz, twenty periods measured
alterparam ripple_hz=1e7
reset
tran 0.1n 4.2u 0 0.5n
rusage all
linearize v(vdd) v(outp) v(outn)
write supply_10m.raw v(vdd) v(outp) v(outn)
quit
.endc
.end
