* sigil-watch common-mode feedback
.include sizes.spice

.subckt cmfb vdd vss outp outn vref cmc vbn

* output sensing
Xsense_p outp sense vss rhigh w={cmfb_sense_w} l={cmfb_sense_l} b={cmfb_sense_b} ; 1.5 Mohm
Xsense_n outn sense vss rhigh w={cmfb_sense_w} l={cmfb_sense_l} b={cmfb_sense_b} ; 1.5 Mohm
Xsense_cap_p sense outp cap_cmim w={cmfb_sense_cap_w} l={cmfb_sense_cap_l} ; 0.25 pF across the sense resistor
Xsense_cap_n sense outn cap_cmim w={cmfb_sense_cap_w} l={cmfb_sense_cap_l} ; 0.25 pF across the sense resistor

* error amplifier
Xerror_tail tail vbn vss vss sg13_lv_nmos w={cmfb_error_tail_w} l={cmfb_error_tail_l} ng={cmfb_error_tail_ng} ; 10 uA on the fold sink gate
Xerror_sense load_sense sense tail vss sg13_lv_nmos w={cmfb_error_pair_w} l={cmfb_error_pair_l} ng={cmfb_error_pair_ng} ; weak inversion, low vgs
Xerror_reference load_reference vref tail vss sg13_lv_nmos w={cmfb_error_pair_w} l={cmfb_error_pair_l} ng={cmfb_error_pair_ng} ; weak inversion, low vgs
Xload_sense load_sense load_sense vdd vdd sg13_lv_pmos w={cmfb_error_load_w} l={cmfb_error_load_l} ng={cmfb_error_load_ng} ; 5 uA diode
Xload_reference load_reference load_reference vdd vdd sg13_lv_pmos w={cmfb_error_load_w} l={cmfb_error_load_l} ng={cmfb_error_load_ng} ; balances the pair drains

* control gate
Xcontrol_mirror cmc load_sense vdd vdd sg13_lv_pmos w={cmfb_control_mirror_w} l={cmfb_control_mirror_l} ng={cmfb_control_mirror_ng} ; 5 uA
Xcontrol_diode cmc cmc vss vss sg13_lv_nmos w={cmfb_control_diode_w} l={cmfb_control_diode_l} ng={cmfb_control_diode_ng} ; copy of the ota control sink

.ends cmfb
