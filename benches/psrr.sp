* Oshtap rejection of vdd from 10 Hz to 10 MHz in each held chopper phase
.include ../spice/oshtap.spice
.include pins.sp
.param code=7 phase=0
.include nodesets.sp

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
vclock clock_drive 0 {phase*vdd}
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

.control
set filetype=ascii
.include op_checked.inc
write op_a.raw
ac dec 20 10 10meg
write ac_a.raw v(vref) v(vdd) v(xchip.ga) v(xchip.xcore.vbg) v(xchip.xcore.vr12)
alterparam phase=1
reset
.include op_checked.inc
write op_b.raw
ac dec 20 10 10meg
write ac_b.raw v(vref) v(vdd) v(xchip.ga) v(xchip.xcore.vbg) v(xchip.xcore.vr12)
.endc
