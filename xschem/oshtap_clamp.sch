v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oshtap_clamp: chopped folded-cascode clamp amplifier of the bandgap core, with its non-overlapping clock driver} -200 -900 0 0 0.5 0.5 {}
T {bias} 0 -560 0 0 0.3 0.3 {}
T {M13: 2.5 uA from the core, same density as the tails
M14: 2.5 uA into the PMOS source diode
M15: replica of the folding sources
M20: 1.25 uA, tail bias taken from the PMOS side
M21: tail diode, same unit as the tails
M16: 1.25 uA
M17: one finger of the core mirror at 12 um, 1.04
times its density, so casc_p sits near ga; at 1.25
times it sat 74 mV under ga at fs, 125 C, where the
fast lvt PMOS leaves M8 a vgs of 0.26 V and 80 mV
over vdsat
M18: 1.25 uA
M19: narrow diode sets the NMOS cascode gate; at
0.55 um the output cascode keeps 100 mV at ss, 125 C
with the resistors low, and the load mirror at least
118 mV over the crossings
R17 to R20: 120 kohm, about the same drop as under
the load mirror (1.25 against 1.1 uA), so the mirror
keeps its 0.25 V} -800 -300 0 0 0.2 0.2 {}
T {input chopper} 760 -560 0 0 0.3 0.3 {}
T {S1 to S8: small for low charge injection} 760 -500 0 0 0.2 0.2 {}
T {input pair} 1360 -560 0 0 0.3 0.3 {}
T {M1, M2: deep weak inversion keeps
the tail saturated with a at 0.55 V hot} 1780 -90 0 0 0.2 0.2 {}
T {R1 to R4: degeneration, 120 kohm across the pair sets the
loop unity gain; every clamp resistor is this 30 kohm unit
at a width the kit's generator draws} 1780 60 0 0 0.2 0.2 {}
T {M3, M4: split tail, 320 um2 since its mismatch
reaches ga through 1/Gm, wide enough to keep
100 mV at ss, 125 C with the resistors low} 1440 470 0 0 0.2 0.2 {}
T {M5, M6: 2.5 uA, wide for a vdsat under 0.13 V,
chopped so its mismatch does not count} 1700 -530 0 0 0.2 0.2 {}
T {folding chopper} 1880 -560 0 0 0.3 0.3 {}
T {S9 to S12: break before
make like the input chopper} 1880 -500 0 0 0.2 0.2 {}
T {M7, M8: weak inversion, its source
sits 0.2 to 0.4 V under vdd} 2940 -300 0 0 0.2 0.2 {}
T {M9, M10: long for output resistance,
same type as its bias diode} 2960 60 0 0 0.2 0.2 {}
T {load chopper} 3160 300 0 0 0.3 0.3 {}
T {M11, M12: 400 um2 keeps the chopped triangle small} 2760 600 0 0 0.2 0.2 {}
T {R5 to R8: 120 kohm (gm R of 2.2) refers the mirror
offset to the input 3.2 times smaller, and the
phase-to-phase residue of the mean 10 times
R9 to R12: matches the chain under M11} 2940 720 0 0 0.2 0.2 {}
T {non-overlapping clock driver} 0 1040 0 0 0.3 0.3 {}
T {D1 to D10: minimum, NOR pull-ups twice the width in series} 1400 1150 0 0 0.2 0.2 {}
T {D11 to D18: long channel sets the dead time} 1400 1200 0 0 0.2 0.2 {}
T {D19 to D26: drive the switch gates} 1400 1250 0 0 0.2 0.2 {}
N 0 -600 3200 -600 {}
N 0 950 3200 950 {}
N 480 460 480 950 {}
N 500 670 500 950 {}
N 80 250 80 370 {}
N 40 400 40 340 {}
N 40 340 80 340 {}
N 80 340 180 340 {}
N 180 340 180 400 {}
N 80 400 80 950 {}
N 220 400 220 950 {}
N 360 400 360 950 {}
N 640 400 640 950 {}
N 220 -400 220 -600 {}
N 360 -400 360 -600 {}
N 500 -400 500 -600 {}
N 640 -400 640 -600 {}
N 220 -370 220 370 {}
N 180 -400 180 -340 {}
N 180 -340 220 -340 {}
N 220 -340 460 -340 {}
N 320 -340 320 -400 {}
N 460 -340 460 -400 {}
N 360 -370 360 370 {}
N 320 400 320 340 {}
N 320 340 360 340 {}
N 360 340 600 340 {}
N 600 340 600 400 {}
N 500 -370 500 370 {}
N 460 400 460 360 {}
N 460 360 500 360 {}
N 640 -370 640 370 {}
N 600 -400 600 -340 {}
N 600 -340 640 -340 {}
N 800 -180 960 -180 {}
N 800 120 960 120 {}
N 1080 -180 1240 -180 {}
N 1080 120 1240 120 {}
N 800 -120 1340 -120 {}
N 1340 -120 1340 0 {}
N 1340 0 1380 0 {}
N 800 180 1740 180 {}
N 1740 180 1740 0 {}
N 1740 0 1700 0 {}
N 1450 40 1630 40 {}
N 1420 30 1420 370 {}
N 1660 30 1660 370 {}
N 1420 400 1420 950 {}
N 1660 400 1660 950 {}
N 1420 -480 1420 -600 {}
N 1660 -480 1660 -600 {}
N 1420 -450 1420 -30 {}
N 1660 -450 1660 -30 {}
N 1420 -400 2220 -400 {}
N 1660 -340 2380 -340 {}
N 1900 -180 2600 -180 {}
N 2220 -120 2900 -120 {}
N 1900 -270 1900 -400 {}
N 1900 -210 1900 -180 {}
N 2380 -270 2380 -340 {}
N 2380 -210 2380 -120 {}
N 2220 -270 2220 -400 {}
N 2220 -210 2220 -120 {}
N 2060 -270 2060 -340 {}
N 2060 -210 2060 -180 {}
N 2600 -180 2600 -90 {}
N 2900 -120 2900 -90 {}
N 2600 -30 2600 70 {}
N 2900 -30 2900 70 {}
N 2900 0 3150 0 {}
N 2640 680 2640 950 {}
N 3060 680 3060 950 {}
N 2660 890 2660 950 {}
N 3080 890 3080 950 {}
N 2600 130 2600 200 {}
N 2600 200 2800 200 {}
N 2900 130 2900 260 {}
N 2900 260 3080 260 {}
N 2660 440 2940 440 {}
N 2800 500 3080 500 {}
N 2660 320 2660 200 {}
N 2660 380 2660 590 {}
N 3080 320 3080 260 {}
N 3080 380 3080 590 {}
N 2940 320 2940 260 {}
N 2940 380 2940 440 {}
N 2800 320 2800 200 {}
N 2800 380 2800 500 {}
N 0 1100 1320 1100 {}
N 0 1500 1320 1500 {}
N 0 1600 1320 1600 {}
N 0 2000 1320 2000 {}
N 100 1600 100 1700 {}
N 100 1730 100 1870 {}
N 100 1900 100 2000 {}
N 60 1700 60 1900 {}
N 40 1830 60 1830 {}
N 100 1830 260 1830 {}
N 300 1100 300 1160 {}
N 300 1190 300 1220 {}
N 300 1280 300 1370 {}
N 300 1330 420 1330 {}
N 420 1330 420 1370 {}
N 300 1400 300 1500 {}
N 420 1400 420 1500 {}
N 260 1160 260 1400 {}
N 200 1330 260 1330 {}
N 300 1600 300 1660 {}
N 300 1690 300 1720 {}
N 300 1780 300 1870 {}
N 300 1830 420 1830 {}
N 420 1830 420 1870 {}
N 300 1900 300 2000 {}
N 420 1900 420 2000 {}
N 260 1660 260 1900 {}
N 420 1330 580 1330 {}
N 420 1830 580 1830 {}
N 620 1100 620 1200 {}
N 620 1230 620 1370 {}
N 620 1400 620 1500 {}
N 580 1200 580 1400 {}
N 820 1100 820 1200 {}
N 820 1230 820 1370 {}
N 820 1400 820 1500 {}
N 780 1200 780 1400 {}
N 620 1600 620 1700 {}
N 620 1730 620 1870 {}
N 620 1900 620 2000 {}
N 580 1700 580 1900 {}
N 820 1600 820 1700 {}
N 820 1730 820 1870 {}
N 820 1900 820 2000 {}
N 780 1700 780 1900 {}
N 620 1330 780 1330 {}
N 820 1330 980 1330 {}
N 1020 1330 1180 1330 {}
N 1220 1330 1300 1330 {}
N 620 1830 780 1830 {}
N 820 1830 980 1830 {}
N 1020 1830 1180 1830 {}
N 1220 1830 1300 1830 {}
N 1020 1100 1020 1200 {}
N 1020 1230 1020 1370 {}
N 1020 1400 1020 1500 {}
N 980 1200 980 1400 {}
N 1220 1100 1220 1200 {}
N 1220 1230 1220 1370 {}
N 1220 1400 1220 1500 {}
N 1180 1200 1180 1400 {}
N 1020 1600 1020 1700 {}
N 1020 1730 1020 1870 {}
N 1020 1900 1020 2000 {}
N 980 1700 980 1900 {}
N 1220 1600 1220 1700 {}
N 1220 1730 1220 1870 {}
N 1220 1900 1220 2000 {}
N 1180 1700 1180 1900 {}
C {iopin.sym} -180 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -670 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 -640 0 0 {name=p3 lab=a}
C {iopin.sym} -180 -610 0 0 {name=p4 lab=b}
C {iopin.sym} -180 -580 0 0 {name=p5 lab=ga}
C {iopin.sym} -180 -550 0 0 {name=p6 lab=clk}
C {iopin.sym} -180 -520 0 0 {name=p7 lab=ibc}
C {lab_pin.sym} 0 -600 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 950 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 500 400 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 80 250 0 0 {name=l4 lab=ibc}
C {lab_wire.sym} 220 0 1 0 {name=l5 lab=bias_p}
C {lab_wire.sym} 360 0 1 0 {name=l6 lab=bias_n}
C {lab_wire.sym} 500 0 1 0 {name=l7 lab=casc_n}
C {lab_wire.sym} 640 0 1 0 {name=l8 lab=casc_p}
C {lab_pin.sym} 880 -180 3 0 {name=l9 lab=b}
C {lab_pin.sym} 760 -150 0 0 {name=l10 lab=phA}
C {lab_pin.sym} 920 -150 0 0 {name=l11 lab=phAb}
C {lab_pin.sym} 800 -150 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 960 -150 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 120 3 0 {name=l14 lab=a}
C {lab_pin.sym} 760 150 0 0 {name=l15 lab=phA}
C {lab_pin.sym} 920 150 0 0 {name=l16 lab=phAb}
C {lab_pin.sym} 800 150 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 960 150 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1160 -180 3 0 {name=l19 lab=a}
C {lab_pin.sym} 1040 -150 0 0 {name=l20 lab=phB}
C {lab_pin.sym} 1200 -150 0 0 {name=l21 lab=phBb}
C {lab_pin.sym} 1080 -150 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1240 -150 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1160 120 3 0 {name=l24 lab=b}
C {lab_pin.sym} 1040 150 0 0 {name=l25 lab=phB}
C {lab_pin.sym} 1200 150 0 0 {name=l26 lab=phBb}
C {lab_pin.sym} 1080 150 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 1240 150 2 0 {name=l28 lab=vdd}
C {lab_wire.sym} 1300 -120 0 0 {name=l29 lab=in1}
C {lab_wire.sym} 1300 180 0 0 {name=l30 lab=in2}
C {lab_pin.sym} 1630 40 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 2 0 {name=l32 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l34 lab=bias_n}
C {lab_pin.sym} 1620 400 0 0 {name=l35 lab=bias_n}
C {lab_wire.sym} 1420 200 1 0 {name=l36 lab=src1}
C {lab_wire.sym} 1660 260 1 0 {name=l37 lab=src2}
C {lab_pin.sym} 1380 -480 0 0 {name=l38 lab=bias_p}
C {lab_pin.sym} 1620 -480 0 0 {name=l39 lab=bias_p}
C {lab_wire.sym} 1800 -400 0 0 {name=l40 lab=fold1}
C {lab_wire.sym} 1800 -340 0 0 {name=l41 lab=fold2}
C {lab_wire.sym} 2500 -180 0 0 {name=l42 lab=casc1}
C {lab_wire.sym} 2800 -120 0 0 {name=l43 lab=casc2}
C {lab_pin.sym} 1860 -240 0 0 {name=l44 lab=phAb}
C {lab_pin.sym} 1900 -240 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2340 -240 0 0 {name=l46 lab=phAb}
C {lab_pin.sym} 2380 -240 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2180 -240 0 0 {name=l48 lab=phBb}
C {lab_pin.sym} 2220 -240 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2020 -240 0 0 {name=l50 lab=phBb}
C {lab_pin.sym} 2060 -240 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2560 -60 0 0 {name=l52 lab=casc_p}
C {lab_pin.sym} 2860 -60 0 0 {name=l53 lab=casc_p}
C {lab_pin.sym} 2600 -60 2 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2900 -60 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2560 100 0 0 {name=l56 lab=casc_n}
C {lab_pin.sym} 2860 100 0 0 {name=l57 lab=casc_n}
C {lab_pin.sym} 2600 100 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 2900 100 2 0 {name=l59 lab=vss}
C {lab_wire.sym} 2600 20 1 0 {name=l60 lab=diode}
C {lab_pin.sym} 3150 0 2 0 {name=l61 lab=ga}
C {lab_pin.sym} 2620 620 0 0 {name=l62 lab=diode}
C {lab_pin.sym} 3040 620 0 0 {name=l63 lab=diode}
C {lab_pin.sym} 2660 620 2 0 {name=l64 lab=vss}
C {lab_pin.sym} 3080 620 2 0 {name=l65 lab=vss}
C {lab_wire.sym} 2700 200 0 0 {name=l66 lab=low1}
C {lab_wire.sym} 3020 260 0 0 {name=l67 lab=low2}
C {lab_wire.sym} 2740 440 0 0 {name=l68 lab=mirror1}
C {lab_wire.sym} 2880 500 0 0 {name=l69 lab=mirror2}
C {lab_pin.sym} 2620 350 0 0 {name=l70 lab=phA}
C {lab_pin.sym} 2660 350 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 3040 350 0 0 {name=l72 lab=phA}
C {lab_pin.sym} 3080 350 2 0 {name=l73 lab=vss}
C {lab_pin.sym} 2900 350 0 0 {name=l74 lab=phB}
C {lab_pin.sym} 2940 350 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 2760 350 0 0 {name=l76 lab=phB}
C {lab_pin.sym} 2800 350 2 0 {name=l77 lab=vss}
C {lab_pin.sym} 0 1100 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 0 1500 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 0 1600 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 0 2000 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 40 1830 0 0 {name=l82 lab=clk}
C {lab_wire.sym} 180 1830 0 0 {name=l83 lab=clkn}
C {lab_pin.sym} 340 1250 2 0 {name=l84 lab=lateB}
C {lab_pin.sym} 380 1400 0 0 {name=l85 lab=lateB}
C {lab_pin.sym} 300 1250 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 200 1330 0 0 {name=l87 lab=clk}
C {lab_pin.sym} 340 1750 2 0 {name=l88 lab=lateA}
C {lab_pin.sym} 380 1900 0 0 {name=l89 lab=lateA}
C {lab_pin.sym} 300 1750 0 0 {name=l90 lab=vdd}
C {lab_wire.sym} 500 1330 0 0 {name=l91 lab=norA}
C {lab_wire.sym} 500 1830 0 0 {name=l92 lab=norB}
C {lab_wire.sym} 700 1330 0 0 {name=l93 lab=slowA}
C {lab_wire.sym} 900 1330 0 0 {name=l94 lab=lateA}
C {lab_wire.sym} 1100 1330 0 0 {name=l95 lab=phAb}
C {lab_pin.sym} 1300 1330 2 0 {name=l96 lab=phA}
C {lab_wire.sym} 700 1830 0 0 {name=l97 lab=slowB}
C {lab_wire.sym} 900 1830 0 0 {name=l98 lab=lateB}
C {lab_wire.sym} 1100 1830 0 0 {name=l99 lab=phBb}
C {lab_pin.sym} 1300 1830 2 0 {name=l100 lab=phB}
C {sky130_fd_pr/nfet_01v8.sym} 60 400 0 0 {name=M13 L=2 W=16 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M14 L=2 W=16 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M15 L=8 W=64 nf=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=M20 L=8 W=32 nf=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 400 0 0 {name=M21 L=8 W=40 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=M16 L=8 W=40 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -400 0 0 {name=M17 L=20 W=12 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=M18 L=8 W=32 nf=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M19 L=4.5 W=0.55 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 500 460 2 1 {name=R17 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 520 2 1 {name=R18 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 580 2 1 {name=R19 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 640 2 1 {name=R20 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -150 0 0 {name=S1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -150 2 1 {name=S2 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 150 0 0 {name=S3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 150 2 1 {name=S4 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -150 0 0 {name=S5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -150 2 1 {name=S6 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 150 0 0 {name=S7 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 150 2 1 {name=S8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M1 L=2 W=80 nf=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 1 {name=M2 L=2 W=80 nf=16 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1450 60 1 0 {name=R1 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1510 60 1 0 {name=R2 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1570 60 1 0 {name=R3 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1630 60 1 0 {name=R4 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M3 L=8 W=40 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=M4 L=8 W=40 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=M5 L=8 W=64 nf=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -480 0 0 {name=M6 L=8 W=64 nf=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -240 2 1 {name=S9 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -240 2 1 {name=S10 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -240 2 1 {name=S11 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -240 2 1 {name=S12 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -60 0 0 {name=M7 L=3 W=48 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -60 0 0 {name=M8 L=3 W=48 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=M9 L=4 W=16 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 100 0 0 {name=M10 L=4 W=16 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 620 0 0 {name=M11 L=20 W=20 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2660 680 2 1 {name=R5 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2660 740 2 1 {name=R6 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2660 800 2 1 {name=R7 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2660 860 2 1 {name=R8 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3060 620 0 0 {name=M12 L=20 W=20 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3080 680 2 1 {name=R9 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3080 740 2 1 {name=R10 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3080 800 2 1 {name=R11 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3080 860 2 1 {name=R12 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2640 350 2 1 {name=S13 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 350 2 1 {name=S14 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 350 2 1 {name=S15 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 350 2 1 {name=S16 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 1900 0 0 {name=D1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 1700 0 0 {name=D2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 1400 0 0 {name=D3 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=D4 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 1160 0 0 {name=D5 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 1250 0 1 {name=D6 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 1900 0 0 {name=D7 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=D8 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 1660 0 0 {name=D9 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 1750 0 1 {name=D10 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=D11 L=3.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=D12 L=3.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=D13 L=3.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=D14 L=3.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=D15 L=3.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1700 0 0 {name=D16 L=3.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=D17 L=3.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1700 0 0 {name=D18 L=3.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=D19 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=D20 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=D21 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=D22 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=D23 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=D24 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=D25 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1700 0 0 {name=D26 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
