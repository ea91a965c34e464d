thr: outer thresholds of the whole slicer from the first symbols after calibration, reference vref
.param vdd=1.2 vcm=0.75 vref=0.1
.param per=1n tedge=0.5n
.param win={4m+0.02*vref} lsb={win/127}
.include ../spice/slice.spice
.include ../spice/slicer.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50
* the harness's step clock, falling 0.4 period after each rising edge
vstep step 0 pulse({vdd} 0 {tedge+0.4*per} 50p 50p {per/2-50p} {per})

* reference through 50 ohm each side; its open-circuit value is recorded for the script
vrefp refps 0 {vcm+vref/2}
vrefn refns 0 {vcm-vref/2}
rrefp refps refp 50
rrefn refns refn 50
vvref vrefv 0 {vref}

* bench dac: an 8-bit trial code by lsb about +-2/3 vref (window +-win, the allowance and 2 mV
* more), which the searches step by two lsb (7 bits), or the conditioning levels +-vref, as the
* harness's symbol says (0 idle, 1 and 2 upper trials, 3 and 4 lower, 5 above both thresholds, 6
* below); it moves 200 ps after the step clock falls
bphase phase 0 v=(4*v(p2)+2*v(p1)+v(p0))/{vdd}
bfar far 0 v=v(p2)*(v(p1)+v(p0)-2*v(p1)*v(p0)/{vdd})/{vdd}/{vdd}
bsign sign 0 v=1-2*((1-v(p2)/{vdd})*v(p1)*v(p0)/{vdd}/{vdd} + v(p2)*(1-v(p1)/{vdd})*(1-v(p0)/{vdd})/{vdd}
+ + v(p2)*v(p1)*(1-v(p0)/{vdd})/{vdd}/{vdd})
bdac vd 0 v=v(far)*v(sign)*{vref} + (1-v(far))*(v(sign)*{2*vref/3}
+ + {lsb}*((128*v(a7)+64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/{vdd}-128))
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50

* calibration logic and the searches in Icarus; the logic's delays are the kit flip-flop's
aadc [clk step d2 d1 d0] [clk_d step_d d2_d d1_d d0_d] tolog
aharness [clk_d step_d d2_d d1_d d0_d] [cal_d h_d c2_5d c2_4d c2_3d c2_2d c2_1d c2_0d c1_5d c1_4d c1_3d c1_2d c1_1d c1_0d
+ c0_5d c0_4d c0_3d c0_2d c0_1d c0_0d done_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d p2_d p1_d p0_d]
+ harness
adac [cal_d h_d c2_5d c2_4d c2_3d c2_2d c2_1d c2_0d c1_5d c1_4d c1_3d c1_2d c1_1d c1_0d c0_5d c0_4d c0_3d c0_2d c0_1d
+ c0_0d done_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d p2_d p1_d p0_d] [cals hs c2_5s c2_4s c2_3s c2_2s
+ c2_1s c2_0s c1_5s c1_4s c1_3s c1_2s c1_1s c1_0s c0_5s c0_4s c0_3s c0_2s c0_1s c0_0s done a7 a6 a5 a4 a3 a2
+ a1 a0 p2 p1 p0] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model harness d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thr_harness.vvp"] delay=200p
.include logic_drive.spice

xs vdd 0 clk inp inn refp refn cal h c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 d2 d1 d0 slicer

* each D: a kit flip-flop's D pin (dpin) and 16 fF of route. The logic sits across from the middle of the
* three slices, so the farthest D runs about 100 um of Metal2 (0.155 fF/um); slicer loads each DB alike.
vddl vddl 0 {vdd}
xload2 d2 vddl 0 dpin
xload1 d1 vddl 0 dpin
xload0 d0 vddl 0 dpin
croute2 d2 0 16f
croute1 d1 0 16f
croute0 d0 0 16f

* defined start: the latches from .ic, the logic's outputs at their reset values from the first
* instant, and the comparators' gates and caltg's filter nodes on the common mode. Dynamic gmin
* stepping then finds the operating point; without the gates every method, ngspice's transient
* fallback too, failed at ss_cold, seed 2 (thr at 200 mV). A node that caltg lacks is ignored.
.ic v(xs.xs2.gp)={vcm} v(xs.xs2.xmux.mux_gp)={vcm} v(xs.xs2.gn)={vcm} v(xs.xs2.xmux.mux_gn)={vcm}
+ v(xs.xs2.grp)={vcm} v(xs.xs2.xmux.mux_grp)={vcm} v(xs.xs2.grn)={vcm} v(xs.xs2.xmux.mux_grn)={vcm}
+ v(xs.xs1.gp)={vcm} v(xs.xs1.xmux.mux_gp)={vcm} v(xs.xs1.gn)={vcm} v(xs.xs1.xmux.mux_gn)={vcm}
+ v(xs.xs1.grp)={vcm} v(xs.xs1.xmux.mux_grp)={vcm} v(xs.xs1.grn)={vcm} v(xs.xs1.xmux.mux_grn)={vcm}
+ v(xs.xs0.gp)={vcm} v(xs.xs0.xmux.mux_gp)={vcm} v(xs.xs0.gn)={vcm} v(xs.xs0.xmux.mux_gn)={vcm}
+ v(xs.xs0.grp)={vcm} v(xs.xs0.xmux.mux_grp)={vcm} v(xs.xs0.grn)={vcm} v(xs.xs0.xmux.mux_grn)={vcm}
.ic v(d2)=0 v(d1)=0 v(d0)=0 v(xs.db2)={vdd} v(xs.db1)={vdd} v(xs.db0)={vdd}
* the run ends a quarter period after a clock edge: ending on the edge itself, where the
* clock's breakpoint meets the stop time, left ngspice a zero timestep (thr, ss_cold seeds 5 and 6).
* The last trial is at edge 124; its decision is read before edge 125, and one edge more is spare
.tran {per/4} {tedge+127.25*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let vin = v(inp)-v(inn)
let source = v(vd)
let d2 = v(d2)
let d0 = v(d0)
let phase = v(phase)
let done = v(done)
let vref = v(vrefv)
let taps = v(xs.t5)-v(xs.t1)
let cal = v(cal)
wrdata record.txt clk vin source d2 d0 phase done vref taps cal vdd
.endc
.end
