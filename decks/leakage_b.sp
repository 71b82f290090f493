* ZILK leakage form B: {{CELL}} at {{CORNER}}, one inlined copy a state, one op for all
{{MODELS}}

{{COPIES}}

* Leakage is pA. ngspice's default gmin (1e-12 S across every junction) and
* abstol (1e-12 A) are as large as the signal, so all four tolerances are set.
* At these tolerances Newton can need more than the default 100 iterations.
.options itl1={{ITERATIONS}} gmin={{GMIN}} abstol={{ABSTOL}} vntol={{VNTOL}} reltol={{RELTOL}}
.temp {{TEMP}}

.control
set numdgt=12
op
{{PRINTS}}
.endc
.end
