* Operating point with one retry, included in a .control section in place of op. ngspice's gmin
* stepping takes one or so of the some 350 operating points of a sign-off run on the extracted
* core to a false point, with vbg and vbgf volts outside the rails; source stepping then finds
* the true one. Its gmin falls by a factor of 3 a step, not 10: with 10, at fs, -40 C, 1.98 V the
* stepping overflowed in the filter's resistors (design failures, section Duty-free chopping and
* the fast code step). An analysis that follows keeps the options, so that its own operating
* point is the same. The guard still checks what comes out.
option gminsteps=1 gminfactor=3
op
let vbg_now = v(xchip.xcore.vbg)
let vbgf_now = v(xchip.xcore.vbgf)
if abs(vbg_now - 1) gt 0.4 or abs(vbg_now - vbgf_now) gt 1e-3
  echo "false operating point: vbg $&vbg_now V, vbgf $&vbgf_now V; solved again by source stepping"
  option gminsteps=0
  op
end
