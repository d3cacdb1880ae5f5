v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Level shift} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
T {3u: beats M3 with a 1.08 V gate at ss_cold} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=XB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VDDD}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSSA}
T {gate on VDDD and source on IN, no input inverter} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=XB}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSSA}
T {hold-downs for VDDD at 0 V} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=XB}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M3 l=1u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=X}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VDDA}
T {twice M4, so X comes up high while VDDD is 0 V} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M4 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=XB}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=VDDA}
T {Common node Y} 700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=X}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=VDDA}
T {sharpens the slow rise of X} 740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=X}
C {lab_pin.sym} 720 130 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 720 100 0 0 {name=l32 lab=VSSA}
T {OUT branch, two inversions} 1400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 1420 30 0 0 {name=l35 lab=YB}
C {lab_pin.sym} 1420 0 0 0 {name=l36 lab=VDDA}
T {the same size as M5 and M6} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l37 lab=YB}
C {lab_pin.sym} 1380 100 0 0 {name=l38 lab=Y}
C {lab_pin.sym} 1420 130 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 1420 100 0 0 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=M9 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 1380 200 0 0 {name=l42 lab=YB}
C {lab_pin.sym} 1420 230 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1420 200 0 0 {name=l44 lab=VDDA}
T {6u and 3u: a switch gate of about 25 fF in 0.3 ns} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=M10 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1380 300 0 0 {name=l46 lab=YB}
C {lab_pin.sym} 1420 330 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 1420 300 0 0 {name=l48 lab=VSSA}
T {OUTB branch, pass gate and one inversion} 2100 -100 0 0 0.2 0.2 {}
T {The pass gate stands in for the first inverter of the OUT branch, so both outputs switch one stage after Y.} 2100 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M11 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l49 lab=YD}
C {lab_pin.sym} 2080 0 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} 2120 30 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 2120 0 0 0 {name=l52 lab=VSSA}
T {0.6u and 1.2u: delay of M7 and M8 within 0.03 ns at every corner} 2140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=M12 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 2080 100 0 0 {name=l54 lab=VSSA}
C {lab_pin.sym} 2120 130 0 0 {name=l55 lab=YD}
C {lab_pin.sym} 2120 100 0 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=M13 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 2080 200 0 0 {name=l58 lab=YD}
C {lab_pin.sym} 2120 230 0 0 {name=l59 lab=OUTB}
C {lab_pin.sym} 2120 200 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M14 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=OUTB}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=YD}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=VSSA}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=VSSA}
T {Estimated wire loads} 2800 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 2800 30 0 0 {name=l66 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2800 100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 70 0 0 {name=l67 lab=OUTB}
C {lab_pin.sym} 2800 130 0 0 {name=l68 lab=VSSA}
C {iopin.sym} 3300 -200 0 0 {name=p69 lab=VDDA}
C {iopin.sym} 3300 -180 0 0 {name=p70 lab=VDDD}
C {iopin.sym} 3300 -160 0 0 {name=p71 lab=VSSA}
C {ipin.sym} 3300 -140 0 0 {name=p72 lab=IN}
C {opin.sym} 3300 -120 0 0 {name=p73 lab=OUT}
C {opin.sym} 3300 -100 0 0 {name=p74 lab=OUTB}
