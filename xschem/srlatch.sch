v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffers} -40 -330 0 0 0.3 0.3 {}
T {The NAND inputs load X and Y by the stored state, which gave 13 mV of hysteresis. Matched buffers keep the state off X and Y.} -40 -300 0 0 0.2 0.2 {}
T {small n, wide p: light load on X, Y and an early trip} -40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=SB}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=SET}
C {lab_pin.sym} 20 -180 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=SET}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=SB}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -180 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -210 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 140 -180 0 0 {name=l10 lab=SET}
C {lab_pin.sym} 180 -150 0 0 {name=l11 lab=SETN}
C {lab_pin.sym} 180 -180 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -60 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -90 0 0 {name=l13 lab=SETN}
C {lab_pin.sym} 140 -60 0 0 {name=l14 lab=SET}
C {lab_pin.sym} 180 -30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 -60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M6 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=RB}
C {lab_pin.sym} 20 150 0 0 {name=l19 lab=RESET}
C {lab_pin.sym} 20 120 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l21 lab=RESET}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 120 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 140 120 0 0 {name=l26 lab=RESET}
C {lab_pin.sym} 180 150 0 0 {name=l27 lab=RESETN}
C {lab_pin.sym} 180 120 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 210 0 0 {name=l29 lab=RESETN}
C {lab_pin.sym} 140 240 0 0 {name=l30 lab=RESET}
C {lab_pin.sym} 180 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 180 240 0 0 {name=l32 lab=VSS}
T {NAND latch} 320 -330 0 0 0.3 0.3 {}
T {n stack for the D fall into the flip-flop and 5 fF of wire} 320 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -180 0 0 {name=M9 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -210 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 340 -180 0 0 {name=l34 lab=SETN}
C {lab_pin.sym} 380 -150 0 0 {name=l35 lab=Q}
C {lab_pin.sym} 380 -180 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -180 0 0 {name=M10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -210 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 460 -180 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 500 -150 0 0 {name=l39 lab=Q}
C {lab_pin.sym} 500 -180 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -60 0 0 {name=M11 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -90 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 340 -60 0 0 {name=l42 lab=SETN}
C {lab_pin.sym} 380 -30 0 0 {name=l43 lab=QSTACK}
C {lab_pin.sym} 380 -60 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 40 0 0 {name=M12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 10 0 0 {name=l45 lab=QSTACK}
C {lab_pin.sym} 340 40 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 380 70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 380 40 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=M13 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 580 -180 0 0 {name=l50 lab=RESETN}
C {lab_pin.sym} 620 -150 0 0 {name=l51 lab=QB}
C {lab_pin.sym} 620 -180 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -180 0 0 {name=M14 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -210 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 700 -180 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 740 -150 0 0 {name=l55 lab=QB}
C {lab_pin.sym} 740 -180 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 580 -60 0 0 {name=l58 lab=RESETN}
C {lab_pin.sym} 620 -30 0 0 {name=l59 lab=QBSTACK}
C {lab_pin.sym} 620 -60 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M16 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l61 lab=QBSTACK}
C {lab_pin.sym} 580 40 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 620 70 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 40 0 0 {name=l64 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=SB}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=RB}
C {opin.sym} -300 -100 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -80 0 0 {name=p6 lab=QB}
