* ZILK input capacitance: sg13g2_nand2_1 at typ_1p20V_25C, charge on a ramp up to the delay threshold, to each slew threshold and over the swing, rise then fall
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
VIN_c0 A_c0 0 PWL(0 0 2e-10 0 2.4e-10 0.012 2.8e-10 0.024 3.2e-10 0.036 3.6e-10 0.048 4e-10 0.06 4.4e-10 0.072 4.8e-10 0.084 5.2e-10 0.096 5.6e-10 0.108 6e-10 0.12 6.4e-10 0.132 6.8e-10 0.144 7.2e-10 0.156 7.6e-10 0.168 8e-10 0.18 8.4e-10 0.192 8.8e-10 0.204 9.2e-10 0.216 9.6e-10 0.228 1e-09 0.24 1.04e-09 0.252 1.08e-09 0.264 1.12e-09 0.276 1.16e-09 0.288 1.2e-09 0.3 1.24e-09 0.312 1.28e-09 0.324 1.32e-09 0.336 1.36e-09 0.348 1.4e-09 0.36 1.44e-09 0.372 1.48e-09 0.384 1.52e-09 0.396 1.56e-09 0.408 1.6e-09 0.42 1.64e-09 0.432 1.68e-09 0.444 1.72e-09 0.456 1.76e-09 0.468 1.8e-09 0.48 1.84e-09 0.492 1.88e-09 0.504 1.92e-09 0.516 1.96e-09 0.528 2e-09 0.54 2.04e-09 0.552 2.08e-09 0.564 2.12e-09 0.576 2.16e-09 0.588 2.2e-09 0.6 2.24e-09 0.612 2.28e-09 0.624 2.32e-09 0.636 2.36e-09 0.648 2.4e-09 0.66 2.44e-09 0.672 2.48e-09 0.684 2.52e-09 0.696 2.56e-09 0.708 2.6e-09 0.72 2.64e-09 0.732 2.68e-09 0.744 2.72e-09 0.756 2.76e-09 0.768 2.8e-09 0.78 2.84e-09 0.792 2.88e-09 0.804 2.92e-09 0.816 2.96e-09 0.828 3e-09 0.84 3.04e-09 0.852 3.08e-09 0.864 3.12e-09 0.876 3.16e-09 0.888 3.2e-09 0.9 3.24e-09 0.912 3.28e-09 0.924 3.32e-09 0.936 3.36e-09 0.948 3.4e-09 0.96 3.44e-09 0.972 3.48e-09 0.984 3.52e-09 0.996 3.56e-09 1.008 3.6e-09 1.02 3.64e-09 1.032 3.68e-09 1.044 3.72e-09 1.056 3.76e-09 1.068 3.8e-09 1.08 3.84e-09 1.092 3.88e-09 1.104 3.92e-09 1.116 3.96e-09 1.128 4e-09 1.14 4.04e-09 1.152 4.08e-09 1.164 4.12e-09 1.176 4.16e-09 1.188 4.2e-09 1.2 6.2e-09 1.2 6.24e-09 1.188 6.28e-09 1.176 6.32e-09 1.164 6.36e-09 1.152 6.4e-09 1.14 6.44e-09 1.128 6.48e-09 1.116 6.52e-09 1.104 6.56e-09 1.092 6.6e-09 1.08 6.64e-09 1.068 6.68e-09 1.056 6.72e-09 1.044 6.76e-09 1.032 6.8e-09 1.02 6.84e-09 1.008 6.88e-09 0.996 6.92e-09 0.984 6.96e-09 0.972 7e-09 0.96 7.04e-09 0.948 7.08e-09 0.936 7.12e-09 0.924 7.16e-09 0.912 7.2e-09 0.9 7.24e-09 0.888 7.28e-09 0.876 7.32e-09 0.864 7.36e-09 0.852 7.4e-09 0.84 7.44e-09 0.828 7.48e-09 0.816 7.52e-09 0.804 7.56e-09 0.792 7.6e-09 0.78 7.64e-09 0.768 7.68e-09 0.756 7.72e-09 0.744 7.76e-09 0.732 7.8e-09 0.72 7.84e-09 0.708 7.88e-09 0.696 7.92e-09 0.684 7.96e-09 0.672 8e-09 0.66 8.04e-09 0.648 8.08e-09 0.636 8.12e-09 0.624 8.16e-09 0.612 8.2e-09 0.6 8.24e-09 0.588 8.28e-09 0.576 8.32e-09 0.564 8.36e-09 0.552 8.4e-09 0.54 8.44e-09 0.528 8.48e-09 0.516 8.52e-09 0.504 8.56e-09 0.492 8.6e-09 0.48 8.64e-09 0.468 8.68e-09 0.456 8.72e-09 0.444 8.76e-09 0.432 8.8e-09 0.42 8.84e-09 0.408 8.88e-09 0.396 8.92e-09 0.384 8.96e-09 0.372 9e-09 0.36 9.04e-09 0.348 9.08e-09 0.336 9.12e-09 0.324 9.16e-09 0.312 9.2e-09 0.3 9.24e-09 0.288 9.28e-09 0.276 9.32e-09 0.264 9.36e-09 0.252 9.4e-09 0.24 9.44e-09 0.228 9.48e-09 0.216 9.52e-09 0.204 9.56e-09 0.192 9.6e-09 0.18 9.64e-09 0.168 9.68e-09 0.156 9.72e-09 0.144 9.76e-09 0.132 9.8e-09 0.12 9.84e-09 0.108 9.88e-09 0.096 9.92e-09 0.084 9.96e-09 0.072 1e-08 0.06 1.004e-08 0.048 1.008e-08 0.036 1.012e-08 0.024 1.016e-08 0.012 1.02e-08 0)
Xc1 Y_c1 A_c1 zilk_high supply_VDD supply_VSS sg13g2_nand2_1
VIN_c1 A_c1 0 PWL(0 0 2e-10 0 2.4e-10 0.012 2.8e-10 0.024 3.2e-10 0.036 3.6e-10 0.048 4e-10 0.06 4.4e-10 0.072 4.8e-10 0.084 5.2e-10 0.096 5.6e-10 0.108 6e-10 0.12 6.4e-10 0.132 6.8e-10 0.144 7.2e-10 0.156 7.6e-10 0.168 8e-10 0.18 8.4e-10 0.192 8.8e-10 0.204 9.2e-10 0.216 9.6e-10 0.228 1e-09 0.24 1.04e-09 0.252 1.08e-09 0.264 1.12e-09 0.276 1.16e-09 0.288 1.2e-09 0.3 1.24e-09 0.312 1.28e-09 0.324 1.32e-09 0.336 1.36e-09 0.348 1.4e-09 0.36 1.44e-09 0.372 1.48e-09 0.384 1.52e-09 0.396 1.56e-09 0.408 1.6e-09 0.42 1.64e-09 0.432 1.68e-09 0.444 1.72e-09 0.456 1.76e-09 0.468 1.8e-09 0.48 1.84e-09 0.492 1.88e-09 0.504 1.92e-09 0.516 1.96e-09 0.528 2e-09 0.54 2.04e-09 0.552 2.08e-09 0.564 2.12e-09 0.576 2.16e-09 0.588 2.2e-09 0.6 2.24e-09 0.612 2.28e-09 0.624 2.32e-09 0.636 2.36e-09 0.648 2.4e-09 0.66 2.44e-09 0.672 2.48e-09 0.684 2.52e-09 0.696 2.56e-09 0.708 2.6e-09 0.72 2.64e-09 0.732 2.68e-09 0.744 2.72e-09 0.756 2.76e-09 0.768 2.8e-09 0.78 2.84e-09 0.792 2.88e-09 0.804 2.92e-09 0.816 2.96e-09 0.828 3e-09 0.84 3.04e-09 0.852 3.08e-09 0.864 3.12e-09 0.876 3.16e-09 0.888 3.2e-09 0.9 3.24e-09 0.912 3.28e-09 0.924 3.32e-09 0.936 3.36e-09 0.948 3.4e-09 0.96 3.44e-09 0.972 3.48e-09 0.984 3.52e-09 0.996 3.56e-09 1.008 3.6e-09 1.02 3.64e-09 1.032 3.68e-09 1.044 3.72e-09 1.056 3.76e-09 1.068 3.8e-09 1.08 3.84e-09 1.092 3.88e-09 1.104 3.92e-09 1.116 3.96e-09 1.128 4e-09 1.14 4.04e-09 1.152 4.08e-09 1.164 4.12e-09 1.176 4.16e-09 1.188 4.2e-09 1.2 6.2e-09 1.2 6.24e-09 1.188 6.28e-09 1.176 6.32e-09 1.164 6.36e-09 1.152 6.4e-09 1.14 6.44e-09 1.128 6.48e-09 1.116 6.52e-09 1.104 6.56e-09 1.092 6.6e-09 1.08 6.64e-09 1.068 6.68e-09 1.056 6.72e-09 1.044 6.76e-09 1.032 6.8e-09 1.02 6.84e-09 1.008 6.88e-09 0.996 6.92e-09 0.984 6.96e-09 0.972 7e-09 0.96 7.04e-09 0.948 7.08e-09 0.936 7.12e-09 0.924 7.16e-09 0.912 7.2e-09 0.9 7.24e-09 0.888 7.28e-09 0.876 7.32e-09 0.864 7.36e-09 0.852 7.4e-09 0.84 7.44e-09 0.828 7.48e-09 0.816 7.52e-09 0.804 7.56e-09 0.792 7.6e-09 0.78 7.64e-09 0.768 7.68e-09 0.756 7.72e-09 0.744 7.76e-09 0.732 7.8e-09 0.72 7.84e-09 0.708 7.88e-09 0.696 7.92e-09 0.684 7.96e-09 0.672 8e-09 0.66 8.04e-09 0.648 8.08e-09 0.636 8.12e-09 0.624 8.16e-09 0.612 8.2e-09 0.6 8.24e-09 0.588 8.28e-09 0.576 8.32e-09 0.564 8.36e-09 0.552 8.4e-09 0.54 8.44e-09 0.528 8.48e-09 0.516 8.52e-09 0.504 8.56e-09 0.492 8.6e-09 0.48 8.64e-09 0.468 8.68e-09 0.456 8.72e-09 0.444 8.76e-09 0.432 8.8e-09 0.42 8.84e-09 0.408 8.88e-09 0.396 8.92e-09 0.384 8.96e-09 0.372 9e-09 0.36 9.04e-09 0.348 9.08e-09 0.336 9.12e-09 0.324 9.16e-09 0.312 9.2e-09 0.3 9.24e-09 0.288 9.28e-09 0.276 9.32e-09 0.264 9.36e-09 0.252 9.4e-09 0.24 9.44e-09 0.228 9.48e-09 0.216 9.52e-09 0.204 9.56e-09 0.192 9.6e-09 0.18 9.64e-09 0.168 9.68e-09 0.156 9.72e-09 0.144 9.76e-09 0.132 9.8e-09 0.12 9.84e-09 0.108 9.88e-09 0.096 9.92e-09 0.084 9.96e-09 0.072 1e-08 0.06 1.004e-08 0.048 1.008e-08 0.036 1.012e-08 0.024 1.016e-08 0.012 1.02e-08 0)
Xc2 Y_c2 0 B_c2 supply_VDD supply_VSS sg13g2_nand2_1
VIN_c2 B_c2 0 PWL(0 0 2e-10 0 2.4e-10 0.012 2.8e-10 0.024 3.2e-10 0.036 3.6e-10 0.048 4e-10 0.06 4.4e-10 0.072 4.8e-10 0.084 5.2e-10 0.096 5.6e-10 0.108 6e-10 0.12 6.4e-10 0.132 6.8e-10 0.144 7.2e-10 0.156 7.6e-10 0.168 8e-10 0.18 8.4e-10 0.192 8.8e-10 0.204 9.2e-10 0.216 9.6e-10 0.228 1e-09 0.24 1.04e-09 0.252 1.08e-09 0.264 1.12e-09 0.276 1.16e-09 0.288 1.2e-09 0.3 1.24e-09 0.312 1.28e-09 0.324 1.32e-09 0.336 1.36e-09 0.348 1.4e-09 0.36 1.44e-09 0.372 1.48e-09 0.384 1.52e-09 0.396 1.56e-09 0.408 1.6e-09 0.42 1.64e-09 0.432 1.68e-09 0.444 1.72e-09 0.456 1.76e-09 0.468 1.8e-09 0.48 1.84e-09 0.492 1.88e-09 0.504 1.92e-09 0.516 1.96e-09 0.528 2e-09 0.54 2.04e-09 0.552 2.08e-09 0.564 2.12e-09 0.576 2.16e-09 0.588 2.2e-09 0.6 2.24e-09 0.612 2.28e-09 0.624 2.32e-09 0.636 2.36e-09 0.648 2.4e-09 0.66 2.44e-09 0.672 2.48e-09 0.684 2.52e-09 0.696 2.56e-09 0.708 2.6e-09 0.72 2.64e-09 0.732 2.68e-09 0.744 2.72e-09 0.756 2.76e-09 0.768 2.8e-09 0.78 2.84e-09 0.792 2.88e-09 0.804 2.92e-09 0.816 2.96e-09 0.828 3e-09 0.84 3.04e-09 0.852 3.08e-09 0.864 3.12e-09 0.876 3.16e-09 0.888 3.2e-09 0.9 3.24e-09 0.912 3.28e-09 0.924 3.32e-09 0.936 3.36e-09 0.948 3.4e-09 0.96 3.44e-09 0.972 3.48e-09 0.984 3.52e-09 0.996 3.56e-09 1.008 3.6e-09 1.02 3.64e-09 1.032 3.68e-09 1.044 3.72e-09 1.056 3.76e-09 1.068 3.8e-09 1.08 3.84e-09 1.092 3.88e-09 1.104 3.92e-09 1.116 3.96e-09 1.128 4e-09 1.14 4.04e-09 1.152 4.08e-09 1.164 4.12e-09 1.176 4.16e-09 1.188 4.2e-09 1.2 6.2e-09 1.2 6.24e-09 1.188 6.28e-09 1.176 6.32e-09 1.164 6.36e-09 1.152 6.4e-09 1.14 6.44e-09 1.128 6.48e-09 1.116 6.52e-09 1.104 6.56e-09 1.092 6.6e-09 1.08 6.64e-09 1.068 6.68e-09 1.056 6.72e-09 1.044 6.76e-09 1.032 6.8e-09 1.02 6.84e-09 1.008 6.88e-09 0.996 6.92e-09 0.984 6.96e-09 0.972 7e-09 0.96 7.04e-09 0.948 7.08e-09 0.936 7.12e-09 0.924 7.16e-09 0.912 7.2e-09 0.9 7.24e-09 0.888 7.28e-09 0.876 7.32e-09 0.864 7.36e-09 0.852 7.4e-09 0.84 7.44e-09 0.828 7.48e-09 0.816 7.52e-09 0.804 7.56e-09 0.792 7.6e-09 0.78 7.64e-09 0.768 7.68e-09 0.756 7.72e-09 0.744 7.76e-09 0.732 7.8e-09 0.72 7.84e-09 0.708 7.88e-09 0.696 7.92e-09 0.684 7.96e-09 0.672 8e-09 0.66 8.04e-09 0.648 8.08e-09 0.636 8.12e-09 0.624 8.16e-09 0.612 8.2e-09 0.6 8.24e-09 0.588 8.28e-09 0.576 8.32e-09 0.564 8.36e-09 0.552 8.4e-09 0.54 8.44e-09 0.528 8.48e-09 0.516 8.52e-09 0.504 8.56e-09 0.492 8.6e-09 0.48 8.64e-09 0.468 8.68e-09 0.456 8.72e-09 0.444 8.76e-09 0.432 8.8e-09 0.42 8.84e-09 0.408 8.88e-09 0.396 8.92e-09 0.384 8.96e-09 0.372 9e-09 0.36 9.04e-09 0.348 9.08e-09 0.336 9.12e-09 0.324 9.16e-09 0.312 9.2e-09 0.3 9.24e-09 0.288 9.28e-09 0.276 9.32e-09 0.264 9.36e-09 0.252 9.4e-09 0.24 9.44e-09 0.228 9.48e-09 0.216 9.52e-09 0.204 9.56e-09 0.192 9.6e-09 0.18 9.64e-09 0.168 9.68e-09 0.156 9.72e-09 0.144 9.76e-09 0.132 9.8e-09 0.12 9.84e-09 0.108 9.88e-09 0.096 9.92e-09 0.084 9.96e-09 0.072 1e-08 0.06 1.004e-08 0.048 1.008e-08 0.036 1.012e-08 0.024 1.016e-08 0.012 1.02e-08 0)
Xc3 Y_c3 zilk_high B_c3 supply_VDD supply_VSS sg13g2_nand2_1
VIN_c3 B_c3 0 PWL(0 0 2e-10 0 2.4e-10 0.012 2.8e-10 0.024 3.2e-10 0.036 3.6e-10 0.048 4e-10 0.06 4.4e-10 0.072 4.8e-10 0.084 5.2e-10 0.096 5.6e-10 0.108 6e-10 0.12 6.4e-10 0.132 6.8e-10 0.144 7.2e-10 0.156 7.6e-10 0.168 8e-10 0.18 8.4e-10 0.192 8.8e-10 0.204 9.2e-10 0.216 9.6e-10 0.228 1e-09 0.24 1.04e-09 0.252 1.08e-09 0.264 1.12e-09 0.276 1.16e-09 0.288 1.2e-09 0.3 1.24e-09 0.312 1.28e-09 0.324 1.32e-09 0.336 1.36e-09 0.348 1.4e-09 0.36 1.44e-09 0.372 1.48e-09 0.384 1.52e-09 0.396 1.56e-09 0.408 1.6e-09 0.42 1.64e-09 0.432 1.68e-09 0.444 1.72e-09 0.456 1.76e-09 0.468 1.8e-09 0.48 1.84e-09 0.492 1.88e-09 0.504 1.92e-09 0.516 1.96e-09 0.528 2e-09 0.54 2.04e-09 0.552 2.08e-09 0.564 2.12e-09 0.576 2.16e-09 0.588 2.2e-09 0.6 2.24e-09 0.612 2.28e-09 0.624 2.32e-09 0.636 2.36e-09 0.648 2.4e-09 0.66 2.44e-09 0.672 2.48e-09 0.684 2.52e-09 0.696 2.56e-09 0.708 2.6e-09 0.72 2.64e-09 0.732 2.68e-09 0.744 2.72e-09 0.756 2.76e-09 0.768 2.8e-09 0.78 2.84e-09 0.792 2.88e-09 0.804 2.92e-09 0.816 2.96e-09 0.828 3e-09 0.84 3.04e-09 0.852 3.08e-09 0.864 3.12e-09 0.876 3.16e-09 0.888 3.2e-09 0.9 3.24e-09 0.912 3.28e-09 0.924 3.32e-09 0.936 3.36e-09 0.948 3.4e-09 0.96 3.44e-09 0.972 3.48e-09 0.984 3.52e-09 0.996 3.56e-09 1.008 3.6e-09 1.02 3.64e-09 1.032 3.68e-09 1.044 3.72e-09 1.056 3.76e-09 1.068 3.8e-09 1.08 3.84e-09 1.092 3.88e-09 1.104 3.92e-09 1.116 3.96e-09 1.128 4e-09 1.14 4.04e-09 1.152 4.08e-09 1.164 4.12e-09 1.176 4.16e-09 1.188 4.2e-09 1.2 6.2e-09 1.2 6.24e-09 1.188 6.28e-09 1.176 6.32e-09 1.164 6.36e-09 1.152 6.4e-09 1.14 6.44e-09 1.128 6.48e-09 1.116 6.52e-09 1.104 6.56e-09 1.092 6.6e-09 1.08 6.64e-09 1.068 6.68e-09 1.056 6.72e-09 1.044 6.76e-09 1.032 6.8e-09 1.02 6.84e-09 1.008 6.88e-09 0.996 6.92e-09 0.984 6.96e-09 0.972 7e-09 0.96 7.04e-09 0.948 7.08e-09 0.936 7.12e-09 0.924 7.16e-09 0.912 7.2e-09 0.9 7.24e-09 0.888 7.28e-09 0.876 7.32e-09 0.864 7.36e-09 0.852 7.4e-09 0.84 7.44e-09 0.828 7.48e-09 0.816 7.52e-09 0.804 7.56e-09 0.792 7.6e-09 0.78 7.64e-09 0.768 7.68e-09 0.756 7.72e-09 0.744 7.76e-09 0.732 7.8e-09 0.72 7.84e-09 0.708 7.88e-09 0.696 7.92e-09 0.684 7.96e-09 0.672 8e-09 0.66 8.04e-09 0.648 8.08e-09 0.636 8.12e-09 0.624 8.16e-09 0.612 8.2e-09 0.6 8.24e-09 0.588 8.28e-09 0.576 8.32e-09 0.564 8.36e-09 0.552 8.4e-09 0.54 8.44e-09 0.528 8.48e-09 0.516 8.52e-09 0.504 8.56e-09 0.492 8.6e-09 0.48 8.64e-09 0.468 8.68e-09 0.456 8.72e-09 0.444 8.76e-09 0.432 8.8e-09 0.42 8.84e-09 0.408 8.88e-09 0.396 8.92e-09 0.384 8.96e-09 0.372 9e-09 0.36 9.04e-09 0.348 9.08e-09 0.336 9.12e-09 0.324 9.16e-09 0.312 9.2e-09 0.3 9.24e-09 0.288 9.28e-09 0.276 9.32e-09 0.264 9.36e-09 0.252 9.4e-09 0.24 9.44e-09 0.228 9.48e-09 0.216 9.52e-09 0.204 9.56e-09 0.192 9.6e-09 0.18 9.64e-09 0.168 9.68e-09 0.156 9.72e-09 0.144 9.76e-09 0.132 9.8e-09 0.12 9.84e-09 0.108 9.88e-09 0.096 9.92e-09 0.084 9.96e-09 0.072 1e-08 0.06 1.004e-08 0.048 1.008e-08 0.036 1.012e-08 0.024 1.016e-08 0.012 1.02e-08 0)

.temp 25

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
