* Oshtap settling of a code step from 0 to {code} and back, chopper and logic running
.include ../spice/oshtap.spice
.param code=7
.include nodesets.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
* clk's edges take 0.2 ns, as a logic clock's do. With 2 ns edges the kit's flip-flops miscounted
* at ngspice's default tolerance even at 64 ps steps (Design failures, section Duty-free chopping
* and the fast code step).
vclock clock_drive 0 pulse(0 {vdd} 1u 0.2n 0.2n 999.8n 2u)
rclock clock_drive clk 50
vreset reset_drive 0 pwl(0 0 1.5u 0 1.51u {vdd})
rreset reset_drive rst_n 1k
* hold keeps the divider reset for the operating point and lets it run from phase A
vhold hold_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
rhold hold_drive hold 1k
ren vdd en 1k

* The quick start ends at 69 us. Each change comes 0.2 us before a rising clk edge, which gives
* the shortest step window that the logic makes, 2.2 us.
vcode0 code0_drive 0 pwl(0 0 80.8u 0 80.802u {vdd*(code-2*floor(code/2))} 98.8u {vdd*(code-2*floor(code/2))} 98.802u 0)
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 pwl(0 0 80.8u 0 80.802u {vdd*(floor(code/2)-2*floor(code/4))} 98.8u {vdd*(floor(code/2)-2*floor(code/4))} 98.802u 0)
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 pwl(0 0 80.8u 0 80.802u {vdd*floor(code/4)} 98.8u {vdd*floor(code/4)} 98.802u 0)
rcode2 code2_drive code2 1k

xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

.control
set filetype=ascii
save v(vref) v(xchip.xcore.step) v(xchip.xcore.fast) v(xchip.xcore.chop) v(xchip.xcore.vtapf)
tran 10n 116.8u 0 50n
write codestep.raw
.endc
