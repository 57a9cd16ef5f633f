* Oshtap VREF and vbg at codes 7 and 0 for one mismatch sample, held chopper phases
.include ../spice/oshtap.spice
.include pins.sp
.param code=7 phase=0
.include nodesets.sp

vsupply supply 0 {vdd}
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
write code7_a.raw
alterparam phase=1
reset
.include op_checked.inc
write code7_b.raw
alterparam code=0
reset
.include op_checked.inc
write code0_b.raw
alterparam phase=0
reset
.include op_checked.inc
write code0_a.raw
.endc
