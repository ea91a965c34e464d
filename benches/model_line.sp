model_line: the model's line block, the outer thresholds of three slices that share one line and one ladder
.param vdd=1.2 vcm=0.75 vref=0.1
.param per=1n tedge=0.5n tw=210p s0=6m steps=7 idle=2
.param guessu=66.7m guessl=-66.7m ratio=0.6667
.include ../spice/slice.spice
.include ../spice/slicer.spice
.include search.spice

* supply, clock and the search window (benches/search.spice)
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50
vwin win 0 pulse(0 1 {tedge+(idle+0.7)*per} 10p 10p 200p {per})

* two whole slicers, each on a line and a reference of its own: one searched at its upper threshold,
* the other at its lower one; every slice at code 32 with H low and CAL low, as in the block bench
vrefup refups 0 {vcm+vref/2}
vrefun refuns 0 {vcm-vref/2}
rrefup refups refup 50
rrefun refuns refun 50
vreflp reflps 0 {vcm+vref/2}
vrefln reflns 0 {vcm-vref/2}
rreflp reflps reflp 50
rrefln reflns refln 50
vhigh highs 0 {vdd}
rhigh highs high 1k
rlow 0 low 1k

xsu du2 inpu innu win search guess={guessu}
xu vdd 0 clk inpu innu refup refun low low high low low low low low high low low low low low high low low low low low
+ du2 du1 du0 slicer
xsl dl0 inpl innl win search guess={guessl}
xl vdd 0 clk inpl innl reflp refln low low high low low low low low high low low low low low high low low low low low
+ dl2 dl1 dl0 slicer

* the searches' reach: one that always reads 0 moves by the whole sum of its steps
vzero zero 0 0
xreach zero reachp reachn win search guess=0

* each D: a kit flip-flop's D pin (dpin) and 16 fF of route, as in the slicer's benches
vddl vddl 0 {vdd}
xloadu2 du2 vddl 0 dpin
xloadu1 du1 vddl 0 dpin
xloadu0 du0 vddl 0 dpin
xloadl2 dl2 vddl 0 dpin
xloadl1 dl1 vddl 0 dpin
xloadl0 dl0 vddl 0 dpin
cdu2 du2 0 16f
cdu1 du1 0 16f
cdu0 du0 0 16f
cdl2 dl2 0 16f
cdl1 dl1 0 16f
cdl0 dl0 0 16f

* the taps and reference gates start at half the block bench's tap ratio of vref about the common
* mode; the decoupled taps settle with a time constant of about 14 ns, so they are read at the end,
* as the last decisions saw them
.param half_taps={ratio*vref/2}
.ic v(xu.t5)={vcm+half_taps} v(xu.t3)={vcm} v(xu.t1)={vcm-half_taps} v(xl.t5)={vcm+half_taps} v(xl.t3)={vcm} v(xl.t1)={vcm-half_taps}
.ic v(xu.xs2.gp)={vcm} v(xu.xs2.xmux.mux_gp)={vcm} v(xu.xs2.gn)={vcm} v(xu.xs2.xmux.mux_gn)={vcm}
+ v(xu.xs2.grp)={vcm+half_taps} v(xu.xs2.xmux.mux_grp)={vcm+half_taps} v(xu.xs2.grn)={vcm-half_taps} v(xu.xs2.xmux.mux_grn)={vcm-half_taps}
+ v(xu.xs1.gp)={vcm} v(xu.xs1.xmux.mux_gp)={vcm} v(xu.xs1.gn)={vcm} v(xu.xs1.xmux.mux_gn)={vcm}
+ v(xu.xs1.grp)={vcm} v(xu.xs1.xmux.mux_grp)={vcm} v(xu.xs1.grn)={vcm} v(xu.xs1.xmux.mux_grn)={vcm}
+ v(xu.xs0.gp)={vcm} v(xu.xs0.xmux.mux_gp)={vcm} v(xu.xs0.gn)={vcm} v(xu.xs0.xmux.mux_gn)={vcm}
+ v(xu.xs0.grp)={vcm-half_taps} v(xu.xs0.xmux.mux_grp)={vcm-half_taps} v(xu.xs0.grn)={vcm+half_taps} v(xu.xs0.xmux.mux_grn)={vcm+half_taps}
.ic v(xl.xs2.gp)={vcm} v(xl.xs2.xmux.mux_gp)={vcm} v(xl.xs2.gn)={vcm} v(xl.xs2.xmux.mux_gn)={vcm}
+ v(xl.xs2.grp)={vcm+half_taps} v(xl.xs2.xmux.mux_grp)={vcm+half_taps} v(xl.xs2.grn)={vcm-half_taps} v(xl.xs2.xmux.mux_grn)={vcm-half_taps}
+ v(xl.xs1.gp)={vcm} v(xl.xs1.xmux.mux_gp)={vcm} v(xl.xs1.gn)={vcm} v(xl.xs1.xmux.mux_gn)={vcm}
+ v(xl.xs1.grp)={vcm} v(xl.xs1.xmux.mux_grp)={vcm} v(xl.xs1.grn)={vcm} v(xl.xs1.xmux.mux_grn)={vcm}
+ v(xl.xs0.gp)={vcm} v(xl.xs0.xmux.mux_gp)={vcm} v(xl.xs0.gn)={vcm} v(xl.xs0.xmux.mux_gn)={vcm}
+ v(xl.xs0.grp)={vcm-half_taps} v(xl.xs0.xmux.mux_grp)={vcm-half_taps} v(xl.xs0.grn)={vcm+half_taps} v(xl.xs0.xmux.mux_grn)={vcm+half_taps}
.ic v(du2)=0 v(du1)=0 v(du0)=0 v(dl2)=0 v(dl1)=0 v(dl0)=0
+ v(xu.db2)={vdd} v(xu.db1)={vdd} v(xu.db0)={vdd} v(xl.db2)={vdd} v(xl.db1)={vdd} v(xl.db0)={vdd}
* the run ends a quarter period after a clock edge, off the clock's breakpoints (see thr.sp)
* the step is held to 20 ps: under ngspice's own control of 40 to 50 ps steps the timestep collapsed
* once at ff_hot (model_blocks, the planted trim-driver fault), and held to 20 ps the run is no slower
.tran {per/4} {tedge+(idle+steps+0.25)*per} 0 20p
.control
run
let last = length(time)-1
let line_thr_upper_mv = (v(xsu.inps)[last]-v(xsu.inns)[last])*1e3
let line_thr_lower_mv = (v(xsl.inps)[last]-v(xsl.inns)[last])*1e3
let line_taps_upper_mv = (v(xu.t5)[last]-v(xu.t1)[last])*1e3
let line_taps_lower_mv = (v(xl.t5)[last]-v(xl.t1)[last])*1e3
let line_vref_mv = (v(refups)[last]-v(refuns)[last])*1e3
let line_reach_mv = (v(xreach.inps)[last]-v(xreach.inns)[last])*1e3
print line_thr_upper_mv line_thr_lower_mv line_taps_upper_mv line_taps_lower_mv line_vref_mv line_reach_mv
.endc
.end
