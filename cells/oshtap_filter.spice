* Low-pass filter of the bandgap output with a quick-start path
.subckt oshtap_filter vdd vss vbg vbgf fast
* filter resistor
XRX1 vbg rx1 vss sky130_fd_pr__res_xhigh_po W=0.69 L=317 $ four units of 1 Mohm, pole near 2 kHz with the 20 pF
XRX2 rx1 rx2 vss sky130_fd_pr__res_xhigh_po W=0.69 L=317 $ same unit
XRX3 rx2 rx3 vss sky130_fd_pr__res_xhigh_po W=0.69 L=317 $ same unit
XRX4 rx3 vbgf vss sky130_fd_pr__res_xhigh_po W=0.69 L=317 $ same unit
* filter capacitor
XCX1 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ twelve plates of 1.66 pF make 20 pF
XCX2 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX3 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX4 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX5 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX6 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX7 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX8 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX9 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX10 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX11 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
XCX12 vbgf vss sky130_fd_pr__cap_mim_m3_1 W=28.7 L=28.7 $ same plate
* quick-start resistor
XRQ1 vbg rq1 vss sky130_fd_pr__res_high_po W=0.69 L=211 $ two units of 100 kohm, 4 us with the 20 pF; narrow because their match does not matter
XRQ2 rq1 rq2 vss sky130_fd_pr__res_high_po W=0.69 L=211 $ same unit
* quick-start gate
XMF1 fastb fast vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMF2 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMQ1 rq2 fast vbgf vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size keeps charge injection and junction leakage small
XMQ2 rq2 fastb vbgf vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt at its minimum length, since a 01v8 PMOS sits near threshold at 1.0 V cold (160 kohm) while this one gives 16 kohm
C1 vbgf vss 20f $ wire load estimate
.ends
