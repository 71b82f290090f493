* Second simulation of the input capacitance of sky130_fd_sc_hd__inv_8 pin A: the pin current copied by an F source into 1 F, read where the pin crosses its delay threshold and each slew threshold
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "{{PDK_ROOT}}/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "{{PDK_ROOT}}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

VPWR vpwr 0 DC 1.8
VGND vgnd 0 DC 0
X1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_8

* 4 ns ramps at 0.2 and 6.2 ns with corners at their ends only, through a
* 0 V source that senses the pin current
VA ramp 0 PWL(0 0 0.2n 0 4.2n 1.8 6.2n 1.8 10.2n 0 12.2n 0)
VSENSE ramp a DC 0

* The voltage of q is the charge that has entered the pin since the start
FQ 0 q VSENSE 1
CQ q 0 1
.ic v(q)=0

.temp 25

.control
set numdgt=12
tran 10p 12.2n 0 10p
* Windows open half the 0.2 ns lead before each edge, as the product's do
meas tran second_q_rise_from find v(q) at=0.1n
meas tran second_q_rise_th find v(q) when v(a)=0.9 rise=1
meas tran second_q_rise_lower find v(q) when v(a)=0.36 rise=1
meas tran second_q_rise_upper find v(q) when v(a)=1.44 rise=1
meas tran second_q_rise_end find v(q) at=6.2n
meas tran second_q_fall_from find v(q) at=6.1n
meas tran second_q_fall_th find v(q) when v(a)=0.9 fall=1
meas tran second_q_fall_upper find v(q) when v(a)=1.44 fall=1
meas tran second_q_fall_lower find v(q) when v(a)=0.36 fall=1
meas tran second_q_fall_end find v(q) at=12.2n
print second_q_rise_from second_q_rise_th second_q_rise_lower second_q_rise_upper second_q_rise_end second_q_fall_from second_q_fall_th second_q_fall_upper second_q_fall_lower second_q_fall_end
.endc
.end
