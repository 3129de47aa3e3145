* sigil-watch pad and feed line
* Lumped estimates, not kit devices: each element carries the loss of Q 15 at 77 GHz.

.param feed_q=15
.param feed_w=4.838e11
.param pad_c=30f
* line and stubs tuned on the s11 bench at the three corners, with the extracted core and the drawn wiring inductance
* The 25 ohm line gives the termination node a lower source impedance, which holds the junction voltage
* steadier against rsil's 34 to 74.5 ohm spread; the pad stub turns the line's low impedance back towards
* 50 ohm at the pad, and 290 um with the two stubs gives the best worst-corner S11 with that junction voltage.
.param line_z=25 line_length=290u line_velocity=1.5e8
.param line_l={line_z*line_length/line_velocity} line_c={line_length/(line_z*line_velocity)}
.param stub_l=17p pad_stub_l=450p

.subckt pad_feed rfin term vss

* pad
Cpad rfin vss {pad_c}
Rpad rfin vss {feed_q/(feed_w*pad_c)}

* shunt stub at the pad, a spiral to vss
Lpad_stub rfin pad_stub {pad_stub_l}
Rpad_stub pad_stub vss {feed_w*pad_stub_l/feed_q}

* topmetal2 feed line as one pi section
Cline_in rfin vss {line_c/2}
Rline_in rfin vss {2*feed_q/(feed_w*line_c)}
Lline rfin line {line_l}
Rline line term {feed_w*line_l/feed_q}
Cline_out term vss {line_c/2}
Rline_out term vss {2*feed_q/(feed_w*line_c)}

* shunt stub, resonates the termination node
Lstub term stub {stub_l}
Rstub stub vss {feed_w*stub_l/feed_q}

.ends pad_feed
