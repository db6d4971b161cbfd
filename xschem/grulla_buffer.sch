v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -600 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -440 0 0 {name=p6 lab=en_b}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=vss}
T {bias from ib, each load on a line of its own} -20 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=ib}
T {10 uA diode, long l for mirror accuracy} -60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -400 0 0 {name=M2 l=2u w=72u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -400 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 270 -430 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 270 -400 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 270 -370 0 1 {name=l8 lab=tail}
T {37 uA tail, 12 V/us into 3 pF,} 190 -492 0 0 0.2 0.2 {}
T {10.8 V/us at slow} 190 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 520 -430 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 520 -400 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 520 -370 0 1 {name=l12 lab=vcn}
T {10 uA leg, the fold sinks' line} 440 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -400 0 0 {name=M22 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -400 0 0 {name=l13 lab=ib}
C {lab_pin.sym} -680 -430 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} -680 -400 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} -680 -370 0 1 {name=l16 lab=vbo}
T {10 uA leg, the output sink's own line, so the} -760 -492 0 0 0.2 0.2 {}
T {fold line's noise stays off m16} -760 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} 0 130 0 1 {name=l18 lab=vbn}
T {52 kohm, vcn 0.54 V up, folds at 0.94 V} 30 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M4 l=8u w=2.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=vbn}
C {lab_pin.sym} 20 300 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=vss}
T {strong inversion, gm/id 2.4, m7 and m8 at 3.6x} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 300 0 0 {name=M23 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 300 0 0 {name=l23 lab=vbo}
C {lab_pin.sym} -680 270 0 1 {name=l24 lab=vbo}
C {lab_pin.sym} -680 300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -680 330 0 1 {name=l26 lab=vss}
T {m16 at 10x, same l} -760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -450 100 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -450 70 0 1 {name=l27 lab=vbo}
C {lab_pin.sym} -450 130 0 1 {name=l28 lab=vss}
T {2 pF, with m16's gate filters the line above 3 MHz and holds it through the dac kick} -420 90 0 0 0.2 0.2 {}
T {input pair} 230 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -100 0 0 {name=M5 l=0.75u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -100 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 270 -130 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 270 -100 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 270 -70 0 1 {name=l32 lab=foldl}
T {gm 237 uS at 18.5 uA, 12 MHz into cc; n-well on vdda lifts vsg 0.5 V,} 190 -192 0 0 0.2 0.2 {}
T {saturated at 0.1 V in at fast; small area, 60 fF on vh (120/1.5 um: 230 fF)} 190 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M6 l=0.75u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 520 -130 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 520 -100 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 520 -70 0 1 {name=l36 lab=foldr}
T {matches M5} 440 -170 0 0 0.2 0.2 {}
T {folded cascode} 730 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 300 0 0 {name=M7 l=8u w=8.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 270 270 0 1 {name=l38 lab=foldl}
C {lab_pin.sym} 270 300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 270 330 0 1 {name=l40 lab=vss}
T {39 uA sink, strong inversion, gm 95 uS;} 190 360 0 0 0.2 0.2 {}
T {equal to the tail for symmetric slew} 190 382 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=M8 l=8u w=8.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 520 270 0 1 {name=l42 lab=foldr}
C {lab_pin.sym} 520 300 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 330 0 1 {name=l44 lab=vss}
T {vds 1.0 V against 0.73 V vdsat at fast} 440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 100 0 0 {name=M9 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 100 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 770 70 0 1 {name=l46 lab=nb}
C {lab_pin.sym} 770 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 770 130 0 1 {name=l48 lab=foldl}
T {21 uA cascode, wide and short for the fold pole} 690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M10 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l49 lab=vcn}
C {lab_pin.sym} 1020 70 0 1 {name=l50 lab=out1}
C {lab_pin.sym} 1020 100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l52 lab=foldr}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=R2 w=0.5e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l53 lab=na}
C {lab_pin.sym} 1500 130 0 1 {name=l54 lab=nb}
T {14 kohm self-biased cascode, m11 and m12 0.07 V above vdsat (0.03 at fast)} 1530 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -400 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -400 0 0 {name=l55 lab=na}
C {lab_pin.sym} 770 -430 0 1 {name=l56 lab=vdda}
C {lab_pin.sym} 770 -400 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 770 -370 0 1 {name=l58 lab=s1}
T {mirror in strong inversion, gm/id 4.5,} 690 -492 0 0 0.2 0.2 {}
T {0.4 of the pair's gm; short l for its pole} 690 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l59 lab=na}
C {lab_pin.sym} 1020 -430 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 1020 -400 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1020 -370 0 1 {name=l62 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -250 0 0 {name=M13 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -250 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 770 -280 0 1 {name=l64 lab=s1}
C {lab_pin.sym} 770 -250 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 770 -220 0 1 {name=l66 lab=na}
T {cascode, vdsat 0.17 V under out1} 690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=M14 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -250 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1020 -280 0 1 {name=l68 lab=s2}
C {lab_pin.sym} 1020 -250 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 1020 -220 0 1 {name=l70 lab=out1}
T {output stage} 1230 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -400 0 0 {name=M15 l=0.5u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -400 0 0 {name=l71 lab=out1}
C {lab_pin.sym} 1270 -430 0 1 {name=l72 lab=vdda}
C {lab_pin.sym} 1270 -400 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 1270 -370 0 1 {name=l74 lab=out}
T {gm 0.83 mS at 100 uA;} 1190 -492 0 0 0.2 0.2 {}
T {vsg 0.82 V leaves the mirror its room} 1190 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 300 0 0 {name=M16 l=4u w=200u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 300 0 0 {name=l75 lab=vbo}
C {lab_pin.sym} 1270 270 0 1 {name=l76 lab=out}
C {lab_pin.sym} 1270 300 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1270 330 0 1 {name=l78 lab=vss}
T {100 uA sink, strong inversion, gm/id 8, gm near m15's;} 1190 360 0 0 0.2 0.2 {}
T {triode below 0.24 V out at fast, where the first stage's} 1190 382 0 0 0.2 0.2 {}
T {gain keeps the loop at 63 dB; 100 uA for the falling kick} 1190 404 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=R3 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 70 0 1 {name=l79 lab=out1}
C {lab_pin.sym} 2000 130 0 1 {name=l80 lab=cz}
T {1.6 kohm, 1.35/gm15, lhp zero near 120 MHz, no peaking} 2030 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 100 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 70 0 1 {name=l81 lab=cz}
C {lab_pin.sym} 2250 130 0 1 {name=l82 lab=out}
T {3.0 pF miller cap; 2 pF left 175 uV at fast} 2280 90 0 0 0.2 0.2 {}
T {power-down clamps} 1480 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l83 lab=en}
C {lab_pin.sym} 1520 -430 0 1 {name=l84 lab=vdda}
C {lab_pin.sym} 1520 -400 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1520 -370 0 1 {name=l86 lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -400 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 -400 0 0 {name=l87 lab=en}
C {lab_pin.sym} 1770 -430 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 1770 -400 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1770 -370 0 1 {name=l90 lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l91 lab=en}
C {lab_pin.sym} 2020 -430 0 1 {name=l92 lab=vdda}
C {lab_pin.sym} 2020 -400 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 2020 -370 0 1 {name=l94 lab=out1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l95 lab=en_b}
C {lab_pin.sym} 1520 270 0 1 {name=l96 lab=vbn}
C {lab_pin.sym} 1520 300 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1520 330 0 1 {name=l98 lab=vss}
T {minimum size, leakage only} 1440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 300 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 300 0 0 {name=l99 lab=en_b}
C {lab_pin.sym} 1770 270 0 1 {name=l100 lab=vcn}
C {lab_pin.sym} 1770 300 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1770 330 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l103 lab=en_b}
C {lab_pin.sym} 2020 270 0 1 {name=l104 lab=vbo}
C {lab_pin.sym} 2020 300 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l106 lab=vss}
