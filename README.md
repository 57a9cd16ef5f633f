# Oshtap

Oshtap is a 3-bit programmable voltage reference on SKY130 (sky130A) for the core-voltage
regulators of a processor's power-management block. It gives VREF = 0.40 V + 50 mV x code into
2 pF from a 1.62 to 1.98 V supply over -40 to 125 C, and it is used untrimmed. The offset of the
bandgap core's clamp amplifier, which a reference of this kind would otherwise trim, is removed by
chopping the clamp, so every tap is inside its spread budget straight from the fab. The chopper
runs at half the 500 kHz clock, from a divider in the logic, so its two phases are equal
whatever the clock's duty cycle.

```
 clk ──> oshtap_ctrl ──chop 250 kHz──> oshtap_clamp ──ga──> oshtap_bgr ──vbg 1.000 V──> oshtap_filter ──vbgf──┐
 hold    divider, decoder,              chopped folded      PNP 1 + 8,                4 Mohm xhigh_po,         │
 rst_n   reset sync, quick-start        cascode OTA  <─a,b─ divided output,           20 pF MIM,               │
 code    timer, step window                                 start-up, PTAT bias       quick start (fast)       │
           │ sel[7:0], step, fast                                │ core_ok                                      v
           └──────────────> oshtap_ladder: 24 units, taps 8 to 15,   <──vr12 1.200 V── oshtap_gain: two-stage Miller,
                            break-before-make TG mux, RF2/CF2 with       fb (tap 20 of 24) ─> gain 24/20
                            a step gate ──vtapf──> oshtap_buffer ──> vref
```

The core makes a scaled bandgap voltage of 1.000 V at vbg. A 4 Mohm, 20 pF filter takes off the
chopping triangle before the gain stage, which makes 1.200 V across a ladder of 24 equal units.
Tap 20 closes the gain stage's loop, so tap k is exactly vbg x k/20 by unit ratio, and codes 0 to 7
pick taps 8 to 15. A unity-gain buffer with a pfet_01v8_lvt pair drives the pin. After reset the
logic closes a 200 kohm path across the filter resistor for 32 clock periods, so the filter
charges in microseconds rather than in 5 time constants of 80 us.

The datasheet, doc/datasheet.md, gathers every figure of the last sign-off with its run, the
model, the output noise and the recorded long sweeps. This page explains the design and its checks.

The core's output device M4 has only vdd - vbg across it, about 0.62 V at 1.62 V. Its mirror
partners M2 and M3 therefore drain through 6.25 units of R each before they reach the emitter
nodes a and b. The drop is 6.25 VT ln 8, which does not depend on the resistor corner and puts
their drains on vbg at 125 C, so all three devices have the same output conductance and a supply
step moves their currents alike. Without these strings PSRR at 100 Hz was 40.4 dB at ff, 1.62 V,
125 C.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| code[2:0] | input | tap select, static; a change starts a fast step |
| clk | input | 500 kHz, rail to rail, duty cycle 30 to 70 % |
| hold | input | test input, tie low; high holds the chopper in the phase that the level of clk selects (low A, high B) |
| rst_n | input | logic reset, active low; tie to vdd for the automatic quick start |
| en | input | static; high runs the reference, low powers it down and holds the logic in reset |
| vref | output | 0.40 + 0.05 x code V into up to 2 pF |

## Modes

**Chopping.** The clamp's offset cancels in the mean of the two chopper phases only when both
phases last equally long. The held phases of a mismatch sample differ by up to 44 mV at VREF (the
ripple runs of run `ci-b4c29f1`, 20 seeds at each corner), so a clock of 45 % duty driving the
chopper directly would move such a part by about 2.2 mV, against the 1 mV that the specification
allows between the running and the held mean. The logic therefore
divides clk by two with a flip-flop that toggles on every rising edge, and each chopper phase lasts
exactly one clock period whatever the duty cycle. The clamp is chopped at 250 kHz, so the core's
chopping triangle at vbg roughly doubles (a few mV peak to peak for the worst sample), which the
filter still takes out (up to 5.3 mV peak to peak at vbg in the ripple runs, against 0.06 mV at
vbgf). With the divider, the running mean of VREF lies 0.273 mV from the held-phase mean at tt
(row chop_mean), and at 30 and 70 % duty at most 0.221 mV on seeds 1 to 3 (row duty_mean).

The triangle also leaves the core on its PTAT bias currents, which are copies of the mirror whose
gate ga carries it. In the buffer, ibb sets the tail current, and as that current moves, the
pair's gate-source voltage and so the tail node move with it (about 1 mV peak to peak at ff, seed
6). The tail reaches vtapf through the gate capacitance of XM1, and vtapf has only CF2's 2.4 pF
behind RF2 to hold it, so VREF carried 0.465 mV peak to peak although vbgf carried 0.06 mV. The
tail sources XM5a to XM5d therefore take their gate from vbpf, which sits behind two 425 kohm
units (RB1, RB2) and 3.3 pF of MIM to vdd (CB1, CB2). This puts a pole near 35 kHz on the tail
current and brought the ripple at ff, seed 6 down to 0.054 mV, and the worst of 20 seeds to
0.035 mV at tt and 0.054 mV at ss (run `ripple-44cbbcd`). The larger input pair that the spread
needed (see Results) couples more through its gate: the worst of 20 seeds is now 0.174 mV at ff,
0.070 mV at tt and 0.067 mV at ss (run `ci-d9714c1`, all leaves extracted), against the 0.3 mV that the plan budgets. The output sources XM7a to XM7f stay
on vbp, because the loop takes out what their current carries. The gain stage's ibg carries the
triangle as well and moves vr12 by 0.25 mV peak to peak, but RF2 and CF2 keep most of that from
VREF. With the buffer's bias line held quiet, VREF carried 0.026 mV (runs `ripplepath-f0a2b8a`).

The divider has no reset from rst_n or core_ok, so the chopper keeps running through a logic
reset. Only hold and en reset it. With hold high the divider rests in phase A and chop follows the
level of clk, which is how every DC and AC bench holds a phase: clk low is phase A, clk high is
phase B. The chopped benches solve their operating points with hold high and release it before
the first clock edge, so the divider starts in phase A. Their measurements count the chopper's
phase changes and stop a run that did not chop once every clock period.

**Fast code step.** A code step of 0 to 7 moves VREF by 350 mV, and the RF2/CF2 low-pass before the
buffer (1.7 Mohm and 2.4 pF, pole near 40 kHz with the tap's own 56 kohm) would need about 25 us
to settle to 0.1 %. The
logic compares code with a registered copy and raises step at once on any change. step stays
high until the second rising clock edge after the change, so for one to two clock periods, and a
transmission gate shorts RF2 meanwhile. The selected tap then charges CF2 through its own source
resistance of about 56 kohm, and VREF settles in a microsecond or two. step is held low while the
logic is in reset, so the DC and AC benches see the normal low-pass. When the window closes, the
gate's PMOS, twice the NMOS's width, takes back about the charge that the NMOS leaves on CF2.
The tap multiplexer is break-before-make: each switch's local inverters have 4 um long devices,
so a switch turns on slowly and off fast, and the old tap is off 1.4 to 5 ns before the new one
conducts. Two taps never short through the ladder, which would also move the feedback tap.

A step of code 0 to 7 or back settles to 0.1 % in 1.76 us at tt (row code_step, run
`ci-d9714c1`), 3.26 us at ss and 1.78 us at ff (run `codestep-d9714c1`), all six leaves
extracted, and the closing window moves VREF by at most 0.043 mV.

A change of code a few tenths of a nanosecond before a rising clock edge can be taken by the
registered copy and missed by the flip-flop that stretches step, so step ends at that edge and the
code settles through RF2 as it did before (about 20 us). The logic's bench estimates this at about
2 in 10,000 asynchronous changes.

**Power-down.** en low pulls ga to vdd (M41 in the core), which stops the core mirror and every
PTAT bias copy. The start-up would then see a dead core and feed the clamp's bias through M36, so
en low also holds start low through a NOR in place of its last inverter (M43, M45), holds the
start-up's node low at vss (M44) and fade at vdd (M42). ready then stays high and M39 off, and
core_ok stays high too, which is why the logic takes it with en. The gain stage's first node is
held at vdd (M7 in oshtap_gain), because the output device otherwise kept 5 uA flowing into the
ladder for as long as vbgf lasted. The buffer pulls vref to vss (M12), and the logic holds the
divider and the synchroniser in reset, so chop rests in phase A while clk runs. Each block
inverts en locally where it needs the complement. en high is a start-up from a live supply, with
the start-up circuit, core_ok and the quick start running as after a supply ramp.

| Figure | Result | Limit | Where |
|---|---|---|---|
| supply current with en low, clk running (row power_down_current) | 0.288 uA | at most 1 uA | tt, 27 C |
| the same | 1.61 uA | recorded | ff, 1.98 V, 125 C |
| VREF within 0.5 % after en rises (row wake) | 32.7 us | at most 600 us, goal 100 us | tt, 27 C |
| the same | 39.9 to 52.6 us | recorded | tt, ss and ff at -40 and 125 C |
| vref under 10 mV after en falls (row sleep) | 0.108 us | at most 20 us | tt, 27 C |

The rows at tt come from run `ci-d9714c1`, all six leaves extracted. The figure at ff, 125 C comes
from run `powerdown-6c1c5ae` (0.281 uA at tt there, core extracted), and the wake-up at every
corner from run `wake-aa42d6d` (`make wake-corners`). The supply current is the mean of the last five
clock periods of a 60.5 us run, 46.5 to 56.5 us after en falls. About 0.23 uA of it at tt is the
clock's charge into the logic's clock tree and flip-flops, and the rest is the clamp's bias gate
(27 pF) and the buffer's tail filter still discharging. At ff, 125 C the clamp takes 0.69 uA, the
core 0.31 uA and the logic 0.29 uA.

## Results

Every row of the whole circuit runs with all six analog leaves extracted from their layout
(capacitance only) and the logic as the kit cells that the stock OpenROAD flow routed (see The
logic's flow). The sign-off's table still calls these figures "met on the schematic", because the
routed logic runs from its netlist; its note names that one cell. Figures at all three corners are
the worst of tt, ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 125 C, res and cap low). All
figures below come from run `ci-d9714c1`, except the last column, which gives the worst figure of
the crossing run `crossings-fcb82f8` (every leaf on its schematic, seven corners, before the
power-down and the four new layouts) where that run has the row.

| Row | Figure | Limit | Result (extracted) | Where (worst) | Worst crossing (schematic) |
|---|---|---|---|---|---|
| spread_code7 | spread of VREF at code 7 (sigma/mean) | at most 0.5 % | 0.181 % (3-sigma 0.54 %) | tt, 20 seeds | |
| spread_code0 | spread of VREF at code 0 (sigma/mean) | at most 0.5 % | 0.212 % (3-sigma 0.64 %) | tt, 20 seeds | |
| spread_stretch | spread at code 7, stretch | at most 0.25 % | 0.181 % | tt, 20 seeds | |
| drift_code7 | box-method drift, code 7, -40 to 125 C | at most 80 ppm/C | 24.8 ppm/C | ss (23.0 at tt) | |
| psrr_100hz | PSRR at 100 Hz, worse held phase | at least 45 dB | 62.9 dB | ff | 59.9 dB (sf, 1.98 V, -40 C) |
| psrr_1mhz | PSRR at 1 MHz, worse held phase | at least 20 dB | 33.2 dB | ff | 30.1 dB (ss, passives low, 1.62 V, -40 C) |
| ripple | chopping ripple at VREF, peak to peak | at most 1 mV | 0.174 mV | ff, seed 7 (0.070 at tt, 0.067 at ss) | |
| startup | VREF within 0.5 % after a 10 us ramp | at most 600 us | 67.9 us | ss, 125 C (61.7 at tt) | 57.5 us (mixed corners) |
| startup_slow | VREF within 0.5 % after a 1 ms ramp | at most 600 us | 21.6 us | ss | |
| chop_mean | running mean against held-phase mean | at most 1 mV | 0.256 mV | tt | |
| supply_current | supply current, chopper running | at most 120 uA | 82.0 uA | tt | |
| taps_typical | tap error, every code | at most 1 % | 0.208 % | tt, code 0 | 0.233 % |
| taps_corners | tap error, every code | at most 2 % | 0.220 % | ff, code 0 | 0.465 % (sf, 1.62 V, 125 C) |
| pm_clamp | phase margin, core loop | at least 45 deg | 93.1 deg | ff | 92.8 deg (ff, passives high) |
| pm_gain | phase margin, gain stage | at least 45 deg | 69.9 deg | ff | 69.8 deg (ff, 1.62 V, 125 C) |
| pm_buffer | phase margin, buffer with 2 pF | at least 45 deg | 75.5 deg | ff | 74.7 deg (ss, passives low, 125 C) |
| code_step | settling of a code step to 0.1 %, stretch | at most 2 us | 1.76 us | tt | |
| logic_bench | failed checks of the logic bench | 0 | 0 | Icarus | |
| logic_reset | outputs unknown after reset | 0 | 0 | Icarus | |
| duty_mean | running against held mean at 30 and 70 % duty (project row) | at most 1 mV | 0.174 mV | tt, 30 %, seed 3 | |
| duty_offset_present | sigma of the held-phase split in the duty runs (project row) | at least 5 mV | 30.9 mV | tt, seeds 1 to 3 | |
| psrr_100hz_low_supply | PSRR at 100 Hz at 1.62 V, both temperature ends (project row) | at least 45 dB | 61.3 dB | ss, 125 C | 59.9 dB (sf, -40 C, 1.98 V) |
| power_down_current | supply current with en low, clk running (project row) | at most 1 uA | 0.288 uA | tt, 27 C (1.61 uA at ff, 125 C, run `powerdown-6c1c5ae`) | |
| wake | VREF within 0.5 % after en rises (project row) | at most 600 us | 32.7 us | tt, 27 C (39.9 to 52.6 us at every corner, run `wake-aa42d6d`) | |
| sleep | vref under 10 mV after en falls (project row) | at most 20 us | 0.108 us | tt, 27 C | |
| model_agreement | largest model error of VREF at code 7, -40 to 125 C | at most 3 mV | 0.129 mV | tt | |
| flow_setup | worst setup slack of the routed logic, 5 % derate | at least 0 | 996.15 ns | slow corner | |
| flow_hold | worst hold slack of the routed logic, 5 % derate | at least 0 | 0.215 ns | fast corner | |
| flow_route | violations left by the router | 0 | 0 | | |

The spread is drawn on the extracted leaves, whose units each draw their own mismatch, so the
seeds are not the schematic's, and every new device moved the draws of the blocks after it. With
the core alone drawn, a split of the 20 operating points by stage put 1.57 mV of the 1.92 mV
sigma at VREF in the core, 0.72 mV in the buffer, 0.32 mV in the gain stage and 0.19 mV in the
ladder's taps (runs `spread-f0a2b8a`). The buffer's NMOS load, shortened to L 0.8 for the pair's
headroom at fs, ran in deep weak inversion with more gm than the pair, so its mismatch reached
the input 1.45 times over. With the load at L 2, W 500, the pair at L 3.5, W 700 and the PMOS
units at L 4, the buffer's share fell to 0.41 mV and the spread at code 7 to 0.236 % (run
`ci-b4c29f1`). With all six leaves drawn it reads 0.181 %. A sigma from 20 samples has a
standard error of about 16 %, and the fall was not traced further. The buffer's unity-gain
frequency halved with the larger pair and Miller capacitor, which slowed the code step from 1.39
to 1.57 us at tt, and the extracted leaves take it to 1.76 us.

Every block's headroom is held on the schematic, because signoff renumbers a drawn leaf's devices
(an open item). In run `ci-d9714c1`, `signoff run signoff/oshtap_skew.toml` (SIGNOFF PASS) ran
tb at tt, ss, ff, sf and fs at both supply and temperature ends and codes 0 and 7. Every device
that must stay saturated keeps at least 107.6 mV, the least being at fs, 125 C, 1.98 V, code 0.

The drawn leaves' own configuration (run `ci-d9714c1`, `signoff run signoff/oshtap_core.toml`):
DRC clean in the kit's KLayout deck and in Magic's full rules for all six cells, LVS matched, one
row on each cell alone met at tt, ss and ff on the extracted cells, and the layout fault caught
by LVS (SIGNOFF PASS). The areas are 113,460 um2 for the core, 31,984 for the clamp, 25,424 for
the filter, 19,182 for the gain stage, 19,102 for the ladder and 28,856 for the buffer.

Every run that these documents name is listed, with what was run, in the document Runs.

## What the sign-off costs

Run `ci-d9714c1`, the first with all six analog leaves drawn and extracted, took 21.7 minutes
(1301 s) from clone to verdict on 8 cores with nothing else running, within the 30 minutes that
CI may take. The whole circuit's rows took 17.0 minutes (1019 s) with ten jobs, against 11.0
minutes in run `ci-b4c29f1`. The extraction costs the most: one ripple sample at tt took 43.5
CPU-seconds against 28.2, and one start-up run at tt, -40 C 152.6 against 109.2 (runs
`price-d9714c1`, both commits started together). Magic extracts one device a finger, so the
buffer simulates 235 instances against the schematic's 30, the clamp 186 against 79 and the gain
stage 70 against 16. That misses the cost that the duty and code-step work left, and the item is
open (signoff/pending). The figures below are from before the four new layouts.

Run `ci-b4c29f1` took 14.8 minutes (885 s) from clone to verdict on 8 cores with nothing else
running, against 50.8 minutes in run `ci-485a9a6`, and gave every figure of run `ci-2a9f56a`
to six digits. The whole circuit's rows took 11.0 minutes (657 s) with ten jobs on the eight
cores, and its planted faults 1.6 minutes. Its runs, each on one thread while ten shared the
machine, took 97 minutes in all (wall time of each run, from its files): ripple 37 (60 runs,
longest 0.9 minutes), startup 17 (6, longest 5.3), duty 8 (6), startslow 7 (3), chopmean 6
(1), mc 5 (20), codestep 2 (1) and the other 64 runs 15. On 2 cores the whole sign-off would
take about 60 minutes, within the 120 minutes of a CI run.

Each long bench was priced from one run (two of ripple, duty and mc) of the deck of commit 611c984
and of today's deck, started together on this machine so that both saw the same load (runs
`price-f0a2b8a`). The figures are CPU seconds of a run, and the totals multiply them by the runs
of one sign-off:

| Bench | Runs | Deck of 611c984 | Today's deck | Total then | Total now |
|---|---|---|---|---|---|
| ripple | 60 | 60 us, 500 kHz, 20 ns steps: 116 s | 31 us, 250 kHz, 100 ns steps: 77 s | 116 min | 77 min |
| startup | 6 | 160 us, 100 ns steps, reltol 1e-4: 399 s | 160 us, 100 ns steps: 197 s | 40 min | 20 min |
| startslow | 3 | 1.16 ms, 100 ns steps, reltol 1e-4: 482 s | 1.16 ms, 1 us steps: 221 s | 24 min | 11 min |
| chopmean | 1 | 400 us, reltol 1e-4: 778 s | 400 us: 493 s | 13 min | 8 min |
| duty | 6 | 100 us, 20 ns steps: 162 s | 80 us, 100 ns steps: 137 s | 16 min | 14 min |
| supply | 1 | 40 us, 20 ns steps, reltol 1e-4: 169 s | 40 us, 100 ns steps: 86 s | 3 min | 1 min |
| codestep | 1 | | 117 us, 50 ns steps: 191 s | | 3 min |
| mc | 20 | 21 s | 30 s | 7 min | 10 min |
| psrr | 9 | 65 s | 80 s | 10 min | 12 min |
| taps | 24 | 17 s | 23 s | 7 min | 9 min |
| signoff/oshtap_skew.toml | 32 | | tb and headroom: 10.5 s | | 6 min (now tb alone, 40 runs) |
| in all | | | | 235 min | 171 min |

The whole circuit's runs cost 73 % of what they cost at commit 611c984, against the 60 % that
was planned, and the item stays open. The clocked transients got cheaper once the benches drove
clk with edges of 0.2 ns: with the 2 ns edges of before, the kit's flip-flops miscounted at
ngspice's default tolerance, so every clocked deck had run at reltol 1e-4, and now all of them
run at the default. The ripple runs are a third cheaper and the start-up runs half. Every DC and
AC run, though, takes 20 to 45 % longer than at commit 611c984, because the logic grew from 444
to 660 transistors and the buffer gained its tail filter and longer devices, and the start-up needs steps of 100 ns
to keep its quick start's count (design failures, section Duty-free chopping and the fast code
step).

## Crossings

Beyond the three sign-off corners, the whole circuit was run once at every process corner (tt, ss,
ff and the skewed sf and fs) and at two mixed corners, ss with the resistors and MIM low and ff
with them high, each at 1.62 and 1.98 V and at -40 and 125 C (run `crossings-fcb82f8`, `make
crossings` on commit fcb82f8, on the schematic). The table gives the worst figure
over both supplies and both temperatures at each corner, with both codes 0 and 7 for the
headroom. The full tables of the run, with the place of each worst figure, are in the documents
under Crossings.

| Figure | tt | ss | ff | sf | fs | ss, passives low | ff, passives high |
|---|---|---|---|---|---|---|---|
| PSRR 100 Hz (dB, least) | 61.50 | 60.02 | 63.13 | 59.91 | 62.09 | 61.20 | 61.81 |
| PSRR 1 MHz (dB, least) | 36.15 | 38.19 | 33.10 | 31.12 | 36.34 | 30.12 | 41.11 |
| pm_clamp (deg, least) | 93.06 | 93.10 | 93.02 | 93.24 | 92.89 | 93.32 | 92.83 |
| pm_gain (deg, least) | 79.37 | 87.44 | 69.76 | 82.75 | 75.53 | 73.60 | 84.12 |
| pm_buffer (deg, least) | 77.40 | 79.57 | 75.18 | 77.58 | 77.16 | 74.74 | 79.94 |
| tap error (%, most) | 0.233 | 0.187 | 0.256 | 0.465 | 0.101 | 0.158 | 0.304 |
| headroom (mV, least) | 126.4 | 114.4 | 127.2 | 112.0 | 107.6 | 104.4 | 118.4 |
| vbg (V, least) | 0.9977 | 0.9983 | 0.9972 | 0.9954 | 0.9986 | 0.9979 | 0.9975 |
| vbg (V, most) | 0.9984 | 0.9987 | 0.9985 | 0.9965 | 0.9994 | 0.9992 | 0.9981 |

The buffer's new pair costs PSRR at 1 MHz, whose
least is now 30.1 dB (ss with the passives low, 1.62 V, -40 C), against the 30 dB that the plan
keeps. Start-up at the two mixed corners, at both temperature ends, takes 34.4 to 57.5 us (limit
600 us). Every device that must stay saturated keeps at least 104 mV, the least being the
clamp's tails at ss with the passives low, 125 C, 1.98 V. At sf vbg sits about 2 mV below its
value at tt, which puts VREF up to 0.47 % low (limit 2 % at the corners); the buffer and gain
stage add less than 0.4 mV of it, and the core's own share was not traced further.

Two project rows keep the crossings that failed before: psrr_100hz_low_supply (1.62 V at both
temperature ends, every corner) in the whole circuit's configuration, and the headroom of every
block at tt, ss, ff, sf and fs in signoff/oshtap_skew.toml. That configuration runs tb at both
supply and temperature ends and codes 0 and 7 on the schematics (tb probes devices by their
schematic names). Before the mends of the design failures (section Skewed process corners) the
buffer's pair kept 55 mV and the clamp's cascode XM8 80 mV at fs, 125 C.

## Schematics

The six analog leaves are xschem schematics in xschem/, drawn with the kit's symbols, and they are
the source: `make netlists` has xschem write build/xschem/NAME.spice from each one, and the
sign-off simulates those netlists. Each sheet reads from left to right in the direction of the
signal, with vdd at the top and vss at the bottom, matched devices side by side, and the reason for
each size written beside the device or its group. Ports and long bias or clock lines are joined by
labels, the rest by wires. The netlister lists devices in the order of the instances in the file,
and a mismatch seed draws in that order, so moving an instance within the file changes what every
later device draws and the recorded mismatch figures no longer apply. Instance names must stay as
they are too, because benches probe devices by name.

The sheets of oshtap_gain, oshtap_buffer, oshtap_filter and oshtap_ladder were written as xschem
text. Those of oshtap_clamp and oshtap_bgr were first placed by a one-off script, with the
coordinates of each group chosen for the sheet, and that script is not kept: the sheets are the
source and are edited as such.

Two habits of xschem matter when a sheet is edited. A wire connects where one of its ends, or a
pin, lies on another wire, so a wire that ends on a rail or on a device's source line shorts to
it, while two wires that only cross stay apart. A label or wire that touches nothing, or two
labels of different names on one net, makes xschem exit with an error, and the netlist step
fails.

![oshtap_bgr schematic](doc/plots/schematics/oshtap_bgr.png)

The pictures in doc/plots/schematics are made by `make schematic-plots`, which runs xschem under a
virtual display (xvfb-run, from the Debian package xvfb) and reduces the result with ImageMagick.
They are committed, so CI needs neither.

## Layout of the core

The six analog leaves are drawn: the bandgap core (oshtap_bgr), the chopped clamp
(oshtap_clamp), the ripple filter (oshtap_filter), the gain stage (oshtap_gain), the ladder
(oshtap_ladder) and the output buffer (oshtap_buffer), each by a Magic Tcl script in layout/ that
places the kit's device generators and draws every wire itself (see Layout of the drawn core in
the documents). `make layout` writes the GDS under build/layout, `make drc` and `make lvs` run the
sign-off's checks on the drawn cells, and `make pex` extracts them. The core's own configuration
(kind analog) checks DRC and LVS and runs one row on each cell alone, extracted (capacitance
only): vbg at the balance point of the core, the clamp's DC gain in each held phase, the filter's
DC drop from vbg to vbgf at 125 C, the gain stage's DC open-loop gain with the ladder as its load,
the ladder's tap ratio at codes 0 and 7, and the buffer's DC open-loop gain with its inputs at
0.40 V. Every row of the whole circuit runs with the six leaves extracted as well.

![Core layout](doc/plots/layout_oshtap_bgr.png)

The core is 410 x 270 um. R, RT and RG share one array of 84 res_high_po units (2.85 x 93 um),
with the units of each string spread evenly along it and two end dummies at each side. The two
drain strings of M2 and M3 are interleaved A B B A in a second array of 22 units beside it. The
mirror devices M2, M3 and M4 are six units each in a three-row common centroid with dummies at
the row ends, and the bias copies are interdigitated. Q1 sits in the centre of a 5 x 5 PNP array
with the eight Q2 units around it and Q3 in the outer ring, the rest being dummies. The ten loop
plates lie over the resistor array with their bottom plates on vdd, which shields ga from the
resistors. The branch from a to Q1 and the branch from b through R to Q2 run on neighbouring
tracks and spines, about 826 and 808 um long.

![Clamp layout](doc/plots/layout_oshtap_clamp.png)

The clamp is 225 x 142 um. The input pair is sixteen two-finger units interdigitated A B B A
with dummies at both ends, and the tails and both cascode pairs are A B B A rows with end dummies.
The load mirror and the folding sources are each a common centroid over two rows. The three
choppers are placed mirror-symmetrically, and in every wiring channel each chopped pair's tracks
are ordered mirror-wise about a supply shield. The non-overlapping clock driver sits in a corner
about 45 um from the pair, and its phase lines rise beside the NMOS choppers, clear of the pair.

![Filter layout](doc/plots/layout_oshtap_filter.png)

The filter is 76.6 x 331.9 um. RX1 to RX4 are one res_xhigh_po array of six 317 um units with an
end dummy at each side, and RQ1 and RQ2 are a res_high_po array beside it. With four units in the
string, vbg and vbgf both leave at the bottom, where one channel joins them to the quick-start
gate and its inverter. The twelve MIM plates stand in two columns of six beside the arrays, not
over them. Their top plates are joined on m4 and their bottom plates form one m3 plane on vss.
XMQ1 and XMQ2 are single-finger units in their own guard rings, so the diffusion on vbgf is what
the schematic gives (0.12 and 0.29 um2), because its junction leakage at 125 C sets the filter's
DC drop. Note that the extraction puts about 0.9 pF of m4 over the plates' m3 on vbgf besides the
20 pF of the plates, as it does for the core's loop plates.

![Gain stage layout](doc/plots/layout_oshtap_gain.png)

The gain stage is 148 x 125 um. Its input pair is twelve two-finger units in a common centroid
over two rows that face one wiring channel, A B B A A B below and B A A B B A above, with a dummy
at each row end. The upper row is shifted by 1 um, so that no stripe of one row meets a stripe of
the other in the channel. The load mirror is interdigitated M3 M4 M4 M3 with end dummies, and M6
faces it across the second channel. MB0 to MB2 share one row as MB2 MB1 MB0 MB1 MB2 between two
dummies. RZ is two 53 um segments of res_high_po in one guard ring. The six Miller plates stand
in two rows, their bottom plates joined into one m3 sheet on out, and their top plates join on
m4 and reach RZ on a bar below the array. The power-down pull-up M7 sits at the end of M6's row
on the same rail, and en reaches its gate on a track of its own.

![Ladder layout](doc/plots/layout_oshtap_ladder.png)

The ladder is 141 x 136 um. Its 24 units and two end dummies stand in one row of res_high_po
units (2.85 x 86 um) in one guard ring, joined head to head on m1, so the nodes lie alternately at
the foot and the head of the row. Each tap switch sits at its own node, those of taps 8, 10, 12
and 14 in a block below the row and those of taps 9, 11, 13 and 15 in a mirror of it above. A tap
reaches its switch on one straight m2 wire, the same for every tap, and every switch is drawn
alike, with its transmission gate next to the row and its two inverters in the rows behind. RF1 to
RF4 are drawn as 20 segments of 85.2 um at 0.35 um in a serpentine beside the row, with CF1 and
CF2 beside them and the step gate and its inverter in the lower block under RF. The 16 extra
resistor heads make RF2 about 0.9 % higher on the extraction than on the schematic. The two
blocks' common tracks join on an m4 riser between the row and RF. The ladder's own bench drives
vr12 at 1.2 V, and vtapf lies within 0.004 % of 8/24 and 15/24 of it at codes 0 and 7.

![Buffer layout](doc/plots/layout_oshtap_buffer.png)

The buffer is 202 x 143 um. Its input pair is fourteen five-finger units over two rows that face
one wiring channel, M1 M2 M1 M2 M1 M2 M1 below and M2 M1 M2 M1 M2 M1 M2 above, with a dummy at each
row end, in a well of its own on tail. With seven units a side the two centroids coincide along the
rows, while M1 has four units in the lower row and M2 four in the upper. The NMOS loads M3 and M4
are ten five-finger units in the same pattern below the pair. In both places the upper row is
shifted by a quarter of the finger pitch, so that no stripe or gate riser of one row meets one of
the other in the channel. The tail sources, the output sources and the bias diode share the top row
as M7 M5 M7 M5 M7 M11 M7 M5 M7 M5 M7 between two dummies, and M6 is five eleven-finger units in the
bottom row beside M9, M10, M12 and M14. RB1 and RB2 are one array of sixteen 53.25 um strips of
res_high_po beside the loads, and CB1, CB2 and C2 stand next to it on one bottom-plate sheet on
vdd. The three Miller plates form a column at the right with R1 below them. Note that the pair's
well puts about 0.8 pF from tail to the substrate, which the schematic does not have.

## Model

model/oshtap.va is a Verilog-A model of the whole IP, compiled with OpenVAF and loaded into ngspice
as an OSDI device with the chip's ports (vdd vss code0 code1 code2 clk rst_n vref). It follows the
signal chain one relation a block:

| Block | Relation in the model |
|---|---|
| core | vbg = vbg_X + tc1 dT + tc2 dT^2 + supply (vdd - supply_fit) in each held phase X (A or B) |
| filter | vbgf = vbg - filter_drop - filter_leak exp((T - 398.15 K) / 13 K), the junction leakage at vbgf |
| gain stage | vr12 = (gain + gain_tc1 dT) (vbgf + gain_offset(T)), with the ladder's feedback tap inside gain |
| ladder | vtap = tap_ratioK x vr12 for code K |
| buffer | VREF = vtap + buffer_offset(T) + buffer_offset_input (vtap - 0.75 V), behind buffer_rout |
| supply | idd(T) + idd_supply (vdd - supply_fit) from vdd to vss |

Here dT is the temperature less temperature_fit, and every offset(T) is a quadratic in dT. OpenVAF
has no event functions, so the model is static in clk. A clk held low gives phase A and a clk held
high gives phase B, and a running clock is modelled by setting chopper_running = 1 on the
instance, which gives the mean of the two phases. rst_n is a port only, since the quick start does
not change VREF at DC. Every parameter is an instance parameter.

The parameters come from block runs at the corner, made by `python3 -m oshtap.model`, the
sign-off's model bench (benches/model_*.sp). The core and clamp run with their filter in each held
phase at the corner's supply and at the far end of the supply range (1.62 V at tt), from -40 to
125 C. The gain stage runs with the ladder wired as its feedback in the deck itself, fed at 1.00
and 0.98 V, and the buffer at unity gain is fed at 0.75 and 0.40 V and loaded with 5 uA for its
output resistance. Both amplifiers take their bias from a core in the same deck. The ladder runs
with a 1.2 V source at its top and its taps chosen by the decoder for every code. Every operating
point passes the same guard as the chip's DC benches. The bench then compiles the model, runs it
and the whole chip (spice/oshtap.spice, core extracted) at code 7 over the same temperatures in
both held phases, and prints the largest difference of the held-phase mean of VREF as
vref_error_mv, beside every fitted parameter. Its run at tt takes about a minute of CPU.

At tt the model agrees with the transistors within 0.129 mV (run `ci-d9714c1`, limit 3 mV;
0.123 mV in run `model-tt-5a76940`, whose fitted parameters the table below gives). Most of that is the quadratic's residue on the core's curvature (0.165 mV at vbg).

![Model against transistors](doc/plots/model_tt.png)

| Parameter at tt | Value | Parameter at tt | Value |
|---|---|---|---|
| vbg_a, vbg_b | 1.001514 V | gain | 1.199664 |
| vbg_a_tc1 | 17.90 uV/K | gain_tc1 | -2.77e-7 /K |
| vbg_a_tc2 | -0.5421 uV/K^2 | gain_offset | 0.278 mV |
| vbg_a_supply | 0.433 mV/V | gain_offset_tc1 | 1.21 uV/K |
| filter_drop | 0.79 uV | buffer_offset | -0.003 mV |
| filter_leak | 19.6 uV | buffer_offset_tc1 | -1.47 uV/K |
| tap_ratio0 | 0.3333338 | buffer_offset_input | -0.318 mV/V |
| tap_ratio7 | 0.6250001 | buffer_rout | 73.5 ohm |
| idd | 81.56 uA | idd_tc1 | 0.213 uA/K |
| idd_supply | 2.31 uA/V | temperature_fit, supply_fit | 300.15 K, 1.8 V |

Phase B's parameters equal phase A's at tt, which has no mismatch. The bench prints the rest
(second-order terms and the other tap ratios).

The model's planted fault takes the gain stage's inverting input from the selected tap (vtapf)
instead of the feedback tap (fb) in spice/oshtap.spice. The block runs wire that loop themselves
and don't see it, while the whole chip puts VREF near vbg, so model_agreement reads 250.2 mV
(run `fault-model-5a76940`).

## The logic's flow

The logic (oshtap_ctrl) goes through the stock OpenROAD flow scripts for sky130hd, unchanged, by

    bash flow/run.sh build/flow

which `make netlists` runs as well. The script calls the flow's own Makefile with flow/config.mk
and keeps every result in the folder it is given, starting afresh each time. The flow's synthesis
reads the SystemVerilog with the slang frontend that this Yosys has built in (the flow's variable
SYNTH_HDL_FRONTEND = slang). Placement, the clock tree and the router run on two threads with a
fixed router seed, and two runs gave the same routed netlist. The block is 60 x 60 um. Its ports
meet the analog blocks beside it rather than pads, so the flow leaves them unbuffered, its
clock tree is built of clkbuf_2, and ABC maps it for area, because every transistor of the logic
is simulated in the whole chip's clocked transients (see the design failures, section Logic flow).
ABC sizes its gates for 5 fF, and it chose nor3_1 for the tap decoder, whose three series
p-devices miss the slew limit into the 20 fF of a port at the slow corner, so the resizer doubled
each of them. nor3_1 is therefore kept out of the flow, and the decoder is built of nor2_1. The
quick-start counter stops through its carry-in rather than through an enable on each flip-flop,
which would add a multiplexer to every bit. clk drives the gate that makes chop as well as the
flip-flops, and the clock tree gives that gate a branch of its own.

The flow repairs and times two corners of the kit's Liberty: slow (ss, -40 C, 1.60 V, the
project's ss corner) and fast (ff, -40 C, 1.95 V, the fastest library the kit has), with a hold
margin of 0.2 ns and a derate of 0.95 on early and 1.05 on late delays. Once the flow has
finished, OpenSTA reads the final database with the flow's extracted parasitics and prints the
worst setup and hold slack over both corners. The violations are counted in the detailed router's
report, and the count must agree with the router's own last count in its log. A missing report or
an unparsed line stops the script with an error.

| Figure | Result | Where |
|---|---|---|
| setup slack | 996.15 ns | at the slow corner (code_seen[1] to the output step in run `flowbench-6c169ea`, before en) |
| hold slack | 0.215 ns | at the fast corner (sync[0] to sync[1] in run `flowbench-6c169ea`) |
| violations left by the router | 0 | |
| cells | 71 | 13 flip-flops, 49 gates (5 of them half adders), 7 clock buffers, 1 hold buffer and 1 tie cell |
| time | 92 s | the flow on 2 threads |

These figures come from the flow bench of run `ci-d9714c1`, with en in the logic, and the cells
from the routed netlist that its benches simulate. Before en the flow gave 70 cells with 660
transistors and 996.38 ns and 0.216 ns of slack (run `flowbench-6c169ea`).

The constraints follow the port table:

| Port | Constraint | Reason |
|---|---|---|
| clk | 2000 ns period, 1 ns of setup uncertainty | 500 kHz. Jitter does not move a hold check, which compares one edge with itself. |
| hold | false path | A static test input, tied low in use. It clears the divider at once and only steers chop. |
| rst_n, core_ok, en | false path | All are asynchronous. They clear the synchroniser at once, and its two flip-flops retime the release. en, a static input, also clears the divider. |
| code[2:0] | false path | Asynchronous to clk and seldom changed. Its paths to sel and step are combinational, and the step window's flip-flops take it at any point of the period. |
| chop, fast, step | output delay of half a period | Each drives a switch, not a flip-flop, but stays tied to the clk edge that made it. For chop it bounds how far each chopper phase lags its clk edge. |
| chop, from the falling edge of clk | false path | With hold high chop is clk itself, for the benches that hold clk static. Nothing launches on that edge in use. |
| sel[7:0] | none | It follows code alone. |
| every output | 20 fF load | Switch gates, local inverters and their wires. |
| every input | driven by an inv_2 | |

The analog benches simulate what was routed. The flow writes its final netlist without taps and
fill, Yosys reads it, and scripts/ctrl_netlist.py writes build/ctrl/oshtap_ctrl.spice with each
kit cell connected by pin name, so the benches see the flow's clock tree, hold buffer and tie
cell. The flow bench runs the flow again in its own folder and fails where its
routed netlist differs from build/ctrl/oshtap_ctrl.spice in any cell or connection.

## Layout of the project

| Folder | Content |
|---|---|
| layout/ | the Magic Tcl scripts of the six drawn leaves |
| xschem/ | the six leaf schematics, the source of every leaf netlist, which xschem writes in the build |
| spice/oshtap.spice | the level above the leaves, with each loop's two ends as ports of oshtap_open |
| rtl/ | the logic in SystemVerilog and its testbench |
| flow/ | the logic's configuration, constraints and script for the stock OpenROAD flow; scripts/ctrl_netlist.py writes the routed netlist as kit cells |
| benches/ | one ngspice deck for each figure of the limits file, plus tb, headroom, duty and the four drawn cells' own benches; the model bench's block decks are model_*.sp |
| oshtap/ | the measurements (Python, numpy and scipy) that turn each deck's raw files into figures |
| tests/ | pytest cases of the measurements and generators, and the planted faults |
| signoff/ | the sign-off configurations (the whole circuit, the drawn leaves of kind analog, and every block's headroom on the schematic at five process corners), the locked limits and the open items |
| crossings/ | the extra corners that `make crossings` runs |
| model/ | the Verilog-A model of the whole IP (see Model) |
| doc/ | design review, design failures, layout conventions, the list of runs, the crossing tables and plots |

## Use

The tools come with the machine: ngspice, xschem, Yosys, OpenROAD, Icarus Verilog, Magic, Netgen,
KLayout, the sky130A kit under $PDK_ROOT and the OpenROAD flow scripts under $FLOW_HOME. Only
`make schematic-plots` needs xvfb-run and ImageMagick besides.
`signoff` is the project's sign-off tool and is needed too. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. OPEN means that what failed is on the list of open items
(signoff/pending). Python packages:

    python3 -m pip install -r requirements.txt

The main job runs the operating point at one point, in both held phases, and prints a short table
of VBG, VREF, the supply current and the least headroom (vds - vdsat) with its device, then the
headroom of every device that must stay saturated, least first:

    make tb CORNER=ss VDD=1.62 TEMP=-40 CODE=7

tb probes devices by their schematic names, which the extracted leaves do not keep, so it always
runs on the schematic. The other benches run with the drawn leaves extracted, which are held by
their function (the blocks' own gains, PSRR, the loop margins), and their devices' headroom by tb
on the schematic in signoff/oshtap_skew.toml.

The tests build the netlists, run pytest, run the whole sign-off and print the open items:

    make test

Other targets:

| Target | What it does |
|---|---|
| `make mc SEEDS=20` | untrimmed spread at codes 7 and 0, with vbg and the held-phase split of each seed |
| `make psrr CODE=7` | PSRR from 10 Hz to 10 MHz in both held phases, with a plot in doc/plots |
| `make ripple SEEDS=20` | ripple and held-phase split of each seed |
| `make noise` | output noise in both held phases, an estimate (see the datasheet) |
| `make layout drc lvs pex` | the drawn leaves (see Layout of the core) |
| `make model CORNER=tt` | the model's fit and its comparison with the transistors (see Model) |
| `make sweep` | every code over temperature and supply through the model of `make model`, recorded in doc/records |
| `make record-mc SEEDS=100` | a mismatch run too long for CI, recorded in doc/records |
| `make datasheet RUN=NAME` | doc/datasheet.md from the last sign-off in build/signoff (running it first where there is none), the noise run and the records |
| `make schematic-plots` | the pictures of the leaf schematics (see Schematics) |
| `make crossings` | the crossing runs (see Crossings) |
| `make codestep-corners` | the code step at ss and ff, recorded in doc/records (CI runs it at tt) |
| `make wake-corners` | the wake-up from en at tt, ss and ff, each at -40 and 125 C, recorded in doc/records (CI runs it at tt, 27 C) |

## How the benches hold the circuit

Every bench instantiates the whole chip, with vdd through 1 ohm, clk through 50 ohm with 2 ns
edges, code, hold and rst_n through 1 kohm, en through 1 kohm (tied to vdd outside the power-down
benches) and 2 pF at vref. DC and AC benches hold hold high and
clk low (phase A) or high (phase B), hold rst_n low so that the flip-flops are in reset, and print
the mean of the two phases where the figure is a level. Each of their operating points first
passes a guard that stops the bench if a node lies outside -0.3 V to vdd + 0.3 V, if vbgf and vbg
differ by more than 0.2 mV, if the core's emitter nodes lie outside 0.40 to 0.95 V, or if the
supply current lies outside 20 to 250 uA. ngspice otherwise keeps a transient operating point, or
a false state of the xhigh resistor, without an error. Where gmin stepping lands on such a false
point (vbg more than 0.4 V from 1 V, or vbgf more than 1 mV from vbg), a bench solves that point
once more by source stepping and says so in its log, and the guard judges what comes out. The
loop bench breaks each of the three loops between two leaves with a series voltage probe and a
shunt current probe and combines the two (general feedback theorem).

The chopped benches (ripple, duty and chop-mean) solve both held phases with hold high, then start
their transient with vbgf at the mean of the two and vbg at phase A's point by initial
conditions, release hold at 0.5 us and start clk at 1 us. They stop where vbgf or vbg does not
start where its initial condition sets it, since ngspice's transient operating point can leave
it without an error. A start at the mean of vbg and ga as well, which would put the core on its
running mean at once, failed its transient operating point on one duty sample in three, so the
core's settling (about 9 us) is measured out instead. The ripple bench runs 31 us and takes the
peak to peak of the last five chopper periods (11 to 31 us), less a quadratic and the best-fitting
settling exponential. Five periods gave the figure of ten within 1 % on the two samples tried
(runs `price-20a1752`), each corner was checked once against an 81 us run with the window at 21
to 41 us (runs `ripplecheck-3018403`), and the window at 11 to 31 us read within 1 % of that at
ff and within 2.2 % at ss on seeds 1 to 6 (runs `price-f0a2b8a`). The duty bench runs 80 us and takes the mean of vbg over the last five
chopper periods. The chop-mean bench holds rst_n low, so that the quick start stays off, and takes
the mean of VREF over 300 to 400 us. The start-up benches run to 160 us after the start of the 10
us ramp and to 160 us after the end of the 1 ms ramp, and take the final value as the mean of the
last five chopper periods. The code-step bench releases rst_n, steps code from 0 to 7 at 80.8 us
and back at 98.8 us, each 0.2 us before a rising clock edge, which gives the shortest step window
(2.2 us), and prints the worse direction.

Every transient whose logic is clocked drives clk with edges of 0.2 ns, counts the chopper's
phase changes and fails where they are not one per clock period. With edges of 2 ns the kit's
flip-flops miscounted at ngspice's default tolerance, and the quick start's counter even at
reltol 1e-4 (see the design failures). The start-up bench also fails a run whose quick start is
not 32 clock periods long, and steps at most 100 ns for that reason; the slow-ramp bench prints
the length and fails only a quick start that never ends (an open item).
