* ZILK leakage form A of a storage cell: {{CELL}} at {{CORNER}}, every state by alterparam and reset
{{MODELS}}

{{SUBCKT}}

{{PARAMS}}
X1 {{PORTS}} {{CELL}}
{{SOURCES}}

* The stored bit comes from these nodesets, which alterparam sets for each
* state. A reset takes the new values in without loading the models again.
{{NODESETS}}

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
