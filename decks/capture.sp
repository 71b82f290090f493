* ZILK capture of a storage cell: {{CELL}} at {{CORNER}}, one copy for each data vector and stored bit
{{MODELS}}

{{SUBCKT}}

{{SUPPLIES}}
V_CLOCK zilk_clock 0 PWL({{CLOCK}})
{{COPIES}}

* Each copy starts from its stored bit by nodesets on the operating point
{{NODESETS}}

.temp {{TEMP}}
.tran {{STEP}} {{STOP}}

.control
set numdgt=12
run
{{MEASURES}}
.endc
.end
