.subckt comparator_core VDDA VSSA A INP
C0 A VSSA
.ends comparator_core
