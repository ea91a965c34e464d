core_tcq: clock edge at the core's CK to D, 5 mV overdrive, each decision after an opposite one
.param vdd=1.2 fclk=1e9 vcm=0.75 overdrive=5m
.param per={1/fclk} tedge=0.5n

* supply, and the clock with 50 ps edges through 50 ohm
vdd vdd 0 {vdd}
vclk cks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk cks ck 50

* signal gates +-2.5 mV about the common mode, the sign changed every cycle during precharge
vdiff vd 0 pulse({-overdrive} {overdrive} {tedge+0.6*per} 50p 50p {per-50p} {2*per})
binp inps 0 v={vcm}+0.5*v(vd)
binn inns 0 v={vcm}-0.5*v(vd)
rinp inps inp 50
rinn inns inn 50

* reference gates on the common mode
vcm cms 0 {vcm}
rrfp cms rfp 50
rrfn cms rfn 50

* trim at the slice bench's balance point (code 31, H = 1): the trim drivers give TP = 100000,
* TPH = 0 and TQ = 011111
vhigh high 0 {vdd}
rhigh high one 1k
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

* three cycles settle; then two rising and two falling decisions, each timed from its clock edge
.tran {per/4} {tedge+8*per}
.meas tran rise4 trig v(ck) val={vdd/2} rise=4 targ v(d) val={vdd/2} td={tedge+3*per} cross=1
.meas tran fall5 trig v(ck) val={vdd/2} rise=5 targ v(d) val={vdd/2} td={tedge+4*per} cross=1
.meas tran rise6 trig v(ck) val={vdd/2} rise=6 targ v(d) val={vdd/2} td={tedge+5*per} cross=1
.meas tran fall7 trig v(ck) val={vdd/2} rise=7 targ v(d) val={vdd/2} td={tedge+6*per} cross=1
.meas tran core_rise_ps param='1e12*max(rise4, rise6)'
.meas tran core_fall_ps param='1e12*max(fall5, fall7)'
.meas tran core_tcq_ps param='max(core_rise_ps, core_fall_ps)'
.end
