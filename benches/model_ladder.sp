* Oshtap model fit: the ladder with a source at its top, its taps picked by the decoder
.param code=7 top_level=1.2
.nodeset v(vtapf)={top_level*(8+code)/24}

vsupply supply_drive 0 {vdd}
rsupply supply_drive vdd 1
vclock clock_drive 0 0
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
vtop top 0 {top_level}

* core_ok high: the decoder follows code while rst_n holds the logic in reset
xctrl vdd 0 clk hold rst_n en vdd code0 code1 code2 chop fast step sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 oshtap_ctrl
xladder vdd 0 top fb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 step vtapf oshtap_ladder
