* ZILK fanout chain: {{STAGES}} stages of {{CELL}} at {{CORNER}}, fanouts {{FANOUTS}}, loads {{FORM}}, driven by {{DRIVER}} from a step{{MORE}}
{{MODELS}}

{{SUBCKTS}}

{{SUPPLIES}}
{{CHAIN}}
V_STEP zilk_step 0 PWL({{WAVE}})

.options {{OPTIONS}}
.temp {{TEMP}}

.control
set numdgt=12
tran {{STEP}} {{STOP}} 0 {{STEP}}
{{MEASURES}}
.endc
.end
