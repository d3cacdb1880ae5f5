v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Input inverter on VDDD} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -280 -170 0 0 {name=l3 lab=INB}
C {lab_pin.sym} -280 -200 0 0 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -320 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -280 -70 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} -280 -100 0 0 {name=l8 lab=VSSA}
T {Cross-coupled pair} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=XB}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=X}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VDDA}
T {long and narrow so that a 1.08 V gate on M5 wins at ss_cold} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=X}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=XB}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 lab=X}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 320 -70 0 0 {name=l23 lab=VSSA}
C {lab_pin.sym} 320 -100 0 0 {name=l24 lab=VSSA}
T {Output inverters} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 130 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 20 100 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 280 100 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 320 130 0 0 {name=l35 lab=OUTB}
C {lab_pin.sym} 320 100 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 100 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 600 130 0 0 {name=l42 lab=VSSA}
T {wire to the next block} 620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l43 lab=OUTB}
C {lab_pin.sym} 700 130 0 0 {name=l44 lab=VSSA}
C {iopin.sym} 800 -200 0 0 {name=p45 lab=VDDA}
C {iopin.sym} 800 -180 0 0 {name=p46 lab=VDDD}
C {iopin.sym} 800 -160 0 0 {name=p47 lab=VSSA}
C {ipin.sym} 800 -140 0 0 {name=p48 lab=IN}
C {opin.sym} 800 -120 0 0 {name=p49 lab=OUT}
C {opin.sym} 800 -100 0 0 {name=p50 lab=OUTB}
