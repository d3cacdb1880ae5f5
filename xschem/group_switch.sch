v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Select inverters} -600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -300 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=SEL_N}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=SEL_NB}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -200 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l5 lab=SEL_NB}
C {lab_pin.sym} -620 -200 0 0 {name=l6 lab=SEL_N}
C {lab_pin.sym} -580 -170 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} -580 -200 0 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -300 0 0 {name=MI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -420 -300 0 0 {name=l10 lab=SEL_T}
C {lab_pin.sym} -380 -270 0 0 {name=l11 lab=SEL_TB}
C {lab_pin.sym} -380 -300 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=MI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l13 lab=SEL_TB}
C {lab_pin.sym} -420 -200 0 0 {name=l14 lab=SEL_T}
C {lab_pin.sym} -380 -170 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} -380 -200 0 0 {name=l16 lab=VSSA}
T {Decoder with break-before-make} -100 -400 0 0 0.2 0.2 {}
T {Each gate waits for the other two to fall, so no two switches are on at once, even with the selects at mid-rail during power-up.} -100 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=MPP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} -120 -300 0 0 {name=l18 lab=SEL_N}
C {lab_pin.sym} -80 -270 0 0 {name=l19 lab=P1}
C {lab_pin.sym} -80 -300 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MPP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l21 lab=P1}
C {lab_pin.sym} -120 -200 0 0 {name=l22 lab=SEL_T}
C {lab_pin.sym} -80 -170 0 0 {name=l23 lab=P2}
C {lab_pin.sym} -80 -200 0 0 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -100 0 0 {name=MPP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l25 lab=P2}
C {lab_pin.sym} -120 -100 0 0 {name=l26 lab=GT}
C {lab_pin.sym} -80 -70 0 0 {name=l27 lab=P3}
C {lab_pin.sym} -80 -100 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=MPP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l29 lab=P3}
C {lab_pin.sym} -120 0 0 0 {name=l30 lab=GN}
C {lab_pin.sym} -80 30 0 0 {name=l31 lab=GP}
C {lab_pin.sym} -80 0 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=MNP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l33 lab=GP}
C {lab_pin.sym} 80 -300 0 0 {name=l34 lab=SEL_N}
C {lab_pin.sym} 120 -270 0 0 {name=l35 lab=VSSA}
C {lab_pin.sym} 120 -300 0 0 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=MNP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l37 lab=GP}
C {lab_pin.sym} 80 -200 0 0 {name=l38 lab=SEL_T}
C {lab_pin.sym} 120 -170 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 120 -200 0 0 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MNP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l41 lab=GP}
C {lab_pin.sym} 80 -100 0 0 {name=l42 lab=GT}
C {lab_pin.sym} 120 -70 0 0 {name=l43 lab=VSSA}
C {lab_pin.sym} 120 -100 0 0 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MNP4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l45 lab=GP}
C {lab_pin.sym} 80 0 0 0 {name=l46 lab=GN}
C {lab_pin.sym} 120 30 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 120 0 0 0 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 280 -300 0 0 {name=l50 lab=SEL_NB}
C {lab_pin.sym} 320 -270 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 320 -300 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l53 lab=N1}
C {lab_pin.sym} 280 -200 0 0 {name=l54 lab=SEL_T}
C {lab_pin.sym} 320 -170 0 0 {name=l55 lab=N2}
C {lab_pin.sym} 320 -200 0 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l57 lab=N2}
C {lab_pin.sym} 280 -100 0 0 {name=l58 lab=GT}
C {lab_pin.sym} 320 -70 0 0 {name=l59 lab=N3}
C {lab_pin.sym} 320 -100 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l61 lab=N3}
C {lab_pin.sym} 280 0 0 0 {name=l62 lab=GP}
C {lab_pin.sym} 320 30 0 0 {name=l63 lab=GN}
C {lab_pin.sym} 320 0 0 0 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MNN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l65 lab=GN}
C {lab_pin.sym} 480 -300 0 0 {name=l66 lab=SEL_NB}
C {lab_pin.sym} 520 -270 0 0 {name=l67 lab=VSSA}
C {lab_pin.sym} 520 -300 0 0 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MNN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l69 lab=GN}
C {lab_pin.sym} 480 -200 0 0 {name=l70 lab=SEL_T}
C {lab_pin.sym} 520 -170 0 0 {name=l71 lab=VSSA}
C {lab_pin.sym} 520 -200 0 0 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MNN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l73 lab=GN}
C {lab_pin.sym} 480 -100 0 0 {name=l74 lab=GT}
C {lab_pin.sym} 520 -70 0 0 {name=l75 lab=VSSA}
C {lab_pin.sym} 520 -100 0 0 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l77 lab=GN}
C {lab_pin.sym} 480 0 0 0 {name=l78 lab=GP}
C {lab_pin.sym} 520 30 0 0 {name=l79 lab=VSSA}
C {lab_pin.sym} 520 0 0 0 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MPT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 680 -300 0 0 {name=l82 lab=SEL_TB}
C {lab_pin.sym} 720 -270 0 0 {name=l83 lab=T1}
C {lab_pin.sym} 720 -300 0 0 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MPT2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l85 lab=T1}
C {lab_pin.sym} 680 -200 0 0 {name=l86 lab=GP}
C {lab_pin.sym} 720 -170 0 0 {name=l87 lab=T2}
C {lab_pin.sym} 720 -200 0 0 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MPT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l89 lab=T2}
C {lab_pin.sym} 680 -100 0 0 {name=l90 lab=GN}
C {lab_pin.sym} 720 -70 0 0 {name=l91 lab=GT}
C {lab_pin.sym} 720 -100 0 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MNT1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l93 lab=GT}
C {lab_pin.sym} 880 -300 0 0 {name=l94 lab=SEL_TB}
C {lab_pin.sym} 920 -270 0 0 {name=l95 lab=VSSA}
C {lab_pin.sym} 920 -300 0 0 {name=l96 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MNT2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l97 lab=GT}
C {lab_pin.sym} 880 -200 0 0 {name=l98 lab=GP}
C {lab_pin.sym} 920 -170 0 0 {name=l99 lab=VSSA}
C {lab_pin.sym} 920 -200 0 0 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MNT3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l101 lab=GT}
C {lab_pin.sym} 880 -100 0 0 {name=l102 lab=GN}
C {lab_pin.sym} 920 -70 0 0 {name=l103 lab=VSSA}
C {lab_pin.sym} 920 -100 0 0 {name=l104 lab=VSSA}
T {Bottom-plate switches} -100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=MSP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l105 lab=VREFP}
C {lab_pin.sym} -120 300 0 0 {name=l106 lab=GP}
C {lab_pin.sym} -80 330 0 0 {name=l107 lab=B}
C {lab_pin.sym} -80 300 0 0 {name=l108 lab=VSSA}
T {4u: 0.9 kOhm at 1.02 V, ss_hot} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l109 lab=B}
C {lab_pin.sym} 280 300 0 0 {name=l110 lab=GN}
C {lab_pin.sym} 320 330 0 0 {name=l111 lab=VREFN}
C {lab_pin.sym} 320 300 0 0 {name=l112 lab=VSSA}
T {2u: 1 kOhm at 0 V, ss_hot} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MST l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l113 lab=TAP}
C {lab_pin.sym} 680 300 0 0 {name=l114 lab=GT}
C {lab_pin.sym} 720 330 0 0 {name=l115 lab=B}
C {lab_pin.sym} 720 300 0 0 {name=l116 lab=VSSA}
T {4u: tap levels reach 0.96 V} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l117 lab=B}
C {lab_pin.sym} 1000 330 0 0 {name=l118 lab=VSSA}
T {route to the bank} 1020 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l119 lab=GP}
C {lab_pin.sym} 1100 330 0 0 {name=l120 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l121 lab=GN}
C {lab_pin.sym} 1200 330 0 0 {name=l122 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l123 lab=GT}
C {lab_pin.sym} 1300 330 0 0 {name=l124 lab=VSSA}
C {iopin.sym} 1400 -300 0 0 {name=p125 lab=VDDA}
C {iopin.sym} 1400 -280 0 0 {name=p126 lab=VSSA}
C {iopin.sym} 1400 -260 0 0 {name=p127 lab=B}
C {iopin.sym} 1400 -240 0 0 {name=p128 lab=VREFP}
C {iopin.sym} 1400 -220 0 0 {name=p129 lab=VREFN}
C {iopin.sym} 1400 -200 0 0 {name=p130 lab=TAP}
C {ipin.sym} 1400 -180 0 0 {name=p131 lab=SEL_N}
C {ipin.sym} 1400 -160 0 0 {name=p132 lab=SEL_T}
