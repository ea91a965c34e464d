Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the
specification followed once the first circuits were under way. Each finding below gives the failing
case, its severity, the fix (or the reason for none) and the test or run that shows it. Severity is
*high* where a binding row would be missed, *medium* where a margin or a claim would be lost, and
*low* where only a stretch row or the project's time is at stake. A figure from a run names it (all
runs of 2026-12-25, on the schematic); the others are hand estimates made while reading the plan.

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
       flow_setup and flow_hold (not built yet)
   * - R4
     - 1 GHz leaves about 0.4 ns of gates at the slow Liberty corner.
     - medium
     - Shallow pipeline: capture, vote counter, registered majority, code.
     - flow_setup (not built yet); pam4.cal_cycles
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
     - recorded run: thr at 200 mV over 10 seeds at ss_cold and ff_hot (not run yet)
   * - R8
     - Calibration holds only at its own temperature.
     - medium
     - Publish the drift; re-calibration on request.
     - recorded run: calibrate at one end, measure at the other (not run yet)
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

Run times
---------

Each bench's time for one run at tt, from the file times of the last sign-off run of 2026-12-25 on
the schematic (one ngspice thread a run, eight runs at once on eight cores), against the plan's
budget:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - One run at tt
     - Budget a run
     - Over budget
   * - tcq
     - 8
     - 4 s
     - 30 s
     -
   * - kick
     - 4
     - 17 s
     - 60 s
     -
   * - trim
     - 4
     - 51 s
     - 60 s
     -
   * - cal
     - 40
     - 84 to 99 s
     - 60 s
     - 1.4 to 1.7 times
   * - thr
     - 12
     - 404 to 525 s
     - 180 s
     - 2.2 to 2.9 times
   * - pam4
     - 4
     - 385 s
     - 300 s
     - 1.3 times
   * - noise
     - 4
     - 2 s
     - 20 s
     -
   * - rtl
     - 1
     - under 1 s
     - 60 s
     -

The whole slicer holds 315 sg13_lv devices (105 a slice) besides the flip-flops that load D, so thr
and pam4 cost about 2.4 s for every nanosecond simulated. The spec check of that run took 1323 s,
with thr's windows narrowed to the allowance and 2 mV more about each target (from 9 mV), which cut
its run time by a fifth. CI, run once on a clean clone with an empty HOME, took 23 minutes in all
(pytest 47 s, the spec check 1356 s), within the 30 minutes aimed at.

Trim strength
-------------

The trim's reach from mid-code to the nearer end, from trim in the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Half range
     - Step
   * - tt
     - 23.9 mV
     - 0.77 mV
   * - ss_cold
     - 13.4 mV
     - 0.44 mV
   * - ss_hot
     - 20.7 mV
     - 0.68 mV
   * - ff_hot
     - 36.9 mV
     - 1.20 mV

The strongest corner (ff_hot) is 2.76 times the weakest (ss_cold), over the 2:1 of the budget, and
the reach at ss_cold is under the 20 mV budgeted. With the untrimmed sigma of 3.43 mV at ss_cold,
the goal trim_cover_margin_mv is -0.34 mV, so it stands on the pending list.
