* Oshtap chopping ripple at VREF for one mismatch sample, started at the held-phase mean
.include ../spice/oshtap.spice
.include pins.sp
.param code=7 phase=0 clocked=0 filter_start=1.0 core_start=1.0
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
vrun clock_run 0 pulse(0 {clocked*vdd} 1u 0.2n 0.2n 999.8n 2u)
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
* hold keeps the chopper in the clock's phase for the operating points and lets the divider
* run from phase A before the first clock edge
vhold hold_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
rhold hold_drive hold 1k
xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

* The core starts from phase A and reaches its running mean with a time constant of about 9 us.
* The last five chopper periods, 11 to 31 us, are measured less that settling and a quadratic. The
* window starts on a change of phase, where vbg's triangle turns.
.control
set filetype=ascii
.include chopped_start.inc
save v(vref) v(xchip.xcore.vbg) v(xchip.xcore.vbgf) v(xchip.xcore.chop)
tran 10n 31u 0 100n
write ripple.raw
.endc
