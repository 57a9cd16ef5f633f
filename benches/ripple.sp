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
vclock clock_drive clock_run {phase*vdd}
vrun clock_run 0 pulse(0 {clocked*vdd} 1u 2n 2n 998n 2u)
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
xchip vdd 0 code0 code1 code2 clk rst_n vref oshtap
cload vref 0 2p

* The core starts from phase A and reaches its running mean with a time constant of about 9 us;
* the last ten periods, 40 to 60 us, are measured.
.control
set filetype=ascii
.include chopped_start.inc
save v(vref) v(xchip.xcore.vbg) v(xchip.xcore.vbgf)
tran 10n 60u 0 20n
write ripple.raw
.endc
