* extracted cells with wiring
.subckt comparator_core VDDA VSSA A INP
X0 INP A VSSA VSSA sg13_hv_nmos w=1u l=0.45u
C0 A VSSA 31.4f
C1 INP VSSA 2.5e-15
.ends comparator_core

.subckt bias VDDA VSSA IBP
C0 IBP VSSA 5f
.ends bias
