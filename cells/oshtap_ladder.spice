* Feedback ladder of the gain stage with the tap selector and the RF2/CF2 low-pass to the buffer
.subckt oshtap_ladder vdd vss top fb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vtapf
* ladder units
XRD0 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=86 $ end dummy, both ends at vss
XRU1 tap1 vss vss sky130_fd_pr__res_high_po W=2.85 L=86 $ unit of about 10 kohm, 245 um2 keeps one unit at 0.14 % sigma
XRU2 tap2 tap1 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU3 tap3 tap2 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU4 tap4 tap3 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU5 tap5 tap4 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU6 tap6 tap5 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU7 tap7 tap6 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU8 tap8 tap7 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU9 tap9 tap8 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU10 tap10 tap9 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU11 tap11 tap10 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU12 tap12 tap11 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU13 tap13 tap12 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU14 tap14 tap13 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU15 tap15 tap14 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU16 tap16 tap15 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU17 tap17 tap16 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU18 tap18 tap17 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU19 tap19 tap18 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU20 fb tap19 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU21 tap21 fb vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU22 tap22 tap21 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU23 tap23 tap22 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRU24 top tap23 vss sky130_fd_pr__res_high_po W=2.85 L=86 $ same unit
XRD25 top top vss sky130_fd_pr__res_high_po W=2.85 L=86 $ end dummy, both ends at top
* tap 8 switch
XMI0n selb0 sel0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMI0p selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMS0n tap8 sel0 common vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, so small and low in leakage
XMS0p tap8 selb0 common vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the NMOS at the upper taps
* tap 9 switch
XMI1n selb1 sel1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMI1p selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMS1n tap9 sel1 common vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, so small and low in leakage
XMS1p tap9 selb1 common vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the NMOS at the upper taps
* tap 10 switch
XMI2n selb2 sel2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMI2p selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMS2n tap10 sel2 common vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, so small and low in leakage
XMS2p tap10 selb2 common vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the NMOS at the upper taps
* tap 11 switch
XMI3n selb3 sel3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMI3p selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMS3n tap11 sel3 common vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, so small and low in leakage
XMS3p tap11 selb3 common vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the NMOS at the upper taps
* tap 12 switch
XMI4n selb4 sel4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMI4p selb4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMS4n tap12 sel4 common vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, so small and low in leakage
XMS4p tap12 selb4 common vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the NMOS at the upper taps
* tap 13 switch
XMI5n selb5 sel5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMI5p selb5 sel5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMS5n tap13 sel5 common vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, so small and low in leakage
XMS5p tap13 selb5 common vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the NMOS at the upper taps
* tap 14 switch
XMI6n selb6 sel6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMI6p selb6 sel6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMS6n tap14 sel6 common vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, so small and low in leakage
XMS6p tap14 selb6 common vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the NMOS at the upper taps
* tap 15 switch
XMI7n selb7 sel7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum inverter
XMI7p selb7 sel7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ twice the NMOS for a centred threshold
XMS7n tap15 sel7 common vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, so small and low in leakage
XMS7p tap15 selb7 common vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the NMOS at the upper taps
* RF2 low-pass resistor
XRF1 common rf1 vss sky130_fd_pr__res_high_po W=1.41 L=216 $ four units of 50 kohm make RF2 near 200 kohm, at a width the layout generator draws
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po W=1.41 L=216 $ same unit
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po W=1.41 L=216 $ same unit
XRF4 rf3 vtapf vss sky130_fd_pr__res_high_po W=1.41 L=216 $ same unit
* CF2 low-pass capacitor
XCF1 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ ten plates of 1.6 pF make CF2 16 pF, pole near 47 kHz with the buffer gate
XCF2 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
XCF3 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
XCF4 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
XCF5 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
XCF6 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
XCF7 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
XCF8 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
XCF9 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
XCF10 vtapf vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ same plate
C1 top vss 30f $ wire load estimate
C2 common vss 20f $ wire load estimate
C3 fb vss 10f $ wire load estimate
.ends
