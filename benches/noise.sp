noise: input-referred noise of one slice while it integrates, an estimate from .noise
.param vdd=1.2 vcm=0.75 vref=0.1
.include ../spice/slice.spice

* ngspice has no periodic noise analysis, and a StrongArm has no operating point while it decides.
* The estimate freezes the slice halfway through integration (tail on, P and Q held at their voltage
* then, X and Y still at VDD), and integrates the input-referred noise of that state from 1 kHz up to
* 1/(2 T_int). T_int comes from a transient of the same deck: from the clock edge at the core until the
* first of X and Y has fallen by 10% of VDD, when regeneration takes over.

* supply and clock; the clock's dc value is raised to VDD for the frozen state
vdd vdd 0 {vdd}
vclk clks 0 dc 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk clks clk 50

* the upper slice at its threshold: ladder at vref, input at +2/3 vref, each through 50 ohm
vrefp refps 0 {vcm+vref/2}
vrefn refns 0 {vcm-vref/2}
rrefp refps refp 50
rrefn refns refn 50
xladder refp refn t5 t3 t1 0 ladder
vcm cm 0 {vcm}
vin vd 0 dc {2*vref/3} ac 1
einp inps cm vd 0 0.5
einn inns cm vd 0 -0.5
rinp inps inp 50
rinn inns inn 50

* trim at the balance point (code 31, H = 1), gates on the pins
vhigh high 0 {vdd}
rhigh high trim 1k
rlow 0 low 1k
xs vdd 0 clk inp inn t5 t1 t3 t3 low low trim trim trim trim trim trim d db slice
cload d 0 7f

* holds on P, Q, X and Y: open (1 Tohm) in the transient, closed for .noise; the currents into P and
* Q, turned into volts, are the output
vholdp holdp 0 {vdd}
vholdq holdq 0 {vdd}
vholdx holdx 0 {vdd}
vholdy holdy 0 {vdd}
rholdp holdp xs.xcore.p 1e12
rholdq holdq xs.xcore.q 1e12
rholdx holdx xs.xcore.x 1e12
rholdy holdy xs.xcore.y 1e12
hsensep outp 0 vholdp 1k
hsenseq outq 0 vholdq 1k

.ic v(d)=0 v(db)={vdd}
.control
tran 1p 1.5n
let supply = v(vdd)[0]
let half = supply/2
let regenerating = 0.9*supply
let xy = 0.5*(v(xs.xcore.x)+v(xs.xcore.y)-abs(v(xs.xcore.x)-v(xs.xcore.y)))
let pq = 0.5*(v(xs.xcore.p)+v(xs.xcore.q))
meas tran tedge when v(xs.ck)=$&half rise=1
meas tran tregen when xy=$&regenerating fall=1
let tint = tregen-tedge
let tmid = tedge+tint/2
let fmax = 1/(2*tint)
meas tran vmid find pq at=$&tmid
let tint_ps = tint*1e12
let band_ghz = fmax*1e-9
print tint_ps band_ghz
alter vclk dc=$&supply
alter vholdp dc=$&vmid
alter vholdq dc=$&vmid
alter vholdx dc=$&supply
alter vholdy dc=$&supply
alter rholdp=1m
alter rholdq=1m
alter rholdx=1m
alter rholdy=1m
noise v(outp,outq) vin dec 20 1e3 $&fmax
let vn_rms_mv = inoise_total*1e3
print vn_rms_mv
.endc
.end
