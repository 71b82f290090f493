* A subcircuit with continuation lines and an internal node
.subckt demo_nand2 Y A B
+ VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.74u
+ l=0.13u
XN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
