* sigil-watch top level
.include sizes.spice
.include pad_feed.sp
.include core.sp

* base network of the rectifier: a divider near the rail and a base resistor to each array
.subckt base_network vdd vss b1 b2
Xdivider_top vdd vbb vss rhigh w={top_divider_top_w} l={top_divider_top_l} ; vbb at 0.9 vdd
Xdivider_bottom vbb vss vss rhigh w={top_divider_bottom_w} l={top_divider_bottom_l} ; 5 ua
Xbase_1 vbb b1 vss rppd w={top_base_1_w} l={top_base_1_l} ; 20 kohm, rf isolation
Xbase_2 vbb b2 vss rppd w={top_base_2_w} l={top_base_2_l} ; a third of base_1
Xbase_2_bypass b2 vss cap_cmim w={top_base_2_bypass_w} l={top_base_2_bypass_l} ; 2 pf
.ends base_network

.subckt sigil_watch vdd vss iref rfin outp outn

* rf input
xfeed rfin term vss pad_feed
Xtermination term vss vss rsil w={top_termination_w} l={top_termination_l} ; 50 ohm, 4.5 um for 8 ma rms
* The capacitor sits over the q1 block with its bottom plate (minus, metal5) on the core's b1 landing, whose
* capacitance the extracted core holds, and its top plate fed from the termination.
Xcoupling term coupled_plate cap_cmim w={top_coupling_w} l={top_coupling_l} ; 0.37 pf, 15.65 um square

xbase vdd vss b1 b2 base_network

xcore vdd vss iref b1 b2 outp outn core

* estimated wire loads
* cap_cmim has no plate inductance, so it is taken from the kit's cap_rfcmim formulas for the 15.65 um plate:
* lplate 6.0 ph and two feed sections lfeed of 6.0 ph (2 um feed) give 18.0 ph, the skin section included.
* The loss is set at q of 12, near the 0.82 ohm that rmim and rskin of the same model give at 77 ghz.
Lwire_coupling coupled_plate coupled_feed 18.0p
Rwire_coupling coupled_feed coupled 0.73 ; q of 12 at 77 ghz

* The wiring of the drawn q1 array is an inductance in series with it, and extraction gives capacitance only.
* The rf current is the same in every series element of the q1 loop, so the emitter wiring sits here after the base wiring.
* Both are taken from the drawn lengths, as "Core layout", section "Wiring inductance of the Q1 loop", shows.
Lwire_base coupled wire_base 2p
Rwire_base wire_base wire_emitter_start 0.08 ; q of 12 at 77 ghz
Lwire_emitter wire_emitter_start wire_emitter 10p
Rwire_emitter wire_emitter b1 0.4 ; q of 12 at 77 ghz
Cwire_term term vss 10f ; rf routing
Cwire_outp outp vss 20f ; output routing to the monitor
Cwire_outn outn vss 20f ; output routing to the monitor
Cwire_iref iref vss 20f ; reference routing

.ends sigil_watch
