trim: threshold of one slice at codes 32, 0 and 63, each found by a bench search after a 0
.param vdd=1.2 vcm=0.75
.param per=1n tedge=0.5n
.param lsb=0.08m far=100m blocks=3
.include ../spice/slice.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50
* the harness's step clock, falling 0.4 period after each rising edge
vstep step 0 pulse({vdd} 0 {tedge+0.4*per} 50p 50p {per/2-50p} {per})

* bench dac: an 11-bit trial code about 0 by lsb (window +-81.8 mV), or the conditioning level
* -far; it moves 200 ps after the step clock falls
bdac vd 0 v=v(low)/{vdd}*(-{far}) + (1-v(low)/{vdd})*{lsb}*((1024*v(a10)+512*v(a9)+256*v(a8)+128*v(a7)+64*v(a6)
+ +32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/{vdd}-1024)
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
bphase phase 0 v=(2*v(p1)+v(p0))/{vdd}

* references and calibration common mode
vcm cms 0 {vcm}
rrfp cms rfp 50
rrfn cms rfn 50
rcmp cms vcmp 50
rcmn cms vcmn 50

* codes 32, 0 and 63 (H = 0) and the searches, from the harness in Icarus
aadc [clk step d] [clk_d step_d d_d] tolog
aharness [clk_d step_d d_d] [c5_d c4_d c3_d c2_d c1_d c0_d low_d a10_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+ p1_d p0_d] harness
adac [c5_d c4_d c3_d c2_d c1_d c0_d low_d a10_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d p1_d p0_d]
+ [c5s c4s c3s c2s c1s c0s low a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 p1 p0] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model harness d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_harness.vvp"] delay=200p
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
rlow 0 zero 1k
xs vdd 0 clk inp inn rfp rfn vcmp vcmn zero c5 c4 c3 c2 c1 c0 zero d db slice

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
* (blocks = 1 stops after the search at code 32)
.tran {per/4} {tedge+(4.25+22*blocks)*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let vin = v(inp)-v(inn)
let source = v(vd)
let d = v(d)
let phase = v(phase)
wrdata record.txt clk vin source d phase vdd
.endc
.end
