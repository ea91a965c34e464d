model_regen: regeneration time constant of one slice, from two decisions a decade of overdrive apart
.param vdd=1.2 vcm=0.75 offset=0 small=4m
.param per=1n tedge=0.5n
.include ../spice/slice.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* inputs at the threshold plus small and ten times small, through 50 ohm each side
vinp1 inps1 0 {vcm+0.5*(offset+small)}
vinn1 inns1 0 {vcm-0.5*(offset+small)}
vinp2 inps2 0 {vcm+0.5*(offset+10*small)}
vinn2 inns2 0 {vcm-0.5*(offset+10*small)}
rinp1 inps1 inp1 50
rinn1 inns1 inn1 50
rinp2 inps2 inp2 50
rinn2 inns2 inn2 50

* no reference, code 32 with H low, as in the offset search
vcm cms 0 {vcm}
rrfp1 cms rfp1 50
rrfn1 cms rfn1 50
rrfp2 cms rfp2 50
rrfn2 cms rfn2 50
rcmp cms vcmp 50
rcmn cms vcmn 50
vhigh highs 0 {vdd}
rhigh highs high 1k
rlow 0 low 1k
xs1 vdd 0 clk inp1 inn1 rfp1 rfn1 vcmp vcmn low high low low low low low low d1 db1 slice
xs2 vdd 0 clk inp2 inn2 rfp2 rfn2 vcmp vcmn low high low low low low low low d2 db2 slice

* D and DB: a kit flip-flop's D pin (dpin) and 16 fF of route each, as in the slicer
vddl vddl 0 {vdd}
xld1 d1 vddl 0 dpin
xlb1 db1 vddl 0 dpin
xld2 d2 vddl 0 dpin
xlb2 db2 vddl 0 dpin
cd1 d1 0 16f
cb1 db1 0 16f
cd2 d2 0 16f
cb2 db2 0 16f

.ic v(xs1.gp)={vcm} v(xs1.xmux.mux_gp)={vcm} v(xs1.gn)={vcm} v(xs1.xmux.mux_gn)={vcm} v(xs1.grp)={vcm} v(xs1.xmux.mux_grp)={vcm} v(xs1.grn)={vcm} v(xs1.xmux.mux_grn)={vcm}
.ic v(xs2.gp)={vcm} v(xs2.xmux.mux_gp)={vcm} v(xs2.gn)={vcm} v(xs2.xmux.mux_gn)={vcm} v(xs2.grp)={vcm} v(xs2.xmux.mux_grp)={vcm} v(xs2.grn)={vcm} v(xs2.xmux.mux_grn)={vcm}
.ic v(d1)=0 v(db1)={vdd} v(d2)=0 v(db2)={vdd}
.tran 5p {tedge+0.8*per}
.control
run
let half = v(vdd)[0]/2
meas tran edge when v(clk)=$&half rise=1
meas tran small_ready when v(d1)=$&half rise=1
meas tran large_ready when v(d2)=$&half rise=1
let regen_delay_small_ps = (small_ready-edge)*1e12
let regen_delay_large_ps = (large_ready-edge)*1e12
let regen_tau_ps = (small_ready-large_ready)/ln(10)*1e12
print regen_delay_small_ps regen_delay_large_ps regen_tau_ps
.endc
.end
