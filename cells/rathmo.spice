* ------------------------------------------------------------------------------
* rathmo.spice : ventricular sense channel, top level
* ------------------------------------------------------------------------------

.subckt rathmo inp inn thp thn iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ten tp tn sense vcm vdd vss

* bias and trim
Xbias iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3 ibw1 ibw2 ibw3 ibc ibt ifs pw ibwr vcm vdd vss bias
Xservo ifs pw ibwr vcm vdd vss gm_servo

* filter
Xs1 inp  inn  o1p o1n vcm ibf1 ibg1 ibw1 vdd vss bpf_section
Xs2 o1p  o1n  o2p o2n vcm ibf2 ibg2 ibw2 vdd vss bpf_section
Xs3 o2p  o2n  o3p o3n vcm ibf3 ibg3 ibw3 vdd vss bpf_section

* detection
Xcomp o3p o3n thp thn sense ibc vdd vss comparator

* trim pins
Xtbuf o3p o3n tp tn ten ibt vdd vss test_buffer

* wire loads
Cw_ibf1 ibf1 vss 20f
Cw_ibf2 ibf2 vss 30f
Cw_ibf3 ibf3 vss 40f
Cw_ibg1 ibg1 vss 20f
Cw_ibg2 ibg2 vss 30f
Cw_ibg3 ibg3 vss 40f
Cw_ibw1 ibw1 vss 20f
Cw_ibw2 ibw2 vss 30f
Cw_ibw3 ibw3 vss 40f
Cw_ibc  ibc  vss 40f
Cw_ibt  ibt  vss 40f
Cw_vcm  vcm  vss 60f
Cw_o1p  o1p  vss 15f
Cw_o1n  o1n  vss 15f
Cw_o2p  o2p  vss 15f
Cw_o2n  o2n  vss 15f
Cw_o3p  o3p  vss 15f
Cw_o3n  o3n  vss 15f

.ends rathmo
