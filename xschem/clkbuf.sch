v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -140 0 0 {name=p4 lab=CK}
T {skewed for the rising CK edge, which starts the decision; the falling edge only starts precharge and comes about 65 ps later} -300 -380 0 0 0.25 0.25 {}
T {input} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=clock_inverted}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {CLK comes through 50 ohm, so the input can be wide} -60 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M2 l=0.13u w=22u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=clock_inverted}
C {lab_pin.sym} -20 -40 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -10 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {strong: fast CK rise; 22 um against 15 um takes 3 ps off clock to D at ss_cold for 12 uW} -60 5 0 0 0.2 0.2 {}
T {output} 260 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=0.13u w=21u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=clock_inverted}
C {lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {for the tail and precharge; both stages 50% wider save about 11 ps at ss_cold and cost 0.15 mW at tt over three slices} 240 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M4 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 -40 0 0 {name=l14 sig_type=std_logic lab=clock_inverted}
C {lab_pin.sym} 320 -10 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -40 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {weak: precharge is not timed} 240 5 0 0 0.2 0.2 {}
