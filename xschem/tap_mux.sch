v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=T0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=T1}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=S1}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=T2}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=S2}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=T3}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=S3}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=T4}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=S4}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 0 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=T5}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=S5}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 lab=T6}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=S6}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 0 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l29 lab=T7}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=S7}
C {lab_pin.sym} 1770 30 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 1770 0 0 0 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=T8}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=S8}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 200 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l37 lab=T9}
C {lab_pin.sym} 230 200 0 0 {name=l38 lab=S9}
C {lab_pin.sym} 270 230 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 270 200 0 0 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l41 lab=T10}
C {lab_pin.sym} 480 200 0 0 {name=l42 lab=S10}
C {lab_pin.sym} 520 230 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 520 200 0 0 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l45 lab=T11}
C {lab_pin.sym} 730 200 0 0 {name=l46 lab=S11}
C {lab_pin.sym} 770 230 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 770 200 0 0 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l49 lab=T12}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=S12}
C {lab_pin.sym} 1020 230 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 1020 200 0 0 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 200 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l53 lab=T13}
C {lab_pin.sym} 1230 200 0 0 {name=l54 lab=S13}
C {lab_pin.sym} 1270 230 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 1270 200 0 0 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l57 lab=T14}
C {lab_pin.sym} 1480 200 0 0 {name=l58 lab=S14}
C {lab_pin.sym} 1520 230 0 0 {name=l59 lab=OUT}
C {lab_pin.sym} 1520 200 0 0 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 200 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=l61 lab=T15}
C {lab_pin.sym} 1730 200 0 0 {name=l62 lab=S15}
C {lab_pin.sym} 1770 230 0 0 {name=l63 lab=OUT}
C {lab_pin.sym} 1770 200 0 0 {name=l64 lab=VSSA}
T {2u: 2 kOhm at T15, ss_hot} 1790 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 0 530 0 0 {name=l66 lab=VSSA}
T {bus along 17 group switches} 20 490 0 0 0.2 0.2 {}
C {iopin.sym} 2200 -100 0 0 {name=p67 lab=VSSA}
C {iopin.sym} 2200 -80 0 0 {name=p68 lab=T0}
C {iopin.sym} 2200 -60 0 0 {name=p69 lab=T1}
C {iopin.sym} 2200 -40 0 0 {name=p70 lab=T2}
C {iopin.sym} 2200 -20 0 0 {name=p71 lab=T3}
C {iopin.sym} 2200 0 0 0 {name=p72 lab=T4}
C {iopin.sym} 2200 20 0 0 {name=p73 lab=T5}
C {iopin.sym} 2200 40 0 0 {name=p74 lab=T6}
C {iopin.sym} 2200 60 0 0 {name=p75 lab=T7}
C {iopin.sym} 2200 80 0 0 {name=p76 lab=T8}
C {iopin.sym} 2200 100 0 0 {name=p77 lab=T9}
C {iopin.sym} 2200 120 0 0 {name=p78 lab=T10}
C {iopin.sym} 2200 140 0 0 {name=p79 lab=T11}
C {iopin.sym} 2200 160 0 0 {name=p80 lab=T12}
C {iopin.sym} 2200 180 0 0 {name=p81 lab=T13}
C {iopin.sym} 2200 200 0 0 {name=p82 lab=T14}
C {iopin.sym} 2200 220 0 0 {name=p83 lab=T15}
C {iopin.sym} 2200 240 0 0 {name=p84 lab=OUT}
C {ipin.sym} 2200 260 0 0 {name=p85 lab=S0}
C {ipin.sym} 2200 280 0 0 {name=p86 lab=S1}
C {ipin.sym} 2200 300 0 0 {name=p87 lab=S2}
C {ipin.sym} 2200 320 0 0 {name=p88 lab=S3}
C {ipin.sym} 2200 340 0 0 {name=p89 lab=S4}
C {ipin.sym} 2200 360 0 0 {name=p90 lab=S5}
C {ipin.sym} 2200 380 0 0 {name=p91 lab=S6}
C {ipin.sym} 2200 400 0 0 {name=p92 lab=S7}
C {ipin.sym} 2200 420 0 0 {name=p93 lab=S8}
C {ipin.sym} 2200 440 0 0 {name=p94 lab=S9}
C {ipin.sym} 2200 460 0 0 {name=p95 lab=S10}
C {ipin.sym} 2200 480 0 0 {name=p96 lab=S11}
C {ipin.sym} 2200 500 0 0 {name=p97 lab=S12}
C {ipin.sym} 2200 520 0 0 {name=p98 lab=S13}
C {ipin.sym} 2200 540 0 0 {name=p99 lab=S14}
C {ipin.sym} 2200 560 0 0 {name=p100 lab=S15}
