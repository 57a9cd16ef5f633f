* Oshtap clamp alone: DC gain, unity-gain frequency and offset from a and b to ga in each held phase
.param phase=0

vsupply vdd 0 {vdd}
vclock clock_drive 0 {phase*vdd}
rclock clock_drive clk 50
ibias vdd ibc 2.5u
vcommon common 0 0.7
vsignal signal common dc 0 ac 1
rb signal b 10k
ra drive_a a 10k
xclamp vdd 0 a b ga clk ibc oshtap_clamp

* the core mirror's three gates and its loop plates, all returned to vdd
cgate ga vdd 30p

* A feedback path closed only at DC holds ga 0.75 V under vdd, where the core mirror's gate sits
* at typical; 1 F and 1 TH open it above a few mHz.
vlevel vdd level 0.75
efeedback feedback common ga level 1
lfeedback feedback drive_a 1e12
chold drive_a common 1

.control
save v(a) v(b) v(ga)
let phase_index = 0
while phase_index < 2
  alterparam phase = $&phase_index
  reset
  op
  let offset_uv = 1e6 * (v(a) - v(b))
  print offset_uv
  ac dec 10 0.01 10meg
  let gain = abs(v(ga))
  meas ac gain_dc find gain at=0.01
  meas ac unity when gain=1
  let gain_db = 20 * log10(gain_dc)
  let unity_khz = unity / 1000
  print gain_db unity_khz
  let phase_index = phase_index + 1
end
.endc
.end
