v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=ib_amp}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=ib_buf}
C {opin.sym} -600 -310 0 0 {name=p4 lab=ia}
C {opin.sym} -600 -280 0 0 {name=p5 lab=ib}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=en}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=en_b}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
T {nmos reference and mirrors, 5/4 um units} -120 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -400 0 0 {name=M1 l=4u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -400 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -80 -430 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -80 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -80 -400 0 1 {name=l4 lab=vss}
T {about 0.8 V at 10 uA} -120 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=en}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=gate}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vss}
T {gate pass, so the pin current
still flows in M1 in power-down} 180 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -400 0 0 {name=M3 l=4u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 520 -430 0 1 {name=l10 lab=ib_amp}
C {lab_pin.sym} 520 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=vss}
T {op-amp, long l for the pin at vdda - 1 V} 480 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=M4 l=4u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 820 -430 0 1 {name=l14 lab=ib_buf}
C {lab_pin.sym} 820 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l16 lab=vss}
T {buffer, same} 780 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=M5 l=4u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 1120 -430 0 1 {name=l18 lab=casc}
C {lab_pin.sym} 1120 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1120 -400 0 1 {name=l20 lab=vss}
T {10 uA into the pmos reference} 1080 -340 0 0 0.2 0.2 {}
T {pmos reference, 4 units} -120 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 -80 0 0 {name=R1 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -110 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} -100 -50 0 0 {name=l22 lab=casc}
T {cascode gate below pgate,
source vsd near 0.4 V} -60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 0 0 {name=M6 l=4u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 220 -110 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 220 -50 0 1 {name=l25 lab=refsrc}
C {lab_pin.sym} 220 -80 0 1 {name=l26 lab=vdda}
T {unit of the 4:5 mirror} 180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -80 0 0 {name=M7 l=1u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -80 0 0 {name=l27 lab=casc}
C {lab_pin.sym} 520 -110 0 1 {name=l28 lab=refsrc}
C {lab_pin.sym} 520 -50 0 1 {name=l29 lab=pgate}
C {lab_pin.sym} 520 -80 0 1 {name=l30 lab=vdda}
T {matched sources, 5 units each} -120 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 220 0 0 {name=M8 l=4u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 220 0 0 {name=l31 lab=pgate}
C {lab_pin.sym} -80 190 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} -80 250 0 1 {name=l33 lab=srca}
C {lab_pin.sym} -80 220 0 1 {name=l34 lab=vdda}
T {large area for the ratio} -120 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=M9 l=1u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 220 0 0 {name=l35 lab=casc}
C {lab_pin.sym} 220 190 0 1 {name=l36 lab=srca}
C {lab_pin.sym} 220 250 0 1 {name=l37 lab=ia}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=vdda}
T {keeps the ratio flat over 1 V} 180 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 220 0 0 {name=M10 l=4u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l39 lab=pgate}
C {lab_pin.sym} 520 190 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 520 250 0 1 {name=l41 lab=srcb}
C {lab_pin.sym} 520 220 0 1 {name=l42 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 220 0 0 {name=M11 l=1u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 220 0 0 {name=l43 lab=casc}
C {lab_pin.sym} 820 190 0 1 {name=l44 lab=srcb}
C {lab_pin.sym} 820 250 0 1 {name=l45 lab=ib}
C {lab_pin.sym} 820 220 0 1 {name=l46 lab=vdda}
T {M6 to M11 share one common-centroid array with the reference in the middle,
because the ia to ib ratio sets Ron directly} -120 330 0 0 0.2 0.2 {}
T {power-down} -120 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 520 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 520 0 0 {name=l47 lab=en_b}
C {lab_pin.sym} -80 490 0 1 {name=l48 lab=gate}
C {lab_pin.sym} -80 550 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -80 520 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l51 lab=en}
C {lab_pin.sym} 220 490 0 1 {name=l52 lab=vdda}
C {lab_pin.sym} 220 550 0 1 {name=l53 lab=pgate}
C {lab_pin.sym} 220 520 0 1 {name=l54 lab=vdda}
