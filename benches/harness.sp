* sigil-watch testbench parts

* chip reference stand-in
* a pmos mirror with 10 megohm source resistance on its own supply, so the 10 ua into iref falls away once the pin climbs to within a saturation voltage of the rail
.subckt reference_source supply iref
iset diode 0 10u
xm1 diode diode supply supply sg13_lv_pmos w=20u l=2u
xm2 iref diode supply supply sg13_lv_pmos w=20u l=2u
rsource iref supply 10meg
.ends reference_source

* trapezoidal prewarp
* At a fixed step h the trapezoidal rule makes a linear network respond at tan(pi f h)/(pi h) in place of f,
* so a carrier is driven at prewarp(f, h) for the network to see f, and seen() gives what a drive is seen at.
.func cycle_step(f, points) {tan(3.141592653589793/points)/(3.141592653589793*f)}
.func prewarp(f, h) {atan(3.141592653589793*f*h)/(3.141592653589793*h)}
.func seen(f, h) {tan(3.141592653589793*f*h)/(3.141592653589793*h)}
