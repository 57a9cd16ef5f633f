* Node sets of the whole chip's operating points, near the true point at every corner. Those on
* the core's gate and emitter nodes keep ngspice's gmin stepping off the false points that it
* found for some mismatch samples of the extracted core without them.
.nodeset v(xchip.xcore.vbgf)=1.0 v(xchip.xcore.vbg)=1.0 v(xchip.xcore.vr12)=1.2 v(xchip.fb)=1.0
.nodeset v(xchip.xcore.vtapf)={0.4+0.05*code} v(vref)={0.4+0.05*code}
.nodeset v(xchip.ga)={vdd-0.78} v(xchip.xcore.a)=0.72 v(xchip.xcore.b)=0.72
* The logic's outputs from the code pins, with rst_n low. Without them one operating point of the
* routed logic, then with port buffers, overflowed in the filter's resistor during gmin stepping
* (ff, -40 C, 1.98 V, code 0).
* codestep starts at code 0, where these guesses are wrong, and the decoder's drive settles them.
.nodeset v(xchip.xcore.fast)=0 v(xchip.xcore.step)=0 v(xchip.xcore.sel0)={code==0 ? vdd : 0} v(xchip.xcore.sel1)={code==1 ? vdd : 0}
.nodeset v(xchip.xcore.sel2)={code==2 ? vdd : 0} v(xchip.xcore.sel3)={code==3 ? vdd : 0} v(xchip.xcore.sel4)={code==4 ? vdd : 0}
.nodeset v(xchip.xcore.sel5)={code==5 ? vdd : 0} v(xchip.xcore.sel6)={code==6 ? vdd : 0} v(xchip.xcore.sel7)={code==7 ? vdd : 0}
