cal: offset of the middle slice before and after calibration by its logic, in its place on the ladder
.param vdd=1.2 vcm=0.75 vref=0.1 noise=1m
.param per=1n tedge=0.5n
.param lsb=0.08m far=60m hold=0 held=32 common=0
.include ../spice/slice.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50
* the harness's step clock, falling 0.4 period after each rising edge
vstep step 0 pulse({vdd} 0 {tedge+0.4*per} 50p 50p {per/2-50p} {per})

* the ladder on the reference through 50 ohm each side; the slice sits at the middle slice's place,
* references and calibration level on T3
vrefp refps 0 {vcm+vref/2}
vrefn refns 0 {vcm-vref/2}
rrefp refps refp 50
rrefn refns refn 50
xladder refp refn t5 t3 t1 0 ladder

* bench dac: a 10-bit code about 0 by lsb (window +-40.9 mV, which the untrimmed search steps by two
* lsb; the residual searches use 6 bits of it by lsb, +-2.5 mV, beyond the residual's 2 mV, and the
* common-mode searches 7 bits, +-5.0 mV), or the conditioning
* levels +-far. It moves 200 ps after the step clock falls, and drives the line, or the source ahead
* of VCMP while CAL is forced high.
bdac dac 0 v=v(far)/{vdd}*(2*v(high)/{vdd}-1)*{far} + (1-v(far)/{vdd})*{lsb}*((512*v(a9)+256*v(a8)+128*v(a7)
+ +64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/{vdd}-512)
bline vd 0 v=v(dac)*v(line)/{vdd}
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
bphase phase 0 v=(4*v(p2)+2*v(p1)+v(p0))/{vdd}

* ahead of VCMP: the search's noise while the logic calibrates, and the dac on the common-mode search.
* The noise stands in for the slice's own, since devices are silent in transient: 1 mV rms, above the
* estimate of the noise bench (input-referred, from .noise). trrandom draws from the run's seed.
vnoise raw 0 dc 0 trrandom(2 {per} {tedge+0.75*per} {noise} 0)
rnoise raw smooth 1k
cnoise smooth 0 20f
bcm vcmp t3 v=v(smooth)*v(noise)/{vdd} + v(dac)*(1-v(line)/{vdd})

* the codes a run may hold in place of calibration (hold = 1), and the common-mode searches, which
* the recorded make cm-shift runs (common = 1) and sign-off leaves out for its CPU time
vhold holds 0 {vdd*hold}
vcommon commons 0 {vdd*common}
vheld5 held5 0 {vdd*(floor(held/32)-2*floor(held/64))}
vheld4 held4 0 {vdd*(floor(held/16)-2*floor(held/32))}
vheld3 held3 0 {vdd*(floor(held/8)-2*floor(held/16))}
vheld2 held2 0 {vdd*(floor(held/4)-2*floor(held/8))}
vheld1 held1 0 {vdd*(floor(held/2)-2*floor(held/4))}
vheld0 held0 0 {vdd*(held-2*floor(held/2))}

* calibration logic and the searches in Icarus; the logic's delays are the kit flip-flop's
aadc [clk step d holds commons held5 held4 held3 held2 held1 held0] [clk_d step_d d_d hold_d common_d h5_d h4_d h3_d h2_d h1_d h0_d] tolog
aharness [clk_d step_d d_d hold_d common_d h5_d h4_d h3_d h2_d h1_d h0_d] [cal_d h_d c5_d c4_d c3_d c2_d c1_d c0_d done_d noise_d
+ line_d far_d high_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d p2_d p1_d p0_d] harness
adac [cal_d h_d c5_d c4_d c3_d c2_d c1_d c0_d done_d noise_d line_d far_d high_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d
+ a2_d a1_d a0_d p2_d p1_d p0_d] [cals hs c5s c4s c3s c2s c1s c0s done noise line far high a9 a8 a7 a6 a5 a4 a3 a2 a1
+ a0 p2 p1 p0] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model harness d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_harness.vvp"] delay=200p
rcal cals cal 1k
rh hs h 1k
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k

xs vdd 0 clk inp inn t3 t3 vcmp t3 cal c5 c4 c3 c2 c1 c0 h d db slice

* D: a kit flip-flop's D pin (dpin) and 16 fF of route. The logic sits across from the middle of the three
* slices, so the farthest D runs about 100 um of Metal2 (0.155 fF/um); DB runs beside it to an equal
* load, since the latch's outputs load X and Y through their gates.
vddl vddl 0 {vdd}
xload d vddl 0 dpin
croute d 0 16f
xloadb db vddl 0 dpin
crouteb db 0 16f

* the gates and caltg's filter nodes start on the common mode, which the operating point needs at
* some seeds and corners
.ic v(xs.gp)={vcm} v(xs.xmux.mux_gp)={vcm} v(xs.gn)={vcm} v(xs.xmux.mux_gn)={vcm} v(xs.grp)={vcm}
+ v(xs.xmux.mux_grp)={vcm} v(xs.grn)={vcm} v(xs.xmux.mux_grn)={vcm}
.ic v(d)=0 v(db)={vdd}
* the run ends a quarter period after a clock edge: ending on the edge itself, where the
* clock's breakpoint meets the stop time, left ngspice a zero timestep (thr, ss_cold seeds 5 and 6)
.tran {per/4} {tedge+(125.25-77*hold+29*common)*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let vin = v(inp)-v(inn)
let source = v(vd)
let vcal = v(vcmp)-v(t3)
let d = v(d)
let phase = v(phase)
let done = v(done)
let h = v(h)
let common = v(commons)
let c5 = v(c5)
let c4 = v(c4)
let c3 = v(c3)
let c2 = v(c2)
let c1 = v(c1)
let c0 = v(c0)
wrdata record.txt clk vin source vcal d phase done h c5 c4 c3 c2 c1 c0 common vdd
.endc
.end
