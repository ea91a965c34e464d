power: one slice deciding +-100 mV alternately at 1 GHz, every decision opposite to the one before
.param vdd=1.2 fclk=1e9 vcm=0.75 swing=100m
.param per={1/fclk} tedge=0.5n
.include ../../spice/slice.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tedge} 50p 50p {per/2-50p} {per})
rclk clks clk 50

* input alternating +-swing, moved during precharge
vdiff vd 0 pulse({-swing} {swing} {tedge+0.6*per} 50p 50p {per-50p} {2*per})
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

* trim at code 31, H = 1, gates on the pins
vhigh high 0 {vdd}
rhigh high trim 1k
rlow 0 low 1k
xs vdd 0 clk inp inn rfp rfn vcmp vcmn low low trim trim trim trim trim trim d db slice

* D and DB each on a flip-flop's D pin and 16 fF of route, from a supply of their own
vddl vddl 0 {vdd}
xload d vddl 0 dpin
croute d 0 16f
xloadb db vddl 0 dpin
crouteb db 0 16f

.ic v(xs.gp)={vcm} v(xs.xmux.mux_gp)={vcm} v(xs.gn)={vcm} v(xs.xmux.mux_gn)={vcm} v(xs.grp)={vcm}
+ v(xs.xmux.mux_grp)={vcm} v(xs.grn)={vcm} v(xs.xmux.mux_grn)={vcm}
.ic v(d)=0 v(db)={vdd}
* four cycles settle; the supply's mean over the next eight whole periods
.tran {per/4} {tedge+12.25*per}
.meas tran slice_uw avg par('-1e6*v(vdd)*i(vdd)') from={tedge+4*per} to={tedge+12*per}
* the charge that CLK's pin takes while it rises, at the supply: what a driver outside the slice spends on
* this slice's clock load (with clkbuf none or tail, the core's clock devices)
.meas tran clk_pin_uw avg par('1e6*v(vdd)*max(-i(vclk),0)') from={tedge+4*per} to={tedge+12*per}
.end
