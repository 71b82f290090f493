* ZILK timed path: {{STAGES}} stages of {{CELL}} at {{CORNER}}, a ramp at the input and a capacitor at the output
{{MODELS}}

{{SUBCKT}}

{{SUPPLIES}}
{{CHAIN}}
V_IN zilk_in 0 PWL({{WAVE}})
C_LOAD zilk_out 0 {{LOAD}}

.options {{OPTIONS}}
.temp {{TEMP}}

.control
set numdgt=12
tran {{STEP}} {{STOP}} 0 {{STEP}}
{{MEASURES}}
.endc
.end
