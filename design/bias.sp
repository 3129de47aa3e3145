* sigil-watch bias
.include sizes.spice

.subckt bias vdd vss iref nsink vcn vbp vcp

* reference diode on iref
* A cascode in this leg needs vgs of the reference above both saturation voltages, which it is not at fast_hot.
Xreference iref iref vss vss sg13_lv_nmos w={bias_reference_w} l={bias_reference_l} ng={bias_reference_ng} ; diode, long for tracking

* pmos reference
Xpmos_feed_cascode vbp vcn pmos_feed vss sg13_lv_nmos w={bias_pmos_feed_cascode_w} l={bias_pmos_feed_cascode_l} ng={bias_pmos_feed_cascode_ng} ; fold cascode density
Xpmos_feed pmos_feed iref vss vss sg13_lv_nmos w={bias_pmos_feed_w} l={bias_pmos_feed_l} ng={bias_pmos_feed_ng} ; 10 uA copy of the reference
Xpmos_reference vbp vbp vdd vdd sg13_lv_pmos w={bias_pmos_reference_w} l={bias_pmos_reference_l} ng={bias_pmos_reference_ng} ; diode, no cascode for the same reason as the nmos reference

* cascode gates
* Take the vcn current from the vcp diode, not from vbp, because vbp needs vcn to start.
Xncascode_source vcn vcp vdd vdd sg13_lv_pmos w={bias_pcascode_diode_w} l={bias_pcascode_diode_l} ng={bias_pcascode_diode_ng} ; copy of the vcp diode
Xncascode_diode vcn vcn vss vss sg13_lv_nmos w={bias_ncascode_diode_w} l={bias_ncascode_diode_l} ng={bias_ncascode_diode_ng} ; gm/id 5.5 sets vcn, fold nodes 50 mV over the fold sinks' vdsat
Xpcascode_sink vcp iref vss vss sg13_lv_nmos w={bias_pcascode_sink_w} l={bias_pcascode_sink_l} ng={bias_pcascode_sink_ng} ; 5 uA
Xpcascode_diode vcp vcp vdd vdd sg13_lv_pmos w={bias_pcascode_diode_w} l={bias_pcascode_diode_l} ng={bias_pcascode_diode_ng} ; gm/id 5.8 sets vcp, top sources 50 mV over vdsat

* rectifier sink gate
Xsink_source sink_top vbp vdd vdd sg13_lv_pmos w={bias_sink_source_w} l={bias_sink_source_l} ng={bias_sink_source_ng} ; 2.5 uA
Xsink_cascode nsink vcp sink_top vdd sg13_lv_pmos w={bias_sink_cascode_w} l={bias_sink_cascode_l} ng={bias_sink_cascode_ng} ; top cascode density
Xsink1 nsink nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; rectifier unit sink
Xsink2 nsink nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; rectifier unit sink
Xsink3 nsink nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; rectifier unit sink
Xsink4 nsink nsink vss vss sg13_lv_nmos w={rectifier_sink_w} l={rectifier_sink_l} ; rectifier unit sink

.ends bias
