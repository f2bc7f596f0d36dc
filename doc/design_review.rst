Design review
=============

The plan of Piesel was reviewed before any circuit was designed, a second review of the plan
added two cases, and a third review followed the first landing (R13 to R25). R26 was found later,
at the fast corner. Each finding below is listed with its failing case, its severity, the fix, and
the test or run that covers it. The results name the run that made them. Every circuit figure
here is from the schematic (transistors, estimated junction areas and wire loads) unless it says
extracted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - R1
     - A buffer first stage with an NMOS mirror rests near 1.45 V and turns the PMOS pass device
       hard on.
     - blocker
     - PMOS-input folded cascode with a cascoded PMOS load, output near vdd − Vsg of the pass
       device, Miller capacitor on that node.
     - load (first-stage output, pass Vsg, vref − vbg at 0 and 2 mA); buffer_loop; buffer_op
       block check.
     - buffer_op at typ (signoff sim, the buffer alone on an ideal 0.6 V core through 100 kOhm): first-stage output 2.62 V at 0 mA and 1.89 V at 2 mA, pass Vsg 0.68 and 1.41 V, vref − vbg +0.9 and −2.4 uV, smallest saturation margin 72 mV. buffer_loop: 59.3°, 65.5° and 51.7° at 0 mA, 102°, 93° and 99° at 2 mA, at typ, slow and fast (sign-off run of 3bdc10b).
   * - R2
     - The rule on pair-alone offsets drops B for VosA = 0.30 mV, VosB = 0.35 mV, Vr = +0.10 mV,
       while the contest drops A.
     - major
     - Each contest is two DC operating points in its own set-up, and the rule is the one that
       the circuit computes.
     - tests/test_selection.py (test_r2_offsets_drop_a, test_r2_currents_drop_a); the die runner
       fails when vg moves more than 2 mV in a contest; choice.
     - tests/test_selection.py passes. No die of the sign-off run of 3bdc10b moved vg by more than 2 mV in a contest (38 dies ran all seven). The three choice dies that reached their transients match in the sign-off run of 06dcd9f; the rest stop in their DC contests (listed).
   * - R3
     - A near-tie between the best two candidates makes survivor_choice fail on working dies.
     - blocker
     - A 0.05 mV decision resolution; choice_match accepts a different survivor only where the
       first differing contest had a smaller DC margin.
     - tests/test_selection.py (test_choice_match_near_tie_decided_either_way,
       test_choice_match_clear_contest_decided_other_way); choice at every corner.
     - 18 of the 30 typical dies have a contest margin under 0.05 mV (sign-off run of 3bdc10b). Typical choice die 1 picks pair 3 where the rule picks pair 1, through contest 3 with a 0.004 mV margin, so choice_match is 1; the row stays open for the dies that stop in their DC contests.
   * - R4
     - The core rests near 45% of its current at −40 °C, held there by an amplifier offset.
     - major
     - Start-up on a current test releasing above 70% of the final current; every DC deck fails
       below 90% of 600 mV / R3.
     - core_start at 10 us and 1 ms ramps with ±1.6 mV in series with the amplifier input, one run
       for each sign (rows core_startup at +1.6 mV and core_startup_negative_offset at −1.6 mV);
       the core_ratio figure of every DC deck.
     - core_start, 10 us ramp, worse of ±1.6 mV: settled 16.9, 14.2 and 24.2 us after the ramp at typ, slow and fast (sign-off run of 06dcd9f); 1 ms ramp: 0 us, 0 us and 28.6 us (the same run). release_pct, vbg when core_ok rises for good, is 64%, 56% and 71% on the 10 us ramp, which does not show the start-up's own release point (startup_release in signoff/pending). Every DC deck's core_ratio stays within 90% to 110%.
   * - R5
     - With a 1 ms ramp and an early reset the logic counts on a dead core and pair 1 survives.
     - major
     - core_ok from the detector, synchronised, starts the count; every low control line is the
       forced-pair-0 loop.
     - logic bench (late core_ok case); powerup with a 1 ms ramp and rst_n at 5 us.
     - The logic bench's late_core_ok, core_ok_before_reset_release and brownout cases pass (tb/run_logic, 12 cases, 0 failures). The 1 ms-ramp powerup: see S1.
   * - R6
     - Closing the loop shares eaout's charge with vg, a 40 to 60 mV step, with ready already
       high.
     - major
     - vmid replicates the mirror gate, int_reset holds eaout at vmid until contest falls, a loop
       capacitor over 70 times eaout's node, ready after the final settle.
     - powerup and choice (closing_step_mv, startup_us counted to the later of ready and VREF's
       last entry into 1%).
     - Largest VREF step after the last contest 0.12, 0.17 and 0.08 mV at typ, slow and fast, and startup_us equals ready at 362.5 us (sign-off run of 3bdc10b).
   * - R7
     - The budget, taken at 27 °C and without the rest of the amplifier, came to about 2%.
     - major
     - Budget at hbt wcs and 105 °C with a 0.32% reserve, N1 = 256, candidate σ ≤ 0.6 mV, rest
       of the amplifier σ ≤ 0.1 mV.
     - mismatch, 30 dies at each corner.
     - mismatch (sign-off run of 3bdc10b): typ, 30 dies, mean −0.04%, sigma 0.60%, −1.84% to +1.75% at 3 sigma; slow, 8 of 30 dies, +2.36% at 3 sigma (missed); fast, no die (open). The selection leaves sigma near the forced pair's 0.54%, so the core's own mismatch dominates (doc/failures/mismatch-spread.rst).
   * - R8
     - An absolute value or a single temperature folds the per-die figure.
     - major
     - vref_error_pct is the signed error of largest magnitude over −40 to 105 °C.
     - tests/test_accuracy.py (test_curve_crossing_zero_gives_signed_extreme and the rest).
     - Passes.
   * - R9
     - With nominal devices powerup settles before the selection, and a balanced latch gives the
       logic an unknown decision.
     - major
     - startup_us counts to the later of ready and VREF's settling; choice transients of seeded
       dies; a one-threshold bridge for the decision.
     - tests/test_startup.py; the logic bench's check that cmp is never unknown at a sampling
       edge; choice.
     - tests/test_startup.py passes; the logic bench reports unknown_outputs = 0. Recomputed choice dies start up at 362.5 us, on their ready edge.
   * - R10
     - Self-heating stalls the model when a ramp starts every npn13G2 at zero current.
     - major
     - selft = 0 on every unit, with the reason beside the devices.
     - core_start and powerup from 0 V at typ; one operating point with selft 0 and 1.
     - core_start and powerup finish from 0 V at every corner; one operating point at typ with selft 1 instead of 0 moves VREF by −0.78 uV.
   * - R11
     - With N1 = 64 the yield stretch is out of reach.
     - minor
     - N1 = 256.
     - yield, 1,000 model dies.
     - Not built yet; listed in signoff/pending.
   * - R12
     - The CPU cost of the mismatch set and the transients was unknown.
     - minor
     - Record the times, shorten benches before the array.
     - The README's run times.
     - One powerup transient 1,158 s of CPU time, one typical mismatch die 338 s, one choice die about 1,300 s (sign-off run of 06dcd9f); the whole .ci/run took 107.6 minutes of wall time against CI's 120, down from 149.6 minutes for 3bdc10b (README, doc/failures/signoff-run-time.rst).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - S1
     - On a 1 ms supply ramp with rst_n released early, a core_ok that needs only 70% of the core
       current lets the seven contests run from about 1.5 V, below the 2.7 V minimum, on a
       starved amplifier, and a wrong survivor stays until the next reset.
     - major
     - core_ok needs 87% of the core current and a supply check (vdd / 4 above vbg, about 2.4 V);
       the first contest waits 120 cycles after the synchronised core_ok, 0.4 V of a 1 ms ramp;
       a drop of core_ok before ready returns the logic to the safe state and restarts the
       selection. A seeded choice die on the slow ramp is not built yet (choice_slow_ramp in
       signoff/pending).
     - powerup at typ with ramp_us = 1000 and rst_us = 5 (own rows main_function_slow_ramp and
       contest_supply_slow_ramp, at least 2.7 V); the logic bench's brownout_during_contests,
       brownout_before_ready and late_core_ok cases.
     - powerup on the 1 ms ramp at typ (sign-off run of 06dcd9f): core_ok
       rises at 801.2 us and 2.64 V, the first contest runs at 923.5 us and 3.05 V, VREF 600.48 mV
       after selection (pair 1, nominal devices): both own rows met. The core rests in the
       high-current state (vbg above 0.7 V, up to 0.95 V) from 1.37 V to 2.64 V of the ramp, and
       the contests run while the supply still rises; the high state stays open
       (high_current_state).
       Fixed for the supply; the seeded slow-ramp choice die is not built yet.
   * - S2
     - A die at hbt wcs with rppd bcs and 105 °C, a crossing that the locked corners never pair,
       sums to about 2.2% against the 2% limit.
     - major
     - Not fixed yet: the crossing's mismatch set and a tighter candidate, amplifier and npn
       budget stay open (crossing_accuracy in signoff/pending).
     - tempco with nominal devices at the crossing (hbt wcs, rppd bcs, tt MOS).
     - +1.29% at 105 °C, the worst point of −40 to 105 °C (schematic); with the budget's 0.93%
       random term about 2.2%, and with the 1.8% at 3 sigma that the typical mismatch set gives
       (sign-off run of 3bdc10b) about 3.1%, so the case holds. Still open and listed.

Third review
------------

The third review followed the first landing and its measured cases.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - R13
     - Die 70001 keeps pair 5 (−1.31%) over pair 3 (−0.04%): the rest of the amplifier sits near +0.6 mV against its 0.08 mV line.
     - blocker
     - Candidates at gm/Id 19.4 (w = 96 um, l = 1.5 um, ng = 8), larger and degenerated folding sinks and loads; the variance split by device group.
     - mismatch (selection_loss_mv, rest_offset_mv); the own row selection_loss; make variance (doc/variance.rst).
     - mismatch, 30 dies at each corner: selection_loss_mv mean plus 3 sigma 0.065, 0.037 and 0.131 mV at typ, slow and fast (row selection_loss met at each); rest_offset_mv sigma 0.054, 0.044 and 0.063 mV; VREF error after selection sigma 0.37%, 0.36% and 0.37% against the forced pair's 0.50%, 0.48% and 0.55% (sign-off run of 41e0c40). The variance split and the block run are in doc/variance.rst (commit ad70bdb).
   * - R14
     - The core has a second stable state near twice its current with core_ok high.
     - blocker
     - core_states counts the stable crossings of the loop broken at vg; the over-current pull-up of the present core support stays.
     - core_states at every corner, −40 and 105 °C, 2.7 and 3.6 V (own row core_single_state).
     - core_states (+1.6 mV offset, loop walked to −40 or 105 °C) finds exactly one stable state, near 98% of the design current, in each of its twelve runs at typ, slow and fast, −40 and 105 °C, 2.7 and 3.6 V, with no unstable crossing above the start-up's release (sign-off run of a8bf511); at 2.7 V the current levels off at 246 to 277% of the design current, the supply's headroom. The negative offset sign is not swept yet. The 1 ms ramps still need 100 ns steps: at 1 us and at 200 ns the slow corner's run stops with a timestep too small at 403 us, where the supply passes 1.09 V (doc/failures/transient-timestep.rst).
   * - R15
     - Most slow and fast dies found no operating point.
     - major
     - Each state is the last point of a DC sweep that releases pins from the die's own or the shared starting values, with the npn13G2 arrays' terminals free, after the circuit is built again (reset); gmin stepping where the first point needs it; the comparator off in DC; all eight pairs in the loop, pairs 1 to 7 as one nested sweep (doc/failures/die-operating-points.rst).
     - vref_accuracy with 30 dies at each corner.
     - 30 of 30 dies valued at each corner, none needing the last attempt: vref_accuracy met at typ (−1.27% to +0.93% at 3 sigma), slow (−0.47% to +1.66%) and fast (−1.68% to +0.54%) (sign-off run of 41e0c40). The cause at fast was a unit npn13G2 held at a fixed low voltage by the arrays' nodesets, which finds no operating point at 105 °C by Newton's method alone.
   * - R16
     - The sign-off run had no room left.
     - major
     - Digital clock, the slow-ramp rows on the seeded slow-ramp dies, temperature points as operating points.
     - The README's CPU table.
     - The README's CPU table of the sign-off run of a7f9ffc: 18,458 s of recorded CPU time, 8,360 s of it the mismatch set with all 90 dies valued; the whole .ci/run took 46.9 minutes of wall time and 355 minutes of user CPU time on 8 cores, within the 60 minutes and over the 30 aimed at (119.5 minutes for 41e0c40, 45,727 s of recorded CPU time).
   * - R17
     - VREF turns up between 92 and 105 °C from the 8x array's substrate current.
     - major
     - R1/R0 = 9.0 (99 and 11 strips) centres the curve with the leakage included.
     - tempco in 5 °C steps from 85 to 105 °C at each corner; doc/failures/npn-substrate-leakage.rst.
     - Substrate current at 105 °C: 27.5 nA in the 8x array (0.98% of its current) and 3.45 nA in the 1x array (0.12%), at every corner (benches/npn_leakage.sp). tempco at typ, slow and fast: 8.36, 28.1 and 11.2 ppm/°C (sign-off run of a8bf511).
   * - R18
     - make sim, make mc and make sim SEED=n printed nothing for a new user.
     - major
     - One power-up; figures printed from the run's own files whatever the statistic says; folders found by seed.
     - tests/test_report.py; each README command from a clean clone.
     - From a clean clone of 8656d1c, beside its sign-off run: make sim CORNER=typ printed VREF 599.681 mV, pair 2 and a start-up of 303.0 us after about 10 minutes; make mc SEED=7 and make sim CORNER=typ SEED=7 printed the same figures as for a8bf511 below; make nodesets wrote both nodeset files; make layout drew, extracted and signed off the three blocks and printed the tempco at typ (8.37 ppm/°C, vbg 599.658 mV), saying that signoff/piesel.toml gives the blocks no layout, so both of its runs simulate the schematics. From a clean clone of a8bf511: make sim CORNER=typ printed VREF 599.681 mV, pair 2 and a start-up of 303.0 us after about 10 minutes, beside the sign-off run; make mc SEED=7 printed the first die's figures (VREF error after selection +0.100%, forced −0.902%); make sim CORNER=typ SEED=7 printed the first choice die's figures (choice_match 1, VREF 600.572 mV, start-up 303.0 us). tests/test_report.py passes.
   * - R19
     - VREF reaches 2.64 V during a 10 us ramp.
     - minor
     - Not fixed. The hold-off went with the core support rework, which relaxed (doc/failures/core-support-relaxation.rst). A PMOS switch on the pass device's gate driven by core_ok, and holds on core_ok or on a share of the supply, left the DC decks with no operating point. A hold on the buffer's own bias, with followers that wake the error amplifier after a ramp (doc/failures/amp-sink-gates.rst), met the peak on every ramp but the slow 1 ms one and was taken out again, because core_ok dropped during the contests of fast choice die 2 (doc/failures/buffer-hold.rst).
     - Own row vref_peak on core_start, both ramps, every corner.
     - vref_peak missed: 2.65 V, 2.02 V and 2.94 V on the 10 us ramp at typ, slow and fast, 0.64, 1.60 and 0.61 V on the 1 ms ramp (core_start, sign-off run of a8bf511); with the bias hold, 594.6, 606.4 and 597.4 mV and 635.1, 1,596 and 587.5 mV (sign-off run of 73cc477, taken out again); listed in signoff/pending.
   * - R20
     - Two resistors are rhigh.
     - minor
     - Not fixed. The rppd replacement went with the core support rework, which relaxed (doc/failures/core-support-relaxation.rst), and a second one is described under the result.
     - The device list of cells/core_support.spice.
     - rhigh stays in the current detector and the supply divider; listed in signoff/pending. An rppd detector, its foot shunted by npn13G2 units to hold the release, core_ok and over-current points over temperature, stopped the typical 10 us ramp with a timestep too small and was not taken (doc/failures/detector-shunt-timestep.rst).
   * - R21
     - The mean of eight offsets cannot check the rest's 0.08 mV line.
     - major
     - rest_offset_mv from a pair that sat at position B, (I1 − I2)/(2 gm) from its contest.
     - mismatch; own row selection_loss at 0.25 mV.
     - rest_offset_mv over 30 dies: mean 0.015, 0.015 and 0.018 mV, sigma 0.054, 0.044 and 0.063 mV at typ, slow and fast; selection_loss met at each corner (0.065, 0.037 and 0.131 mV) (sign-off run of 41e0c40).
   * - R22
     - core_states without an offset or a second temperature misses the states at risk.
     - major
     - core_states carries core_start's +1.6 mV offset source and walks the closed loop to −40 or 105 °C before the sweep.
     - core_states at every corner (own row core_single_state).
     - core_states (+1.6 mV offset, loop walked to −40 or 105 °C) finds exactly one stable state, near 98% of the design current, in each of its twelve runs at typ, slow and fast, −40 and 105 °C, 2.7 and 3.6 V, with no unstable crossing above the start-up's release (sign-off run of a8bf511); at 2.7 V the current levels off at 246 to 277% of the design current, the supply's headroom. The negative offset sign is not swept yet. The 1 ms ramps still need 100 ns steps: at 1 us and at 200 ns the slow corner's run stops with a timestep too small at 403 us, where the supply passes 1.09 V (doc/failures/transient-timestep.rst).
   * - R23
     - Start-up had 2 us to spare.
     - minor
     - Supply check at about 2.6 V (vdd / 4.33 against vbg), 60 cycles after core_ok, choice transients to 370 us and at least 30 us past ready.
     - supply_check (own row supply_trip); startup_time and choice_startup.
     - supply_check trips at 2.595, 2.605 and 2.585 V at typ, slow and fast (row supply_trip met, sign-off run of a8bf511). startup_time 303.0, 321.0 and 303.0 us at typ, slow and fast (24% and 20% to spare); the choice dies 303.0 and 322.0 us, each at least 30 us before the transient's end at 370 us.
   * - R24
     - Short candidates are not matched by area alone.
     - minor
     - Candidates at l = 1.5 um.
     - The candidate block run (doc/variance.rst).
     - Candidates at w = 96 um, l = 1.5 um, ng = 8: pair offset sigma 0.567 mV at typ over 400 pairs in the block run (benches/amp_offset.sp, commit ad70bdb), against the budget's 0.53 mV; core_start's offset source stays at ±1.6 mV, 3 sigma of a forced pair's 0.53 mV.
   * - R25
     - The CI budget rested on unmeasured savings.
     - major
     - One die timed both ways; runs ordered by the lock; the transients trimmed.
     - The README's CPU table; the wall time of .ci/run.
     - One die timed both ways: the batch dc temp sweep cost 180 s for its 14 steps, the stepped operating points about 3 s each, with one or two hot points needing gmin stepping (50 s); a typical die cost 261 s and a slow die 326 s (sign-off run of a8bf511). Seed 1 timed again with states released from pins: about 5.5 s a state, 4 s of it rebuilding the circuit, since a second analysis of a built circuit costs about 30 s more (ngspice evaluates the 2,304 npn13G2 model cards' temperature expressions again); the eight closed loops as one sweep save 22 s a die, a contest's two phases as one sweep nothing. Dies now cost 239, 224 and 216 s on average at typ, slow and fast, core_states 105 s a run against 242 s (sign-off run of 41e0c40). Then a reset took 2.4 s of a state's 3.1 s, most of it reading the level shifters' 552 PSP model cards: the DC die now holds their outputs at the rails in their place, and with KLU in core_start and the AC and DC benches a die costs 89, 96 and 93 s at typ, slow and fast, the slow 1 ms ramp 285 s of analysis against 1,036 s, and the whole .ci/run 46.9 minutes (sign-off run of a7f9ffc, doc/failures/signoff-run-time.rst).

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - R26
     - Fast process below 87 °C: core_ok's rhigh current test never passes, so no contest runs.
     - blocker
     - Own rppd tap with an npn13G2 foot, balanced comparator.
     - core_ok rows; startup_time_fast_room.
     - RESULT
