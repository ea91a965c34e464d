.subckt core VDD VSS CK INP INN RFP RFN TP5 TP4 TP3 TP2 TP1 TP0 TPH TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 D DB

Xcomparator VDD VSS CK INP INN RFP RFN P Q X Y strongarm
Xtrimp P TP5 TP4 TP3 TP2 TP1 TP0 TPH VSS trimcap
* the half-step unit on Q stays small, so it matches the P side's at H = 0
Xtrimq Q TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 VDD VSS trimcap
Xlatch VDD VSS X Y D DB srlatch

* gate capacitors, one on each gate and drawn alike: with caltg's 150-ohm filter the kickback
* meets the same impedance in use and in calibration; 75 fF takes the charge of the 15 um pairs
XMg1 VSS INP VSS VSS sg13_lv_nmos w=3u l=2u ng=1 m=1
XMg2 VSS INN VSS VSS sg13_lv_nmos w=3u l=2u ng=1 m=1
XMg3 VSS RFP VSS VSS sg13_lv_nmos w=3u l=2u ng=1 m=1
XMg4 VSS RFN VSS VSS sg13_lv_nmos w=3u l=2u ng=1 m=1

.ends
