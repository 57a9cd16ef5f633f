* Chopped folded-cascode clamp amplifier of the bandgap core, with its non-overlapping clock driver
.subckt oshtap_clamp vdd vss a b ga clk ibc
* bias
XM13 ibc ibc vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 $ 2.5 uA from the core, same density as the tails
XM14 bias_p ibc vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 $ 2.5 uA into the PMOS source diode
XM15 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=64 nf=8 $ replica of the folding sources
XM20 bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=32 nf=4 $ 1.25 uA, tail bias taken from the PMOS side
XM21 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 L=8 W=40 nf=4 $ tail diode, same unit as the tails
XM16 casc_p bias_n vss vss sky130_fd_pr__nfet_01v8 L=8 W=40 nf=4 $ 1.25 uA
XM17 casc_p casc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=10 nf=1 $ one finger of the core mirror at 1.25 times its density, so casc_p follows ga and the cascodes keep 0.2 V over corners
XM18 casc_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=32 nf=4 $ 1.25 uA
XM19 casc_n casc_n deg_c vss sky130_fd_pr__nfet_01v8 L=4.5 W=0.55 nf=1 $ narrow diode sets the NMOS cascode gate; at 0.55 um the output cascode keeps 100 mV at ss, 125 C with the resistors low, and the load mirror at least 118 mV over the crossings
XR17 deg_c deg_ca vss sky130_fd_pr__res_high_po W=1.41 L=130 $ 120 kohm, about the same drop as under the load mirror (1.25 against 1.1 uA), so the mirror keeps its 0.25 V
XR18 deg_ca deg_cb vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
XR19 deg_cb deg_cc vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
XR20 deg_cc vss vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
* input chopper
XS1 b phA in1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase A, small for low charge injection
XS2 b phAb in1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase A
XS3 a phA in2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase A
XS4 a phAb in2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase A
XS5 a phB in1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase B
XS6 a phBb in1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase B
XS7 b phB in2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase B
XS8 b phBb in2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase B
* input pair
XM1 fold1 in1 src1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=80 nf=16 $ deep weak inversion keeps the tail saturated with a at 0.55 V hot
XM2 fold2 in2 src2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=80 nf=16 $ matches M1
XR1 src1 deg1 vss sky130_fd_pr__res_high_po W=1.41 L=130 $ degeneration, 120 kohm across the pair sets the loop unity gain; every clamp resistor is this 30 kohm unit at a width the kit's generator draws
XR2 deg1 deg vss sky130_fd_pr__res_high_po W=1.41 L=130 $ degeneration
XR3 deg deg2 vss sky130_fd_pr__res_high_po W=1.41 L=130 $ degeneration
XR4 deg2 src2 vss sky130_fd_pr__res_high_po W=1.41 L=130 $ degeneration
XM3 src1 bias_n vss vss sky130_fd_pr__nfet_01v8 L=8 W=40 nf=4 $ split tail, 320 um2 since its mismatch reaches ga through 1/Gm, wide enough to keep 100 mV at ss, 125 C with the resistors low
XM4 src2 bias_n vss vss sky130_fd_pr__nfet_01v8 L=8 W=40 nf=4 $ split tail
* folding sources
XM5 fold1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=64 nf=8 $ 2.5 uA, wide for a vdsat under 0.13 V, chopped so its mismatch does not count
XM6 fold2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=64 nf=8 $ matches M5
* folding chopper
XS9 fold1 phAb casc1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phase A, break before make like the input chopper
XS10 fold2 phAb casc2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phase A
XS11 fold1 phBb casc2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phase B
XS12 fold2 phBb casc1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phase B
* PMOS cascodes
XM7 diode casc_p casc1 vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=48 nf=4 $ weak inversion, its source sits 0.2 to 0.4 V under vdd
XM8 ga casc_p casc2 vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=48 nf=4 $ matches M7
* NMOS cascode mirror
XM9 diode casc_n low1 vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 $ long for output resistance, same type as its bias diode
XM10 ga casc_n low2 vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 $ matches M9
XM11 mirror1 diode deg_m1 vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=4 $ 400 um2 keeps the chopped triangle small
XR5 deg_m1 deg_m1a vss sky130_fd_pr__res_high_po W=1.41 L=130 $ 120 kohm (gm R of 2.2) refers the mirror offset to the input 3.2 times smaller, and the phase-to-phase residue of the mean 10 times
XR6 deg_m1a deg_m1b vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
XR7 deg_m1b deg_m1c vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
XR8 deg_m1c vss vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
XM12 mirror2 diode deg_m2 vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=4 $ matches M11
XR9 deg_m2 deg_m2a vss sky130_fd_pr__res_high_po W=1.41 L=130 $ matches the chain under M11
XR10 deg_m2a deg_m2b vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
XR11 deg_m2b deg_m2c vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
XR12 deg_m2c vss vss sky130_fd_pr__res_high_po W=1.41 L=130 $ unit
* load chopper
XS13 mirror1 phA low1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 $ phase A
XS14 mirror2 phA low2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 $ phase A
XS15 mirror1 phB low2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 $ phase B
XS16 mirror2 phB low1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 $ phase B
* clock input
XD1 clkn clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum
XD2 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 $ minimum
* cross-coupled NOR for phase A
XD3 norA clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum
XD4 norA lateB vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum
XD5 stackA clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 $ series pair, double width
XD6 norA lateB stackA vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 $ series pair
* cross-coupled NOR for phase B
XD7 norB clkn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum
XD8 norB lateA vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 $ minimum
XD9 stackB clkn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 $ series pair, double width
XD10 norB lateA stackB vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 $ series pair
* dead-time delay
XD11 slowA norA vss vss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 $ long channel sets the dead time
XD12 slowA norA vdd vdd sky130_fd_pr__pfet_01v8 L=3.5 W=0.84 nf=1 $ long channel sets the dead time
XD13 lateA slowA vss vss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 $ long channel sets the dead time
XD14 lateA slowA vdd vdd sky130_fd_pr__pfet_01v8 L=3.5 W=0.84 nf=1 $ long channel sets the dead time
XD15 slowB norB vss vss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 $ long channel sets the dead time
XD16 slowB norB vdd vdd sky130_fd_pr__pfet_01v8 L=3.5 W=0.84 nf=1 $ long channel sets the dead time
XD17 lateB slowB vss vss sky130_fd_pr__nfet_01v8 L=3.5 W=0.42 nf=1 $ long channel sets the dead time
XD18 lateB slowB vdd vdd sky130_fd_pr__pfet_01v8 L=3.5 W=0.84 nf=1 $ long channel sets the dead time
* phase drivers
XD19 phAb lateA vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 $ drives the switch gates
XD20 phAb lateA vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 $ drives the switch gates
XD21 phA phAb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 $ drives the switch gates
XD22 phA phAb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 $ drives the switch gates
XD23 phBb lateB vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 $ drives the switch gates
XD24 phBb lateB vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 $ drives the switch gates
XD25 phB phBb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 $ drives the switch gates
XD26 phB phBb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 $ drives the switch gates
.ends
