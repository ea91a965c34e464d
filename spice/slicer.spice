.subckt slicer VDD VSS CLK INP INN REFP REFN CAL H
+ C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 D2 D1 D0
xladder REFP REFN t5 t3 t1 VSS ladder

* thresholds at +2/3, 0 and -2/3 of the reference; every slice calibrates on the middle tap
xs2 VDD VSS CLK INP INN t5 t1 t3 t3 CAL C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 H D2 db2 slice
xs1 VDD VSS CLK INP INN t3 t3 t3 t3 CAL C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 H D1 db1 slice
xs0 VDD VSS CLK INP INN t1 t5 t3 t3 CAL C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 H D0 db0 slice

* DB runs beside D to the logic's edge, about 100 um, and ends on a flip-flop's D pin (dpin) like D
* does, so the latch's two outputs carry equal loads
xdbend2 db2 VDD VSS dpin
xdbend1 db1 VDD VSS dpin
xdbend0 db0 VDD VSS dpin
XCdb2 db2 VSS cparasitic C=16f
XCdb1 db1 VSS cparasitic C=16f
XCdb0 db0 VSS cparasitic C=16f
.ends slicer
