v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oshtap_bgr: bandgap core with divided output, start-up, core sense and PTAT bias outputs} -200 -1150 0 0 0.5 0.5 {}
T {C1 to C10: loop plates, set the core loop near 15 kHz; returned to vdd for PSRR} 100 -870 0 0 0.25 0.25 {}
T {M2, M3, M4: core mirror, 1000 um2 at gm/Id near 7 for matching;
M4 has 0.6 V left at 1.62 V} 760 -630 0 0 0.2 0.2 {}
T {RA, RB: same unit as R; 6.25 VT ln 8
puts the drains of M2 and M3 on vbg
at 125 C, so M2 to M4 share one gds.
Each segment is k equal units in
parallel (k = 1 is a unit in series)} 0 -420 0 0 0.2 0.2 {}
T {RC1 to RC16: PTAT resistor,
4 in series by 4 in parallel,
10.7 kohm} 1000 100 0 0 0.2 0.2 {}
T {Q1: centre unit of the 3x3 array
Q2a to Q2h: ring of eight around Q1, ratio 8
Q3: output branch unit, same density as Q1
QD1 to QD3: dummies, tied off} 500 500 0 0 0.2 0.2 {}
T {RT1 to RT13: same unit as the PTAT
resistor, ratio sets the drift
RG1 to RG51: same unit, ratio sets
vbg to 1.000 V
RT10 to RT13, RG44 to RG51: units
in parallel for the fine step} 930 -420 0 0 0.2 0.2 {}
T {RD1 to RD4: end dummies} 2280 20 0 0 0.2 0.2 {}
T {M5, M6, M7: PTAT bias outputs, 2.5 uA,
half of a core branch} 2920 -390 0 0 0.2 0.2 {}
T {M11A to M11F: weak pull-up, 0.15 to
0.43 uA over corners; units in series,
kept below L = 8 um, where the kit's ss
model has a negative Pclm} 2920 -300 0 0 0.2 0.2 {}
T {M8: 0.5 uA copy, releases the strong start-up pull
M9: sense diode
M10: four sense copies against the pull-up,
releases the strong start-up early} 3140 350 0 0 0.2 0.2 {}
T {M19: strong pull on ga out of the zero-current
state, off once the sense conducts
M28: switch, off at the rail in steady state
M29: eight sense copies, the pull grows with
the core current} 3540 470 0 0 0.2 0.2 {}
T {M20, M21: 0.5 uA copies, 64 um2 so that the two
copies match closely (the start-up benches run
without mismatch)
M22: eight units in weak inversion, n VT ln 8
across the resistor
M23: unit, sinks the M21 copy once the core
passes the threshold
RS1, RS2: threshold at 83 to 91 % of the final
core current over tt, ss and ff, tracks R and T} 3880 420 0 0 0.2 0.2 {}
T {M37: doubles M23 once the core is up,
so a chopper kick does not drop core_ok
M38: switch} 4340 180 0 0 0.2 0.2 {}
T {start-up logic: inverters, the ready NOR of start and
boost, and the core_ok output inverter} 2920 1160 0 0 0.2 0.2 {}
T {M36: several uA into the clamp bias, since its
27 pF bias gate would take 40 us on the
core's own copy
M40A to M40F: weak pull-up, fades the
injection over about 10 us
M39: holds the injection on until ready
C11, C12: 2 pF in two plates; a step in the
clamp bias while the chopper runs kicks ga
by tens of mV} 4680 420 0 0 0.2 0.2 {}
N 0 -800 4940 -800 {}
N 0 1400 4940 1400 {}
N 0 -660 4110 -660 {}
N 100 -760 100 -800 {}
N 100 -700 100 -660 {}
N 210 -760 210 -800 {}
N 210 -700 210 -660 {}
N 320 -760 320 -800 {}
N 320 -700 320 -660 {}
N 430 -760 430 -800 {}
N 430 -700 430 -660 {}
N 540 -760 540 -800 {}
N 540 -700 540 -660 {}
N 650 -760 650 -800 {}
N 650 -700 650 -660 {}
N 760 -760 760 -800 {}
N 760 -700 760 -660 {}
N 870 -760 870 -800 {}
N 870 -700 870 -660 {}
N 980 -760 980 -800 {}
N 980 -700 980 -660 {}
N 1090 -760 1090 -800 {}
N 1090 -700 1090 -660 {}
N 300 -520 300 -800 {}
N 260 -520 260 -660 {}
N 700 -520 700 -800 {}
N 660 -520 660 -660 {}
N 1300 -520 1300 -800 {}
N 1260 -520 1260 -660 {}
N 280 -460 280 -160 {}
N 300 -130 300 -100 {}
N 200 -100 500 -100 {}
N 200 -40 500 -40 {}
N 180 -70 480 -70 {}
N 680 -460 680 -160 {}
N 700 -130 700 -100 {}
N 600 -100 900 -100 {}
N 600 -40 900 -40 {}
N 580 -70 880 -70 {}
N 300 -40 300 30 {}
N 300 90 300 1400 {}
N 260 60 260 120 {}
N 260 120 300 120 {}
N 700 -40 700 40 {}
N 600 40 900 40 {}
N 600 280 900 280 {}
N 580 70 580 310 {}
N 680 70 680 310 {}
N 780 70 780 310 {}
N 880 70 880 310 {}
N 580 310 880 310 {}
N 700 280 700 340 {}
N 500 340 1060 340 {}
N 500 430 500 1400 {}
N 460 400 460 460 {}
N 460 460 500 460 {}
N 500 340 500 370 {}
N 580 430 580 1400 {}
N 540 400 540 460 {}
N 540 460 580 460 {}
N 580 340 580 370 {}
N 660 430 660 1400 {}
N 620 400 620 460 {}
N 620 460 660 460 {}
N 660 340 660 370 {}
N 740 430 740 1400 {}
N 700 400 700 460 {}
N 700 460 740 460 {}
N 740 340 740 370 {}
N 820 430 820 1400 {}
N 780 400 780 460 {}
N 780 460 820 460 {}
N 820 340 820 370 {}
N 900 430 900 1400 {}
N 860 400 860 460 {}
N 860 460 900 460 {}
N 900 340 900 370 {}
N 980 430 980 1400 {}
N 940 400 940 460 {}
N 940 460 980 460 {}
N 980 340 980 370 {}
N 1060 430 1060 1400 {}
N 1020 400 1020 460 {}
N 1020 460 1060 460 {}
N 1060 340 1060 370 {}
N 1300 -490 1300 -440 {}
N 1300 -440 1700 -440 {}
N 1380 -410 1380 70 {}
N 1400 100 1400 130 {}
N 1250 130 1550 130 {}
N 1250 190 1550 190 {}
N 1230 160 1530 160 {}
N 1400 190 1400 270 {}
N 1400 330 1400 1400 {}
N 1360 300 1360 360 {}
N 1360 360 1400 360 {}
N 1560 430 1560 1400 {}
N 1520 400 1520 460 {}
N 1520 460 1560 460 {}
N 1560 370 1560 430 {}
N 1640 430 1640 1400 {}
N 1600 400 1600 460 {}
N 1600 460 1640 460 {}
N 1640 370 1640 430 {}
N 1720 430 1720 1400 {}
N 1680 400 1680 460 {}
N 1680 460 1720 460 {}
N 1720 370 1720 430 {}
N 1680 -410 1680 300 {}
N 1800 -410 1800 300 {}
N 1920 -410 1920 300 {}
N 2040 -410 2040 300 {}
N 1680 300 2040 300 {}
N 1700 220 1820 220 {}
N 1820 -440 1940 -440 {}
N 1940 220 2060 220 {}
N 2060 -380 2380 -380 {}
N 2280 -320 2380 -320 {}
N 2260 -350 2360 -350 {}
N 2280 -320 2280 -260 {}
N 2280 -260 2780 -260 {}
N 2280 -200 2780 -200 {}
N 2260 -230 2760 -230 {}
N 2280 -90 2580 -90 {}
N 2280 -30 2580 -30 {}
N 2260 -60 2560 -60 {}
N 3000 -520 3000 -800 {}
N 2960 -520 2960 -660 {}
N 3000 -490 3000 -420 {}
N 3120 -520 3120 -800 {}
N 3080 -520 3080 -660 {}
N 3120 -490 3120 -420 {}
N 3240 -520 3240 -800 {}
N 3200 -520 3200 -660 {}
N 3240 -490 3240 -420 {}
N 3380 -520 3380 -800 {}
N 3340 -520 3340 -660 {}
N 3380 -490 3380 170 {}
N 3380 200 3380 300 {}
N 3340 200 3340 140 {}
N 3340 140 3380 140 {}
N 3380 140 3600 140 {}
N 3460 140 3460 200 {}
N 3600 140 3600 200 {}
N 3500 200 3500 300 {}
N 3500 -480 3540 -480 {}
N 3500 -420 3540 -420 {}
N 3500 -360 3540 -360 {}
N 3500 -300 3540 -300 {}
N 3500 -240 3540 -240 {}
N 3500 -180 3540 -180 {}
N 3500 -510 3500 -800 {}
N 3540 -800 3540 -180 {}
N 3460 -480 3460 -150 {}
N 3500 -150 3500 170 {}
N 3640 200 3640 300 {}
N 3640 50 3640 -660 {}
N 3640 110 3640 170 {}
N 3760 50 3760 -660 {}
N 3760 80 3760 300 {}
N 3940 -520 3940 -800 {}
N 3900 -520 3900 -660 {}
N 3940 -490 3940 170 {}
N 4140 -520 4140 -800 {}
N 4100 -520 4100 -660 {}
N 4140 -490 4140 170 {}
N 4140 200 4140 300 {}
N 3900 200 3900 140 {}
N 3900 140 3940 140 {}
N 3940 140 4100 140 {}
N 4100 140 4100 200 {}
N 4100 140 4240 140 {}
N 4240 140 4240 200 {}
N 3920 260 3920 320 {}
N 4280 170 4280 100 {}
N 4280 100 4140 100 {}
N 4280 230 4280 290 {}
N 2920 1000 2960 1000 {}
N 3000 900 3000 930 {}
N 3000 960 3000 1040 {}
N 3000 1070 3000 1100 {}
N 2960 930 2960 1070 {}
N 3000 1000 3120 1000 {}
N 3160 960 3160 1040 {}
N 3160 1070 3160 1100 {}
N 3120 930 3120 1070 {}
N 3160 1000 3240 1000 {}
N 3360 1000 3400 1000 {}
N 3440 900 3440 930 {}
N 3440 960 3440 1040 {}
N 3440 1070 3440 1100 {}
N 3400 930 3400 1070 {}
N 3440 1000 3560 1000 {}
N 3600 900 3600 930 {}
N 3600 960 3600 1040 {}
N 3600 1070 3600 1100 {}
N 3560 930 3560 1070 {}
N 3600 1000 3680 1000 {}
N 3840 840 3840 870 {}
N 3840 900 3840 920 {}
N 3840 980 3840 1040 {}
N 3840 1000 3960 1000 {}
N 3960 1000 3960 1040 {}
N 3840 1070 3840 1100 {}
N 3960 1070 3960 1100 {}
N 3800 870 3800 1070 {}
N 3760 1020 3800 1020 {}
N 3960 1000 4040 1000 {}
N 4080 900 4080 930 {}
N 4080 960 4080 1040 {}
N 4080 1070 4080 1100 {}
N 4040 930 4040 1070 {}
N 4080 1000 4200 1000 {}
N 4240 900 4240 930 {}
N 4240 960 4240 1040 {}
N 4240 1070 4240 1100 {}
N 4200 930 4200 1070 {}
N 4240 1000 4320 1000 {}
N 4600 560 4640 560 {}
N 4600 620 4640 620 {}
N 4600 680 4640 680 {}
N 4600 740 4640 740 {}
N 4600 800 4640 800 {}
N 4600 860 4640 860 {}
N 4600 530 4600 500 {}
N 4640 500 4640 860 {}
N 4640 500 4600 500 {}
N 4560 560 4560 860 {}
N 4600 890 4600 1040 {}
N 4600 1070 4600 1100 {}
N 4600 1000 4720 1000 {}
N 4720 1000 4840 1000 {}
N 4720 1000 4720 1030 {}
N 4840 1000 4840 1030 {}
N 4720 1090 4720 1120 {}
N 4840 1090 4840 1120 {}
N 4720 1120 4840 1120 {}
N 4780 800 4780 770 {}
N 4740 800 4740 1000 {}
N 4780 830 4780 880 {}
C {iopin.sym} -180 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -970 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 -940 0 0 {name=p3 lab=ga}
C {iopin.sym} -180 -910 0 0 {name=p4 lab=a}
C {iopin.sym} -180 -880 0 0 {name=p5 lab=b}
C {iopin.sym} -180 -850 0 0 {name=p6 lab=vbg}
C {iopin.sym} -180 -820 0 0 {name=p7 lab=ibc}
C {iopin.sym} -180 -790 0 0 {name=p8 lab=ibg}
C {iopin.sym} -180 -760 0 0 {name=p9 lab=ibb}
C {iopin.sym} -180 -730 0 0 {name=p10 lab=core_ok}
C {iopin.sym} -180 -700 0 0 {name=p11 lab=en}
C {lab_pin.sym} 0 -800 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 1400 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 0 -660 0 0 {name=l3 lab=ga}
C {lab_pin.sym} 280 -160 3 0 {name=l4 lab=vss}
C {lab_pin.sym} 480 -70 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 200 -40 0 0 {name=l6 lab=a}
C {lab_pin.sym} 680 -160 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 880 -70 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 600 -40 0 0 {name=l9 lab=b}
C {lab_pin.sym} 300 -490 2 0 {name=l10 lab=drain_a}
C {lab_pin.sym} 700 -490 2 0 {name=l11 lab=drain_b}
C {lab_pin.sym} 880 310 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 1060 340 2 0 {name=l13 lab=emit2}
C {lab_pin.sym} 1300 -440 0 0 {name=l14 lab=vbg}
C {lab_pin.sym} 1380 70 1 0 {name=l15 lab=vss}
C {lab_pin.sym} 1530 160 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 1550 190 2 0 {name=l17 lab=emit3}
C {lab_pin.sym} 2040 300 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 2260 -350 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2780 -200 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 2260 -230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2580 -90 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 2580 -30 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 2260 -60 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 3000 -420 3 0 {name=l25 lab=ibc}
C {lab_pin.sym} 3120 -420 3 0 {name=l26 lab=ibg}
C {lab_pin.sym} 3240 -420 3 0 {name=l27 lab=ibb}
C {lab_wire.sym} 3380 -100 1 0 {name=l28 lab=sense}
C {lab_pin.sym} 3380 300 1 0 {name=l29 lab=vss}
C {lab_pin.sym} 3500 300 1 0 {name=l30 lab=vss}
C {lab_pin.sym} 3460 -150 1 0 {name=l31 lab=vss}
C {lab_wire.sym} 3500 0 1 0 {name=l32 lab=off}
C {lab_pin.sym} 3640 300 1 0 {name=l33 lab=vss}
C {lab_pin.sym} 3600 80 0 0 {name=l34 lab=boost}
C {lab_pin.sym} 3640 80 2 0 {name=l35 lab=vss}
C {lab_wire.sym} 3640 140 0 0 {name=l36 lab=pulled}
C {lab_pin.sym} 3760 300 1 0 {name=l37 lab=vss}
C {lab_pin.sym} 3720 80 0 0 {name=l38 lab=start}
C {lab_pin.sym} 3940 200 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 4140 300 1 0 {name=l40 lab=vss}
C {lab_wire.sym} 3940 -100 1 0 {name=l41 lab=refd}
C {lab_wire.sym} 4140 -100 1 0 {name=l42 lab=low}
C {lab_pin.sym} 3920 320 1 0 {name=l43 lab=vss}
C {lab_pin.sym} 3940 350 1 0 {name=l44 lab=vss}
C {lab_pin.sym} 3940 230 2 0 {name=l45 lab=deg}
C {lab_pin.sym} 4280 200 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 4280 320 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 4280 350 1 0 {name=l48 lab=vss}
C {lab_pin.sym} 4240 320 0 0 {name=l49 lab=lowb}
C {lab_pin.sym} 4280 260 2 0 {name=l50 lab=hold}
C {lab_pin.sym} 2920 1000 0 0 {name=l51 lab=off}
C {lab_pin.sym} 3000 900 3 0 {name=l52 lab=vdd}
C {lab_pin.sym} 3000 1100 1 0 {name=l53 lab=vss}
C {lab_wire.sym} 3060 1000 0 0 {name=l54 lab=on}
C {lab_pin.sym} 3160 900 3 0 {name=l55 lab=start_feed}
C {lab_pin.sym} 3160 930 2 0 {name=l88 lab=vdd}
C {lab_pin.sym} 3160 1100 1 0 {name=l56 lab=vss}
C {lab_pin.sym} 3240 1000 2 0 {name=l57 lab=start}
C {lab_pin.sym} 3360 1000 0 0 {name=l58 lab=low}
C {lab_pin.sym} 3440 900 3 0 {name=l59 lab=vdd}
C {lab_pin.sym} 3440 1100 1 0 {name=l60 lab=vss}
C {lab_wire.sym} 3500 1000 0 0 {name=l61 lab=lowb}
C {lab_pin.sym} 3600 900 3 0 {name=l62 lab=vdd}
C {lab_pin.sym} 3600 1100 1 0 {name=l63 lab=vss}
C {lab_pin.sym} 3680 1000 2 0 {name=l64 lab=boost}
C {lab_pin.sym} 3840 840 3 0 {name=l65 lab=vdd}
C {lab_pin.sym} 3840 1100 1 0 {name=l66 lab=vss}
C {lab_pin.sym} 3960 1100 1 0 {name=l67 lab=vss}
C {lab_pin.sym} 3760 1020 0 0 {name=l68 lab=start}
C {lab_pin.sym} 3880 950 2 0 {name=l69 lab=boost}
C {lab_pin.sym} 3920 1070 0 0 {name=l70 lab=boost}
C {lab_pin.sym} 3840 950 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 3840 910 2 0 {name=l72 lab=nor}
C {lab_wire.sym} 4000 1000 0 0 {name=l73 lab=ready}
C {lab_pin.sym} 4080 900 3 0 {name=l74 lab=vdd}
C {lab_pin.sym} 4080 1100 1 0 {name=l75 lab=vss}
C {lab_wire.sym} 4140 1000 0 0 {name=l76 lab=readyb}
C {lab_pin.sym} 4240 900 3 0 {name=l77 lab=vdd}
C {lab_pin.sym} 4240 1100 1 0 {name=l78 lab=vss}
C {lab_pin.sym} 4320 1000 2 0 {name=l79 lab=core_ok}
C {lab_pin.sym} 4600 500 3 0 {name=l80 lab=vdd}
C {lab_pin.sym} 4560 860 1 0 {name=l81 lab=vss}
C {lab_wire.sym} 4600 960 1 0 {name=l82 lab=fade}
C {lab_pin.sym} 4600 1100 1 0 {name=l83 lab=vss}
C {lab_pin.sym} 4560 1070 0 0 {name=l84 lab=readyb}
C {lab_pin.sym} 4840 1120 2 0 {name=l85 lab=vss}
C {lab_pin.sym} 4780 770 3 0 {name=l86 lab=vdd}
C {lab_pin.sym} 4780 880 1 0 {name=l87 lab=ibc}
C {sky130_fd_pr/pnp_05v5.sym} 280 60 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 480 400 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 560 400 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 640 400 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 720 400 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 800 400 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 880 400 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 960 400 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1040 400 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1380 300 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1540 400 0 0 {name=QD1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1620 400 0 0 {name=QD2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1700 400 0 0 {name=QD3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 70 2 1 {name=RC1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 130 2 1 {name=RC2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 190 2 1 {name=RC3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 250 2 1 {name=RC4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 70 2 1 {name=RC5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 130 2 1 {name=RC6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 190 2 1 {name=RC7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 250 2 1 {name=RC8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 70 2 1 {name=RC9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 130 2 1 {name=RC10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 190 2 1 {name=RC11 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 250 2 1 {name=RC12 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 70 2 1 {name=RC13 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 130 2 1 {name=RC14 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 190 2 1 {name=RC15 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 250 2 1 {name=RC16 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -410 2 1 {name=RT1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -350 2 1 {name=RT2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -290 2 1 {name=RT3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -230 2 1 {name=RT4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -170 2 1 {name=RT5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -110 2 1 {name=RT6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -50 2 1 {name=RT7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 10 2 1 {name=RT8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 70 2 1 {name=RT9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 160 2 1 {name=RT10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 160 2 1 {name=RT11 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1450 160 2 1 {name=RT12 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1550 160 2 1 {name=RT13 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -410 2 1 {name=RG1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -350 2 1 {name=RG2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -290 2 1 {name=RG3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -230 2 1 {name=RG4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -170 2 1 {name=RG5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -110 2 1 {name=RG6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -50 2 1 {name=RG7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 10 2 1 {name=RG8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 70 2 1 {name=RG9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 130 2 1 {name=RG10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 190 2 1 {name=RG11 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 190 0 0 {name=RG12 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 130 0 0 {name=RG13 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 70 0 0 {name=RG14 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 10 0 0 {name=RG15 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 -50 0 0 {name=RG16 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 -110 0 0 {name=RG17 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 -170 0 0 {name=RG18 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 -230 0 0 {name=RG19 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 -290 0 0 {name=RG20 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 -350 0 0 {name=RG21 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 -410 0 0 {name=RG22 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -410 2 1 {name=RG23 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -350 2 1 {name=RG24 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -290 2 1 {name=RG25 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -230 2 1 {name=RG26 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -170 2 1 {name=RG27 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -110 2 1 {name=RG28 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -50 2 1 {name=RG29 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 10 2 1 {name=RG30 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 70 2 1 {name=RG31 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 130 2 1 {name=RG32 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 190 2 1 {name=RG33 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 190 0 0 {name=RG34 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 130 0 0 {name=RG35 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 70 0 0 {name=RG36 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 10 0 0 {name=RG37 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 -50 0 0 {name=RG38 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 -110 0 0 {name=RG39 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 -170 0 0 {name=RG40 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 -230 0 0 {name=RG41 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 -290 0 0 {name=RG42 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 -350 0 0 {name=RG43 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2280 -350 2 1 {name=RG44 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2380 -350 2 1 {name=RG45 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2280 -230 2 1 {name=RG46 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2380 -230 2 1 {name=RG47 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2480 -230 2 1 {name=RG48 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2580 -230 2 1 {name=RG49 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2680 -230 2 1 {name=RG50 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2780 -230 2 1 {name=RG51 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2280 -60 2 1 {name=RD1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2380 -60 2 1 {name=RD2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2480 -60 2 1 {name=RD3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2580 -60 2 1 {name=RD4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -460 2 1 {name=RA1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -400 2 1 {name=RA2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -340 2 1 {name=RA3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -280 2 1 {name=RA4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -220 2 1 {name=RA5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -160 2 1 {name=RA6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -70 2 1 {name=RA7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -70 2 1 {name=RA8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 -70 2 1 {name=RA9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 -70 2 1 {name=RA10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -460 2 1 {name=RB1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -400 2 1 {name=RB2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -340 2 1 {name=RB3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -280 2 1 {name=RB4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -220 2 1 {name=RB5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -160 2 1 {name=RB6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -70 2 1 {name=RB7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -70 2 1 {name=RB8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 -70 2 1 {name=RB9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 -70 2 1 {name=RB10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -520 0 0 {name=M2 L=20 W=50 nf=5 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -520 0 0 {name=M3 L=20 W=50 nf=5 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -520 0 0 {name=M4 L=20 W=50 nf=5 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -730 2 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 210 -730 2 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -730 2 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 430 -730 2 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -730 2 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -730 2 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -730 2 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 -730 2 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -730 2 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1090 -730 2 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -520 0 0 {name=M5 L=8 W=10 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -520 0 0 {name=M6 L=8 W=10 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 -520 0 0 {name=M7 L=8 W=10 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -520 0 0 {name=M8 L=8 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 200 0 0 {name=M9 L=4 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3480 200 0 0 {name=M10 L=4 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -480 0 0 {name=M11A L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -420 0 0 {name=M11B L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -360 0 0 {name=M11C L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -300 0 0 {name=M11D L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -240 0 0 {name=M11E L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -180 0 0 {name=M11F L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1070 0 0 {name=M13 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 930 0 0 {name=M14 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1070 0 0 {name=M15 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3140 930 0 0 {name=M16 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3740 80 0 0 {name=M19 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 -520 0 0 {name=M20 L=16 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4120 -520 0 0 {name=M21 L=16 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3920 200 0 0 {name=M22 L=2 W=32 nf=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4120 200 0 0 {name=M23 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3940 260 2 1 {name=RS1 W=1.41 L=331 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3940 320 2 1 {name=RS2 W=1.41 L=331 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3420 1070 0 0 {name=M24 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 930 0 0 {name=M25 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1070 0 0 {name=M26 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3580 930 0 0 {name=M27 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 80 0 0 {name=M28 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 200 0 0 {name=M29 L=4 W=16 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 200 0 0 {name=M37 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 320 0 0 {name=M38 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1070 0 0 {name=M30 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3940 1070 0 0 {name=M31 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3820 870 0 0 {name=M32 L=0.5 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3860 950 0 1 {name=M33 L=0.5 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4060 1070 0 0 {name=M34 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4060 930 0 0 {name=M35 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4220 1070 0 0 {name=M17 L=0.5 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4220 930 0 0 {name=M18 L=0.5 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4760 800 0 0 {name=M36 L=2.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4580 1070 0 0 {name=M39 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 560 0 0 {name=M40A L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 620 0 0 {name=M40B L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 680 0 0 {name=M40C L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 740 0 0 {name=M40D L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 800 0 0 {name=M40E L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 860 0 0 {name=M40F L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 1060 0 0 {name=C11 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4840 1060 0 0 {name=C12 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
T {power-down by en (high runs the part)} 5120 560 0 0 0.3 0.3 {}
T {M46, M47: local inverter for en,
minimum widths at L 0.5, it drives four gates} 5120 700 0 0 0.2 0.2 {}
T {M45: in series with M16, so that
en low holds start low; four times M16's
W/L, so start rises at least as fast as before
M43: parallel to M15, same size} 5380 640 0 0 0.2 0.2 {}
T {M44: holds low at vss, so boost
and the ready NOR rest low and readyb
keeps M39 off; same size as M38} 5640 660 0 0 0.2 0.2 {}
T {M41: pulls ga to vdd and stops the mirror
and every PTAT copy; W/L 0.84 takes the
18 pF at ga up in about 0.5 us against the
clamp's few uA, and L=1 keeps it off at Vgs 0} 5900 620 0 0 0.2 0.2 {}
T {M42: holds fade at vdd, so M36
feeds no ibc; readyb is low then,
so it meets only leakage} 6220 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 900 0 0 {name=M46 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 870 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 5180 900 0 0 {name=l90 lab=en}
C {lab_pin.sym} 5220 930 2 0 {name=l91 lab=enb}
C {lab_pin.sym} 5220 900 2 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1070 0 0 {name=M47 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1040 2 0 {name=l93 lab=enb}
C {lab_pin.sym} 5180 1070 0 0 {name=l94 lab=en}
C {lab_pin.sym} 5220 1100 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 5220 1070 2 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5420 900 0 0 {name=M45 L=0.5 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 870 2 0 {name=l97 lab=vdd}
C {lab_pin.sym} 5400 900 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 5440 930 2 0 {name=l99 lab=start_feed}
C {lab_pin.sym} 5440 900 2 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5420 1070 0 0 {name=M43 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 1040 2 0 {name=l101 lab=start}
C {lab_pin.sym} 5400 1070 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 5440 1100 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 5440 1070 2 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5680 1070 0 0 {name=M44 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 1040 2 0 {name=l105 lab=low}
C {lab_pin.sym} 5660 1070 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 5700 1100 2 0 {name=l107 lab=vss}
C {lab_pin.sym} 5700 1070 2 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5940 900 0 0 {name=M41 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5960 870 2 0 {name=l109 lab=vdd}
C {lab_pin.sym} 5920 900 0 0 {name=l110 lab=en}
C {lab_pin.sym} 5960 930 2 0 {name=l111 lab=ga}
C {lab_pin.sym} 5960 900 2 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6260 900 0 0 {name=M42 L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6280 870 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} 6240 900 0 0 {name=l114 lab=en}
C {lab_pin.sym} 6280 930 2 0 {name=l115 lab=fade}
C {lab_pin.sym} 6280 900 2 0 {name=l116 lab=vdd}
