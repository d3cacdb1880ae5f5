v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate, at most about 1 kOhm from 0.5 V to 1.7 V at ss_hot, so the column sets the settling of A} -40 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SH}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=COL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
T {two fingers with A on the shared drain} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SHB}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=COL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDDA}
T {two fingers with A on the shared drain, 0.45 fF less on A} 230 40 0 0 0.2 0.2 {}
T {Dummies on A, on while the switch is off, so they hold most of the 26 fF of MOS capacitance on A. MN2 is 4.5u rather than half of MN1, because less than half of the channel charge of MN1 reaches A with matched edges on SH and SHB (injection bench). Longer, narrower dummies of the same charge put more capacitance on A, not less.} 360 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=A}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SHB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=A}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=A}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=SH}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=A}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDDA}
T {Column discharge} 760 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=COL}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=COLRST}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSSA}
T {empties COL and A within 50 ns} 830 40 0 0 0.2 0.2 {}
T {Estimated wire loads} 960 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW_A model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=A}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW_COL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 lab=COL}
C {lab_pin.sym} 1200 30 0 0 {name=l24 lab=VSSA}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=COL}
C {iopin.sym} -400 -160 0 0 {name=p4 lab=A}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=SH}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=SHB}
C {ipin.sym} -400 -40 0 0 {name=p7 lab=COLRST}
