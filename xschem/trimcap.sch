v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary units} 0 -250 0 0 0.3 0.3 {}
T {unit 0.15u x 0.17u; bit k is one device 2^k units wide, of fingers four units wide from bit 2 up, since each finger is a device in extraction and simulation time follows the count (a cal run in 63 s against 112 s with unit fingers). Sized with the input pair: the reach at ss_cold against a step at ff_hot within the residual's budget (core map)} 0 -220 0 0 0.2 0.2 {}
T {L above minimum keeps the inverted state lower in P at ss_cold} 0 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M5 l=0.17u w=4.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=B5}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=N}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=B5}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -100 0 0 {name=M4 l=0.17u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -130 0 0 {name=l5 lab=B4}
C {lab_pin.sym} 120 -100 0 0 {name=l6 lab=N}
C {lab_pin.sym} 160 -70 0 0 {name=l7 lab=B4}
C {lab_pin.sym} 160 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=M3 l=0.17u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l9 lab=B3}
C {lab_pin.sym} 260 -100 0 0 {name=l10 lab=N}
C {lab_pin.sym} 300 -70 0 0 {name=l11 lab=B3}
C {lab_pin.sym} 300 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=M2 l=0.17u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 0 {name=l13 lab=B2}
C {lab_pin.sym} 400 -100 0 0 {name=l14 lab=N}
C {lab_pin.sym} 440 -70 0 0 {name=l15 lab=B2}
C {lab_pin.sym} 440 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=M1 l=0.17u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l17 lab=B1}
C {lab_pin.sym} 540 -100 0 0 {name=l18 lab=N}
C {lab_pin.sym} 580 -70 0 0 {name=l19 lab=B1}
C {lab_pin.sym} 580 -100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M0 l=0.17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l21 lab=B0}
C {lab_pin.sym} 680 -100 0 0 {name=l22 lab=N}
C {lab_pin.sym} 720 -70 0 0 {name=l23 lab=B0}
C {lab_pin.sym} 720 -100 0 0 {name=l24 lab=VSS}
T {half step} 820 -250 0 0 0.3 0.3 {}
T {one unit on P alone, half a code step, since each code bit moves P and Q the opposite way} 820 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -100 0 0 {name=MH l=0.17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -130 0 0 {name=l25 lab=BH}
C {lab_pin.sym} 840 -100 0 0 {name=l26 lab=N}
C {lab_pin.sym} 880 -70 0 0 {name=l27 lab=BH}
C {lab_pin.sym} 880 -100 0 0 {name=l28 lab=VSS}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=N}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=B5}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=B4}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=B3}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=B2}
C {ipin.sym} -200 -140 0 0 {name=p6 lab=B1}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=B0}
C {ipin.sym} -200 -100 0 0 {name=p8 lab=BH}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=VSS}
