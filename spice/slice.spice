.subckt slice VDD VSS CLK INP INN RFP RFN VCMP VCMN CAL C5 C4 C3 C2 C1 C0 H D DB
xmux VDD VSS CAL INP INN RFP RFN VCMP VCMN gp gn grp grn caltg
xdrv VDD VSS C5 C4 C3 C2 C1 C0 H tp5 tp4 tp3 tp2 tp1 tp0 tph tq5 tq4 tq3 tq2 tq1 tq0 trimdrv
xclk VDD VSS CLK ck clkbuf
xcore VDD VSS ck gp gn grp grn tp5 tp4 tp3 tp2 tp1 tp0 tph tq5 tq4 tq3 tq2 tq1 tq0 D DB core
.ends slice

* The load that D or DB meets at the logic, a flip-flop's D pin: the two devices that D drives in
* sg13g2_dfrbp_1 (0.42 um NMOS and PMOS, the reset high), here an inverter with nothing on its
* output, since the cell's other 32 devices never see D (the kit's Liberty gives the pin 1.3 to 2.8
* fF). Benches load D with it and 16 fF of route; slicer ends DB on it.
.subckt dpin D VDD VSS
XMn out D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp out D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends dpin
