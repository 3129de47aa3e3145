* sigil-watch meyer rectifier
.include sizes.spice

.subckt rectifier vdd vss b1 b2 e1 e2 nsink

* q1, rf side
* Every unit is its own instance, because copies made with m or nx share one mismatch draw.
XQ1_1 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_2 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_3 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_4 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_5 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_6 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_7 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_8 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_9 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_10 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_11 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_12 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_13 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_14 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_15 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ1_16 vdd b1 e1 vss npn13G2 Nx=1 ; unit at 0.6 ua

* q2, reference side
XQ2_1 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_2 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_3 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_4 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_5 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_6 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_7 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_8 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_9 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_10 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_11 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_12 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_13 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_14 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_15 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_16 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_17 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_18 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_19 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_20 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_21 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_22 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_23 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_24 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_25 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_26 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_27 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_28 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_29 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_30 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_31 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_32 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_33 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_34 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_35 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_36 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_37 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_38 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_39 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_40 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_41 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_42 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_43 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_44 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_45 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_46 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_47 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua
XQ2_48 vdd b2 e2 vss npn13G2 Nx=1 ; unit at 0.6 ua

* unit sinks
XS1_1 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_2 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_3 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_4 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_5 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_6 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_7 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_8 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_9 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_10 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_11 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_12 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_13 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_14 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_15 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS1_16 e1 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q1 unit
XS2_1 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_2 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_3 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_4 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_5 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_6 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_7 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_8 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_9 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_10 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_11 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_12 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_13 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_14 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_15 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_16 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_17 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_18 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_19 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_20 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_21 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_22 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_23 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_24 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_25 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_26 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_27 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_28 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_29 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_30 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_31 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_32 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_33 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_34 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_35 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_36 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_37 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_38 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_39 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_40 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_41 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_42 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_43 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_44 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_45 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_46 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_47 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit
XS2_48 e2 nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; gm/id 11 against dibl, one per q2 unit

* filters
Xfilter_1 e1 vss cap_cmim w={rectifier_filter_1_w} l={rectifier_filter_1_l} ; 0.7 pf
Xfilter_2 e2 vss cap_cmim w={rectifier_filter_2_w} l={rectifier_filter_2_l} ; 2.1 pf, same time constant as filter_1

.ends rectifier
