* Second simulation of a Miller-form wire: sky130_fd_sc_hd__inv_8 driving 1000 um of met1 into a second inv_8, crossings by when
* Each of the 8 pi segments is 125 um, 0.892857 ohm and, from the edge reading of the OpenRCX rules,
* 0.0190483 fF a micrometre to ground and 0.105491 fF to each of two neighbours. The neighbours are
* not grounded at a factor: they follow the victim through a source of gain 1 - F = -0.4, so each
* coupling capacitor carries F = 1.4 times its charge at ground, and one node stands for both.
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "{{PDK_ROOT}}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* One segment: half its ground and half its coupling to both neighbours at each end
.subckt segment a b
R1 a b 111.607125
CGA a 0 1.19051875e-15
CGB b 0 1.19051875e-15
EA na 0 a 0 -0.4
EB nb 0 b 0 -0.4
CCA a na 13.186375e-15
CCB b nb 13.186375e-15
.ends

VDRV drv 0 DC 1.8
VLOAD vload 0 DC 1.8
* 0.1 ns between 20 and 80 % is 0.1667 ns rail to rail
VA a 0 PWL(0 0 0.2n 0 0.366667n 1.8 5.2n 1.8 5.366667n 0)
XDRV a 0 0 drv drv w0 sky130_fd_sc_hd__inv_8
XLOAD w8 0 0 vload vload out sky130_fd_sc_hd__inv_8
XS1 w0 w1 segment
XS2 w1 w2 segment
XS3 w2 w3 segment
XS4 w3 w4 segment
XS5 w4 w5 segment
XS6 w5 w6 segment
XS7 w6 w7 segment
XS8 w7 w8 segment

.options reltol=1e-4
.temp 25
.tran 1p 10.4n 0 1p

.control
set numdgt=12
run
meas tran in_rise when v(a)=0.9 rise=1
meas tran in_fall when v(a)=0.9 fall=1
meas tran far_fall when v(w8)=0.9 fall=1
meas tran far_rise when v(w8)=0.9 rise=1
let miller_path_fall = far_fall - in_rise
let miller_path_rise = far_rise - in_fall
print miller_path_fall miller_path_rise
.endc
.end
