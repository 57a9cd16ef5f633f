v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oshtap_bgr: bandgap core with divided output, start-up, core sense and PTAT bias outputs} -200 -1150 0 0 0.5 0.5 {}
T {C1 to C10: loop plates, set the core loop near 15 kHz; returned to vdd for PSRR} 100 -870 0 0 0.25 0.25 {}
T {M2, M3, M4: core mirror, 1000 um2 at gm/Id near 7 for matching;
M4 has 0.6 V left at 1.62 V} 700 -630 0 0 0.2 0.2 {}
T {RA, RB: same unit as R; 6.25 VT ln 8
puts the drains of M2 and M3 on vbg
at 125 C, so M2 to M4 share one gds.
Each segment is k equal units in
parallel (k = 1 is a unit in series)} 0 -420 0 0 0.2 0.2 {}
T {RC1 to RC16: PTAT resistor,
4 in series by 4 in parallel,
10.7 kohm} 780 60 0 0 0.2 0.2 {}
T {Q1: centre unit of the 3x3 array
Q2a to Q2h: ring of eight around Q1, ratio 8
Q3: output branch unit, same density as Q1
QD1 to QD3: dummies, tied off} 500 500 0 0 0.2 0.2 {}
T {RT1 to RT13: same unit as the PTAT
resistor, ratio sets the drift
RG1 to RG51: same unit, ratio sets
vbg to 1.000 V
RT10 to RT13, RG44 to RG51: units
in parallel for the fine step} 800 -420 0 0 0.2 0.2 {}
T {RD1 to RD4: end dummies} 2460 -140 0 0 0.2 0.2 {}
T {M5, M6, M7: PTAT bias outputs, 2.5 uA,
half of a core branch} 2680 -390 0 0 0.2 0.2 {}
T {M11A to M11F: weak pull-up, 0.15 to
0.43 uA over corners; units in series,
kept below L = 8 um, where the kit's ss
model has a negative Pclm} 2680 -300 0 0 0.2 0.2 {}
T {M8: 0.5 uA copy, releases the strong start-up pull
M9: sense diode
M10: four sense copies against the pull-up,
releases the strong start-up early} 2900 350 0 0 0.2 0.2 {}
T {M19: strong pull on ga out of the zero-current
state, off once the sense conducts
M28: switch, off at the rail in steady state
M29: eight sense copies, the pull grows with
the core current} 3300 470 0 0 0.2 0.2 {}
T {M20, M21: 0.5 uA copies, 64 um2 so that the two
copies match closely (the start-up benches run
without mismatch)
M22: eight units in weak inversion, n VT ln 8
across the resistor
M23: unit, sinks the M21 copy once the core
passes the threshold
RS1, RS2: threshold at 83 to 91 % of the final
core current over tt, ss and ff, tracks R and T} 3640 420 0 0 0.2 0.2 {}
T {M37: doubles M23 once the core is up,
so a chopper kick does not drop core_ok
M38: switch} 4100 180 0 0 0.2 0.2 {}
T {start-up logic: inverters, the ready NOR of start and
boost, and the core_ok output inverter} 2680 1160 0 0 0.2 0.2 {}
T {M36: several uA into the clamp bias, since its
27 pF bias gate would take 40 us on the
core's own copy
M40A to M40F: weak pull-up, fades the
injection over about 10 us
M39: holds the injection on until ready
C11, C12: 2 pF in two plates; a step in the
clamp bias while the chopper runs kicks ga
by tens of mV} 4440 420 0 0 0.2 0.2 {}
N 0 -800 4700 -800 {}
N 0 1400 4700 1400 {}
N 0 -660 3870 -660 {}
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
N 600 -520 600 -800 {}
N 560 -520 560 -660 {}
N 1300 -520 1300 -800 {}
N 1260 -520 1260 -660 {}
N 280 -460 280 -160 {}
N 300 -130 300 -100 {}
N 240 -100 420 -100 {}
N 240 -40 420 -40 {}
N 220 -70 400 -70 {}
N 580 -460 580 -160 {}
N 600 -130 600 -100 {}
N 540 -100 720 -100 {}
N 540 -40 720 -40 {}
N 520 -70 700 -70 {}
N 300 -40 300 30 {}
N 300 90 300 1400 {}
N 260 60 260 120 {}
N 260 120 300 120 {}
N 600 -40 600 40 {}
N 540 40 720 40 {}
N 540 280 720 280 {}
N 520 70 520 310 {}
N 580 70 580 310 {}
N 640 70 640 310 {}
N 700 70 700 310 {}
N 520 310 700 310 {}
N 600 280 600 340 {}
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
N 1340 130 1520 130 {}
N 1340 190 1520 190 {}
N 1320 160 1500 160 {}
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
N 1760 -410 1760 300 {}
N 1840 -410 1840 300 {}
N 1920 -410 1920 300 {}
N 1680 300 1920 300 {}
N 1700 220 1780 220 {}
N 1780 -440 1860 -440 {}
N 1860 220 1940 220 {}
N 1940 -380 2100 -380 {}
N 2040 -320 2100 -320 {}
N 2020 -350 2080 -350 {}
N 2040 -320 2040 -260 {}
N 2040 -260 2340 -260 {}
N 2040 -200 2340 -200 {}
N 2020 -230 2320 -230 {}
N 2460 -260 2640 -260 {}
N 2460 -200 2640 -200 {}
N 2440 -230 2620 -230 {}
N 2760 -520 2760 -800 {}
N 2720 -520 2720 -660 {}
N 2760 -490 2760 -420 {}
N 2880 -520 2880 -800 {}
N 2840 -520 2840 -660 {}
N 2880 -490 2880 -420 {}
N 3000 -520 3000 -800 {}
N 2960 -520 2960 -660 {}
N 3000 -490 3000 -420 {}
N 3140 -520 3140 -800 {}
N 3100 -520 3100 -660 {}
N 3140 -490 3140 170 {}
N 3140 200 3140 300 {}
N 3100 200 3100 140 {}
N 3100 140 3140 140 {}
N 3140 140 3360 140 {}
N 3220 140 3220 200 {}
N 3360 140 3360 200 {}
N 3260 200 3260 300 {}
N 3260 -480 3300 -480 {}
N 3260 -420 3300 -420 {}
N 3260 -360 3300 -360 {}
N 3260 -300 3300 -300 {}
N 3260 -240 3300 -240 {}
N 3260 -180 3300 -180 {}
N 3260 -510 3260 -800 {}
N 3300 -800 3300 -180 {}
N 3220 -480 3220 -150 {}
N 3260 -150 3260 170 {}
N 3400 200 3400 300 {}
N 3400 50 3400 -660 {}
N 3400 110 3400 170 {}
N 3520 50 3520 -660 {}
N 3520 80 3520 300 {}
N 3700 -520 3700 -800 {}
N 3660 -520 3660 -660 {}
N 3700 -490 3700 170 {}
N 3900 -520 3900 -800 {}
N 3860 -520 3860 -660 {}
N 3900 -490 3900 170 {}
N 3900 200 3900 300 {}
N 3660 200 3660 140 {}
N 3660 140 3700 140 {}
N 3700 140 3860 140 {}
N 3860 140 3860 200 {}
N 3860 140 4000 140 {}
N 4000 140 4000 200 {}
N 3680 260 3680 320 {}
N 4040 170 4040 100 {}
N 4040 100 3900 100 {}
N 4040 230 4040 290 {}
N 2680 1000 2720 1000 {}
N 2760 900 2760 930 {}
N 2760 960 2760 1040 {}
N 2760 1070 2760 1100 {}
N 2720 930 2720 1070 {}
N 2760 1000 2880 1000 {}
N 2920 900 2920 930 {}
N 2920 960 2920 1040 {}
N 2920 1070 2920 1100 {}
N 2880 930 2880 1070 {}
N 2920 1000 3000 1000 {}
N 3120 1000 3160 1000 {}
N 3200 900 3200 930 {}
N 3200 960 3200 1040 {}
N 3200 1070 3200 1100 {}
N 3160 930 3160 1070 {}
N 3200 1000 3320 1000 {}
N 3360 900 3360 930 {}
N 3360 960 3360 1040 {}
N 3360 1070 3360 1100 {}
N 3320 930 3320 1070 {}
N 3360 1000 3440 1000 {}
N 3600 840 3600 870 {}
N 3600 900 3600 920 {}
N 3600 980 3600 1040 {}
N 3600 1000 3720 1000 {}
N 3720 1000 3720 1040 {}
N 3600 1070 3600 1100 {}
N 3720 1070 3720 1100 {}
N 3560 870 3560 1070 {}
N 3520 1020 3560 1020 {}
N 3720 1000 3800 1000 {}
N 3840 900 3840 930 {}
N 3840 960 3840 1040 {}
N 3840 1070 3840 1100 {}
N 3800 930 3800 1070 {}
N 3840 1000 3960 1000 {}
N 4000 900 4000 930 {}
N 4000 960 4000 1040 {}
N 4000 1070 4000 1100 {}
N 3960 930 3960 1070 {}
N 4000 1000 4080 1000 {}
N 4360 560 4400 560 {}
N 4360 620 4400 620 {}
N 4360 680 4400 680 {}
N 4360 740 4400 740 {}
N 4360 800 4400 800 {}
N 4360 860 4400 860 {}
N 4360 530 4360 500 {}
N 4400 500 4400 860 {}
N 4400 500 4360 500 {}
N 4320 560 4320 860 {}
N 4360 890 4360 1040 {}
N 4360 1070 4360 1100 {}
N 4360 1000 4480 1000 {}
N 4480 1000 4600 1000 {}
N 4480 1000 4480 1030 {}
N 4600 1000 4600 1030 {}
N 4480 1090 4480 1120 {}
N 4600 1090 4600 1120 {}
N 4480 1120 4600 1120 {}
N 4540 800 4540 770 {}
N 4500 800 4500 1000 {}
N 4540 830 4540 880 {}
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
C {lab_pin.sym} 0 -800 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 1400 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 0 -660 0 0 {name=l3 lab=ga}
C {lab_pin.sym} 280 -160 3 0 {name=l4 lab=vss}
C {lab_pin.sym} 400 -70 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 240 -40 0 0 {name=l6 lab=a}
C {lab_pin.sym} 580 -160 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 700 -70 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 540 -40 0 0 {name=l9 lab=b}
C {lab_pin.sym} 300 -490 2 0 {name=l10 lab=drain_a}
C {lab_pin.sym} 600 -490 2 0 {name=l11 lab=drain_b}
C {lab_pin.sym} 700 310 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 1060 340 2 0 {name=l13 lab=emit2}
C {lab_pin.sym} 1300 -440 0 0 {name=l14 lab=vbg}
C {lab_pin.sym} 1380 70 1 0 {name=l15 lab=vss}
C {lab_pin.sym} 1500 160 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 1460 190 2 0 {name=l17 lab=emit3}
C {lab_pin.sym} 1920 300 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 2020 -350 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2340 -200 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 2020 -230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2640 -260 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 2640 -200 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 2440 -230 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 2760 -420 3 0 {name=l25 lab=ibc}
C {lab_pin.sym} 2880 -420 3 0 {name=l26 lab=ibg}
C {lab_pin.sym} 3000 -420 3 0 {name=l27 lab=ibb}
C {lab_wire.sym} 3140 -100 1 0 {name=l28 lab=sense}
C {lab_pin.sym} 3140 300 1 0 {name=l29 lab=vss}
C {lab_pin.sym} 3260 300 1 0 {name=l30 lab=vss}
C {lab_pin.sym} 3220 -150 1 0 {name=l31 lab=vss}
C {lab_wire.sym} 3260 0 1 0 {name=l32 lab=off}
C {lab_pin.sym} 3400 300 1 0 {name=l33 lab=vss}
C {lab_pin.sym} 3360 80 0 0 {name=l34 lab=boost}
C {lab_pin.sym} 3400 80 2 0 {name=l35 lab=vss}
C {lab_wire.sym} 3400 140 0 0 {name=l36 lab=pulled}
C {lab_pin.sym} 3520 300 1 0 {name=l37 lab=vss}
C {lab_pin.sym} 3480 80 0 0 {name=l38 lab=start}
C {lab_pin.sym} 3700 200 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 3900 300 1 0 {name=l40 lab=vss}
C {lab_wire.sym} 3700 -100 1 0 {name=l41 lab=refd}
C {lab_wire.sym} 3900 -100 1 0 {name=l42 lab=low}
C {lab_pin.sym} 3680 320 1 0 {name=l43 lab=vss}
C {lab_pin.sym} 3700 350 1 0 {name=l44 lab=vss}
C {lab_pin.sym} 3700 230 2 0 {name=l45 lab=deg}
C {lab_pin.sym} 4040 200 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 4040 320 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 4040 350 1 0 {name=l48 lab=vss}
C {lab_pin.sym} 4000 320 0 0 {name=l49 lab=lowb}
C {lab_pin.sym} 4040 260 2 0 {name=l50 lab=hold}
C {lab_pin.sym} 2680 1000 0 0 {name=l51 lab=off}
C {lab_pin.sym} 2760 900 3 0 {name=l52 lab=vdd}
C {lab_pin.sym} 2760 1100 1 0 {name=l53 lab=vss}
C {lab_wire.sym} 2820 1000 0 0 {name=l54 lab=on}
C {lab_pin.sym} 2920 900 3 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2920 1100 1 0 {name=l56 lab=vss}
C {lab_pin.sym} 3000 1000 2 0 {name=l57 lab=start}
C {lab_pin.sym} 3120 1000 0 0 {name=l58 lab=low}
C {lab_pin.sym} 3200 900 3 0 {name=l59 lab=vdd}
C {lab_pin.sym} 3200 1100 1 0 {name=l60 lab=vss}
C {lab_wire.sym} 3260 1000 0 0 {name=l61 lab=lowb}
C {lab_pin.sym} 3360 900 3 0 {name=l62 lab=vdd}
C {lab_pin.sym} 3360 1100 1 0 {name=l63 lab=vss}
C {lab_pin.sym} 3440 1000 2 0 {name=l64 lab=boost}
C {lab_pin.sym} 3600 840 3 0 {name=l65 lab=vdd}
C {lab_pin.sym} 3600 1100 1 0 {name=l66 lab=vss}
C {lab_pin.sym} 3720 1100 1 0 {name=l67 lab=vss}
C {lab_pin.sym} 3520 1020 0 0 {name=l68 lab=start}
C {lab_pin.sym} 3640 950 2 0 {name=l69 lab=boost}
C {lab_pin.sym} 3680 1070 0 0 {name=l70 lab=boost}
C {lab_pin.sym} 3600 950 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 3600 910 2 0 {name=l72 lab=nor}
C {lab_wire.sym} 3760 1000 0 0 {name=l73 lab=ready}
C {lab_pin.sym} 3840 900 3 0 {name=l74 lab=vdd}
C {lab_pin.sym} 3840 1100 1 0 {name=l75 lab=vss}
C {lab_wire.sym} 3900 1000 0 0 {name=l76 lab=readyb}
C {lab_pin.sym} 4000 900 3 0 {name=l77 lab=vdd}
C {lab_pin.sym} 4000 1100 1 0 {name=l78 lab=vss}
C {lab_pin.sym} 4080 1000 2 0 {name=l79 lab=core_ok}
C {lab_pin.sym} 4360 500 3 0 {name=l80 lab=vdd}
C {lab_pin.sym} 4320 860 1 0 {name=l81 lab=vss}
C {lab_wire.sym} 4360 960 1 0 {name=l82 lab=fade}
C {lab_pin.sym} 4360 1100 1 0 {name=l83 lab=vss}
C {lab_pin.sym} 4320 1070 0 0 {name=l84 lab=readyb}
C {lab_pin.sym} 4600 1120 2 0 {name=l85 lab=vss}
C {lab_pin.sym} 4540 770 3 0 {name=l86 lab=vdd}
C {lab_pin.sym} 4540 880 1 0 {name=l87 lab=ibc}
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
C {sky130_fd_pr/res_high_po.sym} 540 70 2 1 {name=RC1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 130 2 1 {name=RC2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 190 2 1 {name=RC3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 250 2 1 {name=RC4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 70 2 1 {name=RC5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 130 2 1 {name=RC6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 190 2 1 {name=RC7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 250 2 1 {name=RC8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 660 70 2 1 {name=RC9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 660 130 2 1 {name=RC10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 660 190 2 1 {name=RC11 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 660 250 2 1 {name=RC12 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 70 2 1 {name=RC13 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 130 2 1 {name=RC14 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 190 2 1 {name=RC15 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 250 2 1 {name=RC16 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -410 2 1 {name=RT1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -350 2 1 {name=RT2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -290 2 1 {name=RT3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -230 2 1 {name=RT4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -170 2 1 {name=RT5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -110 2 1 {name=RT6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -50 2 1 {name=RT7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 10 2 1 {name=RT8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 70 2 1 {name=RT9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1340 160 2 1 {name=RT10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 160 2 1 {name=RT11 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1460 160 2 1 {name=RT12 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 160 2 1 {name=RT13 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/res_high_po.sym} 1780 190 0 0 {name=RG12 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 130 0 0 {name=RG13 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 70 0 0 {name=RG14 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 10 0 0 {name=RG15 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 -50 0 0 {name=RG16 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 -110 0 0 {name=RG17 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 -170 0 0 {name=RG18 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 -230 0 0 {name=RG19 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 -290 0 0 {name=RG20 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 -350 0 0 {name=RG21 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 -410 0 0 {name=RG22 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 -410 2 1 {name=RG23 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 -350 2 1 {name=RG24 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 -290 2 1 {name=RG25 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 -230 2 1 {name=RG26 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 -170 2 1 {name=RG27 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 -110 2 1 {name=RG28 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 -50 2 1 {name=RG29 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 10 2 1 {name=RG30 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 70 2 1 {name=RG31 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 130 2 1 {name=RG32 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 190 2 1 {name=RG33 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 190 0 0 {name=RG34 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 130 0 0 {name=RG35 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 70 0 0 {name=RG36 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 10 0 0 {name=RG37 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -50 0 0 {name=RG38 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -110 0 0 {name=RG39 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -170 0 0 {name=RG40 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -230 0 0 {name=RG41 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -290 0 0 {name=RG42 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 -350 0 0 {name=RG43 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2040 -350 2 1 {name=RG44 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 -350 2 1 {name=RG45 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2040 -230 2 1 {name=RG46 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 -230 2 1 {name=RG47 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -230 2 1 {name=RG48 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2220 -230 2 1 {name=RG49 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2280 -230 2 1 {name=RG50 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2340 -230 2 1 {name=RG51 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2460 -230 2 1 {name=RD1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2520 -230 2 1 {name=RD2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2580 -230 2 1 {name=RD3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2640 -230 2 1 {name=RD4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -460 2 1 {name=RA1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -400 2 1 {name=RA2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -340 2 1 {name=RA3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -280 2 1 {name=RA4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -220 2 1 {name=RA5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -160 2 1 {name=RA6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 240 -70 2 1 {name=RA7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -70 2 1 {name=RA8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -70 2 1 {name=RA9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 -70 2 1 {name=RA10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -460 2 1 {name=RB1 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -400 2 1 {name=RB2 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -340 2 1 {name=RB3 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -280 2 1 {name=RB4 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -220 2 1 {name=RB5 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -160 2 1 {name=RB6 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 -70 2 1 {name=RB7 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -70 2 1 {name=RB8 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 660 -70 2 1 {name=RB9 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -70 2 1 {name=RB10 W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -520 0 0 {name=M2 L=20 W=50 nf=5 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -520 0 0 {name=M3 L=20 W=50 nf=5 model=pfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -520 0 0 {name=M5 L=8 W=10 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 -520 0 0 {name=M6 L=8 W=10 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -520 0 0 {name=M7 L=8 W=10 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -520 0 0 {name=M8 L=8 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 200 0 0 {name=M9 L=4 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 200 0 0 {name=M10 L=4 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -480 0 0 {name=M11A L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -420 0 0 {name=M11B L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -360 0 0 {name=M11C L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -300 0 0 {name=M11D L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -240 0 0 {name=M11E L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -180 0 0 {name=M11F L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1070 0 0 {name=M13 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2740 930 0 0 {name=M14 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1070 0 0 {name=M15 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 930 0 0 {name=M16 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=M19 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 -520 0 0 {name=M20 L=16 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 -520 0 0 {name=M21 L=16 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 200 0 0 {name=M22 L=2 W=32 nf=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 200 0 0 {name=M23 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3700 260 2 1 {name=RS1 W=1.41 L=331 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3700 320 2 1 {name=RS2 W=1.41 L=331 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3180 1070 0 0 {name=M24 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 930 0 0 {name=M25 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1070 0 0 {name=M26 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3340 930 0 0 {name=M27 L=1 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 80 0 0 {name=M28 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 200 0 0 {name=M29 L=4 W=16 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 200 0 0 {name=M37 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 320 0 0 {name=M38 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1070 0 0 {name=M30 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1070 0 0 {name=M31 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3580 870 0 0 {name=M32 L=0.5 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3620 950 0 1 {name=M33 L=0.5 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1070 0 0 {name=M34 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3820 930 0 0 {name=M35 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1070 0 0 {name=M17 L=0.5 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3980 930 0 0 {name=M18 L=0.5 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4520 800 0 0 {name=M36 L=2.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1070 0 0 {name=M39 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4340 560 0 0 {name=M40A L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4340 620 0 0 {name=M40B L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4340 680 0 0 {name=M40C L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4340 740 0 0 {name=M40D L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4340 800 0 0 {name=M40E L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4340 860 0 0 {name=M40F L=6.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 1060 0 0 {name=C11 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 1060 0 0 {name=C12 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
