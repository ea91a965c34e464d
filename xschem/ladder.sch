v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=REFP}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=REFN}
C {opin.sym} -300 -260 0 0 {name=p3 lab=T5}
C {opin.sym} -300 -240 0 0 {name=p4 lab=T3}
C {opin.sym} -300 -220 0 0 {name=p5 lab=T1}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
T {four equal middle segments; the end segments are 50 ohm short for the reference source} -40 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R1 w=4e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -390 0 1 {name=l1 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 0 -330 0 1 {name=l2 sig_type=std_logic lab=T5}
T {500 ohm: the taps recover in about 2 ns from the reference gates' charge when CAL falls} -40 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R2 w=4e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 1 {name=l3 sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 -210 0 1 {name=l4 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R3 w=4e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 1 {name=l5 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 -90 0 1 {name=l6 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R4 w=4e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l7 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 30 0 1 {name=l8 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R5 w=4e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 1 {name=l9 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 0 150 0 1 {name=l10 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R6 w=4e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 1 {name=l11 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 270 0 1 {name=l12 sig_type=std_logic lab=REFN}
T {tap decoupling} 360 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l13 sig_type=std_logic lab=T5}
C {lab_pin.sym} 400 -270 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {5 pF: 1 mV per 5 fC of kickback} 360 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l15 sig_type=std_logic lab=T3}
C {lab_pin.sym} 600 -270 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l17 sig_type=std_logic lab=T1}
C {lab_pin.sym} 800 -270 0 1 {name=l18 sig_type=std_logic lab=VSS}
