v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tail, 10 units of about 5.3 uA at tt mirrored from CMOUT. The gate is held on its own capacitance while AZ is open, so the tail current stays at its auto-zero value} -40 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TAILGATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MT2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=TAILGATE}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MT3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=TAILGATE}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MT4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=TAILGATE}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MT5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=TAILGATE}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MT6 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=TAILGATE}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MT7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=TAILGATE}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MT8 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=TAILGATE}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MT9 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=TAILGATE}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MT10 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=TAILGATE}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=VDDA}
T {Input pair, 18 um2 each and in weak inversion, so that the gm per current holds the noise at ss_hot near 83 uV while the output pole is brought under 8.5 ns; the larger gate capacitance on INP bends the transfer to A by up to 0.8 LSB} -40 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MI1 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=INP}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=D1}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MI2 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=D2}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=TAIL}
T {Cascodes keep the Miller multiple of the pair overlap off INP} -40 310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MC1 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=D1}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=VBC}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=OUT1}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=D1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MC2 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=D2}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=VBC}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=OUT2}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=D2}
T {Loads, 0.45 um wide so the outputs sit near 1.24 V at 1.5 times the current of 0.3 um units, which speeds the output pole for the tap step at the strobe, while long gates keep their current noise low. 4 diode units against 3 longer cross-gated units leave about 1/8 of the common-mode conductance as differential load, for a gain near 15} -40 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=ML1 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=OUT1}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=OUT1}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MB1A1 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l61 lab=OUT1}
C {lab_pin.sym} 180 600 0 0 {name=l62 lab=OUT1}
C {lab_pin.sym} 220 630 0 0 {name=l63 lab=VSSA}
C {lab_pin.sym} 220 600 0 0 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MB1A2 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l65 lab=OUT1}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=OUT1}
C {lab_pin.sym} 420 630 0 0 {name=l67 lab=VSSA}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MB1A3 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l69 lab=OUT1}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=OUT1}
C {lab_pin.sym} 620 630 0 0 {name=l71 lab=VSSA}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MB1B1 l=2.8u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=OUT1}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=OUT2}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=VSSA}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MB1B2 l=2.8u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l77 lab=OUT1}
C {lab_pin.sym} 980 600 0 0 {name=l78 lab=OUT2}
C {lab_pin.sym} 1020 630 0 0 {name=l79 lab=VSSA}
C {lab_pin.sym} 1020 600 0 0 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MB1B3 l=2.8u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=OUT1}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=OUT2}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=VSSA}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=ML2 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l85 lab=OUT2}
C {lab_pin.sym} 1380 600 0 0 {name=l86 lab=OUT2}
C {lab_pin.sym} 1420 630 0 0 {name=l87 lab=VSSA}
C {lab_pin.sym} 1420 600 0 0 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MB2A1 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l89 lab=OUT2}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=OUT2}
C {lab_pin.sym} 1620 630 0 0 {name=l91 lab=VSSA}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MB2A2 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l93 lab=OUT2}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=OUT2}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=VSSA}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MB2A3 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l97 lab=OUT2}
C {lab_pin.sym} 1980 600 0 0 {name=l98 lab=OUT2}
C {lab_pin.sym} 2020 630 0 0 {name=l99 lab=VSSA}
C {lab_pin.sym} 2020 600 0 0 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=MB2B1 l=2.8u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l101 lab=OUT2}
C {lab_pin.sym} 2180 600 0 0 {name=l102 lab=OUT1}
C {lab_pin.sym} 2220 630 0 0 {name=l103 lab=VSSA}
C {lab_pin.sym} 2220 600 0 0 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MB2B2 l=2.8u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l105 lab=OUT2}
C {lab_pin.sym} -20 800 0 0 {name=l106 lab=OUT1}
C {lab_pin.sym} 20 830 0 0 {name=l107 lab=VSSA}
C {lab_pin.sym} 20 800 0 0 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MB2B3 l=2.8u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l109 lab=OUT2}
C {lab_pin.sym} 180 800 0 0 {name=l110 lab=OUT1}
C {lab_pin.sym} 220 830 0 0 {name=l111 lab=VSSA}
C {lab_pin.sym} 220 800 0 0 {name=l112 lab=VSSA}
T {Auto-zero switches with half-size dummies} -40 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MZ1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l113 lab=INP}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=AZ}
C {lab_pin.sym} 20 1030 0 0 {name=l115 lab=OUT1}
C {lab_pin.sym} 20 1000 0 0 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MZ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l117 lab=INN}
C {lab_pin.sym} 180 1000 0 0 {name=l118 lab=AZ}
C {lab_pin.sym} 220 1030 0 0 {name=l119 lab=OUT2}
C {lab_pin.sym} 220 1000 0 0 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MZD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l121 lab=INP}
C {lab_pin.sym} 380 1000 0 0 {name=l122 lab=AZB}
C {lab_pin.sym} 420 1030 0 0 {name=l123 lab=INP}
C {lab_pin.sym} 420 1000 0 0 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MZD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l125 lab=INN}
C {lab_pin.sym} 580 1000 0 0 {name=l126 lab=AZB}
C {lab_pin.sym} 620 1030 0 0 {name=l127 lab=INN}
C {lab_pin.sym} 620 1000 0 0 {name=l128 lab=VSSA}
T {C2 from A and its twin C1 from VREFN, four 0.5 pF units each (18.2 um square). Top plates on A and VREFN, so the bottom-plate parasitic lands on INP and INN. Larger units lower the auto-zero noise but slow the column and the auto-zero loop, and 1 pF units held 4.7 LSB at tt} -40 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C2a model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l129 lab=A}
C {lab_pin.sym} 0 1230 0 0 {name=l130 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=C2b model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l131 lab=A}
C {lab_pin.sym} 200 1230 0 0 {name=l132 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C2c model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l133 lab=A}
C {lab_pin.sym} 400 1230 0 0 {name=l134 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C2d model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l135 lab=A}
C {lab_pin.sym} 600 1230 0 0 {name=l136 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C1a model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l137 lab=VREFN}
C {lab_pin.sym} 800 1230 0 0 {name=l138 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=C1b model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l139 lab=VREFN}
C {lab_pin.sym} 1000 1230 0 0 {name=l140 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C1c model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l141 lab=VREFN}
C {lab_pin.sym} 1200 1230 0 0 {name=l142 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=C1d model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l143 lab=VREFN}
C {lab_pin.sym} 1400 1230 0 0 {name=l144 lab=INN}
T {StrongARM latch, 14 um2 inputs, which load the preamp outputs less than 20 um2 did. Behind a preamp gain near 17 the whole comparator keeps an offset sigma of 237 uV at tt on the extracted core. The cross-coupled pairs MS3 to MS6 are 3.6 um2 each, four times the minimum, which took the offset sigma on the schematic from 343.8 uV (29 of 30 samples ran) to 317.6 uV (30 samples) for 0.7 ns more decision time at ss_hot, and makes X1 and X2 less sensitive to a femtofarad of unequal wiring} -40 1310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MS0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l145 lab=XT}
C {lab_pin.sym} -20 1400 0 0 {name=l146 lab=STROBE}
C {lab_pin.sym} 20 1430 0 0 {name=l147 lab=VSSA}
C {lab_pin.sym} 20 1400 0 0 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MS1 l=1u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l149 lab=X1}
C {lab_pin.sym} 180 1400 0 0 {name=l150 lab=OUT1}
C {lab_pin.sym} 220 1430 0 0 {name=l151 lab=XT}
C {lab_pin.sym} 220 1400 0 0 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MS2 l=1u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l153 lab=X2}
C {lab_pin.sym} 380 1400 0 0 {name=l154 lab=OUT2}
C {lab_pin.sym} 420 1430 0 0 {name=l155 lab=XT}
C {lab_pin.sym} 420 1400 0 0 {name=l156 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MS3 l=0.9u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l157 lab=LP}
C {lab_pin.sym} 580 1400 0 0 {name=l158 lab=LN}
C {lab_pin.sym} 620 1430 0 0 {name=l159 lab=X1}
C {lab_pin.sym} 620 1400 0 0 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MS4 l=0.9u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l161 lab=LN}
C {lab_pin.sym} 780 1400 0 0 {name=l162 lab=LP}
C {lab_pin.sym} 820 1430 0 0 {name=l163 lab=X2}
C {lab_pin.sym} 820 1400 0 0 {name=l164 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1400 0 0 {name=MS5 l=0.9u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 980 1400 0 0 {name=l166 lab=LN}
C {lab_pin.sym} 1020 1430 0 0 {name=l167 lab=LP}
C {lab_pin.sym} 1020 1400 0 0 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MS6 l=0.9u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 1180 1400 0 0 {name=l170 lab=LP}
C {lab_pin.sym} 1220 1430 0 0 {name=l171 lab=LN}
C {lab_pin.sym} 1220 1400 0 0 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1400 0 0 {name=MS7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l173 lab=VDDA}
C {lab_pin.sym} 1380 1400 0 0 {name=l174 lab=STROBE}
C {lab_pin.sym} 1420 1430 0 0 {name=l175 lab=LP}
C {lab_pin.sym} 1420 1400 0 0 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1400 0 0 {name=MS8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 1580 1400 0 0 {name=l178 lab=STROBE}
C {lab_pin.sym} 1620 1430 0 0 {name=l179 lab=LN}
C {lab_pin.sym} 1620 1400 0 0 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1400 0 0 {name=MS9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l181 lab=VDDA}
C {lab_pin.sym} 1780 1400 0 0 {name=l182 lab=STROBE}
C {lab_pin.sym} 1820 1430 0 0 {name=l183 lab=X1}
C {lab_pin.sym} 1820 1400 0 0 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=MS10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l185 lab=VDDA}
C {lab_pin.sym} 1980 1400 0 0 {name=l186 lab=STROBE}
C {lab_pin.sym} 2020 1430 0 0 {name=l187 lab=X2}
C {lab_pin.sym} 2020 1400 0 0 {name=l188 lab=VDDA}
T {Matched inverters on LP and LN, because an uneven SR latch load gave about 10 mV of latch offset} -40 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MV1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l189 lab=VDDA}
C {lab_pin.sym} -20 1600 0 0 {name=l190 lab=LP}
C {lab_pin.sym} 20 1630 0 0 {name=l191 lab=SET}
C {lab_pin.sym} 20 1600 0 0 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=MV2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l193 lab=SET}
C {lab_pin.sym} 180 1600 0 0 {name=l194 lab=LP}
C {lab_pin.sym} 220 1630 0 0 {name=l195 lab=VSSA}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MV3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l197 lab=VDDA}
C {lab_pin.sym} 380 1600 0 0 {name=l198 lab=LN}
C {lab_pin.sym} 420 1630 0 0 {name=l199 lab=RST}
C {lab_pin.sym} 420 1600 0 0 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MV4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l201 lab=RST}
C {lab_pin.sym} 580 1600 0 0 {name=l202 lab=LN}
C {lab_pin.sym} 620 1630 0 0 {name=l203 lab=VSSA}
C {lab_pin.sym} 620 1600 0 0 {name=l204 lab=VSSA}
T {NOR latch. DEC holds the last resolved decision while STROBE is low, and AZ clears it to not crossed} -40 1710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l205 lab=VDDA}
C {lab_pin.sym} -20 1800 0 0 {name=l206 lab=RST}
C {lab_pin.sym} 20 1830 0 0 {name=l207 lab=NR1}
C {lab_pin.sym} 20 1800 0 0 {name=l208 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l209 lab=NR1}
C {lab_pin.sym} 180 1800 0 0 {name=l210 lab=DECB}
C {lab_pin.sym} 220 1830 0 0 {name=l211 lab=NR2}
C {lab_pin.sym} 220 1800 0 0 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MR3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l213 lab=NR2}
C {lab_pin.sym} 380 1800 0 0 {name=l214 lab=AZ}
C {lab_pin.sym} 420 1830 0 0 {name=l215 lab=DEC}
C {lab_pin.sym} 420 1800 0 0 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MR4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l217 lab=DEC}
C {lab_pin.sym} 580 1800 0 0 {name=l218 lab=RST}
C {lab_pin.sym} 620 1830 0 0 {name=l219 lab=VSSA}
C {lab_pin.sym} 620 1800 0 0 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MR5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l221 lab=DEC}
C {lab_pin.sym} 780 1800 0 0 {name=l222 lab=DECB}
C {lab_pin.sym} 820 1830 0 0 {name=l223 lab=VSSA}
C {lab_pin.sym} 820 1800 0 0 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1800 0 0 {name=MR6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l225 lab=DEC}
C {lab_pin.sym} 980 1800 0 0 {name=l226 lab=AZ}
C {lab_pin.sym} 1020 1830 0 0 {name=l227 lab=VSSA}
C {lab_pin.sym} 1020 1800 0 0 {name=l228 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MR7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l229 lab=VDDA}
C {lab_pin.sym} 1180 1800 0 0 {name=l230 lab=SET}
C {lab_pin.sym} 1220 1830 0 0 {name=l231 lab=NR3}
C {lab_pin.sym} 1220 1800 0 0 {name=l232 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MR8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l233 lab=NR3}
C {lab_pin.sym} 1380 1800 0 0 {name=l234 lab=DEC}
C {lab_pin.sym} 1420 1830 0 0 {name=l235 lab=DECB}
C {lab_pin.sym} 1420 1800 0 0 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MR9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l237 lab=DECB}
C {lab_pin.sym} 1580 1800 0 0 {name=l238 lab=SET}
C {lab_pin.sym} 1620 1830 0 0 {name=l239 lab=VSSA}
C {lab_pin.sym} 1620 1800 0 0 {name=l240 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=MR10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l241 lab=DECB}
C {lab_pin.sym} 1780 1800 0 0 {name=l242 lab=DEC}
C {lab_pin.sym} 1820 1830 0 0 {name=l243 lab=VSSA}
C {lab_pin.sym} 1820 1800 0 0 {name=l244 lab=VSSA}
T {Wire loads, and the bottom plates of C2 and C1, come from the extracted layout} -40 1910 0 0 0.25 0.25 {}
T {The control logic registers DEC in one flop and acts on it a cycle later. A compare that is still unresolved at that edge reads as the previous decision of its scan. This only happens within microvolts of the threshold, so it costs no more than that overdrive.} -40 2110 0 0 0.25 0.25 {}
T {Common-mode reference, a load unit widened to 0.55 um, which sets the outputs and the auto-zero level near 1.24 V at tt} -40 2210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2300 0 0 {name=MRB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l301 lab=VDDA}
C {lab_pin.sym} -20 2300 0 0 {name=l302 lab=IBP}
C {lab_pin.sym} 20 2330 0 0 {name=l303 lab=CMREF}
C {lab_pin.sym} 20 2300 0 0 {name=l304 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2300 0 0 {name=MRR l=2.6u w=0.55u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l305 lab=CMREF}
C {lab_pin.sym} 180 2300 0 0 {name=l306 lab=CMREF}
C {lab_pin.sym} 220 2330 0 0 {name=l307 lab=VSSA}
C {lab_pin.sym} 220 2300 0 0 {name=l308 lab=VSSA}
T {Sink bias for the common-mode sense pair, wide so that CMTAIL keeps its headroom} 360 2210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2300 0 0 {name=MBB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l309 lab=VDDA}
C {lab_pin.sym} 380 2300 0 0 {name=l310 lab=IBP}
C {lab_pin.sym} 420 2330 0 0 {name=l311 lab=CMBIAS}
C {lab_pin.sym} 420 2300 0 0 {name=l312 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2300 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=l313 lab=CMBIAS}
C {lab_pin.sym} 580 2300 0 0 {name=l314 lab=CMBIAS}
C {lab_pin.sym} 620 2330 0 0 {name=l315 lab=VSSA}
C {lab_pin.sym} 620 2300 0 0 {name=l316 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2300 0 0 {name=MXS1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 0 {name=l317 lab=CMTAIL}
C {lab_pin.sym} 780 2300 0 0 {name=l318 lab=CMBIAS}
C {lab_pin.sym} 820 2330 0 0 {name=l319 lab=VSSA}
C {lab_pin.sym} 820 2300 0 0 {name=l320 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2300 0 0 {name=MXS2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l321 lab=CMTAIL}
C {lab_pin.sym} 980 2300 0 0 {name=l322 lab=CMBIAS}
C {lab_pin.sym} 1020 2330 0 0 {name=l323 lab=VSSA}
C {lab_pin.sym} 1020 2300 0 0 {name=l324 lab=VSSA}
T {Common-mode sense. OUT1 and OUT2 share one drain, so a differential output cancels, and 1 um gates keep the output time constant within 6 ns. A rise of the outputs takes current from CMOUT and so from the tail. MF0 is 5 um wide against 8 um tail units, for a common-mode loop gain near 3.6: its pole on TAILGATE then sits above the one on the outputs, which carry C1 and C2 through the AZ switches, for at least 75 deg of margin with the drawn wiring. With one holder the loop settles within the 100 ns after release (a gain of 2.5 drifted when two holders let go)} -40 2410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=MXA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l325 lab=VDDA}
C {lab_pin.sym} -20 2500 0 0 {name=l326 lab=OUT1}
C {lab_pin.sym} 20 2530 0 0 {name=l327 lab=CMTAIL}
C {lab_pin.sym} 20 2500 0 0 {name=l328 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2500 0 0 {name=MXB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 0 {name=l329 lab=VDDA}
C {lab_pin.sym} 180 2500 0 0 {name=l330 lab=OUT2}
C {lab_pin.sym} 220 2530 0 0 {name=l331 lab=CMTAIL}
C {lab_pin.sym} 220 2500 0 0 {name=l332 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2500 0 0 {name=MXR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l333 lab=CMOUT}
C {lab_pin.sym} 380 2500 0 0 {name=l334 lab=CMREF}
C {lab_pin.sym} 420 2530 0 0 {name=l335 lab=CMTAIL}
C {lab_pin.sym} 420 2500 0 0 {name=l336 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2500 0 0 {name=MXR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2470 0 0 {name=l337 lab=CMOUT}
C {lab_pin.sym} 580 2500 0 0 {name=l338 lab=CMREF}
C {lab_pin.sym} 620 2530 0 0 {name=l339 lab=CMTAIL}
C {lab_pin.sym} 620 2500 0 0 {name=l340 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2500 0 0 {name=MF0 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2470 0 0 {name=l341 lab=VDDA}
C {lab_pin.sym} 780 2500 0 0 {name=l342 lab=CMOUT}
C {lab_pin.sym} 820 2530 0 0 {name=l343 lab=CMOUT}
C {lab_pin.sym} 820 2500 0 0 {name=l344 lab=VDDA}
T {Tail hold switch, PMOS because CMOUT sits near 2 V} 960 2410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2500 0 0 {name=MH l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 0 {name=l345 lab=CMOUT}
C {lab_pin.sym} 980 2500 0 0 {name=l346 lab=AZB}
C {lab_pin.sym} 1020 2530 0 0 {name=l347 lab=TAILGATE}
C {lab_pin.sym} 1020 2500 0 0 {name=l348 lab=VDDA}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IBP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VBC}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=A}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=AZ}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=AZB}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=STROBE}
C {opin.sym} -400 -40 0 0 {name=p10 lab=DEC}
T {Holder reference, on only while CLAMP is high. A flipped follower whose source CLS sits near the auto-zero level. MQX is sized so that the holder holds INP within about 20 mV of that level at every corner. MQF is a quarter-scale holder fed through a quarter-scale resistor, with its bulk above its own switch like the holder. CQ steadies CLG against the gate charge of the holder, and MQP and MQP2 ground CLG and CLS while released so that no node of the reference floats} -40 2610 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1600 2700 0 0 {name=RQ1 w=0.5u l=23u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2670 0 0 {name=l1001 lab=VDDA}
C {lab_pin.sym} 1600 2730 0 0 {name=l1002 lab=RQ1}
C {sg13g2_pr/rhigh.sym} 1800 2700 0 0 {name=RQ2 w=0.5u l=23u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2670 0 0 {name=l1003 lab=RQ1}
C {lab_pin.sym} 1800 2730 0 0 {name=l1004 lab=RQ2}
C {sg13g2_pr/rhigh.sym} 2000 2700 0 0 {name=RQ3 w=0.5u l=23u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2670 0 0 {name=l1005 lab=RQ2}
C {lab_pin.sym} 2000 2730 0 0 {name=l1006 lab=RQ3}
C {sg13g2_pr/rhigh.sym} 2200 2700 0 0 {name=RQ4 w=0.5u l=23u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2670 0 0 {name=l1007 lab=RQ3}
C {lab_pin.sym} 2200 2730 0 0 {name=l1008 lab=QB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2700 0 0 {name=MQE1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l1009 lab=QB1}
C {lab_pin.sym} 180 2700 0 0 {name=l1010 lab=CLAMPB}
C {lab_pin.sym} 220 2730 0 0 {name=l1011 lab=CLS}
C {lab_pin.sym} 220 2700 0 0 {name=l1012 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2700 0 0 {name=MQB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l1013 lab=VDDA}
C {lab_pin.sym} 380 2700 0 0 {name=l1014 lab=IBP}
C {lab_pin.sym} 420 2730 0 0 {name=l1015 lab=QB2}
C {lab_pin.sym} 420 2700 0 0 {name=l1016 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2700 0 0 {name=MQE2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l1017 lab=QB2}
C {lab_pin.sym} 580 2700 0 0 {name=l1018 lab=CLAMPB}
C {lab_pin.sym} 620 2730 0 0 {name=l1019 lab=CLG}
C {lab_pin.sym} 620 2700 0 0 {name=l1020 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2700 0 0 {name=MQF l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l1021 lab=CLS}
C {lab_pin.sym} 780 2700 0 0 {name=l1022 lab=CLG}
C {lab_pin.sym} 820 2730 0 0 {name=l1023 lab=VSSA}
C {lab_pin.sym} 820 2700 0 0 {name=l1024 lab=QB1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2700 0 0 {name=MQX l=2.6u w=0.68u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=l1025 lab=CLG}
C {lab_pin.sym} 980 2700 0 0 {name=l1026 lab=CLS}
C {lab_pin.sym} 1020 2730 0 0 {name=l1027 lab=VSSA}
C {lab_pin.sym} 1020 2700 0 0 {name=l1028 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=CQ model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l1029 lab=CLG}
C {lab_pin.sym} 1200 2730 0 0 {name=l1030 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2700 0 0 {name=MQP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 0 {name=l1031 lab=CLG}
C {lab_pin.sym} 1380 2700 0 0 {name=l1032 lab=CLAMPB}
C {lab_pin.sym} 1420 2730 0 0 {name=l1033 lab=VSSA}
C {lab_pin.sym} 1420 2700 0 0 {name=l1034 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2700 0 0 {name=MQP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l1035 lab=CLS}
C {lab_pin.sym} 1580 2700 0 0 {name=l1036 lab=CLAMPB}
C {lab_pin.sym} 1620 2730 0 0 {name=l1037 lab=VSSA}
C {lab_pin.sym} 1620 2700 0 0 {name=l1038 lab=VSSA}
T {Holder gate, on CLG while CLAMP is high and at VDDA otherwise} -40 2810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2900 0 0 {name=MGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=l1039 lab=HG}
C {lab_pin.sym} -20 2900 0 0 {name=l1040 lab=CLAMP}
C {lab_pin.sym} 20 2930 0 0 {name=l1041 lab=CLG}
C {lab_pin.sym} 20 2900 0 0 {name=l1042 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2900 0 0 {name=MGP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=l1043 lab=VDDA}
C {lab_pin.sym} 180 2900 0 0 {name=l1044 lab=CLAMP}
C {lab_pin.sym} 220 2930 0 0 {name=l1045 lab=HG}
C {lab_pin.sym} 220 2900 0 0 {name=l1046 lab=VDDA}
T {Input holder, a PMOS follower on INP that sinks the column rise through C2 while CLAMP is high, for about 0.35 V on INP at the steepest part of a 1.6 V rise. MSH shorts INN to INP while holding, so the inputs are released at one level and the mismatch of a second holder is not stored. The well sits on HBP, which follows INP while holding and goes to VDDA when released, because a well on VDDA lifts the threshold above the auto-zero level. RHP gives about 32 uA from VDDA, which also brings INP back up after the column discharge. A mirror on IBP is not used because its switched drains kicked IBP by 80 mV at release} -40 3010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3100 0 0 {name=MHP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=l1047 lab=INP}
C {lab_pin.sym} -20 3100 0 0 {name=l1048 lab=HG}
C {lab_pin.sym} 20 3130 0 0 {name=l1049 lab=VSSA}
C {lab_pin.sym} 20 3100 0 0 {name=l1050 lab=HBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3100 0 0 {name=MSH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3070 0 0 {name=l1051 lab=INN}
C {lab_pin.sym} 180 3100 0 0 {name=l1052 lab=CLAMP}
C {lab_pin.sym} 220 3130 0 0 {name=l1053 lab=INP}
C {lab_pin.sym} 220 3100 0 0 {name=l1054 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3100 0 0 {name=MSP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3070 0 0 {name=l1055 lab=HBP}
C {lab_pin.sym} 380 3100 0 0 {name=l1056 lab=CLAMPB}
C {lab_pin.sym} 420 3130 0 0 {name=l1057 lab=INP}
C {lab_pin.sym} 420 3100 0 0 {name=l1058 lab=HBP}
C {sg13g2_pr/rhigh.sym} 800 3100 0 0 {name=RHP w=0.5u l=23u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3070 0 0 {name=l1059 lab=VDDA}
C {lab_pin.sym} 800 3130 0 0 {name=l1060 lab=HBP}
C {ipin.sym} -400 0 0 0 {name=p11 lab=CLAMP}
C {ipin.sym} -400 40 0 0 {name=p12 lab=CLAMPB}
