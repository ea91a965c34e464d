thr: outer thresholds of the whole slicer after calibration by its logic, reference vref
.param vdd=1.2 vcm=0.75 vref=0.1
.param per=1n tedge=0.5n slew=100p
.include ../spice/slice.spice
.include ../spice/slicer.spice

* the input moves at the precharge moment after edge k
.func move(k) {tedge+k*per+0.6*per}
.func ramp(t, start) {min(1, max(0, (t-start)/slew))}
.func stair(t, start, n) {min(n, max(0, floor((t-start)/per) + min(1, ((t-start)/per-floor((t-start)/per))*per/slew)))}

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* reference through 50 ohm each side; its open-circuit value is recorded for the script
vrefp refps 0 {vcm+vref/2}
vrefn refns 0 {vcm-vref/2}
rrefp refps refp 50
rrefn refns refn 50
vvref vrefv 0 {vref}

* calibration with the input at the upper window's start, then 50 cycles for the taps to recharge
* after CAL falls; then up through +2/3 vref by 0.3 mV (edges 130 to 130+n), then down through
* -2/3 vref (131+n to 131+2n), each +-win about its target: the allowance and 2 mV more
.param win={4m+0.02*vref} n={floor(2*win/0.3m+0.5)}
bdiff vd 0 v={2*vref/3-win} + 0.3m*stair(time, move(130), n) - {4*vref/3}*ramp(time, move(130+n))
+ - 0.3m*stair(time, move(131+n), n)
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
vphase phase 0 pwl(0 1 {move(129)} 1 {move(129)+slew} 2 {move(130+n)} 2 {move(130+n)+slew} 3)
vrst rstn 0 pwl(0 0 {move(3)} 0 {move(3)+50p} {vdd})

* calibration logic in Icarus; the delays are the kit flip-flop's
aadc [clk rstn d2 d1 d0] [clk_d rstn_d d2_d d1_d d0_d] tolog
actrl [clk_d rstn_d d2_d d1_d d0_d] [cal_d h_d c2_5d c2_4d c2_3d c2_2d c2_1d c2_0d c1_5d c1_4d c1_3d c1_2d c1_1d c1_0d
+ c0_5d c0_4d c0_3d c0_2d c0_1d c0_0d done_d sat_d s1_d s0_d] ctrl
adac [cal_d h_d c2_5d c2_4d c2_3d c2_2d c2_1d c2_0d c1_5d c1_4d c1_3d c1_2d c1_1d c1_0d c0_5d c0_4d c0_3d c0_2d c0_1d c0_0d
+ done_d] [cals hs c2_5s c2_4s c2_3s c2_2s c2_1s c2_0s c1_5s c1_4s c1_3s c1_2s c1_1s c1_0s c0_5s c0_4s c0_3s c0_2s
+ c0_1s c0_0s done] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/slicer_harness.vvp"] delay=200p
.include logic_drive.spice

xs vdd 0 clk inp inn refp refn cal h c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 d2 d1 d0 slicer

* the logic's flip-flop D pins and 5 fF of wire each, on a supply of their own
vddl vddl 0 {vdd}
xload2 q2 qn2 0 d2 vddl vddl 0 sg13g2_dfrbp_1
xload1 q1 qn1 0 d1 vddl vddl 0 sg13g2_dfrbp_1
xload0 q0 qn0 0 d0 vddl vddl 0 sg13g2_dfrbp_1
cwire2 d2 0 5f
cwire1 d1 0 5f
cwire0 d0 0 5f

.ic v(d2)=0 v(d1)=0 v(d0)=0 v(xs.db2)={vdd} v(xs.db1)={vdd} v(xs.db0)={vdd}
.tran {per/4} {tedge+(132+2*n)*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let vin = v(inp)-v(inn)
let d2 = v(d2)
let d0 = v(d0)
let phase = v(phase)
let done = v(done)
let vref = v(vrefv)
let taps = v(xs.t5)-v(xs.t1)
let cal = v(cal)
wrdata record.txt clk vin d2 d0 phase done vref taps cal vdd
.endc
.end
