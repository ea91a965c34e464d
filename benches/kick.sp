kick: kickback of the three comparators at the slicer's input, behind a 50-ohm source, at the top PAM4 level
.param vdd=1.2 vcm=0.75 vref=0.1 level=100m
.param per=1n tedge=0.5n
.include ../spice/slice.spice
.include ../spice/slicer.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* reference and a steady input, each side through 50 ohm; the kick grows with the input
* (0.7 mV at 5 mV, 14 mV at 100 mV at tt), so the input sits at the top PAM4 level
vrefp refps 0 {vcm+vref/2}
vrefn refns 0 {vcm-vref/2}
rrefp refps refp 50
rrefn refns refn 50
vinp inps 0 {vcm+level/2}
vinn inns 0 {vcm-level/2}
rinp inps inp 50
rinn inns inn 50

* trim at the balance point (code 31, H = 1) in every slice, gates on the pins
vhigh high 0 {vdd}
rhigh high trim 1k
rlow 0 low 1k
xs vdd 0 clk inp inn refp refn low trim low trim trim trim trim trim low trim trim trim trim trim
+ low trim trim trim trim trim d2 d1 d0 slicer

* the logic's flip-flop D pins and 5 fF of wire each, on a supply of their own
vddl vddl 0 {vdd}
xload2 q2 qn2 0 d2 vddl vddl 0 sg13g2_dfrbp_1
xload1 q1 qn1 0 d1 vddl vddl 0 sg13g2_dfrbp_1
xload0 q0 qn0 0 d0 vddl vddl 0 sg13g2_dfrbp_1
cwire2 d2 0 5f
cwire1 d1 0 5f
cwire0 d0 0 5f

.ic v(d2)=0 v(d1)=0 v(d0)=0 v(xs.db2)={vdd} v(xs.db1)={vdd} v(xs.db0)={vdd}
* the differential input as a node of its own, for .meas; it draws no current from the pins
bdiff dif 0 v=v(inp)-v(inn)

.tran {per/4} {tedge+12*per}
.meas tran highest max v(dif) from={tedge+3*per} to={tedge+12*per}
.meas tran lowest min v(dif) from={tedge+3*per} to={tedge+12*per}
.meas tran peak_mv param='1e3*max(highest-level, level-lowest)'
.end
