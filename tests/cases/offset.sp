offset: one slice behind a bench-side offset source of known sign and size
.param vdd=1.2 vcm=0.75 offset=3m
.param per=1n tedge=0.5n slew=100p
.include ../../spice/slice.spice

* the input moves at the precharge moment after edge k
.func move(k) {tedge+k*per+0.6*per}
.func ramp(t, start) {min(1, max(0, (t-start)/slew))}
.func stair(t, start, n) {min(n, max(0, floor((t-start)/per) + min(1, ((t-start)/per-floor((t-start)/per))*per/slew)))}

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* -8 to +8 mV by 1 mV (edges 2 to 18), then up from -5 mV by 0.25 mV (20 to 60) and down (61 to 100)
bdiff vd 0 v=-8m + 1m*stair(time, move(2), 16) - 13m*ramp(time, move(18)) + 0.25m*stair(time, move(20), 40)
+ - 0.25m*stair(time, move(60), 40)
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50
vphase phase 0 pwl(0 0 {move(1)} 0 {move(1)+slew} 1 {move(18)} 1 {move(18)+slew} 2 {move(19)} 2
+ {move(19)+slew} 3 {move(60)} 3 {move(60)+slew} 4)
vdone done 0 {vdd}

* the slice sees the recorded input less this source, an input offset of +offset
voffset inp pin {offset}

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
xs vdd 0 clk pin inn rfp rfn vcmp vcmn low low trim trim trim trim trim trim d db slice
cload d 0 7f

.ic v(d)=0 v(db)={vdd}
.tran {per/4} {tedge+101*per}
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
