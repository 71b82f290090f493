* ZILK timing: {{CELL}} arc {{ARC}} at {{CORNER}}, every point of the sweep by alterparam and reset
{{MODELS}}

{{SUBCKT}}

{{PARAMS}}
X1 {{PORTS}} {{CELL}}
{{SOURCES}}
C_LOAD {{OUTPUT}} 0 {zilk_load}

* Each point sets its own largest step from its ramp and load, and itl4
* bounds the Newton iterations of a time point.
.options {{OPTIONS}}
.temp {{TEMP}}

.control
set numdgt=12
{{POINTS}}
.endc
.end
