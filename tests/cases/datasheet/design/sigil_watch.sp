* synthetic top level of the datasheet case
.subckt sigil_watch vdd vss iref rfin
+ outp outn
.ends sigil_watch
