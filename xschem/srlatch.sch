v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters} -40 -360 0 0 0.3 0.3 {}
T {X and Y each see one inverter and one PMOS gate, off while they are high whatever D holds, so the stored state barely loads them} -40 -330 0 0 0.2 0.2 {}
T {wide p, small n: an early trip on the falling X or Y} -40 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lM1_20_-230 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=lM1_-20_-200 lab=SB}
C {lab_pin.sym} 20 -170 0 0 {name=lM1_20_-170 lab=SI}
C {lab_pin.sym} 20 -200 0 0 {name=lM1_20_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=lM2_20_-110 lab=SI}
C {lab_pin.sym} -20 -80 0 0 {name=lM2_-20_-80 lab=SB}
C {lab_pin.sym} 20 -50 0 0 {name=lM2_20_-50 lab=VSS}
C {lab_pin.sym} 20 -80 0 0 {name=lM2_20_-80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=lM3_180_-230 lab=VDD}
C {lab_pin.sym} 140 -200 0 0 {name=lM3_140_-200 lab=RB}
C {lab_pin.sym} 180 -170 0 0 {name=lM3_180_-170 lab=RI}
C {lab_pin.sym} 180 -200 0 0 {name=lM3_180_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -80 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -110 0 0 {name=lM4_180_-110 lab=RI}
C {lab_pin.sym} 140 -80 0 0 {name=lM4_140_-80 lab=RB}
C {lab_pin.sym} 180 -50 0 0 {name=lM4_180_-50 lab=VSS}
C {lab_pin.sym} 180 -80 0 0 {name=lM4_180_-80 lab=VSS}
T {output drivers} 320 -360 0 0 0.3 0.3 {}
T {each output rises through a PMOS on X or Y and falls through an NMOS on the other side's inverter,} 320 -330 0 0 0.2 0.2 {}
T {so both edges of D take one stage after X or Y (the NAND latch took three for one edge)} 320 -305 0 0 0.2 0.2 {}
T {sized for the flip-flop's D pin and 6 fF of wire at ss_cold} 320 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=lM5_380_-230 lab=VDD}
C {lab_pin.sym} 340 -200 0 0 {name=lM5_340_-200 lab=SB}
C {lab_pin.sym} 380 -170 0 0 {name=lM5_380_-170 lab=Q}
C {lab_pin.sym} 380 -200 0 0 {name=lM5_380_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -80 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -110 0 0 {name=lM6_380_-110 lab=Q}
C {lab_pin.sym} 340 -80 0 0 {name=lM6_340_-80 lab=RI}
C {lab_pin.sym} 380 -50 0 0 {name=lM6_380_-50 lab=VSS}
C {lab_pin.sym} 380 -80 0 0 {name=lM6_380_-80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=lM7_540_-230 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=lM7_500_-200 lab=RB}
C {lab_pin.sym} 540 -170 0 0 {name=lM7_540_-170 lab=QB}
C {lab_pin.sym} 540 -200 0 0 {name=lM7_540_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -80 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -110 0 0 {name=lM8_540_-110 lab=QB}
C {lab_pin.sym} 500 -80 0 0 {name=lM8_500_-80 lab=SI}
C {lab_pin.sym} 540 -50 0 0 {name=lM8_540_-50 lab=VSS}
C {lab_pin.sym} 540 -80 0 0 {name=lM8_540_-80 lab=VSS}
T {keeper} 700 -360 0 0 0.3 0.3 {}
T {holds D through the precharge, when all four drivers are off;} 700 -330 0 0 0.2 0.2 {}
T {a third of the drivers, yet a latch of its own that resolves a D left midway by a slow decision} 700 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -230 0 0 {name=lM9_760_-230 lab=VDD}
C {lab_pin.sym} 720 -200 0 0 {name=lM9_720_-200 lab=Q}
C {lab_pin.sym} 760 -170 0 0 {name=lM9_760_-170 lab=QB}
C {lab_pin.sym} 760 -200 0 0 {name=lM9_760_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -80 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -110 0 0 {name=lM10_760_-110 lab=QB}
C {lab_pin.sym} 720 -80 0 0 {name=lM10_720_-80 lab=Q}
C {lab_pin.sym} 760 -50 0 0 {name=lM10_760_-50 lab=VSS}
C {lab_pin.sym} 760 -80 0 0 {name=lM10_760_-80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=lM11_920_-230 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=lM11_880_-200 lab=QB}
C {lab_pin.sym} 920 -170 0 0 {name=lM11_920_-170 lab=Q}
C {lab_pin.sym} 920 -200 0 0 {name=lM11_920_-200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 0 {name=lM12_920_-110 lab=Q}
C {lab_pin.sym} 880 -80 0 0 {name=lM12_880_-80 lab=QB}
C {lab_pin.sym} 920 -50 0 0 {name=lM12_920_-50 lab=VSS}
C {lab_pin.sym} 920 -80 0 0 {name=lM12_920_-80 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=SB}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=RB}
C {opin.sym} -300 -100 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -80 0 0 {name=p6 lab=QB}
