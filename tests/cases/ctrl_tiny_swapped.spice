.subckt tiny A B S1 S0 Y VDDD VSS
Xu1 A B middle VDDD VSS sg13g2_nor2_1
Xu2 n8 middle VDDD VDDD VSS sg13g2_nand2_1
Xu3 Y n8 S1 S0 VDDD VSS sg13g2_mux2_1
.ends tiny
