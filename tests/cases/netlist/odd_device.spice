* A subcircuit with a controlled source, which the audit does not inline
.subckt demo_buf Y A VDD VSS
E1 Y 0 A 0 1
.ends
