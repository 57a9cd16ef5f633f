* headroom of the gain stage's devices, vds - vdsat, by their schematic names
let margin_gain_xm1 = abs(@m.xchip.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_gain_xm2 = abs(@m.xchip.xcore.xgain.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xgain.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_gain_xmb1 = abs(@m.xchip.xcore.xgain.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xgain.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_gain_xmb2 = abs(@m.xchip.xcore.xgain.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xgain.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_gain_xm4 = abs(@m.xchip.xcore.xgain.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xgain.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_gain_xm6 = abs(@m.xchip.xcore.xgain.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xgain.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
