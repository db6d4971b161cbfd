v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by grulla_r2.py, do not edit by hand} -400 -760 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=top}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=vin}
C {opin.sym} -400 -540 0 0 {name=p3 lab=tap}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=t0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=t0_b}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=t1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=t1_b}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=t2}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=t2_b}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=t3}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=t3_b}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=vdda}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=vss}
T {string of equal 2 um rppd units, the same unit as the layout, so the tap ratios hold whatever the heads} 0 -700 0 0 0.2 0.2 {}
T {26 base units put r0 at 0.78 of nominal} 0 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RB1 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=b1}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=vin}
C {sg13g2_pr/rppd.sym} 80 -600 0 0 {name=RB2 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -630 0 0 {name=l3 lab=b2}
C {lab_pin.sym} 80 -570 0 0 {name=l4 lab=b1}
C {sg13g2_pr/rppd.sym} 160 -600 0 0 {name=RB3 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -630 0 0 {name=l5 lab=b3}
C {lab_pin.sym} 160 -570 0 0 {name=l6 lab=b2}
C {sg13g2_pr/rppd.sym} 240 -600 0 0 {name=RB4 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -630 0 0 {name=l7 lab=b4}
C {lab_pin.sym} 240 -570 0 0 {name=l8 lab=b3}
C {sg13g2_pr/rppd.sym} 320 -600 0 0 {name=RB5 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -630 0 0 {name=l9 lab=b5}
C {lab_pin.sym} 320 -570 0 0 {name=l10 lab=b4}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=RB6 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -630 0 0 {name=l11 lab=b6}
C {lab_pin.sym} 400 -570 0 0 {name=l12 lab=b5}
C {sg13g2_pr/rppd.sym} 480 -600 0 0 {name=RB7 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -630 0 0 {name=l13 lab=b7}
C {lab_pin.sym} 480 -570 0 0 {name=l14 lab=b6}
C {sg13g2_pr/rppd.sym} 560 -600 0 0 {name=RB8 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -630 0 0 {name=l15 lab=b8}
C {lab_pin.sym} 560 -570 0 0 {name=l16 lab=b7}
C {sg13g2_pr/rppd.sym} 640 -600 0 0 {name=RB9 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -630 0 0 {name=l17 lab=b9}
C {lab_pin.sym} 640 -570 0 0 {name=l18 lab=b8}
C {sg13g2_pr/rppd.sym} 720 -600 0 0 {name=RB10 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -630 0 0 {name=l19 lab=b10}
C {lab_pin.sym} 720 -570 0 0 {name=l20 lab=b9}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RB11 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 0 {name=l21 lab=b11}
C {lab_pin.sym} 800 -570 0 0 {name=l22 lab=b10}
C {sg13g2_pr/rppd.sym} 880 -600 0 0 {name=RB12 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -630 0 0 {name=l23 lab=b12}
C {lab_pin.sym} 880 -570 0 0 {name=l24 lab=b11}
C {sg13g2_pr/rppd.sym} 960 -600 0 0 {name=RB13 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -630 0 0 {name=l25 lab=b13}
C {lab_pin.sym} 960 -570 0 0 {name=l26 lab=b12}
C {sg13g2_pr/rppd.sym} 1040 -600 0 0 {name=RB14 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -630 0 0 {name=l27 lab=b14}
C {lab_pin.sym} 1040 -570 0 0 {name=l28 lab=b13}
C {sg13g2_pr/rppd.sym} 1120 -600 0 0 {name=RB15 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -630 0 0 {name=l29 lab=b15}
C {lab_pin.sym} 1120 -570 0 0 {name=l30 lab=b14}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=RB16 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -630 0 0 {name=l31 lab=b16}
C {lab_pin.sym} 1200 -570 0 0 {name=l32 lab=b15}
C {sg13g2_pr/rppd.sym} 1280 -600 0 0 {name=RB17 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -630 0 0 {name=l33 lab=b17}
C {lab_pin.sym} 1280 -570 0 0 {name=l34 lab=b16}
C {sg13g2_pr/rppd.sym} 1360 -600 0 0 {name=RB18 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -630 0 0 {name=l35 lab=b18}
C {lab_pin.sym} 1360 -570 0 0 {name=l36 lab=b17}
C {sg13g2_pr/rppd.sym} 1440 -600 0 0 {name=RB19 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -630 0 0 {name=l37 lab=b19}
C {lab_pin.sym} 1440 -570 0 0 {name=l38 lab=b18}
C {sg13g2_pr/rppd.sym} 1520 -600 0 0 {name=RB20 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -630 0 0 {name=l39 lab=b20}
C {lab_pin.sym} 1520 -570 0 0 {name=l40 lab=b19}
C {sg13g2_pr/rppd.sym} 1600 -600 0 0 {name=RB21 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -630 0 0 {name=l41 lab=b21}
C {lab_pin.sym} 1600 -570 0 0 {name=l42 lab=b20}
C {sg13g2_pr/rppd.sym} 1680 -600 0 0 {name=RB22 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -630 0 0 {name=l43 lab=b22}
C {lab_pin.sym} 1680 -570 0 0 {name=l44 lab=b21}
C {sg13g2_pr/rppd.sym} 1760 -600 0 0 {name=RB23 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -630 0 0 {name=l45 lab=b23}
C {lab_pin.sym} 1760 -570 0 0 {name=l46 lab=b22}
C {sg13g2_pr/rppd.sym} 1840 -600 0 0 {name=RB24 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -630 0 0 {name=l47 lab=b24}
C {lab_pin.sym} 1840 -570 0 0 {name=l48 lab=b23}
C {sg13g2_pr/rppd.sym} 1920 -600 0 0 {name=RB25 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -630 0 0 {name=l49 lab=b25}
C {lab_pin.sym} 1920 -570 0 0 {name=l50 lab=b24}
C {sg13g2_pr/rppd.sym} 2000 -600 0 0 {name=RB26 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -630 0 0 {name=l51 lab=r0}
C {lab_pin.sym} 2000 -570 0 0 {name=l52 lab=b25}
T {one unit per 3% step} 2080 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 -600 0 0 {name=RS1 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -630 0 0 {name=l53 lab=r1}
C {lab_pin.sym} 2080 -570 0 0 {name=l54 lab=r0}
C {sg13g2_pr/rppd.sym} 2160 -600 0 0 {name=RS2 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -630 0 0 {name=l55 lab=r2}
C {lab_pin.sym} 2160 -570 0 0 {name=l56 lab=r1}
C {sg13g2_pr/rppd.sym} 2240 -600 0 0 {name=RS3 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -630 0 0 {name=l57 lab=r3}
C {lab_pin.sym} 2240 -570 0 0 {name=l58 lab=r2}
C {sg13g2_pr/rppd.sym} 2320 -600 0 0 {name=RS4 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 -630 0 0 {name=l59 lab=r4}
C {lab_pin.sym} 2320 -570 0 0 {name=l60 lab=r3}
C {sg13g2_pr/rppd.sym} 2400 -600 0 0 {name=RS5 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -630 0 0 {name=l61 lab=r5}
C {lab_pin.sym} 2400 -570 0 0 {name=l62 lab=r4}
C {sg13g2_pr/rppd.sym} 2480 -600 0 0 {name=RS6 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 -630 0 0 {name=l63 lab=r6}
C {lab_pin.sym} 2480 -570 0 0 {name=l64 lab=r5}
C {sg13g2_pr/rppd.sym} 2560 -600 0 0 {name=RS7 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 -630 0 0 {name=l65 lab=r7}
C {lab_pin.sym} 2560 -570 0 0 {name=l66 lab=r6}
C {sg13g2_pr/rppd.sym} 2640 -600 0 0 {name=RS8 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -630 0 0 {name=l67 lab=r8}
C {lab_pin.sym} 2640 -570 0 0 {name=l68 lab=r7}
C {sg13g2_pr/rppd.sym} 2720 -600 0 0 {name=RS9 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 -630 0 0 {name=l69 lab=r9}
C {lab_pin.sym} 2720 -570 0 0 {name=l70 lab=r8}
C {sg13g2_pr/rppd.sym} 2800 -600 0 0 {name=RS10 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -630 0 0 {name=l71 lab=r10}
C {lab_pin.sym} 2800 -570 0 0 {name=l72 lab=r9}
C {sg13g2_pr/rppd.sym} 2880 -600 0 0 {name=RS11 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -630 0 0 {name=l73 lab=r11}
C {lab_pin.sym} 2880 -570 0 0 {name=l74 lab=r10}
C {sg13g2_pr/rppd.sym} 2960 -600 0 0 {name=RS12 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 -630 0 0 {name=l75 lab=r12}
C {lab_pin.sym} 2960 -570 0 0 {name=l76 lab=r11}
C {sg13g2_pr/rppd.sym} 3040 -600 0 0 {name=RS13 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -630 0 0 {name=l77 lab=r13}
C {lab_pin.sym} 3040 -570 0 0 {name=l78 lab=r12}
C {sg13g2_pr/rppd.sym} 3120 -600 0 0 {name=RS14 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -630 0 0 {name=l79 lab=r14}
C {lab_pin.sym} 3120 -570 0 0 {name=l80 lab=r13}
C {sg13g2_pr/rppd.sym} 3200 -600 0 0 {name=RS15 w=2.0e-6 l=0.505e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -630 0 0 {name=l81 lab=top}
C {lab_pin.sym} 3200 -570 0 0 {name=l82 lab=r14}
T {tap tree, carries no current, so minimum size} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=MN000 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l83 lab=t0_b}
C {lab_pin.sym} 20 -410 0 0 {name=l84 lab=m0_0}
C {lab_pin.sym} 20 -350 0 0 {name=l85 lab=r0}
C {lab_pin.sym} 20 -380 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -300 0 0 {name=MP000 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -300 0 0 {name=l87 lab=t0}
C {lab_pin.sym} 100 -270 0 0 {name=l88 lab=m0_0}
C {lab_pin.sym} 100 -330 0 0 {name=l89 lab=r0}
C {lab_pin.sym} 100 -300 0 0 {name=l90 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -380 0 0 {name=MN001 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -380 0 0 {name=l91 lab=t0}
C {lab_pin.sym} 180 -410 0 0 {name=l92 lab=m0_0}
C {lab_pin.sym} 180 -350 0 0 {name=l93 lab=r1}
C {lab_pin.sym} 180 -380 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -300 0 0 {name=MP001 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -300 0 0 {name=l95 lab=t0_b}
C {lab_pin.sym} 260 -270 0 0 {name=l96 lab=m0_0}
C {lab_pin.sym} 260 -330 0 0 {name=l97 lab=r1}
C {lab_pin.sym} 260 -300 0 0 {name=l98 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -380 0 0 {name=MN010 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -380 0 0 {name=l99 lab=t0_b}
C {lab_pin.sym} 340 -410 0 0 {name=l100 lab=m0_1}
C {lab_pin.sym} 340 -350 0 0 {name=l101 lab=r2}
C {lab_pin.sym} 340 -380 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP010 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l103 lab=t0}
C {lab_pin.sym} 420 -270 0 0 {name=l104 lab=m0_1}
C {lab_pin.sym} 420 -330 0 0 {name=l105 lab=r2}
C {lab_pin.sym} 420 -300 0 0 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -380 0 0 {name=MN011 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -380 0 0 {name=l107 lab=t0}
C {lab_pin.sym} 500 -410 0 0 {name=l108 lab=m0_1}
C {lab_pin.sym} 500 -350 0 0 {name=l109 lab=r3}
C {lab_pin.sym} 500 -380 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=MP011 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -300 0 0 {name=l111 lab=t0_b}
C {lab_pin.sym} 580 -270 0 0 {name=l112 lab=m0_1}
C {lab_pin.sym} 580 -330 0 0 {name=l113 lab=r3}
C {lab_pin.sym} 580 -300 0 0 {name=l114 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -380 0 0 {name=MN020 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l115 lab=t0_b}
C {lab_pin.sym} 660 -410 0 0 {name=l116 lab=m0_2}
C {lab_pin.sym} 660 -350 0 0 {name=l117 lab=r4}
C {lab_pin.sym} 660 -380 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -300 0 0 {name=MP020 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -300 0 0 {name=l119 lab=t0}
C {lab_pin.sym} 740 -270 0 0 {name=l120 lab=m0_2}
C {lab_pin.sym} 740 -330 0 0 {name=l121 lab=r4}
C {lab_pin.sym} 740 -300 0 0 {name=l122 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -380 0 0 {name=MN021 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -380 0 0 {name=l123 lab=t0}
C {lab_pin.sym} 820 -410 0 0 {name=l124 lab=m0_2}
C {lab_pin.sym} 820 -350 0 0 {name=l125 lab=r5}
C {lab_pin.sym} 820 -380 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -300 0 0 {name=MP021 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -300 0 0 {name=l127 lab=t0_b}
C {lab_pin.sym} 900 -270 0 0 {name=l128 lab=m0_2}
C {lab_pin.sym} 900 -330 0 0 {name=l129 lab=r5}
C {lab_pin.sym} 900 -300 0 0 {name=l130 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -380 0 0 {name=MN030 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -380 0 0 {name=l131 lab=t0_b}
C {lab_pin.sym} 980 -410 0 0 {name=l132 lab=m0_3}
C {lab_pin.sym} 980 -350 0 0 {name=l133 lab=r6}
C {lab_pin.sym} 980 -380 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -300 0 0 {name=MP030 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -300 0 0 {name=l135 lab=t0}
C {lab_pin.sym} 1060 -270 0 0 {name=l136 lab=m0_3}
C {lab_pin.sym} 1060 -330 0 0 {name=l137 lab=r6}
C {lab_pin.sym} 1060 -300 0 0 {name=l138 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -380 0 0 {name=MN031 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -380 0 0 {name=l139 lab=t0}
C {lab_pin.sym} 1140 -410 0 0 {name=l140 lab=m0_3}
C {lab_pin.sym} 1140 -350 0 0 {name=l141 lab=r7}
C {lab_pin.sym} 1140 -380 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MP031 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l143 lab=t0_b}
C {lab_pin.sym} 1220 -270 0 0 {name=l144 lab=m0_3}
C {lab_pin.sym} 1220 -330 0 0 {name=l145 lab=r7}
C {lab_pin.sym} 1220 -300 0 0 {name=l146 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -380 0 0 {name=MN040 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -380 0 0 {name=l147 lab=t0_b}
C {lab_pin.sym} 1300 -410 0 0 {name=l148 lab=m0_4}
C {lab_pin.sym} 1300 -350 0 0 {name=l149 lab=r8}
C {lab_pin.sym} 1300 -380 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -300 0 0 {name=MP040 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -300 0 0 {name=l151 lab=t0}
C {lab_pin.sym} 1380 -270 0 0 {name=l152 lab=m0_4}
C {lab_pin.sym} 1380 -330 0 0 {name=l153 lab=r8}
C {lab_pin.sym} 1380 -300 0 0 {name=l154 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -380 0 0 {name=MN041 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -380 0 0 {name=l155 lab=t0}
C {lab_pin.sym} 1460 -410 0 0 {name=l156 lab=m0_4}
C {lab_pin.sym} 1460 -350 0 0 {name=l157 lab=r9}
C {lab_pin.sym} 1460 -380 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -300 0 0 {name=MP041 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -300 0 0 {name=l159 lab=t0_b}
C {lab_pin.sym} 1540 -270 0 0 {name=l160 lab=m0_4}
C {lab_pin.sym} 1540 -330 0 0 {name=l161 lab=r9}
C {lab_pin.sym} 1540 -300 0 0 {name=l162 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -380 0 0 {name=MN050 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -380 0 0 {name=l163 lab=t0_b}
C {lab_pin.sym} 1620 -410 0 0 {name=l164 lab=m0_5}
C {lab_pin.sym} 1620 -350 0 0 {name=l165 lab=r10}
C {lab_pin.sym} 1620 -380 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -300 0 0 {name=MP050 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -300 0 0 {name=l167 lab=t0}
C {lab_pin.sym} 1700 -270 0 0 {name=l168 lab=m0_5}
C {lab_pin.sym} 1700 -330 0 0 {name=l169 lab=r10}
C {lab_pin.sym} 1700 -300 0 0 {name=l170 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -380 0 0 {name=MN051 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -380 0 0 {name=l171 lab=t0}
C {lab_pin.sym} 1780 -410 0 0 {name=l172 lab=m0_5}
C {lab_pin.sym} 1780 -350 0 0 {name=l173 lab=r11}
C {lab_pin.sym} 1780 -380 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -300 0 0 {name=MP051 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 0 {name=l175 lab=t0_b}
C {lab_pin.sym} 1860 -270 0 0 {name=l176 lab=m0_5}
C {lab_pin.sym} 1860 -330 0 0 {name=l177 lab=r11}
C {lab_pin.sym} 1860 -300 0 0 {name=l178 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -380 0 0 {name=MN060 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -380 0 0 {name=l179 lab=t0_b}
C {lab_pin.sym} 1940 -410 0 0 {name=l180 lab=m0_6}
C {lab_pin.sym} 1940 -350 0 0 {name=l181 lab=r12}
C {lab_pin.sym} 1940 -380 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MP060 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l183 lab=t0}
C {lab_pin.sym} 2020 -270 0 0 {name=l184 lab=m0_6}
C {lab_pin.sym} 2020 -330 0 0 {name=l185 lab=r12}
C {lab_pin.sym} 2020 -300 0 0 {name=l186 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -380 0 0 {name=MN061 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -380 0 0 {name=l187 lab=t0}
C {lab_pin.sym} 2100 -410 0 0 {name=l188 lab=m0_6}
C {lab_pin.sym} 2100 -350 0 0 {name=l189 lab=r13}
C {lab_pin.sym} 2100 -380 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -300 0 0 {name=MP061 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -300 0 0 {name=l191 lab=t0_b}
C {lab_pin.sym} 2180 -270 0 0 {name=l192 lab=m0_6}
C {lab_pin.sym} 2180 -330 0 0 {name=l193 lab=r13}
C {lab_pin.sym} 2180 -300 0 0 {name=l194 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -380 0 0 {name=MN070 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -380 0 0 {name=l195 lab=t0_b}
C {lab_pin.sym} 2260 -410 0 0 {name=l196 lab=m0_7}
C {lab_pin.sym} 2260 -350 0 0 {name=l197 lab=r14}
C {lab_pin.sym} 2260 -380 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -300 0 0 {name=MP070 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -300 0 0 {name=l199 lab=t0}
C {lab_pin.sym} 2340 -270 0 0 {name=l200 lab=m0_7}
C {lab_pin.sym} 2340 -330 0 0 {name=l201 lab=r14}
C {lab_pin.sym} 2340 -300 0 0 {name=l202 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -380 0 0 {name=MN071 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -380 0 0 {name=l203 lab=t0}
C {lab_pin.sym} 2420 -410 0 0 {name=l204 lab=m0_7}
C {lab_pin.sym} 2420 -350 0 0 {name=l205 lab=top}
C {lab_pin.sym} 2420 -380 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -300 0 0 {name=MP071 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -300 0 0 {name=l207 lab=t0_b}
C {lab_pin.sym} 2500 -270 0 0 {name=l208 lab=m0_7}
C {lab_pin.sym} 2500 -330 0 0 {name=l209 lab=top}
C {lab_pin.sym} 2500 -300 0 0 {name=l210 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=MN100 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l211 lab=t1_b}
C {lab_pin.sym} 20 -210 0 0 {name=l212 lab=m1_0}
C {lab_pin.sym} 20 -150 0 0 {name=l213 lab=m0_0}
C {lab_pin.sym} 20 -180 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -100 0 0 {name=MP100 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -100 0 0 {name=l215 lab=t1}
C {lab_pin.sym} 100 -70 0 0 {name=l216 lab=m1_0}
C {lab_pin.sym} 100 -130 0 0 {name=l217 lab=m0_0}
C {lab_pin.sym} 100 -100 0 0 {name=l218 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -180 0 0 {name=MN101 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -180 0 0 {name=l219 lab=t1}
C {lab_pin.sym} 180 -210 0 0 {name=l220 lab=m1_0}
C {lab_pin.sym} 180 -150 0 0 {name=l221 lab=m0_1}
C {lab_pin.sym} 180 -180 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -100 0 0 {name=MP101 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 0 {name=l223 lab=t1_b}
C {lab_pin.sym} 260 -70 0 0 {name=l224 lab=m1_0}
C {lab_pin.sym} 260 -130 0 0 {name=l225 lab=m0_1}
C {lab_pin.sym} 260 -100 0 0 {name=l226 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -180 0 0 {name=MN110 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l227 lab=t1_b}
C {lab_pin.sym} 340 -210 0 0 {name=l228 lab=m1_1}
C {lab_pin.sym} 340 -150 0 0 {name=l229 lab=m0_2}
C {lab_pin.sym} 340 -180 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP110 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l231 lab=t1}
C {lab_pin.sym} 420 -70 0 0 {name=l232 lab=m1_1}
C {lab_pin.sym} 420 -130 0 0 {name=l233 lab=m0_2}
C {lab_pin.sym} 420 -100 0 0 {name=l234 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -180 0 0 {name=MN111 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -180 0 0 {name=l235 lab=t1}
C {lab_pin.sym} 500 -210 0 0 {name=l236 lab=m1_1}
C {lab_pin.sym} 500 -150 0 0 {name=l237 lab=m0_3}
C {lab_pin.sym} 500 -180 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -100 0 0 {name=MP111 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -100 0 0 {name=l239 lab=t1_b}
C {lab_pin.sym} 580 -70 0 0 {name=l240 lab=m1_1}
C {lab_pin.sym} 580 -130 0 0 {name=l241 lab=m0_3}
C {lab_pin.sym} 580 -100 0 0 {name=l242 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=MN120 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l243 lab=t1_b}
C {lab_pin.sym} 660 -210 0 0 {name=l244 lab=m1_2}
C {lab_pin.sym} 660 -150 0 0 {name=l245 lab=m0_4}
C {lab_pin.sym} 660 -180 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -100 0 0 {name=MP120 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -100 0 0 {name=l247 lab=t1}
C {lab_pin.sym} 740 -70 0 0 {name=l248 lab=m1_2}
C {lab_pin.sym} 740 -130 0 0 {name=l249 lab=m0_4}
C {lab_pin.sym} 740 -100 0 0 {name=l250 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -180 0 0 {name=MN121 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l251 lab=t1}
C {lab_pin.sym} 820 -210 0 0 {name=l252 lab=m1_2}
C {lab_pin.sym} 820 -150 0 0 {name=l253 lab=m0_5}
C {lab_pin.sym} 820 -180 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -100 0 0 {name=MP121 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -100 0 0 {name=l255 lab=t1_b}
C {lab_pin.sym} 900 -70 0 0 {name=l256 lab=m1_2}
C {lab_pin.sym} 900 -130 0 0 {name=l257 lab=m0_5}
C {lab_pin.sym} 900 -100 0 0 {name=l258 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -180 0 0 {name=MN130 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -180 0 0 {name=l259 lab=t1_b}
C {lab_pin.sym} 980 -210 0 0 {name=l260 lab=m1_3}
C {lab_pin.sym} 980 -150 0 0 {name=l261 lab=m0_6}
C {lab_pin.sym} 980 -180 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -100 0 0 {name=MP130 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -100 0 0 {name=l263 lab=t1}
C {lab_pin.sym} 1060 -70 0 0 {name=l264 lab=m1_3}
C {lab_pin.sym} 1060 -130 0 0 {name=l265 lab=m0_6}
C {lab_pin.sym} 1060 -100 0 0 {name=l266 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -180 0 0 {name=MN131 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 0 {name=l267 lab=t1}
C {lab_pin.sym} 1140 -210 0 0 {name=l268 lab=m1_3}
C {lab_pin.sym} 1140 -150 0 0 {name=l269 lab=m0_7}
C {lab_pin.sym} 1140 -180 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MP131 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l271 lab=t1_b}
C {lab_pin.sym} 1220 -70 0 0 {name=l272 lab=m1_3}
C {lab_pin.sym} 1220 -130 0 0 {name=l273 lab=m0_7}
C {lab_pin.sym} 1220 -100 0 0 {name=l274 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=MN200 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l275 lab=t2_b}
C {lab_pin.sym} 20 -10 0 0 {name=l276 lab=m2_0}
C {lab_pin.sym} 20 50 0 0 {name=l277 lab=m1_0}
C {lab_pin.sym} 20 20 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 100 0 0 {name=MP200 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 100 0 0 {name=l279 lab=t2}
C {lab_pin.sym} 100 130 0 0 {name=l280 lab=m2_0}
C {lab_pin.sym} 100 70 0 0 {name=l281 lab=m1_0}
C {lab_pin.sym} 100 100 0 0 {name=l282 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 20 0 0 {name=MN201 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 20 0 0 {name=l283 lab=t2}
C {lab_pin.sym} 180 -10 0 0 {name=l284 lab=m2_0}
C {lab_pin.sym} 180 50 0 0 {name=l285 lab=m1_1}
C {lab_pin.sym} 180 20 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 100 0 0 {name=MP201 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 0 {name=l287 lab=t2_b}
C {lab_pin.sym} 260 130 0 0 {name=l288 lab=m2_0}
C {lab_pin.sym} 260 70 0 0 {name=l289 lab=m1_1}
C {lab_pin.sym} 260 100 0 0 {name=l290 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 20 0 0 {name=MN210 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l291 lab=t2_b}
C {lab_pin.sym} 340 -10 0 0 {name=l292 lab=m2_1}
C {lab_pin.sym} 340 50 0 0 {name=l293 lab=m1_2}
C {lab_pin.sym} 340 20 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MP210 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l295 lab=t2}
C {lab_pin.sym} 420 130 0 0 {name=l296 lab=m2_1}
C {lab_pin.sym} 420 70 0 0 {name=l297 lab=m1_2}
C {lab_pin.sym} 420 100 0 0 {name=l298 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 20 0 0 {name=MN211 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 20 0 0 {name=l299 lab=t2}
C {lab_pin.sym} 500 -10 0 0 {name=l300 lab=m2_1}
C {lab_pin.sym} 500 50 0 0 {name=l301 lab=m1_3}
C {lab_pin.sym} 500 20 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=MP211 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 100 0 0 {name=l303 lab=t2_b}
C {lab_pin.sym} 580 130 0 0 {name=l304 lab=m2_1}
C {lab_pin.sym} 580 70 0 0 {name=l305 lab=m1_3}
C {lab_pin.sym} 580 100 0 0 {name=l306 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MN300 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l307 lab=t3_b}
C {lab_pin.sym} 20 190 0 0 {name=l308 lab=tap}
C {lab_pin.sym} 20 250 0 0 {name=l309 lab=m2_0}
C {lab_pin.sym} 20 220 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 300 0 0 {name=MP300 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 300 0 0 {name=l311 lab=t3}
C {lab_pin.sym} 100 330 0 0 {name=l312 lab=tap}
C {lab_pin.sym} 100 270 0 0 {name=l313 lab=m2_0}
C {lab_pin.sym} 100 300 0 0 {name=l314 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 220 0 0 {name=MN301 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 220 0 0 {name=l315 lab=t3}
C {lab_pin.sym} 180 190 0 0 {name=l316 lab=tap}
C {lab_pin.sym} 180 250 0 0 {name=l317 lab=m2_1}
C {lab_pin.sym} 180 220 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 300 0 0 {name=MP301 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l319 lab=t3_b}
C {lab_pin.sym} 260 330 0 0 {name=l320 lab=tap}
C {lab_pin.sym} 260 270 0 0 {name=l321 lab=m2_1}
C {lab_pin.sym} 260 300 0 0 {name=l322 lab=vdda}
