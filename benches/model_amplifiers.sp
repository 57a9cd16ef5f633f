* Oshtap model fit: the gain stage closed by the ladder, and the buffer, each fed from a source
.param phase=0 gain_input=1.0 buffer_input=0.75 load=0
.nodeset v(vbg)=1.0 v(vbgf)=1.0 v(ga)={vdd-0.78} v(a)=0.72 v(b)=0.72
.nodeset v(vr12)={1.2*gain_input} v(fb)={gain_input} v(vref)={buffer_input}

vsupply supply_drive 0 {vdd}
rsupply supply_drive vdd 1
vclock clock_drive 0 {phase*vdd}
rclock clock_drive clk 50

* the core biases both amplifiers, as in the chip
ren vdd en 1k
xbgr vdd 0 ga a b vbg ibc ibg ibb core_ok en oshtap_bgr
xclamp vdd 0 a b ga clk ibc oshtap_clamp
xfilter vdd 0 vbg vbgf 0 oshtap_filter

* gain stage, its loop closed here by the ladder's feedback tap, tap 15 selected
vgain_meter vdd gain_vdd 0
vgain_input gain_in 0 {gain_input}
xgain gain_vdd 0 gain_in fb vr12 ibg en oshtap_gain
xladder gain_vdd 0 vr12 fb 0 0 0 0 0 0 0 vdd 0 vtapf oshtap_ladder

* buffer at unity gain into the chip's load
vbuffer_meter vdd buffer_vdd 0
vbuffer_input buffer_in 0 {buffer_input}
xbuffer buffer_vdd 0 buffer_in vref vref ibb en oshtap_buffer
cload vref 0 2p
iload vref 0 {load}
