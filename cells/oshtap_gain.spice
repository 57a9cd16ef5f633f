* Two-stage Miller gain stage from vbgf to vr12, closed by the ladder outside
.subckt oshtap_gain vdd vss inp inn out ib
* bias mirror
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 $ diode for the 2.5 uA from the core
XMB1 tail ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 $ twice the diode for a 5 uA tail, vdsat near 0.15 V
XMB2 out ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 $ 5 uA sink beside the 5 uA of the ladder
* input pair
XM1 first inp tail vss sky130_fd_pr__nfet_01v8 L=3 W=120 nf=12 $ 360 um2 for offset, weak inversion for gm
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8 L=3 W=120 nf=12 $ matches XM1
* load mirror
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32 nf=4 $ lvt for headroom, 256 um2 at gm/Id near 10 keeps its share of the offset near 0.4 mV
XM4 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32 nf=4 $ matches XM3
* output stage
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=128 nf=16 $ four units of XM4 for the 10 uA of sink and ladder, so no systematic offset; its vdsat stays under 0.25 V with 0.42 V across it at 1.62 V
* compensation
XRZ first zero vss sky130_fd_pr__res_high_po W=1.41 L=106 $ nulling resistor near 25 kohm, above 1/gm of XM6
XCC1 zero out sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ six plates of 1.66 pF set the unity-gain frequency
XCC2 zero out sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCC3 zero out sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCC4 zero out sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCC5 zero out sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCC6 zero out sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
C1 out vss 20f $ wire load estimate
.ends
