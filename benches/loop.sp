* Oshtap loop gains of the clamp, gain stage and buffer, each broken by a series and a shunt probe
.include ../spice/oshtap.spice
.include pins.sp
.param code=7 phase=0 loop=1 series=1
.nodeset v(xopen.vbgf)=1.0 v(xopen.vbg)=1.0 v(xopen.vr12)=1.2 v(fb_tap)=1.0 v(fb_input)=1.0
.nodeset v(xopen.vtapf)={0.4+0.05*code} v(vref)={0.4+0.05*code} v(vref_sense)={0.4+0.05*code}

vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_drive 0 {phase*vdd}
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
xopen vdd 0 code0 code1 code2 clk hold rst_n en vref ga_drive ga_gate fb_tap fb_input vref_sense oshtap_open
cload vref 0 2p

* probes: series source from driver to load, shunt current into the driver side
vclamp ga_gate ga_drive dc 0 ac {series*(loop==1)}
iclamp 0 ga_drive dc 0 ac {(1-series)*(loop==1)}
vgain fb_input fb_tap dc 0 ac {series*(loop==2)}
igain 0 fb_tap dc 0 ac {(1-series)*(loop==2)}
vbuffer vref_sense vref dc 0 ac {series*(loop==3)}
ibuffer 0 vref dc 0 ac {(1-series)*(loop==3)}

.control
set filetype=ascii
alterparam phase=0
reset
op
write op_a.raw
* clamp loop, phase A
alterparam loop=1
alterparam series=1
reset
ac dec 20 1 100meg
write clamp_a_series.raw v(ga_drive) v(ga_gate) v(fb_tap) v(fb_input) v(vref) v(vref_sense)
alterparam series=0
reset
ac dec 20 1 100meg
write clamp_a_shunt.raw i(vclamp) i(vgain) i(vbuffer)
* gain loop, phase A
alterparam loop=2
alterparam series=1
reset
ac dec 20 1 100meg
write gain_a_series.raw v(ga_drive) v(ga_gate) v(fb_tap) v(fb_input) v(vref) v(vref_sense)
alterparam series=0
reset
ac dec 20 1 100meg
write gain_a_shunt.raw i(vclamp) i(vgain) i(vbuffer)
* buffer loop, phase A
alterparam loop=3
alterparam series=1
reset
ac dec 20 1 100meg
write buffer_a_series.raw v(ga_drive) v(ga_gate) v(fb_tap) v(fb_input) v(vref) v(vref_sense)
alterparam series=0
reset
ac dec 20 1 100meg
write buffer_a_shunt.raw i(vclamp) i(vgain) i(vbuffer)
alterparam phase=1
reset
op
write op_b.raw
* clamp loop, phase B
alterparam loop=1
alterparam series=1
reset
ac dec 20 1 100meg
write clamp_b_series.raw v(ga_drive) v(ga_gate) v(fb_tap) v(fb_input) v(vref) v(vref_sense)
alterparam series=0
reset
ac dec 20 1 100meg
write clamp_b_shunt.raw i(vclamp) i(vgain) i(vbuffer)
* gain loop, phase B
alterparam loop=2
alterparam series=1
reset
ac dec 20 1 100meg
write gain_b_series.raw v(ga_drive) v(ga_gate) v(fb_tap) v(fb_input) v(vref) v(vref_sense)
alterparam series=0
reset
ac dec 20 1 100meg
write gain_b_shunt.raw i(vclamp) i(vgain) i(vbuffer)
* buffer loop, phase B
alterparam loop=3
alterparam series=1
reset
ac dec 20 1 100meg
write buffer_b_series.raw v(ga_drive) v(ga_gate) v(fb_tap) v(fb_input) v(vref) v(vref_sense)
alterparam series=0
reset
ac dec 20 1 100meg
write buffer_b_shunt.raw i(vclamp) i(vgain) i(vbuffer)
.endc
