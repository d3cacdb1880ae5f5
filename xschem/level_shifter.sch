v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Pull-downs from the 1.2 V line} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
T {3u: beats M3 with a 1.08 V gate at ss_cold} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VDDD}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSSA}
T {gate on VDDD and source on IN, so no input inverter is needed} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=OUTB}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSSA}
T {hold-downs: OUT stays low while VDDD is 0 V} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=OUTB}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSSA}
T {Cross-coupled loads} 700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=OUTB}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=VDDA}
T {0.5u x 1u: M1 and M2 win at ss_cold, OUT rises in 1.2 ns at ss_hot} 740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=M4 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 720 100 0 0 {name=l24 lab=VDDA}
T {weaker than M3 and OUT more loaded, so the latch comes up with OUT low while VDDD is 0 V} 740 90 0 0 0.2 0.2 {}
T {Estimated wire loads} 1400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 1400 30 0 0 {name=l26 lab=VSSA}
T {route to the switch gate} 1420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l27 lab=OUTB}
C {lab_pin.sym} 1400 130 0 0 {name=l28 lab=VSSA}
T {The falling output always leads, so switches on OUT and OUTB are never on together.} 0 300 0 0 0.2 0.2 {}
C {iopin.sym} 1900 -200 0 0 {name=p29 lab=VDDA}
C {iopin.sym} 1900 -180 0 0 {name=p30 lab=VDDD}
C {iopin.sym} 1900 -160 0 0 {name=p31 lab=VSSA}
C {ipin.sym} 1900 -140 0 0 {name=p32 lab=IN}
C {opin.sym} 1900 -120 0 0 {name=p33 lab=OUT}
C {opin.sym} 1900 -100 0 0 {name=p34 lab=OUTB}
