* headroom of the buffer's devices, vds - vdsat, by their schematic names
let margin_buffer_xm1 = abs(@m.xchip.xcore.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_buffer_xm2 = abs(@m.xchip.xcore.xbuffer.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbuffer.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_buffer_xm5a = abs(@m.xchip.xcore.xbuffer.xm5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xbuffer.xm5a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_buffer_xm3 = abs(@m.xchip.xcore.xbuffer.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbuffer.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_buffer_xm6 = abs(@m.xchip.xcore.xbuffer.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbuffer.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_buffer_xm7a = abs(@m.xchip.xcore.xbuffer.xm7a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xbuffer.xm7a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_buffer_xm10 = abs(@m.xchip.xcore.xbuffer.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xbuffer.xm10.msky130_fd_pr__nfet_01v8[vdsat])
