Leakage audit
=============

The audit takes a cell's own SPICE subcircuit from the kit, drives every
vector of its Liberty input pins from voltage sources, and solves one DC
operating point a vector. The leakage of a state is the power that every
source holding a terminal delivers into the cell, supplies, wells and inputs
alike: the sum of V times I over the terminals. Gate current that enters
through an input is dissipated in the cell, so it belongs to the state, and
on ihp-sg13g2 it is of the same order as the supply current. states.csv keeps
the voltage and current of every terminal, so the split is never lost.

Decks
-----

Three deck templates in decks/ serve every cell.

.. list-table::
   :header-rows: 1

   * - Template
     - Form
     - Prints
   * - leakage_a.sp
     - The cell once; every vector by ``alter`` and ``op`` in one control
       block, so the models load once a cell.
     - ``sK_v_OUT`` and ``sK_i_PIN`` (current into the cell) for state K.
   * - leakage_b.sp
     - One inlined copy of the cell a state, each terminal fed through its
       own 0 V ammeter, and a single ``op`` for all copies.
     - The same names, from the ammeters.
   * - pincap.sp
     - One copy for each input pin and each vector of the other inputs, in
       one transient: a full-swing ramp up, a settling time, a ramp down.
     - The charge of each edge. Capacitance is charge over swing, and the
       written figure is the mean over the side vectors.

Leakage is pA, so ngspice's defaults (gmin of 1e-12 S across every junction,
abstol of 1e-12 A, reltol of 1e-3) would be as large as the signal. The
leakage decks take gmin, abstol, vntol and reltol from lib/spec.tcl, and a
test shows that tightening all four tenfold moves no state by more than a
tenth of the fresh-run bound.

Charge keeps arriving for nanoseconds after an edge on some cells, from
internal nodes that settle slowly, so the settling time is an accuracy figure
of its own. On sg13g2_a221oi_1 (a run of its input-capacitance deck on
2026-12-19 with 1, 2 and 4 ns) 1 ns fell 1.1 % short of 4 ns and 2 ns fell
0.5 % short. The deck settles for 2 ns, and a test shows that doubling it
moves no figure of sg13g2_xnor2_1 or sky130_fd_sc_hd__inv_8 by more than
1 %.

The transient's figure is checked against a second simulation of another
kind, a small-signal AC run (decks/pincap_ac.sp). The pin is biased at 121
evenly spaced levels from 0 to the supply with ``alter``, the other inputs
are held at one side vector, and one ``ac`` point at 1 MHz gives the pin
current at each level. Its imaginary part over 2 pi f is C(V), and the
trapezoid integral of C(V) over the swing is the charge between the same two
DC states that the transient settles between. For a quasi-static model the
two must agree, and a test requires them to do so within 5 % on both edges
for the A pin of both inv_8 cells and of both nand2_1 cells (with B high).
In a run of those decks on 2026-12-19 the transient landed within 0.06 % of
the AC figure on every one of them, for example 24.55 and 24.54 fF (rise and
fall) against 24.54 fF on sg13g2_inv_8 and 16.44 and 16.45 fF against
16.45 fF on sky130_fd_sc_hd__inv_8. On those four pins, dropping every
other bias point moved the AC figure by 0.18 % at most, and a tenth or ten
times the frequency moved it by less than 0.01 %.

Note that a pin behind a node that settles slowly is not quasi-static at
1 MHz. On sg13g2_mux4_1 A0 with every other input low, in a run on the same
day, the AC figure moved by +1.6 % at 100 kHz and -2.1 % at 10 MHz, and the
falling edge of the transient was 2.1 % below it.

An output within 10 % of a rail is that logic value. Any other output voltage
fails the run. The function of each output is the minimised sum of products
of its column of the state table, and it is compared with the shipped
function by truth table.

Comparison with the shipped Liberty
-----------------------------------

Each shipped ``when`` is evaluated on every state with its measured outputs,
so a ``when`` that names an output (ihp-sg13g2 writes ``A&!Y``) is matched
only where the netlist gives that output. The error of a state is
(measured - shipped) / shipped. A cell agrees with its kit when the median of
its state errors is 50 % or less.

.. list-table::
   :header-rows: 1

   * - Finding
     - Raised when
   * - missing state
     - no shipped ``when`` covers a vector
   * - extra state
     - a shipped ``when`` no state satisfies, or two that cover one state
   * - state disagrees with netlist
     - a shipped ``when`` would cover a state but for the output it names
   * - function disagrees
     - the shipped function differs from the derived one on some vector
   * - state off
     - a state's error is beyond the agreement bound
   * - worst or best state differs
     - the shipped worst or best state is not the measured one
   * - cell_leakage_power inconsistent
     - the shipped figure is not the mean of the shipped states within 1 %,
       or misses the measured mean by more than the agreement bound
   * - pin capacitance off
     - an input pin's measured rise or fall capacitance misses the shipped
       one by more than 10 %, or the shipped pin gives no capacitance for
       that edge

Every finding of a state that is off names the terminal that delivers most of
its power. For sky130_fd_sc_hd__inv_8 with its input high that is VPB.

Each input pin's measured rise and fall capacitance is compared with the
shipped ``rise_capacitance`` and ``fall_capacitance``, and with the plain
``capacitance`` where the shipped pin gives no figure for that edge. The
error is (measured - shipped) / shipped, as for leakage, and pincap.csv
keeps the shipped figure, the attribute it came from and the error of every
pin and edge. The findings table gives leakage in pW and capacitance in fF,
with the unit on each row.

Written Liberty and gates
-------------------------

``zilk audit`` writes one library a cell under build/KIT-CORNER/liberty/,
with the shipped header's units, thresholds and conditions, the area from
the LEF SIZE, the measured pin capacitances, the derived functions, and one
``leakage_power`` group a state with ``cell_leakage_power`` as their mean. A
cell that misses kit agreement keeps its findings but its leakage groups are
left out, and it must stand in signoff/pending as
``zilk:leakage:CELL/CORNER`` with its measured median.

``zilk check`` judges what the audit wrote, from the files alone.

.. list-table::
   :header-rows: 1

   * - Gate
     - Bound
     - What is compared
   * - fresh-runs
     - 2 % or the power of 1 pA at the supply, whichever is larger
     - every row of states.csv, its ``when`` parsed on its own into a vector,
       against form B's copy of that vector, for every audited cell
   * - readback
     - 0.01 %
     - every value of the written Liberty against states.csv and pincap.csv
   * - kit-agreement
     - median 50 %
     - each cell; a miss leaves the cell's leakage out
   * - kit-median
     - median 50 %
     - the written states of a kit together

The median over every compared state of a kit is printed beside them and is
not gated. ``zilk run`` also fails unless the left-out parts equal the
``zilk:leakage`` rows of signoff/pending, and when a row names an accuracy
gate.

Rules for parts not built yet
-----------------------------

The wire benchmark gates OpenSTA at Miller factor 1 against an ngspice wire
whose whole coupling capacitance goes to ground, not against a wire between
driven quiet neighbours. Quiet neighbours that are resistive wires move with
the victim: in a probe on sky130 met1 (tests/cases/review/quiet_neighbours.sp)
the grounded wire was 21 to 26 % slower at the far end and a third faster in
slew. Driven quiet neighbours are reported with the Miller factor that
reproduces their delay (0.79 to 0.82 in that probe), as switching neighbours
are, and that factor is not used for slew.
