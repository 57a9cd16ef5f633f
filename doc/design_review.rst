Design review
=============

The plan of Oshtap was reviewed against its specification before any circuit was drawn, and a
second review of the plan added findings 10 and 11. Each finding below names the case that fails,
what the design does about it, and the run that shows the fix. Runs are named as in the table of
runs under Results in the Oshtap README; they were made on the schematic netlists. Where no run
covers a finding yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ss, 1.62 V, -40 C a pfet_01v8_lvt input pair of the clamp leaves its tail 0.1 to 0.17 V.
     - high
     - nfet_01v8_lvt pair folded into PMOS sources.
     - The tb bench prints the clamp's headroom at any corner. Run ``tb-ss-5afc72f`` (ss,
       1.62 V, -40 C, code 7): 276 mV on the tail and 1012 mV on the pair. The other corners
       and temperatures are not yet run on the whole circuit.
   * - 2
     - The buffer's lvt pair drops into triode at code 0 at ff, 125 C with an ordinary NMOS load.
     - medium
     - nfet_01v8_lvt first-stage load.
     - Run ``tb-ff-5afc72f`` (ff, 1.98 V, 125 C, code 0): the pair keeps 164 mV and the load
       255 mV. Run ``tb-ss-5afc72f``: the buffer's tail keeps 175 mV. The other corners and
       temperatures are not yet run on the whole circuit.
   * - 3
     - With the load mirror outside the choppers its offset survives both phases and gives about
       0.4 % sigma at VREF.
     - high
     - A third chopper swaps the load mirror's diode and output sides, and 120 kohm under each
       mirror device refers its offset to the input 3.2 times smaller. Without the resistors the
       offset cancelled only to first order: the clamp's bias follows the core current, which
       moved by 7 % between the phases, and 2 mV moved the mean by 0.86 mV.
     - Run ``review-5afc72f``: 2 mV in series with one load-mirror gate moves the held-phase mean
       of VREF by -0.020 mV (under 0.2 mV asked) and splits the held phases by 12.7 mV. Run
       ``mc-tt-20``: sigma/mean 0.180 % at code 7.
   * - 4
     - A ga capacitance returned to ground leaves VREF only 35 dB below vdd at 100 Hz.
     - medium
     - The ten MIM plates at ga return to vdd.
     - Runs ``psrr-tt``, ``psrr-ss``, ``psrr-ff``: ga follows vdd to within -57 dB at 100 Hz, and
       PSRR at 100 Hz is 57 to 60 dB.
   * - 5
     - One resistor unit for R and 100 um2 mirror devices give about 1.6 % 3-sigma at code 7.
     - high
     - R of 16 units, mirror devices of 1000 um2, ladder unit 2.85 um wide, buffer pair of
       800 um2 a side.
     - Run ``mc-tt-20``: 0.54 % 3-sigma at code 7 and 0.80 % at code 0, with vbg printed beside
       VREF. Run ``review-5afc72f``: 1 mV in series with M4's gate moves vbg by -3.0 mV. The plan
       expected about 4.5 mV at a gm/Id of 10; M4 runs at a gm/Id of about 6.8, which scales the
       expectation to 3.1 mV.
   * - 6
     - A 100 us ripple run started from a held phase measures the filter's settling.
     - medium
     - The ripple bench starts vbgf at the mean of the two held phases and takes the last ten
       periods after 50 us less a straight-line fit.
     - pytest ``test_ripple_of_a_triangle_on_a_settling_exponential`` (0.5 mV triangle on a
       2 mV, 80 us exponential). Run ``review-5afc72f``: seed 16, the worst of the 20-seed ripple
       run at tt, gives 0.040 mV over 80 to 100 us and 0.033 mV over 380 to 400 us, 0.007 mV
       apart (within 0.05 mV asked).
   * - 7
     - A failed operating point leaves a transient one with vbgf far from vbg, or a false state
       of the xhigh resistor.
     - high
     - Every DC and AC bench passes its operating points through the guard of ``oshtap.guard``.
     - pytest ``test_guard.py``. Run ``review-5afc72f``: with gmin and source stepping off, the
       guard stopped mismatch samples 1 and 2 (vbgf and vbg 415 mV and 50 mV apart) and neither
       printed a figure. In an earlier mismatch run, sample 6 converged to vbg = 2.93 V and
       vbgf = -2.54 V and the guard stopped the run (see Design failures).
   * - 8
     - The quick-start gate's pfet_01v8 at minimum length is 159 kohm at ss, -40 C with 1.0 V
       across it, so vbgf is still 3.6 mV short after 64 us.
     - medium
     - The gate's PMOS is a pfet_01v8_lvt at its minimum length of 0.35 um (16 kohm).
     - Block run of the filter at ss: 5 uV left after 64 us.
   * - 9
     - A pfet_01v8 core mirror at 1000 um2 and gm/Id of 8 needs 1.37 V of source-gate voltage
       at ss, so ga would sit at 0.26 V where the clamp's output can't reach.
     - high
     - The mirror is pfet_01v8_lvt, which matches worse (10.9 against 5.86 mV um) but still
       leaves the spread inside its budget.
     - Run ``mc-tt-20``.
   * - 10
     - The clk port sets no duty cycle, while the clamp's offset cancels only at 50 %. Seed 16 of
       ``mc-tt-20`` splits its held phases by 47.3 mV at VREF, so a clock divided by three (33 %
       duty) would move its VREF by about 8 mV.
     - high
     - The port table asks for a duty cycle of 49 to 51 %. On an earlier circuit, 45 and 55 %
       were run first and moved a seed with a 42 mV split by 2.3 mV, against the 1 mV allowed
       between the running and the held mean, so the range was narrowed. Shrinking the split
       itself (a larger clamp pair) or an internal divide-by-two would widen it; neither is done
       yet.
     - Project rows duty_mean and duty_offset_present in ``ci-5afc72f``: the duty bench at 49 and
       51 % on seeds 1 to 3, at most 0.372 mV. Run ``duty-tt-16``: seeds 1 to 16, which hold the
       largest split of the 20-seed run, at most 0.709 mV (seed 16, 49 %).
   * - 11
     - chopmean runs without mismatch, so phases A and B agree and a shifted running mean is
       not seen.
     - medium
     - The duty bench runs the chopper with mismatch and compares the running mean with the
       held-phase mean, printing the held-phase split beside it. Its row duty_offset_present
       fails where the samples carry no real offset (sigma of the split under 5 mV). chopmean
       itself stays the specification's nominal check.
     - Row duty_offset_present in ``ci-5afc72f``: sigma of the split 11.6 mV over seeds 1 to 3
       (splits of -5.1, -28.2 and -14.6 mV). Run ``duty-tt-16`` covers seed 16.

Closing the corners
-------------------

A review run of the whole circuit at the crossings of the specification's ranges found findings
12 to 17, each reproduced with ``signoff sim`` on the schematic of commit a07d5ea. Their fixes
changed the core before it was drawn, and the first crossing run of the fixed circuit found
finding 18. Runs ``crossings-0d29f7d`` and ``crossings-d41231c`` are ``make crossings`` on those
commits: tb, psrr, loop and taps at tt, ss, ff and at ss with resistors and MIM low and ff with
them high, each at 1.62 and 1.98 V and at -40 and 125 C, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - PSRR at 100 Hz is 40.4 dB at ff, 1.62 V, 125 C and 44.3 dB at tt, 1.62 V, 125 C. The
       core's output device M4 has 0.625 V across it against a vdsat near 0.38 V, so its gds is
       three times that of M2 and M3.
     - high
     - A string of 6.25 units of R between the drain of each of M2 and M3 and its emitter node
       puts their drains on vbg at 125 C, so the three mirror devices share one gds. vbg stays
       at 1.000 V, and the filter, gain stage and ladder are unchanged. This changes the core's
       topology, and its review is findings 19 to 22.
     - Run ``crossings-d41231c``: PSRR at 100 Hz is 61.1 to 75.3 dB. Project row
       psrr_100hz_low_supply holds it at 1.62 V and both temperature ends at every corner in
       CI.
   * - 13
     - The gain stage's output device XM6 is in triode at ff, 1.62 V, 125 C (-125 mV of
       vds - vdsat), and the gain loop's DC gain falls to 47.8 dB.
     - high
     - XM6 is four units of the load mirror at L 8 and a gm/Id near 10.
     - Run ``crossings-d41231c``: XM6 keeps at least 199 mV. Project row headroom holds every
       gain-stage and buffer device at 100 mV or more at both supply and temperature ends of
       every corner in CI.
   * - 14
     - The clamp's output cascode XM8 keeps 12 mV at ff, 1.98 V, 125 C, and its bias sink XM16
       is in triode at ff, 1.62 V, 125 C.
     - high
     - The PMOS cascodes are pfet_01v8_lvt in weak inversion, biased from an lvt diode sized
       as one finger of the core mirror, so their bias follows ga. The folding sources are
       wider.
     - Run ``crossings-d41231c``: XM8 keeps at least 132 mV and XM16 at least 600 mV.
       Crossings row headroom_every_block (tb on the schematic) holds every device of every
       block at 100 mV, and its least figure is 104 mV.
   * - 15
     - The kit's Magic generators draw res_high_po and res_xhigh_po only at five widths and
       cap_mim_m3_1 only up to 30 x 30 um a plate, so no leaf could be drawn as it was.
     - medium
     - Every resistor is 0.69, 1.41 or 2.85 um wide at its old value, and every plate is at
       most 30 um. The start-up threshold is re-derived (83 to 91 % of the final current) and
       the clamp's gm R stays 2.2.
     - The core's and the clamp's layouts match their schematics (run ``ci-f1dbc3d``, the
       core's own configuration). The remaining leaves are not drawn yet.
   * - 16
     - Without ngspice's model-check bypass the ss operating point stops on a Pclm check of the
       core's XM41 (pfet_01v8, W 0.42, L 20).
     - medium
     - The core's weak pull-ups are six pfet_01v8 units of L 6.5 in series. The clamp's
       cascode bias diode, which had the same fault, is now pfet_01v8_lvt.
     - Run ``modcheck-d41231c``: every MOS instance of the six leaves passes the check at tt,
       ss and ff and at -40, 27 and 125 C, and tb at ss converges with the check on.
   * - 17
     - The logic's synthesis script named the kit's install folder, so the logic did not build
       where PDK_ROOT points elsewhere.
     - low
     - The synthesis script was made Tcl and took the Liberty from PDK_ROOT. The logic is now
       synthesised by the stock OpenROAD flow, whose configuration (flow/config.mk) takes the
       Liberty from PDK_ROOT, and the flow script stops where PDK_ROOT is unset.
     - ``make build/ctrl/oshtap_ctrl.spice`` with PDK_ROOT set to a link to the kit gave the
       same netlist, and without PDK_ROOT it stopped with an error (on the Tcl script, before
       the flow replaced it). The flow script has not been run with PDK_ROOT on a link.
   * - 18
     - At ss with the resistors and MIM low, 125 C, the clamp's NMOS output cascode XM10 keeps
       85 mV at 1.62 V and its tails XM3 and XM4 keep 98 mV. The bias current rises with the low
       resistors while the input common mode is at its lowest.
     - medium
     - The NMOS cascode-bias diode XM19 is 0.55 um wide instead of 0.42 um, which lowers the
       cascode gate, and the tails, their bias diode and the cascode-bias sink are W 40 instead
       of 32 at the same current. The layout follows, and LVS and DRC pass.
     - Run ``crossings-d41231c``: XM10 keeps at least 143 mV and the tails 104 mV there. The
       load mirror, whose margin the lower cascode gate takes, keeps at least 118 mV.

Review of the core's drain resistors
------------------------------------

The change of finding 12 was reviewed against the specification by a reviewer who had no part
in it and got only the specification, the locked limits, the plan of the circuit and a short plan
of the change. The reviewer worked the cases on single-device decks and a stand-in core with an
ideal clamp, and did not simulate the project's circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - With a pfet_01v8 mirror at gm/Id of 8, ga sits at 0.26 V at ss, 1.62 V, -40 C, where
       the clamp's output may not stay saturated. The change does not cause this.
     - medium
     - None needed: the core mirror is pfet_01v8_lvt (finding 9), which puts ga near 0.7 V.
     - Run ``crossings-d41231c``: the clamp's output devices XM8 and XM10 keep at least 132 and
       143 mV over every crossing (see finding 18).
   * - 20
     - The drains of M2 and M3 sit 90 mV above vbg at -40 C, so M2 and M3 have the larger gds
       when cold, and the rejection at vbg falls by about 3 dB there.
     - low
     - None needed. PSRR is run cold as well.
     - Project row psrr_100hz_low_supply runs at -40 C too. Run ``crossings-d41231c``: at least
       61.1 dB at -40 C.
   * - 21
     - vbg rises by 2.3 to 4.9 mV with temperature, which tilts it by about 12 uV/K and raises
       the drift at typical from 22 to 27 ppm/C if the output resistor is not re-centred.
     - low
     - None: the drift stays far inside the specification's 80 ppm/C.
     - Run ``drift-f5c9654``: 23.1, 23.3 and 24.6 ppm/C at tt, ss and ff on the schematic.
   * - 22
     - The pole of the 67 kohm strings with the drain and resistor capacitance is near 20 MHz,
       not 100 MHz as the plan said.
     - low
     - None needed. The clamp loop crosses unity near 16 kHz.
     - Run ``crossings-d41231c``: pm_clamp 92.8 to 93.7 deg.

Review of the modes
-------------------

After the specification was signed off, the plan for duty-free chopping, the fast code step and
power-down was read by a reviewer who had no part in it, against the specification, the plan and
the circuit as built. Findings M2 to M5 concern the first two modes, and finding M1 power-down.
All five are closed here.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - en low pulls ga to vdd and stops the core, so ready falls, M39 holds fade at 0 V and M36
       feeds ibc. The clamp's bias tree then draws 11 to 17 uA against the 1 uA budget.
     - high
     - en low also holds fade at vdd (M42), blocks M19's injection through a NOR of start with
       en's complement (M43, M45), holds the start-up's low node at vss (M44), pulls vref to vss
       (M12 in the buffer) and holds the logic in reset, the divider included; core_ok is taken
       with en in the logic. The gain stage's M7 holds its first stage at vdd, which the review
       had not named (design failures, section Power-down).
     - Row power_down_current at tt, 27 C: 0.281 uA in runs ``powerdown-6c1c5ae`` and
       0.288 uA in ``ci-d9714c1``; 1.61 uA at ff, 125 C, recorded. Rows wake and sleep at tt, the wake-up at
       every corner and both temperature ends in run ``wake-aa42d6d`` (39.9 to 52.6 us), and the
       logic bench's cases with en dropped while running, during the quick start and in a step
       window.
   * - M2
     - The extracted core's running mean lies 0.555 mV from its held-phase mean at 500 kHz and
       50 % duty with no mismatch, against 0.255 mV on the schematic, so a divider alone would
       leave about 0.5 mV at 30 and 70 % duty.
     - medium
     - The cause was found first: the residue is charge moved at each change of phase, and
       halves with the chopping frequency. The clamp's coupling capacitors between its own nets
       carry almost all that extraction adds. The divider chops at 250 kHz.
     - Runs ``residue-611c984``: 0.269 mV at 250 kHz on the circuit as it stood, and the
       net-class split in the design failures. Row chop_mean in runs ``ci-485a9a6`` and ``ci-2a9f56a``
       (0.273 mV).
   * - M3
     - step stays high in every DC and AC bench if the registered copy of code keeps its reset
       value, and PSRR at 1 MHz falls to about 8 dB.
     - high
     - step is gated by the synchronised reset and the copy is cleared by the raw one, so it has
       loaded code before the release. The codestep bench releases rst_n and changes code after
       the quick start.
     - Rows psrr_1mhz at every corner and code_step at tt in runs ``ci-485a9a6`` and ``ci-2a9f56a``; the logic bench checks
       that step stays low in reset and does not pulse at its release.
   * - M4
     - A divider reset by rst_n never chops in the benches that hold rst_n low, so ripple passes on
       clock feedthrough alone and a 30 % duty run reads half the split.
     - high
     - The divider is reset by hold only. The chopped decks solve their operating points with hold
       high and release it before the first clock edge.
     - The posts of ripple, duty, chopmean, supply and both start-ups count the chopper's phase
       changes and fail a run that did not chop (pytest cases of both kinds). Rows ripple,
       duty_mean and chop_mean in runs ``ci-485a9a6`` and ``ci-2a9f56a``.
   * - M5
     - The new rows overrun CI.
     - high
     - Each new row was priced from one run first. One typical run of each mode stays in CI and
       the code step's corner runs are a make target. Simulated time and the time step were cut
       where a figure did not move, and the clocked decks drive clk with 0.2 ns edges at ngspice's
       default tolerance.
     - The README's table of run costs, priced side by side on one machine (runs
       ``price-20a1752`` and ``price-f0a2b8a``), and the CI time of runs ``ci-485a9a6`` (50.8
       minutes) and ``ci-2a9f56a`` (16.6 minutes).
