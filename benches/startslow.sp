* Oshtap start-up after a 1 ms supply ramp, rst_n tied to vdd
.include ../spice/oshtap.spice
.include pins.sp
.param code=7

vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 1
* clk's edges take 0.2 ns, as a logic clock's do. With 2 ns edges the kit's flip-flops miscounted
* at ngspice's default tolerance even at 64 ps steps (Design failures, section Duty-free chopping
* and the fast code step).
vclock clock_drive 0 pulse(0 {vdd} 1m 0.2n 0.2n 999.8n 2u)
rclock clock_drive clk 50
rreset vdd rst_n 1k
rhold hold 0 1k
xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

* the 1 ms ramp and 160 us after it
.control
set filetype=ascii
save v(vref) v(xchip.xcore.vbg) v(xchip.xcore.vbgf) v(xchip.xcore.core_ok) v(xchip.xcore.fast) v(xchip.xcore.chop)
tran 20n 1.16m 0 1u uic
write startslow.raw
.endc
