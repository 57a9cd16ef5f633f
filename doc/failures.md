# Design failures

Each entry is a failure met while the first whole circuit was built, with its cause and the fix
now in the design. Block runs are the decks of each block on its own, with ideal sources standing
in for its neighbours; chip runs are `signoff sim` runs of the whole circuit.

## Core and clamp

**A false high-current point of the core (block run).** The core settled with ga at 0.06 V and
480 uA. The clamp's tails could sink more than its folding sources gave, so the folded cascode
collapsed and ga floated. The tail bias is now taken from a PMOS copy of the folding-source bias,
so the tails can't outrun the sources.

**Clamp DC gain of 55 dB (block run).** The pair at L = 1 um and short cascodes gave little
output resistance. The pair is now 2 um long, the PMOS cascodes 8 um and the NMOS cascodes 4 um,
which gives 72 dB of loop gain.

**Slow core start-up (block run).** The start-up device let go at about 17 % of the core current
and the core then crept up at its 13 kHz loop bandwidth (about 90 us). The sense copy is halved
and the loop raised to 16 kHz. The core alone still needs 68 to 122 us over the corners, which is
more than the 40 us that the plan allows it; the start-up rows of the whole circuit judge it.

**VREF 427 us late at 125 C (chip run, `signoff sim startup` at tt).** The core raised core_ok
at 10 us with its current at 17 to 50 % of the final value, and the clamp, biased only from the
core's own copy on ibc, charged its 27 pF bias gate at under 1 uA, so it was nearly off until
25 us. The quick start then captured a vbg of 0.75 V and the filter took the rest. The start-up
now hands over near the final current (83 to 91 % over tt, ss and ff, see Closing the corners) by a threshold that tracks the core's PTAT
current (n VT ln 8 across a resistor of the same kind as R), with hysteresis, a boost pull that
grows with the core current until that threshold, and a few uA injected into the clamp's bias
that fades over about 10 us. core_ok waits for the threshold. VREF then settled in 57.6 us at tt,
125 C. The core alone settles within 23 to 35 us after the ramp at five of the six corner and
temperature cases, and in 42.4 us at ss, 125 C, just over the plan's 40 us. Two effects set that
figure: a 40 to 50 mV kick on ga about 1 us after core_ok at 125 C, and the 25 % dip of vbg when
the quick-start path puts 20 pF through 200 kohm on its 86 kohm output.

**core_ok dropped after rising (block run, tt, 125 C).** A 30 mV kick on ga fell below the new
threshold. The threshold has hysteresis and falls to about 60 % once the core is up.

**Dead time of 2 ns (block run).** The delay inverters of the clock driver were 2 um long. At
3.5 um the dead time is 5.0 ns at typical.

**Running mean 1.5 mV off the held-phase mean (block run).** The choppers made before they
broke, and in the overlap the cascode sources were tied while their drains sat at 0.62 V and
1.03 V, so charge was pulled out of ga every edge. All three choppers now break before they make
(0.32 mV).

**Output cascode in triode at ff, 125 C (block run).** The lvt cascodes and their bias diode
tracked badly over the corners (-113 mV). Cascodes and diode are now pfet_01v8 (+12 mV at ff,
at least 125 mV at ss).

**Held-phase splits of up to 100 mV at vbg (block run, ten seeds).** The small tails (W 8,
L 2, gm/Id of 21) had their current mismatch amplified by 1/Gm of the degenerated pair. Tails of
256 um2 and a load mirror of 400 um2 bring the worst of ten seeds to 56.5 mV. The split cancels
in the held-phase mean, but it is why the clock's duty cycle matters (see the port table).

**A load-mirror offset that the third chopper did not cancel (chip run, tt, code 7).** With
2 mV in series with one load-mirror gate, the held phases of VREF were 724.72 and 777.02 mV and
their mean 0.86 mV above the clean circuit's, where the design review asks for under 0.2 mV. The
offset cancels only to first order: the clamp's bias comes from the core, whose current moves
by about 7 % between the phases of such an offset, so the mirror's gm and with it the offset
referred to the input differ from phase to phase, and the residue grows with the square of the
offset (0.19 mV at 1 mV). 120 kohm under each mirror device (gm R of 2.2) refers its offset to
the input 3.2 times smaller; the same 120 kohm under the cascode bias diode keeps the mirror's
0.25 V. The same case now moves the mean by -0.020 mV (run `review-5afc72f`), and the NMOS
cascode keeps at least 208 mV at ss, 1.62 V, 125 C (operating points of the whole chip at tt, ss
and ff, printed from ngspice while the fix was sized).

**A pfet_01v8 core mirror has no headroom (block run).** At 1000 um2 and gm/Id of 8 it needs
1.37 V of source-gate voltage at ss, which puts ga at 0.26 V, out of the clamp's output range.
The mirror is pfet_01v8_lvt.

## Filter, gain stage and ladder

**Quick start short at ss, -40 C (block run).** The quick-start gate's pfet_01v8 at L = 0.15 um
is 159 kohm with 1.0 V across it cold, so vbgf was still 3.6 mV short after 64 us. The gate's
PMOS is a pfet_01v8_lvt at its minimum length of 0.35 um (16 kohm, 5 uV left).

**Gain-stage PMOS out of headroom (block run).** A long pfet_01v8 load needed 1.32 V of
source-gate voltage at ss, which left the pair no margin. The load mirror and the output device
are pfet_01v8_lvt.

**Operating-point check that checked nothing (block run).** A '>' in a .control section is a
file redirection in ngspice, so the comparison wrote a file and passed. The comparisons use gt
and lt.

**Ripple run that measured a start-up (block run).** Started with uic, the gain stage coupled
about 10 mV into vbgf through its pair's gate capacitance. The bench now starts from an
operating point.

## Buffer and logic

**Buffer offset of 3.1 mV (block run).** The first output device needed 0.51 V of gate voltage
where the first stage's mirror sets 0.39 V, with a first-stage gain of only 40. The output device
is sized so that its gate voltage equals the mirror's at 15 uA.

**Buffer phase margin of 52 deg (block run).** The matched output device at L = 2 um put about
3 pF on the first-stage node. At L = 1 um and with about 7.4 kohm in series with the Miller
capacitor the margin is 75 deg.

**Quick-start timer miscounting in ngspice (block run).** At ngspice's default tolerance
(reltol of 1e-3) the kit's flip-flops in the transistor-level netlist counted 3 to 6 and fast
stayed high for 36 us instead of 64 us. Icarus, on the RTL and on the gate netlist, counted
right. The cause is the simulator's step control, not the logic: at the default tolerance ngspice
crosses each clk edge in one step of 0.4 to 1 ns, inside which the clock inverters, both latches,
Q, the incrementer and D all switch, and which state a latch keeps then depends on the solver. At
reltol 1e-4 the same edge takes steps of 0.06 to 0.1 ns and D only blips by 79 mV after the
master has closed, so there is no hold problem at transistor level. A ripple counter, a clock
buffer, extra wire load, hold delays and a two-edge counter all still miscounted at one corner
or another. Every bench whose logic is clocked sets reltol to 1e-4; trtol of 0.7 also counts
right at all three corners but saves only 6 to 17 % of the time.

## Whole circuit

**False operating point of one mismatch sample (chip run `mc-tt-20`, first try).** Sample 6
converged in phase A at code 7 to vbg = 2.93 V, vbgf = -2.54 V and vr12 = 0 V, with junctions of
the quick-start gate forward-biased. The guard rejected it, so the run gave no figure. The DC and
AC benches now give .nodeset values for vr12, fb, vtapf and vref as well as vbg and vbgf, and all
20 samples converge.

## Closing the corners

These were found by the whole circuit at the crossings of the supply, temperature, process and
passive ranges (`make crossings`, and single `signoff sim` runs at one corner while a fix was
sized).

**Core PSRR of 40.4 dB at ff, 1.62 V, 125 C (chip run).** The core's output device M4 had
0.62 V across it where M2 and M3 had 1.07 V, so near its vdsat its gds was three times theirs
and the supply moved its current by about 114 nA/V with no loop to see it. A string of 6.25
units of R now sits between each of M2 and M3 and its emitter node. It drops 6.25 VT ln 8, which
does not depend on the resistor corner, and puts their drains on vbg at 125 C, so the three
devices share one gds. PSRR at 100 Hz is now at least 61.1 dB at every crossing (run
`crossings-0d29f7d`).

**ss operating point stopped by the model check (scratch decks with the check on).** The kit's
pfet_01v8 has a negative Pclm at ss for lengths of 8 um and more, so the core's weak pull-ups
(W 0.42, L 20, two in series) were outside the model's fitted range. They are now six units of
L 6.5 in series, with the same current within 10 %.

**Sense pull-up connected wrongly (found while the pull-ups were redrawn).** The first device of
the old stack had `off` on its gate and its source on vss, so `off` had no pull-up at all. The
stack now runs from vdd to `off`.

**Clamp output cascode in triode at ff, 125 C, and its bias sink in triode at 1.62 V (chip
runs).** The pfet_01v8 cascode bias diode (W 1, L 8) ran in strong inversion, its overdrive grew
hot while the lvt core mirror moved ga up, and its 1.5 V of source-gate voltage left the sink
under it almost nothing. The cascodes are now pfet_01v8_lvt in weak inversion, biased from an
lvt diode sized as one finger of the core mirror, so the cascode bias follows ga. The folding
sources are wider.

**Gain-stage output device in triode at 1.62 V, 125 C (chip runs).** XM6 (L 5, W 10) ran at a
gm/Id of about 4.7, with 0.53 V of vdsat at ff, 125 C against the 0.42 V that vdd - vr12 leaves.
XM6 is now four units of the load mirror at L 8 with a gm/Id near 10, which also removes the
systematic offset. The pair was doubled to keep the input offset sigma near 0.42 mV.

**Resistors and plates that no generator draws.** Resistors of W 1 and plates of 31.5 or 44 um
have no Magic generator. Every resistor is now 0.69, 1.41 or 2.85 um wide at its old value, and
every plate at most 30 um, within 0.3 % of the old capacitance. The start-up threshold resistor
moved to W 1.41, L 331, which hands over at 85.8, 91.2 and 83.4 % of the final core current at
tt, ss and ff.

**False DC point in the drift sweep at ff (chip run).** In phase B an upward temperature sweep
stepped onto the xhigh resistor's false state at 125 C, which the guard rejected. An operating
point at 125 C and a downward sweep both solve correctly, so the drift bench sweeps down.

## Drawing the core

These were met while the core and the clamp were drawn (`make layout`, `signoff extract` and
`signoff run` of the core's own configuration).

**Generator instances lost (layout build).** `gencell` with an instance name that was already
used replaced the earlier instance, so only one mirror row was extracted. Instance names are now
unique. In the clamp, Magic refused to place a generator cell on an exact copy of itself, so each
unit is placed far off first and then moved into place.

**Widths cut to whole numbers (layout build).** Tcl divided W = 50 by six units as integers, so
the mirror units were drawn 8 um wide. The division is in floating point.

**Loop plates shorted to vdd (LVS).** The MIM generator draws its bottom-plate contact on m4
beside the top plate even with bconnect off, so an m4 strap between columns joined ga to vdd. The
top plates join on an m4 bar above the rows.

**Notches and close pads (DRC, met2, met3, mcon).** Via pads wider than their tracks left notches
(met3.2), neighbouring devices' pads stood 0.67 um apart, and the full-length guard-ring bars of
abutting units collided at their ends. Tracks are as wide as the via pads, the device gap is
2.6 um, and bar contacts cover half the bar and are centred. Guard rings of units of different
heights stand 0.6 um apart with their rails joined in m1.

**Resistor ends left open (LVS).** The core's end dummies took the vss side from the strings, so
their lower ends were unconnected, and the guard tie on a string's first pad shorted deg to the
substrate. Sides are given per unit, and the guard is tied only to a dummy.

**vdd shorted to vss in the clamp (LVS).** A new procedure argument reused the name of a local
variable, so the switches' gate stubs ran down to the bottom rail. The argument was renamed.

**Asymmetric coupling in the clamp's first extraction.** a to in2 was 6.9 fF against 2.9 fF from
b to in1, and casc1 and casc2 differed by 13 %. Each chopped pair's tracks are now ordered
mirror-wise about a supply shield, both halves of a pair drop the same length of m2, and the
phase lines rise beside the NMOS choppers, clear of the pair. The pairs now match within 0.1 fF
except casc1 and casc2 (33.9 and 32.4 fF).

**Clamp-alone DC sweep too slow (block run).** A DC sweep of the clamp alone needed gmin stepping
at most of its points and ran for over 10 minutes. The bench takes an operating point and an AC
sweep, with ga held by a loop closed only at DC (4 s a run).

**Running mean 0.533 mV with the extracted clamp (chip run, chopmean, tt).** The schematic gave
0.217 mV, against the 1 mV allowed, with the bench of that time, which ran the quick start. The
drawn phase lines carry 19 to 30 fF against the 10 fF estimate, which may slow the edges within
the 5 ns dead time, but no run has tested that. See also the running mean of the extracted core
below.

## The extracted core in the whole circuit

**Whole circuit too slow with the core extracted (run `ci-a1f19d3`, stopped).** With both drawn
cells extracted in every row of the whole circuit, each 300 us start-up transient was still
running after 24 minutes on 8 cores, against about 9 minutes for 400 us on the schematic, and
the sign-off allows a run 30 minutes. The fix cuts the simulated time that no figure needs, and
the whole circuit runs on the extracted core again: start-up 160 us (VREF settles within 72 us
at the slowest corner, and the final value moved by 0.12 mV against the 300 us run at ss, 125
C), the slow ramp 1 ms and 160 us after it, ripple 60 us and chopmean 400 us with rst_n held
low, so that the quick start does not run, and the solver is KLU. Compared on the schematic
(runs `cut-1bf97b6`), one run each: start-up at ss, 125 C 62.19 against 62.00 us, the slow ramp
at ss 17.05 against 17.06 us, the ripple of seeds 1 to 7 at ff at most 0.062 mV (0.071 mV at 100
us in run `ci-f1dbc3d`), and the chop mean at tt 0.255 against 0.251 mV. With the core
extracted, the whole CI then took 22 minutes on 8 cores (run `ci-da21e70`).

**Ripple runs that measured the core's settling (runs `cut-1bf97b6`, ff, seeds 1 to 7).** Cut to
40 us, the ripple bench read 0.31 mV at seed 7 against 0.07 mV at 100 us: the core starts from
phase A, about 35 mV off its running mean at vbg, and settles with a time constant of about 9
us, which the straight line does not take off. Starting ga at the mean of the held phases as
well fixed that on the schematic, but on the extracted core three of five operating points with
the two initial conditions failed gmin and source stepping, and ngspice's transient operating
point then left vbgf 50 mV from its initial condition without an error. The bench keeps the one
initial condition on vbgf and runs 60 us. The ripple, duty and chop-mean posts now stop a run
whose vbgf starts more than 1 mV from the held-phase mean; in run `ci-3234365` the 61 ripple and
chop-mean runs started within 6 uV of it.

**Running mean 0.56 mV with the extracted core (runs `cut-1bf97b6`, chopmean, tt).** The
schematic gives 0.255 mV, against the 1 mV allowed. The cause is not found. At ngspice's default
tolerance a variant of the bench, which also started ga at its held-phase mean and whose
operating point fell back on ngspice's transient operating point, read 0.258 mV on the extracted
core; the bench keeps reltol at 1e-4 and the one initial condition.

**False operating points of the extracted core (runs `ci-10bc710`, `ci-1cd87ec` and
`ci-c1e24e0`).** With the drawn core extracted, one of the some 350 operating points of each
sign-off run converged to a false point, with vbg and vbgf volts outside the rails, which the
guard rejected, so the row had no figure: mc at tt, seed 2 with the KLU solver (vbg = 2.79 V,
vbgf = -2.56 V) and seed 3 with ngspice's own solver (vbg = -432 V); then, with node sets on ga,
a and b, which took all 20 mc seeds to the true point, taps at ff, code 3 (vbg = 2.85 V). Node
sets on the filter's inner nodes, a larger iteration limit and ngspice's transient operating
point each failed on at least one of these cases, and source stepping alone on another seed
(runs `cut-1bf97b6`). Every whole-chip bench with an operating point now keeps the node sets and
solves each point once more by source stepping where gmin stepping lands on a false point (vbg
more than 0.4 V from 1 V, or vbgf more than 1 mV from vbg), and says so in its log; an AC
analysis that follows keeps the same option, so that its own operating point is the same. The
taps case then gives its true VREF. KLU stays, since it took a third less time than ngspice's
own solver over the whole sign-off (131 against 195 CPU-minutes in the first two runs).

**A ripple of 2.79 mV from a false transient operating point (run `ci-0abeb84`, ss, seed 13).**
The chopped transients set vbgf by an initial condition at the held-phase mean. With the routed
logic mapped for area, the transient's own operating point of this sample put vbg on the filter
resistor's false state near -412 V while vbgf kept its initial condition, so the start check
passed and the post measured a VREF that was still settling. The ripple, duty and chopmean decks
now set vbg at phase A's operating point too, and their posts stop a run whose vbg does not start
there or leaves the rails. The same sample then gives 0.031 mV (run `ripfix-ed652cd`).

## Code-step settling

**A code step settles in 23.8 us against the stretch of 2 us (run `ci-da21e70`).** A step from
code 0 to code 7 moves VREF by 350 mV, and 0.1 % of the final value is 0.75 mV, so the RF2/CF2
low-pass before the buffer must settle through ln(350/0.75), about 6.1 time constants. Its time
constant is CF2 (16 pF) times RF2 (200 kohm) plus the tap's own source resistance (56 kohm at tap
15), about 4.1 us, which gives the 24 us seen. Three attempts on copies of the ladder's netlist
(run `codestep-1a625f0`: the codestep bench at tt and psrr at tt, ss and ff with both supply and
temperature ends, core extracted) show that no fixed low-pass meets both the stretch and PSRR at
1 MHz:

| Attempt | RF2 | CF2 | Code step at tt | PSRR at 1 MHz, worst |
|---|---|---|---|---|
| now | 200 kohm | 16 pF | 23.8 us | 33.1 dB (ff) |
| 1 | 50 kohm | 16 pF | 8.7 us | 25.3 dB (ff) |
| 2 | 50 kohm | 3.2 pF | 2.07 us | 12.0 dB (ff), below the limit of 20 dB |
| 3 | none | 1.6 pF | 1.07 us | 6.2 dB (ff), below the limit of 20 dB |

The low-pass is what makes PSRR at 1 MHz, so a 2 us step needs a pole near 500 kHz, where it no
longer rejects 1 MHz. The design now shorts RF2 for one to two clock periods after a code change
(the logic's step window) and keeps the pole for PSRR outside it, with RF2 of 1.7 Mohm and CF2 of
2.4 pF (see the next section).

## Logic flow

**Thirty hold buffers in a block of 20 gates (first flow run).** The first SDC set 1 ns of clock
uncertainty for both checks, so every register-to-register path of the synchroniser and the
counter needed 1 ns more than its own hold time, and the flow put 30 delay cells
(dlygate4sd3_1) into them. Jitter of the clock source cannot move a hold check, which compares
one edge with itself, so the uncertainty now applies to setup alone. One delay cell is left,
between the synchroniser's two flip-flops, for the hold margin of 0.2 ns at the fast corner.

**The routed logic made the sign-off 36 minutes long (run `ci-86a9439`).** Once the analog benches
simulated the routed netlist, every clocked transient of the whole chip took about 1.6 times as
long as with the synthesised one (ripple 88 against 53 CPU-minutes), and CI took 2189 s against
the 30 minutes it may take. The flow had buffered every port with clkdlybuf4s15_1, built its
clock tree of three clkbuf_8, and sized the counter's multiplexers to mux2_4, which made 504
transistors against 396, more than the analog part has. Timed side by side (run
`logiccost-835bebf`), two ripple samples took 94 s with the port buffers and 82 s without them,
and eight samples run together took 89 s with the ports unbuffered and clkbuf_2 in the tree (run
`ci-835bebf` still took 1983 s with these), 79 s with that tree taken out of a test copy, 73 s
with the flow's ABC mapping for area (446 transistors), and 63 s with the synthesised netlist.
The ports meet the analog blocks beside the logic and stay unbuffered, the clock tree is of
clkbuf_2, and ABC maps for area.

**CI took 32 minutes on two runs (runs `ci-9e76105` and `ci-ea177f4`).** With area mapping CI
took 1904 s, and with ten sign-off jobs on the eight cores, which start the running-chopper
transient about 4 minutes sooner but slow every run, 1938 s. The next two runs of nearly the same
work took 1517 s (`ci-9a21fe0`) and 1424 s (`ci-84a9f7a`), within the 30 minutes, with identical
sign-off tables; the cause of the spread is not found. The whole circuit's longest runs come after
the 60 ripple runs in the rows' order, and the running-chopper transient (about 12 minutes alone)
ends the sign-off, so CI has little margin. Not yet tried: the core's configuration and the
build's flow, xschem and Magic steps run side by side, and a shorter running-chopper transient
with its figure compared against this one.

**One operating point of the routed logic overflowed (run `ci-86a9439`, headroom at ff, -40 C,
1.98 V, code 0).** Dynamic gmin stepping ran the filter's resistor to 5e228 V, and ngspice logged
an error that voids the run, although true gmin stepping then converged. Node sets on fast and
the eight tap selects, from the code pins, take that point straight to its solution.

## Redrawing the leaf schematics

Each redrawn leaf was netlisted and compared with the netlist of the old, typed-out schematic,
device by device, before netgen was run on it (run `netgen-e7c26d8`).

- The core's gate line ga ended exactly on the source wire of M21, one of the PMOS devices that
  hang from it. xschem joins a wire whose end lies on another wire, so ga was shorted to vdd in
  the netlist while the sheet looked right. The line now ends at the last gate drop, and the
  comparison came out equal.
- A net label placed beside the ladder's common line instead of on it left the net unnamed, and
  xschem exited with status 10, which stops `make netlists`. The label was moved onto the wire.
- ImageMagick's own SVG renderer stopped on xschem's SVG output ("vector graphics nested too
  deeply"). The pictures are taken from xschem's PNG output under a virtual display instead.
- netgen's sky130 setup matches W and L within 1 %, so a change below 1 % would pass it (W of 120
  against 121 did, in a trial copy). The line-by-line comparison of names, parameters and
  order covers that for this change.

## Duty-free chopping and the fast code step

**The extracted core's running mean lay 0.3 mV further from the held-phase mean than the
schematic's (runs `residue-611c984`).** At 500 kHz chop_mean read 0.555 mV on the extracted core
against 0.255 mV on the schematic, with no mismatch, so the residue was not a duty effect (the
modes' review, finding M2). The duty bench at 50 % (tt, no mismatch, 100 us), which reads the
running mean at vbg, gave 0.523 mV with the extracted clamp and 0.247 mV with the clamp's
schematic, and the same runs on copies of the extracted clamp's netlist split it further:

| Extracted clamp, 500 kHz | Running against held mean |
|---|---|
| as extracted | 0.523 mV |
| without the 53 coupling capacitors between the clock lines and the signal nets | 0.422 mV |
| without every coupling capacitor between two nets (the capacitance to vdd and vss kept) | 0.268 mV |
| without the capacitance to vdd and vss (the couplings kept) | 0.489 mV |
| the schematic | 0.247 mV |

chopmean on the circuit as it stood, with the clock at 250 kHz and 50 % duty, read 0.269 mV. The
residue is charge moved at each change of phase: it halves with the chopping frequency, and
almost all that extraction adds comes from coupling between the clamp's own nets, about a third
from the phase lines into a, b and the input pair and two thirds between the signal nets inside
the chopped path. The divider chops at 250 kHz, which halves it.

**The logic grew from 54 to 70 cells.** The first cut of the divider and the step window mapped to
68 cells and 746 transistors. The counter's enable had become four mux2_2, and ABC chose nor3_1
for the decoder, which missed the slew limit into the 20 fF of a port at the slow corner, so the
resizer doubled all eight to nor3_2. The counter now stops through its carry-in, and nor3_1 is a
cell the flow may not use, which gave 660 transistors. The clock tree grew from three to seven
clkbuf_2, because clk also drives the gate that makes chop and the tree builder gives that gate a
branch of its own.

**step pulsed for a few picoseconds when reset was asserted.** The registered copy of code and the
synchroniser's last flip-flop were cleared by the same edge and raced. The compare is now gated by
the raw asynchronous reset as well, which reaches the gate first.

**Setup slack was -1.59 ns.** With hold high, chop is clk itself, so the falling edge of clk
reached the output, which had half a period of output delay. A false path from the falling edge
of clk to chop removes the check, since in that mode chop is a level for the held benches, not a
timed output.

**The divider toggled twice on some clock edges (runs `cost-2bc69c0`).** The chopped decks that
ran at ngspice's default tolerance with the trapezoidal rule (ripple and duty) saw the chopper
change phase 39 times in 60 us instead of 30 (ripple, ss, seed 1) and 12 to 13 times in 20 us
instead of 10 (duty at 30 %). The post's count of phase changes stopped those runs. The kit's
flip-flops had miscounted at the default tolerance before, which is why the decks whose logic
counts run at reltol 1e-4. That cures it here as well, but doubled the ripple runs (363 against
163 CPU-seconds for two samples). Gear integration at the default tolerance counted right in
both samples at 199 CPU-seconds, and its ripple figures lie within 3 % of those at reltol 1e-4,
but it miscounted in the duty runs (below).

The cause was the benches' clock, whose edges took 2 ns (scratch runs on commit ad684e1's
circuit, ripple, tt, seed 1, 41 us). At the default tolerance the phase flip-flop's output
crossed mid-supply and came straight back on every third rising edge, 27 crossings where 20 were
due, and it did so just the same with the edge drawn as ten segments of 0.2 ns, which held the
steps through it to 64 ps. With edges of 0.5 or 0.2 ns it counted right, and the ripple read
0.2166 and 0.2175 mV against 0.2171 mV at reltol 1e-4 with 2 ns edges. Since short steps did
not help and a tight tolerance did, we take it to be the Newton iterations' loose convergence
while the clock tree's first buffer sat mid-swing, not the time step. Every clocked deck now drives clk with 0.2 ns edges, as a logic clock has, at
the default tolerance (runs `price-f0a2b8a`).

**The quick start ran long, or never ended, in the start-up runs of the signed-off circuit (runs
`price-f0a2b8a`).** The same slow edges had upset the quick start's counter at reltol 1e-4 as
well, with nothing to see it. On commit ad684e1's decks fast stayed high for 39 clock periods
instead of 32 in the start-up run at ss, 125 C, which gave the settling time of 72.7 us that
run `ci-485a9a6` reported, and it never fell in the start-up run at tt, -40 C or in the slow-ramp
run at tt. With 0.2 ns edges it lasts 32 periods (33 after the slow ramp, where the synchroniser
powers up released and the first clock edge resets it again), and the start-up at ss, 125 C
settles in 52.1 us. The posts of both start-up benches now fail a run whose quick start does not
end, and the start-up's post one that is more than one period off.

The sharp edges alone did not settle it (runs `price-f0a2b8a`). With steps of up to 500 ns the
start-up at tt, -40 C counted 52 periods at reltol 1e-4 and, at the default tolerance, let count5
fall back 22 periods after the count had stopped. The logic alone in a deck of its own, at tt,
-40 C, miscounted at 500 ns steps too (35 periods), and counted 32 with steps of at most 200,
100 or 10 ns, at reltol 1e-5 and with chgtol 1e-16, but not with Gear integration (28) or
chgtol 1e-15 (52). The start-up deck now steps at most 100 ns, as it did before the sign-off's
cost was cut, and counted 32 periods at all six corners and temperatures (1.4 times the time of
500 ns steps). After the slow ramp the count stayed wrong with the steps held to 25 ns once the
clock ran (by a source of no load whose edges came every 25 ns from 1 ms): 30 periods at tt, where the
synchroniser leaves reset during the ramp with no clock edge, which the logic alone does not do
at full supply, and 36 at ff after a clean release. That bench's post prints the length and
fails only a quick start that never ends, and the item is open (signoff/pending).

**The slow ramp's quick start miscount is numerical (runs `slowramp-b48412f`).** With the kit's
flip-flops saved, the tt run showed two effects. First, core_ok rises at about 0.82 V, falls at
0.88 V and rises again at 0.92 V, and at that second rise both synchroniser stages jumped to 1
within one step with no clock edge. The trapezoidal rule rang on core_ok (a few mV of alternating
sign each step) while the steps were 1 us long. With damped steps (xmu 0.4), with steps of at
most 100 ns, or with steps of 25 ns across the release, the synchroniser stayed in reset until
the clock ran. Second, even after that clean release the counter gave 36 periods. The logic
alone, on an ideal supply in a deck of its own, counts 32 with a constant supply and 38 after
the same 1 ms ramp, 39 at 100 ns steps, 30 and 25 at trtol 1 and 3, 36 with Gear and 40 with
tighter abstol. It counts 32 only with steps of 20 ns or less from the clock's start. count0
toggled and fell back within 3 ns at every ninth clock edge. The whole circuit with steps of
20 ns from the clock's start (a source of no load with an edge every 20 ns) counted 32 at tt,
with damped or with 100 ns steps. Each run took 1350 to 1450 s, against 106 to 180 s without
the short steps, and that is too dear for the three slow-ramp runs in CI. The deck is
unchanged and the item stays open with these attempts.

**CF2 of 3.2 pF behind a shorted RF2 took 5.06 us at ss (scratch run on the schematic core).**
Charging CF2 from the tap pulled the ladder, so the gain stage overshot vr12 by about 75 mV and
took about 2 us to recover at ss, longer than the 2 us window. CF2 is 2.4 pF (two 24.4 um
plates) and RF2 1.7 Mohm (four 425 kohm units at W 0.35), which keeps the old time constant with
the tap's 56 kohm included. Attempts along the way:

| Attempt | What failed | Fix |
|---|---|---|
| RF2 1 Mohm, CF2 3.2 pF | PSRR at 1 MHz 30.9 dB at ff, 1.62 V, 125 C, 0.9 dB over the budget | RF2 1.7 Mohm, CF2 2.4 pF |
| nfet_01v8 of 1 um in the tap switches | 30 kohm at 0.75 V at ss, -40 C, and 4.2 to 5.9 us to settle | nfet_01v8_lvt of 2 um |
| equal 1 um devices in the RF2 gate | -0.28 mV at tt and -0.45 mV at ff, code 0, when the window closed | nfet_01v8_lvt of 0.42 um with a pfet_01v8 of 2 um, whose overlap charge cancels the NMOS's; at most 0.066 mV |
| break-before-make from one extra inverter | 0.2 to 0.3 ns between one switch turning off and the next turning on | inverters of 4 um length that turn each switch on slowly and off fast; 1.4 to 5 ns |
| the jump read from VREF | VREF was still settling at ss, -0.16 mV | the jump is read from vtapf, with straight lines carried to the edge from either side |

**The sign-off did not get cheaper (runs `price-20a1752` and `price-3018403`).** Profiling one
ripple run showed that loading the netlist takes about 3 s, the two held operating points about
8 s and the transient the rest, so only the transient's time points could be cut. Attempts, each
compared with the figure before it:

- A longer time step where no figure moved: 100 ns in the ripple, duty and supply decks (ripple
  at ss within 2 %, supply identical), 500 ns in the start-up deck (73.5 against 70.5 us at ss,
  125 C, both far inside 600 us) and 1 us in the slow-ramp deck (the same settling at tt). The
  chop-mean deck keeps 50 ns, because 200 ns moved its figure by 0.02 mV for a tenth of the time.
  Kept.
- Gear integration, or trtol=1, at the default tolerance, so that the divider would not need
  reltol 1e-4. Gear counted right on two ripple samples but toggled wrongly in every duty run at
  30 and 70 %, and trtol=1 in three of six. Dropped.
- A start at the running mean: vbgf, vbg and ga set to the means of the held phases in mid-phase
  A, which put the core on its running mean at once (the ripple over 4 to 44 us equalled that
  over 20 to 60 us on two samples at ss). The transient operating point with the three initial
  conditions failed on one duty sample in three, and with ga and vbgf alone on two, so the decks
  start at phase A's point as before. The ripple window is five chopper periods (21 to 41 us)
  instead of ten, which gave the same figure within 1 %.

**The sign-off came down to 73 % of its cost at commit 611c984, not 60 % (runs
`price-f0a2b8a`).** The clock's sharp edges let every clocked deck run at the default tolerance,
which made a ripple run 2.2 times and a start-up run about 3 times cheaper than on commit
ad684e1, and the ripple's window moved to 11 to 31 us, which took off another 18 %. Against that,
the start-up needs 100 ns steps again to keep its quick start's count (1.4 times the time of
500 ns steps), the duty runs read their mean within 0.04 mV of reltol 1e-4 only, and the DC and
AC runs take 20 to 45 % longer than at commit 611c984 with the larger logic and buffer. A run
split by ngspice's own timing showed the operating points and the netlist's load at about a third
of a 35 s ripple run, which a shorter transient does not reduce.

**The chopping ripple at VREF rose from 0.071 mV to 0.467 mV (run `ci-485a9a6`, ff, seed 6),
over the 0.3 mV that the plan budgets, though inside the 1 mV limit.** vbgf carries at most
0.06 mV of it, so it reaches VREF around the filter, and its waveform is a clean triangle at the
chopping frequency rather than spikes at the clock's edges. Scratch changes to a copy of the
seed-6 deck at ff (runs `ripplepath-f0a2b8a`) found the path:

| Scratch change | Ripple at VREF |
|---|---|
| none | 0.465 mV |
| 10 nF from the buffer's vbp to vdd | 0.026 mV |
| 10 nF from the gain stage's bias to vss | 0.483 mV |
| 20 pF more on vtapf | 0.060 mV |
| an RC on the gates of the buffer's tail sources | 0.054 mV |

The core's PTAT bias ibb carries the chopping triangle and sets the buffer's tail current, so the
tail node moved about 1 mV peak to peak, and that reached vtapf through XM1's gate capacitance.
vtapf sits behind RF2 (1.7 Mohm) with only CF2's 2.4 pF to hold it, and the mux output ahead of
RF2 carried only 0.16 mV. The tail sources now take their gate from vbp through 850 kohm, with
3.3 pF of MIM to vdd, a pole near 35 kHz with the tail sources' gates. The ripple at ff, seed 6 fell to 0.054 mV with the old
pair and is 0.160 mV with the larger pair that the spread needs (below), whose gate couples more.

**The spread at code 7 rose from 0.19 % to 0.255 %, over the stretch of 0.25 % (runs
`spread-f0a2b8a`).** A split of 20 operating points by stage gave 1.566 mV from the core, 0.715 mV
from the buffer, 0.32 mV from the gain stage and 0.19 mV from the ladder's tap ratio (0.25 % is
1.875 mV). The buffer's NMOS load, shortened from L=2 to L=0.8 for the pair's headroom at fs, runs
in deep weak inversion with a gm/Id of 27 against the pair's 18.5, so its threshold mismatch
reaches the input 1.45 times over. The load went to L=2, W=500 (W/L 250, which keeps d2 at M6's
gate), the pair to L=3.5, W=700, and the tail and output PMOS units to L=4. The buffer's share fell
to 0.410 mV and the spread to 0.236 % on the same seeds. A pair of L=4, W=800 gave 0.232 % but
cost 4 dB of PSRR at 1 MHz at ff, because its gate capacitance carries the tail's supply ripple
into vtapf; a smaller Miller capacitor made that worse (27.3 dB), so it went the other way, to
5.4 pF. With both mends the least PSRR at 1 MHz over the crossings is 30.1 dB (ss, passives low,
1.62 V, -40 C).

**A tap run at fs overflowed in the filter (run `crossings-2a9f56a`, fs, code 6, -40 C, 1.98
V).** In the second held phase dynamic gmin stepping failed, and true gmin stepping then ran
into a singular matrix at the filter's inner resistor node and overflowed before it converged.
ngspice's error voids the run, so the crossing table lacks that point. Three scratch runs of
that point: node sets of 1.0 V on the filter's three inner nodes, as on the logic's outputs
before, gave the same error; source stepping ahead of gmin stepping in the operating-point
routine, and a shunt of 1e12 ohm on every node (rshunt), each solved it without an error (tap
error 0.053 and 0.058 %). Each of them, though, spoilt the mismatch run (`signoff sim ... mc
--corner tt`, 20 samples, core extracted, runs `opstep-fcb82f8`). With source stepping first, it
failed in 6 of the 40 held phases, ngspice fell back to a transient operating point, and two
samples were still running after 14 minutes. With rshunt, one sample's source stepping failed
and the transient operating point ended on a false point, which the post rejected. What mended
it was slower gmin stepping: gmin now falls by a factor of 3 a step instead of 10
(gminfactor=3). The fs point then solves by dynamic gmin stepping alone (tap error 0.053 %), the
mismatch run gives the same spread to seven digits in the same time, with no false point where
the old routine had one, and `make crossings` again gives every other figure unchanged, with the
fs tap runs complete (run `crossings-fcb82f8`).

## Skewed process corners

**The buffer's pair kept 55 mV at fs, 125 C, code 0.** The kit's fs makes the lvt NMOS slow (vth0
27 mV up) and the lvt PMOS fast (|Vth| 155 mV down), against 90 mV at ss and ff. The pair's tail
sat only 90 mV above its 0.40 V input while the slow NMOS load held the drains at 0.356 V. A
longer pair would have raised the tail, whose source XM5a has 112 mV at sf, -40 C, code 7. The
loads M3 and M4 keep their 320 um2 at L 0.8 instead of 2, which lowers the drains by about 55
mV, M6 follows at L 0.5 so that its gate equals the diode's, and R1 goes to about 10 kohm to keep
the zero on the output pole. A first try with four times wider loads at L 2 kept the headroom
but left pm_buffer at 46.6 deg at fs, 125 C, 1.98 V, because the larger gate of M6 lowered the
output pole.

**The clamp's output cascode XM8 kept 80 mV at fs, 125 C, 1.98 V.** Its source sits about 0.39 V
under vdd because the lvt thresholds of M17 and M8 cancel, while ga follows the fast PMOS up to
0.577 V under vdd. M17 ran at 1.25 times the core mirror's density. At W 12 instead of 10 it
runs at 1.04 times, and XM8 keeps 113 mV. The same lever takes 16 to 18 mV from the folding
source XM5 at sf and ss, -40 C, where 112 mV is the new least, and costs 0.3 to 1.1 dB of the
clamp's gain and about 1 dB of PSRR at 100 Hz (3.4 dB at sf, -40 C, 1.62 V). W 12 is the height
of the cascode units beside it in the layout, so the clamp's outline is unchanged.

**M6 of 1100 um did not bin outside signoff.** ngspice picks a model bin by total W unless
ngbehavior=hsa asks it to use W/nf, so a plain ngspice run failed with "could not find a valid
modelname". signoff's runs set hsa, and so must any scratch deck.

## Drawing the leaves

**An m3 pad below minimum area at the gain stage's RZ (DRC, met3.6 in both decks).** The via
stack from RZ's lower head up to the zero bar left an m3 pad of 0.37 by 0.37 um, under the
0.24 um2 that the kit asks. The stack now carries an m3 pad of 0.5 by 0.5 um.

**The headroom row could not run with the gain stage extracted (whole circuit, tt).** The row's
deck probed the gain stage's devices by their schematic names (xgain.xm1 and so on). signoff
extracts a drawn leaf from a flattened GDS, which numbers its devices X0, X1 and so on, and
splits each into its units, so ngspice stopped with "no such device". The same had kept the
drawn core out of that row before. The gain stage's devices are now held on the schematic by tb
at tt, ss, ff, sf and fs at both supply and temperature ends, in the headroom configuration.
Once the buffer was drawn too, the whole circuit's headroom row had no device left to probe and
was removed. The item is open (signoff/pending).

**Metal1 spacing at the filter's inverter PMOS (Magic DRC, met1.2).** With only the channel-side
gate contact, the kit's MOS generator draws a cell whose device sits 0.18 um off the cell's
centre. The script places cells by the centre of their box, so the gate lead landed too close to
the source and drain stripes. Both gate contacts are now kept, as in the clamp, and the unused
one's m1 is lengthened to minimum area.

**No m1 around the contacts of the filter's dummy ties (met1.4, met1.5).** The m1 stopped at the
centre line of the guard bar, so the contacts on the bar had no m1 around them. The m1 now runs
0.145 um past the bar.

**Magic flagged via1 on the ladder's 0.35 um RF heads (met2.5 and via.5a).** The via1 pads are
0.26 um wide, and the 0.25 um heads left jogs of 5 nm at the two RF terminals. Those heads now
carry wider m1 and m2 pads (0.4 by 0.6 um).

**The tap-switch fault stopped reaching the simulation once the ladder was extracted.** The
planted fault patched the ladder's schematic, but the whole circuit now runs on the ladder's
layout, so code 3 still gave 0.55101 V and taps_typical was met at 0.183 %. The fault now patches
the layout script, so that codes 3 and 5 swap their ladder nodes, and taps_typical fails with
18.39 % at code 3 in signoff's own fault run.

**The buffer's first layout lost 3.5 to 3.9 dB of PSRR at 1 MHz (whole circuit, tt and ff).**
Scratch runs with parts of the extraction split it: the devices alone gave 33.57 dB at ff, 1.98 V,
125 C, and the capacitors that touch vdd, vbp, vbpf, en and enb gave 29.02 dB. vbpf, the tail
sources' filtered gate, ran beside vss in one channel and beside enb in another and among the
trunks, about 52 fF to quiet nets against its 3.4 pF to vdd, so the filter passed part of the
supply to the tail. vbpf now runs between vbp and vdd everywhere, with about 22 fF to quiet nets,
and inp keeps away from en. PSRR at 1 MHz is then 0.15 to 0.85 dB below the schematic's.

**Three LVS and DRC misses in the buffer's first drawing.** M9, M10, M12 and M14 were placed in
M6's row of nfet_01v8_lvt and now have a row of their own. The tracks of inp and d1 ended at the
last unit of the upper row, while one unit of the lower row lies further right, so it was left
open with an m3 pad under minimum area. The via stack at R1's upper head had no cut, because the
head's y was off the 5 nm grid and Magic shrank the contact; the heads now sit on a 10 nm grid.

**The extracted leaves made every run 1.4 to 1.5 times as long (runs `price-d9714c1`).** One
ripple sample at tt took 43.5 against 28.2 CPU-seconds, and one start-up run 152.6 against 109.2.
The extraction writes one instance a finger, so the buffer simulates 235 instances where its
schematic has 30. In a scratch copy of the ripple run with the identical parallel fingers joined
into one instance each, ripple came out the same to five digits in 20.7 CPU-seconds (runs
`merge-d9714c1`). signoff writes the extracted netlists, though, so the lever left to the design
is fewer and wider fingers, which has not been tried. The item is open (signoff/pending).

## Power-down

**The gain stage drew 5 uA in power-down (runs `powerdown-6c1c5ae`).** With its bias gone, the
first stage's output floated near 1.23 V, so the output device M6 kept driving the ladder and held
vr12 at 1.2 V for as long as vbgf lasted. M7 in the gain stage now holds that node at vdd while
en is low. Power-down current at tt is 0.281 uA, and 1.61 uA at ff, 125 C (recorded, since the
budget sets 1 uA at typical), of which the clamp's slow discharge takes 0.69 uA.

**The power-down current read anywhere from -0.14 to 0.26 uA (runs `powerdown-6c1c5ae`).** With
ngspice's default trapezoidal rule, the supply current alternated by about 125 uA from one time
point to the next, so the mean depended on where the window began and ended. The deck uses Gear
integration and ends halfway through a clock period. One clock edge at 63 us is still poorly
resolved, and a 2 us window around it read about 0.04 uA low.
