* Oshtap model check: the chip's pins at code 7 in one held chopper phase, for the chip or its model
.param code=7 phase=0

vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_drive 0 {phase*vdd}
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
cload vref 0 2p
