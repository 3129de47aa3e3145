* sigil-watch testbench parts

* chip reference stand-in
* a pmos mirror with 10 megohm source resistance on its own supply, so the 10 ua into iref falls away once the pin climbs to within a saturation voltage of the rail
.subckt reference_source supply iref
iset diode 0 10u
xm1 diode diode supply supply sg13_lv_pmos w=20u l=2u
xm2 iref diode supply supply sg13_lv_pmos w=20u l=2u
rsource iref supply 10meg
.ends reference_source
