* Oshtap VREF with the chopper running against the mean of the two held phases, started at that mean
.include ../spice/oshtap.spice
.include pins.sp
* rst_n is held low, so the quick start stays off and only the chopper's divider counts. The filter
* starts at the mean of the held phases, and a difference between the running and the held mean
* reaches VREF with the filter's time constant of 80 us: the mean over 300 to 400 us reads about
* 1.3 % short of it. At the default tolerance it read 0.273 mV where reltol 1e-4 read 0.261 mV, in
* half the time (runs price-f0a2b8a).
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

.control
set filetype=ascii
.include chopped_start.inc
save v(vref) v(xchip.xcore.vbg) v(xchip.xcore.vbgf) v(xchip.xcore.chop)
tran 10n 400u 0 50n
write chopmean.raw
.endc
