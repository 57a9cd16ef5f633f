v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oshtap_ladder: feedback ladder of the gain stage with the tap selector and the RF2/CF2 low-pass to the buffer, RF2 shorted while step is high} -300 -360 0 0 0.4 0.4 {}
T {RU1 to RU24: equal units of
about 10 kohm, 245 um2 keeps
one unit at 0.14 % sigma} -160 1200 0 0 0.25 0.25 {}
T {end dummy, both ends at top} -160 -40 0 0 0.2 0.2 {}
T {end dummy, both ends at vss} -160 3000 0 0 0.2 0.2 {}
T {fb closes the gain stage: tap 20 of 24} 400 200 0 0 0.2 0.2 {}
T {XMSn: carries no DC current. lvt at 2 um
charges CF2 through a few kohm while
step is high, where a standard 1 um
device reads 30 kohm at ss, -40 C, tap 15
XMSp: helps the NMOS at the upper taps} 380 2720 0 0 0.25 0.25 {}
T {XMIn, XMDp: 4 um long, so a switch turns on
1.4 to 5 ns after the old one is off (break
before make), and short sel glitches die
XMIp, XMDn: short for a fast turn-off} 980 2720 0 0 0.25 0.25 {}
T {RF1 to RF4: four units of 425 kohm at 0.35 um, the generator's narrowest,
make RF2 1.7 Mohm. With the tap's 56 kohm and CF2 the time constant is
4.2 us, as 256 kohm and 16 pF were, which holds PSRR at 1 MHz near 32 dB} 720 170 0 0 0.2 0.2 {}
T {CF1, CF2: two plates of 1.2 pF make CF2 2.4 pF, which the tap
charges within a step window. At 3.2 pF the gain stage's
overshoot outlasted a 2 us window at ss} 1240 200 0 0 0.2 0.2 {}
T {XMBn, XMBp: short RF2 while step is high.
XMBn is lvt, narrow for little charge.
XMBp barely conducts at 0.4 to 0.75 V, but
its overlap cancels XMBn's injection when
step falls: under 0.1 mV at VREF} 1500 2920 0 0 0.25 0.25 {}
N 0 -200 2000 -200 {}
N 0 3100 2000 3100 {}
N 200 2500 640 2500 {}
N 460 2560 700 2560 {}
N 200 2220 640 2220 {}
N 460 2280 700 2280 {}
N 200 1940 640 1940 {}
N 460 2000 700 2000 {}
N 200 1660 640 1660 {}
N 460 1720 700 1720 {}
N 200 1380 640 1380 {}
N 460 1440 700 1440 {}
N 200 1100 640 1100 {}
N 460 1160 700 1160 {}
N 200 820 640 820 {}
N 460 880 700 880 {}
N 200 540 640 540 {}
N 460 600 700 600 {}
N 180 -30 180 3100 {}
N 200 -60 200 -90 {}
N 200 -90 120 -90 {}
N 200 -60 260 -60 {}
N 260 -60 260 0 {}
N 260 0 200 0 {}
N 200 2980 260 2980 {}
N 260 2980 260 3100 {}
N 200 3040 200 3100 {}
N 200 240 380 240 {}
N 700 300 700 2560 {}
N 700 300 730 300 {}
N 760 280 940 280 {}
N 970 300 2000 300 {}
N 1000 420 1090 420 {}
N 200 600 200 820 {}
N 200 880 200 1100 {}
N 200 1160 200 1380 {}
N 200 1440 200 1660 {}
N 200 1720 200 1940 {}
N 200 2000 200 2220 {}
N 200 2280 200 2500 {}
N 1100 2420 1100 2450 {}
N 1100 2480 1100 2520 {}
N 1100 2550 1100 2580 {}
N 1060 2450 1060 2550 {}
N 1020 2500 1060 2500 {}
N 1100 2500 1140 2500 {}
N 1100 2140 1100 2170 {}
N 1100 2200 1100 2240 {}
N 1100 2270 1100 2300 {}
N 1060 2170 1060 2270 {}
N 1020 2220 1060 2220 {}
N 1100 2220 1140 2220 {}
N 1100 1860 1100 1890 {}
N 1100 1920 1100 1960 {}
N 1100 1990 1100 2020 {}
N 1060 1890 1060 1990 {}
N 1020 1940 1060 1940 {}
N 1100 1940 1140 1940 {}
N 1100 1580 1100 1610 {}
N 1100 1640 1100 1680 {}
N 1100 1710 1100 1740 {}
N 1060 1610 1060 1710 {}
N 1020 1660 1060 1660 {}
N 1100 1660 1140 1660 {}
N 1100 1300 1100 1330 {}
N 1100 1360 1100 1400 {}
N 1100 1430 1100 1460 {}
N 1060 1330 1060 1430 {}
N 1020 1380 1060 1380 {}
N 1100 1380 1140 1380 {}
N 1100 1020 1100 1050 {}
N 1100 1080 1100 1120 {}
N 1100 1150 1100 1180 {}
N 1060 1050 1060 1150 {}
N 1020 1100 1060 1100 {}
N 1100 1100 1140 1100 {}
N 1100 740 1100 770 {}
N 1100 800 1100 840 {}
N 1100 870 1100 900 {}
N 1060 770 1060 870 {}
N 1020 820 1060 820 {}
N 1100 820 1140 820 {}
N 1100 460 1100 490 {}
N 1100 520 1100 560 {}
N 1100 590 1100 620 {}
N 1060 490 1060 590 {}
N 1020 540 1060 540 {}
N 1100 540 1140 540 {}
N 1000 300 1000 330 {}
N 1000 390 1000 420 {}
N 1090 300 1090 330 {}
N 1090 390 1090 420 {}
N 1400 2420 1400 2450 {}
N 1400 2480 1400 2520 {}
N 1400 2550 1400 2580 {}
N 1360 2450 1360 2550 {}
N 1320 2500 1360 2500 {}
N 1400 2500 1440 2500 {}
N 1400 2140 1400 2170 {}
N 1400 2200 1400 2240 {}
N 1400 2270 1400 2300 {}
N 1360 2170 1360 2270 {}
N 1320 2220 1360 2220 {}
N 1400 2220 1440 2220 {}
N 1400 1860 1400 1890 {}
N 1400 1920 1400 1960 {}
N 1400 1990 1400 2020 {}
N 1360 1890 1360 1990 {}
N 1320 1940 1360 1940 {}
N 1400 1940 1440 1940 {}
N 1400 1580 1400 1610 {}
N 1400 1640 1400 1680 {}
N 1400 1710 1400 1740 {}
N 1360 1610 1360 1710 {}
N 1320 1660 1360 1660 {}
N 1400 1660 1440 1660 {}
N 1400 1300 1400 1330 {}
N 1400 1360 1400 1400 {}
N 1400 1430 1400 1460 {}
N 1360 1330 1360 1430 {}
N 1320 1380 1360 1380 {}
N 1400 1380 1440 1380 {}
N 1400 1020 1400 1050 {}
N 1400 1080 1400 1120 {}
N 1400 1150 1400 1180 {}
N 1360 1050 1360 1150 {}
N 1320 1100 1360 1100 {}
N 1400 1100 1440 1100 {}
N 1400 740 1400 770 {}
N 1400 800 1400 840 {}
N 1400 870 1400 900 {}
N 1360 770 1360 870 {}
N 1320 820 1360 820 {}
N 1400 820 1440 820 {}
N 1400 460 1400 490 {}
N 1400 520 1400 560 {}
N 1400 590 1400 620 {}
N 1360 490 1360 590 {}
N 1320 540 1360 540 {}
N 1400 540 1440 540 {}
N 1360 2750 1360 2780 {}
N 1360 2810 1360 2850 {}
N 1360 2880 1360 2910 {}
N 1320 2780 1320 2880 {}
N 1280 2830 1320 2830 {}
N 1360 2830 1400 2830 {}
N 1500 2800 1760 2800 {}
N 1580 2860 1820 2860 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -280 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -280 -240 0 0 {name=p3 lab=top}
C {iopin.sym} -280 -210 0 0 {name=p4 lab=fb}
C {iopin.sym} -280 -180 0 0 {name=p5 lab=sel0}
C {iopin.sym} -280 -150 0 0 {name=p6 lab=sel1}
C {iopin.sym} -280 -120 0 0 {name=p7 lab=sel2}
C {iopin.sym} -280 -90 0 0 {name=p8 lab=sel3}
C {iopin.sym} -280 -60 0 0 {name=p9 lab=sel4}
C {iopin.sym} -280 -30 0 0 {name=p10 lab=sel5}
C {iopin.sym} -280 0 0 0 {name=p11 lab=sel6}
C {iopin.sym} -280 30 0 0 {name=p12 lab=sel7}
C {iopin.sym} -280 60 0 0 {name=p13 lab=step}
C {iopin.sym} -280 90 0 0 {name=p14 lab=vtapf}
C {lab_pin.sym} 0 -200 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 3100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 -90 0 0 {name=l3 lab=top}
C {lab_pin.sym} 380 240 2 0 {name=l5 lab=fb}
C {lab_wire.sym} 700 1000 1 0 {name=l7 lab=common}
C {lab_pin.sym} 940 280 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 2000 300 2 0 {name=l9 lab=vtapf}
C {lab_pin.sym} 1090 420 2 0 {name=l10 lab=vss}
C {lab_wire.sym} 300 2500 0 0 {name=l12 lab=tap8}
C {lab_pin.sym} 420 2530 0 0 {name=l13 lab=seld0}
C {lab_pin.sym} 600 2530 0 0 {name=l14 lab=selb0}
C {lab_pin.sym} 460 2530 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 640 2530 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1100 2420 3 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1100 2580 1 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 2500 0 0 {name=l19 lab=sel0}
C {lab_pin.sym} 1140 2500 2 0 {name=l20 lab=selb0}
C {lab_wire.sym} 300 2220 0 0 {name=l21 lab=tap9}
C {lab_pin.sym} 420 2250 0 0 {name=l22 lab=seld1}
C {lab_pin.sym} 600 2250 0 0 {name=l23 lab=selb1}
C {lab_pin.sym} 460 2250 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 640 2250 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1100 2140 3 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1100 2300 1 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 2220 0 0 {name=l28 lab=sel1}
C {lab_pin.sym} 1140 2220 2 0 {name=l29 lab=selb1}
C {lab_wire.sym} 300 1940 0 0 {name=l30 lab=tap10}
C {lab_pin.sym} 420 1970 0 0 {name=l31 lab=seld2}
C {lab_pin.sym} 600 1970 0 0 {name=l32 lab=selb2}
C {lab_pin.sym} 460 1970 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 640 1970 2 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1100 1860 3 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 2020 1 0 {name=l36 lab=vss}
C {lab_pin.sym} 1020 1940 0 0 {name=l37 lab=sel2}
C {lab_pin.sym} 1140 1940 2 0 {name=l38 lab=selb2}
C {lab_wire.sym} 300 1660 0 0 {name=l39 lab=tap11}
C {lab_pin.sym} 420 1690 0 0 {name=l40 lab=seld3}
C {lab_pin.sym} 600 1690 0 0 {name=l41 lab=selb3}
C {lab_pin.sym} 460 1690 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 640 1690 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 1580 3 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1100 1740 1 0 {name=l45 lab=vss}
C {lab_pin.sym} 1020 1660 0 0 {name=l46 lab=sel3}
C {lab_pin.sym} 1140 1660 2 0 {name=l47 lab=selb3}
C {lab_wire.sym} 300 1380 0 0 {name=l48 lab=tap12}
C {lab_pin.sym} 420 1410 0 0 {name=l49 lab=seld4}
C {lab_pin.sym} 600 1410 0 0 {name=l50 lab=selb4}
C {lab_pin.sym} 460 1410 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 640 1410 2 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1100 1300 3 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1100 1460 1 0 {name=l54 lab=vss}
C {lab_pin.sym} 1020 1380 0 0 {name=l55 lab=sel4}
C {lab_pin.sym} 1140 1380 2 0 {name=l56 lab=selb4}
C {lab_wire.sym} 300 1100 0 0 {name=l57 lab=tap13}
C {lab_pin.sym} 420 1130 0 0 {name=l58 lab=seld5}
C {lab_pin.sym} 600 1130 0 0 {name=l59 lab=selb5}
C {lab_pin.sym} 460 1130 2 0 {name=l60 lab=vss}
C {lab_pin.sym} 640 1130 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1100 1020 3 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1100 1180 1 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 1100 0 0 {name=l64 lab=sel5}
C {lab_pin.sym} 1140 1100 2 0 {name=l65 lab=selb5}
C {lab_wire.sym} 300 820 0 0 {name=l66 lab=tap14}
C {lab_pin.sym} 420 850 0 0 {name=l67 lab=seld6}
C {lab_pin.sym} 600 850 0 0 {name=l68 lab=selb6}
C {lab_pin.sym} 460 850 2 0 {name=l69 lab=vss}
C {lab_pin.sym} 640 850 2 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1100 740 3 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1100 900 1 0 {name=l72 lab=vss}
C {lab_pin.sym} 1020 820 0 0 {name=l73 lab=sel6}
C {lab_pin.sym} 1140 820 2 0 {name=l74 lab=selb6}
C {lab_wire.sym} 300 540 0 0 {name=l75 lab=tap15}
C {lab_pin.sym} 420 570 0 0 {name=l76 lab=seld7}
C {lab_pin.sym} 600 570 0 0 {name=l77 lab=selb7}
C {lab_pin.sym} 460 570 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 640 570 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1100 460 3 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1100 620 1 0 {name=l81 lab=vss}
C {lab_pin.sym} 1020 540 0 0 {name=l82 lab=sel7}
C {lab_pin.sym} 1140 540 2 0 {name=l83 lab=selb7}
C {lab_pin.sym} 1400 2420 3 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1400 2580 1 0 {name=l85 lab=vss}
C {lab_pin.sym} 1320 2500 0 0 {name=l86 lab=selb0}
C {lab_pin.sym} 1440 2500 2 0 {name=l87 lab=seld0}
C {lab_pin.sym} 1400 2140 3 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1400 2300 1 0 {name=l89 lab=vss}
C {lab_pin.sym} 1320 2220 0 0 {name=l90 lab=selb1}
C {lab_pin.sym} 1440 2220 2 0 {name=l91 lab=seld1}
C {lab_pin.sym} 1400 1860 3 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1400 2020 1 0 {name=l93 lab=vss}
C {lab_pin.sym} 1320 1940 0 0 {name=l94 lab=selb2}
C {lab_pin.sym} 1440 1940 2 0 {name=l95 lab=seld2}
C {lab_pin.sym} 1400 1580 3 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1400 1740 1 0 {name=l97 lab=vss}
C {lab_pin.sym} 1320 1660 0 0 {name=l98 lab=selb3}
C {lab_pin.sym} 1440 1660 2 0 {name=l99 lab=seld3}
C {lab_pin.sym} 1400 1300 3 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1400 1460 1 0 {name=l101 lab=vss}
C {lab_pin.sym} 1320 1380 0 0 {name=l102 lab=selb4}
C {lab_pin.sym} 1440 1380 2 0 {name=l103 lab=seld4}
C {lab_pin.sym} 1400 1020 3 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1400 1180 1 0 {name=l105 lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l106 lab=selb5}
C {lab_pin.sym} 1440 1100 2 0 {name=l107 lab=seld5}
C {lab_pin.sym} 1400 740 3 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1400 900 1 0 {name=l109 lab=vss}
C {lab_pin.sym} 1320 820 0 0 {name=l110 lab=selb6}
C {lab_pin.sym} 1440 820 2 0 {name=l111 lab=seld6}
C {lab_pin.sym} 1400 460 3 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1400 620 1 0 {name=l113 lab=vss}
C {lab_pin.sym} 1320 540 0 0 {name=l114 lab=selb7}
C {lab_pin.sym} 1440 540 2 0 {name=l115 lab=seld7}
C {lab_pin.sym} 1360 2750 3 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1360 2910 1 0 {name=l117 lab=vss}
C {lab_pin.sym} 1280 2830 0 0 {name=l118 lab=step}
C {lab_pin.sym} 1400 2830 2 0 {name=l119 lab=stepb}
C {lab_pin.sym} 1500 2800 0 0 {name=l120 lab=common}
C {lab_pin.sym} 1820 2860 2 0 {name=l121 lab=vtapf}
C {lab_pin.sym} 1540 2830 0 0 {name=l122 lab=step}
C {lab_pin.sym} 1580 2830 2 0 {name=l123 lab=vss}
C {lab_pin.sym} 1720 2830 0 0 {name=l124 lab=stepb}
C {lab_pin.sym} 1760 2830 2 0 {name=l125 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 3010 2 1 {name=RD0 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2950 2 1 {name=RU1 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2890 2 1 {name=RU2 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2830 2 1 {name=RU3 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2770 2 1 {name=RU4 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2710 2 1 {name=RU5 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2650 2 1 {name=RU6 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2590 2 1 {name=RU7 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2530 2 1 {name=RU8 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 2250 2 1 {name=RU9 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1970 2 1 {name=RU10 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1690 2 1 {name=RU11 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1410 2 1 {name=RU12 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1130 2 1 {name=RU13 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 850 2 1 {name=RU14 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 570 2 1 {name=RU15 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 510 2 1 {name=RU16 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 450 2 1 {name=RU17 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 390 2 1 {name=RU18 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 330 2 1 {name=RU19 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 270 2 1 {name=RU20 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 210 2 1 {name=RU21 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 150 2 1 {name=RU22 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 90 2 1 {name=RU23 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 30 2 1 {name=RU24 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -30 2 1 {name=RD25 W=2.85 L=86 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2550 0 0 {name=MI0n L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2450 0 0 {name=MI0p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2530 0 0 {name=MS0n L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 2530 2 1 {name=MS0p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2270 0 0 {name=MI1n L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2170 0 0 {name=MI1p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2250 0 0 {name=MS1n L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 2250 2 1 {name=MS1p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1990 0 0 {name=MI2n L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1890 0 0 {name=MI2p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1970 0 0 {name=MS2n L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 1970 2 1 {name=MS2p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1710 0 0 {name=MI3n L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1610 0 0 {name=MI3p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1690 0 0 {name=MS3n L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 1690 2 1 {name=MS3p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1430 0 0 {name=MI4n L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1330 0 0 {name=MI4p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1410 0 0 {name=MS4n L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 1410 2 1 {name=MS4p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1150 0 0 {name=MI5n L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1050 0 0 {name=MI5p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1130 0 0 {name=MS5n L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 1130 2 1 {name=MS5p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 870 0 0 {name=MI6n L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 770 0 0 {name=MI6p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 850 0 0 {name=MS6n L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 850 2 1 {name=MS6p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 590 0 0 {name=MI7n L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 490 0 0 {name=MI7p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 570 0 0 {name=MS7n L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 570 2 1 {name=MS7p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 300 1 0 {name=RF1 W=0.35 L=426 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 820 300 1 0 {name=RF2 W=0.35 L=426 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 880 300 1 0 {name=RF3 W=0.35 L=426 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 940 300 1 0 {name=RF4 W=0.35 L=426 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 360 0 0 {name=CF1 model=cap_mim_m3_1 W=24.4 L=24.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1090 360 0 0 {name=CF2 model=cap_mim_m3_1 W=24.4 L=24.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2550 0 0 {name=MD0n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2450 0 0 {name=MD0p L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2270 0 0 {name=MD1n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2170 0 0 {name=MD1p L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1990 0 0 {name=MD2n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1890 0 0 {name=MD2p L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1710 0 0 {name=MD3n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1610 0 0 {name=MD3p L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1430 0 0 {name=MD4n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1330 0 0 {name=MD4p L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1150 0 0 {name=MD5n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1050 0 0 {name=MD5p L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 870 0 0 {name=MD6n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 770 0 0 {name=MD6p L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 590 0 0 {name=MD7n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 490 0 0 {name=MD7p L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2880 0 0 {name=MBIn L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2780 0 0 {name=MBIp L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2830 0 0 {name=MBn L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 2830 2 1 {name=MBp L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix=X}
