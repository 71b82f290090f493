* Second simulation of the input capacitance of sg13g2_inv_8 pin A: the pin current copied by an F source into 1 F, read where the pin crosses its delay threshold and each slew threshold
.lib "{{PDK_ROOT}}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "{{PDK_ROOT}}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

VDD vdd 0 DC 1.2
VSS vss 0 DC 0
X1 y a vdd vss sg13g2_inv_8

* 4 ns ramps at 0.2 and 6.2 ns with corners at their ends only, through a
* 0 V source that senses the pin current
VA ramp 0 PWL(0 0 0.2n 0 4.2n 1.2 6.2n 1.2 10.2n 0 12.2n 0)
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
meas tran second_q_rise_th find v(q) when v(a)=0.6 rise=1
meas tran second_q_rise_lower find v(q) when v(a)=0.24 rise=1
meas tran second_q_rise_upper find v(q) when v(a)=0.96 rise=1
meas tran second_q_rise_end find v(q) at=6.2n
meas tran second_q_fall_from find v(q) at=6.1n
meas tran second_q_fall_th find v(q) when v(a)=0.6 fall=1
meas tran second_q_fall_upper find v(q) when v(a)=0.96 fall=1
meas tran second_q_fall_lower find v(q) when v(a)=0.24 fall=1
meas tran second_q_fall_end find v(q) at=12.2n
print second_q_rise_from second_q_rise_th second_q_rise_lower second_q_rise_upper second_q_rise_end second_q_fall_from second_q_fall_th second_q_fall_upper second_q_fall_lower second_q_fall_end
.endc
.end
