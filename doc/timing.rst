Timing tables
=============

The wire benchmark times each kit's inv_8 in OpenSTA, so we characterise the
A to Y arc of sky130_fd_sc_hd__inv_8 and sg13g2_inv_8 ourselves and write it
as NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) into
the Liberty that the audit writes. ``zilk timing -kit KIT`` runs the decks and
writes build/KIT-CORNER/timing/, and the next ``zilk audit`` puts every arc
that holds its gate into the per-cell file and the whole library. ``zilk run``
does both, in that order, before the gates.

The sweep
---------

One deck a kit and arc (decks/timing.sp) holds the cell once, a straight ramp
on A and a capacitor on Y. Every point of the grid is set by ``alterparam``
and ``reset`` in one control block, and one transient gives both edges: a
lead, the ramp up, a settling window, the ramp down and the window again.
The models therefore load once for the whole grid, which matters on sky130.

.. list-table::
   :header-rows: 1

   * - Item
     - How it is set
   * - Ramp
     - Rail to rail in slew × slew_derate_from_library / (upper − lower slew
       threshold) of the input edge, so its threshold-to-threshold time is
       the table's slew. Both kits ship 20 and 80 % with a derate of 1, so a
       0.6 ns slew is a 1 ns ramp.
   * - Delay
     - From the input crossing input_threshold_pct of its edge to the output
       crossing output_threshold_pct of its edge (50 % on both kits).
   * - Transition
     - The output's threshold-to-threshold time over the derate.
   * - Settling window
     - The larger of timing_settle_floor_s and timing_settle_ohm times the
       load. The output must sit within timing_settle_share of its rail at
       the start, before the second ramp and at the end, or the run fails.
   * - Step
     - Each point's transient takes as its largest step the longer of its
       two edges (ramp and window) over timing_steps, so a point of 10 ps and
       0.5 fF steps in fractions of a picosecond and one of 1.5 ns into
       1 pF in picoseconds. itl4 bounds the iterations of a time point.

Sense comes from the shipped function when the deck is built, because the
deck must know which output edge follows each input edge. The written
``timing_sense`` comes from the function that the audit derives, and the
audit stops if the two differ. A deck whose output does not follow the
expected edge fails on its measure, as test timingrun-5 shows.

A cell with more than one input is refused for now, because its arcs need
side states.

Grid
----

Both axes are log-spaced over the range of the kit's own tables of the arc,
with timing_points points each (15). Every point but the ends is rounded to
four digits in the library's unit.

.. list-table::
   :header-rows: 1

   * - Kit
     - index_1 (input_net_transition)
     - index_2 (total_output_net_capacitance)
   * - sky130
     - 0.01 to 1.5 ns
     - 0.0005 to 1.03547 pF
   * - ihp-sg13g2
     - 0.0186 to 2.5074 ns
     - 0.001 to 2.4 pF

Eleven points held sg13g2_inv_8 with room to spare, but sky130's cell_fall
missed the unseen points there (1.52 of the bound at 1.17 ns and 15.5 fF),
where a slow input makes the delay cross zero at small loads. Thirteen points
gave 1.12 and fifteen 0.87, in timing runs of 2026-12-20, so the grid has
fifteen.

Unseen points
-------------

A second deck of the same form runs the geometric middle of every grid cell,
196 points for a 15 by 15 grid, so every point lies off the grid in both axes
and the last interval of each axis is among them. Each written table is
interpolated there as OpenSTA interpolates inside a table (lib/table.tcl,
bilinear in the index values) and compared with the direct run. The worst
error must be within 5 % or 2 ps, whichever is larger, for each of the four
tables. An arc with a table that misses is left out of the written Liberty
and must stand on signoff/pending as ``zilk:timing:CELL/CORNER/A-Y`` with its
worst error, as a left-out leakage cell does. ``zilk check`` reads the
tables and the direct runs back, interpolates again and fails when its
verdict differs from the timing run's.

Timed path
----------

decks/chain.sp puts two inv_8 in a chain from a ramp of 0.1 ns slew into 0.1 pF, both
edges in one transient. sta/chain.tcl times the same chain in OpenSTA with
the per-cell Liberty (dmp_ceff_elmore, no parasitics) and prints the arrival
at the output for each input edge. The gate holds OpenSTA within 10 % of
ngspice on both edges and fails on any warning or error line in OpenSTA's
log. Beside it, lib/timing.tcl follows the same path through the written
tables by hand (the inner load is the second stage's rise or fall
capacitance, as its edge gives) and OpenSTA must agree within 0.1 %, which
catches a swapped edge or a unit slip in the reading of the results.

Reports
-------

build/KIT-CORNER/timing/ holds tables.csv (every grid figure), unseen.csv
(every unseen point with its interpolation and the shipped table's),
arcs.csv (each table's worst point and verdict), chain.csv and shipped.csv,
and a short report.md that ``make reports`` copies to doc/. The comparison
with the shipped tables interpolates our table at every shipped grid point.
It also interpolates the shipped table at our unseen points and sets it
against our direct runs, which mixes the shipped model's own offset with the
coarseness of its grid.

Second figures
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
   * - A grid point
     - tests/cases/timing/second_sg13g2.sp, a deck written by hand with a
       fixed step and no ``alterparam``, at 0.1 ns and 0.1 pF. The four
       figures agree within 0.02 % (test timingrun-2).
   * - Step and tolerance
     - Doubling timing_steps and dividing reltol by ten moves no figure of
       three points over the sg13g2 range by a tenth of the bound
       (timingrun-3).
   * - OpenSTA's path
     - The lookup by hand in the written tables, in every ``zilk check``.
   * - The ngspice chain
     - The sum of two direct stages of sky130_fd_sc_hd__inv_8 within 5 % on
       each edge, where the two edges differ by 15 %, so a swapped edge
       shows (timingrun-7).
