cal: offset of one slice before and after calibration by its logic, with seeded noise during the search
.param vdd=1.2 vcm=0.75 noise=1m
.param per=1n tedge=0.5n slew=100p
.include ../spice/slice.spice

* the input moves at the precharge moment after edge k
.func move(k) {tedge+k*per+0.6*per}
.func ramp(t, start) {min(1, max(0, (t-start)/slew))}
.func stair(t, start, n) {min(n, max(0, floor((t-start)/per) + min(1, ((t-start)/per-floor((t-start)/per))*per/slew)))}

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* untrimmed: code 32 held by the bench, -24 to +24 mV by 2 mV (edges 2 to 26); calibration from
* edge 30 with the input at -2.2 mV; residual: up by 0.2 mV (edges 104 to 126), then down (127 to 148)
bdiff vd 0 v=-24m + 2m*stair(time, move(2), 24) - 26.2m*ramp(time, move(26))
+ + 0.2m*stair(time, move(104), 22) - 0.2m*stair(time, move(126), 22)
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
vphase phase 0 pwl(0 0 {move(1)} 0 {move(1)+slew} 1 {move(26)} 1 {move(26)+slew} 2 {move(103)} 2
+ {move(103)+slew} 3 {move(126)} 3 {move(126)+slew} 4)

* references and common mode through 50 ohm; VCMP and VCMN meet at one node, as at the slicer's
* middle tap, with the search's noise as a series source to VCMP. It reaches the core only while CAL
* is high, and stands in for the slice's own noise, since devices are silent in transient.
vcm cms 0 {vcm}
rrfp cms rfp 50
rrfn cms rfn 50
rcm cms vcmn 50
vnoise raw 0 dc 0 trrandom(2 {per} {tedge+0.75*per} {noise} 0)
rnoise raw smooth 1k
cnoise smooth 0 20f
bnoise vcmp vcmn v=v(smooth)*v(cal)/{vdd}

* reset and the bench's hold at code 32 for the untrimmed sweep
vhold hold 0 pwl(0 {vdd} {move(27)} {vdd} {move(27)+50p} 0)
vrst rstn 0 pwl(0 0 {move(29)} 0 {move(29)+50p} {vdd})

* calibration logic in Icarus; the delays are the kit flip-flop's
aadc [clk rstn hold d] [clk_d rstn_d hold_d d_d] tolog
actrl [clk_d rstn_d hold_d d_d] [cal_d h_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] ctrl
adac [cal_d h_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] [cals hs c5s c4s c3s c2s c1s c0s done] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_harness.vvp"] delay=200p
rcal cals cal 1k
rh hs h 1k
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k

xs vdd 0 clk inp inn rfp rfn vcmp vcmn cal c5 c4 c3 c2 c1 c0 h d db slice

* the logic's flip-flop D pin and 5 fF of wire, on a supply of their own
vddl vddl 0 {vdd}
xload q qn 0 d vddl vddl 0 sg13g2_dfrbp_1
cwire d 0 5f

.ic v(d)=0 v(db)={vdd}
.tran {per/4} {tedge+150*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let vin = v(inp)-v(inn)
let d = v(d)
let phase = v(phase)
let done = v(done)
wrdata record.txt clk vin d phase done vdd
.endc
.end
