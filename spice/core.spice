.subckt core VDD VSS CK INP INN RFP RFN TP5 TP4 TP3 TP2 TP1 TP0 TPH TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 D DB

Xcomparator VDD VSS CK INP INN RFP RFN P Q X Y strongarm
Xtrimp P TP5 TP4 TP3 TP2 TP1 TP0 TPH VSS trimcap
* the half-step unit on Q stays small, so it matches the P side's at H = 0
Xtrimq Q TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 VDD VSS trimcap
Xlatch VDD VSS X Y D DB srlatch

* wire loads
* Metal2 with a neighbour on each side, 0.155 fF/um (18 aF/um2 area, 35 aF/um fringe
* and 41 aF/um coupling a side, the kit's extraction figures), times the route length
* P, Q: 20 um, pair drains to the trim array
XCw1 P VSS cparasitic C=3f
XCw2 Q VSS cparasitic C=3f
* X, Y: 13 um, latch to the buffers
XCw3 X VSS cparasitic C=2f
XCw4 Y VSS cparasitic C=2f
* CK: 20 um, tail and four precharge gates
XCw5 CK VSS cparasitic C=3f
* gates: 10 um from the core edge
XCw6 INP VSS cparasitic C=1.5f
XCw7 INN VSS cparasitic C=1.5f
XCw8 RFP VSS cparasitic C=1.5f
XCw9 RFN VSS cparasitic C=1.5f
* D, DB: 6 um to the core edge
XCw10 D VSS cparasitic C=1f
XCw11 DB VSS cparasitic C=1f

.ends
