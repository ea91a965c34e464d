v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair} -40 -210 0 0 0.3 0.3 {}
T {reference pair} 280 -210 0 0 0.3 0.3 {}
T {W*L 3 um2: half the first cut's width, so half its kickback and drain load; L 0.2 um, from the core map, for power and kickback at 0.4 mV more sigma} -40 -180 0 0 0.2 0.2 {}
T {same as the input pair, so g = 1} 280 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.2u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=P}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=M2 l=0.2u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 140 -100 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 180 -70 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 180 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=M8 l=0.2u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 0 {name=l9 lab=P}
C {lab_pin.sym} 300 -100 0 0 {name=l10 lab=RFN}
C {lab_pin.sym} 340 -70 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 340 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=M9 l=0.2u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 460 -100 0 0 {name=l14 lab=RFP}
C {lab_pin.sym} 500 -70 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 500 -100 0 0 {name=l16 lab=VSS}
T {tail} -40 10 0 0 0.3 0.3 {}
T {W and min L for speed: 26 um takes 6 ps off clock to D at ss_cold against 20 um, for 23 uW a slice, mostly its gate on CK} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M7 l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=VSS}
T {latch} -40 -510 0 0 0.3 0.3 {}
T {W*L 2 um2: shorter than 0.2 um it regenerates no faster and its offset grows} -40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M3 l=0.2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l21 lab=X}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=Y}
C {lab_pin.sym} 20 -270 0 0 {name=l23 lab=P}
C {lab_pin.sym} 20 -300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=M4 l=0.2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 140 -300 0 0 {name=l26 lab=X}
C {lab_pin.sym} 180 -270 0 0 {name=l27 lab=Q}
C {lab_pin.sym} 180 -300 0 0 {name=l28 lab=VSS}
T {min L; 6 um for the regeneration at ss_cold and ss_hot, where X and Y meet near 0.5 V (core map: 15 ps)} 240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=M5 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 -420 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 20 -390 0 0 {name=l31 lab=X}
C {lab_pin.sym} 20 -420 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -420 0 0 {name=M6 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -450 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 140 -420 0 0 {name=l34 lab=X}
C {lab_pin.sym} 180 -390 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 180 -420 0 0 {name=l36 lab=VDD}
T {precharge} 320 -510 0 0 0.3 0.3 {}
T {P and Q: 5 um, one drain strip; at 3 um they stayed 125 mV short of VDD at ss_hot and kept 20 mV of the last decision, at 4 um 1.4 mV} 320 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -420 0 0 {name=M10 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -450 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 340 -420 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 380 -390 0 0 {name=l39 lab=P}
C {lab_pin.sym} 380 -420 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -420 0 0 {name=M11 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -450 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 460 -420 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 500 -390 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 500 -420 0 0 {name=l44 lab=VDD}
T {X and Y: 6 um; at 4 um, with the drawn core's wiring, they kept part of the last decision at ss_hot (2.8 mV between after a 0 and after a 1); taller fingers, so the drawn row keeps its length} 600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -420 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -450 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 620 -420 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 660 -390 0 0 {name=l47 lab=X}
C {lab_pin.sym} 660 -420 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -420 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -450 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 740 -420 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 780 -390 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 780 -420 0 0 {name=l52 lab=VDD}
C {iopin.sym} -300 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -360 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 -340 0 0 {name=p5 lab=INN}
C {ipin.sym} -300 -320 0 0 {name=p6 lab=RFP}
C {ipin.sym} -300 -300 0 0 {name=p7 lab=RFN}
C {iopin.sym} -300 -280 0 0 {name=p8 lab=P}
C {iopin.sym} -300 -260 0 0 {name=p9 lab=Q}
C {opin.sym} -300 -240 0 0 {name=p10 lab=X}
C {opin.sym} -300 -220 0 0 {name=p11 lab=Y}
