# gouda-slicer

gouda-slicer is a self-calibrating PAM4 decision slicer for the receive path of an optical link, on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 100 C). Three four-input StrongArm comparators,
clocked at 1 GHz, decide at 0 and at plus and minus two-thirds of a reference amplitude Vref (50 to
200 mV differential peak). At power-up a SystemVerilog controller nulls each comparator's offset
with a 6-bit MOS-capacitor trim on the comparator's internal nodes before the first symbol. The
thresholds come from an rppd ladder on the reference, so they follow Vref over a 4:1 range.

This is the first cut: every block is a transistor schematic with estimated wire loads, nothing is
drawn yet, and the figures below come from schematics.

## Block diagram

```
 REFP -[50R]-+  ladder: 6 x rppd, 5 pF on each tap
 REFN -[50R]-+  T5 = mid + Vref/3    T3 = mid    T1 = mid - Vref/3
                     |                  |             |
 INP -[50R]--+-------+------------------+-------------+-------------------------
 INN -[50R]--+   slice2: RFP=T5 RFN=T1 -> D2 (+2/3 Vref)    D = 1 when
             |   slice1: RFP=RFN=T3    -> D1 (0)            V(INP)-V(INN) > V(RFP)-V(RFN)
             |   slice0: RFP=T1 RFN=T5 -> D0 (-2/3 Vref)
 CLK --------+   one slice:
                   INP,INN,RFP,RFN -> caltg -> gates; while CAL all four gates go to T3
                   CLK -> clkbuf -> core: strongarm -X,Y-> srlatch -> D, DB
                   P,Q <- trimcap x2 <- trimdrv <- C[5:0], H
 slicer_ctrl: clk = CLK, rst_n, d[2:0] -> cal, h, codes[17:0], cal_done, saturated[2:0]
```

| block | file | what it is |
|---|---|---|
| strongarm | xschem/strongarm.sch | signal pair and reference pair on one tail, PMOS precharge of P, Q, X and Y |
| trimcap | xschem/trimcap.sch | binary MOS capacitors, each bit its own device, and the half-step unit |
| srlatch | xschem/srlatch.sch | set-reset latch that drives D and DB directly from X and Y, with a keeper |
| core | spice/core.spice | strongarm, a trimcap on P and on Q, srlatch and the wire loads |
| trimdrv | xschem/trimdrv.sch | trim drivers, TP from the code and TQ from its complement |
| caltg | xschem/caltg.sch | 2:1 mux at each gate: the pin, or the common mode while CAL is high |
| clkbuf | xschem/clkbuf.sch | two skewed inverters |
| slice | spice/slice.spice | caltg, trimdrv, clkbuf and core |
| ladder | xschem/ladder.sch | six rppd segments with decoupled taps |
| slicer | spice/slicer.spice | ladder and three slices |
| slicer_ctrl | rtl/slicer_ctrl.sv | start-up calibration, written for N comparators |

Calibration runs the three comparators in parallel. Each trim bit is set MSB first, the decision in
flight is discarded, eight decisions are counted and the majority keeps or clears the bit (a tie of
four clears it). The half-step unit is on during the search so that it rounds, and off afterwards.
A final code of 0 or 63 raises `saturated`. Calibration takes 72 cycles from reset release.

## Results

Every figure below comes from the transistor schematics with estimated wire loads, in the CI run of
2026-12-25 on a clean clone (`signoff run signoff/slicer.toml`, verdict SIGNOFF OPEN), over the four
corners tt, ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 100 C) and ff_hot (1.32 V, 100 C). A row not
met stands in signoff/pending.

| row | limit | figure | met |
|---|---|---|---|
| residual offset after calibration, 10 seeds a corner | 2 mV | 2.2 mV or more (5 of 40 seeds beyond 2 mV) | no, pending |
| untrimmed offset sigma, 10 seeds (tt, ss_cold, ss_hot, ff_hot) | printed | 3.66, 3.43, 3.65, 3.55 mV | |
| trim reach from mid-code (tt, ss_cold, ss_hot, ff_hot) | 4 sigma (goal) | 23.9, 13.4, 20.7, 36.9 mV | no at ss_cold (margin -0.34 mV), pending |
| outer threshold error, Vref 50 mV | 3 mV | 1.25 mV (ff_hot) | yes |
| outer threshold error, Vref 100 mV | 4 mV | 2.25 mV (ff_hot) | yes |
| outer threshold error, Vref 200 mV | 6 mV | 3.94 mV (ff_hot) | yes |
| clock to D, 5 mV, 1 GHz | 450 ps | 434 ps (ss_cold) | yes, on the schematic |
| clock to D, 5 mV, 2 GHz (stretch) | 225 ps | no decision at tt, ss_cold and ss_hot | no |
| kickback at the input, top PAM4 level (stretch) | 5 mV | 14.1 mV (tt) | no |
| PAM4 errors, 64 symbols after calibration, tt | 0 | 0 | yes |
| PAM4 errors, every corner | 0 | 0 | yes |
| cycles from reset release to cal_done | 100 | 72 | yes |
| power at tt, 1 GHz, decoding | 2 mW | 1.75 mW | yes |
| input-referred noise (an estimate from .noise) | 1.5 mV | 0.60 mV (ff_hot) | yes |
| model threshold against transistors | 1.5 mV | no model yet | pending |
| RTL bench failures, unknown outputs after reset | 0, 0 | 0, 0 | yes |
| OpenROAD flow: route violations, setup and hold slack | 0, 0 ns, 0 ns | no flow yet | pending |

The decisions of `make sim` are plotted in docs/pam4_decisions.png: the line carries PAM4 through
calibration, and the three comparators decode it from cal_done on.

## Use

```
make sim     # the whole slicer calibrating and decoding PAM4 at tt; writes docs/pam4_decisions.png
make test    # pytest of the measurement scripts, then signoff run on each configuration
```

The tools are ngspice with XSPICE d_cosim, xschem, Icarus Verilog, Yosys, Python 3 with numpy,
pytest and matplotlib, and `signoff`, the sign-off command that this project needs and does not
contain (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in signoff/pending with its reason. `.ci/run` installs
what is missing and runs `make test`.

`make sim-NAME` runs one bench at tt into build/sim/NAME (for example `make sim-tcq`), and
`signoff sim signoff/slicer.toml NAME --corner ss_cold` runs it at another corner.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf blocks |
| spice/ | core, slice and slicer |
| rtl/ | slicer_ctrl |
| benches/ | ngspice decks, the d_cosim harnesses and the RTL bench |
| meas/ | measurement scripts that read the decks' records |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest, test records in cases/, planted faults in faults/ |
| doc/ | design review |
| docs/ | design failures and plots |
