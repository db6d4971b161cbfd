v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=clk_a}
C {opin.sym} -600 -570 0 0 {name=p2 lab=trk}
C {opin.sym} -600 -540 0 0 {name=p3 lab=trk_b}
C {opin.sym} -600 -510 0 0 {name=p4 lab=hld}
C {opin.sym} -600 -480 0 0 {name=p5 lab=dp}
C {opin.sym} -600 -450 0 0 {name=p6 lab=dp_b}
C {opin.sym} -600 -420 0 0 {name=p7 lab=dpd}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=vss}
T {minimum, light load on the shifter} -20 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=clk_b}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=clk_a}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=clk_a}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {trk waits for hld_b high} 180 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l9 lab=trk_n}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=clk_a}
C {lab_pin.sym} 220 -430 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l13 lab=trk_n}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=hld_b}
C {lab_pin.sym} 420 -430 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l17 lab=trk_n}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=clk_a}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=trk_n_stack}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l21 lab=trk_n_stack}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=hld_b}
C {lab_pin.sym} 220 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l24 lab=vss}
T {0.4 ns edges into 50 fF at ss} 580 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l25 lab=trk}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=trk_n}
C {lab_pin.sym} 620 -430 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 620 -400 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=trk}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=trk_n}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=vss}
T {copy of trk, falls well before dp rises} 780 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MP9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l33 lab=dpd}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=trk_n}
C {lab_pin.sym} 820 -430 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 820 -400 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MN10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l37 lab=dpd}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=trk_n}
C {lab_pin.sym} 820 -170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l40 lab=vss}
T {same, pmos side of the gate pass} 980 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l41 lab=trk_b}
C {lab_pin.sym} 980 -400 0 0 {name=l42 lab=trk}
C {lab_pin.sym} 1020 -430 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1020 -400 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MN12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l45 lab=trk_b}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=trk}
C {lab_pin.sym} 1020 -170 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l48 lab=vss}
T {strong enough to leave the gap to the rc} 1180 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MP13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l49 lab=hld_wait_1}
C {lab_pin.sym} 1180 -400 0 0 {name=l50 lab=hld}
C {lab_pin.sym} 1220 -430 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 1220 -400 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l53 lab=hld_wait_1}
C {lab_pin.sym} 1180 -200 0 0 {name=l54 lab=hld}
C {lab_pin.sym} 1220 -170 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l56 lab=vss}
T {rc for the gap before trk rises} 1380 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=R15 w=0.5e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l57 lab=hld_wait_1}
C {lab_pin.sym} 1400 -270 0 0 {name=l58 lab=hld_wait_rc}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=C16 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l59 lab=hld_wait_rc}
C {lab_pin.sym} 1600 -270 0 0 {name=l60 lab=vss}
T {minimum} 1780 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MP17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l61 lab=hld_wait_2}
C {lab_pin.sym} 1780 -400 0 0 {name=l62 lab=hld_wait_rc}
C {lab_pin.sym} 1820 -430 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1820 -400 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=MN18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l65 lab=hld_wait_2}
C {lab_pin.sym} 1780 -200 0 0 {name=l66 lab=hld_wait_rc}
C {lab_pin.sym} 1820 -170 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MP19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l69 lab=hld_b}
C {lab_pin.sym} 1980 -400 0 0 {name=l70 lab=hld_wait_2}
C {lab_pin.sym} 2020 -430 0 0 {name=l71 lab=vdda}
C {lab_pin.sym} 2020 -400 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MN20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l73 lab=hld_b}
C {lab_pin.sym} 1980 -200 0 0 {name=l74 lab=hld_wait_2}
C {lab_pin.sym} 2020 -170 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2020 -200 0 0 {name=l76 lab=vss}
T {strong enough to leave the gap to the rc} 2180 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MP21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l77 lab=trk_wait_1}
C {lab_pin.sym} 2180 -400 0 0 {name=l78 lab=trk_b}
C {lab_pin.sym} 2220 -430 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 2220 -400 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=MN22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l81 lab=trk_wait_1}
C {lab_pin.sym} 2180 -200 0 0 {name=l82 lab=trk_b}
C {lab_pin.sym} 2220 -170 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2220 -200 0 0 {name=l84 lab=vss}
T {rc for the gap before hld rises} -20 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R23 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l85 lab=trk_wait_1}
C {lab_pin.sym} 0 330 0 0 {name=l86 lab=trk_wait_rc}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C24 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l87 lab=trk_wait_rc}
C {lab_pin.sym} 200 330 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MP25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l89 lab=trk_wait}
C {lab_pin.sym} 380 200 0 0 {name=l90 lab=trk_wait_rc}
C {lab_pin.sym} 420 170 0 0 {name=l91 lab=vdda}
C {lab_pin.sym} 420 200 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l93 lab=trk_wait}
C {lab_pin.sym} 380 400 0 0 {name=l94 lab=trk_wait_rc}
C {lab_pin.sym} 420 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l96 lab=vss}
T {hld waits for trk_b high} 580 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l97 lab=hld_n}
C {lab_pin.sym} 580 200 0 0 {name=l98 lab=clk_b}
C {lab_pin.sym} 620 170 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 620 200 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MP28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l101 lab=hld_n}
C {lab_pin.sym} 780 200 0 0 {name=l102 lab=trk_wait}
C {lab_pin.sym} 820 170 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 820 200 0 0 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MN29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l105 lab=hld_n}
C {lab_pin.sym} 580 400 0 0 {name=l106 lab=clk_b}
C {lab_pin.sym} 620 430 0 0 {name=l107 lab=hld_n_stack}
C {lab_pin.sym} 620 400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MN30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l109 lab=hld_n_stack}
C {lab_pin.sym} 580 500 0 0 {name=l110 lab=trk_wait}
C {lab_pin.sym} 620 530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l112 lab=vss}
T {0.4 ns edges into 50 fF at ss} 980 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MP31 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l113 lab=hld}
C {lab_pin.sym} 980 200 0 0 {name=l114 lab=hld_n}
C {lab_pin.sym} 1020 170 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1020 200 0 0 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MN32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l117 lab=hld}
C {lab_pin.sym} 980 400 0 0 {name=l118 lab=hld_n}
C {lab_pin.sym} 1020 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l120 lab=vss}
T {minimum} 1180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l121 lab=delay_1}
C {lab_pin.sym} 1180 200 0 0 {name=l122 lab=hld_n}
C {lab_pin.sym} 1220 170 0 0 {name=l123 lab=vdda}
C {lab_pin.sym} 1220 200 0 0 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN34 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l125 lab=delay_1}
C {lab_pin.sym} 1180 400 0 0 {name=l126 lab=hld_n}
C {lab_pin.sym} 1220 430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l128 lab=vss}
T {pulse length; an rc spreads 1.8:1 over corners, a long channel 2.8:1} 1380 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=R35 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l129 lab=delay_1}
C {lab_pin.sym} 1400 330 0 0 {name=l130 lab=delay_rc}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C36 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l131 lab=delay_rc}
C {lab_pin.sym} 1600 330 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MP37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l133 lab=delay_2}
C {lab_pin.sym} 1780 200 0 0 {name=l134 lab=delay_rc}
C {lab_pin.sym} 1820 170 0 0 {name=l135 lab=vdda}
C {lab_pin.sym} 1820 200 0 0 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MN38 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l137 lab=delay_2}
C {lab_pin.sym} 1780 400 0 0 {name=l138 lab=delay_rc}
C {lab_pin.sym} 1820 430 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MP39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l141 lab=delay_3}
C {lab_pin.sym} 1980 200 0 0 {name=l142 lab=delay_2}
C {lab_pin.sym} 2020 170 0 0 {name=l143 lab=vdda}
C {lab_pin.sym} 2020 200 0 0 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MN40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l145 lab=delay_3}
C {lab_pin.sym} 1980 400 0 0 {name=l146 lab=delay_2}
C {lab_pin.sym} 2020 430 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l148 lab=vss}
T {high from hld rising until delay_3 follows} 2180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 100 0 0 {name=MP41 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l149 lab=pulse_stack}
C {lab_pin.sym} 2180 100 0 0 {name=l150 lab=hld_n}
C {lab_pin.sym} 2220 70 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 2220 100 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MP42 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l153 lab=pulse}
C {lab_pin.sym} 2180 200 0 0 {name=l154 lab=delay_3}
C {lab_pin.sym} 2220 170 0 0 {name=l155 lab=pulse_stack}
C {lab_pin.sym} 2220 200 0 0 {name=l156 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MN43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l157 lab=pulse}
C {lab_pin.sym} 2180 400 0 0 {name=l158 lab=hld_n}
C {lab_pin.sym} 2220 430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MN44 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l161 lab=pulse}
C {lab_pin.sym} 2380 400 0 0 {name=l162 lab=delay_3}
C {lab_pin.sym} 2420 430 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l164 lab=vss}
T {50 fF drivers} -20 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MP45 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l165 lab=dp_b}
C {lab_pin.sym} -20 800 0 0 {name=l166 lab=dp}
C {lab_pin.sym} 20 770 0 0 {name=l167 lab=vdda}
C {lab_pin.sym} 20 800 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN46 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l169 lab=dp_b}
C {lab_pin.sym} -20 1000 0 0 {name=l170 lab=dp}
C {lab_pin.sym} 20 1030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l172 lab=vss}
T {dp_b follows dp, so the pulse pass nmos turns off before its pmos;
the other order leaves a level-dependent step on the dummy gate} -20 1090 0 0 0.2 0.2 {}
T {minimum} 180 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MP47 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l173 lab=pulse_b}
C {lab_pin.sym} 180 800 0 0 {name=l174 lab=pulse}
C {lab_pin.sym} 220 770 0 0 {name=l175 lab=vdda}
C {lab_pin.sym} 220 800 0 0 {name=l176 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MN48 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l177 lab=pulse_b}
C {lab_pin.sym} 180 1000 0 0 {name=l178 lab=pulse}
C {lab_pin.sym} 220 1030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MP49 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l181 lab=dp}
C {lab_pin.sym} 380 800 0 0 {name=l182 lab=pulse_b}
C {lab_pin.sym} 420 770 0 0 {name=l183 lab=vdda}
C {lab_pin.sym} 420 800 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MN50 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l185 lab=dp}
C {lab_pin.sym} 380 1000 0 0 {name=l186 lab=pulse_b}
C {lab_pin.sym} 420 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l188 lab=vss}
