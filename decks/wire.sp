* ZILK wire: {{LAYER}} of {{KIT}} at {{CORNER}}, {{CELL}} driving {{SEGMENTS}} pi segments into the input of a second {{CELL}}
{{MODELS}}

{{SUBCKT}}

* Length in micrometres, a count of quanta; every segment follows it through
* alterparam and reset. A search alters the count alone, because ngspice
* substitutes a vector into a command with six digits only. ngspice sets a
* resistor of 0 ohm to 1e-12 ohm, which spoils the operating point of a wire
* of no length, so a segment is never under 1 mohm.
.param zilk_index=0 zilk_quantum=1 zilk_r_um={{R_PER_UM}} zilk_c_um={{C_PER_UM}}
.param zilk_length={zilk_index*zilk_quantum}
.param zilk_rseg={max(zilk_r_um*zilk_length/{{SEGMENTS}}, 1e-3)} zilk_cseg={zilk_c_um*zilk_length/{{SEGMENTS}}}
.param zilk_t1=1n zilk_t2=2n zilk_t3=3n zilk_t4=4n

{{SOURCES}}
X_DRIVER {{DRIVER_PORTS}} {{CELL}}
{{LADDER}}
X_LOAD {{LOAD_PORTS}} {{CELL}}

.options {{OPTIONS}}
.temp {{TEMP}}

.control
set numdgt=12
{{POINTS}}
.endc
.end
