* Oshtap operating point at any corner: VBG, VREF, supply current and headroom
.include ../spice/oshtap.spice
.include pins.sp
.param code=7 phase=0
.nodeset v(xchip.xcore.vbgf)=1.0 v(xchip.xcore.vbg)=1.0 v(xchip.xcore.vr12)=1.2 v(xchip.fb)=1.0
.nodeset v(xchip.xcore.vtapf)={0.4+0.05*code} v(vref)={0.4+0.05*code}

vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_drive 0 {phase*vdd}
rclock clock_drive clk 50
vreset reset_drive 0 0
rreset reset_drive rst_n 1k
xchip vdd 0 code0 code1 code2 clk rst_n vref oshtap
cload vref 0 2p

.control
set filetype=ascii
set appendwrite
let phase_index = 0
while phase_index < 2
  alterparam phase = $&phase_index
  reset
  op
  write phases.raw
  * headroom, vds - vdsat
  let margin_bgr_xm2 = abs(@m.xchip.xcore.xbgr.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_bgr_xm3 = abs(@m.xchip.xcore.xbgr.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_bgr_xm4 = abs(@m.xchip.xcore.xbgr.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_bgr_xm5 = abs(@m.xchip.xcore.xbgr.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbgr.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_clamp_xm1 = abs(@m.xchip.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin_clamp_xm3 = abs(@m.xchip.xcore.xclamp.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_clamp_xm5 = abs(@m.xchip.xcore.xclamp.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm5.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_clamp_xm7 = abs(@m.xchip.xcore.xclamp.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm7.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_clamp_xm8 = abs(@m.xchip.xcore.xclamp.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm8.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_clamp_xm9 = abs(@m.xchip.xcore.xclamp.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_clamp_xm10 = abs(@m.xchip.xcore.xclamp.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm10.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_clamp_xm11 = abs(@m.xchip.xcore.xclamp.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm11.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_clamp_xm12 = abs(@m.xchip.xcore.xclamp.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm12.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_clamp_xm14 = abs(@m.xchip.xcore.xclamp.xm14.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm14.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_clamp_xm16 = abs(@m.xchip.xcore.xclamp.xm16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm16.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_clamp_xm18 = abs(@m.xchip.xcore.xclamp.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm18.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_clamp_xm20 = abs(@m.xchip.xcore.xclamp.xm20.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xclamp.xm20.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_gain_xm1 = abs(@m.xchip.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_gain_xmb1 = abs(@m.xchip.xcore.xgain.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xgain.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_gain_xmb2 = abs(@m.xchip.xcore.xgain.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xcore.xgain.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_gain_xm4 = abs(@m.xchip.xcore.xgain.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xgain.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_gain_xm6 = abs(@m.xchip.xcore.xgain.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xgain.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_buffer_xm1 = abs(@m.xchip.xcore.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbuffer.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_buffer_xm5a = abs(@m.xchip.xcore.xbuffer.xm5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xbuffer.xm5a.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_buffer_xm3 = abs(@m.xchip.xcore.xbuffer.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbuffer.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin_buffer_xm6 = abs(@m.xchip.xcore.xbuffer.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchip.xcore.xbuffer.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin_buffer_xm7a = abs(@m.xchip.xcore.xbuffer.xm7a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xcore.xbuffer.xm7a.msky130_fd_pr__pfet_01v8[vdsat])
  write margins.raw margin_bgr_xm2 margin_bgr_xm3 margin_bgr_xm4 margin_bgr_xm5 margin_clamp_xm1 margin_clamp_xm3 margin_clamp_xm5 margin_clamp_xm7 margin_clamp_xm8 margin_clamp_xm9 margin_clamp_xm10 margin_clamp_xm11 margin_clamp_xm12 margin_clamp_xm14 margin_clamp_xm16 margin_clamp_xm18 margin_clamp_xm20 margin_gain_xm1 margin_gain_xmb1 margin_gain_xmb2 margin_gain_xm4 margin_gain_xm6 margin_buffer_xm1 margin_buffer_xm5a margin_buffer_xm3 margin_buffer_xm6 margin_buffer_xm7a
  let phase_index = phase_index + 1
end
.endc
