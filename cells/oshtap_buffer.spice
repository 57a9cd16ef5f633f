* VREF output buffer, two-stage Miller amplifier with pfet_01v8_lvt input pair
.subckt oshtap_buffer vdd vss inp inn out ib
* bias from ib
XM9 ib ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 $ sinks ib, 2.5 uA
XM10 vbp ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 $ 1:1 copy into the PMOS diode
XM11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit, 2.5 uA
XC2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ holds vbp to vdd above 100 kHz for PSRR
* tail
XM5a tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit
XM5b tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit
XM5c tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit
XM5d tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit, 10 uA tail
* input pair
XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=400 nf=20 $ 800 um2 for offset, weak inversion keeps the tail saturated at 0.75 V cold
XM2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=400 nf=20 $ matches XM1
* first-stage load
XM3 d1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=160 nf=8 $ lvt and wide so d1 stays low enough for the pair at 0.40 V hot
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=160 nf=8 $ matches XM3
* output stage
XM6 out d1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=400 nf=20 $ short for a small gate at d1, width sets its gate voltage equal to d2 at 15 uA
XM7a out vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit
XM7b out vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit
XM7c out vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit
XM7d out vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit
XM7e out vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit
XM7f out vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 $ PMOS unit, 15 uA load
* compensation
XR1 d1 cz vss sky130_fd_pr__res_high_po W=1.41 L=31.5 $ near 7.5 kohm, puts the zero on the output pole
XC1 cz out sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3 $ Miller capacitor near 3.9 pF in three plates
XC3 cz out sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3 $ same plate
XC4 cz out sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3 $ same plate
C1 d1 vss 10f $ wire load estimate
C2 out vss 20f $ wire load estimate
.ends
