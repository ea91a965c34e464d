.subckt slice VDD VSS CLK INP INN RFP RFN VCMP VCMN CAL C5 C4 C3 C2 C1 C0 H D DB
xmux VDD VSS CAL INP INN RFP RFN VCMP VCMN gp gn grp grn caltg
xdrv VDD VSS C5 C4 C3 C2 C1 C0 H tp5 tp4 tp3 tp2 tp1 tp0 tph tq5 tq4 tq3 tq2 tq1 tq0 trimdrv
xclk VDD VSS CLK ck clkbuf
xcore VDD VSS ck gp gn grp grn tp5 tp4 tp3 tp2 tp1 tp0 tph tq5 tq4 tq3 tq2 tq1 tq0 D DB core
.ends slice
