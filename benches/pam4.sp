pam4: the whole slicer decoding 200 mVppd PAM4 from a 50-ohm source, calibrating from the first cycle
.param vdd=1.2 vcm=0.75 vref=0.1 amplitude=0.1
.param per=1n tedge=0.5n
.include ../spice/slice.spice
.include ../spice/slicer.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* reference through 50 ohm each side
vrefp refps 0 {vcm+vref/2}
vrefn refns 0 {vcm-vref/2}
rrefp refps refp 50
rrefn refns refn 50

* line data from the harness (level index 2*b1 + b0): its PRBS7 from the first cycle through
* calibration and the 64 checked symbols, then 16 symbols of levels 0 and 3 alternating, which
* toggle all three comparators every cycle (flag alt high), then PRBS7 again
bdiff vd 0 v=(2*(2*v(b1)+v(b0))/{vdd}-3)*{amplitude/3}
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
vrst rstn 0 pwl(0 0 {tedge+3.6*per} 0 {tedge+3.6*per+50p} {vdd})

* calibration logic in Icarus; the delays are the kit flip-flop's
aadc [clk rstn d2 d1 d0] [clk_d rstn_d d2_d d1_d d0_d] tolog
actrl [clk_d rstn_d d2_d d1_d d0_d] [cal_d h_d c2_5d c2_4d c2_3d c2_2d c2_1d c2_0d c1_5d c1_4d c1_3d c1_2d c1_1d c1_0d
+ c0_5d c0_4d c0_3d c0_2d c0_1d c0_0d done_d sat_d alt_d s1_d s0_d] ctrl
adac [cal_d h_d c2_5d c2_4d c2_3d c2_2d c2_1d c2_0d c1_5d c1_4d c1_3d c1_2d c1_1d c1_0d c0_5d c0_4d c0_3d c0_2d c0_1d c0_0d
+ done_d alt_d s1_d s0_d] [cals hs c2_5s c2_4s c2_3s c2_2s c2_1s c2_0s c1_5s c1_4s c1_3s c1_2s c1_1s c1_0s c0_5s c0_4s c0_3s
+ c0_2s c0_1s c0_0s done alt b1 b0] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/slicer_harness.vvp"] delay=200p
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

* the comparators' gates and caltg's filter nodes start on the common mode, which the operating
* point needs at some seeds and corners
.ic v(xs.xs2.gp)={vcm} v(xs.xs2.xmux.mux_gp)={vcm} v(xs.xs2.gn)={vcm} v(xs.xs2.xmux.mux_gn)={vcm}
+ v(xs.xs2.grp)={vcm} v(xs.xs2.xmux.mux_grp)={vcm} v(xs.xs2.grn)={vcm} v(xs.xs2.xmux.mux_grn)={vcm}
+ v(xs.xs1.gp)={vcm} v(xs.xs1.xmux.mux_gp)={vcm} v(xs.xs1.gn)={vcm} v(xs.xs1.xmux.mux_gn)={vcm}
+ v(xs.xs1.grp)={vcm} v(xs.xs1.xmux.mux_grp)={vcm} v(xs.xs1.grn)={vcm} v(xs.xs1.xmux.mux_grn)={vcm}
+ v(xs.xs0.gp)={vcm} v(xs.xs0.xmux.mux_gp)={vcm} v(xs.xs0.gn)={vcm} v(xs.xs0.xmux.mux_gn)={vcm}
+ v(xs.xs0.grp)={vcm} v(xs.xs0.xmux.mux_grp)={vcm} v(xs.xs0.grn)={vcm} v(xs.xs0.xmux.mux_grn)={vcm}
.ic v(d2)=0 v(d1)=0 v(d0)=0 v(xs.db2)={vdd} v(xs.db1)={vdd} v(xs.db0)={vdd}
* the run ends a quarter period after a clock edge: ending on the edge itself, where the
* clock's breakpoint meets the stop time, left ngspice a zero timestep (thr, ss_cold seeds 5 and 6).
* Edges counted from 0 at tedge: cal_done rises at edge 82, the 64 checked symbols are at edges 83
* to 146 and the alternating stretch at 147 to 162, whose last decision is read before edge 163;
* the measurement needs edge 163, which closes the stretch's last cycle, and edge 164 is spare
.tran {per/4} {tedge+164.25*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let b1 = v(b1)
let b0 = v(b0)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
let rst = v(rstn)
let done = v(done)
let alt = v(alt)
let power = -v(vdd)*i(vdd)
let vin = v(inp)-v(inn)
wrdata record.txt clk vin b1 b0 d2 d1 d0 rst done alt power vdd
.endc
.end
