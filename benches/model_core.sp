* Oshtap model fit: the core with its clamp and filter in one held chopper phase
.param phase=0 supply=1.8
.nodeset v(vbg)=1.0 v(vbgf)=1.0 v(ga)={supply-0.78} v(a)=0.72 v(b)=0.72

vsupply supply_drive 0 {supply}
rsupply supply_drive vdd 1
vclock clock_drive 0 {phase*supply}
rclock clock_drive clk 50

ren vdd en 1k
xbgr vdd 0 ga a b vbg ibc ibg ibb core_ok en oshtap_bgr
xclamp vdd 0 a b ga clk ibc oshtap_clamp
* quick-start gate off, as with rst_n low
xfilter vdd 0 vbg vbgf 0 oshtap_filter
