* Second simulation of one timing point of sg13g2_inv_8: 0.1 ns input slew (20 to 80 %), 0.1 pF load
.lib "{{PDK_ROOT}}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "{{PDK_ROOT}}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

X1 Y A VDD VSS sg13g2_inv_8
VDD VDD 0 DC 1.2
VSS VSS 0 DC 0
* 0.1 ns between 20 and 80 % is 0.1667 ns rail to rail
VA A 0 PWL(0 0 0.2n 0 0.366667n 1.2 2.2n 1.2 2.366667n 0)
CL Y 0 0.1p

.temp 25
.tran 0.1p 4.2n 0 0.1p

.control
set numdgt=12
run
meas tran second_cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran second_fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran second_cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran second_rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
print second_cell_fall second_fall_transition second_cell_rise second_rise_transition
.endc
.end
