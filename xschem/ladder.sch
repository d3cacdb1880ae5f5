v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=T1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VREFN}
T {1u x 15u: 4.0 kOhm, so a mid-tap step settles at the preamplifier output by the strobe at ss_hot. 1u wide for matching} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=T2}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=T1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=T3}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=T2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=T4}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=T3}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=T5}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=T4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=T6}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=T5}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R7 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=T7}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=T6}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R8 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=T8}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=T7}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R9 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=T9}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=T8}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R10 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l19 lab=T10}
C {lab_pin.sym} 200 330 0 0 {name=l20 lab=T9}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R11 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l21 lab=T11}
C {lab_pin.sym} 400 330 0 0 {name=l22 lab=T10}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R12 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l23 lab=T12}
C {lab_pin.sym} 600 330 0 0 {name=l24 lab=T11}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R13 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l25 lab=T13}
C {lab_pin.sym} 800 330 0 0 {name=l26 lab=T12}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R14 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l27 lab=T14}
C {lab_pin.sym} 1000 330 0 0 {name=l28 lab=T13}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R15 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l29 lab=T15}
C {lab_pin.sym} 1200 330 0 0 {name=l30 lab=T14}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=R16 w=1e-6 l=15e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l31 lab=VREFP}
C {lab_pin.sym} 1400 330 0 0 {name=l32 lab=T15}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l33 lab=T1}
C {lab_pin.sym} 0 730 0 0 {name=l34 lab=VSSA}
T {routes to both tap muxes} 20 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l35 lab=T2}
C {lab_pin.sym} 200 730 0 0 {name=l36 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l37 lab=T3}
C {lab_pin.sym} 400 730 0 0 {name=l38 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l39 lab=T4}
C {lab_pin.sym} 600 730 0 0 {name=l40 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l41 lab=T5}
C {lab_pin.sym} 800 730 0 0 {name=l42 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l43 lab=T6}
C {lab_pin.sym} 1000 730 0 0 {name=l44 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l45 lab=T7}
C {lab_pin.sym} 1200 730 0 0 {name=l46 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1400 700 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l47 lab=T8}
C {lab_pin.sym} 1400 730 0 0 {name=l48 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=T9}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l51 lab=T10}
C {lab_pin.sym} 200 930 0 0 {name=l52 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l53 lab=T11}
C {lab_pin.sym} 400 930 0 0 {name=l54 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l55 lab=T12}
C {lab_pin.sym} 600 930 0 0 {name=l56 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l57 lab=T13}
C {lab_pin.sym} 800 930 0 0 {name=l58 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l59 lab=T14}
C {lab_pin.sym} 1000 930 0 0 {name=l60 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l61 lab=T15}
C {lab_pin.sym} 1200 930 0 0 {name=l62 lab=VSSA}
C {iopin.sym} 1800 -100 0 0 {name=p63 lab=VREFP}
C {iopin.sym} 1800 -80 0 0 {name=p64 lab=VREFN}
C {iopin.sym} 1800 -60 0 0 {name=p65 lab=VSSA}
C {opin.sym} 1800 -40 0 0 {name=p66 lab=T1}
C {opin.sym} 1800 -20 0 0 {name=p67 lab=T2}
C {opin.sym} 1800 0 0 0 {name=p68 lab=T3}
C {opin.sym} 1800 20 0 0 {name=p69 lab=T4}
C {opin.sym} 1800 40 0 0 {name=p70 lab=T5}
C {opin.sym} 1800 60 0 0 {name=p71 lab=T6}
C {opin.sym} 1800 80 0 0 {name=p72 lab=T7}
C {opin.sym} 1800 100 0 0 {name=p73 lab=T8}
C {opin.sym} 1800 120 0 0 {name=p74 lab=T9}
C {opin.sym} 1800 140 0 0 {name=p75 lab=T10}
C {opin.sym} 1800 160 0 0 {name=p76 lab=T11}
C {opin.sym} 1800 180 0 0 {name=p77 lab=T12}
C {opin.sym} 1800 200 0 0 {name=p78 lab=T13}
C {opin.sym} 1800 220 0 0 {name=p79 lab=T14}
C {opin.sym} 1800 240 0 0 {name=p80 lab=T15}
