* sigil-watch folded-cascode ota
.include sizes.spice

.subckt ota vdd vss inp inn outp outn vbp vcp vcn vbn cmc

* input pair
Xtail tail vbp vdd vdd sg13_lv_pmos w={ota_tail_w} l={ota_tail_l} ng={ota_tail_ng} ; 40 uA at the top source density
Xinput_p fold_n inp tail tail sg13_lv_pmos w={ota_input_pair_w} l={ota_input_pair_l} ng={ota_input_pair_ng} ; weak inversion, area for offset
Xinput_n fold_p inn tail tail sg13_lv_pmos w={ota_input_pair_w} l={ota_input_pair_l} ng={ota_input_pair_ng} ; weak inversion, area for offset

* fold sinks
Xfold_sink_n fold_n vbn vss vss sg13_lv_nmos w={ota_fold_sink_w} l={ota_fold_sink_l} ng={ota_fold_sink_ng} ; 22.5 uA, long for offset
Xfold_sink_p fold_p vbn vss vss sg13_lv_nmos w={ota_fold_sink_w} l={ota_fold_sink_l} ng={ota_fold_sink_ng} ; 22.5 uA, long for offset
Xcontrol_sink_n fold_n cmc vss vss sg13_lv_nmos w={ota_control_sink_w} l={ota_control_sink_l} ng={ota_control_sink_ng} ; 5 uA cmfb share
Xcontrol_sink_p fold_p cmc vss vss sg13_lv_nmos w={ota_control_sink_w} l={ota_control_sink_l} ng={ota_control_sink_ng} ; 5 uA cmfb share

* output branches
Xfold_cascode_n outn vcn fold_n vss sg13_lv_nmos w={ota_fold_cascode_w} l={ota_fold_cascode_l} ng={ota_fold_cascode_ng} ; 7.5 uA, the pair takes the rest of the fold current
Xfold_cascode_p outp vcn fold_p vss sg13_lv_nmos w={ota_fold_cascode_w} l={ota_fold_cascode_l} ng={ota_fold_cascode_ng} ; 7.5 uA, the pair takes the rest of the fold current
Xtop_cascode_n outn vcp top_n vdd sg13_lv_pmos w={ota_top_cascode_w} l={ota_top_cascode_l} ng={ota_top_cascode_ng} ; 8.75 uA
Xtop_cascode_p outp vcp top_p vdd sg13_lv_pmos w={ota_top_cascode_w} l={ota_top_cascode_l} ng={ota_top_cascode_ng} ; 8.75 uA
Xtop_source_n top_n vbp vdd vdd sg13_lv_pmos w={ota_top_source_w} l={ota_top_source_l} ng={ota_top_source_ng} ; 8.75 uA, long for offset
Xtop_source_p top_p vbp vdd vdd sg13_lv_pmos w={ota_top_source_w} l={ota_top_source_l} ng={ota_top_source_ng} ; 8.75 uA, long for offset

.ends ota
