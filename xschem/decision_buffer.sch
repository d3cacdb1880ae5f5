v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Input stage on VDDD, gate takes VDDA levels} -100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSSA}
T {Output stage} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=VDDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 600 -170 0 0 {name=l18 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 700 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 700 -170 0 0 {name=l20 lab=VSSA}
T {route to the logic block} 720 -210 0 0 0.2 0.2 {}
C {iopin.sym} 800 -200 0 0 {name=p21 lab=VDDD}
C {iopin.sym} 800 -180 0 0 {name=p22 lab=VSSA}
C {ipin.sym} 800 -160 0 0 {name=p23 lab=IN}
C {opin.sym} 800 -140 0 0 {name=p24 lab=OUT}
