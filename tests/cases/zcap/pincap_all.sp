* ZILK input capacitance: sg13g2_nand2_1 at typ_1p20V_25C, charge over swing on a ramp, rise then fall
.lib "{{PDK_ROOT}}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends

V_VDD supply_VDD 0 DC 1.2
V_VSS supply_VSS 0 DC 0
V_HIGH zilk_high 0 DC 1.2
Xc0 Y_c0 A_c0 0 supply_VDD supply_VSS sg13g2_nand2_1
VIN_c0 A_c0 0 PWL(0 0 2e-10 0 3e-10 1.2 2.3e-09 1.2 2.4e-09 0)
Xc1 Y_c1 A_c1 zilk_high supply_VDD supply_VSS sg13g2_nand2_1
VIN_c1 A_c1 0 PWL(0 0 2e-10 0 3e-10 1.2 2.3e-09 1.2 2.4e-09 0)
Xc2 Y_c2 0 B_c2 supply_VDD supply_VSS sg13g2_nand2_1
VIN_c2 B_c2 0 PWL(0 0 2e-10 0 3e-10 1.2 2.3e-09 1.2 2.4e-09 0)
Xc3 Y_c3 zilk_high B_c3 supply_VDD supply_VSS sg13g2_nand2_1
VIN_c3 B_c3 0 PWL(0 0 2e-10 0 3e-10 1.2 2.3e-09 1.2 2.4e-09 0)

.temp 25

.control
set numdgt=12
tran 2e-12 4.4e-09
meas tran c0_qrise integ vin_c0#branch from=1e-10 to=2.3e-09
meas tran c0_qfall integ vin_c0#branch from=2.2e-09 to=4.4e-09
print c0_qrise c0_qfall
meas tran c1_qrise integ vin_c1#branch from=1e-10 to=2.3e-09
meas tran c1_qfall integ vin_c1#branch from=2.2e-09 to=4.4e-09
print c1_qrise c1_qfall
meas tran c2_qrise integ vin_c2#branch from=1e-10 to=2.3e-09
meas tran c2_qfall integ vin_c2#branch from=2.2e-09 to=4.4e-09
print c2_qrise c2_qfall
meas tran c3_qrise integ vin_c3#branch from=1e-10 to=2.3e-09
meas tran c3_qfall integ vin_c3#branch from=2.2e-09 to=4.4e-09
print c3_qrise c3_qfall
.endc
.end
