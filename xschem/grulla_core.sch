v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vh}
C {opin.sym} -600 -340 0 0 {name=p3 lab=na}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vg}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=trk}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=trk_b}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=hld}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=dp}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=dp_b}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=dpd}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=vg_off}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=vdda}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=vss}
T {replica, one unit} -80 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -400 0 0 {name=M2 l=0.45u w=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -400 0 0 {name=l1 lab=vg}
C {lab_pin.sym} -80 -430 0 0 {name=l2 lab=na}
C {lab_pin.sym} -80 -370 0 0 {name=l3 lab=vin}
C {lab_pin.sym} -80 -400 0 0 {name=l4 lab=vss}
T {switch, 16 units for 200 ohm} 120 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -400 0 0 {name=M1 l=0.45u w=30.4u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l5 lab=g1}
C {lab_pin.sym} 120 -430 0 0 {name=l6 lab=vh}
C {lab_pin.sym} 120 -370 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 120 -400 0 0 {name=l8 lab=vss}
T {half-size dummy} 320 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=MD l=0.45u w=15.2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=gd}
C {lab_pin.sym} 320 -430 0 0 {name=l10 lab=vh}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=vh}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=vss}
T {gate pass in track, 10 ps into M1's gate} -80 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=MTN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -200 0 0 {name=l13 lab=trk}
C {lab_pin.sym} -80 -230 0 0 {name=l14 lab=vg}
C {lab_pin.sym} -80 -170 0 0 {name=l15 lab=g1}
C {lab_pin.sym} -80 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -100 0 0 {name=MTP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=l17 lab=trk_b}
C {lab_pin.sym} -80 -70 0 0 {name=l18 lab=vg}
C {lab_pin.sym} -80 -130 0 0 {name=l19 lab=g1}
C {lab_pin.sym} -80 -100 0 0 {name=l20 lab=vdda}
T {gate pull-down, sub-ns turn-off} 120 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=MH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l21 lab=hld}
C {lab_pin.sym} 120 -230 0 0 {name=l22 lab=g1}
C {lab_pin.sym} 120 -170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 120 -200 0 0 {name=l24 lab=vss}
T {dummy pulse pass} 320 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l25 lab=dp}
C {lab_pin.sym} 320 -230 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 320 -170 0 0 {name=l27 lab=gd}
C {lab_pin.sym} 320 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l29 lab=dp_b}
C {lab_pin.sym} 320 -70 0 0 {name=l30 lab=vg}
C {lab_pin.sym} 320 -130 0 0 {name=l31 lab=gd}
C {lab_pin.sym} 320 -100 0 0 {name=l32 lab=vdda}
T {dummy gate reset in track} 520 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MDR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l33 lab=dpd}
C {lab_pin.sym} 520 -230 0 0 {name=l34 lab=gd}
C {lab_pin.sym} 520 -170 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l36 lab=vss}
T {gate line off in power-down, outruns the op-amp} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l37 lab=vg_off}
C {lab_pin.sym} 520 -30 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 520 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l40 lab=vss}
T {0.85 pF, holds the line for the dummy pulse and sets the loop crossover} 720 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CG model=cap_cmim w=23.8e-6 l=23.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l41 lab=vg}
C {lab_pin.sym} 700 30 0 0 {name=l42 lab=vss}
T {row dummies, gates on vss: D ends the row on vh, X keeps M2 an interior finger and parts na and vin from vh} 320 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -600 0 0 {name=MDE l=0.45u w=3.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 -630 0 0 {name=l44 lab=vh}
C {lab_pin.sym} 320 -570 0 0 {name=l45 lab=vh}
C {lab_pin.sym} 320 -600 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -600 0 0 {name=MXV l=0.45u w=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -600 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 -630 0 0 {name=l48 lab=vh}
C {lab_pin.sym} 520 -570 0 0 {name=l49 lab=vin}
C {lab_pin.sym} 520 -600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -600 0 0 {name=MXN l=0.45u w=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -600 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 720 -630 0 0 {name=l52 lab=vh}
C {lab_pin.sym} 720 -570 0 0 {name=l53 lab=na}
C {lab_pin.sym} 720 -600 0 0 {name=l54 lab=vss}
