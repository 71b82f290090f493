* Transmission-gate flip-flop, positive edge, no reset. The master is open
* while CLK is low, the slave while CLK is high, and Q is the inverse of s1.
.subckt demo_dff Q CLK D VDD VSS
XP0 clkb CLK VDD VDD demo_pmos w=1u l=0.15u
XN0 clkb CLK VSS VSS demo_nmos w=1u l=0.15u
XP1 clkbb clkb VDD VDD demo_pmos w=1u l=0.15u
XN1 clkbb clkb VSS VSS demo_nmos w=1u l=0.15u
XN2 m1 clkb D VSS demo_nmos w=1u l=0.15u
XP2 m1 clkbb D VDD demo_pmos w=1u l=0.15u
XP3 m2 m1 VDD VDD demo_pmos w=1u l=0.15u
XN3 m2 m1 VSS VSS demo_nmos w=1u l=0.15u
XP4 m1 clkb mp VDD demo_pmos w=1u l=0.15u
XP5 mp m2 VDD VDD demo_pmos w=1u l=0.15u
XN4 m1 clkbb mn VSS demo_nmos w=1u l=0.15u
XN5 mn m2 VSS VSS demo_nmos w=1u l=0.15u
XN6 s1 clkbb m2 VSS demo_nmos w=1u l=0.15u
XP6 s1 clkb m2 VDD demo_pmos w=1u l=0.15u
XP7 s2 s1 VDD VDD demo_pmos w=1u l=0.15u
XN7 s2 s1 VSS VSS demo_nmos w=1u l=0.15u
XP8 s1 clkbb sp VDD demo_pmos w=1u l=0.15u
XP9 sp s2 VDD VDD demo_pmos w=1u l=0.15u
XN8 s1 clkb sn VSS demo_nmos w=1u l=0.15u
XN9 sn s2 VSS VSS demo_nmos w=1u l=0.15u
XP10 Q s1 VDD VDD demo_pmos w=1u l=0.15u
XN10 Q s1 VSS VSS demo_nmos w=1u l=0.15u
.ends

* The same with the pull-down of the slave feedback (XN9) removed
.subckt demo_dff_open Q CLK D VDD VSS
XP0 clkb CLK VDD VDD demo_pmos w=1u l=0.15u
XN0 clkb CLK VSS VSS demo_nmos w=1u l=0.15u
XP1 clkbb clkb VDD VDD demo_pmos w=1u l=0.15u
XN1 clkbb clkb VSS VSS demo_nmos w=1u l=0.15u
XN2 m1 clkb D VSS demo_nmos w=1u l=0.15u
XP2 m1 clkbb D VDD demo_pmos w=1u l=0.15u
XP3 m2 m1 VDD VDD demo_pmos w=1u l=0.15u
XN3 m2 m1 VSS VSS demo_nmos w=1u l=0.15u
XP4 m1 clkb mp VDD demo_pmos w=1u l=0.15u
XP5 mp m2 VDD VDD demo_pmos w=1u l=0.15u
XN4 m1 clkbb mn VSS demo_nmos w=1u l=0.15u
XN5 mn m2 VSS VSS demo_nmos w=1u l=0.15u
XN6 s1 clkbb m2 VSS demo_nmos w=1u l=0.15u
XP6 s1 clkb m2 VDD demo_pmos w=1u l=0.15u
XP7 s2 s1 VDD VDD demo_pmos w=1u l=0.15u
XN7 s2 s1 VSS VSS demo_nmos w=1u l=0.15u
XP8 s1 clkbb sp VDD demo_pmos w=1u l=0.15u
XP9 sp s2 VDD VDD demo_pmos w=1u l=0.15u
XN8 s1 clkb sn VSS demo_nmos w=1u l=0.15u
XP10 Q s1 VDD VDD demo_pmos w=1u l=0.15u
XN10 Q s1 VSS VSS demo_nmos w=1u l=0.15u
.ends

* The same with a second output QM buffered from the master
.subckt demo_dff_split Q QM CLK D VDD VSS
XP0 clkb CLK VDD VDD demo_pmos w=1u l=0.15u
XN0 clkb CLK VSS VSS demo_nmos w=1u l=0.15u
XP1 clkbb clkb VDD VDD demo_pmos w=1u l=0.15u
XN1 clkbb clkb VSS VSS demo_nmos w=1u l=0.15u
XN2 m1 clkb D VSS demo_nmos w=1u l=0.15u
XP2 m1 clkbb D VDD demo_pmos w=1u l=0.15u
XP3 m2 m1 VDD VDD demo_pmos w=1u l=0.15u
XN3 m2 m1 VSS VSS demo_nmos w=1u l=0.15u
XP4 m1 clkb mp VDD demo_pmos w=1u l=0.15u
XP5 mp m2 VDD VDD demo_pmos w=1u l=0.15u
XN4 m1 clkbb mn VSS demo_nmos w=1u l=0.15u
XN5 mn m2 VSS VSS demo_nmos w=1u l=0.15u
XN6 s1 clkbb m2 VSS demo_nmos w=1u l=0.15u
XP6 s1 clkb m2 VDD demo_pmos w=1u l=0.15u
XP7 s2 s1 VDD VDD demo_pmos w=1u l=0.15u
XN7 s2 s1 VSS VSS demo_nmos w=1u l=0.15u
XP8 s1 clkbb sp VDD demo_pmos w=1u l=0.15u
XP9 sp s2 VDD VDD demo_pmos w=1u l=0.15u
XN8 s1 clkb sn VSS demo_nmos w=1u l=0.15u
XN9 sn s2 VSS VSS demo_nmos w=1u l=0.15u
XP10 Q s1 VDD VDD demo_pmos w=1u l=0.15u
XN10 Q s1 VSS VSS demo_nmos w=1u l=0.15u
XP11 QM m1 VDD VDD demo_pmos w=1u l=0.15u
XN11 QM m1 VSS VSS demo_nmos w=1u l=0.15u
.ends

* Two latches, both open while CLK is low, so at no clock level does the
* first hold while the second follows it
.subckt demo_latch2 Q CLK D VDD VSS
XP0 clkb CLK VDD VDD demo_pmos w=1u l=0.15u
XN0 clkb CLK VSS VSS demo_nmos w=1u l=0.15u
XP1 clkbb clkb VDD VDD demo_pmos w=1u l=0.15u
XN1 clkbb clkb VSS VSS demo_nmos w=1u l=0.15u
XN2 m1 clkb D VSS demo_nmos w=1u l=0.15u
XP2 m1 clkbb D VDD demo_pmos w=1u l=0.15u
XP3 m2 m1 VDD VDD demo_pmos w=1u l=0.15u
XN3 m2 m1 VSS VSS demo_nmos w=1u l=0.15u
XP4 m1 clkb mp VDD demo_pmos w=1u l=0.15u
XP5 mp m2 VDD VDD demo_pmos w=1u l=0.15u
XN4 m1 clkbb mn VSS demo_nmos w=1u l=0.15u
XN5 mn m2 VSS VSS demo_nmos w=1u l=0.15u
XN6 s1 clkb m2 VSS demo_nmos w=1u l=0.15u
XP6 s1 clkbb m2 VDD demo_pmos w=1u l=0.15u
XP7 s2 s1 VDD VDD demo_pmos w=1u l=0.15u
XN7 s2 s1 VSS VSS demo_nmos w=1u l=0.15u
XP8 s1 clkb sp VDD demo_pmos w=1u l=0.15u
XP9 sp s2 VDD VDD demo_pmos w=1u l=0.15u
XN8 s1 clkbb sn VSS demo_nmos w=1u l=0.15u
XN9 sn s2 VSS VSS demo_nmos w=1u l=0.15u
XP10 Q s1 VDD VDD demo_pmos w=1u l=0.15u
XN10 Q s1 VSS VSS demo_nmos w=1u l=0.15u
.ends
