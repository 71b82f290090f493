* Second simulation of one wire: sky130_fd_sc_hd__inv_8 driving 1000 um of met1 into a second inv_8, crossings by when
* Each of the 8 pi segments is 125 um, 0.892857 ohm and 0.084743 fF a micrometre, with half its capacitance at each end
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "{{PDK_ROOT}}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* The driver's power and well on one source, the load on another
VDRV drv 0 DC 1.8
VLOAD vload 0 DC 1.8
* 0.1 ns between 20 and 80 % is 0.1667 ns rail to rail
VA a 0 PWL(0 0 0.2n 0 0.366667n 1.8 3.2n 1.8 3.366667n 0)
XDRV a 0 0 drv drv w0 sky130_fd_sc_hd__inv_8
XLOAD w8 0 0 vload vload out sky130_fd_sc_hd__inv_8
C0 w0 0 5.296438e-15
R1 w0 w1 111.607125
C1 w1 0 1.059288e-14
R2 w1 w2 111.607125
C2 w2 0 1.059288e-14
R3 w2 w3 111.607125
C3 w3 0 1.059288e-14
R4 w3 w4 111.607125
C4 w4 0 1.059288e-14
R5 w4 w5 111.607125
C5 w5 0 1.059288e-14
R6 w5 w6 111.607125
C6 w6 0 1.059288e-14
R7 w6 w7 111.607125
C7 w7 0 1.059288e-14
R8 w7 w8 111.607125
C8 w8 0 5.296438e-15

.options reltol=1e-4
.temp 25
.tran 1p 6.4n 0 1p

.control
set numdgt=12
run
meas tran in_rise when v(a)=0.9 rise=1
meas tran in_fall when v(a)=0.9 fall=1
meas tran near_fall when v(w0)=0.9 fall=1
meas tran near_rise when v(w0)=0.9 rise=1
meas tran far_fall when v(w8)=0.9 fall=1
meas tran far_rise when v(w8)=0.9 rise=1
meas tran far_fall_upper when v(w8)=1.44 fall=1
meas tran far_fall_lower when v(w8)=0.36 fall=1
meas tran far_rise_lower when v(w8)=0.36 rise=1
meas tran far_rise_upper when v(w8)=1.44 rise=1
meas tran second_charge integ i(vdrv) from=0 to=6.4n
let second_path_fall = far_fall - in_rise
let second_path_rise = far_rise - in_fall
let second_wire_fall = far_fall - near_fall
let second_wire_rise = far_rise - near_rise
let second_slew_fall = far_fall_lower - far_fall_upper
let second_slew_rise = far_rise_upper - far_rise_lower
let second_energy = -1.8 * second_charge
print second_path_fall second_path_rise second_wire_fall second_wire_rise second_slew_fall second_slew_rise second_energy
.endc
.end
