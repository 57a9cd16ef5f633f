* Oshtap supply current with en low, after the part ran with en high
.include ../spice/oshtap.spice
.param code=7
.include nodesets.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
* clk's edges take 0.2 ns, as a logic clock's do (Design failures, section Duty-free chopping and
* the fast code step).
vclock clock_drive 0 pulse(0 {vdd} 1u 0.2n 0.2n 999.8n 2u)
rclock clock_drive clk 50
vreset reset_drive 0 pwl(0 0 1u 0 1.01u {vdd})
rreset reset_drive rst_n 1k
* hold keeps the divider reset for the operating point and lets it run from phase A
vhold hold_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
rhold hold_drive hold 1k
ven en_drive 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
ren en_drive en 1k

vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 {vdd*floor(code/4)}
rcode2 code2_drive code2 1k

xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

* en falls 4 us in, during the quick start. The run ends half way through a clock period, so that
* the mean over its last five periods holds whole clock edges; by then the clamp's bias gate and
* the buffer's tail filter have discharged to a few tenths of a uA.
* Gear integration: with trapezoidal steps the supply current rang from point to point by
* +-125 uA against the 1 ohm and the chip's capacitance to vdd, and the mean over a window moved
* by up to 0.2 uA with where its ends fell.
.control
set filetype=ascii
option method=gear
save i(vsupply) v(vref) v(xchip.xcore.chop)
tran 10n 60.5u 0 100n
write pdcurrent.raw
.endc
