v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters} -40 -360 0 0 0.3 0.3 {}
T {wide p, small n: early trip on a falling X or Y, below the winner's dip; 2.5 um p and 0.375 um n drive SI and RI 8 ps sooner at ss_cold than 2 and 0.3 um} -40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lM1_20_-230 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=lM1_-20_-200 lab=SB}
C {lab_pin.sym} 20 -170 0 0 {name=lM1_20_-170 lab=SI}
C {lab_pin.sym} 20 -200 0 0 {name=lM1_20_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=lM2_20_-110 lab=SI}
C {lab_pin.sym} -20 -80 0 0 {name=lM2_-20_-80 lab=SB}
C {lab_pin.sym} 20 -50 0 0 {name=lM2_20_-50 lab=VSS}
C {lab_pin.sym} 20 -80 0 0 {name=lM2_20_-80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=lM3_180_-230 lab=VDD}
C {lab_pin.sym} 140 -200 0 0 {name=lM3_140_-200 lab=RB}
C {lab_pin.sym} 180 -170 0 0 {name=lM3_180_-170 lab=RI}
C {lab_pin.sym} 180 -200 0 0 {name=lM3_180_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -80 0 0 {name=M4 l=0.13u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -110 0 0 {name=lM4_180_-110 lab=RI}
C {lab_pin.sym} 140 -80 0 0 {name=lM4_140_-80 lab=RB}
C {lab_pin.sym} 180 -50 0 0 {name=lM4_180_-50 lab=VSS}
C {lab_pin.sym} 180 -80 0 0 {name=lM4_180_-80 lab=VSS}
T {output drivers} 320 -360 0 0 0.3 0.3 {}
T {Each output rises through a PMOS on X or Y and falls through an NMOS on the other inverter,} 320 -330 0 0 0.2 0.2 {}
T {so every edge of D is one stage after X or Y. A NAND latch puts one edge two stages behind. 3 um each (core map: 52 ps at ss_cold with the keeper below)} 320 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=M5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=lM5_380_-230 lab=VDD}
C {lab_pin.sym} 340 -200 0 0 {name=lM5_340_-200 lab=SB}
C {lab_pin.sym} 380 -170 0 0 {name=lM5_380_-170 lab=Q}
C {lab_pin.sym} 380 -200 0 0 {name=lM5_380_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -80 0 0 {name=M6 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -110 0 0 {name=lM6_380_-110 lab=Q}
C {lab_pin.sym} 340 -80 0 0 {name=lM6_340_-80 lab=RI}
C {lab_pin.sym} 380 -50 0 0 {name=lM6_380_-50 lab=VSS}
C {lab_pin.sym} 380 -80 0 0 {name=lM6_380_-80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=lM7_540_-230 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=lM7_500_-200 lab=RB}
C {lab_pin.sym} 540 -170 0 0 {name=lM7_540_-170 lab=QB}
C {lab_pin.sym} 540 -200 0 0 {name=lM7_540_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -80 0 0 {name=M8 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -110 0 0 {name=lM8_540_-110 lab=QB}
C {lab_pin.sym} 500 -80 0 0 {name=lM8_500_-80 lab=SI}
C {lab_pin.sym} 540 -50 0 0 {name=lM8_540_-50 lab=VSS}
C {lab_pin.sym} 540 -80 0 0 {name=lM8_540_-80 lab=VSS}
T {state compensation} 680 -360 0 0 0.3 0.3 {}
T {M5's gate load on X depends on D. M13, a PMOS capacitor on QB, carries the opposite dependence,} 680 -330 0 0 0.2 0.2 {}
T {so X sees the same load after a 0 and after a 1 (a quarter of the driver's width: hysteresis within 0.3 mV at ss_cold and ss_hot in the core map).} 680 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=M13 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=lM13_740_-230 lab=QB}
C {lab_pin.sym} 700 -200 0 0 {name=lM13_700_-200 lab=SB}
C {lab_pin.sym} 740 -170 0 0 {name=lM13_740_-170 lab=QB}
C {lab_pin.sym} 740 -200 0 0 {name=lM13_740_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=M14 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=lM14_900_-230 lab=Q}
C {lab_pin.sym} 860 -200 0 0 {name=lM14_860_-200 lab=RB}
C {lab_pin.sym} 900 -170 0 0 {name=lM14_900_-170 lab=Q}
C {lab_pin.sym} 900 -200 0 0 {name=lM14_900_-200 lab=VDD}
T {keeper} 1040 -360 0 0 0.3 0.3 {}
T {Holds D through precharge. Each pull-down is cut as X or Y falls, so it never fights the rise of its output; the pull-ups stay plain, to resolve outputs left both low near metastability.} 1040 -330 0 0 0.2 0.2 {}
T {The enables sit on VSS, so X and Y see the same load whatever D holds.} 1040 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=lM9_1100_-230 lab=VDD}
C {lab_pin.sym} 1060 -200 0 0 {name=lM9_1060_-200 lab=Q}
C {lab_pin.sym} 1100 -170 0 0 {name=lM9_1100_-170 lab=QB}
C {lab_pin.sym} 1100 -200 0 0 {name=lM9_1100_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -80 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -110 0 0 {name=lM10_1100_-110 lab=QB}
C {lab_pin.sym} 1060 -80 0 0 {name=lM10_1060_-80 lab=Q}
C {lab_pin.sym} 1100 -50 0 0 {name=lM10_1100_-50 lab=KNB}
C {lab_pin.sym} 1100 -80 0 0 {name=lM10_1100_-80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 0 {name=lM11_1260_-230 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=lM11_1220_-200 lab=QB}
C {lab_pin.sym} 1260 -170 0 0 {name=lM11_1260_-170 lab=Q}
C {lab_pin.sym} 1260 -200 0 0 {name=lM11_1260_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -80 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -110 0 0 {name=lM12_1260_-110 lab=Q}
C {lab_pin.sym} 1220 -80 0 0 {name=lM12_1220_-80 lab=QB}
C {lab_pin.sym} 1260 -50 0 0 {name=lM12_1260_-50 lab=KN}
C {lab_pin.sym} 1260 -80 0 0 {name=lM12_1260_-80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -80 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 0 {name=lM15_1420_-110 lab=KNB}
C {lab_pin.sym} 1380 -80 0 0 {name=lM15_1380_-80 lab=RB}
C {lab_pin.sym} 1420 -50 0 0 {name=lM15_1420_-50 lab=VSS}
C {lab_pin.sym} 1420 -80 0 0 {name=lM15_1420_-80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -80 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -110 0 0 {name=lM16_1580_-110 lab=KN}
C {lab_pin.sym} 1540 -80 0 0 {name=lM16_1540_-80 lab=SB}
C {lab_pin.sym} 1580 -50 0 0 {name=lM16_1580_-50 lab=VSS}
C {lab_pin.sym} 1580 -80 0 0 {name=lM16_1580_-80 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=SB}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=RB}
C {opin.sym} -300 -100 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -80 0 0 {name=p6 lab=QB}
