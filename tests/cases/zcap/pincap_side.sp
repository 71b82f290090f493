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
Xc5 Y_c5 zilk_high B_c5 supply_VDD supply_VSS sg13g2_nand2_1
VIN_c5 B_c5 0 PWL(0 0 2e-10 0 2.076923077e-10 0.09230769231 2.153846154e-10 0.1846153846 2.230769231e-10 0.2769230769 2.307692308e-10 0.3692307692 2.384615385e-10 0.4615384615 2.461538462e-10 0.5538461538 2.538461538e-10 0.6461538462 2.615384615e-10 0.7384615385 2.692307692e-10 0.8307692308 2.769230769e-10 0.9230769231 2.846153846e-10 1.015384615 2.923076923e-10 1.107692308 3e-10 1.2 4.3e-09 1.2 4.307692308e-09 1.107692308 4.315384615e-09 1.015384615 4.323076923e-09 0.9230769231 4.330769231e-09 0.8307692308 4.338461538e-09 0.7384615385 4.346153846e-09 0.6461538462 4.353846154e-09 0.5538461538 4.361538462e-09 0.4615384615 4.369230769e-09 0.3692307692 4.376923077e-09 0.2769230769 4.384615385e-09 0.1846153846 4.392307692e-09 0.09230769231 4.4e-09 0)

.temp 25

.control
set numdgt=12
tran 8e-12 8.4e-09 0 1e-11
meas tran c5_qrise integ vin_c5#branch from=1e-10 to=4.3e-09
meas tran c5_qfall integ vin_c5#branch from=4.2e-09 to=8.4e-09
print c5_qrise c5_qfall
.endc
.end
