window: the input span that leaves one slice undecided a period after the edge, each trial after a 0
.param vdd=1.2 fclk=1e9 vcm=0.75
.param per={1/fclk} tedge=0.5n
* trials about centre, from centre-span up to centre+span, one every other cycle; the cycles between
* hold the input at -far, so every trial follows a decision of 0
.param centre=0 span=4m trials=40 far=100m
.include ../../spice/slice.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* bench input: a slow ramp through the trials, sampled at every other edge, and -far between; the
* input moves 0.6 period after an edge; the ramp moves by span/trials in a trial's 2 periods
valt alt 0 pulse(0 1 {tedge+0.6*per} 20p 20p {per-20p} {2*per})
bdac vd 0 v=v(alt)*({centre}-{span}+{span}/({trials}*{per})*(time-{tedge})) - (1-v(alt))*{far}
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
bphase phase 0 v=v(alt)

* references and calibration common mode
vcm cms 0 {vcm}
rrfp cms rfp 50
rrfn cms rfn 50
rcmp cms vcmp 50
rcmn cms vcmn 50

* code 32 (H = 0), gates on the pins
vc5 c5s 0 {vdd}
rc5 c5s c5 1k
rlow 0 zero 1k
xs vdd 0 clk inp inn rfp rfn vcmp vcmn zero c5 zero zero zero zero zero zero d db slice

* D and DB each on a flip-flop's D pin and 16 fF of route, as in tcq and trim
vddl vddl 0 {vdd}
xload d vddl 0 dpin
croute d 0 16f
xloadb db vddl 0 dpin
crouteb db 0 16f

.ic v(xs.gp)={vcm} v(xs.xmux.mux_gp)={vcm} v(xs.gn)={vcm} v(xs.xmux.mux_gn)={vcm} v(xs.grp)={vcm}
+ v(xs.xmux.mux_grp)={vcm} v(xs.grn)={vcm} v(xs.xmux.mux_grn)={vcm}
.ic v(d)=0 v(db)={vdd}
* a conditioning cycle first, then the trials; the run ends a quarter period after the last edge
.tran {per/4} {tedge+(2*trials+1.25)*per}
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
