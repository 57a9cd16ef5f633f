* Oshtap supply current with the chopper and the logic clocked
.include ../spice/oshtap.spice
.include pins.sp
.param code=7
.include nodesets.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
* clk's edges take 0.2 ns, as a logic clock's do. With 2 ns edges the kit's flip-flops miscounted
* at ngspice's default tolerance even at 64 ps steps (Design failures, section Duty-free chopping
* and the fast code step).
vclock clock_drive 0 pulse(0 {vdd} 1u 0.2n 0.2n 999.8n 2u)
rclock clock_drive clk 50
vreset reset_drive 0 pwl(0 0 1u 0 1.01u {vdd})
rreset reset_drive rst_n 1k
* hold keeps the chopper in the clock's phase for the operating points and lets the divider
* run from phase A before the first clock edge
vhold hold_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
rhold hold_drive hold 1k
xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

.control
set filetype=ascii
save i(vsupply) v(vref) v(xchip.xcore.chop)
tran 10n 40u 0 100n
write supply.raw
.endc
