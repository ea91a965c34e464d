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
T {the two switches of each mux get separate phases, break before make, so that no CAL edge shorts a pin or a tap to VCM} -400 -900 0 0 0.25 0.25 {}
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
T {stacked pair, drives the 24 um phase driver} 240 -715 0 0 0.2 0.2 {}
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
T {stacked pair, drives the 24 um phase driver} 800 -715 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -760 0 0 {name=M11 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -790 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -760 0 0 {name=l42 sig_type=std_logic lab=use}
C {lab_pin.sym} 1440 -730 0 1 {name=l43 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 1440 -760 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drives four 48 um gates} 1360 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -600 0 0 {name=M12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -630 0 1 {name=l45 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 1400 -600 0 0 {name=l46 sig_type=std_logic lab=use}
C {lab_pin.sym} 1440 -570 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -760 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -790 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -760 0 0 {name=l50 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 1680 -730 0 1 {name=l51 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 1680 -760 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {feeds the other NOR} 1600 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -630 0 1 {name=l53 sig_type=std_logic lab=use_ngate}
C {lab_pin.sym} 1640 -600 0 0 {name=l54 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 1680 -570 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -760 0 0 {name=M15 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -790 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -760 0 0 {name=l58 sig_type=std_logic lab=common}
C {lab_pin.sym} 1920 -730 0 1 {name=l59 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 1920 -760 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives four 48 um gates} 1840 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=M16 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l61 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 1880 -600 0 0 {name=l62 sig_type=std_logic lab=common}
C {lab_pin.sym} 1920 -570 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -760 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -790 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -760 0 0 {name=l66 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 2160 -730 0 1 {name=l67 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 2160 -760 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {feeds the other NOR} 2080 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -630 0 1 {name=l69 sig_type=std_logic lab=common_ngate}
C {lab_pin.sym} 2120 -600 0 0 {name=l70 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 2160 -570 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 -600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {signal pair: pin while CAL = 0, VCM while CAL = 1} -100 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M19 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l73 sig_type=std_logic lab=mux_gp}
C {lab_pin.sym} -20 -280 0 0 {name=l74 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 20 -250 0 1 {name=l75 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -280 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {PMOS alone: the NMOS half barely conducts at 0.75 V at ss_cold, and its mismatch moved the offset between modes} -60 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -280 0 0 {name=M21 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -310 0 1 {name=l81 sig_type=std_logic lab=mux_gp}
C {lab_pin.sym} 240 -280 0 0 {name=l82 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 280 -250 0 1 {name=l83 sig_type=std_logic lab=VCMP}
C {lab_pin.sym} 280 -280 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -280 0 0 {name=M23 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -310 0 1 {name=l89 sig_type=std_logic lab=mux_gn}
C {lab_pin.sym} 500 -280 0 0 {name=l90 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 540 -250 0 1 {name=l91 sig_type=std_logic lab=INN}
C {lab_pin.sym} 540 -280 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -280 0 0 {name=M25 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -310 0 1 {name=l97 sig_type=std_logic lab=mux_gn}
C {lab_pin.sym} 760 -280 0 0 {name=l98 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 800 -250 0 1 {name=l99 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 800 -280 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {reference pair: pin while CAL = 0, VCM while CAL = 1} -100 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M27 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l105 sig_type=std_logic lab=mux_grp}
C {lab_pin.sym} -20 120 0 0 {name=l106 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 20 150 0 1 {name=l107 sig_type=std_logic lab=rfp_line}
C {lab_pin.sym} 20 120 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=M29 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l113 sig_type=std_logic lab=mux_grp}
C {lab_pin.sym} 240 120 0 0 {name=l114 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 280 150 0 1 {name=l115 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 280 120 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=M31 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l121 sig_type=std_logic lab=mux_grn}
C {lab_pin.sym} 500 120 0 0 {name=l122 sig_type=std_logic lab=use_pgate}
C {lab_pin.sym} 540 150 0 1 {name=l123 sig_type=std_logic lab=rfn_line}
C {lab_pin.sym} 540 120 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 120 0 0 {name=M33 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l129 sig_type=std_logic lab=mux_grn}
C {lab_pin.sym} 760 120 0 0 {name=l130 sig_type=std_logic lab=common_pgate}
C {lab_pin.sym} 800 150 0 1 {name=l131 sig_type=std_logic lab=VCMN}
C {lab_pin.sym} 800 120 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {gate filter} 1100 -360 0 0 0.3 0.3 {}
T {The same rppd after every mux, with the core's gate capacitor, so the kickback of each gate meets the same impedance in use and in calibration} 1100 -330 0 0 0.2 0.2 {}
T {and the switches' mismatch little of it: the offset that the search nulls is then the offset in use. 48 um switches, whose mismatch scales as 1/W; 150 ohm with 75 fF keeps PAM4 settled.} 1100 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 -220 0 0 {name=R1 w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -250 0 1 {name=l201 sig_type=std_logic lab=mux_gp}
C {lab_pin.sym} 1140 -190 0 1 {name=l202 sig_type=std_logic lab=GP}
C {sg13g2_pr/rppd.sym} 1300 -220 0 0 {name=R2 w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -250 0 1 {name=l203 sig_type=std_logic lab=mux_gn}
C {lab_pin.sym} 1300 -190 0 1 {name=l204 sig_type=std_logic lab=GN}
C {sg13g2_pr/rppd.sym} 1460 -220 0 0 {name=R3 w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -250 0 1 {name=l205 sig_type=std_logic lab=mux_grp}
C {lab_pin.sym} 1460 -190 0 1 {name=l206 sig_type=std_logic lab=GRP}
C {sg13g2_pr/rppd.sym} 1620 -220 0 0 {name=R4 w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -250 0 1 {name=l207 sig_type=std_logic lab=mux_grn}
C {lab_pin.sym} 1620 -190 0 1 {name=l208 sig_type=std_logic lab=GRN}
T {reference source resistance} 1100 -120 0 0 0.3 0.3 {}
T {200 ohm ahead of each reference switch: the line that feeds the signal gates is shared by three slices, so the same kickback dips them further; this keeps both pairs' common mode, and so their gains, alike} 1100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=R5 w=4e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -30 0 1 {name=l209 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 1140 30 0 1 {name=l210 sig_type=std_logic lab=rfp_line}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R6 w=4e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l211 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 1300 30 0 1 {name=l212 sig_type=std_logic lab=rfn_line}
