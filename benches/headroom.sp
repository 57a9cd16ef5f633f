* Oshtap headroom of the buffer, the one block with saturated devices that is not drawn yet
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
set appendwrite
let phase_index = 0
while phase_index < 2
  alterparam phase = $&phase_index
  reset
.include op_checked.inc
  write phases.raw
  let phase_index = phase_index + 1
end
.endc
