core_tcq: clock edge at the core's CK to D, 5 mV past its own thresholds, each decision after an opposite one
.param vdd=1.2 fclk=1e9 vcm=0.75 overdrive=5m
.param per={1/fclk} tedge=0.5n
.param lsb=0.08m far=60m tmax=5p
* the harness's two searches (10 bits each, every trial after a conditioning symbol) end by edge 42,
* and the last decision is taken at edge 43; the timed decisions start at edge 45
.param tfast={tedge+45n}

* supply, and the clock: 1 GHz while the thresholds are searched, then fclk from tfast
vdd vdd 0 {vdd}
vsearch clk1 0 pulse(0 {vdd} {tedge} 50p 50p {0.5n-50p} {1n})
vtimed clk2 0 pulse(0 {vdd} {tfast} 50p 50p {per/2-50p} {per})
bclk clks 0 v=time < {tfast-0.25n} ? v(clk1) : v(clk2)
rclk clks ck 50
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

* reference gates on the common mode
vcm cms 0 {vcm}
rrfp cms rfp 50
rrfn cms rfn 50

* the searches, from the harness in Icarus
aadc [ck step d] [clk_d step_d d_d] tolog
aharness [clk_d step_d d_d] [far_d high_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+ b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d p1_d p0_d] harness
adac [far_d high_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ p1_d p0_d] [far high a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 p1 p0] toana
.model tolog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model harness d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tcq_harness.vvp"] delay=200p

* trim at the slice bench's balance point (code 31, H = 1): the trim drivers give TP = 100000,
* TPH = 0 and TQ = 011111
vhigh highs 0 {vdd}
rhigh highs one 1k
rlow 0 zero 1k
xcore vdd 0 ck inp inn rfp rfn one zero zero zero zero zero zero zero one one one one one d db core

* D and DB loaded as in the slice's tcq bench: the logic sits across from the middle slice, about
* 100 um of route (16 fF) to a kit flip-flop's D pin (the two devices that D drives in
* sg13g2_dfrbp_1, as dpin in spice/slice.spice, which this bench does not include); DB runs beside D
* to an equal load
vddl vddl 0 {vdd}
xloadn dout d 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xloadp dout d vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
croute d 0 16f
xloadbn dbout db 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xloadbp dbout db vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
crouteb db 0 16f

.ic v(d)=0 v(db)={vdd}
* ten timed edges; the run ends a quarter period after the last edge, which only closes the one before.
* ngspice's own step control takes 40 to 50 ps while the latch regenerates, and gear then overstates
* the growth of the regenerating pair: clock to D in the slice read 33 ps early at ss_cold. The step is held to
* tmax; at half of it the figure moves by less than 1 ps
.tran {per/4} {tfast+10.25*per} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(ck)
let vin = v(inp)-v(inn)
let source = v(vd)
let d = v(d)
let phase = v(phase)
let target = v(target)
wrdata record.txt clk vin source d phase target vdd
.endc
.end
