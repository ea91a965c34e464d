model_blocks: the model's block bench, four slices searched at their thresholds, two of them on ladders
.param vdd=1.2 vcm=0.75 vref=0.1
.param per=1n tedge=0.5n tw=210p s0=24m steps=9 idle=2
.include ../spice/slice.spice
.include search.spice

* supply, clock and the search window (benches/search.spice)
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50
vwin win 0 pulse(0 1 {tedge+(idle+0.7)*per} 10p 10p 200p {per})

* the two gain slices each on a ladder of their own at vref, behind 50 ohm each side as in the
* slicer; the others with no reference, on the common mode through 50 ohm
vcm cms 0 {vcm}
vrefpp refpps 0 {vcm+vref/2}
vrefpn refpns 0 {vcm-vref/2}
rrefpp refpps refpp 50
rrefpn refpns refpn 50
xladderp refpp refpn tp5 tp3 tp1 0 ladder
vrefnp refnps 0 {vcm+vref/2}
vrefnn refnns 0 {vcm-vref/2}
rrefnp refnps refnp 50
rrefnn refnns refnn 50
xladdern refnp refnn tn5 tn3 tn1 0 ladder
rzp cms rzp 50
rzn cms rzn 50
rup cms rup 50
run cms run 50
rcmp cms vcmp 50
rcmn cms vcmn 50

* control levels through 1k
vhigh highs 0 {vdd}
rhigh highs high 1k
rlow 0 low 1k

* reference pair at the upper and the lower taps, code 32, H low: offset and gain
xsp d_p inp_p inn_p win search guess={2*vref/3}
xp vdd 0 clk inp_p inn_p tp5 tp1 tp3 tp3 low high low low low low low low d_p db_p slice
xsn d_n inp_n inn_n win search guess={-2*vref/3}
xn vdd 0 clk inp_n inn_n tn1 tn5 tn3 tn3 low high low low low low low low d_n db_n slice
* code 0: the trim's step and reach
xsl d_l inp_l inn_l win search guess=0
xl vdd 0 clk inp_l inn_l rzp rzn vcmp vcmn low low low low low low low low d_l db_l slice
* code 32, H high: the half-step unit
xsu d_u inp_u inn_u win search guess=0
xu vdd 0 clk inp_u inn_u rup run vcmp vcmn low high low low low low low high d_u db_u slice

* the searches' reach: one that always reads 0 moves by the whole sum of its steps
vzero zero 0 0
xreach zero reachp reachn win search guess=0

* D and DB: a kit flip-flop's D pin (dpin) and 16 fF of route each, as in the slicer
vddl vddl 0 {vdd}
xld_p d_p vddl 0 dpin
xlb_p db_p vddl 0 dpin
cd_p d_p 0 16f
cb_p db_p 0 16f
xld_n d_n vddl 0 dpin
xlb_n db_n vddl 0 dpin
cd_n d_n 0 16f
cb_n db_n 0 16f
xld_l d_l vddl 0 dpin
xlb_l db_l vddl 0 dpin
cd_l d_l 0 16f
cb_l db_l 0 16f
xld_u d_u vddl 0 dpin
xlb_u db_u vddl 0 dpin
cd_u d_u 0 16f
cb_u db_u 0 16f

* the taps start at a third of vref about the common mode. Decoupled, they settle with a time
* constant of about 14 ns, so they are read at the end, as the last decisions saw them.
.ic v(tp5)={vcm+vref/3} v(tp3)={vcm} v(tp1)={vcm-vref/3} v(tn5)={vcm+vref/3} v(tn3)={vcm} v(tn1)={vcm-vref/3}
.ic v(xp.gp)={vcm} v(xp.xmux.mux_gp)={vcm} v(xp.gn)={vcm} v(xp.xmux.mux_gn)={vcm}
+ v(xp.grp)={vcm+vref/3} v(xp.xmux.mux_grp)={vcm+vref/3} v(xp.grn)={vcm-vref/3} v(xp.xmux.mux_grn)={vcm-vref/3}
.ic v(xn.gp)={vcm} v(xn.xmux.mux_gp)={vcm} v(xn.gn)={vcm} v(xn.xmux.mux_gn)={vcm}
+ v(xn.grp)={vcm-vref/3} v(xn.xmux.mux_grp)={vcm-vref/3} v(xn.grn)={vcm+vref/3} v(xn.xmux.mux_grn)={vcm+vref/3}
.ic v(xl.gp)={vcm} v(xl.xmux.mux_gp)={vcm} v(xl.gn)={vcm} v(xl.xmux.mux_gn)={vcm} v(xl.grp)={vcm} v(xl.xmux.mux_grp)={vcm} v(xl.grn)={vcm} v(xl.xmux.mux_grn)={vcm}
.ic v(xu.gp)={vcm} v(xu.xmux.mux_gp)={vcm} v(xu.gn)={vcm} v(xu.xmux.mux_gn)={vcm} v(xu.grp)={vcm} v(xu.xmux.mux_grp)={vcm} v(xu.grn)={vcm} v(xu.xmux.mux_grn)={vcm}
.ic v(d_p)=0 v(db_p)={vdd} v(d_n)=0 v(db_n)={vdd} v(d_l)=0 v(db_l)={vdd} v(d_u)=0 v(db_u)={vdd}
* the run ends a quarter period after a clock edge, off the clock's breakpoints (see thr.sp)
* the step is held to 20 ps: under ngspice's own control of 40 to 50 ps steps the timestep collapsed
* once at ff_hot (model_blocks, the planted trim-driver fault), and held to 20 ps the run is no slower
.tran {per/4} {tedge+(idle+steps+0.25)*per} 0 20p
.control
run
let last = length(time)-1
let blocks_reach_mv = (v(xreach.inps)[last]-v(xreach.inns)[last])*1e3
let blocks_thr_pos_mv = (v(xsp.inps)[last]-v(xsp.inns)[last])*1e3
let blocks_thr_neg_mv = (v(xsn.inps)[last]-v(xsn.inns)[last])*1e3
let blocks_thr_code0_mv = (v(xsl.inps)[last]-v(xsl.inns)[last])*1e3
let blocks_thr_half_mv = (v(xsu.inps)[last]-v(xsu.inns)[last])*1e3
let blocks_taps_pos_mv = (v(tp5)[last]-v(tp1)[last])*1e3
let blocks_taps_neg_mv = (v(tn5)[last]-v(tn1)[last])*1e3
let blocks_vref_mv = (v(refpps)[last]-v(refpns)[last])*1e3
print blocks_thr_pos_mv blocks_thr_neg_mv blocks_thr_code0_mv blocks_thr_half_mv
print blocks_taps_pos_mv blocks_taps_neg_mv blocks_vref_mv blocks_reach_mv
.endc
.end
