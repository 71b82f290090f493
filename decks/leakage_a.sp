* ZILK leakage form A: {{CELL}} at {{CORNER}}, every state in one control block
{{MODELS}}

{{SUBCKT}}

X1 {{PORTS}} {{CELL}}
{{SOURCES}}
{{HELD}}

* Leakage is pA. ngspice's default gmin (1e-12 S across every junction) and
* abstol (1e-12 A) are as large as the signal, so all four tolerances are set.
* At these tolerances Newton can need more than the default 100 iterations.
.options itl1={{ITERATIONS}} gmin={{GMIN}} abstol={{ABSTOL}} vntol={{VNTOL}} reltol={{RELTOL}}
.temp {{TEMP}}

.control
set numdgt=12
{{STATES}}
.endc
.end
