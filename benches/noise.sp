* Oshtap output noise at VREF in each held chopper phase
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
* ngspice's noise analysis does not run with KLU, so this deck goes back to the sparse solver.
option sparse
.include op_checked.inc
write op_a.raw
noise v(vref) vsupply dec 5 0.1 1meg 1
* Every device's share is written, so that the post can take out the clamp's flicker noise,
* which the running chopper moves to the clock frequency. ngspice numbers its plots afresh once they are destroyed, so both phases read noise1
setplot noise1
write noise_a.raw all
destroy all
alterparam phase=1
reset
option sparse
.include op_checked.inc
write op_b.raw
noise v(vref) vsupply dec 5 0.1 1meg 1
setplot noise1
write noise_b.raw all
.endc
