v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=a}
C {opin.sym} -600 -570 0 0 {name=p2 lab=y}
C {opin.sym} -600 -540 0 0 {name=p3 lab=y_b}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vddd}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vss}
T {minimum, light load on the clock gate} -220 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l1 lab=a_b}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} -180 -330 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} -180 -300 0 0 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=a_b}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=a}
C {lab_pin.sym} -180 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 -100 0 0 {name=l8 lab=vss}
T {steep fall at MN1's gate} 80 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l9 lab=a_d}
C {lab_pin.sym} 80 -300 0 0 {name=l10 lab=a_b}
C {lab_pin.sym} 120 -330 0 0 {name=l11 lab=vddd}
C {lab_pin.sym} 120 -300 0 0 {name=l12 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l13 lab=a_d}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=a_b}
C {lab_pin.sym} 120 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -100 0 0 {name=l16 lab=vss}
T {always on: 9 to 16 uA in track, none in hold or power-down;
no latch, so no power-up state to set} 380 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPU l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l17 lab=pull}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 -330 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=vdda}
T {its turn-off is the hold edge, which keeps vddd out of the delay;
holds pull under 50 mV against MPU at 1.05 V, every corner} 380 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l21 lab=pull}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=a_d}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=vss}
T {threshold set low, light load on pull} 680 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MAP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 0 {name=l25 lab=pull_b}
C {lab_pin.sym} 680 -300 0 0 {name=l26 lab=pull}
C {lab_pin.sym} 720 -330 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 720 -300 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MAN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l29 lab=pull_b}
C {lab_pin.sym} 680 -100 0 0 {name=l30 lab=pull}
C {lab_pin.sym} 720 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 -100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l33 lab=drive}
C {lab_pin.sym} 980 -300 0 0 {name=l34 lab=pull_b}
C {lab_pin.sym} 1020 -330 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1020 -300 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l37 lab=drive}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=pull_b}
C {lab_pin.sym} 1020 -70 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l40 lab=vss}
T {0.12 ns fall into clk_a at ss} 1280 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MYP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 0 {name=l41 lab=y}
C {lab_pin.sym} 1280 -300 0 0 {name=l42 lab=drive}
C {lab_pin.sym} 1320 -330 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1320 -300 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MYN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l45 lab=y}
C {lab_pin.sym} 1280 -100 0 0 {name=l46 lab=drive}
C {lab_pin.sym} 1320 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l48 lab=vss}
T {minimum} 1580 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MYBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l49 lab=y_b}
C {lab_pin.sym} 1580 -300 0 0 {name=l50 lab=y}
C {lab_pin.sym} 1620 -330 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 1620 -300 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MYBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l53 lab=y_b}
C {lab_pin.sym} 1580 -100 0 0 {name=l54 lab=y}
C {lab_pin.sym} 1620 -70 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l56 lab=vss}
