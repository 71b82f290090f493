* ZILK output capacitance with the driver off: {{CELL}} pin {{PIN}} at {{CORNER}}, charge on a ramp up to the delay threshold, to each slew threshold and over the swing, rise then fall
{{MODELS}}

{{SUBCKT}}

{{SUPPLIES}}
{{COPIES}}

.temp {{TEMP}}

.control
set numdgt=12
tran {{STEP}} {{STOP}} 0 {{TMAX}}
{{MEASURES}}
.endc
.end
