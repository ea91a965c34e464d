trim: threshold of one slice at codes 0, 32 and 63, each from a staircase of the input
.param vdd=1.2 vcm=0.75
.param per=1n tedge=0.5n slew=100p
.include ../spice/slice.spice

* the input and the code move at the precharge moment after edge k
.func move(k) {tedge+k*per+0.6*per}
.func ramp(t, start) {min(1, max(0, (t-start)/slew))}
.func stair(t, start, n) {min(n, max(0, floor((t-start)/per) + min(1, ((t-start)/per-floor((t-start)/per))*per/slew)))}

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* code 0 sweeps -70 to -4 mV by 1.5 mV (edges 2 to 46), code 32 -8 to +8 mV by 0.25 mV (48 to 112),
* code 63 +4 to +70 mV by 1.5 mV (114 to 158)
bdiff vd 0 v=-70m + 1.5m*stair(time, move(2), 44) - 4m*ramp(time, move(46)) + 0.25m*stair(time, move(48), 64)
+ - 4m*ramp(time, move(112)) + 1.5m*stair(time, move(114), 44)
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
vphase phase 0 pwl(0 0 {move(1)} 0 {move(1)+slew} 1 {move(46)} 1 {move(46)+slew} 0 {move(47)} 0 {move(47)+slew} 2
+ {move(112)} 2 {move(112)+slew} 0 {move(113)} 0 {move(113)+slew} 3)

* references and calibration common mode
vcm cms 0 {vcm}
rrfp cms rfp 50
rrfn cms rfn 50
rcmp cms vcmp 50
rcmn cms vcmn 50

* codes: 0, then 32 from edge 47, then 63 from edge 113; H = 0, gates on the pins
vmsb msbs 0 pwl(0 0 {move(46)} 0 {move(46)+50p} {vdd})
vlsb lsbs 0 pwl(0 0 {move(112)} 0 {move(112)+50p} {vdd})
rmsb msbs msb 1k
rlsb lsbs lsb 1k
rlow 0 low 1k
xs vdd 0 clk inp inn rfp rfn vcmp vcmn low msb lsb lsb lsb lsb lsb low d db slice

* the logic's flip-flop D pin and 5 fF of wire, on a supply of their own
vddl vddl 0 {vdd}
xload q qn 0 d vddl vddl 0 sg13g2_dfrbp_1
cwire d 0 5f

.ic v(d)=0 v(db)={vdd}
.tran {per/4} {tedge+159*per}
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let clk = v(clk)
let vin = v(inp)-v(inn)
let d = v(d)
let phase = v(phase)
wrdata record.txt clk vin d phase vdd
.endc
.end
