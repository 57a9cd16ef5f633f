* Both held phases, then the chopped transient set to start from them, included in a .control
* section ahead of its save and tran. The divider starts in phase A and its first clock edge comes
* half a phase later, so vbgf, vbg and ga start at the means of the two phases, which is where the
* running chopper crosses them in mid-phase.
.include op_checked.inc
write op_a.raw
let filter_a = v(xchip.xcore.vbgf)
set filter_a_value = "$&filter_a"
let core_a = v(xchip.xcore.vbg)
set core_a_value = "$&core_a"
let gate_a = v(xchip.ga)
set gate_a_value = "$&gate_a"
alterparam phase=1
reset
.include op_checked.inc
write op_b.raw
let filter_mean = ($filter_a_value + v(xchip.xcore.vbgf)) / 2
let core_mean = ($core_a_value + v(xchip.xcore.vbg)) / 2
let gate_mean = ($gate_a_value + v(xchip.ga)) / 2
alterparam filter_start = $&filter_mean
alterparam core_start = $&core_mean
alterparam gate_start = $&gate_mean
alterparam phase=0
alterparam clocked=1
reset
