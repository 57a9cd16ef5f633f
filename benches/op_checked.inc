* Operating point with one retry, included in a .control section in place of op. ngspice's gmin
* stepping takes one or so of the some 350 operating points of a sign-off run on the extracted
* core to a false point, with vbg and vbgf volts outside the rails or even overflowed; source
* stepping then finds the true one. The window is tested by comparisons alone, because ngspice
* stops with an error on arithmetic with an overflowed value. An analysis that follows keeps the
* option, so that its own operating point is the same. The guard still checks what comes out.
option gminsteps=1
op
let vbg_now = v(xchip.xcore.vbg)
let vbgf_now = v(xchip.xcore.vbgf)
let false_point = 1
if vbg_now gt 0.6 and vbg_now lt 1.4 and vbgf_now gt vbg_now - 1e-3 and vbgf_now lt vbg_now + 1e-3
  let false_point = 0
end
if false_point
  echo "false operating point: vbg $&vbg_now V, vbgf $&vbgf_now V; solved again by source stepping"
  option gminsteps=0
  op
end
