v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oshtap_buffer: VREF output buffer, two-stage Miller amplifier with a pfet_01v8_lvt input pair} -200 -440 0 0 0.4 0.4 {}
T {sinks ib, 2.5 uA} 0 200 0 0 0.2 0.2 {}
T {1:1 copy into
the PMOS diode} 270 215 0 0 0.2 0.2 {}
T {PMOS unit, 2.5 uA} 100 -130 0 0 0.2 0.2 {}
T {holds vbp to vdd above
100 kHz for PSRR} -20 -280 0 0 0.2 0.2 {}
T {PMOS units, 10 uA tail, gates on the filtered vbpf.
L=4 so that vdd moves the tail current less (PSRR at 1 MHz)} 420 -285 0 0 0.2 0.2 {}
T {RB1, RB2: two 425 kohm units as in the ladder's RF.
With CB1, CB2 and the tail gates, a pole near 35 kHz
takes the core's 250 kHz triangle on ib off the tail
current about five times. The tail's swing otherwise
reaches vtapf through XM1's gate capacitance.} 1760 -100 0 0 0.2 0.2 {}
T {two plates of 1.7 pF to vdd,
so vbpf keeps following vdd} 2000 -290 0 0 0.2 0.2 {}
T {2450 um2 for offset, W/L 200 for
the tail at 0.75 V cold and the
pair at 0.40 V hot} 300 -60 0 0 0.2 0.2 {}
T {matches XM1} 420 40 0 0 0.2 0.2 {}
T {lvt, 1000 um2, since in weak inversion its gm
is 1.5 times the pair's and its mismatch counts
the more. L=2 at W/L 250 puts d2 at M6's gate
and keeps 110 mV for the pair at fs, 125 C, code 0} 760 125 0 0 0.2 0.2 {}
T {matches XM3} 505 185 0 0 0.2 0.2 {}
T {L=0.5 for the least gate at d1, width sets
its gate voltage equal to d2 at 15 uA} 1060 190 0 0 0.2 0.2 {}
T {PMOS units, 15 uA load} 1040 -275 0 0 0.2 0.2 {}
T {near 8 kohm, puts the zero on the
output pole, which the wider M6 lowers} 690 -30 0 0 0.2 0.2 {}
T {Miller capacitor near 5.4 pF in three
plates. The larger pair's gate carries
supply ripple into vtapf, and the slower
loop wins back about 1 dB at 1 MHz} 930 -50 0 0 0.2 0.2 {}
N 60 -300 1700 -300 {}
N 60 300 1700 300 {}
N 120 40 120 120 {}
N 80 100 120 100 {}
N 80 100 80 150 {}
N 80 150 80 230 {}
N 80 230 220 230 {}
N 220 150 220 230 {}
N 120 150 120 300 {}
N 260 150 260 300 {}
N 260 -120 260 120 {}
N 260 -150 260 -300 {}
N 220 -150 220 -90 {}
N 220 -90 260 -90 {}
N 220 -220 220 -150 {}
N 160 -300 160 -280 {}
N 160 -220 1500 -220 {}
N 420 -150 420 -300 {}
N 520 -150 520 -300 {}
N 620 -150 620 -300 {}
N 720 -150 720 -300 {}
N 420 -120 420 -80 {}
N 520 -120 520 -80 {}
N 620 -120 620 -80 {}
N 720 -120 720 -80 {}
N 420 -80 720 -80 {}
N 500 0 500 -80 {}
N 660 0 660 -80 {}
N 500 30 500 120 {}
N 660 30 660 120 {}
N 460 150 460 90 {}
N 460 90 500 90 {}
N 500 90 620 90 {}
N 620 90 620 150 {}
N 500 150 500 300 {}
N 660 150 660 300 {}
N 660 100 1000 100 {}
N 1000 100 1000 150 {}
N 1040 150 1040 300 {}
N 1040 -80 1040 120 {}
N 730 100 730 -60 {}
N 730 -60 760 -60 {}
N 820 -60 850 -60 {}
N 850 -60 850 60 {}
N 910 -60 910 60 {}
N 910 0 1040 0 {}
N 1040 0 1700 0 {}
N 1000 -220 1000 -150 {}
N 1100 -220 1100 -150 {}
N 1200 -220 1200 -150 {}
N 1300 -220 1300 -150 {}
N 1400 -220 1400 -150 {}
N 1500 -220 1500 -150 {}
N 1040 -150 1040 -300 {}
N 1140 -150 1140 -300 {}
N 1240 -150 1240 -300 {}
N 1340 -150 1340 -300 {}
N 1440 -150 1440 -300 {}
N 1540 -150 1540 -300 {}
N 1040 -120 1040 -80 {}
N 1140 -120 1140 -80 {}
N 1240 -120 1240 -80 {}
N 1340 -120 1340 -80 {}
N 1440 -120 1440 -80 {}
N 1540 -120 1540 -80 {}
N 1040 -80 1540 -80 {}
N 1900 -200 2010 -200 {}
N 2010 -200 2110 -200 {}
C {iopin.sym} -180 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -350 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 -320 0 0 {name=p3 lab=inp}
C {iopin.sym} -180 -290 0 0 {name=p4 lab=inn}
C {iopin.sym} -180 -260 0 0 {name=p5 lab=out}
C {iopin.sym} -180 -230 0 0 {name=p6 lab=ib}
C {iopin.sym} -180 -200 0 0 {name=p7 lab=en}
C {lab_pin.sym} 60 -300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 60 300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 460 0 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 620 0 0 0 {name=l5 lab=inp}
C {lab_wire.sym} 360 -220 0 0 {name=l6 lab=vbp}
C {lab_wire.sym} 600 -80 0 0 {name=l7 lab=tail}
C {lab_wire.sym} 580 90 0 0 {name=l8 lab=d2}
C {lab_wire.sym} 960 100 0 0 {name=l9 lab=d1}
C {lab_wire.sym} 850 -20 1 0 {name=l10 lab=cz}
C {lab_pin.sym} 790 -80 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 1700 0 2 0 {name=l12 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M9 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 150 0 0 {name=M10 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -150 0 0 {name=M11 L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -250 2 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M5a L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M5b L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M5c L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M5d L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M1 L=3.5 W=700 nf=35 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M2 L=3.5 W=700 nf=35 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 150 0 0 {name=M3 L=2 W=500 nf=25 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 150 0 0 {name=M4 L=2 W=500 nf=25 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 150 0 0 {name=M6 L=0.5 W=1100 nf=55 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -150 0 0 {name=M7a L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -150 0 0 {name=M7b L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -150 0 0 {name=M7c L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -150 0 0 {name=M7d L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -150 0 0 {name=M7e L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -150 0 0 {name=M7f L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 790 -60 1 0 {name=R1 W=1.41 L=33 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -60 3 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 0 3 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 60 3 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l13 lab=vbpf}
C {lab_pin.sym} 480 -150 0 0 {name=l14 lab=vbpf}
C {lab_pin.sym} 580 -150 0 0 {name=l15 lab=vbpf}
C {lab_pin.sym} 680 -150 0 0 {name=l16 lab=vbpf}
C {sky130_fd_pr/res_high_po.sym} 1810 -200 1 0 {name=RB1 W=0.35 L=426 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1870 -200 1 0 {name=RB2 W=0.35 L=426 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -200 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1810 -220 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 1870 -220 3 0 {name=l19 lab=vss}
C {lab_wire.sym} 1960 -200 0 0 {name=l20 lab=vbpf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2010 -170 0 0 {name=CB1 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2110 -170 0 0 {name=CB2 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2010 -140 3 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2110 -140 3 0 {name=l22 lab=vdd}
T {M13, M14: local inverter for en,
minimum widths at L 0.5} 1820 110 0 0 0.2 0.2 {}
T {M12: pulls out to vss while en is low.
W/L 8 leaves about 10 mV with the output
sources' full 15 uA, which fade within
a microsecond once ib stops} 2040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 240 0 0 {name=M13 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 210 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1860 240 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1900 270 2 0 {name=l25 lab=enb}
C {lab_pin.sym} 1900 240 2 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 380 0 0 {name=M14 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 350 2 0 {name=l27 lab=enb}
C {lab_pin.sym} 1860 380 0 0 {name=l28 lab=en}
C {lab_pin.sym} 1900 410 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 1900 380 2 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 310 0 0 {name=M12 L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 280 2 0 {name=l31 lab=out}
C {lab_pin.sym} 2080 310 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 2120 340 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 2120 310 2 0 {name=l34 lab=vss}
