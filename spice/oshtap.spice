* Oshtap, the level above the leaves

* Every loop that closes between two leaves has its two ends as ports here (ga, fb, vref), so that a
* stability bench can break it with a probe. oshtap ties each pair together.
.subckt oshtap_open vdd vss code0 code1 code2 clk hold rst_n en vref ga_drive ga_gate fb_tap fb_input vref_sense
xbgr vdd vss ga_gate a b vbg ibc ibg ibb core_ok en oshtap_bgr
xclamp vdd vss a b ga_drive chop ibc oshtap_clamp
xfilter vdd vss vbg vbgf fast oshtap_filter
xgain vdd vss vbgf fb_input vr12 ibg en oshtap_gain
xladder vdd vss vr12 fb_tap sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 step vtapf oshtap_ladder
xbuffer vdd vss vtapf vref_sense vref ibb en oshtap_buffer
xctrl vdd vss clk hold rst_n en core_ok code0 code1 code2 chop fast step sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 oshtap_ctrl
.ends oshtap_open

.subckt oshtap vdd vss code0 code1 code2 clk hold rst_n en vref
xcore vdd vss code0 code1 code2 clk hold rst_n en vref ga ga fb fb vref oshtap_open
.ends oshtap
