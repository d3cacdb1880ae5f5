v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Decoder and level shift in one} -100 -500 0 0 0.25 0.25 {}
T {GP, GN and GT form a three-way latch. Each gate rises only through PMOS gated by the other two and is held low by NMOS gated by the other two, so a gate rises only once both others are below the NMOS threshold. That keeps exactly one switch on and breaks before it makes, with the selects at any level and with VDDD at 0 V.} -100 -470 0 0 0.2 0.2 {}
T {GP (both selects low)} -100 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=MPP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=GN}
C {lab_pin.sym} -80 -270 0 0 {name=l3 lab=PP}
C {lab_pin.sym} -80 -300 0 0 {name=l4 lab=VDDA}
T {shorter than the other loads, so the latch comes up in GP with VDDD at 0 V} -60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MPP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l5 lab=PP}
C {lab_pin.sym} -120 -200 0 0 {name=l6 lab=GT}
C {lab_pin.sym} -80 -170 0 0 {name=l7 lab=GP}
C {lab_pin.sym} -80 -200 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -100 0 0 {name=MNP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l9 lab=GP}
C {lab_pin.sym} -120 -100 0 0 {name=l10 lab=SEL_N}
C {lab_pin.sym} -80 -70 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} -80 -100 0 0 {name=l12 lab=VSSA}
T {2u: beats the PMOS pair with a 1.08 V gate at ss_cold} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=MNP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l13 lab=GP}
C {lab_pin.sym} -120 0 0 0 {name=l14 lab=SEL_T}
C {lab_pin.sym} -80 30 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} -80 0 0 0 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=MNP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l17 lab=GP}
C {lab_pin.sym} -120 100 0 0 {name=l18 lab=GN}
C {lab_pin.sym} -80 130 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} -80 100 0 0 {name=l20 lab=VSSA}
T {hold-downs, no contention} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=MNP4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l21 lab=GP}
C {lab_pin.sym} -120 200 0 0 {name=l22 lab=GT}
C {lab_pin.sym} -80 230 0 0 {name=l23 lab=VSSA}
C {lab_pin.sym} -80 200 0 0 {name=l24 lab=VSSA}
T {GN (SEL_N high, SEL_T low)} 500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MPN1 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 480 -300 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 520 -270 0 0 {name=l27 lab=PN}
C {lab_pin.sym} 520 -300 0 0 {name=l28 lab=VDDA}
T {weak pairs: the selects win, and a gate is up in about 4 ns at ss_hot} 540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MPN2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l29 lab=PN}
C {lab_pin.sym} 480 -200 0 0 {name=l30 lab=GT}
C {lab_pin.sym} 520 -170 0 0 {name=l31 lab=GN}
C {lab_pin.sym} 520 -200 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MNN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l33 lab=GN}
C {lab_pin.sym} 480 -100 0 0 {name=l34 lab=VDDD}
C {lab_pin.sym} 520 -70 0 0 {name=l35 lab=SEL_N}
C {lab_pin.sym} 520 -100 0 0 {name=l36 lab=VSSA}
T {gate on VDDD, source on SEL_N: pulls GN down while SEL_N is low} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l37 lab=GN}
C {lab_pin.sym} 480 0 0 0 {name=l38 lab=SEL_T}
C {lab_pin.sym} 520 30 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 520 0 0 0 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MNN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l41 lab=GN}
C {lab_pin.sym} 480 100 0 0 {name=l42 lab=GP}
C {lab_pin.sym} 520 130 0 0 {name=l43 lab=VSSA}
C {lab_pin.sym} 520 100 0 0 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MNN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l45 lab=GN}
C {lab_pin.sym} 480 200 0 0 {name=l46 lab=GT}
C {lab_pin.sym} 520 230 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 520 200 0 0 {name=l48 lab=VSSA}
T {GT (SEL_T high)} 1100 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MPT1 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 1080 -300 0 0 {name=l50 lab=GP}
C {lab_pin.sym} 1120 -270 0 0 {name=l51 lab=PT}
C {lab_pin.sym} 1120 -300 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MPT2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l53 lab=PT}
C {lab_pin.sym} 1080 -200 0 0 {name=l54 lab=GN}
C {lab_pin.sym} 1120 -170 0 0 {name=l55 lab=GT}
C {lab_pin.sym} 1120 -200 0 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MNT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l57 lab=GT}
C {lab_pin.sym} 1080 -100 0 0 {name=l58 lab=VDDD}
C {lab_pin.sym} 1120 -70 0 0 {name=l59 lab=SEL_T}
C {lab_pin.sym} 1120 -100 0 0 {name=l60 lab=VSSA}
T {pulls GT down while SEL_T is low} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MNT2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l61 lab=GT}
C {lab_pin.sym} 1080 0 0 0 {name=l62 lab=GP}
C {lab_pin.sym} 1120 30 0 0 {name=l63 lab=VSSA}
C {lab_pin.sym} 1120 0 0 0 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MNT3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l65 lab=GT}
C {lab_pin.sym} 1080 100 0 0 {name=l66 lab=GN}
C {lab_pin.sym} 1120 130 0 0 {name=l67 lab=VSSA}
C {lab_pin.sym} 1120 100 0 0 {name=l68 lab=VSSA}
T {Bottom-plate switches} -100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 500 0 0 {name=MSP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 470 0 0 {name=l69 lab=VREFP}
C {lab_pin.sym} -120 500 0 0 {name=l70 lab=GP}
C {lab_pin.sym} -80 530 0 0 {name=l71 lab=B}
C {lab_pin.sym} -80 500 0 0 {name=l72 lab=VSSA}
T {4u: 0.9 kOhm at 1.02 V, ss_hot} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=MSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l73 lab=B}
C {lab_pin.sym} 480 500 0 0 {name=l74 lab=GN}
C {lab_pin.sym} 520 530 0 0 {name=l75 lab=VREFN}
C {lab_pin.sym} 520 500 0 0 {name=l76 lab=VSSA}
T {2u: 1 kOhm at 0 V, ss_hot} 540 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 500 0 0 {name=MST l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l77 lab=TAP}
C {lab_pin.sym} 1080 500 0 0 {name=l78 lab=GT}
C {lab_pin.sym} 1120 530 0 0 {name=l79 lab=B}
C {lab_pin.sym} 1120 500 0 0 {name=l80 lab=VSSA}
T {4u: tap levels reach 0.96 V} 1140 490 0 0 0.2 0.2 {}
T {Estimated wire loads} 1700 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 500 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l81 lab=B}
C {lab_pin.sym} 1700 530 0 0 {name=l82 lab=VSSA}
T {route to the bank} 1720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l83 lab=GP}
C {lab_pin.sym} 1700 630 0 0 {name=l84 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 700 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l85 lab=GN}
C {lab_pin.sym} 1700 730 0 0 {name=l86 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 800 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l87 lab=GT}
C {lab_pin.sym} 1700 830 0 0 {name=l88 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 900 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l89 lab=PP}
C {lab_pin.sym} 1700 930 0 0 {name=l90 lab=VSSA}
T {links between the stacked PMOS} 1720 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1000 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l91 lab=PN}
C {lab_pin.sym} 1700 1030 0 0 {name=l92 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 1100 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l93 lab=PT}
C {lab_pin.sym} 1700 1130 0 0 {name=l94 lab=VSSA}
C {iopin.sym} 1900 -300 0 0 {name=p95 lab=VDDA}
C {iopin.sym} 1900 -280 0 0 {name=p96 lab=VDDD}
C {iopin.sym} 1900 -260 0 0 {name=p97 lab=VSSA}
C {iopin.sym} 1900 -240 0 0 {name=p98 lab=B}
C {iopin.sym} 1900 -220 0 0 {name=p99 lab=VREFP}
C {iopin.sym} 1900 -200 0 0 {name=p100 lab=VREFN}
C {iopin.sym} 1900 -180 0 0 {name=p101 lab=TAP}
C {ipin.sym} 1900 -160 0 0 {name=p102 lab=SEL_N}
C {ipin.sym} 1900 -140 0 0 {name=p103 lab=SEL_T}
