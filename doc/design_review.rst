Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the
specification followed once the first circuits were under way. Each finding below gives the failing
case, its severity, the fix (or the reason for none) and the test or run that shows it. Severity is
*high* where a binding row would be missed, *medium* where a margin or a claim would be lost, and
*low* where only a stretch row or the project's time is at stake. A figure from a run names it; the
others are hand estimates made while reading the plan. R1 to R18 come from runs of 2026-12-25 on the
schematic; R19 onward answer the review of the first landing, with runs on the drawn core, and R32
onward the review of the third landing.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - A transmission gate across T5-T1 during calibration carries ladder current, and the search
       trims the drop across it in as offset: outer thresholds move 5 to 20 mV.
     - high
     - caltg is a 2:1 mux at every gate: the pin in use, or the common mode while CAL is high. The
       ladder is never shorted.
     - thr at every corner and reference; thr.tap_dip_mv and thr.tap_left_mv (the taps after CAL
       falls)
   * - R2
     - A short of the signal pair during calibration passes part of any line differential into the
       search.
     - high
     - The same mux cuts the line off during calibration.
     - pam4, with PAM4 on the line from the first cycle
   * - R3
     - D sampled in mid-cycle has no setup margin at the slow corner.
     - high
     - The logic registers D on the rising edge one cycle after the decision and discards the
       decision in flight at any change of its outputs.
     - rtl (pipeline model in the bench); cal and pam4 with the kit flip-flop's delays in d_cosim;
       flow_setup and flow_hold with D's window from clock to D in the constraints (CI run of
       2026-12-26, 06:37 UTC: +0.032 ns setup at the slow Liberty corner, +0.121 ns hold; CI run of
       2026-12-26, 22:44 UTC, at 30% core utilisation: +0.026 ns and +0.120 ns)
   * - R4
     - 1 GHz leaves about 0.4 ns of gates at the slow Liberty corner.
     - medium
     - Shallow pipeline: capture, vote counter, registered majority, code. The flow's first pass
       still missed setup by 0.056 ns: a third synchroniser stage per register group, copies of
       every register that drove more than a few gates, and a thermometer vote counter closed it
       (design failures, "flow: setup missed by 0.056 ns at the slow Liberty corner").
     - flow_setup (CI run of 2026-12-26, 06:37 UTC: +0.032 ns; 22:44 UTC: +0.026 ns);
       pam4.cal_cycles (79)
   * - R5
     - A sign-only search leaves up to a full step; the trim's strength spreads over corners; m=
       copies share one mismatch draw.
     - high
     - Half-step unit, every bit its own instance, reach of at least 20 mV at the weakest corner,
       saturated codes flagged.
     - trim at every corner; the goal trim_cover_margin_mv; rtl
   * - R6
     - Devices are silent in transient, so a noiseless search never exercises the majority vote.
     - high
     - cal injects seeded noise during the search (see R15).
     - cal.residual_mv
   * - R7
     - With both pairs off balance by Vref/3, the trim's weight changes at the outer thresholds.
     - medium
     - Budget term; input pairs with enough overdrive.
     - recorded run make thr-seeds (extracted core, 2026-12-26): thr at 200 mV over 10 seeds at
       ss_cold and ff_hot (06:11 UTC), 19 of 20 runs within the 6 mV limit, worst 4.97 mV (ff_hot
       seed 7) and 4.44 mV (ss_cold seed 9); the outer thresholds sit outward on most seeds. At
       ss_cold seed 8 one search's first trial, five cycles after cal_done, stayed undecided 1.0
       mV from its crossing, wider than the 0.5 mV that the measurement allows, and the run gives
       no figure (a listed miss)
   * - R8
     - Calibration holds only at its own temperature.
     - medium
     - Publish the drift; re-calibration on request.
     - recorded run make drift (extracted core, 2026-12-26, 05:55 UTC, ten seeds at tt's process,
       residual read in 0.16 mV steps): calibrated at -20 C and read at 100 C, worst 2.80 mV (seed
       8); calibrated at 100 C and read at -20 C, worst 2.32 mV (seed 8); at their own temperature
       every seed ends within 1.53 mV. A part that calibrates at one end of the range and works at
       the other can therefore exceed the 2 mV residual; re-calibration on request (recal) runs the
       search again at the working temperature
   * - R9
     - The clock-to-D budget was optimistic, and no corner was slow and hot.
     - high
     - Budget 80/230/100/40 ps at ss_cold and ss_hot; ss_hot added.
     - tcq at every corner
   * - R10
     - The noise row has no defined meaning for a clocked comparator.
     - medium
     - Tail on, P and Q held at their mid-integration voltage, .noise integrated up to 1/(2 T_int).
     - noise at every corner
   * - R11
     - adc_bridge's default levels are not vdd/2.
     - medium
     - Bridge levels and delays set from {vdd} and the kit's flip-flop.
     - the decks cal, thr and pam4
   * - R12
     - At 2 GHz precharge starts 250 ps after the edge.
     - low
     - Stated in the budget; the stretch row is printed.
     - clk_to_q_2ghz
   * - R13
     - CI time was not budgeted whole.
     - medium
     - A budget for every run.
     - the run times below
   * - R14
     - The half-step unit was switched the wrong way: with H high in reset and low after the
       search, the truncating search ends half a step low and H then adds the other half, so the
       residual lies between 0.5 and 1.5 steps (2.1 mV at a 1.4 mV step).
     - high
     - H is low in reset and during the search, so the search rounds, and high once the code is
       final. The RTL bench checks that the final error, H included, is within half a step.
     - rtl (the planted fault logic_half_step reverses H and fails it); cal.residual_mv
   * - R15
     - Noise injected at the input pins cannot reach the comparator during the search, because
       caltg ties all four gates to one common-mode pin, so the majority vote is never exercised.
     - high
     - caltg and slice take the calibration level on two pins, VCMP for the signal gates and VCMN
       for the reference gates, joined in slicer. The cal bench drives seeded noise differentially
       between them while CAL is high, behind 50 ohm.
     - cal.residual_mv with noise, at every corner over 10 seeds
   * - R16
     - The SR latch loads X and Y according to the stored decision, so the threshold depends on
       the last symbol, and a residual search from one side sees only one of the two thresholds.
     - high
     - cal measures the residual after a 0 and after a 1 and reports the larger. The latch no
       longer loads X and Y by its state (R18).
     - cal.residual_after0_mv and cal.residual_after1_mv at every corner
   * - R17
     - The signal gates sit behind the 50-ohm line and the reference gates behind the mux alone, so
       kickback lowers the two pairs' common modes unequally, their gm differ, and the outer
       thresholds move outward (over 9 mV at tt with a 100 mV reference, in thr on the first core).
     - high
     - An rppd resistor of 216 ohm in series with each reference pin inside caltg matches the
       source impedance that the two pairs see.
     - thr at every corner and reference
   * - R18
     - The plan's NAND SR latch puts one edge of D two gates behind X or Y, and the buffers that
       R16 needs add two more (580 ps at ss_cold against 450 ps in tcq).
     - high
     - The latch drives each output directly, D up through a PMOS on X and down through an NMOS on
       Y's inverter, with a keeper for the precharge half. This departs from the specification's
       NAND latch, which no row measures.
     - tcq at every corner; cal after a 0 and after a 1
   * - R19
     - The offset that calibration nulls is not the offset in use: 5 of 40 seeds beyond 2 mV on the
       first landing, 14.1 mV of kickback at the top PAM4 level.
     - high
     - The cause was found in caltg: each gate's kickback flowed through a switch whose resistance
       differed from its neighbour's by about 1.5% (the 2 nm length mismatch), and the two modes
       use different switches (design failures, the cause of the offset difference). Each gate
       now sits behind the same 150-ohm rppd after its mux, with a 75 fF MOS capacitor on the gate
       in the core; the switches are 48 um PMOS; the input pairs are half as wide, which halves the
       kick at its source. cal prints cal.cm_shift_mv, the offset with the gates on the common mode
       less the offset in use, for every corner and seed.
     - cal over 10 seeds a corner (CI run of 2026-12-26, 01:13 UTC on the drawn core): cm_shift from
       -0.72 to +0.48 mV at tt, -0.44 to +0.34 at ss_cold, -0.59 to +0.71 at ss_hot, -1.04 to
       +0.64 at ff_hot; residual_offset 39 of 40 within 2 mV (worst 2.04 mV, ff_hot seed 7). With
       D's loads as dpin (R30), the CI run of 2026-12-26, 02:31 UTC: 40 of 40 within 2 mV, worst
       1.32 mV (ff_hot seed 10), cm_shift -0.96 to +0.71 mV; kick 5.7 to 7.2 mV (stretch row,
       pending)
   * - R20
     - The cal bench's source impedances were not the slicer's.
     - high
     - cal now has the ladder on a 50-ohm reference source, T3 on VCMP and VCMN with the seeded
       noise in series ahead of VCMP, and the line behind 50 ohm. CI's cal holds one slice, so the
       line's loading by the other two slices is only in the recorded run of the whole slicer.
     - cal at every corner and seed; recorded run make slicer-residuals (the whole slicer on the
       extracted core, every slice's residual after a 0 and after a 1, 10 seeds at tt and ss_cold,
       2026-12-26, 06:20 UTC): 19 of 20 runs gave figures, all 57 slice residuals within 2 mV, worst
       1.28 mV (tt seed 2); tt seed 5 stopped with "timestep too small" (R29)
   * - R21
     - The outer taps are pulled in when CAL falls, and thr started too late to see it.
     - high
     - The ladder's segments are about 500 ohm (taps recover in about 2 ns) and the logic raises
       cal_done ten cycles after CAL falls (79 cycles in all). thr starts its searches at cal_done
       and reads both histories at both outer thresholds; it prints the dip and what is left of
       it at cal_done.
     - thr at every corner and reference (CI run of 2026-12-26, 06:37 UTC): dip 1.4 to 9.0 mV at the
       first landing of the gates, 0.2 to 1.2 mV left at cal_done; outer thresholds within 0.91
       mV at 50 mV, 1.53 mV at 100 mV and 2.82 mV at 200 mV (limits 3, 4 and 6 mV)
   * - R22
     - The series rppd that balances the reference gates against the 50-ohm line spreads with the
       sheet resistance.
     - medium
     - The common-mode kick that it cancels is smaller (R19: gate filter, half-width pairs), the
       series resistor is 200 ohm, and the four gate nets are drawn alike (each gate capacitor
       over its own input half, pairs twisted at the axis).
     - recorded run make crossings (2026-12-26, 06:02 UTC): thr at 100 mV with res and cap wcs
       against ff devices, 1.42 mV, and bcs against ss devices, 1.96 mV (limit 4 mV)
   * - R23
     - D's load in tcq was a flip-flop pin and 5 fF, and the route to the logic lay outside the
       extraction.
     - high
     - D and DB each carry a flip-flop's D pin (the two devices that D drives in the kit's
       flip-flop) and 16 fF, about 100 um of route from the slice to the logic across from the
       middle slice; DB runs beside D to an equal pin, since unequal loads
       put 10 mV of offset into the comparator (design failures).
     - tcq at every corner (CI run of 2026-12-26, 02:31 UTC): 492 ps at ss_cold on the extracted core,
       over the 450 ps limit; clk_to_q pending
   * - R24
     - srlatch departs from the specification's NAND SR latch.
     - medium
     - Three recorded attempts with the NAND latch missed clock to D at ss_cold on the schematic
       (705 and 641 ps, 549 ps, 570 ps), so the direct-drive latch stays (design failures).
     - tcq; cal after a 0 and after a 1
   * - R25
     - The trim's reach at ss_cold fell short of four sigma, and the trim is much stronger at
       ff_hot.
     - high
     - Not closed: a 6-bit trim cannot reach four sigma at ss_cold and keep a step at ff_hot that
       leaves room in the 2 mV residual (design failures, the trim and four sigma). Sigma, reach
       and step by corner are in the table below; the goal and residual_offset stayed pending
       until the core map and the trim bits in fingers (R34).
     - trim and cal at every corner (CI run of 2026-12-26, 02:31 UTC; the goal +0.76 mV in the
       signoff run of 2026-12-26, 19:20 UTC)
   * - R26
     - Smaller points: the README had the half-step unit the wrong way round; doc/ and docs/; thr's
       operating point; the untrimmed offset read in 2 mV steps.
     - low
     - The README says H is low during the search and high afterwards; one folder, doc/; thr and
       cal start from .ic on the latches and on the four gates of each slice and from the logic's
       reset values, so the operating point converges by gmin stepping and not by the transient
       fallback; the untrimmed search uses 9 bits of 0.16 mV (window +-40.9 mV).
     - the decks thr and cal; their run logs show dynamic gmin stepping completed
   * - R27
     - The drawn core kept part of the last decision at ss_hot: 2.1 to 3.0 mV between the
       threshold after a 0 and after a 1 (found in this review's runs).
     - high
     - With the layout's wiring the precharge no longer cleared the nodes after a strong decision;
       X's and Y's precharge devices went from 4 to 6 um (design failures, the drawn core kept part
       of the last decision).
     - cal after a 0 and after a 1 at ss_hot: 0.34 to 0.66 mV apart over 10 seeds (CI run of
       2026-12-26, 02:31 UTC)
   * - R28
     - At ss_cold a trial within about 0.3 to 0.45 mV of the threshold leaves the comparator
       undecided a whole period later. A search whose first trial (0 mV, where a calibrated
       comparator sits) was undecided never met a 0, and undecided trials fell just outside the
       bracket of the highest 0 and the lowest 1: 3 of 10 cal runs at ss_cold and 2 of 10 thr runs
       at 200 mV (ss_cold) gave no figure.
     - medium
     - The measurement reads undecided trials as marking the crossing: the threshold is the middle
       of the span of the bracket and the undecided trials outside it, or of the undecided trials
       alone where all lie inside the bracket or the search has one side only (all on its open
       side). A span wider than 0.5 mV still fails, as does an undecided trial on the wrong side.
       pytest cases cover each arrangement. Reading the bracket's middle where undecided trials lay
       inside it was itself a fault (design failures, "A search with undecided trials read the
       middle of a wide bracket").
     - tests/test_meas.py; cal at ss_cold over 10 seeds; recorded run make thr-seeds
   * - R29
     - ngspice stopped runs with "timestep too small" on the drawn core: one cal and one thr run of
       52 under xtrtol 7, three cal runs of 40 (make drift) under xtrtol 5.
     - medium
     - The timestep collapsed to 3e-22 s between breakpoints of the XSPICE bridges. The
       configurations use xtrtol 5 with minbreak 0.1 ps, which merges such breakpoints. The thr run
       and the three drift runs ran through with both; the cal run was tried at xtrtol 5 alone and
       at 7 with minbreak, and ran through each time.
     - recorded run make drift (40 cal runs, none stopped); the signoff runs in CI (none stopped
       in two runs of 72 simulations); but one of the 20 whole-slicer runs of make
       slicer-residuals (tt, seed 5; two, seeds 5 and 9, before the stop time moved off the clock
       edge) still stops the same way, so the cause is not closed. Ending a run on a clock edge
       was a second cause, at the stop time itself: the design failures, "Benches: a zero timestep
       at the stop time". Trapezoidal integration stopped more runs the same way (4 of 108 and, with
       xmu 0.45, 4 of 92 recorded runs, against gear's 1 of 108), and a larger Newton limit did not
       help: Newton fails at the smallest step (design failures, "CI: the sum of run times over the
       budget in the machine's slow hours")
   * - R30
     - CI's run times summed to about 7,750 s with the extracted core in (CI run of 2026-12-26,
       01:13 UTC), over the 7,200 s that two cores allow.
     - medium
     - Searches in place of sweeps were already in; the flip-flops that loaded D and DB are
       replaced by the two devices of the flip-flop that D drives, which cuts every bench by a
       fifth (run times below).
     - the run times below: about 6,050 s in the CI run of 2026-12-26, 02:58 UTC, and 6,100 to
       7,150 s in the CI runs of 04:55, 06:37 and 07:02 UTC (the last two with the same design
       and benches, 6,100 and 7,070 s), and 8,330 s, over the budget, in the run of 07:25 UTC with
       the same design again, as this machine's speed varies. Then cal's untrimmed search and
       thr's searches by two lsb (kept) and trapezoidal integration (dropped: it stopped more runs;
       design failures, "CI: the sum of run times over the budget in the machine's slow hours");
       the CI run of 11:06 UTC summed about 12,050 s on a slower machine still, and that of
       11:58 UTC (thr and pam4 ending one spare edge after their last decision) about 13,090 s;
       open
   * - R31
     - The re-calibration request's first synchroniser stage fed five copies of the second, one
       for each group of registers; a request that left the first stage metastable could have
       released the groups a cycle apart.
     - medium
     - The request passes two stages (request, held) and only the settled second stage feeds the
       copies, now a third stage; the reset release is built the same way. It costs one cycle
       (79 cycles to cal_done).
     - rtl: the request cases (during the search, around the last update, during decoding, held
       and short) with the bench's synchroniser depth at three edges; metastability itself is not
       simulated
   * - R32
     - At ss_cold on the drawn core X and Y both fell to about 0.55 V and split only at 300 ps; the
       winner then climbed back slowly, the SR latch's drivers fought, and D crossed at 478 ps,
       some 190 ps after X and Y split.
     - high
     - Mapped with the rest of the core: drivers of 3 um, inverters of 2 um, and a keeper whose
       pull-downs are cut by X and Y falling (its pull-ups plain); latch pmos 6 um and pairs 0.2 um
       long. The drawn wiring of X and Y stays as large a term as any size (design failures, "Core
       map: one sizing for clock to D, power and the trim's reach").
     - clk_to_q at every corner (R39); make core-map (doc/runs/core_map_latch.txt)
   * - R33
     - tcq applied +-5 mV about 0 V, so with the drawn core's offset one edge saw about 4 mV past
       the threshold at ss_cold.
     - medium
     - tcq finds the slice's threshold after a 0 and after a 1 by two bench searches, then applies 5
       mV past each, both edges after an opposite decision; an overdrive off by more than 0.25 mV
       is refused. The previous core read 492 ps with the old bench and 509 ps with the new one.
     - tcq; tests/test_meas.py (thresholds of both signs in either order, a refused 6 mV overdrive)
   * - R34
     - Untrimmed sigma, the trim's reach at ss_cold, the offset shift between calibration and use and
       power were all over their budgets together, each earlier fix trading one for another.
     - high
     - One sizing chosen from a map of the core over the pairs, tail, latch, precharge, SR latch,
       clock buffer and trim, with the drawn wiring net by net; limits first where an aim was out
       of reach; then the trim bits drawn in fingers, which took 8 fF off P and Q. Reached: power,
       the residual and the goal within their limits, and clock to D once resized again for the
       fine step (R39); the offset shift between calibration and use is printed by make cm-shift.
       Not reached: the aims of 405 ps at ss_cold and 1.8 mW at the alternating pattern, room in
       the goal for a 10-seed sigma's scatter, and the core's own 370 ps (pending).
     - make core-map (doc/runs/core_map_*.txt, doc/runs/trim_fingers.txt); every row in the CI
       run of 2026-12-27, 14:11 UTC; make cm-shift (doc/runs/cm_shift.txt)
   * - R35
     - PRBS7 toggles about 1.45 of the three comparators a cycle; levels 0 and 3 alternating cost
       about 0.09 mW more and went unmeasured.
     - medium
     - pam4 adds 16 symbols of levels 0 and 3 alternating after the 64 checked ones; power_mw is the
       worse of the two patterns, and errors count over both.
     - pam4 (1.931 mW at the alternating pattern and 1.834 mW over PRBS, tt, CI run of 2026-12-27,
       14:11 UTC);
       tests/test_meas.py (either pattern the worse, a missing or short stretch refused)
   * - R36
     - The trim's cover left out the untrimmed offset's mean, the drawn core's own offset.
     - medium
     - The goal takes the reach less four sigma less the mean's distance from mid-code, with the
       mean printed at every corner.
     - goal trim_cover_margin_mv (+0.14 mV, met, CI run of 2026-12-27, 14:11 UTC), rows
       untrimmed_mean_* (0.02 to 0.76 mV)
   * - R37
     - Compared on slices with their own lines, the model sat 2.1 to 3.3 mV inside the slicer's outer
       thresholds.
     - high
     - A line pull from a three-slice line block; the comparison on the whole slicer, both
       histories.
     - model_threshold, 0.66 mV (CI, 2026-12-27)
   * - R38
     - The outer-threshold rows run no mismatch, so calibration has almost nothing to null there.
     - medium
     - Not fixed yet: the model's threshold statistics with per-comparator mismatch, and thr-seeds
       at 50 and 100 mV as well as 200 mV.
     - recorded run make thr-seeds (200 mV only; 6.30 mV at ss_cold, seed 3, pending)
   * - R39
     - tcq took 40 ps steps while the latch regenerated; at 5 ps clock to D read 465 ps at ss_cold.
     - high
     - The timed decks hold 5 ps; inverters, tail, precharge and clock buffer resized, SI and RI
       moved.
     - clk_to_q, 443.8 ps (CI, 2026-12-27)

Run times
---------

The sum of one CI's run times must stay under 7,200 s, so that CI fits in 120 minutes on a machine
with two cores. Each run's time is taken from its folder (the deck written to the last file), in
the CI run of 2026-12-26, 01:13 UTC on a clean clone (eight runs at once on this machine's eight
cores, nothing else running; 18 minutes of wall time for the whole of .ci/run):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - One run
     - Sum
   * - cal
     - 40
     - 74 to 95 s
     - 3,388 s
   * - thr
     - 12
     - 231 to 265 s
     - 2,952 s
   * - pam4
     - 4
     - 239 to 262 s
     - 1,005 s
   * - trim
     - 4
     - 33 to 37 s
     - 140 s
   * - kick
     - 4
     - 19 to 29 s
     - 89 s
   * - tcq
     - 8
     - 5 to 8 s
     - 55 s
   * - noise
     - 4
     - 6 to 8 s
     - 26 s
   * - pytest, rules, the core's sign-off, rtl, the faults
     -
     -
     - about 100 s

That is about 7,750 s, over the budget. Every slice's D and DB were then loaded by a kit flip-flop
(34 devices each, six to a whole slicer), of which D reaches only two. They are now loaded by those
two devices (dpin, spice/slice.spice): in paired runs on this machine a cal run went from 70 to 57
s and a thr run from 220 to 176 s, with clock to D at ss_cold the same to 0.1 ps (492.36 and 492.27
ps) and the searches' figures the same to 0.001 mV.

The CI run of 2026-12-26, 02:58 UTC (commit 3dcc81f, 16 minutes of wall time, nothing else
running) then held the model and the flow as well. Its run times, taken the same way: cal 40 x 54
to 67 s (2,418 s), thr 12 x 166 to 185 s (2,115 s), pam4 4 x 174 to 180 s (707 s), trim 102 s,
kick 61 s, tcq 35 s, noise 24 s, and, from their folders' file times, the model, the flow and the
planted faults 521 s (the flow 147 s); with pytest (44 s) and the core's sign-off, about 6,050 s in
all, under the 7,200 s budget.
The CI run of 2026-12-26, 03:17 UTC (commit 3b7a91a, 17 minutes, nothing else running) summed
about 6,390 s over its sign-off run folders (start at each run's deck or command, end at its last
file) plus 45 s of pytest, also under the budget.

The CI run of 2026-12-26, 04:55 UTC (commit 5292f62, 21 minutes, nothing else running), the first
with the controller that meets setup, summed about 7,100 s over its run folders plus 51 s of
pytest: just under the budget. Its runs were slower across the board (thr 195 to 251 s); the same
twelve thr runs, eight at a time with nothing else running, took 165 to 185 s forty minutes later
(make thr-corners, 06:05 UTC), which points to the machine rather than the design.

The CI run of 2026-12-26, 06:37 UTC (commit 3f1b9a0, 18 minutes, nothing else running), taken
the same way: cal 40 x 55 to 68 s (2,415 s), thr 12 x 176 to 187 s (2,189 s), pam4 4 x 165 to 171 s
(669 s), the flow 227 s, the model 4 x 41 to 52 s (186 s), trim 113 s, kick 66 s, tcq 36 s, noise
23 s, the planted faults 117 s, the core's runs 11 s: 6,052 s, with pytest (42 s) about 6,100 s,
under the 7,200 s budget.

The final CI run of 2026-12-26, 07:02 UTC (commit b383d8a, which changed only comments and the
planted patch's line numbers; 20 minutes, nothing else running) gave the same table and ran slower
again: cal 40 x 59 to 88 s (2,744 s), thr 12 x 193 to 236 s (2,632 s), pam4 4 x 191 to 197 s
(778 s), the flow 243 s, the model 204 s, trim 148 s, kick 73 s, tcq 41 s, noise 23 s, the faults
124 s, the core's runs 11 s: 7,022 s, with pytest (47 s) about 7,070 s. The same runs thus sum to
6,100 to 7,150 s on this machine from one hour to the next; at the slow end the margin to the
7,200 s budget is about 2%.

The CI run of 2026-12-26, 07:25 UTC (commit 3b9e2f0, which added only a note to the design
failures; 23 minutes, nothing else running) gave the same table again, but summed 8,265 s over its
run folders and 66 s of pytest, about 8,330 s: over the 7,200 s budget. cal took 40 x 71 to 98 s
(3,314 s), thr 12 x 233 to 263 s (3,032 s), pam4 4 x 237 to 248 s (976 s), the flow 251 s, the
model 248 s, trim 127 s, the faults 127 s, kick 94 s, tcq 48 s, noise 29 s, the core's runs 17 s.
Every bench was 30 to 40% slower than at 06:37 UTC with the same design and decks, so the machine's
speed sets whether the budget holds; at the speed of the 06:37 run the sum is 6,100 s. The budget
is missed in this run and stands open: to hold it at the slow end the benches must take about a
quarter less time (cal and thr are three quarters of it).

Trim strength
-------------

Untrimmed offset sigma over 10 seeds (cal), and the trim's reach from mid-code to the nearer end and
its step (trim), in the CI run of 2026-12-26, 02:31 UTC on the drawn core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma
     - Half range
     - Step
     - Half range less four sigma
   * - tt
     - 4.57 mV
     - 25.4 mV
     - 0.81 mV
     - 7.1 mV
   * - ss_cold
     - 4.34 mV
     - 15.4 mV
     - 0.49 mV
     - -2.0 mV
   * - ss_hot
     - 4.94 mV
     - 20.7 mV
     - 0.66 mV
     - 1.0 mV
   * - ff_hot
     - 4.87 mV
     - 36.2 mV
     - 1.15 mV
     - 16.7 mV

The goal trim_cover_margin_mv is the worst of the last column, -1.97 mV at ss_cold, and stands on the
pending list with its reasons (R25). The trim is 2.35 times stronger at ff_hot than at ss_cold. (The
CI run of 01:13 UTC, with kit flip-flops on D and DB, read 15.6 mV and -1.77 mV at ss_cold.)

On the resized core with the trim bits in fingers (signoff run of 2026-12-26, 19:20 UTC) the
untrimmed sigma reads 3.54, 3.44, 3.86 and 3.69 mV and its mean 1.30, 1.64, 2.22 and 1.41 mV at tt,
ss_cold, ss_hot and ff_hot, against a reach of 25.5, 16.2, 21.5 and 36.6 mV; the goal, now the reach
less four sigma less the mean, is +0.76 mV at ss_cold and met, with the trim 2.27 times stronger at
ff_hot than at ss_cold.

The CI run of 2026-12-26, 11:06 UTC (commit 8b77a7b: cal's untrimmed search and thr's searches by
two lsb, undecided trials inside a search's bracket read as its crossing, gear; 33 minutes of wall
time, nothing else running) was green, both configurations SIGNOFF OPEN, and summed 11,986 s over
its run folders and 65 s of pytest, about 12,050 s: cal 40 x 107 to 174 s (5,174 s), thr 12 x 317 to
359 s (4,054 s), pam4 4 x 320 to 372 s (1,352 s), the flow 392 s, the model 357 s, trim 237 s, the
faults 155 s, kick 119 s, tcq 81 s, noise 46 s, the core's runs 17 s. Each bench ran about 1.5 times
as long as at 07:25 UTC and about twice as long as at 06:37 UTC, though cal and thr now take two and
six cycles fewer: the machine itself was slower (the design failures give a paired comparison).
The budget is missed in this run and stays open. The cuts tried and those left (the largest being
fewer device instances in the extracted trim arrays, about 142 of the 300 in each slice) are in
the design failures, "CI: the sum of run times over the budget in the machine's slow hours".

The final CI run of 2026-12-26, 11:58 UTC (commit 69dee5b, in which thr and pam4 end one spare
edge after the last decision they read, three and two cycles fewer; 37 minutes, nothing else
running) was green, both configurations SIGNOFF OPEN, with the same table as the run of 11:06 UTC
row for row. It summed 13,023 s over its run folders and 65 s of pytest, about 13,090 s: cal 40 x
110 to 191 s (5,666 s), thr 12 x 328 to 404 s (4,413 s), pam4 4 x 333 to 369 s (1,395 s), the flow
445 s, the model 339 s, trim 261 s, the faults 194 s, kick 143 s, tcq 86 s, noise 51 s, the core's
runs 27 s. The machine was slower again than at 11:06 UTC (thr's runs took longer with three cycles
fewer). The budget of 7,200 s is missed and stays open.

From here the figure is the CPU time of the whole of .ci/run (user plus sys of ``time .ci/run``).
The signoff run of 2026-12-26, 19:20 UTC on the resized core with the trim bits in fingers took
7,964 s for make signoff alone, of which the flow's detailed routing spent 475 s clearing one
spacing violation. With the flow at 30% utilisation and cal's common-mode searches moved to make
cm-shift, the CI run of 2026-12-26, 21:38 UTC (commit 86f3792, 20 minutes) took 7,242 s (user
7,157 s, sys 85 s): cal 40 x 47 to 73 s (2,244 s), thr 12 x 218 to 244 s (2,792 s), pam4 4 x 213 to
235 s (905 s), the flow 298 s, the model 175 s and its planted fault 97 s, tcq 192 s and its planted
fault 61 s, trim 127 s, kick 67 s, the core's runs 53 s, noise 16 s, pytest 72 s. With cal's residual
searches by 6 bits and one OpenBLAS thread, the CI run of 2026-12-26, 22:44 UTC (commit bb694c1, 21
minutes) took 7,549 s (user 7,459 s, sys 90 s), with pam4 now 4 x 266 to 279 s (1,099 s): the
machine was slower again. The final CI run of 2026-12-26, 23:27 UTC (commit 53eb9bf, which changed
only the Makefile's corner list and a printout; 20 minutes, the same table row for row) took 7,331 s
(user 7,245 s, sys 86 s): cal 40 x 45 to 66 s (2,255 s), thr 12 x 211 to 243 s (2,732 s), pam4 4 x
248 to 280 s (1,062 s), pytest 66 s. The budget of 7,200 s is missed by 131 s and stays open
(signoff/pending, ci_cpu_time; design failures, "CI: the sum of run times over the budget in the
machine's slow hours").

The CI runs of 2026-12-27 carry more work: the model bench on the whole slicer (about 100 to 120 s a
corner against 45 s, and the same again under its planted fault) and tcq, core_tcq and kick with the
step held to 5 ps. The run of 11:10 UTC (commit 619334c, 19 minutes, failed on the planted
trim-driver fault, design failures, the model note) took 6,073 s of CPU (user 5,998 s, sys 75 s),
the green CI run of 12:20 UTC (commit ce3087a, 19 minutes, slicer SIGNOFF PASS, core SIGNOFF OPEN)
6,164 s (user 6,086 s, sys 78 s), and the final CI run of 14:11 UTC (commit 4e35ab5, which shares
the model's block search between its decks; 20 minutes, green, the same table but for the model's
fourth digit) 6,457 s (user 6,382 s, sys 75 s): under the 7,200 s budget, so ci_cpu_time has left
the pending list. Less work took 7,242 to 7,549 s on 2026-12-26, so the machine's speed still moves
this figure by more than its margin.
