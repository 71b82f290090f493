* sg13g2_inv_8 with a port that the Liberty does not name
.subckt sg13g2_inv_8 Y A VDD VSS EXTRA
XN0 Y A VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8
XP0 Y A VDD VDD sg13_lv_pmos w=8.96u l=130.00n ng=8
.ends
