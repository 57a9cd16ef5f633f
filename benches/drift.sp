* Oshtap VREF from -40 to 125 C in each held chopper phase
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
* Swept down from 125 C, because an upward sweep can step onto the xhigh resistor's false
* state near 125 C (seen at ff in phase B); the guard still checks every point.
dc temp 125 -40 -16.5
write drift_a.raw
alterparam phase=1
reset
dc temp 125 -40 -16.5
write drift_b.raw
.endc
