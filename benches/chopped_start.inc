* Both held phases, then the chopped transient set to start from them, included in a .control
* section ahead of its save and tran: vbgf at the mean of the two phases, vbg at phase A's point
* (the divider starts in phase A), and the clock running.
.include op_checked.inc
write op_a.raw
let filter_a = v(xchip.xcore.vbgf)
set filter_a_value = "$&filter_a"
let core_a = v(xchip.xcore.vbg)
set core_a_value = "$&core_a"
alterparam phase=1
reset
.include op_checked.inc
write op_b.raw
let filter_mean = ($filter_a_value + v(xchip.xcore.vbgf)) / 2
alterparam filter_start = $&filter_mean
alterparam core_start = $core_a_value
alterparam phase=0
alterparam clocked=1
reset
