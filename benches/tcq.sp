tcq: clock edge to D of one slice, 5 mV past its own thresholds, each decision after an opposite one
.param vdd=1.2 fclk=1e9 vcm=0.75 overdrive=5m
.param per={1/fclk} tedge=0.5n
.param lsb=0.08m far=60m tmax=5p
* the harness's two searches (10 bits each, every trial after a conditioning symbol) end by edge 42,
* and the last decision is taken at edge 43; the timed decisions start at edge 45
.param tfast={tedge+45n}
.include ../spice/slice.spice

* supply, and the clock: 1 GHz while the thresholds are searched, then fclk from tfast
vdd vdd 0 {vdd}
vsearch clk1 0 pulse(0 {vdd} {tedge} 50p 50p {0.5n-50p} {1n})
vtimed clk2 0 pulse(0 {vdd} {tfast} 50p 50p {per/2-50p} {per})
bclk clks 0 v=time < {tfast-0.25n} ? v(clk1) : v(clk2)
rclk clks clk 50
* the harness's step clock, falling 0.4 ns after each rising edge of the search
vstep step 0 pulse({vdd} 0 {tedge+0.4n} 50p 50p {0.5n-50p} {1n})

* bench dac. While searching: the trial of the search in progress, by lsb about 0 (window +-41 mV),
* or the conditioning level +-far. From 0.4 ns before tfast: alternately 5 mV above the threshold
* after a 0 and 5 mV below the threshold after a 1, each moved 0.6 period after an edge; a search
* ends on the code just below its threshold, so the threshold is half an lsb above it
vtimed_on timing 0 pulse(0 1 {tfast-0.4n} 20p 20p 1 2)
valt alt 0 pulse(1 0 {tfast+0.6*per} 20p 20p {per-20p} {2*per})
bsearch searched 0 v=v(far)/{vdd}*(2*v(high)/{vdd}-1)*{far} + (1-v(far)/{vdd})*{lsb}*((1-v(p1)/{vdd})*v(codea)
+ + v(p1)/{vdd}*v(codeb) - 512)
brise rise 0 v={lsb}*(v(codea)-511.5) + {overdrive}
bfall fall 0 v={lsb}*(v(codeb)-511.5) - {overdrive}
* the overdrive asked for, for the measurement to check against
btarget target 0 v={overdrive}
bdac vd 0 v=(1-v(timing))*v(searched) + v(timing)*(v(alt)*v(rise) + (1-v(alt))*v(fall))
bcodea codea 0 v=(512*v(a9)+256*v(a8)+128*v(a7)+64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/{vdd}
bcodeb codeb 0 v=(512*v(b9)+256*v(b8)+128*v(b7)+64*v(b6)+32*v(b5)+16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0))/{vdd}
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
* 1 and 2: a trial of the search after a 0 and after a 1; 3 and 4: a timed rise and fall of D
bphase phase 0 v=(1-v(timing))*(2*v(p1)+v(p0))/{vdd} + v(timing)*(4-v(alt))

* references and calibration common mode
vcm cms 0 {vcm}
rrfp cms rfp 50
rrfn cms rfn 50
rcmp cms vcmp 50
rcmn cms vcmn 50

* the searches, from the harness in Icarus
aadc [clk step d] [clk_d step_d d_d] tolog
aharness [clk_d step_d d_d] [far_d high_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+ b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d p1_d p0_d] harness
adac [far_d high_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ p1_d p0_d] [far high a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 p1 p0] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model harness d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tcq_harness.vvp"] delay=200p

* trim at the balance point (code 31, H = 1), gates on the pins
vhigh highs 0 {vdd}
rhigh highs trim 1k
rlow 0 low 1k
xs vdd 0 clk inp inn rfp rfn vcmp vcmn low low trim trim trim trim trim trim d db slice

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
* ten timed edges; the run ends a quarter period after the last edge, which only closes the one before.
* ngspice's own step control takes 40 to 50 ps while the latch regenerates, and gear then overstates
* the growth of the regenerating pair: clock to D read 33 ps early at ss_cold. The step is held to
* tmax; at half of it the figure moves by less than 1 ps
.tran {per/4} {tfast+10.25*per} 0 {tmax}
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
let target = v(target)
wrdata record.txt clk vin source d phase target vdd
.endc
.end
