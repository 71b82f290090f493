* Cells without a storage loop pair
.subckt demo_inv Y A VDD VSS
XP0 Y A VDD VDD demo_pmos w=1u l=0.15u
XN0 Y A VSS VSS demo_nmos w=1u l=0.15u
.ends

* Three inverters in a ring: every node inverts the one before, none its own inverter
.subckt demo_ring Q VDD VSS
XP0 r1 Q VDD VDD demo_pmos w=1u l=0.15u
XN0 r1 Q VSS VSS demo_nmos w=1u l=0.15u
XP1 r2 r1 VDD VDD demo_pmos w=1u l=0.15u
XN1 r2 r1 VSS VSS demo_nmos w=1u l=0.15u
XP2 Q r2 VDD VDD demo_pmos w=1u l=0.15u
XN2 Q r2 VSS VSS demo_nmos w=1u l=0.15u
.ends

* A buffer whose second stage is a subcircuit of no known kind
.subckt demo_block_buf Y A VDD VSS
XP0 n1 A VDD VDD demo_pmos w=1u l=0.15u
XN0 n1 A VSS VSS demo_nmos w=1u l=0.15u
X1 Y n1 VDD VSS demo_block
.ends
