v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
T {2 uA reference diode} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ICOL}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSSA}
T {10 units for the 20 uA column sink} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ICOL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ICOL}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MC4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ICOL}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MC5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ICOL}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSSA}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MC6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=ICOL}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=VSSA}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MC7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=ICOL}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=IREF}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MC8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=ICOL}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=VSSA}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MC9 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=ICOL}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MC10 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=ICOL}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} 2020 30 0 0 {name=l43 lab=VSSA}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 lab=IBP}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 2220 30 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 2220 0 0 0 {name=l48 lab=VSSA}
T {4 uA into the tail diode} 2230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l49 lab=IBP}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=IREF}
C {lab_pin.sym} 20 230 0 0 {name=l51 lab=VSSA}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MD1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l53 lab=IBP}
C {lab_pin.sym} 180 200 0 0 {name=l54 lab=IBP}
C {lab_pin.sym} 220 170 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 220 200 0 0 {name=l56 lab=VDDA}
T {one tail unit} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MV1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l57 lab=VBC}
C {lab_pin.sym} 380 200 0 0 {name=l58 lab=IBP}
C {lab_pin.sym} 420 170 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 420 200 0 0 {name=l60 lab=VDDA}
T {4 uA into the cascode resistor} 430 240 0 0 0.2 0.2 {}
T {12 segments set VBC near 0.79 V, so the cascodes and the pair both keep 0.3 V with the outputs near 1.3 V} 600 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RB1 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l300 lab=VBC}
C {lab_pin.sym} 600 430 0 0 {name=l301 lab=R1}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RB2 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l302 lab=R1}
C {lab_pin.sym} 800 430 0 0 {name=l303 lab=R2}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RB3 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l304 lab=R2}
C {lab_pin.sym} 1000 430 0 0 {name=l305 lab=R3}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RB4 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l306 lab=R3}
C {lab_pin.sym} 1200 430 0 0 {name=l307 lab=R4}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RB5 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l308 lab=R4}
C {lab_pin.sym} 1400 430 0 0 {name=l309 lab=R5}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RB6 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l310 lab=R5}
C {lab_pin.sym} 1600 430 0 0 {name=l311 lab=R6}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RB7 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l312 lab=R6}
C {lab_pin.sym} 1800 430 0 0 {name=l313 lab=R7}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RB8 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l314 lab=R7}
C {lab_pin.sym} 2000 430 0 0 {name=l315 lab=R8}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RB9 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l316 lab=R8}
C {lab_pin.sym} 600 630 0 0 {name=l317 lab=R9}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RB10 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l318 lab=R9}
C {lab_pin.sym} 800 630 0 0 {name=l319 lab=R10}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RB11 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l320 lab=R10}
C {lab_pin.sym} 1000 630 0 0 {name=l321 lab=R11}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RB12 w=0.5u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l322 lab=R11}
C {lab_pin.sym} 1200 630 0 0 {name=l323 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=CW_IBP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l69 lab=IBP}
C {lab_pin.sym} 1400 230 0 0 {name=l70 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW_VBC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l71 lab=VBC}
C {lab_pin.sym} 1600 230 0 0 {name=l72 lab=VSSA}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=ICOL}
C {opin.sym} -400 -80 0 0 {name=p5 lab=IBP}
C {opin.sym} -400 -40 0 0 {name=p6 lab=VBC}
