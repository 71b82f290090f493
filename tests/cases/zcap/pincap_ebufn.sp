* ZILK input capacitance: sky130_fd_sc_hd__ebufn_4 at tt_025C_1v80, charge over swing on a ramp, rise then fall
* models: section tt of {{PDK_ROOT}}/sky130A/libs.tech/combined/sky130.lib.spice, 4 of 118 files by need
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/models_fet.spice"

.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z
X0 a_393_47# a_214_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND TE_B a_214_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Z a_27_47# a_320_309# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Z a_27_47# a_393_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Z a_27_47# a_320_309# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 VGND a_214_47# a_393_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Z a_27_47# a_393_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 VGND a_214_47# a_393_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X8 VPWR TE_B a_214_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 a_320_309# a_27_47# Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 a_393_47# a_214_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X11 VPWR TE_B a_320_309# VPB sky130_fd_pr__pfet_01v8_hvt w=940000u l=150000u
X12 VPWR TE_B a_320_309# VPB sky130_fd_pr__pfet_01v8_hvt w=940000u l=150000u
X13 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X14 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X15 a_320_309# TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=940000u l=150000u
X16 a_320_309# TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=940000u l=150000u
X17 a_393_47# a_27_47# Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X18 a_320_309# a_27_47# Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X19 a_393_47# a_27_47# Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

V_VGND supply_VGND 0 DC 0
V_VNB supply_VNB 0 DC 0
V_VPB supply_VPB 0 DC 1.8
V_VPWR supply_VPWR 0 DC 1.8
V_HIGH zilk_high 0 DC 1.8
Xc0 A_c0 0 supply_VGND supply_VNB supply_VPB supply_VPWR Z_c0 sky130_fd_sc_hd__ebufn_4
VIN_c0 A_c0 0 PWL(0 0 2e-10 0 2.076923077e-10 0.1384615385 2.153846154e-10 0.2769230769 2.230769231e-10 0.4153846154 2.307692308e-10 0.5538461538 2.384615385e-10 0.6923076923 2.461538462e-10 0.8307692308 2.538461538e-10 0.9692307692 2.615384615e-10 1.107692308 2.692307692e-10 1.246153846 2.769230769e-10 1.384615385 2.846153846e-10 1.523076923 2.923076923e-10 1.661538462 3e-10 1.8 2.3e-09 1.8 2.307692308e-09 1.661538462 2.315384615e-09 1.523076923 2.323076923e-09 1.384615385 2.330769231e-09 1.246153846 2.338461538e-09 1.107692308 2.346153846e-09 0.9692307692 2.353846154e-09 0.8307692308 2.361538462e-09 0.6923076923 2.369230769e-09 0.5538461538 2.376923077e-09 0.4153846154 2.384615385e-09 0.2769230769 2.392307692e-09 0.1384615385 2.4e-09 0)
Xc1 A_c1 zilk_high supply_VGND supply_VNB supply_VPB supply_VPWR Z_c1 sky130_fd_sc_hd__ebufn_4
VIN_c1 A_c1 0 PWL(0 0 2e-10 0 2.076923077e-10 0.1384615385 2.153846154e-10 0.2769230769 2.230769231e-10 0.4153846154 2.307692308e-10 0.5538461538 2.384615385e-10 0.6923076923 2.461538462e-10 0.8307692308 2.538461538e-10 0.9692307692 2.615384615e-10 1.107692308 2.692307692e-10 1.246153846 2.769230769e-10 1.384615385 2.846153846e-10 1.523076923 2.923076923e-10 1.661538462 3e-10 1.8 2.3e-09 1.8 2.307692308e-09 1.661538462 2.315384615e-09 1.523076923 2.323076923e-09 1.384615385 2.330769231e-09 1.246153846 2.338461538e-09 1.107692308 2.346153846e-09 0.9692307692 2.353846154e-09 0.8307692308 2.361538462e-09 0.6923076923 2.369230769e-09 0.5538461538 2.376923077e-09 0.4153846154 2.384615385e-09 0.2769230769 2.392307692e-09 0.1384615385 2.4e-09 0)
Xc2 0 TE_B_c2 supply_VGND supply_VNB supply_VPB supply_VPWR Z_c2 sky130_fd_sc_hd__ebufn_4
VIN_c2 TE_B_c2 0 PWL(0 0 2e-10 0 2.076923077e-10 0.1384615385 2.153846154e-10 0.2769230769 2.230769231e-10 0.4153846154 2.307692308e-10 0.5538461538 2.384615385e-10 0.6923076923 2.461538462e-10 0.8307692308 2.538461538e-10 0.9692307692 2.615384615e-10 1.107692308 2.692307692e-10 1.246153846 2.769230769e-10 1.384615385 2.846153846e-10 1.523076923 2.923076923e-10 1.661538462 3e-10 1.8 2.3e-09 1.8 2.307692308e-09 1.661538462 2.315384615e-09 1.523076923 2.323076923e-09 1.384615385 2.330769231e-09 1.246153846 2.338461538e-09 1.107692308 2.346153846e-09 0.9692307692 2.353846154e-09 0.8307692308 2.361538462e-09 0.6923076923 2.369230769e-09 0.5538461538 2.376923077e-09 0.4153846154 2.384615385e-09 0.2769230769 2.392307692e-09 0.1384615385 2.4e-09 0)
Xc3 zilk_high TE_B_c3 supply_VGND supply_VNB supply_VPB supply_VPWR Z_c3 sky130_fd_sc_hd__ebufn_4
VIN_c3 TE_B_c3 0 PWL(0 0 2e-10 0 2.076923077e-10 0.1384615385 2.153846154e-10 0.2769230769 2.230769231e-10 0.4153846154 2.307692308e-10 0.5538461538 2.384615385e-10 0.6923076923 2.461538462e-10 0.8307692308 2.538461538e-10 0.9692307692 2.615384615e-10 1.107692308 2.692307692e-10 1.246153846 2.769230769e-10 1.384615385 2.846153846e-10 1.523076923 2.923076923e-10 1.661538462 3e-10 1.8 2.3e-09 1.8 2.307692308e-09 1.661538462 2.315384615e-09 1.523076923 2.323076923e-09 1.384615385 2.330769231e-09 1.246153846 2.338461538e-09 1.107692308 2.346153846e-09 0.9692307692 2.353846154e-09 0.8307692308 2.361538462e-09 0.6923076923 2.369230769e-09 0.5538461538 2.376923077e-09 0.4153846154 2.384615385e-09 0.2769230769 2.392307692e-09 0.1384615385 2.4e-09 0)

.temp 25.000000000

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
