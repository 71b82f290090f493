* ZILK input capacitance by AC: {{CELL}} pin {{PIN}} at {{CORNER}}, pin current at each DC bias
{{MODELS}}

{{SUBCKT}}

X1 {{PORTS}} {{CELL}}
{{SOURCES}}

.temp {{TEMP}}

.control
set numdgt=12
{{POINTS}}
.endc
.end
