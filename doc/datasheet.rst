gouda-slicer datasheet
======================

gouda-slicer is a self-calibrating PAM4 decision slicer for the receive path of an optical link, on
IHP SG13G2 with sg13_lv devices. Three four-input StrongArm comparators, clocked at 1 GHz, decide
at 0 and at plus and minus two-thirds of a reference amplitude Vref (50 to 200 mV differential
peak). The thresholds are taken from an rppd ladder on the reference, so they follow Vref over a
4:1 range. At power-up a SystemVerilog controller nulls each comparator's offset with a 6-bit
MOS-capacitor trim on the comparator's internal nodes P and Q before the first symbol.

The comparator core (StrongArm, the two trim arrays and the SR latch) is drawn and signed off
extracted. The other analog blocks (caltg, trimdrv, clkbuf and the ladder) are transistor
schematics that are not drawn yet. The controller is synthesised and routed by the kit's stock
OpenROAD flow (see the flow row below); its layout is not yet placed beside the analog blocks. Every
transistor figure below was simulated with the drawn core extracted (capacitance only)
and the other blocks as schematics, unless the row says otherwise.

Block diagram
-------------

::

    REFP -[50R]-+  ladder: 6 x rppd (about 500 ohm), 5 pF on each tap
    REFN -[50R]-+  T5 = mid + Vref/3    T3 = mid    T1 = mid - Vref/3
                        |                  |             |
    INP -[50R]--+-------+------------------+-------------+------------------------
    INN -[50R]--+   slice2: RFP=T5 RFN=T1 -> D2 (+2/3 Vref)    D = 1 when
                |   slice1: RFP=RFN=T3    -> D1 (0)            V(INP)-V(INN) > V(RFP)-V(RFN)
                |   slice0: RFP=T1 RFN=T5 -> D0 (-2/3 Vref)
    CLK --------+   one slice:
                      INP,INN,RFP,RFN -> caltg -> 150R -> gates; while CAL all four gates go to T3
                      CLK -> clkbuf -> core: strongarm -X,Y-> srlatch -> D, DB
                      P,Q <- trimcap x2 <- trimdrv <- C[5:0], H
    slicer_ctrl: clk = CLK, rst_n, recal, d[2:0] -> cal, h, code[17:0], cal_done, saturated[2:0],
                 symbol[1:0] (Gray), symbol_valid, bubble

Each slice holds caltg (a 2:1 PMOS mux at each comparator gate, then 150 ohm of rppd), trimdrv,
clkbuf and the core. The 50-ohm resistors in the diagram are the sources of the testbenches, not
part of the IP.

Pins
----

The analog macro ``slicer`` (hand-written SPICE subcircuit):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V nominal, ground
   * - CLK
     - input
     - Sampling clock, rail to rail. The rising edge starts a decision, the low phase precharges.
   * - INP, INN
     - analog input
     - Line, differential, common mode 0.75 V
   * - REFP, REFN
     - analog input
     - Reference amplitude Vref, differential, common mode 0.75 V. They drive the ladder (about
       2.9 kohm end to end). The two end segments are 50 ohm shorter than the others, so that a
       50-ohm source on each pin leaves T5 - T1 at two-thirds of the source's open-circuit Vref.
   * - CAL
     - input
     - High: all four gates of every comparator are connected to T3 and the line is cut off.
       Driven by ``cal``.
   * - H
     - input
     - Half-step trim unit on P, low during the search and high once the codes are final. Driven
       by ``h``.
   * - C2_5 to C2_0, C1_5 to C1_0, C0_5 to C0_0
     - input
     - Trim codes of slices 2, 1 and 0, MSB first. Driven by ``code[17:12]``, ``code[11:6]`` and
       ``code[5:0]``.
   * - D2, D1, D0
     - output
     - Decisions at +2/3 Vref, 0 and -2/3 Vref. D is 1 when V(INP) - V(INN) is above the
       threshold. The results hold for one flip-flop D pin and 16 fF of route on each output.
       The controller registers D on the next rising edge of CLK.

The calibration controller ``slicer_ctrl`` (SystemVerilog, parameters N = 3, BITS = 6, VOTES = 8):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLK
   * - rst_n
     - input
     - Asynchronous reset, active low. The release is synchronised: it reaches the registers at
       the third clock edge (two synchroniser stages, then a copy for each group of registers).
   * - d[2:0]
     - input
     - D2, D1, D0
   * - cal
     - output
     - To CAL. High from reset until the last trim bit is decided.
   * - h
     - output
     - To H
   * - code[17:0]
     - output
     - Trim codes, comparator k on ``code[6k+5:6k]``. Each code is 32 in reset.
   * - cal_done
     - output
     - High 79 cycles after the reset release, and high until the next reset
   * - saturated[2:0]
     - output
     - Comparator k's final code is 0 or 63 (trim out of range). Valid from the end of the search.
   * - symbol[1:0]
     - output
     - The decoded level, registered: the count of comparators that decided 1, in Gray code
       (levels 0, 1, 2, 3 as 00, 01, 11, 10)
   * - bubble
     - output
     - The decisions form no thermometer code (not 000, 001, 011 or 111); symbol then still
       carries the count of ones
   * - recal
     - input
     - Re-calibration request, synchronised in three cycles: while it is high the search is held at
       its reset values and cal_done and symbol_valid are low; the search starts again when it
       falls
   * - symbol_valid
     - output
     - symbol holds a decided level: high from the edge after cal_done rises, low from a request

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 100
     - C
   * - Clock frequency
     -
     - 1
     -
     - GHz
   * - Reference amplitude Vref, differential peak
     - 50
     -
     - 200
     - mV
   * - Input and reference common mode
     -
     - 0.75
     -
     - V

The results were simulated with a 50-ohm source on each input and reference pin, and CLK rail to
rail with 50% duty and 50 ps edges behind 50 ohm. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -20 C
     - worst case
   * - ss_hot
     - slow
     - 1.08 V
     - 100 C
     - worst case
   * - ff_hot
     - fast
     - 1.32 V
     - 100 C
     - best case

Calibration
-----------

Calibration starts at the release of rst_n and runs the three comparators in parallel. While CAL is
high, every comparator sees its four gates on T3, so the search nulls the comparator's own offset
and not its threshold, and the line may carry data. Each trim bit is decided MSB first by a majority
of eight decisions:

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
   * - Reset release synchronised; CAL high, H low, codes at 32
     - 3
   * - Per bit, six bits: set the trial bit, discard the decision in flight, count eight decisions,
       register the majority (a tie of four clears the bit), keep or clear the bit
     - 6 x 11 = 66
   * - CAL falls and H rises; the ladder's taps recover from the reference gates' charge
     - 10
   * - cal_done rises
     - 79 in all

The search runs with H low, so that it rounds, and H then adds half a step. A final code of 0 or 63
raises ``saturated``. The decisions are valid from cal_done on. Calibration holds at the temperature
at which it ran (see the drift row below); re-calibration on request (recal) runs the whole search again, and cal_done rises 79 cycles after the request falls.

Results
-------

The runs that made the figures:

- The sign-off run of the slicer, ``signoff run signoff/slicer.toml``, inside the CI run of
  2026-12-27, 14:11 UTC on a clean clone (commit 4e35ab5), verdict SIGNOFF PASS; its signoff part and
  table are in doc/runs/signoff_slicer.txt.
- The core's own sign-off run, ``signoff run signoff/core.toml``, inside the same CI run, verdict
  SIGNOFF OPEN (core_clk_to_q on the pending list); doc/runs/signoff_core.txt.
- The model's parameter files, copied from the model bench of the same CI run, and make
  model-records from them (2026-12-27, 14:31 UTC), with the untrimmed offset sigma of the same run.
- The recorded runs ``make thr-corners``, ``make thr-seeds``, ``make cm-shift``, ``make drift``,
  ``make slicer-residuals``, ``make crossings`` and ``make tcq-overdrive`` of 2026-12-27 (12:49 to
  13:27 UTC), on the extracted core of this release. Their commands and figures, failures
  included, are kept in doc/runs.

The sign-off table marks the rows "on the schematic" because caltg, trimdrv, clkbuf and the ladder
are not drawn; every slice in those runs holds the extracted core. Open rows stand on the pending list of the sign-off configuration with their best
figure. Source *extracted* means transistors with the drawn core extracted and the other blocks as
schematics.

.. list-table::
   :header-rows: 1
   :widths: 26 12 16 12 10 14 10

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Run
     - Met
   * - Residual offset after calibration, one slice with its calibration loop, 10 seeds a corner
     - 2 mV
     - 1.31 mV (40 of 40 within 2 mV)
     - tt, seed 3
     - extracted
     - slicer sign-off
     - yes
   * - Untrimmed offset, sigma of 10 seeds
     - printed
     - 5.33 mV (4.24, 4.04, 4.68, 5.33)
     - ff_hot (tt, ss_cold, ss_hot, ff_hot)
     - extracted
     - slicer sign-off
     -
   * - Untrimmed offset, mean of 10 seeds
     - printed
     - 0.76 mV (0.02, 0.21, 0.76, 0.24)
     - ss_hot (tt, ss_cold, ss_hot, ff_hot)
     - extracted
     - slicer sign-off
     -
   * - Trim reach from mid-code to the nearer end, less four sigma and the mean (goal)
     - 0 mV
     - +0.14 mV (reach 16.49 mV; 26.7, 22.1 and 39.2 mV at tt, ss_hot and ff_hot)
     - ss_cold
     - extracted
     - slicer sign-off
     - yes, on the ten seeds of sign-off
   * - The same over thirty seeds at ss_cold (sigma 4.49 mV, mean 0.47 mV)
     - 0 mV
     - -1.9 mV
     - ss_cold
     - extracted
     - bench runs of cal, seeds 1 to 30, 2026-12-27 (design failures, the clock-to-D note)
     - no
   * - Offset on the common mode less offset in use (cal.cm_shift_mv), 10 seeds a corner
     - printed
     - -0.64 to +0.48 mV (ff_hot); within -0.40 to +0.50 mV at tt, ss_cold and ss_hot
     - ff_hot
     - extracted
     - make cm-shift
     -
   * - Outer threshold error, Vref 50 mV
     - 3 mV
     - 0.91 mV
     - tt
     - extracted
     - slicer sign-off
     - yes
   * - Outer threshold error, Vref 100 mV
     - 4 mV
     - 1.33 mV
     - tt
     - extracted
     - slicer sign-off
     - yes
   * - Outer threshold error, Vref 200 mV
     - 6 mV
     - 2.80 mV
     - ss_hot
     - extracted
     - slicer sign-off
     - yes
   * - Outer threshold error, Vref 200 mV, 10 seeds at ss_cold and at ff_hot
     - 6 mV
     - 6.30 mV (5.01 mV at ff_hot, seed 10); 19 of 20 runs within 6 mV
     - ss_cold, seed 3
     - extracted
     - make thr-seeds
     - no, pending
   * - Clock to D, 5 mV past the slice's own threshold, 1 GHz, worse edge, time step held to 5 ps
     - 450 ps
     - 443.8 ps (410.1 ps at ss_hot, 256.0 ps at tt)
     - ss_cold
     - extracted
     - slicer sign-off
     - yes
   * - Clock to D, 5 mV, 2 GHz (stretch)
     - 225 ps
     - no decision within the 250 ps clock-high phase (206.6 ps at ff_hot)
     - tt, ss_cold, ss_hot
     - extracted
     - slicer sign-off
     - no
   * - Kickback at the input, top PAM4 level, behind 50 ohm (stretch)
     - 5 mV
     - 5.63 mV (4.35 mV at best)
     - ss_cold
     - extracted
     - slicer sign-off
     - no
   * - PAM4 symbol errors, 64 symbols after calibration, 200 mVppd, Vref 100 mV
     - 0
     - 0
     - every corner
     - extracted
     - slicer sign-off
     - yes
   * - Cycles from reset release to cal_done
     - 100
     - 79
     - every corner
     - extracted
     - slicer sign-off
     - yes
   * - Power, 1 GHz, decoding, the slicer's VDD (the logic is not included), the worse of PRBS7
       and levels 0 and 3 alternating
     - 2 mW
     - 1.931 mW (alternating; 1.834 mW over PRBS7)
     - tt
     - extracted
     - slicer sign-off
     - yes
   * - Input-referred noise, an estimate from .noise
     - 1.5 mV rms
     - 1.03 mV
     - ff_hot
     - extracted
     - slicer sign-off
     - yes
   * - Controller bench: failed checks, unknown outputs after reset
     - 0, 0
     - 0, 0
     - none (Icarus)
     - RTL
     - slicer sign-off
     - yes
   * - Core alone: clock edge at CK to D, 5 mV (the project's own row: 450 ps less the clock
       buffer's 80 ps)
     - 370 ps
     - 383.0 ps (181.2 ps at best)
     - ss_cold
     - extracted core
     - core sign-off
     - open
   * - Core alone: DRC, LVS
     - clean, match
     - no violation; 47 devices and 22 ports match
     - none
     - layout
     - core sign-off
     - yes
   * - Shortest benches at the crossings of the ranges: clock to D, threshold at 100 mV, noise,
       trim reach
     - 450 ps, 4 mV, 1.5 mV, none
     - 443.8 ps (slow, cold, typical passives); 1.22 mV (fast, hot, worst-case passives); 1.08 mV
       (fast, hot, worst-case passives); 16.4 mV (slow, cold, best-case passives); thr at fast, hot
       and low supply stopped on a collapsed timestep
     - crossings
     - extracted
     - make crossings
     - yes, for the 15 of 16 runs read
   * - Residual after calibrating at one temperature end and reading at the other, 10 seeds, tt
       process
     - printed
     - 3.28 mV (calibrated at 100 C, read at -20 C); 2.16 mV the other way; at the calibration
       temperature 2.47 mV at 100 C (over the residual's 2 mV, pending) and 1.35 mV at -20 C
     - tt process, seed 3
     - extracted
     - make drift
     -
   * - Residuals of the three slices in the whole slicer, 10 seeds at tt and at ss_cold
     - 2 mV
     - 1.33 mV (20 of 20 runs)
     - tt, seed 9
     - extracted
     - make slicer-residuals
     - yes, 60 of 60 slices read
   * - Model threshold positions against the transistors (the model against the whole slicer at the
       model's codes, each threshold after a 0 and after a 1, worst of the six)
     - 1.5 mV
     - 0.66 mV (0.54 mV at best)
     - ff_hot
     - model and extracted
     - slicer sign-off
     - yes
   * - Calibration residual over 20000 parts a corner (the model's)
     - printed
     - sigma 0.27 to 0.57 mV, worst 2.25 mV (one part of 80000 saturated, at ss_cold)
     - ff_hot
     - model
     - make model-records
     -
   * - Eye amplitude for a symbol error ratio below 1e-12 (the model's)
     - printed
     - 22.5 mV (12.0 mV at ss_cold)
     - ff_hot
     - model
     - make model-records
     -
   * - Controller in the kit's OpenROAD flow: route violations, setup slack, hold slack (slow and
       fast Liberty corners, 5% derate)
     - 0, 0 ns, 0 ns
     - 0; +0.026 ns; +0.120 ns
     - slow Liberty corner (setup), fast (hold)
     - flow
     - slicer sign-off
     - yes

One of the sixteen runs of make crossings (thr at fast, hot and low supply) stopped on a collapsed
timestep (design failures, "Benches: ngspice stopped with "timestep too small""), and stands in
doc/runs as a failure. Two recorded runs on mismatch seeds miss a limit for one part each: make
thr-seeds at ss_cold, seed 3 (6.30 mV against 6 mV), and make drift at the calibration temperature,
seed 3 at 100 C (2.47 mV against 2 mV). Both stand on the pending list (design failures,
"Mismatch runs: an outer threshold and a residual over their limits on one part each").

Curves
------

Each figure is written by a script in doc/plots (``make datasheet-plots``) from the records named in
its title.

.. figure:: thr_error.png

   Outer threshold error against reference amplitude at the four corners, no mismatch, and over ten
   mismatch seeds at 200 mV at ss_cold and ff_hot (make thr-seeds, 2026-12-27, 13:03 UTC). The slicer sign-off
   run prints only the worst corner and the range at each reference, so the
   twelve corner points come from a recorded run of the same bench at the same corners (make
   thr-corners, 2026-12-27, 12:54 UTC), which the script checks against the sign-off run's worst and
   least figures.
   Transistors, drawn core extracted. Script: doc/plots/thr_error.py.

.. figure:: tcq_overdrive.png

   Clock to D against overdrive, one slice with the drawn core extracted, trim held at mid-code
   and not calibrated, at tt and ss_cold (make tcq-overdrive, 2026-12-27, 13:27 UTC). The
   overdrive is taken past the slice's own thresholds after a 0 and after a 1, which the bench
   finds first by two searches; the worse edge is plotted. Script: doc/plots/tcq_overdrive.py.

.. figure:: core_layout.png

   The drawn core (StrongArm, the trim arrays on P and Q and the SR latch), 1397.8 um2, as drawn by
   its KLayout script.

.. figure:: model_residuals.png

   Residual offset after calibration over 20000 parts a corner, the model's, with the parameters
   that the model bench measured on the transistors at each corner and the untrimmed sigma of the
   sign-off run (make model-records; doc/runs/model_records.txt). Script: model/records.py.

.. figure:: model_ser.png

   Symbol error ratio against eye amplitude, the model's, from the residual statistics and the
   input-referred noise of each corner (make model-records). Script: model/records.py.

Area
----

The drawn core's area is the core sign-off run's (core.area_um2 = 1397.8 um2). The rest of the
slicer is not drawn, so its area is an estimate, printed by doc/plots/area.py (``make
datasheet-plots``). Each device of caltg, trimdrv, clkbuf and the ladder is taken as the bounding
box of the kit's PCell at its size. The sum of these boxes is a floor. The drawn core is 6.80 times
the sum of its own devices' boxes (205.5 um2), so the same ratio gives the area that the blocks
would take if drawn like the core. The ladder's three 5 pF MIM capacitors are taken at their PCell's
size in both columns. The logic is the cell area of the current slicer_ctrl as mapped by Yosys onto
the kit's standard cells (7809 um2, with the decoder, the bubble flag, re-calibration and the
register copies that close its timing at 1 GHz) plus
three flip-flops' area for the ends of DB at the logic's edge (158 um2), at an assumed 70% placement
utilisation (make datasheet-plots, 2026-12-27 13:34 UTC).

.. list-table::
   :header-rows: 1

   * - Block
     - Count
     - Floor (device boxes)
     - Estimate (at the core's ratio)
   * - core, drawn
     - 3
     - 4193 um2
     - 4193 um2
   * - caltg
     - 3
     - 1303 um2
     - 8859 um2
   * - trimdrv
     - 3
     - 207 um2
     - 1410 um2
   * - clkbuf
     - 3
     - 119 um2
     - 811 um2
   * - ladder, rppd
     - 1
     - 221 um2
     - 1503 um2
   * - ladder, 3 x 5 pF cmim
     - 1
     - 10408 um2
     - 10408 um2
   * - slicer_ctrl, an estimate
     - 1
     - 11381 um2
     - 11381 um2
   * - slicer, an estimate
     -
     - 0.028 mm2
     - 0.039 mm2

The logic and the ladder's capacitors each take more than a quarter of the estimate, and the three
caltg muxes, with their 48 um switches, the next largest share.
