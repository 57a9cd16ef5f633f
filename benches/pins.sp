* code pins, each bit of {code} from a 1 kohm driver
vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 {vdd*floor(code/4)}
rcode2 code2_drive code2 1k
* en ties high through 1 kohm, to vdd itself, so that it follows the start-up benches' ramp
ren vdd en 1k
