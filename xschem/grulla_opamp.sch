v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=ib}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=en}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=en_b}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vss}
T {bias from ib, 3.5/2 um pMOS units} -120 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -400 0 0 {name=M20 l=2u w=3.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -400 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -80 -430 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -80 -400 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -80 -370 0 1 {name=l4 lab=ib}
T {diode for the 10 uA of ib, four units} -120 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M21 l=2u w=3.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 220 -400 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 220 -370 0 1 {name=l8 lab=vbn}
T {10 uA into vbn, enough for a fast start} 180 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=M23 l=2u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 520 -430 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 520 -400 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 520 -370 0 1 {name=l12 lab=vcn}
T {one unit, 2.5 uA for the nMOS cascode bias} 480 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=M22 l=4u w=7.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -200 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} -80 -230 0 1 {name=l14 lab=vbn}
C {lab_pin.sym} -80 -200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 -170 0 1 {name=l16 lab=vss}
T {four sink units, mirror ratio set by unit count} -120 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M24 l=1.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 220 -230 0 1 {name=l18 lab=vcn}
C {lab_pin.sym} 220 -200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -170 0 1 {name=l20 lab=vcx}
T {same density as the cascodes M6 and M7} 180 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=R1 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 0 1 {name=l21 lab=vcx}
C {lab_pin.sym} 500 -170 0 1 {name=l22 lab=vss}
T {lifts vcn so the fold nodes sit near 0.3 V} 530 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M25 l=4u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 820 -230 0 1 {name=l24 lab=vcp}
C {lab_pin.sym} 820 -200 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 -170 0 1 {name=l26 lab=vss}
T {one sink unit feeds the pMOS cascode bias} 780 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M26 l=1.5u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 820 -430 0 1 {name=l28 lab=vdda}
C {lab_pin.sym} 820 -400 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 820 -370 0 1 {name=l30 lab=vcp}
T {narrow diode, leaves about 0.2 V across M10 and M11} 780 -340 0 0 0.2 0.2 {}
T {input pair, bulk on its own source node} -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 80 0 0 {name=M1 l=2u w=3.5u ng=1 m=18 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 80 0 0 {name=l31 lab=ib}
C {lab_pin.sym} -80 50 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} -80 80 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} -80 110 0 1 {name=l34 lab=tail}
T {18 units, 45 uA tail} -120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=M2 l=0.8u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 220 50 0 1 {name=l36 lab=tail}
C {lab_pin.sym} 220 80 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 220 110 0 1 {name=l38 lab=fold1}
T {wide for weak inversion and gm, short for little gate load on node A} 180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 80 0 0 {name=M3 l=0.8u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 520 50 0 1 {name=l40 lab=tail}
C {lab_pin.sym} 520 80 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 520 110 0 1 {name=l42 lab=fold2}
T {matches M2} 480 140 0 0 0.2 0.2 {}
T {folded cascode} -120 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=M4 l=4u w=7.5u ng=1 m=13 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 300 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} -80 270 0 1 {name=l44 lab=fold1}
C {lab_pin.sym} -80 300 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -80 330 0 1 {name=l46 lab=vss}
T {13 units, 32.5 uA, long l keeps gm and offset low} -120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M5 l=4u w=7.5u ng=1 m=13 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 220 270 0 1 {name=l48 lab=fold2}
C {lab_pin.sym} 220 300 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 220 330 0 1 {name=l50 lab=vss}
T {matches M4} 180 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=M6 l=1.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l51 lab=vcn}
C {lab_pin.sym} 520 270 0 1 {name=l52 lab=mirror}
C {lab_pin.sym} 520 300 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 330 0 1 {name=l54 lab=fold1}
T {l for output resistance, width keeps the fold pole high} 480 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M7 l=1.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l55 lab=vcn}
C {lab_pin.sym} 820 270 0 1 {name=l56 lab=out}
C {lab_pin.sym} 820 300 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l58 lab=fold2}
T {matches M6} 780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=M8 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l59 lab=vcp}
C {lab_pin.sym} 520 470 0 1 {name=l60 lab=load1}
C {lab_pin.sym} 520 500 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 520 530 0 1 {name=l62 lab=mirror}
T {wide and short, small vdsat leaves headroom for out} 480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=M9 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l63 lab=vcp}
C {lab_pin.sym} 820 470 0 1 {name=l64 lab=load2}
C {lab_pin.sym} 820 500 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 820 530 0 1 {name=l66 lab=out}
T {matches M8} 780 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 500 0 0 {name=M10 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 500 0 0 {name=l67 lab=mirror}
C {lab_pin.sym} -80 470 0 1 {name=l68 lab=vdda}
C {lab_pin.sym} -80 500 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} -80 530 0 1 {name=l70 lab=load1}
T {top mirror, small gate area for the mirror pole} -120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=M11 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l71 lab=mirror}
C {lab_pin.sym} 220 470 0 1 {name=l72 lab=vdda}
C {lab_pin.sym} 220 500 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 220 530 0 1 {name=l74 lab=load2}
T {matches M10} 180 560 0 0 0.2 0.2 {}
T {power-down, minimum size, leakage only} -120 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 720 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 720 0 0 {name=l75 lab=en}
C {lab_pin.sym} -80 690 0 1 {name=l76 lab=vdda}
C {lab_pin.sym} -80 720 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} -80 750 0 1 {name=l78 lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 720 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 720 0 0 {name=l79 lab=en}
C {lab_pin.sym} 220 690 0 1 {name=l80 lab=vdda}
C {lab_pin.sym} 220 720 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 220 750 0 1 {name=l82 lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 720 0 0 {name=M32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 720 0 0 {name=l83 lab=en}
C {lab_pin.sym} 520 690 0 1 {name=l84 lab=vdda}
C {lab_pin.sym} 520 720 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 520 750 0 1 {name=l86 lab=mirror}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 860 0 0 {name=M33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 860 0 0 {name=l87 lab=en_b}
C {lab_pin.sym} -80 830 0 1 {name=l88 lab=vbn}
C {lab_pin.sym} -80 860 0 1 {name=l89 lab=vss}
C {lab_pin.sym} -80 890 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 860 0 0 {name=M34 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 860 0 0 {name=l91 lab=en_b}
C {lab_pin.sym} 220 830 0 1 {name=l92 lab=vcn}
C {lab_pin.sym} 220 860 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 220 890 0 1 {name=l94 lab=vss}
T {vbn start-up kick} -120 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1060 0 0 {name=M40 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1060 0 0 {name=l95 lab=ib}
C {lab_pin.sym} -80 1030 0 1 {name=l96 lab=vdda}
C {lab_pin.sym} -80 1060 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} -80 1090 0 1 {name=l98 lab=kick}
T {weak pull-up, narrow and long} -120 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1060 0 0 {name=M41 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1060 0 0 {name=l99 lab=vbn}
C {lab_pin.sym} 220 1030 0 1 {name=l100 lab=kick}
C {lab_pin.sym} 220 1060 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 220 1090 0 1 {name=l102 lab=vss}
T {overpowers M40 once vbn is up} 180 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1060 0 0 {name=M42 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1060 0 0 {name=l103 lab=kick}
C {lab_pin.sym} 520 1030 0 1 {name=l104 lab=vdda}
C {lab_pin.sym} 520 1060 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 520 1090 0 1 {name=l106 lab=vbn}
T {charges vbn at enable} 480 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1060 0 0 {name=M43 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1060 0 0 {name=l107 lab=en_b}
C {lab_pin.sym} 820 1030 0 1 {name=l108 lab=kick}
C {lab_pin.sym} 820 1060 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 820 1090 0 1 {name=l110 lab=vss}
T {holds kick low in power-down} 780 1120 0 0 0.2 0.2 {}
T {M42 pulls vbn up at enable until M41 sees it above threshold,
because the 3.6 pF on vbn would take about 1 us to charge from the diode current alone.} -120 1180 0 0 0.2 0.2 {}
