* Oshtap running mean of vbg at a clock duty cycle away from 50 %, for one mismatch sample
.include ../spice/oshtap.spice
.include pins.sp
* At the default tolerance the means lay within 0.04 mV of those at reltol 1e-4, in half the time
* (runs price-f0a2b8a, 30 %, seeds 1 and 2).
.param code=7 phase=0 clocked=0 duty=0.5 filter_start=1.0 core_start=1.0
.include nodesets.sp
* vbg is set too: with vbgf alone held, the transient operating point once put vbg on the
* filter resistor's false state near -412 V (ripple, ss, seed 13)
.ic v(xchip.xcore.vbgf)={filter_start} v(xchip.xcore.vbg)={core_start}

vsupply supply 0 {vdd}
rsupply supply vdd 1
* clk's edges take 0.2 ns, as a logic clock's do. With 2 ns edges the kit's flip-flops miscounted
* at ngspice's default tolerance even at 64 ps steps (Design failures, section Duty-free chopping
* and the fast code step).
vclock clock_drive clock_run {phase*vdd}
vrun clock_run 0 pulse(0 {clocked*vdd} 1u 0.2n 0.2n {duty*2u-0.2n} 2u)
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
* hold keeps the chopper in the clock's phase for the operating points and lets the divider
* run from phase A before the first clock edge
vhold hold_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
rhold hold_drive hold 1k
xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

.control
set filetype=ascii
.include chopped_start.inc
save v(vref) v(xchip.xcore.vbg) v(xchip.xcore.vbgf) v(xchip.xcore.chop)
tran 10n 80u 0 100n
write duty.raw
.endc
