v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oshtap_gain: two-stage Miller gain stage from vbgf to vr12, closed by the ladder outside} -200 -420 0 0 0.4 0.4 {}
T {diode for the 2.5 uA
from the core} 20 160 0 0 0.2 0.2 {}
T {twice the diode for a 5 uA
tail, vdsat near 0.15 V} 450 185 0 0 0.2 0.2 {}
T {5 uA sink beside the
5 uA of the ladder} 1360 185 0 0 0.2 0.2 {}
T {360 um2 for offset,
weak inversion for gm} 170 40 0 0 0.2 0.2 {}
T {matches XM1} 560 40 0 0 0.2 0.2 {}
T {lvt for headroom, 256 um2 at gm/Id
near 10 keeps its share of the
offset near 0.4 mV} 60 -250 0 0 0.2 0.2 {}
T {matches XM3} 560 -250 0 0 0.2 0.2 {}
T {four units of XM4 for the 10 uA of sink and ladder,
so no systematic offset; its vdsat stays under
0.25 V with 0.42 V across it at 1.62 V} 1240 -280 0 0 0.2 0.2 {}
T {nulling resistor near 25 kohm,
above 1/gm of XM6} 660 -135 0 0 0.2 0.2 {}
T {six plates of 1.66 pF set the unity-gain frequency} 900 90 0 0 0.2 0.2 {}
N 100 -300 1650 -300 {}
N 100 300 1650 300 {}
N 180 150 180 300 {}
N 180 40 180 120 {}
N 140 100 180 100 {}
N 140 100 140 150 {}
N 140 150 140 230 {}
N 140 230 1470 230 {}
N 390 150 390 230 {}
N 1470 150 1470 230 {}
N 430 150 430 300 {}
N 430 60 430 120 {}
N 320 30 320 60 {}
N 320 60 540 60 {}
N 540 30 540 60 {}
N 320 -150 320 -300 {}
N 540 -150 540 -300 {}
N 320 -120 320 -30 {}
N 280 -150 280 -90 {}
N 280 -90 320 -90 {}
N 320 -90 500 -90 {}
N 500 -150 500 -90 {}
N 540 -120 540 -30 {}
N 540 -60 620 -60 {}
N 620 -60 650 -60 {}
N 620 -60 620 -150 {}
N 620 -150 1470 -150 {}
N 710 -60 1410 -60 {}
N 760 -60 760 -30 {}
N 890 -60 890 -30 {}
N 1020 -60 1020 -30 {}
N 1150 -60 1150 -30 {}
N 1280 -60 1280 -30 {}
N 1410 -60 1410 -30 {}
N 760 30 760 60 {}
N 890 30 890 60 {}
N 1020 30 1020 60 {}
N 1150 30 1150 60 {}
N 1280 30 1280 60 {}
N 1410 30 1410 60 {}
N 760 60 1510 60 {}
N 1510 -150 1510 -300 {}
N 1510 -120 1510 120 {}
N 1510 150 1510 300 {}
N 1510 0 1650 0 {}
C {iopin.sym} -180 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -310 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 -280 0 0 {name=p3 lab=inp}
C {iopin.sym} -180 -250 0 0 {name=p4 lab=inn}
C {iopin.sym} -180 -220 0 0 {name=p5 lab=out}
C {iopin.sym} -180 -190 0 0 {name=p6 lab=ib}
C {iopin.sym} -180 -160 0 0 {name=p7 lab=en}
C {lab_pin.sym} 100 -300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 480 60 0 0 {name=l8 lab=tail}
C {lab_wire.sym} 460 -90 0 0 {name=l9 lab=mirror}
C {lab_wire.sym} 600 -60 0 0 {name=l10 lab=first}
C {lab_wire.sym} 1370 -60 0 0 {name=l11 lab=zero}
C {lab_pin.sym} 680 -80 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 1650 0 2 0 {name=l13 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 160 150 0 0 {name=MB0 L=4 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 410 150 0 0 {name=MB1 L=4 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1490 150 0 0 {name=MB2 L=4 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1 L=3 W=120 nf=12 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=3 W=120 nf=12 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=M3 L=8 W=32 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -150 0 0 {name=M4 L=8 W=32 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1490 -150 0 0 {name=M6 L=8 W=128 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 680 -60 1 0 {name=RZ W=1.41 L=106 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=CC1 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 890 0 0 0 {name=CC2 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=CC3 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 0 0 0 {name=CC4 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CC5 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 0 0 0 {name=CC6 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
T {M7: holds first at vdd while en is low, so that M6
feeds the ladder nothing once the bias fades; minimum
width at L=1 keeps its leakage off first} 1760 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -150 0 0 {name=M7 L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -180 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1800 -150 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1840 -120 2 0 {name=l16 lab=first}
C {lab_pin.sym} 1840 -150 2 0 {name=l17 lab=vdd}
