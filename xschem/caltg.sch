v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -660 0 0 {name=p3 lab=CAL}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=INP}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=INN}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=RFP}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=RFN}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=VCMP}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=VCMN}
C {opin.sym} -400 -520 0 0 {name=p10 lab=GP}
C {opin.sym} -400 -500 0 0 {name=p11 lab=GN}
C {opin.sym} -400 -480 0 0 {name=p12 lab=GRP}
C {opin.sym} -400 -460 0 0 {name=p13 lab=GRN}
T {the two transmission gates of each mux get separate phases, break before make, so that no CAL edge shorts a pin or a tap to VCM} -400 -900 0 0 0.25 0.25 {}
T {complement} -100 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -760 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 -730 0 1 {name=l3 sig_type=std_logic lab=cal_inverted}
C {lab_pin.sym} 20 -760 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {min, one gate on CAL} -60 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=cal_inverted}
C {lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 -570 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {use = nor(CAL, common_ngate)} 200 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -760 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -790 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -760 0 0 {name=l10 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 320 -730 0 1 {name=l11 sig_type=std_logic lab=use_stack}
C {lab_pin.sym} 320 -760 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {stacked pair, drives 16 um} 240 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l13 sig_type=std_logic lab=use_stack}
C {lab_pin.sym} 280 -600 0 0 {name=l14 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 320 -570 0 1 {name=l15 sig_type=std_logic lab=use}
C {lab_pin.sym} 320 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -630 0 1 {name=l17 sig_type=std_logic lab=use}
C {lab_pin.sym} 520 -600 0 0 {name=l18 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 560 -570 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -440 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -470 0 1 {name=l21 sig_type=std_logic lab=use}
C {lab_pin.sym} 520 -440 0 0 {name=l22 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 560 -410 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -440 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {common = nor(cal_inverted, use_ngate)} 760 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -760 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -790 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -760 0 0 {name=l26 sig_type=std_logic lab=cal_inverted}
C {lab_pin.sym} 880 -730 0 1 {name=l27 sig_type=std_logic lab=common_stack}
C {lab_pin.sym} 880 -760 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {stacked pair, drives 16 um} 800 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -600 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -630 0 1 {name=l29 sig_type=std_logic lab=common_stack}
C {lab_pin.sym} 840 -600 0 0 {name=l30 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 880 -570 0 1 {name=l31 sig_type=std_logic lab=common}
C {lab_pin.sym} 880 -600 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l33 sig_type=std_logic lab=common}
C {lab_pin.sym} 1080 -600 0 0 {name=l34 sig_type=std_logic lab=cal_inverted}
C {lab_pin.sym} 1120 -570 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -600 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l37 sig_type=std_logic lab=common}
C {lab_pin.sym} 1080 -440 0 0 {name=l38 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 1120 -410 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -440 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {phase drivers} 1320 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -760 0 0 {name=M11 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -790 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -760 0 0 {name=l42 sig_type=std_logic lab=use}
C {lab_pin.sym} 1440 -730 0 1 {name=l43 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 1440 -760 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drives four 32 um gates} 1360 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -600 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -630 0 1 {name=l45 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 1400 -600 0 0 {name=l46 sig_type=std_logic lab=use}
C {lab_pin.sym} 1440 -570 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -760 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -790 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -760 0 0 {name=l50 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 1680 -730 0 1 {name=l51 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 1680 -760 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives four 2 um gates} 1600 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -630 0 1 {name=l53 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 1640 -600 0 0 {name=l54 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 1680 -570 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -760 0 0 {name=M15 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -790 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -760 0 0 {name=l58 sig_type=std_logic lab=common}
C {lab_pin.sym} 1920 -730 0 1 {name=l59 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 1920 -760 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives four 32 um gates} 1840 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l61 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 1880 -600 0 0 {name=l62 sig_type=std_logic lab=common}
C {lab_pin.sym} 1920 -570 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -760 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -790 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -760 0 0 {name=l66 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 2160 -730 0 1 {name=l67 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 2160 -760 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {drives four 2 um gates} 2080 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -630 0 1 {name=l69 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 2120 -600 0 0 {name=l70 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 2160 -570 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 -600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {signal pair: pin while CAL = 0, VCM while CAL = 1} -100 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M19 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l73 sig_type=std_logic lab=GP}
C {lab_pin.sym} -20 -280 0 0 {name=l74 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 20 -250 0 1 {name=l75 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -280 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {W: 267 ohm at 0.75 V, ss_cold} -60 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l77 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 -120 0 0 {name=l78 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 20 -90 0 1 {name=l79 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -120 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {small: off at 0.75 V, ss_cold} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -280 0 0 {name=M21 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -310 0 1 {name=l81 sig_type=std_logic lab=GP}
C {lab_pin.sym} 240 -280 0 0 {name=l82 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 280 -250 0 1 {name=l83 sig_type=std_logic lab=VCMP}
C {lab_pin.sym} 280 -280 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -120 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 1 {name=l85 sig_type=std_logic lab=VCMP}
C {lab_pin.sym} 240 -120 0 0 {name=l86 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 280 -90 0 1 {name=l87 sig_type=std_logic lab=GP}
C {lab_pin.sym} 280 -120 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -280 0 0 {name=M23 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -310 0 1 {name=l89 sig_type=std_logic lab=GN}
C {lab_pin.sym} 500 -280 0 0 {name=l90 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 540 -250 0 1 {name=l91 sig_type=std_logic lab=INN}
C {lab_pin.sym} 540 -280 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -120 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -150 0 1 {name=l93 sig_type=std_logic lab=INN}
C {lab_pin.sym} 500 -120 0 0 {name=l94 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 540 -90 0 1 {name=l95 sig_type=std_logic lab=GN}
C {lab_pin.sym} 540 -120 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -280 0 0 {name=M25 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -310 0 1 {name=l97 sig_type=std_logic lab=GN}
C {lab_pin.sym} 760 -280 0 0 {name=l98 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 800 -250 0 1 {name=l99 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 800 -280 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -120 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -150 0 1 {name=l101 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 760 -120 0 0 {name=l102 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 800 -90 0 1 {name=l103 sig_type=std_logic lab=GN}
C {lab_pin.sym} 800 -120 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {reference pair: pin while CAL = 0, VCM while CAL = 1} -100 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M27 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l105 sig_type=std_logic lab=GRP}
C {lab_pin.sym} -20 120 0 0 {name=l106 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 20 150 0 1 {name=l107 sig_type=std_logic lab=rfp_line}
C {lab_pin.sym} 20 120 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l109 sig_type=std_logic lab=rfp_line}
C {lab_pin.sym} -20 280 0 0 {name=l110 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 20 310 0 1 {name=l111 sig_type=std_logic lab=GRP}
C {lab_pin.sym} 20 280 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=M29 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l113 sig_type=std_logic lab=GRP}
C {lab_pin.sym} 240 120 0 0 {name=l114 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 280 150 0 1 {name=l115 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 280 120 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l117 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 240 280 0 0 {name=l118 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 280 310 0 1 {name=l119 sig_type=std_logic lab=GRP}
C {lab_pin.sym} 280 280 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=M31 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l121 sig_type=std_logic lab=GRN}
C {lab_pin.sym} 500 120 0 0 {name=l122 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 540 150 0 1 {name=l123 sig_type=std_logic lab=rfn_line}
C {lab_pin.sym} 540 120 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l125 sig_type=std_logic lab=rfn_line}
C {lab_pin.sym} 500 280 0 0 {name=l126 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 540 310 0 1 {name=l127 sig_type=std_logic lab=GRN}
C {lab_pin.sym} 540 280 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 120 0 0 {name=M33 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l129 sig_type=std_logic lab=GRN}
C {lab_pin.sym} 760 120 0 0 {name=l130 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 800 150 0 1 {name=l131 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 800 120 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 280 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l133 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 760 280 0 0 {name=l134 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 800 310 0 1 {name=l135 sig_type=std_logic lab=GRN}
C {lab_pin.sym} 800 280 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {reference source resistance} 1100 40 0 0 0.3 0.3 {}
T {216 ohm: each signal gate sees three slices' kickback through the 50-ohm line; the same on the references keeps both pairs' common mode, and so their gains, equal} 1100 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 160 0 0 {name=R1 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 130 0 1 {name=l201 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 1140 190 0 1 {name=l202 sig_type=std_logic lab=rfp_line}
C {sg13g2_pr/rppd.sym} 1140 280 0 0 {name=R2 w=2e-6 l=1.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 250 0 1 {name=l203 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 1140 310 0 1 {name=l204 sig_type=std_logic lab=rfn_line}
