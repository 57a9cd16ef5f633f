* Oshtap power-down: en falls with the chopper running
.include ../spice/oshtap.spice
.param code=7
.include nodesets.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
* clk's edges take 0.2 ns, as a logic clock's do (Design failures, section Duty-free chopping and
* the fast code step).
vclock clock_drive 0 pulse(0 {vdd} 1u 0.2n 0.2n 999.8n 2u)
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
* hold keeps the divider reset for the operating point and lets it run from phase A
vhold hold_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
rhold hold_drive hold 1k
ven en_drive 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
ren en_drive en 1k

vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 {vdd*floor(code/4)}
rcode2 code2_drive code2 1k

xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

.control
set filetype=ascii
save v(vref) v(xchip.xcore.chop) v(xchip.ga)
tran 10n 25u 0 100n
write sleep.raw
.endc
