# Design failures

Each entry is a failure met while designing, with its cause and its fix. Unless an entry says
otherwise, its figures come from `signoff sim` runs of the named bench on 2026-12-25, on the
schematic, at the corner given. The block runs of trimdrv, caltg and clkbuf and the runs of the
first core used decks that were not kept, and only their figures are recorded here.

## trimdrv: the top trim bit lost a third of its weight

With minimum-size inverters on every bit, bit 5 kept only 69% of its ideal trim step at ss_cold, so
the code was not monotonic. The fall of P couples through the 32-unit capacitor into the driver's
output resistance, and the line moves with it. The driver widths now double with the bit, and every
bit keeps 97 to 99.9% of its step at all four corners.

## caltg: both switches of a gate conducted at each CAL edge

With the switch phases taken from CAL and one inverter, the same edge turned one switch on and the
other off, so both PMOS conducted for an inverter delay and briefly shorted T5 and T1 to T3. A
cross-coupled NOR pair now makes the phases break-before-make (a gap of 118 to 365 ps).

## clkbuf: 82 ps from CLK to CK at ss_cold

Symmetric inverters gave 82 ps into 30 fF at ss_cold in the block run, over the 80 ps budget. Both
stages were then skewed for the rising CK edge, which starts the decision: 62 ps at ss_cold and
ss_hot, with 129 ps for the falling edge, which only starts precharge. The output stage grew again
later for the larger precharge devices (see the threshold after a 0 and after a 1).

## Schematics: PMOS source and drain drawn the wrong way round

The kit's PMOS symbol has its source at the top and its drain at the bottom, the opposite of the
NMOS symbol, and the first caltg netlist had its PMOS drains on VDD. The labels were moved and every
device line of the netlists was checked.

## rtl bench: unknown-value checks read x where there was none

The bench's first run failed 33 checks. In Icarus 13, $isunknown on a concatenation returns 1 for
known values and stays 1 once it has seen an x, and $countones on a part-select inside a larger
expression miscounts. The bench now tests `^{...} === 1'bx` and counts votes in a loop.

## srlatch: the stored state loaded X and Y

The first core took X and Y straight into the NAND latch. A NAND input's load depends on the other
input, which is the stored state, so X and Y were loaded unequally and the threshold followed the
last decision. The schematic's note from that run gives 13 mV of hysteresis; the run itself was not
kept. Two inverters on each side then kept the state off X and Y.

## srlatch: 580 ps from clock to D at ss_cold

With the two inverters and the NAND latch, the slow edge of D passed four gates after X or Y fell,
and tcq read 580 ps at ss_cold and 556 ps at ss_hot against 450 ps. Driving the NAND latch straight
from X and Y, with X and Y on the grounded device of each stack, still gave 569 ps. The latch now
drives each output directly: D rises through a PMOS on X and falls through an NMOS on Y's inverter,
and DB the other way round, with a keeper for the precharge half. Each edge of D is one stage after
X or Y, and tcq read 442 ps at ss_cold. This departs from the NAND latch of the plan; the design
review records it.

## strongarm: X and Y stalled near 0.45 V at ss_hot

With 2 um cross-coupled PMOS, an input within a few millivolts of the threshold left X and Y both
near 0.45 V at the end of the clock-high phase at ss_hot, where the latch NMOS are barely on. Both
sides of the SR latch then pulled D and DB low, and the weak keeper had not resolved them before the
next edge, so trim found D at a third of the supply ("an undecided comparator inside the sweep").
The PMOS are now 4 um and the keeper 1 um and 0.5 um. A keeper of 0.6 um and 0.3 um, tried later for
10 ps, left one such decision undecided at ss_cold.

## Threshold after a 0 and after a 1 differed by 1.7 mV

The first full sign-off run on the direct-drive latch (2026-12-25) read the residual after a 0 and
after a 1 about 1.8 mV apart at every corner, and past 2.4 mV after a 0 at ss_hot. The nominal
slice, with no mismatch, showed 1.7 mV at tt in a run of the offset deck of the tests. There were
two causes. The PMOS driver on X sees D at its drain, so its gate load on X while X falls depends on
the stored state: with the PMOS gates moved behind a second inverter the difference fell to 0.2 mV
at tt, but tcq rose to 487 ps at ss_cold. At ss_hot that version still showed 3.1 mV, because the 3
um precharge devices left P and Q 125 mV short of VDD at the next edge and still 20 mV apart from
the last decision. The precharge devices of P and Q are now 8 um, and a PMOS capacitor of half the
driver's width on the opposite output gives X the same load in either state. The difference is now
within the 0.25 mV step of the sweep at tt and ss_cold and about 0.5 mV at ss_hot and ff_hot. The
larger precharge devices load CK more, so the clock buffer's output stage and the tail grew (14 um
each), and tcq reads 434 ps at ss_cold.

## caltg: the signal pair's gates kicked back harder than the reference pair's

The signal gates sit behind the 50-ohm line and the reference gates behind the mux alone, so the
kickback dipped the signal gates' common mode by about 65 mV and the reference gates' by 36 to 50
mV. The signal pair then had less transconductance than the reference pair, and the outer thresholds
moved outward by more than 9 mV at tt with a 100 mV reference. An rppd resistor of 216 ohm now sits
in series with each reference pin inside caltg, close to the line's 50 ohm plus the mux, and the
error fell to 0.46 mV in the same thr run (tt, 100 mV reference) on the first core.

## kick bench: the first deck read the kickback at a small input

The first kick deck held the input at 5 mV and read 0.7 mV of differential kickback at the pins. The
kick grows with the input, because the pair that wins pulls its drain down fastest, and at the top
PAM4 level (100 mV) it is 14.1 mV at tt (kick runs of 2026-12-25). The deck now holds the input at
that level, and the stretch row kickback is missed.

## The offset during calibration differs from the offset in use

In the sign-off run of 2026-12-25 the residual after calibration lay beyond 2 mV in some seeds at
every corner (tt seed 3 beyond the 2.2 mV window on both sides). Run again with the search's noise
switched off, tt seed 3 still ended at code 35, about two codes above the code that nulls the offset
measured with the gates on their pins, so the cause is not the noise. With the two 216-ohm reference
resistors of caltg shorted, the same seed measured +1.0 mV untrimmed in place of -1.0 mV and still
ended 1.8 mV off. The offset that the search nulls, with all four gates on the common mode through
caltg, is therefore not the offset in use, and the difference depends on mismatch. The kickback dips
the gates by 36 to 65 mV through source impedances that differ between the two modes. With 1 pF
added on each gate in a copy of the deck (an experiment, which no design could afford on the signal
gates), the same seed ended at code 33 and within 0.9 mV, so the kickback is a main cause. Not
fixed: the row residual_offset is pending, and the fix (kickback cancellation, or gate impedances
that are the same in both modes) belongs to the closing of corners and mismatch.