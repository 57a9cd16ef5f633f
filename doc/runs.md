# Runs

Every run that the README, the datasheet, the design review and the design failures name is
listed here, newest first, with what was run. A run's name ends with the commit it ran on.

| Run | What was run |
|---|---|
| `ci-68e0c2e` | `git clone . /tmp/ci-check && cd /tmp/ci-check && HOME=$(mktemp -d) bash .ci/run` on commit 68e0c2e, with no shared folder beside the clone, so the lock check was not applicable: rc 0 in 1190 s, SIGNOFF PASS on all three configurations, 176 pytest cases; every value of the three configurations equal to run `ci-7864470`'s |
| `ci-7864470` | the same on commit 7864470, after document commits: rc 0 in 1218 s, SIGNOFF PASS on all three configurations, 176 pytest cases; every value of the three configurations equal to run `ci-d9714c1`'s |
| `ci-d9714c1` | `bash .ci/run` in a fresh clone of commit d9714c1 beside a copy of the shared folder, with an empty HOME, on 8 cores with nothing else running: rc 0 in 1301 s, SIGNOFF PASS on all three configurations (27 of 27 rows and 3 of 3 faults in the whole circuit's, 7 of 7 rows and 1 of 1 fault in the drawn leaves'), 176 pytest cases; all six analog leaves extracted; the figures of the README and the datasheet |
| `noise-d9714c1` | `make noise` at tt, code 7, run by `make datasheet RUN=ci-d9714c1` in the clone of run `ci-d9714c1`, which wrote the datasheet and its plots |
| `codestep-d9714c1` | `make codestep-corners` in the clone of run `ci-d9714c1`, after its CI: the codestep bench at ss and ff with all six leaves extracted (record Code step at ss and ff) |
| `merge-d9714c1` | the ripple deck of run `price-d9714c1` (tt, `--samples 0`, all six leaves extracted) run by ngspice as signoff wrote it, and again with each set of identical parallel MOS fingers of the extracted leaves joined into one instance with m and mult set to their count (1055 instances down to 725): ripple 0.00434476 against 0.00434489 mV, vbg's triangle 0.150043 mV in both, 38.3 against 20.7 CPU-seconds |
| `price-d9714c1` | `signoff sim signoff/oshtap.toml ripple --corner tt --samples 0 -j 1` and `startup --corner tt --at temp=-40 -j 1` in the clones of runs `ci-b4c29f1` and `ci-d9714c1`, all four started together on this machine, timed as CPU seconds: ripple 28.2 and 43.5 s, start-up 109.2 and 152.6 s |
| `psrr-d9714c1` | `signoff sim crossings/crossings.toml psrr --corner ss_passives_low --at vdd=1.62 --at temp=-40 --at code=7` on commit d9714c1, all six analog leaves extracted: PSRR at 1 MHz 30.50 dB, PSRR at 100 Hz 70.23 dB, at the point of the least PSRR at 1 MHz of run `crossings-fcb82f8` |
| `bufferdraw-bb6ad96` | on the buffer's drawing branch (commits 41277e2 to bb6ad96, parent 0e53cd7): `signoff run signoff/oshtap_core.toml`; `signoff sim signoff/oshtap_core.toml buffer_alone --corner tt,ss,ff --schematic`; psrr, taps and loop at tt and psrr at ff against a clone of the parent; scratch configurations that split the buffer's extraction by net class (psrr at ff, 1.98 V, 125 C); ripple at tt (`--samples 0`) timed beside the parent's |
| `ladderdraw-e7984f2` | on the ladder's drawing branch (commits 0e7eef4 to e7984f2, parent a4e8e76): `signoff run signoff/oshtap_core.toml -j 2`; tb (schematic), psrr, taps and loop at tt against a clone of the parent; the tap-switch fault run by `signoff run signoff/oshtap.toml --only faults -j 2`, stopped once both tap faults had run; ripple at tt (`--samples 0`) timed twice beside the parent's |
| `gaindraw-822edd5` | on the gain stage's drawing branch (commits b895032 to 822edd5, parent b4c29f1): `signoff run signoff/oshtap_core.toml`; gain_alone at tt, ss and ff on the schematic; psrr, taps, loop and headroom at tt against a clone of the parent; ripple at tt (`--samples 0`) timed three times beside the parent's |
| `filterdraw-ac3a2bf` | on the filter's drawing branch (commits b659179 to ac3a2bf, parent b4c29f1): `signoff run signoff/oshtap_core.toml`; filter_alone at 125 C at tt, ss and ff on the schematic; psrr, taps, loop, start-up and mc (20 seeds) at tt against a clone of the parent; ripple and start-up at tt timed beside the parent's |
| `powerdown-6c1c5ae` | on the power-down branch (commits 31e1a79 to 6c1c5ae, parent b4c29f1): `signoff sim signoff/oshtap.toml pdcurrent` at tt and at ff, 1.98 V, 125 C (with a scratch copy that metered each block), wake at tt, ss, -40 C and ff, 125 C, sleep at tt, `make tb`, psrr and noise at tt against the parent, the flow and logic benches, the model at tt, and `signoff run signoff/oshtap_core.toml` |
| `wake-aa42d6d` | `make wake-corners` on commit aa42d6d: the wake bench at tt, ss and ff, each at -40 and 125 C, drawn leaves extracted but the ladder and buffer (record Wake-up at every corner) |
| `ci-b4c29f1` | `bash .ci/run` in a fresh clone of commit b4c29f1 beside a copy of the shared folder, with an empty HOME, on 8 cores with nothing else running: rc 0 in 885 s, SIGNOFF PASS on all three configurations (25 of 25 rows, 3 of 3 faults), 150 pytest cases; every figure of run `ci-2a9f56a` to six digits; the figures of this page |
| `noise-b4c29f1` | `make noise` at tt, code 7, run by `make datasheet RUN=ci-b4c29f1` in the clone of run `ci-b4c29f1`, which wrote the datasheet and its plots |
| `ci-a379809` | the same on commit a379809, after comment, document and logic-bench commits: rc 0 in 971 s, SIGNOFF PASS on all three configurations (25 of 25 rows, 3 of 3 faults), 150 pytest cases; the worst ripple, startup, startup_slow, chop_mean, duty_mean, spread_code7, code_step and psrr_1mhz equal those of run `ci-2a9f56a` |
| `ci-2a9f56a` | `bash .ci/run` in a fresh clone of commit 2a9f56a beside a copy of the shared folder, with an empty HOME, on 8 cores with nothing else running: rc 0 in 996 s, SIGNOFF PASS on all three configurations (25 of 25 rows, 3 of 3 faults), 150 pytest cases |
| `noise-2a9f56a` | `make noise` at tt, code 7, run by `make datasheet RUN=ci-2a9f56a` in the clone of run `ci-2a9f56a`, which wrote the datasheet and its plots |
| `codestep-2a9f56a` | `make codestep-corners` in the clone of run `ci-2a9f56a`, after its CI: the codestep bench at ss and ff (doc/records/codestep_corners.md) |
| `crossings-fcb82f8` | `make crossings` on commit fcb82f8 (gmin falling by a factor of 3 a step), with five jobs: tb, psrr, loop and taps at seven corners, both supply and temperature ends, and start-up at the two mixed corners, on the schematic; every figure as in run `crossings-2a9f56a`, with the fs tap runs complete (see Crossings) |
| `slowramp-b48412f` | scratch copies of the slow-ramp deck of `signoff sim signoff/oshtap.toml startslow --corner tt` on commit b48412f with the logic's flip-flops saved: plain, damped (xmu 0.4), Gear, 100 ns steps and 25 ns steps across the release, and 20 ns steps from the clock's start with damped and with 100 ns steps; a deck of the logic alone on an ideal supply with a constant supply and after a 1 ms ramp, at 1 us, 100 ns and 10 ns steps, trtol 1 and 3, Gear, tighter abstol, 0.5 ns edges, a later clock, and steps of 10 and 20 ns from the clock's start (a run at 5 ns ended at its 900 s time-out) (design failures, section Duty-free chopping and the fast code step) |
| `opstep-fcb82f8` | the operating-point routine's variants on commits 709f309 and fcb82f8: `signoff sim crossings/crossings.toml taps --corner fs --at vdd=1.98 --at temp=-40 --at code=6 --schematic` with source stepping first, rshunt=1e12, itl1=500, gminfactor=3 and gminfactor=30, and `signoff sim signoff/oshtap.toml mc --corner tt -j 3` (20 samples, core extracted) of the old routine started together with each of source stepping first, rshunt and gminfactor=3 (design failures, section Duty-free chopping and the fast code step) |
| `crossings-2a9f56a` | `make crossings` in the clone of run `ci-2a9f56a`, after its CI: tb, psrr, loop and taps at seven corners, both supply and temperature ends, and start-up at the two mixed corners, on the schematic (see Crossings) |
| `price-f0a2b8a` | `signoff sim` runs, one bench at one corner, on commits ad684e1, f0a2b8a and its successors up to 51e239a, and on commit 611c984, old and new deck started together: the clock's edges and the tolerance (ripple, duty, supply, start-up, slow ramp, code step, chop-mean), the ripple window (11 to 31 against 21 to 41 us, seeds 1 to 6 at ss and ff), the start-up's and slow ramp's steps, and the final pricing against commit 611c984 (see What the sign-off costs); scratch decks of the logic alone and of the whole circuit with the flip-flops' nodes saved (design failures, section Duty-free chopping and the fast code step) |
| `spread-f0a2b8a` | `signoff sim signoff/oshtap.toml mc --corner tt --samples 20` on commit f0a2b8a and on the buffer's variants, with the operating points split by stage; tb and headroom at sf and fs, loop, psrr and taps at tt, ss and ff, and the code step at tt on the chosen buffer (commit c21ef20) |
| `ci-485a9a6` | `bash .ci/run` in a fresh clone of commit 485a9a6 beside a copy of the shared folder, with an empty HOME, on 8 cores with nothing else running: the figures before the buffer's and the benches' changes |
| `codestep-485a9a6` | `make codestep-corners` in the clone of run `ci-485a9a6`, after its CI: the codestep bench at ss (2.09 us) and ff (1.02 us), against the 5 us that the plan allows there (doc/records/codestep_corners.md) |
| `noise-485a9a6` | `make noise` at tt, code 7, run by `make datasheet RUN=ci-485a9a6` in that clone, for the datasheet |
| `crossings-0f87978` | `make crossings` on commit 0f87978: tb, psrr, loop and taps at seven corners (sf and fs added), both supply and temperature ends, and start-up at the two mixed corners, on the schematic (see Crossings) |
| `residue-611c984` | on the circuit of commit 611c984, core extracted, tt, no mismatch: the duty bench at 50 % with the clamp's extracted netlist as it is, without the clock lines' coupling capacitors, without every coupling between two nets, without the capacitance to the rails, and as its schematic, each through a configuration that names the copy as the clamp's netlist; and chopmean with the clock at 250 kHz and 50 % (design failures, section Duty-free chopping and the fast code step) |
| `ripplepath-f0a2b8a` | the ripple deck that `signoff sim signoff/oshtap.toml ripple --corner ff --samples 6` wrote for seed 6 on commit f0a2b8a, copied and run by ngspice with the bias lines and the nodes of the gain stage, ladder and buffer saved: as it was (VREF 0.465 mV), with 10 nF from the buffer's vbp to vdd (0.026 mV), with 10 nF from the gain stage's ib to vss (0.483 mV), with 20 pF more on vtapf (0.060 mV), and with the tail's RC of commit 44cbbcd (0.054 mV) |
| `ripple-44cbbcd` | on commit 44cbbcd: `signoff sim signoff/oshtap.toml ripple --corner ff --samples 20` and `--corner tt,ss --samples 20`, `psrr loop taps --corner tt,ss,ff`, `codestep --corner tt` and `startup --corner ss`: psrr_1mhz 33.7 dB, pm_gain 70.0 deg, pm_buffer 79.0 deg (all at ff), taps 0.192 % (tt, code 0), code_step 1.39 us, start-up 67.1 us (ss, 125 C) |
| `cost-2bc69c0` | `signoff sim` runs on commit 2bc69c0 and on its merge with the logic's final cut (099bcb9), one bench at one corner, old deck against a changed copy run side by side: the time step of ripple, duty, supply, start-up, slow ramp and chop-mean, Gear integration, trtol=1 and reltol 1e-4 in the ripple and duty decks, and a profile of one ripple run's load, operating points and transient |
| `price-20a1752`, `price-3018403` | one run of each long bench (and two of ripple, duty and mc) on commit 611c984 and on commit 20a1752 (ripple on 3018403, whose ripple deck runs 41 us), each pair started together on this machine, timed as CPU seconds (see What the sign-off costs) |
| `ripplecheck-3018403` | the ripple deck of commit 3018403 run to 81 us instead of 41 us, seeds 1 and 2 at tt, ss and ff, against the 41 us runs of `ci-485a9a6` |
| `codestep-b8aad57` | the codestep bench at tt, ss and ff on commit b8aad57, extracted core, and psrr, taps and loop at the three corners on a working tree with the same ladder |
| `skew-b57c447` | tb, psrr and loop at the seven corners of the crossings, both supply and temperature ends, codes 0 and 7, before and after the mends of the buffer and the clamp (commit b57c447), on the schematic, and `signoff run signoff/oshtap_core.toml` after them (SIGNOFF PASS) |
| `ci-86a9439` | `bash .ci/run` in a fresh clone of commit 86a9439 beside a copy of the shared folder, with an empty HOME: rc 1 in 2189 s; one headroom point overflowed and the routed logic made the run too long (design failures, section Logic flow) |
| `ci-835bebf` | the same on commit 835bebf: rc 0 in 1983 s, both configurations SIGNOFF PASS, but over the 30 minutes that CI may take |
| `ci-0abeb84` | the same on commit 0abeb84: rc 1 in 1521 s; one ripple sample started from a false transient operating point (design failures, section The extracted core in the whole circuit) |
| `ripfix-ed652cd` | `signoff sim signoff/oshtap.toml ripple --corner ss --samples 13`, duty at tt, 49 %, seeds 1 and 2, and chopmean at tt (0.555 mV), on commit ed652cd |
| `ci-84a9f7a` | the same on commit 84a9f7a, after the review mends: rc 0 in 1424 s, both configurations SIGNOFF PASS, sign-off table as in `ci-ea177f4` but for the run times; the datasheet's figures, written by `make datasheet RUN=ci-84a9f7a` in its clone |
| `noise-84a9f7a` | `make noise` at tt, code 7, in that clone, for the datasheet |
| `ci-9a21fe0` | the same on commit 9a21fe0, which mends the plot of `make psrr`: rc 0 in 1517 s, both configurations SIGNOFF PASS, sign-off table as in `ci-ea177f4` but for the run times |
| `ci-9e76105` | the same on commit 9e76105: rc 0 in 1904 s, both configurations SIGNOFF PASS |
| `ci-ea177f4` | the same on commit ea177f4, with ten sign-off jobs on the eight cores: rc 0 in 1938 s, both configurations SIGNOFF PASS; the figures of this page |
| `make-ea177f4` | in the clone of run `ci-ea177f4`, after its CI: `make datasheet RUN=ci-ea177f4` (21 s), `make tb CORNER=ss VDD=1.62 TEMP=-40 CODE=7` (6 s), `make mc SEEDS=20` (34 s), `make psrr CODE=7` (its plot failed on the folder's three runs; mended in commit 9a21fe0 and run again, rc 0), `make ripple` (211 s), `make layout drc lvs pex` (22 s, the layout already built) and `make model` (74 s), each rc 0 but the first psrr |
| `noise-ea177f4` | `make noise` at tt, code 7, run by `make datasheet` in that clone |
| `ci-da21e70` | `bash .ci/run` in a fresh clone of commit da21e70 beside a copy of the shared folder, with an empty HOME: rc 0 in 22 minutes on 8 cores, the core's configuration SIGNOFF PASS, the whole circuit SIGNOFF OPEN with only the model's and the flow's rows open |
| `ci-3234365` | the same on commit 3234365, which adds this table and comments: rc 0 in 22 minutes, with the same sign-off table as `ci-da21e70` |
| `ci-10bc710`, `ci-1cd87ec`, `ci-c1e24e0` | the same on commits 10bc710, 1cd87ec and c1e24e0; each failed on one false operating point of the extracted core (see the design failures), and 1cd87ec, on ngspice's own solver, took 31 minutes |
| `cut-1bf97b6` | `signoff sim` runs, one bench at one corner, that compared the shortened transients with the old ones on the schematic of commit 1bf97b6 and timed them on the extracted core, and the operating-point trials on the extracted core (mc at tt, taps at ff) |
| `ci-f1dbc3d` | `bash .ci/run` in a fresh clone of commit f1dbc3d beside a copy of the shared folder, with an empty HOME |
| `ci-a1f19d3` | the same on commit a1f19d3, with both drawn cells extracted in the whole circuit; stopped after the start-up transients had run 24 minutes |
| `crossings-d41231c` | `make crossings` on commit d41231c: tb, psrr, loop and taps at five corners, both supply ends and both temperature ends, and start-up at the two mixed corners, on the schematic (tables in the documents under Crossings) |
| `crossings-0d29f7d` | `make crossings` on commit 0d29f7d, before finding 18 of the design review was fixed; tb, psrr, loop and taps only |
| `drift-f5c9654` | `signoff sim signoff/oshtap.toml drift --corner tt,ss,ff --schematic` on commit f5c9654 |
| `modcheck-d41231c` | every MOS instance of the six leaves in a scratch deck with the kit's model check on, at tt, ss and ff and -40, 27 and 125 C, and the tb deck at ss run by ngspice without signoff's model-check bypass, on the circuit of commit d41231c |
| `model-tt-5a76940` | `make model` on commit 5a76940: `signoff sim signoff/oshtap.toml model --corner tt`, core extracted, and the plot; 59 s of wall time on one core, 58.6 s of CPU |
| `fault-model-5a76940` | the model's planted fault applied to a copy of commit 5a76940, `make netlists`, then the model bench at tt |
| `netgen-e7c26d8` | each leaf netlist that xschem writes from the redrawn schematics of commit e7c26d8 against the one written on commit b4c365f from the schematics typed out of the old device lists, with `netgen -batch lvs "old.spice NAME" "new.spice NAME" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl` (netlists wrapped in .subckt): oshtap_bgr, oshtap_clamp, oshtap_filter, oshtap_gain, oshtap_ladder and oshtap_buffer each "Circuits match uniquely" with no property error; the instance names, parameters, port order and device order are also identical line by line |
| `core-lvs-e7c26d8` | `make layout netlists`, `signoff extract signoff/oshtap_core.toml oshtap_bgr oshtap_clamp` and `signoff run signoff/oshtap_core.toml --only lvs` on commit e7c26d8: lvs passed for both cells |
| `schcheck-e7c26d8` | `signoff sim signoff/oshtap.toml taps --corner tt` and `signoff sim signoff/oshtap.toml headroom --corner tt --at code=7 --at vdd=1.62 --at temp=-40` on commit e7c26d8 (and ed753e6) and on commit c216cf2 (the old schematics): identical figures, tap error at most 0.18246 % (code 0) and headroom at least 245.93 mV (buffer XM5a) |
| `fault-taps-e7c26d8` | the tap-switch fault applied to a copy of commit e7c26d8, `make netlists layout`, then `signoff sim signoff/oshtap.toml taps --corner tt`: code 3 gives 0.60097 V, the VREF of code 4, and taps_typical is missed at 9.27 % |
| `flowbench-a2c2f52` | `signoff sim signoff/oshtap.toml flow --corner tt --out build/flowbench` on commit a2c2f52: the stock OpenROAD flow, its slack at both corners and the comparison of its routed netlist with the one the analog benches simulate, with the flow's own port buffers and clkbuf_8 clock tree |
| `flowcheck-129ca09` | the same on commit 129ca09, with the ports unbuffered, a clock tree of clkbuf_2 and ABC's mapping for area |
| `flowbench-6c169ea` | the same on commit 6c169ea, the logic with the chopper divider and the step window (see The logic's flow) |
| `logiccost-835bebf` | ripple samples at tt timed side by side on copies of commit 835bebf with the routed netlists of the flow's variants and with the synthesised netlist (design failures, section Logic flow) |
| `codestep-1a625f0` | three changes of RF2 and CF2 on copies of the ladder's netlist of commit 1a625f0, each with the codestep bench at tt and psrr at tt, ss and ff with both supply and temperature ends, core extracted (design failures, section Code-step settling) |
| `mc100-87fc11b` | `make record-mc SEEDS=100 JOBS=5` on commit 87fc11b: the mc bench at tt with seeds 1 to 100, core extracted (doc/records/mismatch.md) |
| `model-tt-87fc11b` | `make sweep` on commit 87fc11b: `make model` at tt (vref_error_mv 0.123 mV), then every code over temperature and supply through the fitted model (doc/records/model_sweep.md) |
| `ci-5afc72f` | `bash .ci/run`, commit 5afc72f; its mc rows are also called `mc-tt-20` |
| `duty-tt-16` | `signoff sim signoff/oshtap.toml duty --corner tt --samples 16 --schematic`, commit 5afc72f: at most 0.709 mV (seed 16, 49 %) |
| `review-5afc72f` | `scripts/review_runs.sh` (as committed next) on the circuit of commit 5afc72f: the design review's findings 3, 5, 6 and 7 on test copies |
| `tb-ss-5afc72f` | `make tb CORNER=ss VDD=1.62 TEMP=-40 CODE=7`, commit 5afc72f |
| `tb-ff-5afc72f` | `make tb CORNER=ff VDD=1.98 TEMP=125 CODE=0`, commit 5afc72f: 119.3 uA of supply current, 0.7 uA under the limit that the specification sets at typical |
