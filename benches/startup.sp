* Oshtap start-up after a 10 us supply ramp, rst_n tied to vdd
.include ../spice/oshtap.spice
.include pins.sp
.param code=7

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
* clk's edges take 0.2 ns, as a logic clock's do. With 2 ns edges the kit's flip-flops miscounted
* at ngspice's default tolerance even at 64 ps steps (Design failures, section Duty-free chopping
* and the fast code step).
vclock clock_drive 0 pulse(0 {vdd} 10u 0.2n 0.2n 999.8n 2u)
rclock clock_drive clk 50
rreset vdd rst_n 1k
rhold hold 0 1k
xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

* VREF settles within 62 us at the slowest corner; its final value is the mean of 140 to 160 us.
* Steps of 500 ns let the quick start's counter miscount at tt, -40 C; 100 ns held it at 32 periods
* at every corner and both temperature ends (runs price-f0a2b8a).
.control
set filetype=ascii
save v(vref) v(xchip.xcore.vbg) v(xchip.xcore.vbgf) v(xchip.xcore.core_ok) v(xchip.xcore.fast) v(xchip.xcore.chop)
tran 20n 160u 0 100n uic
write startup.raw
.endc
