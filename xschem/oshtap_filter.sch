v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oshtap_filter: low-pass filter of the bandgap output with a quick-start path} -200 -240 0 0 0.4 0.4 {}
T {RX1 to RX4: four units of 1 Mohm,
pole near 2 kHz with the 20 pF} 100 -80 0 0 0.2 0.2 {}
T {CX1 to CX12: twelve plates of 1.66 pF make 20 pF} 520 400 0 0 0.2 0.2 {}
T {RQ1, RQ2: two units of 100 kohm, 4 us with the 20 pF;
narrow because their match does not matter} 100 120 0 0 0.2 0.2 {}
T {minimum inverter} 260 505 0 0 0.2 0.2 {}
T {twice the NMOS for a centred threshold} 260 385 0 0 0.2 0.2 {}
T {XMQ1: minimum size keeps charge
injection and junction leakage small} 500 200 0 0 0.2 0.2 {}
T {XMQ2: lvt at its minimum length, since a 01v8
PMOS sits near threshold at 1.0 V cold
(160 kohm) while this one gives 16 kohm} 500 290 0 0 0.2 0.2 {}
N 0 -100 1700 -100 {}
N 0 600 1700 600 {}
N 60 0 100 0 {}
N 130 -20 310 -20 {}
N 340 0 600 0 {}
N 80 0 80 200 {}
N 80 200 100 200 {}
N 130 180 190 180 {}
N 220 200 290 200 {}
N 290 200 290 290 {}
N 290 290 310 290 {}
N 310 250 310 330 {}
N 370 250 370 330 {}
N 370 290 480 290 {}
N 480 0 480 460 {}
N 480 460 1510 460 {}
N 160 370 160 400 {}
N 160 430 160 470 {}
N 160 500 160 600 {}
N 160 450 340 450 {}
N 340 450 340 370 {}
N 120 400 120 500 {}
N 60 450 120 450 {}
N 520 460 520 490 {}
N 520 550 520 600 {}
N 610 460 610 490 {}
N 610 550 610 600 {}
N 700 460 700 490 {}
N 700 550 700 600 {}
N 790 460 790 490 {}
N 790 550 790 600 {}
N 880 460 880 490 {}
N 880 550 880 600 {}
N 970 460 970 490 {}
N 970 550 970 600 {}
N 1060 460 1060 490 {}
N 1060 550 1060 600 {}
N 1150 460 1150 490 {}
N 1150 550 1150 600 {}
N 1240 460 1240 490 {}
N 1240 550 1240 600 {}
N 1330 460 1330 490 {}
N 1330 550 1330 600 {}
N 1420 460 1420 490 {}
N 1420 550 1420 600 {}
N 1510 460 1510 490 {}
N 1510 550 1510 600 {}
C {iopin.sym} -180 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -150 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 -120 0 0 {name=p3 lab=vbg}
C {iopin.sym} -180 -90 0 0 {name=p4 lab=vbgf}
C {iopin.sym} -180 -60 0 0 {name=p5 lab=fast}
C {lab_pin.sym} 0 -100 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 600 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=vbg}
C {lab_pin.sym} 310 -20 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 600 0 2 0 {name=l5 lab=vbgf}
C {lab_pin.sym} 190 180 2 0 {name=l6 lab=vss}
C {lab_wire.sym} 270 200 0 0 {name=l7 lab=rq2}
C {lab_pin.sym} 340 210 3 0 {name=l8 lab=fast}
C {lab_pin.sym} 340 250 1 0 {name=l9 lab=vss}
C {lab_pin.sym} 340 330 3 0 {name=l10 lab=vdd}
C {lab_pin.sym} 160 370 3 0 {name=l11 lab=vdd}
C {lab_wire.sym} 300 450 0 0 {name=l12 lab=fastb}
C {lab_pin.sym} 60 450 0 0 {name=l13 lab=fast}
C {sky130_fd_pr/res_xhigh_po.sym} 130 0 1 0 {name=RX1 W=0.69 L=317 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 190 0 1 0 {name=RX2 W=0.69 L=317 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 250 0 1 0 {name=RX3 W=0.69 L=317 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 310 0 1 0 {name=RX4 W=0.69 L=317 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 520 0 0 {name=CX1 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 610 520 0 0 {name=CX2 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 520 0 0 {name=CX3 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 790 520 0 0 {name=CX4 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 520 0 0 {name=CX5 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 520 0 0 {name=CX6 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 520 0 0 {name=CX7 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 520 0 0 {name=CX8 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 520 0 0 {name=CX9 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 520 0 0 {name=CX10 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 520 0 0 {name=CX11 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1510 520 0 0 {name=CX12 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 130 200 1 0 {name=RQ1 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 190 200 1 0 {name=RQ2 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 140 500 0 0 {name=MF1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 400 0 0 {name=MF2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 230 3 1 {name=MQ1 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 350 1 1 {name=MQ2 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
