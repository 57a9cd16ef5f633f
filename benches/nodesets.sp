* Node sets of the whole chip's operating points, near the true point at every corner. Those on
* the core's gate and emitter nodes keep ngspice's gmin stepping off the false points that it
* found for some mismatch samples of the extracted core without them.
.nodeset v(xchip.xcore.vbgf)=1.0 v(xchip.xcore.vbg)=1.0 v(xchip.xcore.vr12)=1.2 v(xchip.fb)=1.0
.nodeset v(xchip.xcore.vtapf)={0.4+0.05*code} v(vref)={0.4+0.05*code}
.nodeset v(xchip.ga)={vdd-0.78} v(xchip.xcore.a)=0.72 v(xchip.xcore.b)=0.72
