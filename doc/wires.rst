Wires
=====

The wire benchmark drives one wire of each routing layer with the kit's
inv_8 and ends it at the input of a second inv_8, which is the single-stage
circuit of the thesis "Optimization of the BEOL Interconnect Stack for
Advanced Semiconductor Technology Nodes" (P. P. Shah, M.S. thesis, Chapter 3,
section 3.3). Each layer's line is run in three forms: lone, with the LEF's
C, and with neighbours at minimum spacing whose coupling is written to
ground at factor 1 (grounded) or at the Miller factor (miller). For each
form we find the longest wire whose far-end slew meets the library's
default_max_transition, run wires at fractions of that length, and set their
delays beside Elmore, the lone wires' energy beside the thesis's energy
formula, and OpenSTA beside ngspice. ``tclsh zilk wires -kit KIT [-layers
LAYER ...] [-jobs N]`` runs every routing layer of the kit or the ones
named. ``zilk run`` runs it after each kit's audit, which gives the load pin
capacitance and the driver's leakage.

Layer resistance and capacitance
--------------------------------

R and C per micrometre come from the kit's tech LEF at the layer's WIDTH,
from sky130_fd_sc_hd__nom.tlef for sky130 and sg13g2_tech.lef for
ihp-sg13g2. R is RPERSQ / WIDTH, and C is CPERSQDIST × WIDTH +
2 × EDGECAPACITANCE, the capacitance of a wire with no neighbours.

We take a value only inside a LAYER block of TYPE ROUTING, so cut layers and
the layers named inside VIA, VIARULE and NONDEFAULTRULE blocks are passed
over. A statement ends at its semicolon, so the WIDTH rows of a SPACINGTABLE
belong to that statement and are not taken for the layer's width. A quoted
string is one word, because LEF58 properties carry semicolons inside their
quotes. A routing layer that lacks one of the four values, gives one twice
or gives one that is not a number stops the run with the file and line.
UNITS of CAPACITANCE PICOFARADS or RESISTANCE OHMS with a factor other than
1 are refused, and without them pF and ohm hold, as in sg13g2_tech.lef. The
minimum spacing is the larger of a plain SPACING statement and the last
column of a SPACINGTABLE's first WIDTH row, the spacing of two
minimum-width wires on a long parallel run. layers.csv holds one row a layer
and form.

=============================  ==============================================
Columns                        Content
=============================  ==============================================
layer, lef_line                The LAYER name and the line its block begins
form, factor                   lone, grounded (factor 1) or miller (factor
                               miller_factor), and the factor of the coupling
width_um, rpersq_ohm           The LEF's WIDTH and RPERSQ
cpersqdist_pf_per_um2          The LEF's CPERSQDIST
edgecapacitance_pf_per_um      The LEF's EDGECAPACITANCE
r_ohm_per_um, c_ff_per_um      R and C per micrometre of the form's line
slew_bounded_um, halvings      The found length and the number of halvings
search_high_um                 The bracket's high end after the last halving
limit_ns, search_edge          The bound, and the search's slower edge there
found_edge, found_far_slew_ns  The slower edge and its far-end slew in the
                               direct run at the found length
over_um                        wire_over_factor times the found length
over_edge, over_far_slew_ns    The slower edge and its far-end slew there
spacing_um                     The layer's minimum spacing
cg_ff_per_um, cc_ff_per_um     Ground and coupling to each neighbour, from the
                               extraction
lone_rcx_ff_per_um,            The lone wire's C and R from the extraction
rcx_r_ohm_per_um
folded                         1 where the extraction gives no coupling
rules_reading,                 The reading of the rules that the extraction
rules_cg_ff_per_um, ...        supports, and the rules' Cg, Cc and lone C in
                               it
=============================  ==============================================

Coupling from the kit's extractor
---------------------------------

The tech LEF gives no coupling, so the coupled forms take Cg and Cc from the
kit's own OpenRCX rules (rules.openrcx.sky130A.nom.calibre for sky130 and
the flow's IHP_rcx_patterns.rules for ihp-sg13g2). A row of a rules table
gives, at one spacing to the neighbour, a coupling, a fringe to ground and a
resistance per micrometre. The rules do not say whether a row is the whole
wire or one of its two edges, and the no-neighbour rows are about half the
LEF's C, so we settle it with the extractor itself.

lib/rcx.tcl writes a small DEF (build/KIT-CORNER/rcx/design.def). On every
routing layer it lays a lone wire and three parallel wires of
rcx_length_um (100 um) at the layer's minimum width and spacing, along its
preferred direction with no end extension, the lone wire rcx_lone_um
(50 um) from the three, which is beyond the largest distance of every
table. Each net has a pin at its start, so that OpenRCX does not warn, and
each layer's wires sit in a region of their own, so that no wire lies over
another layer's and only the tables over the substrate (``Metal N OVER
0``, N being the layer's place among the routing layers) apply. OpenROAD
reads the tech LEF and the DEF, runs ``extract_parasitics`` with the rules
and ``-coupling_threshold 0`` (the default of 0.1 fF would ground small
coupling capacitors), and writes a SPEF, which our own reader takes apart
net by net. The extraction is a job of the pool like a deck, keyed on the
DEF, the rules, the tech LEF and OpenROAD's version, and its log fails on
any ERROR or WARNING line. The lone wire must pick up no coupling and the
middle wire's two couplings must agree.

The middle wire's ground over its length is Cg and its coupling to each
neighbour is Cc. In the run of 2026-12-20 the extraction gave exactly the
rules read one way: each row holds one edge. A wire's ground is twice the
row's fringe at the minimum spacing, its coupling to each neighbour is the
row's coupling, and a lone wire is twice the no-neighbour row. The
other reading, a row as the whole wire, would halve Cg and the lone C. On
sky130 met1 (Metal 2 in the rules, 0.14 um) the row is 0.105491 fF/um of
coupling and 0.00952417 fF/um of fringe, so Cg is 0.0190483 fF/um and Cc
0.105491 fF/um, and the extraction agrees to every printed digit. The
extracted lone C is 0.0933 fF/um against the LEF's 0.0847.

ihp-sg13g2 Metal1 has coupling 0 at every spacing in its rules, and the
extraction gives none either, while the middle wire's ground rises from
0.0857 fF/um (lone) to 0.2666 fF/um at 0.18 um. Such a layer is marked
folded. Its Cg is the lone wire's extracted C and half the rise is Cc
(0.0905 fF/um), so that the grounded form keeps the whole 0.2666 fF/um and
the Miller form counts the rise as coupling. The rules read in the same way
are the second figure on every layer (gate rcx-rules).

The extracted resistance is reported beside the LEF's but not used. The
rules give sky130 met1 and met2 1.24 ohm/um against the LEF's 0.89, and
ihp-sg13g2 Metal1 0.69 against 0.84, so a flow that extracts with these
rules times its wires with other resistances than the LEF's.

The circuit
-----------

Each deck (decks/wire.sp) holds one layer's ladder and runs a transient for
each length, with the lead, ramps and settling windows of the timing sweep
(Timing tables, The sweep). Lengths are set by ``alterparam`` and ``reset``
in one control block, so the models load once a deck.

========  ==================================================================
Part      How it is set
========  ==================================================================
Input     A ramp up and then down with a slew of wire_slew_s (0.1 ns) by the
          library's slew thresholds
Driver    The kit's inv_8, the cell its timing tables are made for
Wire      wire_segments (32) pi segments, each r L / N in series with half of
          c L / N at either end
Load      The A pin of a second inv_8, whose output is left open
Supplies  Separate sources for the driver's and the load's supply pins, so
          the driver's energy is integrated alone
========  ==================================================================

A segment's resistance is never under 1 milliohm. A wire of no length would
have resistors of 0 ohm, which ngspice replaces by 1e-12 ohm, and that
spoils the operating point of the ladder. The length is a count of quanta,
zilk_index × zilk_quantum, because a search computes each length in the
control language and ngspice writes a vector into a command with six
significant digits only. A count up to 2^19 (524288) goes through whole,
which is why wire_halvings may not exceed 19. A sweep deck, whose lengths Tcl
writes in full, alters zilk_index to the length itself with a quantum of 1.

The slew-bounded length
-----------------------

The slew-bounded length is the longest wire whose far-end slew on the
slower edge is within the library's default_max_transition (1.5 ns on sky130
and 2.5074 ns on ihp-sg13g2). One deck for each layer finds it by bisection
in the control language. It runs both ends of the bracket and then
wire_halvings (12) halvings, every step with the window of the long end. At
each step the deck takes the middle count, runs both edges, picks the slower
far-end slew (a tie goes to rise) and moves the low or the high end.

The short end is no wire at all. The long end is wire_bracket_factor (2)
times sqrt(limit / (r c)), where r c L^2 is four times the bound. A bare
distributed line driven by an ideal step takes about 0.57 r c L^2 to pass
from 20 to 80 % at its open end, so there the wire alone has a slew of about
2.3 times the bound. A real driver adds resistance in front, a pin at the far
end and a ramp at the input, and each only slows the far end, so that end
lies over the bound for any driver.

Every step prints its count and both slews, and Tcl replays the search from
them, picking the slower edge again. The run fails when the driver misses the
bound with no wire at all, when the long end is within the bound (the
bracket does not hold), when a step ran away from the middle of the bracket,
when the deck's last low and high ends differ from the replay's, or when
every step missed the bound. The found length lies within one quantum (a
4096th of the long end) below the bound.

As a second figure the layer's wire deck runs the found length again and
wire_over_factor (1.01) times it, both with the search's window, and the
found length as the same count of the same quantum, so that it repeats the
search's last step under the bound exactly. The window sets the transient's
step, and a length found within a quantum of the bound (under 0.07 % on every
layer of both kits) could land either side of it by the step alone. In the run of 2026-12-20
sky130 li1 was found at 435.466 um with a falling far-end slew of
1.49983 ns, and the same wire with a window of its own gave 1.50005 ns.

Coupled forms
-------------

Each form is one line, so one deck per layer and form runs its search and
another its wires, as for the lone wire. The grounded form has
Cg + 2 Cc per micrometre, and the Miller form Cg + 2 F Cc with F the
miller_factor of lib/spec.tcl (1.4, the thesis's Chapter 3 value, section
3.3.1). Each gets its own slew-bounded length by the same bisection and its
wires at the same fractions of it. The resistance is the LEF's in every
form. The energy is reported for the lone wires only, and the ladder is
doubled on the lone wire of the most resistive layer alone.

Wires and their figures
-----------------------

Each layer runs wires at wire_fractions (0.25, 0.5 and 1) of its
slew-bounded length, each with a window of its own, and the list must hold
1. The driver inverts, so an input rise gives a falling wire. We name each
edge at the load pin, and the input edge is the other one.

=========================  ==================================================
Figure                     Definition, for each wire and edge
=========================  ==================================================
Path delay                 Driver input to load pin, by the delay thresholds
Wire delay                 Driver output (the near end) to load pin
Far-end and near-end slew  By the slew thresholds, over the derate
=========================  ==================================================

The settling window is wire_settle_elmores (8) times the Elmore constant of
the whole path with a driver of wire_driver_ohm (1.5 kohm) in front and the
load pin's charge over its whole rising swing, and never under
timing_settle_floor_s. The run
stops when the measured R0 of either edge exceeds wire_driver_ohm. The far
end must sit within timing_settle_share of its rail at the start, after the
first edge and at the end, in every run and search step, or the deck fails
with the wire named.

Elmore and the driver's resistance
----------------------------------

The Elmore delay at the far end is the sum of C_k R_ik over the ladder
(thesis, Chapter 2, section 2.1), where R_ik on a ladder is the resistance
from the source to node k. On our pi ladder with a load pin C_L it is
r c L^2 / 2 + r L C_L whatever the number of segments, because the half
capacitances at the ends make the sum exact. C_L is the audit's pin
capacitance of the edge at the load pin, as the Liberty has it. We set the Elmore delay from the
driver's pin against the wire delay.

R0 comes from the timing sweep deck on the driver at an input slew of
wire_slew_s and the two loads of wire_r0_loads_f (100 and 400 fF), as
R0 = Δt50 / (ln 2 × ΔC) for each output edge. The run of 2026-12-20 gave
1334 ohm rising and 580 ohm falling on sky130_fd_sc_hd__inv_8, and 499 and
399 ohm on sg13g2_inv_8. Elmore with R0 adds R0 (c L + C_L) and is set
against the path delay. On a lumped load it exceeds the 50 % delay by about
1/ln 2 (44 %), because a resistor into a capacitor reaches 50 % at ln 2 R C
while Elmore gives R C, and R0 was itself taken from the ln 2 form. The long
top-metal wires, nearly lumped beside R0, were 40 to 60 % over in that run.

Energy and EDP
--------------

We use the delay and power form of Song et al. (thesis, Chapter 2,
section 2.5), with the mean of the rise and fall path delays as the period t.

.. code-block:: text

   P = (Cpin + Cwire) Vdd^2 / t + Ilkg Vdd,   E = P t,   EDP = P t^2

Cpin is the load pin's charge over its whole rising swing (swing_rise_f in
the audit's pincap.csv), because the supply charges the wire and the pin on
the rising edge. Ilkg is the audit's mean leakage power
over the driver's states divided by the supply voltage. The sky130 inv_8's
leakage is left out of the written Liberty because it misses kit agreement,
but its measured figure is used here, and driver.csv says which holds.

Beside the energy of each wire stands the energy that ngspice integrates
from the driver's powered sources over the whole transient, one rise and one
fall. The formula falls short of it because the driver's own output
capacitance and its short-circuit current are not in the formula. The
shortfall is nearly fixed a cycle (about 19 fJ on every sky130 li1 wire in
that run), so it weighs most on short resistive wires, where
Cwire is smallest. The quarter-length li1 wire came out 18.6 % short,
against 9.8 % at the whole length. The two are reported side by side and
not gated.

Timed paths
-----------

After ngspice, the run writes for every wire a Verilog netlist, a SPEF
(IEEE 1481) of its ladder and, from OpenSTA, an SDF, all in
build/KIT-CORNER/wires/sta/ under the stem LAYER_FORM_LENGTH. The netlist holds
the driver from port ``in``, the net ``w`` and the load, whose output goes
to port ``out``. The SPEF's net ``w`` runs from ``driver:Y`` through the
inner nodes ``w:1`` to ``w:31`` to ``load:A``, with the deck's resistors in
``*RES`` and its capacitances, half a segment at each end, in ``*CAP``. The
load pin's own capacitance comes from the Liberty, as it does in any
extracted design. The units of the header are those of our Liberty of the
kit's inv_8 (ns, pF and kohm for both kits).

A grounded or Miller wire's SPEF holds three nets. The victim ``w`` has
Cg to ground at each node and a coupling capacitor of Cc from each node to
the node at the same place on each neighbour net, ``a`` and ``b``. Each
neighbour has the same resistors, Cg + Cc to ground (its outer coupling
grounded) and the same coupling capacitors listed again under its own
``*D_NET``. The netlist holds both neighbour nets with an inv_8 driver and
load of their own (``a_driver``, ``a_load`` and so on, fed from their own
ports), because OpenSTA warns of every coupling capacitor whose far net is
not in the design, and then crashes (OpenSTA 3.1.0, SIGSEGV). A Miller wire
is also written as one line with F times its coupling grounded, under
LAYER_miller_LENGTH_flat, for the coupling read.

sta/wires.tcl times every wire of a kit in one OpenSTA session. A coupled
SPEF is read with ``-keep_capacitive_coupling -coupling_reduction_factor F``,
at 1 for the grounded form and at the Miller factor for the Miller form.
Without ``-keep_capacitive_coupling`` OpenSTA 3.1.0 grounds the coupling at
factor 1 whatever F is, and says nothing. It reads the
Liberty, then for each wire the netlist and the SPEF, sets the input
transition to wire_slew_s and no load on ``out``, and reports for each edge
the arrival at ``load/A`` and at ``driver/Y`` and the slew at ``load/A``,
first with arnoldi and then with dmp_ceff_elmore. The path is the arrival at
the load pin, and the wire arc is the difference of the two arrivals.
OpenSTA's pin properties are stale until a path search has run, and reading
one before it crashes OpenSTA 3.1.0, so the script finds both paths to
``out`` first. It then writes the SDF with wire_sdf_digits (6) decimals of a
nanosecond, links the netlist again, which drops the parasitics, reads the
SDF alone and reports the arrivals once more, with OpenSTA's count of
annotated delay arcs.

The session runs twice, once with our Liberty of the inv_8 and once with the
kit's shipped Liberty, which audits the kit's own driving claims. Any
Warning or Error line in either log, a path that does not end on the input's
own edge after the two inverting stages, or a result line that can't be
read stops the run with the log named.

The timed-path gate holds OpenSTA with our Liberty and dmp_ceff_elmore
within timed_path_pct (10 %) of the ngspice path delay, on every wire and
edge of both kits. arnoldi and the shipped Liberty are reported beside it
and not gated. A wire that misses keeps its SPEF and its rows, is marked
``miss`` in wires.csv, and must stand on signoff/pending as
``zilk:wire:KIT/CORNER/LAYER/FORM/LENGTH/EDGE`` with its error, the edge
being the one at the load pin. ``zilk run`` and ``zilk pending`` fail on a missed
wire without its row, on a row whose error differs, and on a row for a wire
that passes.

In ``tclsh zilk run`` of 2026-12-21, on the tree of the commit that made the
written pin capacitance of two parts, every wire of every form passed on
both kits. The worst were -9.2 % on sky130 (lone li1 at 435.466 um and
grounded li1 at 337.374 um, rising) and -7.4 % on ihp-sg13g2 (lone Metal1 at
8078.2 um, rising). On li1 the wire's resistance (5.7 to 33 kohm) is 4 to
57 times the driver's R0 of either edge, and the load pin is 15 to 67 % of
the net's capacitance, so the pin's written capacitance weighs most there.
OpenSTA takes one linear capacitance for each load pin and edge. A path
that ends at the pin is timed best by the charge up to the pin's delay
threshold alone, which puts the rising li1 wires at -8.6 %. The written
figure also carries a quarter of the charge between the slew thresholds,
which chains of gates need (Leakage audit, Input capacitance), and that
moves the rising li1 wires to -9.2 % and the falling ones from about 0 to
+5.2 %.

The coupling read holds OpenSTA on each Miller wire's coupled SPEF at F
within coupling_read_pct (0.5 %) of its flat copy on both edges. It guards
the option above, which a plain ``read_spef`` would drop without a word. In
that run the largest difference was 0.0023 % (ihp-sg13g2) and 0.0012 %
(sky130).

Gates
-----

=============  ==============================================================
Gate           Holds when
=============  ==============================================================
slew-bound     For each layer, the direct run at the found length is within
               the bound, the run at wire_over_factor times it is over, and
               wires.csv holds both edges of every fraction
segments       The longest wire of the most resistive layer, run again with
               twice wire_segments and the same window, moves no path or wire
               delay by more than wire_segments_pct (1 %)
timed-paths    OpenSTA's path within timed_path_pct (10 %) of ngspice, for
               every wire and edge; a miss is left out and listed instead
sdf-readback   Every delay arc of the SDF annotated, and the path from the
               SDF alone within wire_sdf_floor_s (10 fs) of the path it was
               written from
spef           Each lone SPEF and flat copy, read back by our own reader,
               holds net w alone with wire_segments resistors, one
               capacitor more, and R, C and its ``*D_NET`` total within
               wire_spef_pct (0.1 %) of the ladder. Each coupled SPEF holds
               w, a and b, each joined to its driving pin; w has
               wire_segments resistors, one ground capacitor more and twice
               that many coupling capacitors, each to the node at the same
               place on a neighbour net of the netlist; and R, Cg, Cc to
               each neighbour and the total are within the same bound
coupling-read  OpenSTA on every Miller wire's coupled SPEF within
               coupling_read_pct (0.5 %) of its flat copy, on both edges
rcx-rules      For each layer, the rules' Cg, Cc and lone C in the reading
               the extraction supports within rcx_rules_pct (1 %) of the
               extraction
=============  ==============================================================

``zilk check`` judges them from the tables and the files in sta/. They are
accuracy gates, so none may stand on signoff/pending. With ``-layers`` the
segment check takes the most resistive of the layers run.

Second figures
--------------

The tests hold each kind of figure to a hand calculation or a second
simulation at one point. Those that run ngspice are in tests/wiresrun.test.

==========================  ==================================================
Figure                      Held against
==========================  ==================================================
R and C per micrometre      Hand calculations of sky130 met1 and li1 and
                            sg13g2 Metal1 and TopMetal2
Slew-bounded length         Direct runs at it and 1 % over it, on the most
                            resistive layer of each kit
Path and wire delay, slews  A deck written by hand (8 segments, crossings by
and energy                  ``when``, one source for the driver's supplies) on
                            1000 um of sky130 met1, within 1 %
Path delay                  The timing deck's capacitor of the same total, on
                            a wire of no resistance, within 5 %
R0                          Two lengths of a wire of no resistance in the wire
                            deck, against the timing deck, within 2 %
Elmore                      The closed form of the pi ladder, at 1, 7 and 64
                            segments
Energy and EDP              A hand calculation of the formula, and the
                            integrated energy on one met1 wire of each kit
                            within wire_energy_pct (10 %)
SPEF                        A SPEF written by hand for a ladder of two
                            unequal segments (tests/spef.test), and every
                            wire's SPEF read back against its ladder (gate
                            spef)
OpenSTA path                ngspice on every wire and edge (gate
                            timed-paths), and the made-up inverter's table
                            looked up by hand on a wire of 30 fF and 2 mohm,
                            within 0.5 % (tests/sta.test)
arnoldi, shipped Liberty    ngspice on every wire and edge, reported
SDF                         The path from the SDF alone on the bare netlist,
                            on every wire (gate sdf-readback)
Cg, Cc and the lone C       The rules' rows in the supported reading on every
                            layer (gate rcx-rules), and sky130 met1's row and
                            extraction against figures by hand
                            (tests/rcx.test)
Each form's C per um        By hand, tests/wires.test wires-15.1
Miller-form path delay      A deck written by hand on 1000 um of sky130 met1
                            whose coupling capacitors go to neighbours that
                            follow the victim at a gain of 1 - F, so that
                            each carries F times its charge; within 0.11 %,
                            while the grounded form lies 21 % under it
                            (tests/wiresrun.test wiresrun-10)
Coupled OpenSTA path        The flat copy on every Miller wire (gate
                            coupling-read), and the made-up inverter's table
                            by hand on a near-lumped coupled wire at 1 and
                            1.4 (tests/sta.test sta-24)
==========================  ==================================================

Reports
-------

The run writes build/KIT-CORNER/wires/ and puts it in place only when it is
complete, so a failed run leaves the last run's tables. ``make reports``
copies report.md to doc/ as wires-KIT-CORNER.md.

============  ==============================================================
File          Content
============  ==============================================================
layers.csv    One row a layer and form, as above
wires.csv     One row a wire and edge, with the figures above, the wire's R
              and C, C_L and R0, its form and factor, and OpenSTA's path (sta_path_ns,
              sta_error_pct), wire arc and slew at the load pin, arnoldi's
              and the shipped Liberty's paths and errors, the path from the
              SDF with its arc counts, the verdict (timed_path), and for
              a Miller wire its flat copy's path and the coupling read
              (flat_path_ns, coupling_read_pct)
energy.csv    One row a lone wire, with the formula's terms and results, the
              integrated energy and the formula's error against it
segments.csv  The segment check, one row an edge and delay
driver.csv    One row an output edge, with R0, its loads and delays, Cpin,
              Ilkg and whether the leakage is written
report.md     The driver, each layer's lone wire, its coupling, each form's
              slew-bounded wire, every wire, OpenSTA's errors with both
              Liberty files, the coupling read and the segment check
sta/          Each wire's netlist, SPEF and SDF, the SDFs of the shipped
              Liberty in shipped/, and each session's list and log
============  ==============================================================

Results
-------

The figures quoted here are from ``tclsh zilk wires`` on 2026-12-20, on the
tree of the commit that added the coupled forms. ``make reports`` copied that
run's report of each kit to doc/wires-sky130-tt_025C_1v80.md and
doc/wires-ihp-sg13g2-typ_1p20V_25C.md, and the README's Wires section sums
them up.

Not built yet
-------------

Neighbours that are driven (quiet, against and with, and the Miller factor
fitted to each) and repeaters are not built yet (signoff/pending:
``zilk:unbuilt:driven-neighbours``, ``zilk:unbuilt:quiet-neighbours`` and
``zilk:unbuilt:repeaters``).
