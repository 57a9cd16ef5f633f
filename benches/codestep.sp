* Oshtap settling of a step from code 0 to {code}, chopper held in phase A
.include ../spice/oshtap.spice
.param code=7
.include nodesets.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_drive 0 0
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
vcode0 code0_drive 0 pwl(0 0 10u 0 10.002u {vdd*(code-2*floor(code/2))})
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 pwl(0 0 10u 0 10.002u {vdd*(floor(code/2)-2*floor(code/4))})
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 pwl(0 0 10u 0 10.002u {vdd*floor(code/4)})
rcode2 code2_drive code2 1k
xchip vdd 0 code0 code1 code2 clk rst_n vref oshtap
cload vref 0 2p

.control
set filetype=ascii
save v(vref)
tran 10n 100u 0 50n
write codestep.raw
.endc
