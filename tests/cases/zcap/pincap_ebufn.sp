* ZILK input capacitance: sky130_fd_sc_hd__ebufn_4 at tt_025C_1v80, charge on a ramp up to the delay threshold, to each slew threshold and over the swing, rise then fall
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
VIN_c0 A_c0 0 PWL(0 0 2e-10 0 2.4e-10 0.018 2.8e-10 0.036 3.2e-10 0.054 3.6e-10 0.072 4e-10 0.09 4.4e-10 0.108 4.8e-10 0.126 5.2e-10 0.144 5.6e-10 0.162 6e-10 0.18 6.4e-10 0.198 6.8e-10 0.216 7.2e-10 0.234 7.6e-10 0.252 8e-10 0.27 8.4e-10 0.288 8.8e-10 0.306 9.2e-10 0.324 9.6e-10 0.342 1e-09 0.36 1.04e-09 0.378 1.08e-09 0.396 1.12e-09 0.414 1.16e-09 0.432 1.2e-09 0.45 1.24e-09 0.468 1.28e-09 0.486 1.32e-09 0.504 1.36e-09 0.522 1.4e-09 0.54 1.44e-09 0.558 1.48e-09 0.576 1.52e-09 0.594 1.56e-09 0.612 1.6e-09 0.63 1.64e-09 0.648 1.68e-09 0.666 1.72e-09 0.684 1.76e-09 0.702 1.8e-09 0.72 1.84e-09 0.738 1.88e-09 0.756 1.92e-09 0.774 1.96e-09 0.792 2e-09 0.81 2.04e-09 0.828 2.08e-09 0.846 2.12e-09 0.864 2.16e-09 0.882 2.2e-09 0.9 2.24e-09 0.918 2.28e-09 0.936 2.32e-09 0.954 2.36e-09 0.972 2.4e-09 0.99 2.44e-09 1.008 2.48e-09 1.026 2.52e-09 1.044 2.56e-09 1.062 2.6e-09 1.08 2.64e-09 1.098 2.68e-09 1.116 2.72e-09 1.134 2.76e-09 1.152 2.8e-09 1.17 2.84e-09 1.188 2.88e-09 1.206 2.92e-09 1.224 2.96e-09 1.242 3e-09 1.26 3.04e-09 1.278 3.08e-09 1.296 3.12e-09 1.314 3.16e-09 1.332 3.2e-09 1.35 3.24e-09 1.368 3.28e-09 1.386 3.32e-09 1.404 3.36e-09 1.422 3.4e-09 1.44 3.44e-09 1.458 3.48e-09 1.476 3.52e-09 1.494 3.56e-09 1.512 3.6e-09 1.53 3.64e-09 1.548 3.68e-09 1.566 3.72e-09 1.584 3.76e-09 1.602 3.8e-09 1.62 3.84e-09 1.638 3.88e-09 1.656 3.92e-09 1.674 3.96e-09 1.692 4e-09 1.71 4.04e-09 1.728 4.08e-09 1.746 4.12e-09 1.764 4.16e-09 1.782 4.2e-09 1.8 6.2e-09 1.8 6.24e-09 1.782 6.28e-09 1.764 6.32e-09 1.746 6.36e-09 1.728 6.4e-09 1.71 6.44e-09 1.692 6.48e-09 1.674 6.52e-09 1.656 6.56e-09 1.638 6.6e-09 1.62 6.64e-09 1.602 6.68e-09 1.584 6.72e-09 1.566 6.76e-09 1.548 6.8e-09 1.53 6.84e-09 1.512 6.88e-09 1.494 6.92e-09 1.476 6.96e-09 1.458 7e-09 1.44 7.04e-09 1.422 7.08e-09 1.404 7.12e-09 1.386 7.16e-09 1.368 7.2e-09 1.35 7.24e-09 1.332 7.28e-09 1.314 7.32e-09 1.296 7.36e-09 1.278 7.4e-09 1.26 7.44e-09 1.242 7.48e-09 1.224 7.52e-09 1.206 7.56e-09 1.188 7.6e-09 1.17 7.64e-09 1.152 7.68e-09 1.134 7.72e-09 1.116 7.76e-09 1.098 7.8e-09 1.08 7.84e-09 1.062 7.88e-09 1.044 7.92e-09 1.026 7.96e-09 1.008 8e-09 0.99 8.04e-09 0.972 8.08e-09 0.954 8.12e-09 0.936 8.16e-09 0.918 8.2e-09 0.9 8.24e-09 0.882 8.28e-09 0.864 8.32e-09 0.846 8.36e-09 0.828 8.4e-09 0.81 8.44e-09 0.792 8.48e-09 0.774 8.52e-09 0.756 8.56e-09 0.738 8.6e-09 0.72 8.64e-09 0.702 8.68e-09 0.684 8.72e-09 0.666 8.76e-09 0.648 8.8e-09 0.63 8.84e-09 0.612 8.88e-09 0.594 8.92e-09 0.576 8.96e-09 0.558 9e-09 0.54 9.04e-09 0.522 9.08e-09 0.504 9.12e-09 0.486 9.16e-09 0.468 9.2e-09 0.45 9.24e-09 0.432 9.28e-09 0.414 9.32e-09 0.396 9.36e-09 0.378 9.4e-09 0.36 9.44e-09 0.342 9.48e-09 0.324 9.52e-09 0.306 9.56e-09 0.288 9.6e-09 0.27 9.64e-09 0.252 9.68e-09 0.234 9.72e-09 0.216 9.76e-09 0.198 9.8e-09 0.18 9.84e-09 0.162 9.88e-09 0.144 9.92e-09 0.126 9.96e-09 0.108 1e-08 0.09 1.004e-08 0.072 1.008e-08 0.054 1.012e-08 0.036 1.016e-08 0.018 1.02e-08 0)
Xc1 A_c1 zilk_high supply_VGND supply_VNB supply_VPB supply_VPWR Z_c1 sky130_fd_sc_hd__ebufn_4
VIN_c1 A_c1 0 PWL(0 0 2e-10 0 2.4e-10 0.018 2.8e-10 0.036 3.2e-10 0.054 3.6e-10 0.072 4e-10 0.09 4.4e-10 0.108 4.8e-10 0.126 5.2e-10 0.144 5.6e-10 0.162 6e-10 0.18 6.4e-10 0.198 6.8e-10 0.216 7.2e-10 0.234 7.6e-10 0.252 8e-10 0.27 8.4e-10 0.288 8.8e-10 0.306 9.2e-10 0.324 9.6e-10 0.342 1e-09 0.36 1.04e-09 0.378 1.08e-09 0.396 1.12e-09 0.414 1.16e-09 0.432 1.2e-09 0.45 1.24e-09 0.468 1.28e-09 0.486 1.32e-09 0.504 1.36e-09 0.522 1.4e-09 0.54 1.44e-09 0.558 1.48e-09 0.576 1.52e-09 0.594 1.56e-09 0.612 1.6e-09 0.63 1.64e-09 0.648 1.68e-09 0.666 1.72e-09 0.684 1.76e-09 0.702 1.8e-09 0.72 1.84e-09 0.738 1.88e-09 0.756 1.92e-09 0.774 1.96e-09 0.792 2e-09 0.81 2.04e-09 0.828 2.08e-09 0.846 2.12e-09 0.864 2.16e-09 0.882 2.2e-09 0.9 2.24e-09 0.918 2.28e-09 0.936 2.32e-09 0.954 2.36e-09 0.972 2.4e-09 0.99 2.44e-09 1.008 2.48e-09 1.026 2.52e-09 1.044 2.56e-09 1.062 2.6e-09 1.08 2.64e-09 1.098 2.68e-09 1.116 2.72e-09 1.134 2.76e-09 1.152 2.8e-09 1.17 2.84e-09 1.188 2.88e-09 1.206 2.92e-09 1.224 2.96e-09 1.242 3e-09 1.26 3.04e-09 1.278 3.08e-09 1.296 3.12e-09 1.314 3.16e-09 1.332 3.2e-09 1.35 3.24e-09 1.368 3.28e-09 1.386 3.32e-09 1.404 3.36e-09 1.422 3.4e-09 1.44 3.44e-09 1.458 3.48e-09 1.476 3.52e-09 1.494 3.56e-09 1.512 3.6e-09 1.53 3.64e-09 1.548 3.68e-09 1.566 3.72e-09 1.584 3.76e-09 1.602 3.8e-09 1.62 3.84e-09 1.638 3.88e-09 1.656 3.92e-09 1.674 3.96e-09 1.692 4e-09 1.71 4.04e-09 1.728 4.08e-09 1.746 4.12e-09 1.764 4.16e-09 1.782 4.2e-09 1.8 6.2e-09 1.8 6.24e-09 1.782 6.28e-09 1.764 6.32e-09 1.746 6.36e-09 1.728 6.4e-09 1.71 6.44e-09 1.692 6.48e-09 1.674 6.52e-09 1.656 6.56e-09 1.638 6.6e-09 1.62 6.64e-09 1.602 6.68e-09 1.584 6.72e-09 1.566 6.76e-09 1.548 6.8e-09 1.53 6.84e-09 1.512 6.88e-09 1.494 6.92e-09 1.476 6.96e-09 1.458 7e-09 1.44 7.04e-09 1.422 7.08e-09 1.404 7.12e-09 1.386 7.16e-09 1.368 7.2e-09 1.35 7.24e-09 1.332 7.28e-09 1.314 7.32e-09 1.296 7.36e-09 1.278 7.4e-09 1.26 7.44e-09 1.242 7.48e-09 1.224 7.52e-09 1.206 7.56e-09 1.188 7.6e-09 1.17 7.64e-09 1.152 7.68e-09 1.134 7.72e-09 1.116 7.76e-09 1.098 7.8e-09 1.08 7.84e-09 1.062 7.88e-09 1.044 7.92e-09 1.026 7.96e-09 1.008 8e-09 0.99 8.04e-09 0.972 8.08e-09 0.954 8.12e-09 0.936 8.16e-09 0.918 8.2e-09 0.9 8.24e-09 0.882 8.28e-09 0.864 8.32e-09 0.846 8.36e-09 0.828 8.4e-09 0.81 8.44e-09 0.792 8.48e-09 0.774 8.52e-09 0.756 8.56e-09 0.738 8.6e-09 0.72 8.64e-09 0.702 8.68e-09 0.684 8.72e-09 0.666 8.76e-09 0.648 8.8e-09 0.63 8.84e-09 0.612 8.88e-09 0.594 8.92e-09 0.576 8.96e-09 0.558 9e-09 0.54 9.04e-09 0.522 9.08e-09 0.504 9.12e-09 0.486 9.16e-09 0.468 9.2e-09 0.45 9.24e-09 0.432 9.28e-09 0.414 9.32e-09 0.396 9.36e-09 0.378 9.4e-09 0.36 9.44e-09 0.342 9.48e-09 0.324 9.52e-09 0.306 9.56e-09 0.288 9.6e-09 0.27 9.64e-09 0.252 9.68e-09 0.234 9.72e-09 0.216 9.76e-09 0.198 9.8e-09 0.18 9.84e-09 0.162 9.88e-09 0.144 9.92e-09 0.126 9.96e-09 0.108 1e-08 0.09 1.004e-08 0.072 1.008e-08 0.054 1.012e-08 0.036 1.016e-08 0.018 1.02e-08 0)
Xc2 0 TE_B_c2 supply_VGND supply_VNB supply_VPB supply_VPWR Z_c2 sky130_fd_sc_hd__ebufn_4
VIN_c2 TE_B_c2 0 PWL(0 0 2e-10 0 2.4e-10 0.018 2.8e-10 0.036 3.2e-10 0.054 3.6e-10 0.072 4e-10 0.09 4.4e-10 0.108 4.8e-10 0.126 5.2e-10 0.144 5.6e-10 0.162 6e-10 0.18 6.4e-10 0.198 6.8e-10 0.216 7.2e-10 0.234 7.6e-10 0.252 8e-10 0.27 8.4e-10 0.288 8.8e-10 0.306 9.2e-10 0.324 9.6e-10 0.342 1e-09 0.36 1.04e-09 0.378 1.08e-09 0.396 1.12e-09 0.414 1.16e-09 0.432 1.2e-09 0.45 1.24e-09 0.468 1.28e-09 0.486 1.32e-09 0.504 1.36e-09 0.522 1.4e-09 0.54 1.44e-09 0.558 1.48e-09 0.576 1.52e-09 0.594 1.56e-09 0.612 1.6e-09 0.63 1.64e-09 0.648 1.68e-09 0.666 1.72e-09 0.684 1.76e-09 0.702 1.8e-09 0.72 1.84e-09 0.738 1.88e-09 0.756 1.92e-09 0.774 1.96e-09 0.792 2e-09 0.81 2.04e-09 0.828 2.08e-09 0.846 2.12e-09 0.864 2.16e-09 0.882 2.2e-09 0.9 2.24e-09 0.918 2.28e-09 0.936 2.32e-09 0.954 2.36e-09 0.972 2.4e-09 0.99 2.44e-09 1.008 2.48e-09 1.026 2.52e-09 1.044 2.56e-09 1.062 2.6e-09 1.08 2.64e-09 1.098 2.68e-09 1.116 2.72e-09 1.134 2.76e-09 1.152 2.8e-09 1.17 2.84e-09 1.188 2.88e-09 1.206 2.92e-09 1.224 2.96e-09 1.242 3e-09 1.26 3.04e-09 1.278 3.08e-09 1.296 3.12e-09 1.314 3.16e-09 1.332 3.2e-09 1.35 3.24e-09 1.368 3.28e-09 1.386 3.32e-09 1.404 3.36e-09 1.422 3.4e-09 1.44 3.44e-09 1.458 3.48e-09 1.476 3.52e-09 1.494 3.56e-09 1.512 3.6e-09 1.53 3.64e-09 1.548 3.68e-09 1.566 3.72e-09 1.584 3.76e-09 1.602 3.8e-09 1.62 3.84e-09 1.638 3.88e-09 1.656 3.92e-09 1.674 3.96e-09 1.692 4e-09 1.71 4.04e-09 1.728 4.08e-09 1.746 4.12e-09 1.764 4.16e-09 1.782 4.2e-09 1.8 6.2e-09 1.8 6.24e-09 1.782 6.28e-09 1.764 6.32e-09 1.746 6.36e-09 1.728 6.4e-09 1.71 6.44e-09 1.692 6.48e-09 1.674 6.52e-09 1.656 6.56e-09 1.638 6.6e-09 1.62 6.64e-09 1.602 6.68e-09 1.584 6.72e-09 1.566 6.76e-09 1.548 6.8e-09 1.53 6.84e-09 1.512 6.88e-09 1.494 6.92e-09 1.476 6.96e-09 1.458 7e-09 1.44 7.04e-09 1.422 7.08e-09 1.404 7.12e-09 1.386 7.16e-09 1.368 7.2e-09 1.35 7.24e-09 1.332 7.28e-09 1.314 7.32e-09 1.296 7.36e-09 1.278 7.4e-09 1.26 7.44e-09 1.242 7.48e-09 1.224 7.52e-09 1.206 7.56e-09 1.188 7.6e-09 1.17 7.64e-09 1.152 7.68e-09 1.134 7.72e-09 1.116 7.76e-09 1.098 7.8e-09 1.08 7.84e-09 1.062 7.88e-09 1.044 7.92e-09 1.026 7.96e-09 1.008 8e-09 0.99 8.04e-09 0.972 8.08e-09 0.954 8.12e-09 0.936 8.16e-09 0.918 8.2e-09 0.9 8.24e-09 0.882 8.28e-09 0.864 8.32e-09 0.846 8.36e-09 0.828 8.4e-09 0.81 8.44e-09 0.792 8.48e-09 0.774 8.52e-09 0.756 8.56e-09 0.738 8.6e-09 0.72 8.64e-09 0.702 8.68e-09 0.684 8.72e-09 0.666 8.76e-09 0.648 8.8e-09 0.63 8.84e-09 0.612 8.88e-09 0.594 8.92e-09 0.576 8.96e-09 0.558 9e-09 0.54 9.04e-09 0.522 9.08e-09 0.504 9.12e-09 0.486 9.16e-09 0.468 9.2e-09 0.45 9.24e-09 0.432 9.28e-09 0.414 9.32e-09 0.396 9.36e-09 0.378 9.4e-09 0.36 9.44e-09 0.342 9.48e-09 0.324 9.52e-09 0.306 9.56e-09 0.288 9.6e-09 0.27 9.64e-09 0.252 9.68e-09 0.234 9.72e-09 0.216 9.76e-09 0.198 9.8e-09 0.18 9.84e-09 0.162 9.88e-09 0.144 9.92e-09 0.126 9.96e-09 0.108 1e-08 0.09 1.004e-08 0.072 1.008e-08 0.054 1.012e-08 0.036 1.016e-08 0.018 1.02e-08 0)
Xc3 zilk_high TE_B_c3 supply_VGND supply_VNB supply_VPB supply_VPWR Z_c3 sky130_fd_sc_hd__ebufn_4
VIN_c3 TE_B_c3 0 PWL(0 0 2e-10 0 2.4e-10 0.018 2.8e-10 0.036 3.2e-10 0.054 3.6e-10 0.072 4e-10 0.09 4.4e-10 0.108 4.8e-10 0.126 5.2e-10 0.144 5.6e-10 0.162 6e-10 0.18 6.4e-10 0.198 6.8e-10 0.216 7.2e-10 0.234 7.6e-10 0.252 8e-10 0.27 8.4e-10 0.288 8.8e-10 0.306 9.2e-10 0.324 9.6e-10 0.342 1e-09 0.36 1.04e-09 0.378 1.08e-09 0.396 1.12e-09 0.414 1.16e-09 0.432 1.2e-09 0.45 1.24e-09 0.468 1.28e-09 0.486 1.32e-09 0.504 1.36e-09 0.522 1.4e-09 0.54 1.44e-09 0.558 1.48e-09 0.576 1.52e-09 0.594 1.56e-09 0.612 1.6e-09 0.63 1.64e-09 0.648 1.68e-09 0.666 1.72e-09 0.684 1.76e-09 0.702 1.8e-09 0.72 1.84e-09 0.738 1.88e-09 0.756 1.92e-09 0.774 1.96e-09 0.792 2e-09 0.81 2.04e-09 0.828 2.08e-09 0.846 2.12e-09 0.864 2.16e-09 0.882 2.2e-09 0.9 2.24e-09 0.918 2.28e-09 0.936 2.32e-09 0.954 2.36e-09 0.972 2.4e-09 0.99 2.44e-09 1.008 2.48e-09 1.026 2.52e-09 1.044 2.56e-09 1.062 2.6e-09 1.08 2.64e-09 1.098 2.68e-09 1.116 2.72e-09 1.134 2.76e-09 1.152 2.8e-09 1.17 2.84e-09 1.188 2.88e-09 1.206 2.92e-09 1.224 2.96e-09 1.242 3e-09 1.26 3.04e-09 1.278 3.08e-09 1.296 3.12e-09 1.314 3.16e-09 1.332 3.2e-09 1.35 3.24e-09 1.368 3.28e-09 1.386 3.32e-09 1.404 3.36e-09 1.422 3.4e-09 1.44 3.44e-09 1.458 3.48e-09 1.476 3.52e-09 1.494 3.56e-09 1.512 3.6e-09 1.53 3.64e-09 1.548 3.68e-09 1.566 3.72e-09 1.584 3.76e-09 1.602 3.8e-09 1.62 3.84e-09 1.638 3.88e-09 1.656 3.92e-09 1.674 3.96e-09 1.692 4e-09 1.71 4.04e-09 1.728 4.08e-09 1.746 4.12e-09 1.764 4.16e-09 1.782 4.2e-09 1.8 6.2e-09 1.8 6.24e-09 1.782 6.28e-09 1.764 6.32e-09 1.746 6.36e-09 1.728 6.4e-09 1.71 6.44e-09 1.692 6.48e-09 1.674 6.52e-09 1.656 6.56e-09 1.638 6.6e-09 1.62 6.64e-09 1.602 6.68e-09 1.584 6.72e-09 1.566 6.76e-09 1.548 6.8e-09 1.53 6.84e-09 1.512 6.88e-09 1.494 6.92e-09 1.476 6.96e-09 1.458 7e-09 1.44 7.04e-09 1.422 7.08e-09 1.404 7.12e-09 1.386 7.16e-09 1.368 7.2e-09 1.35 7.24e-09 1.332 7.28e-09 1.314 7.32e-09 1.296 7.36e-09 1.278 7.4e-09 1.26 7.44e-09 1.242 7.48e-09 1.224 7.52e-09 1.206 7.56e-09 1.188 7.6e-09 1.17 7.64e-09 1.152 7.68e-09 1.134 7.72e-09 1.116 7.76e-09 1.098 7.8e-09 1.08 7.84e-09 1.062 7.88e-09 1.044 7.92e-09 1.026 7.96e-09 1.008 8e-09 0.99 8.04e-09 0.972 8.08e-09 0.954 8.12e-09 0.936 8.16e-09 0.918 8.2e-09 0.9 8.24e-09 0.882 8.28e-09 0.864 8.32e-09 0.846 8.36e-09 0.828 8.4e-09 0.81 8.44e-09 0.792 8.48e-09 0.774 8.52e-09 0.756 8.56e-09 0.738 8.6e-09 0.72 8.64e-09 0.702 8.68e-09 0.684 8.72e-09 0.666 8.76e-09 0.648 8.8e-09 0.63 8.84e-09 0.612 8.88e-09 0.594 8.92e-09 0.576 8.96e-09 0.558 9e-09 0.54 9.04e-09 0.522 9.08e-09 0.504 9.12e-09 0.486 9.16e-09 0.468 9.2e-09 0.45 9.24e-09 0.432 9.28e-09 0.414 9.32e-09 0.396 9.36e-09 0.378 9.4e-09 0.36 9.44e-09 0.342 9.48e-09 0.324 9.52e-09 0.306 9.56e-09 0.288 9.6e-09 0.27 9.64e-09 0.252 9.68e-09 0.234 9.72e-09 0.216 9.76e-09 0.198 9.8e-09 0.18 9.84e-09 0.162 9.88e-09 0.144 9.92e-09 0.126 9.96e-09 0.108 1e-08 0.09 1.004e-08 0.072 1.008e-08 0.054 1.012e-08 0.036 1.016e-08 0.018 1.02e-08 0)

.temp 25.000000000

.control
set numdgt=12
tran 4e-11 1.22e-08 0 1e-11
meas tran c0_qrise integ vin_c0#branch from=1e-10 to=6.2e-09
meas tran c0_qrise_th integ vin_c0#branch from=1e-10 to=2.2e-09
meas tran c0_qrise_near integ vin_c0#branch from=1e-10 to=1e-09
meas tran c0_qrise_far integ vin_c0#branch from=1e-10 to=3.4e-09
meas tran c0_qfall integ vin_c0#branch from=6.1e-09 to=1.22e-08
meas tran c0_qfall_th integ vin_c0#branch from=6.1e-09 to=8.2e-09
meas tran c0_qfall_near integ vin_c0#branch from=6.1e-09 to=7e-09
meas tran c0_qfall_far integ vin_c0#branch from=6.1e-09 to=9.4e-09
print c0_qrise c0_qrise_th c0_qrise_near c0_qrise_far c0_qfall c0_qfall_th c0_qfall_near c0_qfall_far
meas tran c1_qrise integ vin_c1#branch from=1e-10 to=6.2e-09
meas tran c1_qrise_th integ vin_c1#branch from=1e-10 to=2.2e-09
meas tran c1_qrise_near integ vin_c1#branch from=1e-10 to=1e-09
meas tran c1_qrise_far integ vin_c1#branch from=1e-10 to=3.4e-09
meas tran c1_qfall integ vin_c1#branch from=6.1e-09 to=1.22e-08
meas tran c1_qfall_th integ vin_c1#branch from=6.1e-09 to=8.2e-09
meas tran c1_qfall_near integ vin_c1#branch from=6.1e-09 to=7e-09
meas tran c1_qfall_far integ vin_c1#branch from=6.1e-09 to=9.4e-09
print c1_qrise c1_qrise_th c1_qrise_near c1_qrise_far c1_qfall c1_qfall_th c1_qfall_near c1_qfall_far
meas tran c2_qrise integ vin_c2#branch from=1e-10 to=6.2e-09
meas tran c2_qrise_th integ vin_c2#branch from=1e-10 to=2.2e-09
meas tran c2_qrise_near integ vin_c2#branch from=1e-10 to=1e-09
meas tran c2_qrise_far integ vin_c2#branch from=1e-10 to=3.4e-09
meas tran c2_qfall integ vin_c2#branch from=6.1e-09 to=1.22e-08
meas tran c2_qfall_th integ vin_c2#branch from=6.1e-09 to=8.2e-09
meas tran c2_qfall_near integ vin_c2#branch from=6.1e-09 to=7e-09
meas tran c2_qfall_far integ vin_c2#branch from=6.1e-09 to=9.4e-09
print c2_qrise c2_qrise_th c2_qrise_near c2_qrise_far c2_qfall c2_qfall_th c2_qfall_near c2_qfall_far
meas tran c3_qrise integ vin_c3#branch from=1e-10 to=6.2e-09
meas tran c3_qrise_th integ vin_c3#branch from=1e-10 to=2.2e-09
meas tran c3_qrise_near integ vin_c3#branch from=1e-10 to=1e-09
meas tran c3_qrise_far integ vin_c3#branch from=1e-10 to=3.4e-09
meas tran c3_qfall integ vin_c3#branch from=6.1e-09 to=1.22e-08
meas tran c3_qfall_th integ vin_c3#branch from=6.1e-09 to=8.2e-09
meas tran c3_qfall_near integ vin_c3#branch from=6.1e-09 to=7e-09
meas tran c3_qfall_far integ vin_c3#branch from=6.1e-09 to=9.4e-09
print c3_qrise c3_qrise_th c3_qrise_near c3_qrise_far c3_qfall c3_qfall_th c3_qfall_near c3_qfall_far
.endc
.end
