kick: kickback of the three comparators at the slicer's input, behind a 50-ohm source, at the top PAM4 level
.param vdd=1.2 vcm=0.75 vref=0.1 level=100m
.param per=1n tedge=0.5n tmax=5p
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

* each D: a kit flip-flop's D pin (dpin) and 16 fF of route. The logic sits across from the middle of the
* three slices, so the farthest D runs about 100 um of Metal2 (0.155 fF/um); slicer loads each DB alike.
vddl vddl 0 {vdd}
xload2 d2 vddl 0 dpin
xload1 d1 vddl 0 dpin
xload0 d0 vddl 0 dpin
croute2 d2 0 16f
croute1 d1 0 16f
croute0 d0 0 16f

* the comparators' gates and caltg's filter nodes start on the common mode, which the operating
* point needs at some seeds and corners
.ic v(xs.xs2.gp)={vcm} v(xs.xs2.xmux.mux_gp)={vcm} v(xs.xs2.gn)={vcm} v(xs.xs2.xmux.mux_gn)={vcm}
+ v(xs.xs2.grp)={vcm} v(xs.xs2.xmux.mux_grp)={vcm} v(xs.xs2.grn)={vcm} v(xs.xs2.xmux.mux_grn)={vcm}
+ v(xs.xs1.gp)={vcm} v(xs.xs1.xmux.mux_gp)={vcm} v(xs.xs1.gn)={vcm} v(xs.xs1.xmux.mux_gn)={vcm}
+ v(xs.xs1.grp)={vcm} v(xs.xs1.xmux.mux_grp)={vcm} v(xs.xs1.grn)={vcm} v(xs.xs1.xmux.mux_grn)={vcm}
+ v(xs.xs0.gp)={vcm} v(xs.xs0.xmux.mux_gp)={vcm} v(xs.xs0.gn)={vcm} v(xs.xs0.xmux.mux_gn)={vcm}
+ v(xs.xs0.grp)={vcm} v(xs.xs0.xmux.mux_grp)={vcm} v(xs.xs0.grn)={vcm} v(xs.xs0.xmux.mux_grn)={vcm}
.ic v(d2)=0 v(d1)=0 v(d0)=0 v(xs.db2)={vdd} v(xs.db1)={vdd} v(xs.db0)={vdd}
* the differential input as a node of its own, for .meas; it draws no current from the pins
bdiff dif 0 v=v(inp)-v(inn)

* the kick is a waveform's peak: the step is held to tmax, as in tcq
.tran {per/4} {tedge+12*per} 0 {tmax}
.meas tran highest max v(dif) from={tedge+3*per} to={tedge+12*per}
.meas tran lowest min v(dif) from={tedge+3*per} to={tedge+12*per}
.meas tran peak_mv param='1e3*max(highest-level, level-lowest)'
.end
