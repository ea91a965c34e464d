v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=C5}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=C4}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=C3}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=C2}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=C1}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=C0}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=H}
C {opin.sym} -300 -220 0 0 {name=p10 lab=TP5}
C {opin.sym} -300 -200 0 0 {name=p11 lab=TP4}
C {opin.sym} -300 -180 0 0 {name=p12 lab=TP3}
C {opin.sym} -300 -160 0 0 {name=p13 lab=TP2}
C {opin.sym} -300 -140 0 0 {name=p14 lab=TP1}
C {opin.sym} -300 -120 0 0 {name=p15 lab=TP0}
C {opin.sym} -300 -100 0 0 {name=p16 lab=TPH}
C {opin.sym} -300 -80 0 0 {name=p17 lab=TQ5}
C {opin.sym} -300 -60 0 0 {name=p18 lab=TQ4}
C {opin.sym} -300 -40 0 0 {name=p19 lab=TQ3}
C {opin.sym} -300 -20 0 0 {name=p20 lab=TQ2}
C {opin.sym} -300 0 0 0 {name=p21 lab=TQ1}
C {opin.sym} -300 20 0 0 {name=p22 lab=TQ0}
T {driver width doubles with the bit, so that every bit keeps the same share of its weight while P and Q fall} -300 -640 0 0 0.25 0.25 {}
T {bit 5} -40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=C5}
C {lab_pin.sym} 20 -450 0 1 {name=l3 sig_type=std_logic lab=TP5}
C {lab_pin.sym} 20 -480 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {twice the nmos, off state kept} -60 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=M2 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l5 sig_type=std_logic lab=TP5}
C {lab_pin.sym} -20 -320 0 0 {name=l6 sig_type=std_logic lab=C5}
C {lab_pin.sym} 20 -290 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -320 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {0.15 um per unit, weight kept} -60 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M3 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l10 sig_type=std_logic lab=TP5}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=TQ5}
C {lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 sig_type=std_logic lab=TQ5}
C {lab_pin.sym} -20 40 0 0 {name=l14 sig_type=std_logic lab=TP5}
C {lab_pin.sym} 20 70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {bit 4} 220 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -480 0 0 {name=M5 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -510 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -480 0 0 {name=l18 sig_type=std_logic lab=C4}
C {lab_pin.sym} 280 -450 0 1 {name=l19 sig_type=std_logic lab=TP4}
C {lab_pin.sym} 280 -480 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -320 0 0 {name=M6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -350 0 1 {name=l21 sig_type=std_logic lab=TP4}
C {lab_pin.sym} 240 -320 0 0 {name=l22 sig_type=std_logic lab=C4}
C {lab_pin.sym} 280 -290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -120 0 0 {name=M7 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -120 0 0 {name=l26 sig_type=std_logic lab=TP4}
C {lab_pin.sym} 280 -90 0 1 {name=l27 sig_type=std_logic lab=TQ4}
C {lab_pin.sym} 280 -120 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=M8 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 10 0 1 {name=l29 sig_type=std_logic lab=TQ4}
C {lab_pin.sym} 240 40 0 0 {name=l30 sig_type=std_logic lab=TP4}
C {lab_pin.sym} 280 70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 40 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {bit 3} 480 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -480 0 0 {name=M9 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -510 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -480 0 0 {name=l34 sig_type=std_logic lab=C3}
C {lab_pin.sym} 540 -450 0 1 {name=l35 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 540 -480 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -320 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -350 0 1 {name=l37 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 500 -320 0 0 {name=l38 sig_type=std_logic lab=C3}
C {lab_pin.sym} 540 -290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -320 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -120 0 0 {name=M11 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -150 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -120 0 0 {name=l42 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 540 -90 0 1 {name=l43 sig_type=std_logic lab=TQ3}
C {lab_pin.sym} 540 -120 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l45 sig_type=std_logic lab=TQ3}
C {lab_pin.sym} 500 40 0 0 {name=l46 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 540 70 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 40 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {bit 2} 740 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -480 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -510 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -480 0 0 {name=l50 sig_type=std_logic lab=C2}
C {lab_pin.sym} 800 -450 0 1 {name=l51 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 800 -480 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -320 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -350 0 1 {name=l53 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 760 -320 0 0 {name=l54 sig_type=std_logic lab=C2}
C {lab_pin.sym} 800 -290 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -320 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -120 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -150 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -120 0 0 {name=l58 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 800 -90 0 1 {name=l59 sig_type=std_logic lab=TQ2}
C {lab_pin.sym} 800 -120 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 10 0 1 {name=l61 sig_type=std_logic lab=TQ2}
C {lab_pin.sym} 760 40 0 0 {name=l62 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 800 70 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 40 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {bit 1} 1000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -480 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -510 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -480 0 0 {name=l66 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1060 -450 0 1 {name=l67 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1060 -480 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -320 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -350 0 1 {name=l69 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1020 -320 0 0 {name=l70 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1060 -290 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -320 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -120 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -120 0 0 {name=l74 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1060 -90 0 1 {name=l75 sig_type=std_logic lab=TQ1}
C {lab_pin.sym} 1060 -120 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l77 sig_type=std_logic lab=TQ1}
C {lab_pin.sym} 1020 40 0 0 {name=l78 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1060 70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 40 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {bit 0} 1260 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -480 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -510 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -480 0 0 {name=l82 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1320 -450 0 1 {name=l83 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1320 -480 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -320 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l85 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1280 -320 0 0 {name=l86 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1320 -290 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -320 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -120 0 0 {name=l90 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1320 -90 0 1 {name=l91 sig_type=std_logic lab=TQ0}
C {lab_pin.sym} 1320 -120 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l93 sig_type=std_logic lab=TQ0}
C {lab_pin.sym} 1280 40 0 0 {name=l94 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1320 70 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 40 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {half step} 1520 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -480 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -510 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -480 0 0 {name=l98 sig_type=std_logic lab=H}
C {lab_pin.sym} 1580 -450 0 1 {name=l99 sig_type=std_logic lab=TPH}
C {lab_pin.sym} 1580 -480 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {as bit 0} 1500 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -320 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 1 {name=l101 sig_type=std_logic lab=TPH}
C {lab_pin.sym} 1540 -320 0 0 {name=l102 sig_type=std_logic lab=H}
C {lab_pin.sym} 1580 -290 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -320 0 1 {name=l104 sig_type=std_logic lab=VSS}
