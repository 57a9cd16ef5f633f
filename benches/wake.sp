* Oshtap wake-up: en rises from a live supply, with clk running and rst_n tied to vdd
.include ../spice/oshtap.spice
.param code=7

* The supply ramps with en low, which brings every node to its power-down state.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
* clk's edges take 0.2 ns, as a logic clock's do (Design failures, section Duty-free chopping and
* the fast code step).
vclock clock_drive 0 pulse(0 {vdd} 10u 0.2n 0.2n 999.8n 2u)
rclock clock_drive clk 50
rreset vdd rst_n 1k
rhold hold 0 1k
ven en_drive 0 pwl(0 0 12u 0 12.002u {vdd})
ren en_drive en 1k

vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 {vdd*floor(code/4)}
rcode2 code2_drive code2 1k

xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap
cload vref 0 2p

* en rises 2 us after the ramp. VREF settled 24 us later at tt, and the final value is the mean
* of 120 to 140 us, after the quick start's 64 us. Steps of 100 ns, as in the start-up bench,
* keep the quick start's count.
.control
set filetype=ascii
save v(vref) v(xchip.xcore.core_ok) v(xchip.xcore.fast) v(xchip.xcore.chop)
tran 20n 140u 0 100n uic
write wake.raw
.endc
