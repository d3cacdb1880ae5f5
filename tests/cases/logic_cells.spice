* Two cells whose pins are not in alphabetical order
.subckt cellx_nand2 Y A B VDD VSS
.ends
.subckt cellx_dff Q CLK D
+ RESET_B VDD VSS
.ends
