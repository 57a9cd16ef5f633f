* headroom of the core and clamp devices, vds - vdsat, by their schematic names
let margin_bgr_xm2 = abs(@m.xchip.xcore.xbgr.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bgr_xm3 = abs(@m.xchip.xcore.xbgr.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bgr_xm4 = abs(@m.xchip.xcore.xbgr.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bgr_xm5 = abs(@m.xchip.xcore.xbgr.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bgr_xm6 = abs(@m.xchip.xcore.xbgr.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bgr_xm7 = abs(@m.xchip.xcore.xbgr.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_clamp_xm1 = abs(@m.xchip.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_clamp_xm2 = abs(@m.xchip.xcore.xclamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xclamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_clamp_xm3 = abs(@m.xchip.xcore.xclamp.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let margin_clamp_xm4 = abs(@m.xchip.xcore.xclamp.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let margin_clamp_xm5 = abs(@m.xchip.xcore.xclamp.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let margin_clamp_xm6 = abs(@m.xchip.xcore.xclamp.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let margin_clamp_xm7 = abs(@m.xchip.xcore.xclamp.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xclamp.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_clamp_xm8 = abs(@m.xchip.xcore.xclamp.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xclamp.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_clamp_xm9 = abs(@m.xchip.xcore.xclamp.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let margin_clamp_xm10 = abs(@m.xchip.xcore.xclamp.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margin_clamp_xm11 = abs(@m.xchip.xcore.xclamp.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margin_clamp_xm12 = abs(@m.xchip.xcore.xclamp.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margin_clamp_xm14 = abs(@m.xchip.xcore.xclamp.xm14.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm14.msky130_fd_pr__nfet_01v8[vdsat])
let margin_clamp_xm16 = abs(@m.xchip.xcore.xclamp.xm16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm16.msky130_fd_pr__nfet_01v8[vdsat])
let margin_clamp_xm18 = abs(@m.xchip.xcore.xclamp.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm18.msky130_fd_pr__pfet_01v8[vdsat])
let margin_clamp_xm20 = abs(@m.xchip.xcore.xclamp.xm20.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm20.msky130_fd_pr__pfet_01v8[vdsat])
