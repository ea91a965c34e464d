tcq: clock edge to D of one slice, 5 mV overdrive, each decision after an opposite one
.param vdd=1.2 fclk=1e9 vcm=0.75 overdrive=5m
.param per={1/fclk} tedge=0.5n
.include ../spice/slice.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* input alternating +-5 mV, moved during precharge
vdiff vd 0 pulse({-overdrive} {overdrive} {tedge+0.6*per} 50p 50p {per-50p} {2*per})
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50

* references and calibration common mode
vcm cms 0 {vcm}
rrfp cms rfp 50
rrfn cms rfn 50
rcmp cms vcmp 50
rcmn cms vcmn 50

* trim at the balance point (code 31, H = 1), gates on the pins
vhigh high 0 {vdd}
rhigh high trim 1k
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
.tran {per/4} {tedge+12*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let d = v(d)
wrdata record.txt clk d vdd
.endc
.end
