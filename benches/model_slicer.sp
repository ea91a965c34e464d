model_slicer: the whole slicer at the model's codes, every threshold searched after a 0 and after a 1
.param vdd=1.2 vcm=0.75 vref=0.1
.param per=1n tedge=0.5n
.param lsb=0.1875m
.param code2=32 code1=32 code0=32 guess2=0 guess1=0 guess0=0 ratio=0.6667
.include ../spice/slice.spice
.include ../spice/slicer.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50
* the harness's step clock, falling 0.4 period after each rising edge
vstep step 0 pulse({vdd} 0 {tedge+0.4*per} 50p 50p {per/2-50p} {per})

* reference through 50 ohm each side, as the slicer's benches drive it
vrefp refps 0 {vcm+vref/2}
vrefn refns 0 {vcm-vref/2}
rrefp refps refp 50
rrefn refns refn 50

* bench dac: a 5-bit trial code by lsb about the model's threshold of the comparator that the symbol
* names (window +-3 mV, twice the specification's allowance), or with symbol 7 the conditioning level -vref (code 0) or +vref (the top
* code); it moves 200 ps after the step clock falls
bupper upper 0 v=(1-v(p2)/{vdd})*(v(p1)+v(p0)-2*v(p1)*v(p0)/{vdd})/{vdd}
bmiddle middle 0 v=((1-v(p2)/{vdd})*v(p1)*v(p0)/{vdd} + v(p2)*(1-v(p1)/{vdd})*(1-v(p0)/{vdd}))/{vdd}
blower lower 0 v=v(p2)*(v(p1)+v(p0)-2*v(p1)*v(p0)/{vdd})/{vdd}/{vdd}
bfar far 0 v=v(p2)*v(p1)*v(p0)/{vdd}/{vdd}/{vdd}
bphase phase 0 v=(4*v(p2)+2*v(p1)+v(p0))/{vdd}
bdac vd 0 v=v(far)*(2*v(a4)/{vdd}-1)*{vref} + v(upper)*{guess2} + v(middle)*{guess1} + v(lower)*{guess0}
+ + (v(upper)+v(middle)+v(lower))*{lsb}*((16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/{vdd}-16)
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50

* the searches in Icarus, with the kit flip-flop's delays
aadc [clk step d2 d1 d0] [clk_d step_d d2_d d1_d d0_d] tolog
aharness [clk_d step_d d2_d d1_d d0_d] [a4_d a3_d a2_d a1_d a0_d p2_d p1_d p0_d] harness
adac [a4_d a3_d a2_d a1_d a0_d p2_d p1_d p0_d] [a4 a3 a2 a1 a0 p2 p1 p0] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model harness d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/model_harness.vvp"] delay=200p

* codes from the model's search, H high and CAL low, through 1k as from the logic's flip-flops
vhigh highs 0 {vdd}
rhigh highs high 1k
rlow 0 low 1k
vc2_5 c2_5 0 {vdd*(floor(code2/32)-2*floor(code2/64))}
vc2_4 c2_4 0 {vdd*(floor(code2/16)-2*floor(code2/32))}
vc2_3 c2_3 0 {vdd*(floor(code2/8)-2*floor(code2/16))}
vc2_2 c2_2 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
vc2_1 c2_1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vc2_0 c2_0 0 {vdd*(code2-2*floor(code2/2))}
vc1_5 c1_5 0 {vdd*(floor(code1/32)-2*floor(code1/64))}
vc1_4 c1_4 0 {vdd*(floor(code1/16)-2*floor(code1/32))}
vc1_3 c1_3 0 {vdd*(floor(code1/8)-2*floor(code1/16))}
vc1_2 c1_2 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
vc1_1 c1_1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vc1_0 c1_0 0 {vdd*(code1-2*floor(code1/2))}
vc0_5 c0_5 0 {vdd*(floor(code0/32)-2*floor(code0/64))}
vc0_4 c0_4 0 {vdd*(floor(code0/16)-2*floor(code0/32))}
vc0_3 c0_3 0 {vdd*(floor(code0/8)-2*floor(code0/16))}
vc0_2 c0_2 0 {vdd*(floor(code0/4)-2*floor(code0/8))}
vc0_1 c0_1 0 {vdd*(floor(code0/2)-2*floor(code0/4))}
vc0_0 c0_0 0 {vdd*(code0-2*floor(code0/2))}

xs vdd 0 clk inp inn refp refn low high c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 d2 d1 d0 slicer

* each D: a kit flip-flop's D pin (dpin) and 16 fF of route; slicer loads each DB alike
vddl vddl 0 {vdd}
xload2 d2 vddl 0 dpin
xload1 d1 vddl 0 dpin
xload0 d0 vddl 0 dpin
croute2 d2 0 16f
croute1 d1 0 16f
croute0 d0 0 16f

* gates and caltg's filter nodes start where they settle: the signal gates on the common mode, the
* reference gates and taps at half the line block's tap ratio of vref about it. The decoupled taps
* settle with a time constant of about 14 ns, so a start on the common mode would still move them
* during the searches.
.param half_taps={ratio*vref/2}
.ic v(xs.t5)={vcm+half_taps} v(xs.t3)={vcm} v(xs.t1)={vcm-half_taps}
.ic v(xs.xs2.gp)={vcm} v(xs.xs2.xmux.mux_gp)={vcm} v(xs.xs2.gn)={vcm} v(xs.xs2.xmux.mux_gn)={vcm}
+ v(xs.xs2.grp)={vcm+half_taps} v(xs.xs2.xmux.mux_grp)={vcm+half_taps} v(xs.xs2.grn)={vcm-half_taps} v(xs.xs2.xmux.mux_grn)={vcm-half_taps}
+ v(xs.xs1.gp)={vcm} v(xs.xs1.xmux.mux_gp)={vcm} v(xs.xs1.gn)={vcm} v(xs.xs1.xmux.mux_gn)={vcm}
+ v(xs.xs1.grp)={vcm} v(xs.xs1.xmux.mux_grp)={vcm} v(xs.xs1.grn)={vcm} v(xs.xs1.xmux.mux_grn)={vcm}
+ v(xs.xs0.gp)={vcm} v(xs.xs0.xmux.mux_gp)={vcm} v(xs.xs0.gn)={vcm} v(xs.xs0.xmux.mux_gn)={vcm}
+ v(xs.xs0.grp)={vcm-half_taps} v(xs.xs0.xmux.mux_grp)={vcm-half_taps} v(xs.xs0.grn)={vcm+half_taps} v(xs.xs0.xmux.mux_grn)={vcm+half_taps}
.ic v(d2)=0 v(d1)=0 v(d0)=0 v(xs.db2)={vdd} v(xs.db1)={vdd} v(xs.db0)={vdd}
* the last trial is at edge 64 and its decision is read before edge 65; the run ends a quarter period
* after edge 66, off the clock's breakpoints (see thr.sp)
.tran {per/4} {tedge+66.25*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let vin = v(inp)-v(inn)
let source = v(vd)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
let phase = v(phase)
let taps = v(xs.t5)-v(xs.t1)
wrdata record.txt clk vin source d2 d1 d0 phase taps vdd
.endc
.end
