* ZILK input capacitance: sg13g2_nand2_1 at typ_1p20V_25C, charge over swing on a ramp, rise then fall
* models: section mos_tt of {{PDK_ROOT}}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib, 2 of 2 files by need
.param sg13g2_lv_nmos_vfbo   = 1.0
.param sg13g2_lv_nmos_ctl    = 1.2080
.param sg13g2_lv_nmos_rsw1   = 0.7200
.param sg13g2_lv_nmos_muew   = 0.8500
.param sg13g2_lv_nmos_dphibo = 0.9915
.param sg13g2_lv_nmos_dphibl = 0.9693
.param sg13g2_lv_nmos_dphibw = 0.9749
.param sg13g2_lv_nmos_dphiblw= 0.9754
.param sg13g2_lv_nmos_themuo = 0.8757
.param sg13g2_lv_nmos_thesatl= 0.7850
.param sg13g2_lv_nmos_thesatw= 1.5000
.param sg13g2_lv_nmos_thesatlw= 0.6127
.param sg13g2_lv_nmos_toxo   = 1.0000
.param sg13g2_lv_nmos_toxovo = 1.0000
.param sg13g2_lv_nmos_cjorbot= 1.0000
.param sg13g2_lv_nmos_cjorsti= 1.0000
.param sg13g2_lv_nmos_cjorgat= 1.0000
.param sg13g2_lv_pmos_vfbo   = 1.0
.param sg13g2_lv_pmos_ctl    = 1.9570
.param sg13g2_lv_pmos_rsw1   = 0.7720
.param sg13g2_lv_pmos_muew   = 1.0520
.param sg13g2_lv_pmos_dphibo = 0.9050
.param sg13g2_lv_pmos_dphibl = 0.8550
.param sg13g2_lv_pmos_dphibw = -1.5800
.param sg13g2_lv_pmos_dphiblw= 1.0000
.param sg13g2_lv_pmos_themuo = 0.9580
.param sg13g2_lv_pmos_thesatl= 0.5510
.param sg13g2_lv_pmos_thesatw= 1.0800
.param sg13g2_lv_pmos_thesatlw= 1.0000
.param sg13g2_lv_pmos_toxo   = 1.0000
.param sg13g2_lv_pmos_toxovo = 1.0000
.param sg13g2_lv_pmos_cjorbot= 1.0000
.param sg13g2_lv_pmos_cjorsti= 1.0000
.param sg13g2_lv_pmos_cjorgat= 1.0000
.param sg13g2_lv_svaricap_lap   = 1.082
.param sg13g2_lv_svaricap_toxo  = 1
.include "{{PDK_ROOT}}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"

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
VIN_c0 A_c0 0 PWL(0 0 2e-10 0 2.076923077e-10 0.09230769231 2.153846154e-10 0.1846153846 2.230769231e-10 0.2769230769 2.307692308e-10 0.3692307692 2.384615385e-10 0.4615384615 2.461538462e-10 0.5538461538 2.538461538e-10 0.6461538462 2.615384615e-10 0.7384615385 2.692307692e-10 0.8307692308 2.769230769e-10 0.9230769231 2.846153846e-10 1.015384615 2.923076923e-10 1.107692308 3e-10 1.2 2.3e-09 1.2 2.307692308e-09 1.107692308 2.315384615e-09 1.015384615 2.323076923e-09 0.9230769231 2.330769231e-09 0.8307692308 2.338461538e-09 0.7384615385 2.346153846e-09 0.6461538462 2.353846154e-09 0.5538461538 2.361538462e-09 0.4615384615 2.369230769e-09 0.3692307692 2.376923077e-09 0.2769230769 2.384615385e-09 0.1846153846 2.392307692e-09 0.09230769231 2.4e-09 0)
Xc1 Y_c1 A_c1 zilk_high supply_VDD supply_VSS sg13g2_nand2_1
VIN_c1 A_c1 0 PWL(0 0 2e-10 0 2.076923077e-10 0.09230769231 2.153846154e-10 0.1846153846 2.230769231e-10 0.2769230769 2.307692308e-10 0.3692307692 2.384615385e-10 0.4615384615 2.461538462e-10 0.5538461538 2.538461538e-10 0.6461538462 2.615384615e-10 0.7384615385 2.692307692e-10 0.8307692308 2.769230769e-10 0.9230769231 2.846153846e-10 1.015384615 2.923076923e-10 1.107692308 3e-10 1.2 2.3e-09 1.2 2.307692308e-09 1.107692308 2.315384615e-09 1.015384615 2.323076923e-09 0.9230769231 2.330769231e-09 0.8307692308 2.338461538e-09 0.7384615385 2.346153846e-09 0.6461538462 2.353846154e-09 0.5538461538 2.361538462e-09 0.4615384615 2.369230769e-09 0.3692307692 2.376923077e-09 0.2769230769 2.384615385e-09 0.1846153846 2.392307692e-09 0.09230769231 2.4e-09 0)
Xc2 Y_c2 0 B_c2 supply_VDD supply_VSS sg13g2_nand2_1
VIN_c2 B_c2 0 PWL(0 0 2e-10 0 2.076923077e-10 0.09230769231 2.153846154e-10 0.1846153846 2.230769231e-10 0.2769230769 2.307692308e-10 0.3692307692 2.384615385e-10 0.4615384615 2.461538462e-10 0.5538461538 2.538461538e-10 0.6461538462 2.615384615e-10 0.7384615385 2.692307692e-10 0.8307692308 2.769230769e-10 0.9230769231 2.846153846e-10 1.015384615 2.923076923e-10 1.107692308 3e-10 1.2 2.3e-09 1.2 2.307692308e-09 1.107692308 2.315384615e-09 1.015384615 2.323076923e-09 0.9230769231 2.330769231e-09 0.8307692308 2.338461538e-09 0.7384615385 2.346153846e-09 0.6461538462 2.353846154e-09 0.5538461538 2.361538462e-09 0.4615384615 2.369230769e-09 0.3692307692 2.376923077e-09 0.2769230769 2.384615385e-09 0.1846153846 2.392307692e-09 0.09230769231 2.4e-09 0)
Xc3 Y_c3 zilk_high B_c3 supply_VDD supply_VSS sg13g2_nand2_1
VIN_c3 B_c3 0 PWL(0 0 2e-10 0 2.076923077e-10 0.09230769231 2.153846154e-10 0.1846153846 2.230769231e-10 0.2769230769 2.307692308e-10 0.3692307692 2.384615385e-10 0.4615384615 2.461538462e-10 0.5538461538 2.538461538e-10 0.6461538462 2.615384615e-10 0.7384615385 2.692307692e-10 0.8307692308 2.769230769e-10 0.9230769231 2.846153846e-10 1.015384615 2.923076923e-10 1.107692308 3e-10 1.2 2.3e-09 1.2 2.307692308e-09 1.107692308 2.315384615e-09 1.015384615 2.323076923e-09 0.9230769231 2.330769231e-09 0.8307692308 2.338461538e-09 0.7384615385 2.346153846e-09 0.6461538462 2.353846154e-09 0.5538461538 2.361538462e-09 0.4615384615 2.369230769e-09 0.3692307692 2.376923077e-09 0.2769230769 2.384615385e-09 0.1846153846 2.392307692e-09 0.09230769231 2.4e-09 0)

.temp 25

.control
set numdgt=12
tran 8e-12 4.4e-09 0 5e-12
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
