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
## The offset during calibration differed from the offset in use: the cause

The offset that the search nulls, with all four gates on T3, differed from the offset in use by -1.0
to +3.0 mV over eight seeds at tt, in a deck of the whole slicer that swept the middle slice's input
and then, with CAL held high and the code at 32, a source in series with VCMP (exploration runs of
2026-12-25; the deck was not kept, and cal now prints the same figure as cal.cm_shift_mv). Known
offsets of 5 mV placed on one input device, one reference device or one latch device moved the
difference by no more than the 0.25 mV step of that sweep, and with the mismatch of caltg's devices
switched off (the kit's mm_ok) the difference stayed within one step. The cause was therefore the
switches: each gate's kickback, 60 to 80 mV deep, flowed through a switch whose resistance differs
by about 1.5% from its neighbour's, mostly from the 2 nm length mismatch of a 0.13 um device, and
the use and calibration paths use different switches. Gate capacitors alone halved the difference.
Each gate now sits behind the same 150-ohm rppd after its mux, with a MOS capacitor (75 fF as drawn) on the
gate in the core, and the switches are 48 um PMOS (their resistance mismatch scales as 1/W). The
difference then stayed within one step over eight seeds at tt.

## Outer taps pulled in when CAL fell

When CAL falls the reference gates of the outer slices move from T3 to T5 and T1 and take their
charge from the taps. On the first landing T5 - T1 sat 4.1 mV low at 200 mV, 3 ns after CAL fell,
and recovered with the 16 ns time constant of the 23 k ladder and its 5 pF capacitors; with the
gate capacitors above the dip grew to 9.6 mV (exploration runs of 2026-12-25 with both outer slices
and the ladder). The ladder is now 500-ohm segments, so the taps recover in about 2 ns, with the
two end segments 50 ohm shorter so that the bench's 50-ohm reference source leaves T5 - T1 at two
thirds of the open-circuit reference. The logic raises cal_done ten cycles after CAL falls, when
0.14 mV of the dip is left; calibration takes 78 cycles.

## srlatch: the NAND latch missed clock to D in three attempts

The review asked for the specification's NAND SR latch back. Three attempts were run at ss_cold on
the schematic with D loaded by a flip-flop pin and route, each above the 450 ps limit before any
layout capacitance (tcq-style decks, exploration runs of 2026-12-25):
1. NAND pair with X and Y on the grounded devices and an output inverter on each side, on the
   first landing's comparator with the gate capacitors: 705 ps; a grid of NAND and inverter sizes
   gave 641 ps at best.
2. The comparator resized first (a grid of 64 sizings of the latch pair, precharge and tail; the
   fastest regenerated at 313 ps), then the NAND sizes again: 549 ps (528 ps at ss_hot).
3. An output stage that pulls D up from the inverted set node and down from the reset node, so
   that D's rise skips the second NAND: 570 ps on the worse edge.
At ss_cold X and Y both fall to about 0.45 V and regenerate slowly from there, and a NAND input
switches only once X is well below that level; the direct-drive latch turns D on as soon as X
passes about 0.6 V. The direct-drive latch therefore stays.

## srlatch: larger drivers made the threshold depend on the last decision

Drivers of 4 um and 3 um for a flip-flop pin and 16 fF of route cut clock to D by about 40 ps at
ss_cold, but the threshold after a 1 then sat 4.75 mV below the threshold after a 0 at ss_hot
(-1.0 mV at ss_cold), against -0.5 mV for the first cut's sizes in the same deck, a sweep up and
then down of one slice with estimated layout loads (exploration runs of 2026-12-25). Near
metastability X and Y both fall to mid-supply, both output drivers conduct, D and DB sag, and the
sag couples back into X and Y through the drivers' gates. Larger compensation capacitors made it
worse (-7.25 mV at 4 um). The first cut's sizes are back.

## Faster comparator sizings raised the offset to 6.4 mV sigma

A 6 um, 0.18 um latch pair with a 28 um tail decided 20% sooner at ss_cold, but the untrimmed
offset sigma over ten seeds rose from about 4 to 6.4 mV at tt and 7.4 mV at ss_cold, beyond what
the trim can reach (exploration runs of 2026-12-25). The latch pair keeps 10 um; its length went
from 0.25 to 0.2 um, the tail from 14 to 20 um and the clock buffer grew by half.

## Unequal loads on D and DB put 10 mV of offset into the comparator

With a flip-flop pin and 16 fF on D and nothing on DB, the slice's threshold at mid-code sat 10.3 mV
high at ss_cold (trim deck, exploration run of 2026-12-25), because the direct-drive outputs load
X and Y through their gates. DB now carries the same load as D: it runs beside D to the logic and
ends on an equal pin.

## Layout: the drawn core added 60 to 100 ps of clock to D at the slow corners

The first drawn core carried 35 fF of wiring on each of P and Q, 15 fF on X and Y and 5 to 6 fF on
SI and RI, against 2 to 3 fF estimated, and the slice's tcq with the extracted core read 530 ps at
ss_cold (signoff sim of tcq, 2026-12-25). Before the nets of each differential pair were twisted
at the axis, the extracted core carried 10.9 mV of offset and decided the same way at +-5 mV.
Removing or adding capacitors in copies of the extracted netlist showed that total capacitance is
the wrong measure: at ss_cold 1 fF from X to SI cost about 36 ps, 1 fF between X and Y about 16 ps,
1 fF more on P than on Q about 30 ps, and 1 fF from P to ground almost nothing. The latch region
was then packed into one row above a single channel, nets that switch against each other were kept
0.7 um apart or shielded, CK was brought up the axis, the pull-downs of the latch were moved beside
their inverters, and the core was redrawn for the smaller input pairs: 1398 um2, P and Q 29.7 fF, X
and Y 9.9 fF, SI and RI 2.7 fF, left and right within 0.16 fF on every pair. The slice's clock to
D with the extracted core is 491 ps at ss_cold, and the core alone 435 ps (signoff sim of tcq and
signoff run of core.toml, 2026-12-25). The schematic alone gives 450 ps in the slice at ss_cold,
so the row clk_to_q is not closed by layout; it stands in signoff/pending.

## The drawn core kept part of the last decision at ss_hot

With the drawn core extracted, cal at ss_hot read the residual after a 1 between 1.0 and 3.2 mV
below the residual after a 0 on every seed (2.1 to 3.0 mV; 0.9 to 1.4 mV at ss_cold, 0.2 to 0.5
mV at tt and ff_hot), and ss_hot seeds 5 and 2 ended at -2.94 and +2.06 mV (signoff run of
2026-12-25 on the first drawn core). The schematic core gave 0.4 to 0.7 mV in the same bench and
seeds, and a slow ramp through the threshold (no strong decision before the trial) gave 0.5 mV on
the extracted core, so the memory came from the strong conditioning decisions: with the layout's
wiring on P, Q, X and Y the precharge had not brought the nodes back when the next evaluation
began, and the side that had fallen started lower. Copies of the extracted netlist and of the
layout were run at ss_hot, seed 5 (benches/recorded.sh runs of cal, 2026-12-25):

| precharge of P and Q, of X and Y | clock buffer | after 1 less after 0 at ss_hot | clock to D, ss_cold | slice power, tt |
|---|---|---|---|---|
| 6 um, 4 um (first drawn core) | as drawn | -2.80 mV | 491 ps | |
| 12 um, 8 um (netlist copy) | as drawn | -0.16 mV | 503 ps | |
| 6 um, 8 um (netlist copy) | as drawn | +0.75 mV | 491 ps | |
| 6 um, 4 um | first stage pulls up twice as hard | -0.86 mV | | |
| 9 um, 6 um (drawn) | as drawn | -0.37 mV (seeds 2, 4: -0.25, -0.28) | 501 ps | 705 uW |
| 9 um, 4 um (drawn) | as drawn | -1.73 mV (seed 2: -1.97) | 502 ps | 696 uW |
| 9 um, 4 um (drawn) | two thirds the size | -3.52 mV (seed 2: -4.40) | 524 ps | 658 uW |
| 6 um, 6 um (drawn, kept) | as drawn | +0.17 mV (seeds 2, 4: +0.36, +0.43) | 492 ps | 686 uW |

The slice's power came from a deck of one slice with a supply for each block and the input
toggling every cycle. The precharge devices of X and Y are now 6 um, drawn as taller fingers so that
the latch row keeps its length. The full sign-off run with 9 um on P and Q read 2.0006 mW in pam4
at tt, over the 2 mW limit, which is why P and Q kept 6 um; two thirds of the slice's power is
the core's switched capacitance and a third the clock buffer charging the tail's and the precharge
devices' gates.

## The trim covered four sigma at ss_cold in no sizing until its bits were drawn in fingers

The goal trim_cover_margin_mv asks the trim's reach from mid-code to cover four sigma of the
untrimmed offset at every corner; ss_cold binds, where the capacitive trim is weakest (its weight
follows the input pairs' overdrive). Recorded states:
1. First landing: reach 13.4 mV at ss_cold against four sigma of 13.7 mV (sigma 3.43 mV), margin
   -0.34 mV; the trim 2.76 times stronger at ff_hot (signoff run of the first landing).
2. Faster comparator sizings (above): sigma 6.4 to 7.4 mV, far beyond the reach.
3. Input pairs halved in width for less kickback (the cause of the offset shift between the two
   modes), trim bits each a single device at 0.16 um: reach 15.6 mV at ss_cold and 36.2 mV at
   ff_hot (2.3 times), sigma 4.34 to 4.90 mV, margin -1.77 mV (signoff run of 2026-12-25 on the
   drawn core); with the dpin loads on D and DB, 15.4 mV and -1.97 mV (CI run of 2026-12-26,
   02:31 UTC).
The trim cannot be made stronger to close the goal: covering 4 x 4.34 mV with room for the scatter
of a 10-seed sigma (about a fifth) needs some 21 mV at ss_cold, so 49 mV and a step of 1.6 mV at
ff_hot, whose half step and the 1.0 mV mode shift seen there already reach the 2 mV residual. A
seventh trim bit, or input pairs large enough for a sigma near 3.5 mV with the kickback held down
otherwise, would be needed; the goal stays on the pending list.
4. The core map (below): the resized core reaches 15.4 mV at ss_cold with a step of 1.12 mV at
   ff_hot (ratio 2.30), and its untrimmed sigma reads 3.38 mV at ss_cold over cal's ten seeds, but
   the goal now also takes the untrimmed mean, which cal reads at 3.0 to 4.2 mV over the corners
   (the trim bench's offset search read 0.4 mV at ss_cold over twenty seeds on the same core, so
   the mean belongs to the slice in its place on the ladder): -1.12 mV (signoff run of 2026-12-26,
   17:40 UTC). The map holds no point with a ratio below 2.2 and the trim drivers as they are, so a
   reach of 4.8 sigma plus the mean at ss_cold costs a step above the residual's 1.4 mV budget at
   ff_hot; with long-nmos trim drivers (ratio 1.95) the drivers' own mismatch added about 0.5 mV of
   sigma and 2 mV of mean in the map.
5. Trim bits 2 to 5 drawn as fingers four units wide and the row-end dummies as poly alone (map run
   doc/runs/trim_fingers.txt): P and Q 8 fF lighter, so the same units weigh more. In the signoff
   run of 2026-12-26, 19:20 UTC the reach at ss_cold is 16.16 mV, the untrimmed sigma 3.44 mV and
   its mean 1.64 mV there, and the goal reads +0.76 mV (met), with a reach of 36.6 mV at ff_hot
   (ratio 2.27) and residual_offset at most 1.80 mV (ff_hot, seed 4). A 10-seed sigma scatters
   by about a fifth, some 2.8 mV in four sigma at ss_cold, so the margin does not hold that room:
   another draw of ten seeds could still miss the goal.

## Trim: its weight at ff_hot stays about twice that at ss_cold

A reach near 23 mV at ss_cold with a step of at most 1.4 mV at ff_hot needs the trim's weight at
ff_hot at most 1.9 times that at ss_cold; the drawn trim gives 2.40. Core map runs of 2026-12-26
(benches/map/trim.points, doc/runs/core_map_trim.txt: the schematic core with the drawn core's
wiring; the drawn core was not redrawn), ratio of the reaches at ff_hot and ss_cold:
- Unit length: the weight follows L less 0.08 um (2.3 mV of reach at ss_cold per 10 nm); the
  ratio falls slowly (2.48 at 0.13 um, 2.40 at 0.16, 2.35 at 0.19, 2.21 at 0.24), since the
  longer unit's lower threshold keeps its on state inverted later in P's fall at ss_cold and lets
  its off state invert near the top at ff_hot. At 23 mV (0.19 um) the step at ff_hot is 1.72 mV.
  Width: none (2.37 at 0.2 um).
- Device and terminal: pgate 2.75, nchan 2.84, pchan 2.79 (the last two with the units'
  diffusion on P also leave 1.4 mV of hysteresis at ss_hot and add 48 to 58 uW); pacc, a pmos
  whose well, source and drain ride on the bit's line, 0.79, but its accumulation and inversion
  nearly cancel (1.7 mV of reach; 2.97 at 0.32 um, and of the other sign at 0.13 um).
- A fixed load on P and Q that inverts earlier at the fast corners (pmos 6 x 0.5 um, gate on P):
  2.29, with 80 uW more, 14 ps more at ss_cold and 1.3 mV of hysteresis at ss_hot.
- A resistor in series with each bit, its value over the bit's units: ideal, 45 kohm a unit gives
  1.93 (1.73 where the units share their diffusions), but no drawn element of that value is small
  enough: rhigh (about 33 squares) carries some 1.6 fF to the substrate against the unit's 0.4 fF
  of gate, and its temperature coefficient nearly doubles it at ss_cold; a MOS channel (0.15 x 2 um)
  about 4 fF.
- The bits' drivers as the series element (their nmos 1 to 2 um long, a unit's width per unit,
  short and narrow pmos, TQ from its own first inverter so that the long gates stay off TP):
  2.00 to 2.13, 1.95 to 2.02 where the units share their diffusions. The lines dip as P falls,
  which keeps the on units inverted at ss_cold (reach up) and takes weight off at ff_hot. With the
  drivers' pmos at 0.0375 um a unit (floored at 0.15 um) the step from code 31 to 32 at ss_cold is
  1.8 steps wide; with 0.075 to 0.15 um a unit, 1.2 to 1.5 (0.64 to 0.92 at ff_hot; the drawn trim
  0.93 and 1.10; by hand, the trim bench at codes 32, 31 and 63). The long gates load the code
  lines (about 100 fF on bit 5 at 1.5 um); drivers written with TQ from TP and long pmos left the
  first trial of a search before the code settled.
Best found (map): units 0.15 x 0.19 um sharing diffusions, driver nmos 1.5 um, pmos 0.075 um a unit:
22.2 mV at ss_cold, step 1.38 mV at ff_hot (ratio 1.95), 26.7 and 33.5 mV at ss_hot and tt, clock to
D +0.3 ps, slice power +5 uW. Open: the ratio of 1.9 at 23 mV needs about 0.05 more than the trim
alone gave, or a lower sigma.

## One seed at ff_hot ends at 2.04 mV

On the final circuit 39 of 40 seeds calibrate within 2 mV; ff_hot seed 7 ends at 2.04 mV after a 0
and 1.80 mV after a 1 (signoff run of 2026-12-25). At ff_hot the trim's step is 1.17 mV; that seed's
search ended 1.4 mV off on the common mode (a majority vote of eight decided the last bit the wrong
way under the injected noise), and the offset shift between the two modes added -0.56 mV. Attempts
on residual_offset, each a signoff run: the first landing (5 of 40 beyond 2 mV), the gate filter
with 48 um switches and smaller input pairs (the mode shift within about 1 mV, but 4 of 40 beyond
at ss_hot and ff_hot through the precharge, above), and the precharge of X and Y at 6 um (1 of 40).
Once the flip-flops that loaded D and DB gave way to the two devices that D drives (dpin), every
seed calibrated within 2 mV, worst 1.32 mV at ff_hot seed 10 (CI run of 2026-12-26, 02:31 UTC):
the residual of such a seed turns on one vote near a decision boundary, and the changed load moved
it. The row is met, but with little margin at ff_hot.

## Benches: ngspice stopped with "timestep too small"

On the drawn core one cal run (tt, seed 10) and one thr run (ff_hot, 200 mV) of the signoff run
stopped with "timestep too small", the step at 3e-22 s, under xtrtol 7; both ran through without
xtrtol and at 5. Under xtrtol 5 three of the forty cal runs of make drift then stopped the same way
(bench runs of 2026-12-26). The step had collapsed between breakpoints that the XSPICE bridges set
a hair apart; ngspice's minbreak of 0.1 ps merges them. With xtrtol 5 and minbreak the thr run and
the three drift runs ran through, as did all forty runs of make drift again; the cal run was tried
at xtrtol 5 alone and at 7 with minbreak, and ran through each time. The configurations use xtrtol 5 and minbreak 0.1 ps.
On the resized core (below) pam4 at ff_hot stopped the same way at 47.7 ns in a signoff run of
2026-12-26 (17:40 UTC), and again alone. Run alone with one setting changed at a time, minbreak 1
ps, xtrtol 3 or 7, abstol 1e-11 and rshunt 1e12 each ran it through with 0 errors and the same power
to 0.001 mW; gmin 1e-11 and maxord 2 did not. The configurations now use minbreak 1 ps, which merges
breakpoints closer than a fiftieth of the benches' 50 ps edges.
With minbreak 1 ps the collapse still comes back now and then: under xtrtol 7, seed 10 of make drift
at -20 C stopped at 2.7 ns (twice, 2026-12-26 22:35 UTC), and under xtrtol 5, once cal's residual
searches went to 6 bits, seed 5 at -20 C stopped at 109.8 ns in its residual search (make drift,
2026-12-26 23:10 UTC), where the 7-bit searches had run the same seed through at 20:45 UTC. Both
CI runs of 21:38 and 22:44 UTC ran all their 64 long runs through. Not fixed: the drift run stays
in doc/runs/drift.txt as a listed miss, and a CI run that meets the collapse fails.

## flow: setup missed by 0.056 ns at the slow Liberty corner

The first pass of slicer_ctrl through the kit's OpenROAD flow at 1 GHz missed setup at the slow
Liberty corner (1.08 V, 125 C) with the 5% derate by 0.056 ns (flow bench in the CI run of
2026-12-26, 02:58 UTC); hold (+0.123 ns) and routing (0 violations) were met. The flip-flops' own
clock to Q and setup take about 0.6 ns of the period and the clock tree's derate and skew about
0.05 ns more, so only about two gates fit between registers, and none of them behind a fan-out
buffer.

Cause, read from the slow corner's worst paths (build/flow, 2026-12-26): the reset synchroniser's
last stage drove the reset pin of every register through two buffers and missed the recovery time
by 0.06 ns; the run flag, the update strobe and the ring's hold (stopped) each drove eight to
fourteen gates through a buffer; the binary vote counter's carry took three gates; the code
register's mux took the majority through a buffer. Besides, the recal synchroniser's first stage
fed five second-stage copies, so a metastable request could have released the groups a cycle
apart.

Fix, in three steps, each checked by a run of flow/run.sh in a work folder of its own (runs of
2026-12-26; the slack is the worst of the slow and fast corners):
1. A third synchroniser stage, repeated per group of registers, for the reset release and for
   recal (each copy samples a settled second stage); the slot ring runs on after the search;
   copies of the run flag (searching) and of the strobes: -0.008 ns.
2. The vote counter as a thermometer code that stops at the majority, without the register
   enables that synthesis turned into muxes, and the resizer's setup margin at 0.02 ns: +0.019 ns.
   At a margin of 0.05 ns the hold repair stalled and hold failed at the slow corner by 0.06 ns.
3. Per-comparator copies of update, arming and the run flag, the re-calibration request split
   for the end of the search (restart_end), and the majority held three times (upper and lower
   half of the code, saturation flags): +0.032 ns setup, +0.121 ns hold, 0 routing violations
   (+0.020 ns with the resizer's setup margin at 0). Two runs of the same inputs gave the same
   slack to the last digit.
A fourth try, which folded the majority into a per-bit clearing strobe, failed by 0.11 ns: the
majority's logic then drove six registers through a buffer; it was dropped. The synchroniser
stage adds one cycle to the calibration (79 cycles in the RTL bench); the RTL bench's
synchroniser depth follows the design (three edges).

## Benches: a zero timestep at the stop time

After the controller's synchroniser grew by a stage (see the flow's setup above), two thr runs of
make thr-seeds (ss_cold, seeds 5 and 6; 2026-12-26, 05:40 UTC) stopped at 136.55 ns, the stop
time, with "Timestep too small; timestep = 0: trouble with node clk". Every long bench ended its
transient exactly on a rising clock edge, where the clock's breakpoint and the stop time meet;
whether ngspice is then left a zero step depends on how the time sums round, so any change to the
run's events could bring it out. Fix: thr, cal, pam4, trim, residuals and the model's block and
slicer decks end a quarter period after the edge; the measurement scripts already drop the last
clock edge as unfinished, so they read the same decisions. tcq, kick and core_tcq, short and
without the logic, keep their ends (their measurement would take one edge more).

## thr-seeds: one search refused at ss_cold (seed 8, then seed 4, then seed 6)

In make thr-seeds of 2026-12-26 (05:40 and 06:11 UTC, the controller that meets setup), the run at
ss_cold, seed 8 gives no figure: in the search of the lower threshold after a 0, the first trial,
five cycles after cal_done, stayed undecided 0.5 mV below the highest trial decided 0, so the
undecided trials spread over 1.0 mV, and the measurement (meas/record.py) refuses spreads over the
0.5 mV of a metastable zone. With the controller before it, one cycle earlier, the same seed read
within the limit. Likely cause, not shown: the first trials still see the taps recovering from
CAL's fall (thr.tap_left_mv reads up to 1.2 mV at cal_done). Not fixed: the run stays in
doc/runs/thr_seeds.txt as a listed miss; the 0.5 mV rule is kept. make thr-seeds again on
2026-12-26 at 10:34 UTC (trapezoidal integration with xmu 0.45, searches by two lsb, and the search
rule of "A search with undecided trials read the middle of a wide bracket" below; its records were
not kept, since the integration method was dropped) read seed 8 (3.02 mV) but refused seed 4 at
ss_cold: in the search of the lower threshold after a 1, an
undecided trial lies 0.06 mV below the highest trial decided 0, and the rule for undecided trials
outside the bracket takes the span of the whole bracket with them; the bracket was 1.02 mV wide,
since the harness had read an earlier undecided trial as a 1, so the span was 1.08 mV. Open: that
rule should take the undecided trials' own span, as the rule inside the bracket now does. On the
resized core with the trim bits in fingers (make thr-seeds, 2026-12-26 20:55 UTC) seed 8 reads 2.70
mV and seed 4 1.28 mV, and seed 6 at ss_cold is refused the same way: in the search of the lower
threshold after a 1, an undecided trial at -135.084 mV lies 0.007 mV below the highest trial
decided 0 (-135.077 mV), and the lowest 1 is at -133.910 mV, so the span is 1.17 mV. It stays in
doc/runs/thr_seeds.txt as a listed miss; the rule is unchanged.

## A search with undecided trials read the middle of a wide bracket

Comparing two integration methods on cal at ss_cold (2026-12-26, 09:00 to 09:50 UTC, ten seeds
each), the untrimmed offset of seed 2 read 2.99 mV with one and 1.47 mV with the other, with the
same mismatch. The trials showed why: near the crossing the comparator at ss_cold is often still
undecided a period after the edge, the harness's search reads such a trial as whichever level its
bridge sees, and so may move away from the crossing; the bracket between the highest trial decided
0 and the lowest decided 1 then stayed wide (0.04 to 2.91 mV), and meas/record.py dropped the
undecided trials inside it and read the bracket's middle. Fix: undecided trials inside the bracket
mark the crossing, and the search reads the middle of their span (a span over the 0.5 mV of a
metastable zone is refused, as outside the bracket). The same records then read 2.87 and 2.67 mV.
Two cases in tests/test_meas.py hold the rule (a wide bracket with the undecided trials near one
end; undecided trials 0.7 mV apart).

## CI: the sum of run times over the budget in the machine's slow hours

The same design and decks summed 6,100 s (CI run of 2026-12-26, 06:37 UTC) to 8,330 s (07:25 UTC)
of run time, against a budget of 7,200 s. ngspice's own statistics (cal at tt, seed 1) put 88 s of
a 97 s transient in loading the devices: about 300 PSP instances a slice, of which the extracted
trim arrays are 142 (one per unit capacitor, dummies included), over 50,000 Newton iterations.
Tried in this stop (bench runs of 2026-12-26, 08:25 to 11:05 UTC):
1. Trapezoidal integration in place of gear: a fifth fewer timepoints and Newton iterations, and as
   close to a reltol 1e-4 run as gear (cal at ss_cold, seed 7: the reference read an untrimmed
   offset of 5.37 mV and a residual of 0.41 mV with either method; trapezoidal with xmu 0.45 at
   reltol 1e-3 read 5.29 and 0.44 mV, gear 5.77 and 0.66 mV). Dropped: it stopped more long runs
   with the collapsed timestep of R29 (pure trapezoidal 4 of 108 recorded runs, xmu 0.45 4 of 92,
   against gear's 1 of 108 in the same targets), and a run that stops fails CI. The stops came at
   different runs under each setting and any small change of setting moved them, and raising the
   Newton limit (itl4 30 and 100) did not help: Newton fails to converge at the smallest step.
2. Shorter searches where the resolution is not the figure's limit: cal's untrimmed search by two
   lsb of its dac (9 bits, 0.16 mV steps, two cycles fewer) and thr's four searches by two lsb (7
   bits, 0.08 to 0.13 mV steps, six cycles fewer): kept, about 5% of the sum. thr and pam4 then
   end one spare edge after the last decision they read (three and two idle cycles fewer; the
   records of the CI run of 11:06 UTC, cut at the new stop times, read the same figures).
Not taken: a residual search of 6 bits (8 cycles fewer in cal), which would halve the resolution of
the tightest row's figure; and trim arrays drawn with fewer, wider devices, which would cut every
bench by about a third (the units merged as m=N ran a cal run in 75 s against 118 s side by side)
but trade the unit capacitors' matching for simulation time. The machine's speed also moved by
far more than the cut: the twelve thr runs of make thr-corners, eight at a time with gear, took 179
to 205 s at 06:05 UTC and 301 to 386 s at 11:46 UTC with six cycles fewer, and the CI runs of 11:06
and 11:58 UTC summed about 12,050 and 13,090 s (the design review's run times). Open.
3. The trim bits drawn in fingers four units wide (a third of the core's instances gone) brought a
   cal run at tt to about 65 s. The signoff run of 2026-12-26, 19:20 UTC then took 7,964 s of CPU
   (user and sys of make signoff): cal 40 runs 2,620 s, thr 12 runs 2,581 s, pam4 4 runs 1,091 s,
   the flow 635 s, the model 351 s with its planted fault, tcq 293 s with its planted fault, trim
   128 s, kick 70 s, the core's runs 54 s, noise 26 s (each run's time from its folder). Two cuts
   (this stop, bench runs of 2026-12-26 from 20:10 UTC): the flow's detailed routing spent 26
   iterations on one Metal3 spacing violation between VDD and code[7]; at 30% core utilisation in
   place of 35% it routes clean at the third, 303 s of CPU for the whole flow against 635 s, with
   setup and hold slack still positive. cal's common-mode searches (29 of 158 cycles), which give
   cal.cm_shift_mv and no row, moved to the recorded make cm-shift: 65 s against 76 s for cal at
   tt, seed 1, with the same figures. Tried and dropped, each on cal at tt, seed 1, side by side:
   KLU (66.0 s against 67.4 s), minbreak 0.1 ps (no faster), abstol 1e-10 with vntol 1e-5 (3% fewer
   Newton iterations), saving only the vectors that the record needs (1.5%), and the harness's step
   clock made digital (a fifth fewer timepoints but no less time, and the searches fell out of
   step). Device loading is 84% of a run's time (ngspice's own statistics), so only fewer device
   instances or fewer simulated cycles shorten the benches. The CI run of 2026-12-26, 21:38 UTC
   (commit 86f3792, 20 minutes) took 7,242 s of CPU (user 7,157 s, sys 85 s), 42 s over the budget.
4. xtrtol 7 in place of 5 ran cal at tt 10% and thr 7% faster (bench runs of 2026-12-26, 22:05 UTC)
   but was dropped: in make drift with it, seed 10 at -20 C stopped twice with "timestep too small"
   (3e-22 s at 2.7 ns), the collapse that minbreak had cured at xtrtol 5, and thr at ss_hot and 200 mV
   read 3.12 mV against 2.57 mV (make thr-corners, 22:18 UTC). Taken instead, neither moving a
   sign-off figure beyond its fifth digit: cal's residual searches by 6 bits (+-2.5 mV by 0.08 mV,
   still beyond the 2 mV row; a residual past the window reads as its edge and fails; cal at tt,
   seed 1 read 1.07649 mV against 1.07644 mV; in make drift, whose dac steps by 0.16 mV, one
   reading moved by one step and one run stopped, see the timestep note), and one OpenBLAS thread for the project's Python, whose numpy otherwise started a
   thread a core in each of the eighty-odd measurement scripts (0.6 s of CPU against 0.08 s for the
   import alone). Shortening the untrimmed search as well was dropped: it moves calibration two
   cycles earlier against the bench's noise, which drew another code (cal at tt, seed 1: code 32
   against 30). The CI run of 2026-12-26, 22:44 UTC (commit bb694c1, 21 minutes, the same figures
   row for row) then took 7,549 s of CPU (user 7,459 s, sys 90 s): its cal runs took 48 to 66 s
   against 47 to 73 s an hour before, but its pam4 runs 266 to 279 s against 213 to 235 s, so the
   machine's speed moved by more than the cuts gave. The final CI run of 23:27 UTC (commit 53eb9bf)
   took 7,331 s (user 7,245 s, sys 86 s). Open: at this machine's speed a CI run needs
   some 7,200 to 7,600 s, and holding the budget at its slow hours needs about a sixth less. What
   is left is structural: fewer device instances in the extracted core (bit 5 of each trim array is
   still eight fingers and bit 4 four, the input pairs six fingers each, with their eight end
   dummies on the inputs), which would need the core drawn again and signed off, or fewer
   simulated cycles in thr and cal, whose searches are at the resolution their rows need.
5. The CI runs of 2026-12-27, with more work in them (the model bench on the whole slicer, the timed
   decks at a 5 ps step), took 6,073 s (11:10 UTC) and 6,164 s (12:20 UTC) of CPU, within the
   budget, so the item has left the pending list; the design review's run times give both. No cut
   was made for it, so the margin rests on the machine's speed, which has moved by a fifth before.

## Power: 2.03 mW at tt when every comparator toggles

The power row was read over the 64 PRBS7 symbols of pam4 alone, which toggle only 1.32 of the three
outputs a cycle in the run below, and read 1.93 mW at tt. The worst pattern, levels 0 and 3
alternating, toggles all three every cycle. pam4 now sends 16 such symbols after the PRBS ones and
power_mw is the worse pattern's: 1.929 mW over PRBS, 2.030 mW over the stretch's last 15 cycles
(its first, which follows a PRBS symbol, draws 1.867 mW), with 0 errors over all 80 symbols
(benches/run_tt.sh benches/pam4.sp, tt, extracted core, 2026-12-26 14:19 UTC). The row misses its
2 mW limit by 0.03 mW. Fix: the resized core (below, "Core map: one sizing for clock to D, power
and the trim's reach"), whose 0.2 um pairs and lighter latch bring the slice down by about 30 uW:
1.952 mW at the alternating pattern in the signoff run of 2026-12-26, 17:40 UTC, and 1.890 mW
(1.794 mW over PRBS) with the trim bits in fingers (signoff run of 2026-12-26, 19:20 UTC).

## Core map, comparator group: sizings that failed or came out badly

Map runs of 2026-12-26 (benches/map/core_map.py on benches/map/comparator.points, results in
doc/runs/core_map_comparator.txt): the schematic core with the drawn core's wiring, not a redrawn
core. None of these sizings was adopted; the drawn core is unchanged.
1. Latch NMOS at 5 um, or at 0.13 um or 0.3 um long: one or two of 20 seeds at ss_cold stopped the
   offset search with "an undecided comparator away from the crossing" (points ln5, ln_l13,
   ln_l30), and clock to D was no better (500, 540 and 512 ps against 493 ps at ss_cold). The cause
   was not looked into; the latch NMOS stay 10 um at 0.2 um.
2. Precharge devices below 6 um kept part of the last decision: X and Y at 3 um gave 4.1 mV of
   hysteresis at ss_cold and 9.7 mV at ss_hot, at 4 um 1.0 and 1.7 mV; P and Q at 4 um -1.5 and
   -4.5 mV. CK falls about 150 ps after CLK at ss_cold, so precharge has about 400 ps. Making CK
   fall sooner (the output NMOS of the clock buffer at 9 um) won back only part of it (0.9 and 0.7
   mV; -0.6 and -2.7 mV). All four stay at 6 um.
3. Pairs of 30 um kept the last decision on P and Q at ss_hot (-2.6 mV at 0.3 um long, -1.2 mV at
   0.2 um), since P and Q carry more capacitance. P and Q precharge at 8 um brought it to -0.09 mV
   for 9 uW more.
4. Clock buffer removed (CK wired to CLK) or kept for the tail alone: 439 and 468 ps at ss_cold, but
   1.9 and 2.4 to 2.8 mV of hysteresis at ss_cold and a mean offset 2.4 to 4 mV higher. The
   buffer's slow fall holds the evaluation until about 650 ps after the edge. On CLK's own phase
   evaluation ends at 500 ps, and within about 1.3 mV of the threshold D still lies between 0.5
   and 0.9 V when precharge begins (ck_none_b, tcq record at ss_cold with the core's nodes saved),
   so the keeper holds the last decision. With the tail alone buffered, the slice also drew 707 uW
   against 618, because the tail stays on through the buffer's fall delay while precharge has
   begun. Neither was adopted. Even with the fastest StrongArm sizes mapped, the core on CLK still
   read 0.57 mV at ss_cold (cand_speed_none).
5. Output stage of the clock buffer split, each output device behind its own first stage so that
   no current flows through the output stage: 624 uW against 618. The buffer's power goes into
   charging its nodes, not into that current. Dropped.
6. The first half-size buffer point (ck_half) stopped on a parse error: the map script read every
   override as BASE's type, and 7.5 is not an integer. It now reads whole numbers as integers and
   anything else as a float, and the point ran again as ck_half_b.

## Latch map: faster latch stages left D undecided near the threshold

In the core map of the SR latch (doc/runs/core_map_latch.txt, runs of 2026-12-26; schematic core
with the drawn core's wiring), several faster points failed trim or offset searches on undecided
trials. These were: the keeper removed (4 of 10 offset seeds); a keeper gated through 0.3 um enables
on SI and RI (trim at ss_cold and one seed); pull-ups stacked with enables on SI and RI (every run);
and 4 um pull-ups with inverter pmos of 2.5 or 3.5 um (trim at ss_cold). Near the threshold, X and Y
stay near mid-supply to the end of the evaluation half at ss_cold and ss_hot. Inverters skewed
harder then raise SI and RI together, and both outputs fall. At precharge the keeper must then
resolve D and DB from both low. A weak keeper, or one whose pull-ups are off during evaluation
(enabled by SI and RI, or by CK), leaves them short of a logic level at the next edge. The decision
it reaches then need not follow the input: one point at ss_hot showed two undecided zones 0.2 mV
apart. Some refusals also come from the search's rule for undecided trials outside its bracket
(the open item of "thr-seeds" above). In one trim run at ss_cold, two undecided trials 0.16 mV
apart were refused.

A sweep at code 32 in 0.01 mV steps (benches/map/window.sp, core_map.py --windows) now measures the
span left undecided. The drawn sizes give 140 uV at ss_cold and 10 uV at ss_hot. The half-size,
gated and clocked keepers give 190 to 430 uV at one corner or both, and inverter pmos of 3.5 um
give 220 to 380 uV at ss_hot. Fix, in the map only: the ncut keeper (pull-downs cut by X or Y
falling, pull-ups plain, 1 um or more), with inverter pmos of 2 um (or 2.5 um with 2 um keeper
pull-ups). These give 30 to 110 uV. The drawn core is unchanged.

## tcq: the overdrive was applied about 0 V

tcq applied +-5 mV about 0 V at code 31 with H = 1, so with the drawn core's own offset of about 1
mV one edge saw some 4 mV past the threshold and the other 6 mV, and the slower one came out
optimistic. tcq now finds the slice's threshold after a 0 and after a 1 first, by two bench searches
at 1 GHz (benches/tcq_harness.sv), and then alternates 5 mV above the first and 5 mV below the
second, each decision after an opposite one; the measurement refuses an overdrive off 5 mV by more
than 0.25 mV. On the same drawn core at ss_cold the old bench read 492 ps and the new one 509 ps
(benches/recorded.sh runs of 2026-12-26, 14:20 UTC, extracted core). At 2 GHz the searches still run at 1
GHz, since at ss_cold no decision ends within the half period, and the overdrive is read at the
bench's source, since the pins still carry part of the last kick at the edge (4.6 mV past the
threshold at ss_cold, 5.4 mV at tt).

## Core map: one sizing for clock to D, power and the trim's reach

Each earlier fix had moved one figure at the expense of another, so the core's sizing was mapped
against all of them together (make core-map, benches/map/*.points, results in doc/runs/core_map_*.txt;
runs of 2026-12-26). A map point is the schematic core written out flat with the drawn core's
extracted wiring added net by net; at each point it runs tcq at ss_cold and ss_hot, trim at ss_cold
and ff_hot, the untrimmed offset at code 32 over mismatch seeds at ss_cold and one slice's power at
tt with every decision opposite to the last. On the core as it stood the map read 493 ps at ss_cold
against the drawn core's 509 ps, 7% less power and 5% more reach (core_map_reference). Findings:
1. Clock to D at ss_cold was mostly X and Y regenerating from about 0.55 V, where both latch pairs
   are barely on at 1.08 V, and then the SR latch's drivers fighting while the winning node climbed
   back. Drivers of 3 um with inverters of 2 um and a keeper whose pull-downs X and Y cut (ncut)
   gave 52 ps at both slow corners with the undecided span at code 32 within 0.1 mV (core_map_latch).
   A gated keeper and wider inverters were faster still (433 ps) but left up to 0.38 mV of input
   undecided at ss_hot; drivers behind inverters that trip below the winner's dip (buffered) were
   117 ps slower, 610 ps (core_map_main).
2. Latch pmos of 6 um (15 ps) and pairs at 0.2 um long (14 ps, 40 uW less, 1.7 mV less kickback, but
   about 7% more sigma in the map) (core_map_comparator). A smaller clock buffer saves power only at
   the cost of clock to D and of hysteresis at ss_hot.
3. The trim's reach at ff_hot over ss_cold stays 2.2 to 2.5 over every size and device type
   mapped; only long-nmos trim drivers brought it to 1.95, at more mismatch (core_map_trim, and the
   note above).
4. The drawn wiring is as large a term as any size: with the wiring of X and Y cut to 30% the chosen
   sizes gain 27 ps at ss_cold, with that of P and Q halved 18 ps, 36 uW and 3.3 mV of reach, with
   the latch's inner nets halved and X and Y at 70% 31 ps (core_map_redrawn, on the redrawn core's
   own wiring).
Chosen and drawn (same floorplan, layout/core.py): pairs 15 um x 0.2 um, latch pmos 6 um, trim unit
0.15 x 0.17 um, SR latch as in 1 with compensation capacitors of 0.75 um. On the extracted core tcq
reads 437.5 ps at ss_cold and 409 ps at ss_hot, slice power 633 uW, reach 15.4 mV at ss_cold and step
1.12 mV at ff_hot (map run r_drawn). In the signoff run of 2026-12-26, 17:40 UTC: clk_to_q 437.5
ps (limit 450, met), power 1.952 mW (limit 2 mW), residual_offset 1.48 mV. Not reached: the aims of
405 ps and 1.8 mW, which the map puts behind a tighter drawing of X and Y and of P and Q (item 4),
and the goal (the trim note above). The threshold after a 0 sits 1.0 mV above that after a 1 at
ss_hot on the drawn core (0.46 mV in the map): narrower compensation capacitors took it only to 0.84
mV (0.5 um) and 0.76 mV (0.35 um) in copies of the extracted netlist, so they stay 0.75 um. The
offset shift between calibration and use at ff_hot was checked in the map before drawing, on the
point with the gated keeper: -0.64 to +0.48 mV over ten seeds, residual at most 1.40 mV
(doc/runs/core_map_cal_ff_hot.txt); on the drawn core it reads -0.56 to +0.64 mV (signoff run of
2026-12-26, 17:40 UTC).
The trim bits were then drawn as fingers four units wide (the trim note above), which took 8 fF
off P and Q. In the signoff run of 2026-12-26, 19:20 UTC: clk_to_q 432.0 ps at ss_cold and 404.0 ps
at ss_hot (limit 450), the core alone 371.7 ps at ss_cold against the project's own 370 ps (pending),
power 1.890 mW at the alternating pattern and 1.794 mW over PRBS (limit 2), residual_offset 1.80 mV
at ff_hot (limit 2) and the goal +0.76 mV. The offset shift between calibration and use reads -0.65
to +0.56 mV at ff_hot over the ten seeds in the same run, over the plan's 0.3 mV but inside the
residual. Of the aims, 405 ps is reached at ss_hot only, and 1.8 mW over PRBS only.

## The planted clock-to-D fault went unseen once the core was drawn

The fault for clk_to_q drew the tail ten times too long in the strongarm schematic. Every slicer
bench simulates the drawn core extracted, so the patch never reached tcq: with clk_to_q met, the
signoff run of 2026-12-26 (17:40 UTC) read 437.5 ps under the fault as without it. The fault now
sits in a block that stays a schematic, the clock buffer (its first-stage nmos ten times too
narrow): 557 ps at ss_cold and 527 ps at ss_hot in bench runs of 2026-12-26.

## 2 GHz: no decision within the half period below ff_hot

At 2 GHz precharge begins 250 ps after the edge. The resized core decides in 255 ps at tt, 437.5 ps at
ss_cold and 409 ps at ss_hot at 1 GHz, so at 2 GHz D does not follow the input at those corners and
the stretch row clk_to_q_2ghz reads the half period; ff_hot gives 186 ps (signoff run of 2026-12-26,
17:40 UTC), and 184.6 ps with the trim bits in fingers, whose core decides in 252 ps at tt, 432 ps at
ss_cold and 404 ps at ss_hot at 1 GHz (signoff run of 2026-12-26, 19:20 UTC). Not fixed: the stretch
row stays on the pending list.


## Model: its outer thresholds sat 2.1 to 3.3 mV inside the slicer's

The model bench compared the model with three slices that each had their own searched input and
their own 50-ohm pair, the arrangement from which model_blocks gives the model its parameters, so
the two agreed (0.33 mV). In the slicer the three slices share INP and INN behind one 50-ohm source
on each pin. Compared with that slicer at the model's codes, each threshold searched after a 0 and
after a 1, the model missed model_threshold at every corner: 2.82 mV at tt, 2.75 at ss_cold, 3.28
at ss_hot and 2.86 at ff_hot (limit 1.5; signoff sim of the bench model, 2026-12-27). At tt the model
gave 64.52 and -65.10 mV where the slicer read 66.88/67.34 and -67.78/-67.30 mV, and the middle
threshold agreed within 0.33 mV.

Cause. Each slice pulls the shared line toward its own threshold, more the further the line is from
it, so at an outer threshold the other two slices hold the line back and the source has to go
further out. The model had no such term, and neither had the deck it was compared with.

Fix. The model now carries a line pull: comparator k decides at the source at its own threshold plus
pull times the sum of its distances to the other two. The pull comes from a block deck of its own,
benches/model_line.sp: two whole slicers at code 32 with H low, each on a line and a ladder of its
own, searched at the upper and at the lower threshold. It read 0.0099 to 0.0132 over the corners,
about 2.4 mV at each outer threshold at 100 mV, and the model then agreed within 0.56 mV at tt, 0.45
at ss_cold, 1.30 at ss_hot and 0.80 at ff_hot (the same runs with the pull, 2026-12-27). At ss_hot
the slicer's thresholds after a 0 and after a 1 lay about 1.1 mV apart, and the model, which has no
memory of the last decision, sat at the after-0 side.

On the resized core (the clock-to-D note below) three more faults of the bench showed:
1. The line block's first decision after the start can be wrong. At ss_hot it sent the upper search
   5 mV the wrong way, which its later steps (6 mV of reach) could not undo, so the pull read 0.0048
   against about 0.011 elsewhere and model_threshold 1.38 mV. The searches now begin after two idle
   periods (0.53 mV at ss_hot). The block deck's searches carried the same hazard in a copy of the
   same subcircuit; both decks now include one, benches/search.spice, with the idle periods (the
   block thresholds moved by under 0.01 mV).
2. Under the planted trim-driver fault, model_blocks stopped at ff_hot with a timestep of 2e-22 s
   (CI run of 2026-12-27, 11:10 UTC), so the row gave no value there and the fault went unseen. The
   block decks now hold the step to 20 ps, at which the same deck ran through and no slower.
3. Under the same fault the comparison's trials after a 1 that followed another comparator's trial
   met no 1, and at ff_hot the upper comparator gave no 1 even at +100 mV. Every trial now follows a
   conditioning symbol at +-vref, and a search whose comparator never gives its history there reads
   as the conditioning level, beyond which its threshold lies.
In the CI run of 2026-12-27, 12:20 UTC the pull reads 0.0099 to 0.0135 and model_threshold 0.61 mV at
tt, 0.64 at ss_cold, 0.54 at ss_hot and 0.66 at ff_hot; under the fault 2.81 mV at tt, ss_cold and
ss_hot (the search window's edge) and 31.3 mV at ff_hot.

## tcq: a long time step hid 33 ps of clock to D

Every deck gave ngspice tstep = per/4 and no maximum step, so it took steps of 40 to 50 ps while the
latch regenerated, and gear integration then overstated the growth of the regenerating pair. tcq
at ss_cold read 432.0 ps (falling D; 416.5 ps rising). With the step held to 5 ps it reads 465.1 ps,
and 465.6 ps at 2.5 ps (bench runs of tcq at ss_cold on the extracted core, 2026-12-27): clk_to_q
is missed by 15 ps. The same step moved the core's own clock to D at ss_cold from 371.7 to 399.8 ps
(400.6 ps at 2.5 ps), the kickback at ss_cold from 5.53 to 5.42 mV (5.43 mV at 2.5 ps), and
clk_to_q_2ghz at ff_hot from 184.6 to 206.5 ps (signoff sim of tcq, kick and the core's tcq at each
corner, 2026-12-27). The threshold searches hardly move (thr at ss_hot, 200 mV: 2.569 mV against
2.558 mV with a 5 ps step), so only the timed decks, tcq, core_tcq and kick, hold the step to 5 ps.

## Clock to D at ss_cold: the core resized and the latch's inner tracks moved

With the step held to 5 ps, clk_to_q read 465.1 ps at ss_cold (the note above). A probe of the same
run (ss_cold, the extracted core) put CK at 52 ps after the edge at CLK, P and Q at half supply at
127 ps, X and Y through mid-rail at 218 and 255 ps and 10% of VDD apart at 294 ps. The loser then
took until 374 ps to pass 0.3 V and its inverter's output until 391 ps to pass half supply, while
the winner, which had dipped to 0.54 V, was back at 0.7 V only at 397 ps. D's falling edge, through
the pull-down on RI against the pull-up on X and the keeper's pmos, passed half supply at 465 ps.

The sizes were mapped first with the fine step (make core-map POINTS=fine_step,
doc/runs/core_map_fine_step.txt). No single size gave the 15 ps: larger latch devices or drivers
were slower, and a smaller X and Y precharge kept the last decision (3.9 mV between after a 0 and
after a 1 at ss_hot with 4 um). The SR latch inverters at 2.5 um pmos and
0.375 um nmos gave 7 ps, a tail of 26 um 4 ps and of 30 um 6 ps, and a wider clock buffer 1 to 2 ps;
with the latch's inner wiring (SI, RI and the core's part of D and DB) halved the map read 18 ps
less, with X's and Y's cut to 70% 10 ps. On copies of the extracted core (bench runs of tcq at
ss_cold, 2026-12-27) every capacitor of SI and RI halved gave 13 ps, of D and DB 6.5 ps, of X and Y
17.5 ps, of P and Q 8.6 ps (and 1.9 mV more trim reach), while an inverter between the latch and
each of D and DB cost 39 to 51 ps. Then on the drawn core, one change at a time (tcq at ss_cold):

| change | clock to D |
|---|---|
| as committed | 465.1 ps |
| SR latch inverters 2.5 um pmos, 0.375 um nmos | 458.1 ps |
| SI and RI on tracks just under the pmos row instead of the channel | 454.4 ps |
| tail 26 um in 13 fingers | 449.2 ps |
| P and Q links between the two outer input devices instead of outside the row | 448.8 ps |
| P and Q precharge 5 um in two fingers, clock buffer's first-stage nmos 22 um | 443.8 ps |

Tried and left out: X on a second track over the pmos row (455.1 ps against 454.4, with more X-SI
coupling), L8 beside its inverter (455.1 ps), P and Q precharge at 4 um (1.4 mV between after a 0
and after a 1 at ss_hot), the clock buffer's output pmos at 26 um (3 ps for 22 uW a slice) and both
its stages 50% wider (438 ps for 51 uW a slice, about 2.1 mW at tt), over the power limit.

In the CI run of 2026-12-27, 12:20 UTC clk_to_q reads 256.0, 443.8, 410.1 and 207.6 ps at tt,
ss_cold, ss_hot and ff_hot, and the rows that could move hold: power 1.931 mW at the alternating
pattern (1.834 mW over PRBS7), residual_offset 1.31 mV (tt, seed 3), the goal +0.14 mV at ss_cold,
the outer thresholds 0.91, 1.33 and 2.80 mV, noise 1.03 mV (ff_hot) and zero PAM4 errors. Of the
listed misses, the kickback reads 5.63 mV at ss_cold (5.42 mV with the fine step before, 4% more),
clk_to_q_2ghz 206.6 ps at ff_hot (206.5 ps) and core_clk_to_q 383.0 ps at ss_cold (399.8 ps).

The goal's margin fell from +0.76 to +0.14 mV, though the reach at ss_cold rose from 16.16 to 16.49
mV, because the ten seeds' untrimmed sigma rose from 3.44 to 4.04 mV. The kit draws mismatch per
device instance, in the netlist's order, so any change to the core's devices gives the ten seeds new
draws. Over thirty seeds (bench runs of cal at ss_cold, 2026-12-27) the core as committed before
read a sigma of 4.84 mV and a mean of 2.41 mV, the resized core 4.49 and 0.47 mV. Neither reach
covers four sigma and the mean of that larger draw (21.8 and 18.4 mV), so the goal holds on the ten
seeds that sign-off runs, not on the part population.

## Mismatch runs: an outer threshold and a residual over their limits on one part each

The recorded runs on the resized core (2026-12-27, from 12:49 UTC) give new mismatch draws, since
the kit draws mismatch per device instance in the netlist's order. Two of them miss a limit on one
part each:
1. make thr-seeds: the outer threshold at 200 mV reads 6.30 mV at ss_cold, seed 3, against 6 mV
   (upper +6.30 and +6.25 mV, lower -4.99 and -4.82 mV after a 0 and after a 1, so the reference
   pair acts about 4% weaker than the signal pair on that part). The other 19 runs read at most
   5.54 mV. Over seeds 1 to 20 at ss_cold (the ten more as bench runs of thr, 2026-12-27) the rms
   error reads 3.25 mV on the resized core and 3.04 mV on the core as committed before (19 read),
   whose worst was 4.66 mV, so the row holds for the typical part and not for every part on either
   core.
2. make drift: calibrated and read at 100 C with tt devices, seed 3 (untrimmed -5.28 mV) ends at
   code 34 with 2.47 mV after a 0 and 2.01 mV after a 1, against the residual's 2 mV. The votes at
   the trial codes 36 and 35 split near evenly under the bench's 1 mV of noise, so both bits were
   cleared. The four sign-off corners read at most 1.31 mV over their ten seeds each.
Both stand on the pending list. Not fixed: the outer thresholds under mismatch are the open review
item on the model's threshold statistics with per-comparator mismatch.
