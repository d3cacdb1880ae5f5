.subckt comparator_core VDDA VSSA A INP
X0 INP A VSSA VSSA sg13_hv_nmos w=1u l=0.45u
.ends comparator_core
