model_slicer: the three slices on the ladder at the model's codes, each searched at its threshold
.param vdd=1.2 vcm=0.75 vref=0.1
.param per=1n tedge=0.5n tw=210p s0=12m steps=8
.param code2=32 code1=32 code0=32 guess2=0 guess1=0 guess0=0 ratio=0.6667
.include ../spice/slice.spice

* supply, clock and the search window (0.7 to 0.92 of each period, after D has settled)
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50
vwin win 0 pulse(0 1 {tedge+0.7*per} 10p 10p 200p {per})

* bench search: the input moves by s0/2^n against decision n, so after the last step it sits
* within s0/2^(steps-1) of the threshold; each slice has its own input, through 50 ohm each side
.subckt search d inp inn win guess=0
cacc acc 0 1p
racc acc 0 1e15
bstep 0 acc i={1p*s0/tw}*pow(0.5, (time-tedge-0.7*per)/per)*(1-2*v(d)/vdd)*v(win)
binp inps 0 v={vcm}+0.5*({guess}+v(acc))
binn inns 0 v={vcm}-0.5*({guess}+v(acc))
rinp inps inp 50
rinn inns inn 50
.ends

* reference through 50 ohm each side, as the slicer's bench drives it
vrefp refps 0 {vcm+vref/2}
vrefn refns 0 {vcm-vref/2}
rrefp refps refp 50
rrefn refns refn 50
xladder refp refn t5 t3 t1 0 ladder

* codes from the model's search, H high, CAL low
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

* the slicer's three slices on the taps, each on its own searched input
xi2 d2 inp2 inn2 win search guess={guess2}
xs2 vdd 0 clk inp2 inn2 t5 t1 t3 t3 low c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 high d2 db2 slice
xi1 d1 inp1 inn1 win search guess={guess1}
xs1 vdd 0 clk inp1 inn1 t3 t3 t3 t3 low c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 high d1 db1 slice
xi0 d0 inp0 inn0 win search guess={guess0}
xs0 vdd 0 clk inp0 inn0 t1 t5 t3 t3 low c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 high d0 db0 slice

* the searches' reach: one that always reads 0 moves by the whole sum of its steps
vzero zero 0 0
xreach zero reachp reachn win search guess=0

* D and DB: a kit flip-flop's D pin (dpin) and 16 fF of route each, as in the slicer
vddl vddl 0 {vdd}
xld2 d2 vddl 0 dpin
xlb2 db2 vddl 0 dpin
cd2 d2 0 16f
cb2 db2 0 16f
xld1 d1 vddl 0 dpin
xlb1 db1 vddl 0 dpin
cd1 d1 0 16f
cb1 db1 0 16f
xld0 d0 vddl 0 dpin
xlb0 db0 vddl 0 dpin
cd0 d0 0 16f
cb0 db0 0 16f

* gates and caltg's filter nodes start where they settle: the signal gates on the common mode, the
* reference gates and taps at half the block bench's tap ratio of vref about it. The decoupled taps
* settle with a time constant of about 14 ns, so a start on the common mode would still move them
* during the search.
.param half_taps={ratio*vref/2}
.ic v(t5)={vcm+half_taps} v(t3)={vcm} v(t1)={vcm-half_taps}
.ic v(xs2.gp)={vcm} v(xs2.xmux.mux_gp)={vcm} v(xs2.gn)={vcm} v(xs2.xmux.mux_gn)={vcm}
+ v(xs2.grp)={vcm+half_taps} v(xs2.xmux.mux_grp)={vcm+half_taps} v(xs2.grn)={vcm-half_taps} v(xs2.xmux.mux_grn)={vcm-half_taps}
.ic v(xs1.gp)={vcm} v(xs1.xmux.mux_gp)={vcm} v(xs1.gn)={vcm} v(xs1.xmux.mux_gn)={vcm}
+ v(xs1.grp)={vcm} v(xs1.xmux.mux_grp)={vcm} v(xs1.grn)={vcm} v(xs1.xmux.mux_grn)={vcm}
.ic v(xs0.gp)={vcm} v(xs0.xmux.mux_gp)={vcm} v(xs0.gn)={vcm} v(xs0.xmux.mux_gn)={vcm}
+ v(xs0.grp)={vcm-half_taps} v(xs0.xmux.mux_grp)={vcm-half_taps} v(xs0.grn)={vcm+half_taps} v(xs0.xmux.mux_grn)={vcm+half_taps}
.ic v(d2)=0 v(db2)={vdd} v(d1)=0 v(db1)={vdd} v(d0)=0 v(db0)={vdd}
* the run ends a quarter period after a clock edge, off the clock's breakpoints (see thr.sp)
.tran {per/4} {tedge+(steps+0.25)*per}
.control
run
let last = length(time)-1
let slicer_reach_mv = (v(xreach.inps)[last]-v(xreach.inns)[last])*1e3
let slicer_thr2_mv = (v(xi2.inps)[last]-v(xi2.inns)[last])*1e3
let slicer_thr1_mv = (v(xi1.inps)[last]-v(xi1.inns)[last])*1e3
let slicer_thr0_mv = (v(xi0.inps)[last]-v(xi0.inns)[last])*1e3
let slicer_taps_mv = (v(t5)[last]-v(t1)[last])*1e3
print slicer_thr2_mv slicer_thr1_mv slicer_thr0_mv slicer_taps_mv slicer_reach_mv
.endc
.end
