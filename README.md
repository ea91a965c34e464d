# gouda-slicer

gouda-slicer is a self-calibrating PAM4 decision slicer for the receive path of an optical link, on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 100 C). Three four-input StrongArm comparators,
clocked at 1 GHz, decide at 0 and at plus and minus two-thirds of a reference amplitude Vref (50 to
200 mV differential peak). At power-up a SystemVerilog controller nulls each comparator's offset
with a 6-bit MOS-capacitor trim on the comparator's internal nodes before the first symbol. The
thresholds come from an rppd ladder on the reference, so they follow Vref over a 4:1 range.

The comparator core (StrongArm, the two trim arrays and the SR latch) is drawn by a KLayout script
and signed off extracted; every bench of the slicer simulates that extracted core. The other blocks
(caltg, trimdrv, clkbuf, ladder) are transistor schematics, not drawn yet.

## Block diagram

```
 REFP -[50R]-+  ladder: 6 x rppd (about 500 ohm), 5 pF on each tap
 REFN -[50R]-+  T5 = mid + Vref/3    T3 = mid    T1 = mid - Vref/3
                     |                  |             |
 INP -[50R]--+-------+------------------+-------------+-------------------------
 INN -[50R]--+   slice2: RFP=T5 RFN=T1 -> D2 (+2/3 Vref)    D = 1 when
             |   slice1: RFP=RFN=T3    -> D1 (0)            V(INP)-V(INN) > V(RFP)-V(RFN)
             |   slice0: RFP=T1 RFN=T5 -> D0 (-2/3 Vref)
 CLK --------+   one slice:
                   INP,INN,RFP,RFN -> caltg -> 150R -> gates; while CAL all four gates go to T3
                   CLK -> clkbuf -> core: strongarm -X,Y-> srlatch -> D, DB
                   P,Q <- trimcap x2 <- trimdrv <- C[5:0], H
 slicer_ctrl: clk = CLK, rst_n, recal, d[2:0] -> cal, h, code[17:0], cal_done, saturated[2:0],
              symbol[1:0] (Gray), symbol_valid, bubble
```

| block | file | what it is |
|---|---|---|
| strongarm | xschem/strongarm.sch | signal pair and reference pair on one tail, PMOS precharge of P, Q, X and Y |
| trimcap | xschem/trimcap.sch | binary MOS capacitors, each bit its own device, and the half-step unit |
| srlatch | xschem/srlatch.sch | set-reset latch that drives D and DB directly from X and Y, with a keeper whose pull-downs X and Y cut |
| core | spice/core.spice, layout/core.py | strongarm, a trimcap on P and on Q, srlatch and a 75 fF capacitor on each gate; drawn |
| trimdrv | xschem/trimdrv.sch | trim drivers, TP from the code and TQ from its complement |
| caltg | xschem/caltg.sch | 2:1 mux of 48 um PMOS at each gate (the pin, or the common mode while CAL is high), 150 ohm after each mux, 200 ohm ahead of each reference input |
| clkbuf | xschem/clkbuf.sch | two skewed inverters |
| slice | spice/slice.spice | caltg, trimdrv, clkbuf and core; dpin, the load of a flip-flop's D pin |
| ladder | xschem/ladder.sch | six rppd segments with 5 pF on each tap |
| slicer | spice/slicer.spice | ladder and three slices; each DB ends on a flip-flop's D pin (dpin) and 16 fF of route, as D does at the logic |
| slicer_ctrl | rtl/slicer_ctrl.sv | start-up calibration and re-calibration on request, written for N comparators; the decoder |

Calibration runs the three comparators in parallel. Each trim bit is set MSB first, the decision in
flight is discarded, eight decisions are counted and the majority keeps or clears the bit (a tie of
four clears it). The half-step unit H is off (low) during the search, so that the search rounds,
and on (high) once the code is final. A final code of 0 or 63 raises `saturated`. CAL falls after
the last bit and cal_done rises ten cycles later, once the ladder's taps have settled: 79 cycles
from reset release. A request on recal holds the search at its reset values and drops cal_done and
symbol_valid; the search starts again when recal falls. The decoder registers the count of
comparators that decided 1 as a Gray-coded symbol (00, 01, 11, 10 from the lowest level) and raises
bubble when the decisions are not a thermometer code.

## Results

Every figure below comes from the CI run of 2026-12-27, 14:11 UTC (`.ci/run` on a clean clone of
commit 4e35ab5 with an empty HOME; its signoff part and signoff's table are in
doc/runs/signoff_slicer.txt and doc/runs/signoff_core.txt; verdicts SIGNOFF PASS for the slicer
and SIGNOFF OPEN for the core), over the corners tt, ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 100 C) and ff_hot
(1.32 V, 100 C), with the drawn core extracted (capacitance) in every slice and the other blocks as
schematics, except the offset shift between calibration and use, which `make cm-shift` records. The
datasheet (doc/datasheet.rst) gives every row with its corner, source and run.

| row | limit | figure | met |
|---|---|---|---|
| residual offset after calibration, 10 seeds a corner | 2 mV | 1.31 mV (tt seed 3); 40 of 40 within 2 mV | yes |
| offset on the common mode less offset in use (cal.cm_shift_mv, make cm-shift) | printed | -0.64 to +0.48 mV (ff_hot); within -0.40 to +0.50 mV at tt, ss_cold and ss_hot | |
| untrimmed offset sigma, 10 seeds (tt, ss_cold, ss_hot, ff_hot) | printed | 4.24, 4.04, 4.68, 5.33 mV | |
| untrimmed offset mean, 10 seeds (tt, ss_cold, ss_hot, ff_hot) | printed | 0.02, 0.21, 0.76, 0.24 mV | |
| trim reach from mid-code (tt, ss_cold, ss_hot, ff_hot) | 4 sigma and the mean (goal) | 26.7, 16.5, 22.1, 39.2 mV | yes, +0.14 mV at ss_cold, on these ten seeds (over thirty it falls short, see the datasheet) |
| outer threshold error, Vref 50 mV | 3 mV | 0.91 mV (tt) | yes |
| outer threshold error, Vref 100 mV | 4 mV | 1.33 mV (tt) | yes |
| outer threshold error, Vref 200 mV | 6 mV | 2.80 mV (ss_hot) | yes |
| clock to D, 5 mV past the slice's own threshold, 1 GHz, time step held to 5 ps | 450 ps | 443.8 ps (ss_cold), 410.1 ps (ss_hot) | yes |
| clock to D, 5 mV, 2 GHz (stretch) | 225 ps | no decision within the half period at tt, ss_cold and ss_hot; 206.6 ps at ff_hot | no, pending |
| kickback at the input, top PAM4 level (stretch) | 5 mV | 5.63 mV (ss_cold) | no, pending |
| PAM4 errors, 64 symbols after calibration, tt | 0 | 0 | yes |
| PAM4 errors, every corner | 0 | 0 | yes |
| cycles from reset release to cal_done | 100 | 79 | yes |
| power at tt, 1 GHz, decoding (worse of PRBS7 and levels 0 and 3 alternating) | 2 mW | 1.931 mW (alternating; 1.834 mW over PRBS7) | yes |
| input-referred noise (an estimate from .noise) | 1.5 mV | 1.03 mV (ff_hot) | yes |
| model threshold against transistors (the model against the whole slicer at the same corner) | 1.5 mV | 0.66 mV (ff_hot) | yes |
| RTL bench failures, unknown outputs after reset | 0, 0 | 0, 0 | yes |
| OpenROAD flow: route violations, setup and hold slack | 0, 0 ns, 0 ns | 0; +0.026 ns (slow Liberty corner); +0.120 ns (fast) | yes |
| core alone: clock edge at CK to D, 5 mV (project's own row) | 370 ps | 383.0 ps (ss_cold) | no, pending |
| core alone: DRC, LVS, area | clean, matched | clean, matched, 1398 um2 | yes |

signoff marks the slicer's rows "on the schematic" because caltg, trimdrv, clkbuf and the ladder
are not drawn; the core in every run is the extracted one.

![layout of the core](doc/core_layout.png)

The decisions of `make sim` (tt, extracted core; run of 2026-12-27 13:27 UTC, benches/run_tt.sh as
`make sim-pam4` runs it) are plotted in doc/pam4_decisions.png by `make decision-plot`: the line
carries PAM4 through calibration, and the three comparators decode it from cal_done on, 64 PRBS7
symbols and then 16 of levels 0 and 3 alternating, with 0 errors; the supply draws 1.834 mW over the
PRBS symbols and 1.931 mW over the alternating ones (limit 2 mW).

## Use

```
make sim            # the whole slicer calibrating and decoding PAM4 at tt; plots build/sim/pam4_decisions.png
make test           # pytest, the layout rule scripts, then signoff run on each configuration
make decision-plot  # doc/pam4_decisions.png from the last make sim's record
```

Each target that runs the project's Python first builds build/venv from requirements.txt (numpy,
pytest, matplotlib, klayout) and runs it there. The other tools are ngspice with XSPICE d_cosim,
xschem, KLayout (with the kit's PCells), Icarus Verilog, Yosys, the kit's OpenROAD flow, Python 3
with venv, and `signoff`, the sign-off command that this project needs and does not contain
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in signoff/pending with its reason. `.ci/run` installs the
system packages that are missing and runs `make test`: about 20 minutes on eight cores, and 6,457 s
of CPU (user plus sys) in the CI run of 2026-12-27, 14:11 UTC, within the project's budget of
7,200 s.

`make sim-NAME` runs one bench at tt on the extracted core into build/sim/NAME (for example
`make sim-tcq`), and `signoff sim signoff/slicer.toml NAME --corner ss_cold` runs it at another
corner with the extracted core. `make layout` draws the core into build/layout/core.gds, and `make
rules` runs the project's own scripts for the kit's rules LU.b and wide-metal spacing on it. `make
flow` takes slicer_ctrl through the kit's OpenROAD flow (flow/run.sh) and prints its route
violations and slack. The model bench (`python3 model/bench.py`, run by signoff as the bench
`model`) measures the model's parameters on the transistors at a corner and compares the model's
thresholds with the whole slicer's (one line, one ladder, three slices), every threshold after a 0
and after a 1; `make model-records` writes the model's residual statistics and symbol error ratio,
and `make datasheet-plots` the datasheet's curves and area.

The recorded runs, outside CI, simulate the extracted core (build/extracted/core.spice, from
`signoff extract`) and write their commands and figures, failures included, to doc/runs/:

| target | what it runs |
|---|---|
| `make crossings` | tcq, trim, noise and thr at 100 mV at the crossings of the supply and temperature ranges and of the passives against the transistors |
| `make thr-corners` | thr at 50, 100 and 200 mV at the sign-off corners, no mismatch (the datasheet's threshold curve) |
| `make thr-seeds` | thr at 200 mV over ten mismatch seeds at ss_cold and ff_hot |
| `make drift` | cal at -20 C and at 100 C, each code then held and measured at the other end, ten seeds at tt |
| `make slicer-residuals` | the whole slicer's three residuals over ten seeds at tt and ss_cold |
| `make cm-shift` | cal with its common-mode searches (the offset shift between calibration and use) over ten seeds at the four corners |
| `make tcq-overdrive` | tcq from 1 to 50 mV of overdrive at tt and ss_cold (the datasheet's clock-to-D curve) |
| `make core-map` | the core's sizing map: each benches/map/NAME.points on the schematic core with the drawn wiring, into doc/runs/core_map_NAME.txt |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf blocks |
| spice/ | core, slice and slicer |
| layout/ | the core's KLayout script and the two rule scripts |
| rtl/ | slicer_ctrl |
| model/ | the error-and-noise model, its bench and its records |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks, the d_cosim harnesses, the RTL bench and the recorded-run scripts |
| meas/ | measurement scripts that read the decks' records |
| signoff/ | the locked limits, the configurations of the slicer and of the core, and the pending list |
| tests/ | pytest, test records in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, design failures, the recorded runs and plots (scripts in doc/plots/) |
