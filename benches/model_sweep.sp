* sigil-watch model: the fitted verilog-a model over power and frequency
.include header.spice
.include model_parameters.spice

vpin pin 0 -10
vfreq freq 0 77
ndut pin freq outp outn 0 detector
cloadp outp 0 1p
cloadn outn 0 1p

.control
pre_osdi sigil_watch.osdi
set num_threads=1

op
let output_v = v(outp) - v(outn)
let common_v = (v(outp) + v(outn))/2
print output_v common_v

* 1 db steps at 77 ghz
dc vpin -25 10 1
write power.raw v(outp) v(outn)

* 1 ghz steps at -10 dbm
dc vfreq 72 82 1
write frequency.raw v(outp) v(outn)
quit
.endc
.end
