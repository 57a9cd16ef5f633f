* Oshtap core alone: vbg at the gate voltage where the clamp would balance a and b

vsupply vdd 0 {vdd}
vgate vdd drive 0
rgate drive ga 1k
vbias_clamp ibc 0 0.6
vbias_gain ibg 0 0.6
vbias_buffer ibb 0 0.6
ren vdd en 1k
xcore vdd 0 ga a b vbg ibc ibg ibb core_ok en oshtap_bgr
cready core_ok 0 10f

.control
save v(a) v(b) v(vbg)
dc vgate 0.25 0.95 0.5m
let split = v(a) - v(b)
meas dc vbg find v(vbg) when split=0 fall=1
.endc
.end
