Design review
=============

The plan was read by three reviewers before any design work, and a second
review of the plan sent in more cases later. Each row below gives the failing
case, its severity, what the design does about it, and the test or run that
covers it. A row whose part is not built yet says so and stands on
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The when-swap fault sits on o2bb2ai_2, whose leakage is left out, and
       both deck forms share one labelling, so no check would change.
     - serious
     - Built. ``zilk check`` reads states.csv back, parses every ``when`` on its
       own into its input vector, and compares form B's copy of that vector,
       for every audited cell whether written or not.
     - Fault ``when_swap`` in signoff/sky130hd.toml: tests/faults/when_swap.patch
       swaps the labels of the first two states of o2bb2ai_2 (0.90 and
       11.0 pW), and ``zilk check -kit sky130`` must print their fresh-run
       failure although the cell is left out. tests/leakage.test fresh-2 (two
       labels swapped fail) and fresh-5 (a label that names two vectors
       fails).
   * - R2
     - The unit fault, planted where comparison and writer share one
       conversion, would drop every sg13g2 cell and leave signoff nothing
       to fail.
     - serious
     - Built. The writer converts into the header's unit in its own proc
       (``leakage_in_unit``), apart from the reader's. The patch
       tests/faults/leakage_unit.patch targets only that proc.
     - Fault ``leakage_unit`` (caught by signoff arcs at 3.213e+05 pW against
       321.3 pW) and ``leakage_unit_readback`` (caught by ``zilk check``).
       tests/liberty.test checks the reader on 1pW, 1nW, 10nW, 100fW and
       garbled units, and a written 2.5 pW as 2.5 in 1pW and 0.0025 in 1nW.
   * - R3
     - Kit agreement was both a gate and the trigger for pending rows, so CI
       would fail on every landing or the kit median could never fail.
     - serious
     - Built. Each cell is held to a median of 50 %. A cell that misses keeps
       its findings, loses its leakage groups, and must stand in
       signoff/pending as ``zilk:leakage:CELL/CORNER`` with its measured
       median. ``zilk run`` fails unless the two sets are equal. The kit median
       holds the written states of each kit, and the median over every
       compared state is printed beside it.
     - tests/leakage.test pending-1 to pending-6 (an extra miss, a listed cell
       that now agrees, a row without the measured figure, an accuracy gate
       on the list). ``make run`` on 2026-12-19: sky130 inv_8 left out at
       108.2 %, sg13g2 written states 5.0 %.
   * - R4
     - The NMOS-length fault relied on a "state off" finding that a 2.8 times
       rise on sg13g2_inv_8 would not raise.
     - moderate
     - Built, as R12 below changed it. tests/faults/nmos_length.patch makes
       the netlist reader double XN0's length in sg13g2_inv_8, and the fault
       is caught by the comparison of left-out parts with signoff/pending,
       not by signoff arcs.
     - Fault ``nmos_length`` in signoff/ihp-sg13g2.toml (``zilk pending``
       must name sg13g2_inv_8 as left out without a row). tests/audit.test
       audit-16 applies the patch to a copy: both states are off and the
       median error is 131.4 % (902 and 1344 pW against shipped 348 and
       659 pW, a run of 2026-12-19).
   * - R5
     - sdfbbp_1 with the clock low and RESET_B asserted: the stored value and
       the clear disagree and the cell writes nothing.
     - serious
     - Built. A vector is audited once for each stored bit only where no
       asynchronous pin is asserted, which the switch-level evaluation of the
       netlist decides. Where one is, the vector is one state keyed by the Q
       and Q_N that the run gives, and the clear, preset and
       clear_preset_var derived from those states must predict every one of
       them at both clock levels, or the audit fails.
     - tests/flipflop.test flipflop-1 (the 80 states of sg13g2_sdfbbp_1, 32
       stored and 48 forced, each clean in form A and form B) and
       flipflop-6 and flipflop-7 (a nodeset planted on the wrong bit fails
       form A, and form B at the fresh-run gate). tests/sequential.test
       forcing-2 to forcing-4 and forcing-6 (forced outputs that hang on a
       data input, a clear that forces both outputs low, a group that does
       not predict a forced state, a stored state with a pin asserted).
   * - R6
     - A coupled met1 wire took the LEF's lone-wire C plus the RCX coupling
       (34 % high), and Metal1 of ihp-sg13g2 has no coupling column.
     - serious
     - Not built (pending: ``zilk:unbuilt:coupled-wires``).
     - Not run yet.
   * - R7
     - OpenSTA grounds the coupling with one factor, but switching neighbours
       in ngspice act as 0, 1 or 2.
     - serious
     - Not built (pending: ``zilk:unbuilt:wire-benchmark``). OpenSTA is to be
       gated only against the ngspice wire of the same capacitance.
     - Not run yet.
   * - R8
     - For ebufn the derived function A&!TE_B differs from the shipped A on
       rows where the output is Z.
     - moderate
     - Built. The rows where an output is Z are don't-cares when its
       function is minimised, when it is compared with the shipped function
       and when the written Liberty is read back.
     - tests/threestate.test function-1 (the ebufn table against the
       shipped "A" and "TE_B" gives no finding), function-2 (a real
       difference gives one) and function-3 (a difference only on Z rows
       gives none). Both ebufn audits derive "A" and "TE_B" and raise no
       function finding (tests/audit.test audit-21, and the sky130 run in
       tests/threestate.test real-1).
   * - R9
     - ngspice's abstol equals the 1 pA floor and reltol moves a stack node by
       1.8 mV, so two deck forms could differ by solver noise.
     - serious
     - Built. gmin, abstol, vntol and reltol come from lib/spec.tcl, with a
       comment in each leakage deck.
     - tests/audit.test tolerance-1 and tolerance-2: the four tightened
       tenfold on sg13g2_xnor2_1 and sky130_fd_sc_hd__inv_8 move no state by
       more than a tenth of the fresh-run bound.
   * - R10
     - The first step held too much for one issue.
     - moderate
     - The first issue audits sky130_fd_sc_hd__inv_8, sg13g2_inv_8 and
       sg13g2_xnor2_1 only.
     - The scope of this issue. A cold ``zilk run`` took 10.7 s
       (bench/run.sh, 2026-12-19).
   * - R11
     - With 32 or more flip-flop copies in one ``op``, ngspice falls back to
       gmin stepping and drops the nodesets, so stored states land on the
       wrong value, and in CLK-high states the two stored values differ in
       power by too little for the fresh-run gate to see.
     - serious
     - Built. Form B solves eight copies of a storage cell to a deck
       (storage_copies in lib/spec.tcl), every deck with nodesets fails on
       any gmin stepping, source stepping or transient operating point, and
       the fresh-run gate checks each copy's outputs against its parsed
       ``when`` as well as its power. Every node that the switch-level
       evaluation settles gets a nodeset, not only the loop nodes, because
       one state of sg13g2_sdfbbp_1 stepped and landed wrong with the loops
       alone.
     - tests/sequential.test fresh-2 (a copy that lands on the other bit
       fails), jobs-2 (every deck with nodesets carries the stepping
       patterns), tests/pool.test pool-3.10 (a stepped run fails only with
       them), and tests/flipflop.test flipflop-1 and flipflop-7.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - OpenSTA at Miller factor 1 grounds cg + 2cc, but quiet neighbours that
       are themselves resistive wires move with the victim, so on a long
       sky130 met1 wire the coupled far end is faster than the grounded one
       and the timed-path gate at factor 1 can't hold 10 %.
     - serious
     - The case holds. Not built (pending: ``zilk:unbuilt:quiet-neighbours``).
       The rule for the wire benchmark: gate factor 1 against an ngspice wire
       whose whole coupling goes to ground, and report driven quiet
       neighbours with their fitted Miller factor, as for switching ones.
       The probe also found the far-end slew going the other way (the
       grounded wire is a third too fast), so the fitted factor must not be
       used for slew.
     - tests/cases/review/quiet_neighbours.sp on 2026-12-19: grounded over
       coupled delay 1.206 (no driver) to 1.258 (300 ohm driver) on 1, 2
       and 4 mm, fitted factor 0.79 to 0.82, slew ratio 0.67 to 0.69.

Review at the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ``abc -liberty`` on a library without a buffer and a two-input NAND
       stops with "Could not match both phases of AIG node" or crashes, and
       it refuses a file with fewer than three cell classes, so neither the
       per-cell files nor the cells of the specification alone can be mapped.
     - serious
     - Built. Each kit's library carries buf_1 and nand2_1 as a mapping
       basis, audited like every other cell, and the audit writes one whole
       library for each kit and corner. The mapping gate of ``zilk check``
       maps tests/cases/mapping/mapping_design.v onto it with ``abc -liberty``
       and proves the result equal to the design with ``equiv_make``,
       ``equiv_simple -seq``, ``equiv_induct`` and ``equiv_status -assert``.
       ABC's multi-output warning would fail the gate on sky130, so cells
       with more than one output (sky130_fd_sc_hd__fa_1) are passed to ABC
       as ``-dont_use`` and reported as unused.
     - The mapping gate on both kits, and tests/mapping.test: a copy of the
       library with the function of a used cell changed fails the proof
       (sky130 mux2i_1, sg13g2 xnor2_1), and a missing library fails.
   * - M2
     - Yosys caches its conversion of a Liberty file under $TMPDIR, so a
       library rewritten at the same path can be mapped from a stale
       conversion.
     - moderate
     - Built. Every Yosys run has its own folder under build/runs/, emptied
       first, with TMPDIR inside it.
     - tests/mapping.test maps a library rewritten at the same path from its
       new text. The stale conversion itself was not reproduced.
   * - D1
     - ``zilk audit -kit ihp-sg13g2 -cells sg13g2_nosuchcell`` failed with a
       clear message but had already deleted the kit's written Liberty.
     - serious
     - Built. The audit writes into audit.new/ and liberty.new/ and moves
       them into place only when it has finished.
     - tests/audit.test audit-14 (an unknown cell) and audit-15 (a garbled
       netlist) compare every file of the last run's audit and liberty
       folders before and after the failed audit.
   * - R12
     - With XN0 of sg13g2_inv_8 at twice its length the cell is left out, so
       signoff arcs compares no leakage of it and its pin capacitance rises
       only 1.29 times, inside 1.35. A fault entry naming arcs would fail on
       a clean tree.
     - serious
     - Built. The fault is caught by ``zilk pending``, which compares the
       left-out parts with signoff/pending, and the findings gain two
       "state off" rows.
     - Fault ``nmos_length`` and tests/audit.test audit-16, as for R4.
   * - R13
     - ``read_liberty`` makes ebufn a ``$tribuf`` and sdfbbp_1 an
       asynchronous flip-flop, and ``equiv_simple`` has no SAT model for
       either, so the mapping proof can't run with them instantiated.
     - serious
     - Built. The plan's ``tribuf -formal`` did
       not hold as written: it turns a lone driver into a wire, and a trial
       run proved a library whose ebufn had ``three_state`` ``!TE_B``. Each
       driver is mapped to a multiplexer that gives a constant while it is
       disabled, and the proof runs once with 0 and once with 1. The design
       places each kit's ebufn, and the gold side reads a ``bufif0`` model
       of it. The design also places each kit's scan flip-flop, and the
       gold side reads a model built from ``$_DFFSR_PNN_``. Both sides go
       through ``clk2fflogic``, because with ``async2sync`` a trial run
       proved flip-flops with ``clocked_on`` ``"!CLK"``, where the plan
       named ``async2sync``.
     - The mapping gate on both kits with the ff groups that the audit
       derives (33 of 33 ``$equiv`` cells with z as 0 and as 1 on
       ihp-sg13g2, 2026-12-20). tests/mapping.test
       mapping-5b (a copy of each kit's library with ``three_state``
       ``!TE_B`` or function ``!A`` fails), mapping-6c (``TE_B&A`` fails
       only with z as 1, ``TE_B&!A`` only with z as 0), mapping-5c and
       mapping-6d (a library without the ebufn fails). On the scan test
       library, mapping-30 to mapping-37: correct ff groups pass with each
       kit's placed cells, and a wrong ``next_state``, swapped ``clear`` and
       ``preset``, ``clocked_on`` ``"!CLK"``, reset winning over set, a
       missing flip-flop, a missing ``next_state`` and a model with two
       asynchronous controls in one always block fail.
   * - R14
     - sg13g2_ebufn_2 with TE_B and A high, its output open, settles at
       1.08 V, within 10 % of VDD, so the voltage rule alone reads a 1 and
       derives three_state ``!A&TE_B``. The disabled figure also depends on
       where Z sits.
     - serious
     - Built. A three-state output is tested for Z first, by the current
       into it held at each rail in copies of the cell in both deck forms
       (bound z_current_a, 100 nA). The written Z-state leakage is the one
       held at the supply, and the open and ground-held figures stand beside
       it in states.csv, disabled.csv and the findings.
     - tests/threestate.test: zvalue-4 (the 1.08 V case is Z), table-3 and
       fresh-3 (a planted Z state that drives a rail fails form A and the
       fresh-run gate), table-4 and fresh-4 (a planted enabled state that
       floats fails both), real-1 (sky130 derives "TE_B"), and
       tests/audit.test audit-21 (sg13g2_ebufn_2 derives "TE_B").

Review of the wire benchmark plan
---------------------------------

Rows W2 and W4 belong to the lone wires' timed paths, and rows W1 and W3
to the first part of the coupled step, the grounded and Miller forms. All
four are built. Row C1 is the cost of a run, which every wire sweep would pay
again, so it was built first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The whole sky130 tt section took 8.4 s to load in a planning run
       (9.1 to 9.8 s in the reviewer's decks), and the 110 starts of a
       cold run spent most of their time loading it. Without its legacy
       discrete files it loaded in 0.29 s with the same currents to seven
       digits on sky130_fd_sc_hd__inv_8, but sky130_fd_sc_hd__sdfxtp_1
       instantiates sky130_fd_pr__special_nfet_01v8, which only those files
       define.
     - moderate
     - Built. lib/models.tcl follows the kit's section through its
       ``.include`` and ``.lib`` lines and indexes what every file defines
       and uses. A deck includes the section's own lines and only the files
       that define the cell's devices, with whatever those definitions use.
       A device that no file defines, a parameter that no kept file
       defines, and a global option left only in a dropped file are errors
       before ngspice starts.
     - The second simulation, tests/modelsrun.test: one state of one cell
       for every device kind of each kit record, with the kept files and
       with the whole section, supply currents within 0.01 %
       (sky130_fd_sc_hd__inv_8 and sky130_fd_sc_hd__sdfxtp_1 agree to every
       printed digit, 2026-12-20). tests/models.test runs the index on a
       section of level-1 devices in tests/cases/models.
   * - W1
     - 2 mm of sky130 met1 with 210 fF to each of two neighbours:
       ``read_spef -coupling_reduction_factor`` gives the same path delay
       at 1.0 and 1.4 (0.7127 ns), because OpenSTA grounds the coupling at
       factor 1 unless ``-keep_capacitive_coupling`` is given, and warns
       about nothing. Neighbour nets missing from the Verilog give warning
       1650 once for each coupling capacitor.
     - serious
     - Built. sta/wires.tcl reads every coupled SPEF with
       ``-keep_capacitive_coupling -coupling_reduction_factor F``, at 1 for
       the grounded form and at the Miller factor for the Miller form. The
       netlist holds both neighbour nets, each with an inv_8 driver and
       load of its own, and the spef gate fails a coupling capacitor whose
       far net the netlist lacks. With a neighbour net missing, OpenSTA
       3.1.0 warns of each capacitor and then crashes (SIGSEGV).
     - The coupling-read gate on every Miller wire and edge of both kits:
       OpenSTA on the coupled SPEF at 1.4 against the same wire written as
       one line with 1.4 times its coupling grounded, within 0.5 % (largest
       difference 0.0023 % in the run of 2026-12-20). The ``[[fault]]``
       entry coupling_keep in signoff/sky130hd.toml
       (tests/faults/coupling_keep.patch) drops the option from a copy,
       and the coupling read then fails on every Miller wire (7.8 to
       25.2 % under the flat copy in a run on a copy). tests/sta.test
       sta-24 to sta-24d (a near-lumped coupled wire of the made-up
       inverter at 1 and 1.4 against its table by hand, the flat copy,
       the missing neighbours) and tests/wires.test wires-16.1 to 18.5.
   * - W2
     - The plan both failed CI on a missed timed path and left a missed
       wire out of the written SPEF set, while every wire needs a SPEF.
       sky130 li1 at 480 um with the shipped inv_8 was -8.6 % rising and
       +3.9 % falling in the review's probe.
     - serious
     - Built. Every wire gets its netlist, SPEF and SDF. A wire that misses
       keeps them and its rows in wires.csv and the report, is marked
       ``miss``, and stands on signoff/pending as
       ``zilk:wire:KIT/CORNER/LAYER/FORM/LENGTH/EDGE`` with its error. ``zilk
       run`` and ``zilk pending`` fail on a miss without its row, on a row
       whose error differs and on a row for a wire that passes. No bound
       was widened. In the run of 2026-12-21 every wire passed, and the
       shipped Liberty gave -10.0 % rising at 435.466 um of li1.
     - tests/wires.test wires-14.1 (a path just past 10 % on either side
       is left out and named with its error, one just inside passes),
       14.2 (a recorded verdict that disagrees fails) and 14.8; and
       tests/report.test pending-9 to pending-14 (a missed wire without
       its row, a row for a wire that passes, a row with another error or
       sign, a garbled item, another corner). CI's ``zilk run`` compares
       the list with the fresh run.
   * - W3
     - ihp-sg13g2 Metal1 has coupling 0 at every spacing and 0.1333 fF/um
       to ground at 0.18 um. Taking ground from that row and the rise again
       as coupling counts it twice. The rules' no-neighbour rows are also
       about half the LEF's C on every layer read, so the columns may be
       for one edge.
     - serious
     - Built. One OpenRCX extraction for each kit (lib/rcx.tcl) of a lone
       wire and three wires at minimum width and spacing on every routing
       layer settles the reading: each row holds one edge of the wire, so a
       wire's ground is twice the row's fringe and its coupling to each
       neighbour the row's coupling. On ihp-sg13g2 Metal1 the extraction
       gives no coupling either, so the layer is marked folded. Its ground
       is the lone wire's extracted C (0.0857 fF/um) and half the rise of
       the middle wire's ground over it is Cc (0.0905 fF/um), so the
       grounded form holds 0.2666 fF/um, the 0.224 and 0.133 of the review
       being neither.
     - The rcx-rules gate on every layer of both kits: the rules' rows in
       the edge reading against the extraction within 1 % (0.0 % on every
       layer in the run of 2026-12-20). tests/rcx.test holds sky130 met1's
       rules row and its extraction to figures by hand and the folding of
       ihp-sg13g2 Metal1.
   * - W4
     - The rise-fall fault assumed edges 30 % apart. The review measured
       29 % on 4.5 mm of met1 and 25 % on 480 um of li1, so a swapped path
       misses by 17 to 22 %.
     - minor
     - Built. The fault takes the arrival at the load pin from the other
       edge in sta/wires.tcl, as a patch to a copy. In our run of
       2026-12-20 the swapped paths missed by +17.1 % and -21.5 % on met1
       at 5069.92 um and by -19.2 % rising on li1 at 435.466 um, against
       the 10 % gate.
     - The ``[[fault]]`` entry wire_edges in signoff/sky130hd.toml
       (tests/faults/wire_edges.patch): signoff applies it to a copy, runs
       ``zilk wires -kit sky130`` and ``zilk pending``, which must name the
       met1 wire at 5069.92 um rising as a miss without its row.
   * - W5
     - OpenSTA was 10 to 13 % off on sky130 inv_8 chains: fanouts 16 and
       32, alternating, and single behind a slow edge.
     - serious
     - First two built. The last fails, +12.8 %: no written model held
       every chain and wire.
     - tests/fanout.test

Review of the coupled, repeater and cross-kit plan
--------------------------------------------------

These rows belong to steps 6a, 6b and 7. The first part of 6a, the
extraction and the grounded and Miller forms, is built. Each row names the
step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Step
   * - X1
     - One repeater deck a layer with every k side by side would hold 825
       sky130 inv_8 on met1, about 12 GB, because each costs about 14.5 MB.
     - serious
     - One deck for each k through the pool, a count limit of inv_8 a deck
       in lib/spec.tcl, and a fixed CI sample of layers.
     - 6b (repeaters, pending: ``zilk:unbuilt:repeaters``)
   * - X2
     - In a coupled chain of three lines each neighbour couples only to the
       victim, so it is lighter and runs ahead, and the least k measures
       that drift.
     - serious
     - The against and with forms are a ring of four lines with a skew
       check against a bound in lib/spec.tcl.
     - 6a, part two (pending: ``zilk:unbuilt:driven-neighbours``)
   * - X3
     - Putting the against chain under the timed-path gate, while OpenSTA
       has no crosstalk model, would pass only by its own fitted factor.
     - serious
     - The grounded and Miller chains are gated, and the against chain is
       reported with its fitted factor.
     - 6b (pending: ``zilk:unbuilt:repeaters``)
   * - X4
     - Tukey fences over both kits together name almost nothing in the
       leakage column and half the stack in the length column.
     - serious
     - Each kit's columns are fenced on their own, with a fenced column of
       the ratio between the kits, and a column of fewer than four values
       gets no fence.
     - 7 (pending: ``zilk:unbuilt:cross-kit``)
   * - X5
     - The fitted-factor search had no bracket, and a factor under
       -Cg / (2 Cc) makes a capacitance negative.
     - minor
     - The bracket runs from that factor to a top in lib/spec.tcl, and a
       delay outside it is an error naming the wire and form.
     - 6a, part two (pending: ``zilk:unbuilt:driven-neighbours``)
   * - X6
     - The second figures listed only EDP and Elmore.
     - minor
     - Each kind of reported figure has one hand calculation or second
       run. For the first part of 6a: Cg and Cc against the rules' rows
       (gate rcx-rules, tests/rcx.test), each form's line by hand
       (tests/wires.test wires-15.1), the Miller form's path delays against
       a deck of explicit coupling to neighbours that follow the victim at
       a gain of 1 - F (tests/wiresrun.test wiresrun-10), the coupled SPEF
       against its ladder (gate spef) and OpenSTA's coupled read against
       its flat copy (gate coupling-read).
     - 6a, then 6b and 7 for their own figures
   * - X7
     - The global role paired sky130 met4 with TopMetal1.
     - minor
     - Layer roles follow the LEF's width and RPERSQ classes.
     - 7 (pending: ``zilk:unbuilt:cross-kit``)
