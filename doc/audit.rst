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

Four deck templates in decks/ serve every cell, and two more give the second
figures of pin capacitance.

.. list-table::
   :header-rows: 1

   * - Template
     - Form
     - Prints
   * - leakage_a.sp
     - The cell once; every vector by ``alter`` and ``op`` in one control
       block, so the models load once a cell. A cell with a three-state
       output gets two more copies, the output held at each rail.
     - ``sK_v_OUT`` and ``sK_i_PIN`` (current into the cell) for state K.
   * - leakage_b.sp
     - One inlined copy of the cell a state, each terminal fed through its
       own 0 V ammeter, and a single ``op`` for the copies of one deck.
     - The same names, from the ammeters.
   * - pincap.sp
     - One copy for each input pin and each vector of the other inputs, in
       one transient: a full-swing ramp up, a settling time, a ramp down.
     - The charge of each edge up to the pin's delay threshold, up to each
       of its slew thresholds and over the whole swing (Input capacitance,
       below).
   * - zcap.sp
     - One copy for each vector where a three-state output is Z, the ramp on
       the output.
     - The charge of each edge, as pincap.sp.
   * - pincap_ac.sp
     - The cell once, one pin biased at 121 levels, one AC point at each.
     - The imaginary part of the pin current at each level.

Model files
-----------

The device models are those of sky130A libs.tech/combined/sky130.lib.spice,
section tt, and of ihp-sg13g2 libs.tech/ngspice/models/cornerMOSlv.lib,
section mos_tt. The written leakage holds for those files and sections.
sky130A also ships a second set, libs.tech/ngspice/sky130.lib.spice, and its
leakage differs: with A high, sky130_fd_sc_hd__inv_8 draws 12.1 pW with it
against 21.8 pW with the combined set (form A, a run of 2026-12-21), far
outside the fresh-run bound of 2 %.

A deck does not include the kit's whole model section. Loading the sky130 tt
section takes several seconds a start, nearly all of it in the legacy
discrete files that no standard cell of the audit uses. lib/models.tcl reads
the section once a run, follows its ``.include`` and ``.lib`` lines, and
indexes what every file defines (``.subckt``, ``.model``, global ``.param``)
and uses (the devices that its instance lines name and the names in its
expressions). A deck then gets the section's own lines, followed by the files
that define the devices of its cell and whatever those use, in the section's
order. A subcircuit's body is followed only when the subcircuit is
instantiated, because ngspice never evaluates the body of one that is not. A
file included inside a subcircuit belongs to that subcircuit. A binned model
such as ``sky130_fd_pr__nfet_01v8__model.0`` is found under its name without
the bin number.

For sky130_fd_sc_hd__inv_8 this keeps four of the section's 118 files
(parameters_fet_tt, parameters_res_nom, models_global and models_fet), and
sky130_fd_sc_hd__sdfxtp_1 adds the two files of
sky130_fd_pr__special_nfet_01v8. On ihp-sg13g2 the mos_tt section has only
the MOS model file and the parameter file that it includes inside each
subcircuit, so both stay.

The index fails before ngspice starts when a device of the cell is defined
by no file of the section, when a kept file uses a parameter that no kept
file defines, and when a dropped file holds a global statement (``.option``,
``.temp``, ``.global``) that no kept file holds too. The last one guards the
``.option scale=1.0u`` of sky130, which models_global.spice holds and the
legacy all.spice repeats. The cache key hashes the files that the deck
reaches, so a change in a dropped file leaves the cached results in place.

tests/modelsrun.test is the second simulation: for every device kind of each
kit record, one state of the first cell that uses it is run with the kept
files and with the whole section, and every supply current must agree within
``models_agreement_pct`` (0.01 %).

Form B and the input-capacitance decks are split by count, with the limits
in lib/spec.tcl. A form B deck holds at most four copies. With eight copies
of sky130_fd_sc_hd__o2bb2ai_2 in one ``op``, ngspice's gmin and source
stepping both failed at our tolerances, and it fell back to a transient op
whose currents were off by five orders of magnitude. The pool now fails any
run that prints "source stepping failed" or starts a transient op, so such a
run never gives a value. An input-capacitance deck holds four copies, taken
pin by pin, so a pin's side vectors can fall into two decks. The copies of a
deck share its time points, and those follow the ramp corners and the largest
step alone, never the truncation error of a cell. In runs of the 0.1 ns ramp
on 2026-12-21, decks of one to 32 copies gave the same charge over the swing
within 0.007 %, and small decks took less CPU time for the same Newton
iterations and spread better over the workers (CPU time of the capacitance
decks, Copies a deck).

Leakage is pA, so ngspice's defaults (gmin of 1e-12 S across every junction,
abstol of 1e-12 A, reltol of 1e-3) would be as large as the signal. The
leakage decks take gmin, abstol, vntol and reltol from lib/spec.tcl, and a
test shows that tightening all four tenfold moves no state by more than a
tenth of the fresh-run bound.

Input capacitance
-----------------

OpenSTA loads a net with one capacitance for each load pin and edge, and it
takes that one figure both for the driver's delay, which ends where the net
crosses the delay threshold, and for the slew that the driver hands on,
which is the time between the slew thresholds. The written capacitance of a
pin and edge is therefore made of two measured parts:

- the charge that the pin draws up to its delay threshold
  (input_threshold_pct_rise and _fall of the kit's header, 50 % on both
  kits), over the swing up to that threshold (threshold_rise_f and
  threshold_fall_f in pincap.csv and zcap.csv), and
- the charge that it draws between its slew thresholds
  (slew_lower_threshold_pct and slew_upper_threshold_pct, 20 and 80 % on
  both kits), over the span between them (slew_rise_f and slew_fall_f),

weighted 3 to 1 (pincap_slew_share, 0.25), and the mean over the vectors of
the other inputs. Each ramp has a corner of its own at the delay threshold
and at each slew threshold, and each edge has four ``meas integ`` of the ramp
source's current, three ending at those corners and one after the settling
time. The charge over the whole swing is kept beside the written figure
(swing_rise_f and swing_fall_f). It is the charge that the supply delivers,
so the wire benchmark takes it for energy.

An input is no linear capacitor. Most of the charge of an inverter input is
drawn around its switching point, where the gate to drain capacitance is
charged against an output that swings the other way. On
sky130_fd_sc_hd__inv_8 that point lies just below half the supply, so a
rising edge draws this charge before it reaches the delay threshold and a
falling edge after it. Charge a volt over each tenth of the swing, from the
charge up to each tenth on a 4 ns ramp (A pin, run of 2026-12-21, fF):

.. list-table::
   :header-rows: 1

   * - Share of the supply
     - 0 to 0.3
     - 0.3 to 0.4
     - 0.4 to 0.5
     - 0.5 to 0.6
     - 0.6 to 1
   * - Rising edge
     - 15.1 to 15.3
     - 17.6
     - 34.8
     - 15.4
     - 12.4 to 13.5
   * - Falling edge
     - 15.2 to 15.4
     - 20.5
     - 31.9
     - 15.3
     - 12.4 to 13.5

So the A pin draws 19.59 fF rising and 13.26 fF falling up to the delay
threshold, 18.19 and 18.17 fF between the slew thresholds, and 16.45 fF over
the whole swing. A falling net of many such pins reaches its delay threshold
as fast as 13.26 fF says, and then slows down: its slew is that of about
18.2 fF. Stage by stage on the rising edge of the chain 32, 1, 32, 1
(tests/fanout.test, ngspice against OpenSTA, runs of 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Written inv_8 A figure
     - Heavy stages
     - Slew at the first heavy output (20 to 80 %)
     - Light stages
     - Chain
   * - ngspice
     - 198.7, 207.7 ps
     - 313 ps
     - 150.7, 153.0 ps
     - 710.1 ps
   * - Up to the delay threshold alone
     - -3.0, -3.1 %
     - 227 ps
     - -25.2, -26.3 %
     - -12.8 %
   * - Of two parts (written)
     - +4.9, +5.0 %
     - 247 ps
     - -21.8, -22.9 %
     - -6.7 %

The figure of two parts does not mend the slew that a heavy falling net
hands on, which one capacitance a pin and edge cannot do. It evens the
error out over a heavy stage and the light stage after it.

The share of the slew part follows from the first-order error of a stage
and the stage it drives. Let k be the driver's change of transition over
its change of delay with load, and g the next stage's change of delay with
its input slew. A figure C of the pin puts the two stages' delays off by
about (C - C_threshold) + g k (C - C_slew) times the driver's change of
delay with load, which is zero at C = (C_threshold + g k C_slew) / (1 + g k).
In the written sky130_fd_sc_hd__inv_8 tables (run of 2026-12-21) k is 1.3 to 1.4,
and g is 0.23 to 0.31 for a light stage after a falling net and 0.01 to
0.07 after a rising one, so g k is about 1/3 where it matters and the
share 1/4. A path that ends at the pin, as every wire of the wire benchmark
does, has g = 0 and wants the threshold part alone, and a light stage
after a heavy falling net wants more of the slew part, so the share is a
compromise that the fanout chains and the wires test from both sides. On the written
sky130 inverter the written figures are 19.24 fF rising and 14.49 fF
falling.

The charge up to the threshold grows with the ramp, as the output gets
further before the pin crosses it (A pin, runs of 2026-12-21, fF):

.. list-table::
   :header-rows: 1

   * - Ramp
     - sky130_fd_sc_hd__inv_8 rise
     - fall
     - sg13g2_inv_8 rise
     - fall
   * - 0.1 ns
     - 15.07
     - 12.88
     - 18.31
     - 17.66
   * - 2 ns
     - 19.47
     - 13.24
     - 21.18
     - 20.92
   * - 4 ns
     - 19.59
     - 13.27
     - 21.91
     - 22.08
   * - 16 ns
     - 19.61
     - 13.28
     - 23.26
     - 23.97
   * - Whole swing, 4 ns
     - 16.45
     - 16.45
     - 24.55
     - 24.54

The rows up to 16 ns are the part up to the delay threshold. The decks use
a ramp of 4 ns (pincap_ramp_s), on which the sky130 inverter is within
0.1 % of its figure at 16 ns, while sg13g2_inv_8 keeps growing, because its
output settles slowly near the switching point. The ramp is part of the
definition of the written figure, not a limit that has been reached.

With the share of 1/4, OpenSTA times every chain of tests/fanout.test but
one within the timed-path bound on both edges: four stages at fanouts of 4,
16 and 32, stages that alternate 8, 16 or 32 with 1, a light chain 1, 8, 1,
2 whose first input is 1.35 ns rising, and a chain of single fanouts whose
first input is 0.82 ns rising. The worst of these are +9.3 % on that last
chain and -6.7 % on 32, 1, 32, 1 (the README's fanout table). The chain of
single fanouts behind an inv_1 with 120 fF, whose first inv_8 sees 1.45 ns
rising, fails on its rising input: OpenSTA gives 0.14784 ns against
0.13107 ns from ngspice, +12.8 %. It is listed in tests/misses and
signoff/pending. The same figures hold every wire of both kits within the
bound, the worst -9.2 % on a rising li1 wire whose path ends at the pin
(Wires, Timed paths).

The error of a chain splits into four parts, measured stage by stage in a
probe of 2026-12-21 on the build of the written figures. Each stage of the
ngspice chain was run again alone, from its own input waveform as the chain
gave it (within 0.01 ps of the chain), from a ramp of the same 20 to 80 %
slew into the real load, and from that ramp into the written capacitance.
The input waveform part is the ramp against the real input, the load pin
part the written capacitance against the real pins, the interpolation part
the table against the last run, and the slew part OpenSTA's lookup at the
slew that it hands on against the lookup at the real slew. On the failing
chain's rising input (ps):

.. list-table::
   :header-rows: 1

   * - Stage
     - Edge at its load pin
     - ngspice
     - Input waveform
     - Load pin
     - Interpolation
     - Slew handed on
     - OpenSTA
   * - 1
     - falling, 160 ps
     - -8.23
     - +0.45
     - +5.43
     - -0.81
     - 0
     - -3.16
   * - 2
     - rising, 50 ps
     - 83.25
     - +2.68
     - +7.07
     - -0.68
     - -3.46
     - 88.86
   * - 3
     - falling, 17 ps
     - 24.68
     - +0.74
     - +1.27
     - -0.21
     - +0.19
     - 26.67
   * - 4
     - rising, 33 ps
     - 31.37
     - -1.48
     - +5.51
     - -0.01
     - +0.08
     - 35.47
   * - Chain
     -
     - 131.07
     - +2.39
     - +19.28
     - -1.71
     - -3.19
     - 147.84

The same split over whole chains on the rising input (ps):

.. list-table::
   :header-rows: 1

   * - Chain
     - ngspice
     - Input waveform
     - Load pin
     - Interpolation
     - Slew handed on
     - OpenSTA
   * - 1, 1, 1, 1 behind 120 fF
     - 131.07
     - +2.39
     - +19.28
     - -1.71
     - -3.19
     - 147.84 (+12.8 %)
   * - 1, 1, 1, 1 behind 60 fF
     - 148.11
     - +1.26
     - +17.02
     - -1.59
     - -2.90
     - 161.90 (+9.3 %)
   * - 1, 8, 1, 2 behind 110 fF
     - 301.35
     - +0.87
     - +31.22
     - -1.51
     - -6.22
     - 325.71 (+8.1 %)
   * - 4, 4, 4, 4
     - 310.45
     - -23.84
     - +31.34
     - -0.83
     - -4.95
     - 312.17 (+0.6 %)
   * - 8, 1, 8, 1
     - 264.51
     - -18.81
     - +19.89
     - -0.72
     - -17.76
     - 247.11 (-6.6 %)
   * - 32, 1, 32, 1
     - 710.06
     - -53.89
     - +50.85
     - -2.26
     - -42.37
     - 662.39 (-6.7 %)

On the rising input of every chain the written pins are heavier than the
real ones for the driver's delay. In the chains of single fanouts nothing
offsets this, so the load pin is the whole error. (On the falling input of
32, 1, 32, 1 the 32 pins of a heavy stage, rising over 750 ps, are heavier
than written, -17.7 ps a stage.) Elsewhere a ramp is the wrong input: the
output of an inv_8 into several pins is no straight line, and a light
stage after a heavy falling net sees the Miller charge of that net's pins
hold it near their switching point (-24.5 and -25.9 ps on the two light
stages of 32, 1, 32, 1). There the heavy pins and the wrong input cancel.

The load that a pin makes for its driver depends on the pin's own edge. A
capacitor fitted so that an inv_8 from a ramp reaches the delay threshold
at the same time into it as into one inv_8 A pin (probe of 2026-12-21, pin
output open unless said) gives:

.. list-table::
   :header-rows: 1

   * - Driver's input ramp
     - Rising pin (fF)
     - Falling pin (fF)
   * - 20 ps
     - 13.66
     - 12.16
   * - 100 ps
     - 14.58
     - 12.71
   * - 300 ps
     - 15.77
     - 12.97
   * - 1 ns
     - 17.04
     - 13.21
   * - 1 ns, pin driving 4 more
     - 15.56
     - 13.23

Against the written 19.24 and 14.49 fF, a pin on a fast edge is 4 to 6 fF
lighter rising and about 2 fF lighter falling. The li1 wires, whose pin
sees up to 1.5 ns, and the heavy chains want the slow-edge figure. OpenSTA takes one capacitance for each
pin and edge, and no written model we tried holds the failing chain, the
heavy chains and the wires at once. Copies of the written Liberty were
timed against the same ngspice runs (2026-12-21), every model on every
chain of tests/fanout.test. The last four were also timed on every wire of
both kits. The share rows' wires are from earlier runs on sky130 alone. All
but the two rows of other tables change only the inv_8 A pair:

.. list-table::
   :header-rows: 1

   * - Written model
     - sky130 / sg13g2 inv_8 A rise, fall (fF)
     - 1, 1, 1, 1 behind 120 fF, rising
     - Worst chain
     - Wires over the bound, sky130 / ihp-sg13g2
   * - Two parts, share 1/4 (written)
     - 19.24, 14.49 / 23.70, 23.82
     - +12.8 %
     - +12.8 %
     - none (-9.2 %) / none (-7.4 %)
   * - Up to the delay threshold alone (share 0)
     - 19.59, 13.26 / not run
     - +8.1 %
     - -12.8 % (32, 1, 32, 1)
     - none / not run
   * - Share 1/5, 1/2
     - 19.31, 14.24 and 18.89, 15.72 / not run
     - +11.8, +17.5 %
     - +11.8, +17.5 % (this chain)
     - none and 2 (to +10.9 %) / not run
   * - The delay of an inv_8 from 0.1 ns into one pin
     - 14.58, 12.71 / 17.70, 17.06
     - -5.5 %
     - -24.7 % (32 on every stage)
     - 8 (to -19.9 %) / none
   * - The delay of an inv_8 from 0.1 ns into four pins that drive four each, over four
     - 15.26, 13.03 / 18.33, 17.53
     - -2.3 %
     - -21.8 % (32 on every stage)
     - 7 (to -18.1 %) / none
   * - Tables from the output waveform of an inv_8 into four pins, scaled to each slew, instead of a ramp
     - as written
     - +16.5 %
     - +24.7 % (1, 8, 1, 2)
     - none / 11 (to +12.5 %)
   * - Those tables with the four-pin figure above
     - 15.26, 13.03 / 18.33, 17.53
     - -1.7 %
     - -14.8 % (32, 1, 32, 1)
     - 6 (to -17.4 %) / none

The written model stays, and the failing chain stands on the pending list
with its error. The cause lies in the load pin's dependence on its own edge
and in the shape of a driven net, which a receiver model and a delay
calculator that uses it would carry. OpenSTA 3.1.0 takes one capacitance a
load pin and edge in every delay calculator and reads receiver_capacitance
groups without using them (ZILK architecture, Wire benchmark).

The written figures of both kits lie between 0.81 (sky130_fd_sc_hd__ebufn_4
TE_B, falling) and 1.18 times (sky130_fd_sc_hd__nand2_1 A, rising) the
charge over the whole swing.

Charge keeps arriving for nanoseconds after an edge on some cells, from
internal nodes that settle slowly, so the settling time is an accuracy figure
of its own. The deck settles for 2 ns after each ramp, and a test shows that
doubling it moves no figure of sg13g2_xnor2_1 or sky130_fd_sc_hd__inv_8 by
more than 1 %.

Each ramp has a corner at most every 40 ps (100 intervals over the 4 ns
ramp) and one at each of the three thresholds, and ngspice ends a step on
every corner.
While the cell settles, the step is at most the window over 200 (10 ps).
``meas integ`` applies Simpson's rules wherever neighbouring steps are
equal. In runs of every pin of both kits on 2026-12-21, corners every 8 ps
with 400 steps moved no figure by more than 0.029 % (sg13g2_inv_8 A rise)
and took three times the ngspice time. Each window starts half the lead
(0.1 ns) before its edge.

The transient is checked against two second simulations. One is a deck of
another form (tests/cases/pincap), in which a current-controlled source
charges a 1 F capacitor with the pin's current and the charge is read where
the pin crosses its delay threshold and each slew threshold. In runs of
2026-12-21 it agreed with the pincap deck within 0.05 % in each part, over
the whole swing and in the written figure, on both edges of the A pin of
both inv_8 cells, for example 19.60 against 19.59 fF rising and 13.27
against 13.26 fF falling up to the threshold on sky130_fd_sc_hd__inv_8. The other is a small-signal AC run
(decks/pincap_ac.sp). The pin is biased at 121 evenly spaced levels from 0
to the supply with ``alter``, the other inputs are held at one side vector,
and one ``ac`` point at 1 MHz gives the pin current at each level. Its
imaginary part over 2 pi f is C(V), and the trapezoid integral of C(V) over
the swing is the charge between the same two DC states that the transient
settles between. For a quasi-static model the two must agree, and a test
requires them to do so within 5 % on both edges for the A pin of both inv_8
cells and of both nand2_1 cells (with B high). In those runs the
transient gave 16.45 fF on either edge of sky130_fd_sc_hd__inv_8 and 24.55
and 24.54 fF on sg13g2_inv_8, against AC figures of 16.45 and 24.54 fF in a
run of 2026-12-19. Split at the thresholds,
the AC integral is the quasi-static limit that the ramp approaches, so it is
set against each part and the written figure only for
sky130_fd_sc_hd__inv_8, within 1 %. In a run of 2026-12-21 it gave 19.62
and 13.29 fF up to the threshold, 18.18 and 18.18 fF between the slew
thresholds and 19.26 and 14.51 fF written, rising and falling, against
19.59, 13.26, 18.19, 18.17, 19.24 and 14.49 fF from the ramp. In the run of 2026-12-19, on those four pins, dropping every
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

Three-state outputs
-------------------

An output pin that the shipped Liberty gives a ``three_state`` attribute is
tested for Z before its voltage is read. Form A then instantiates the cell
three times, with the output left open, held at the supply and held at
ground, and ``alter`` sets the inputs of all three copies in step. Form B
solves the same three copies for every state, in its groups of four. The
output is Z when the current into it stays within 100 nA (z_current_a in
lib/spec.tcl) at both rails. Otherwise the voltage rule applies to the open
copy, and the output must also hold its own rail with no more than that
current, or the run fails. A state whose output floats between the rails
fails too, whatever its currents.

The order matters because a disabled output can float close to a rail. The
open output of sg13g2_ebufn_2 with A and TE_B high settles at 1.08 V, within
10 % of its 1.2 V supply, so the voltage rule alone would read it as a 1 and
derive ``!A&TE_B`` as its three_state. Held at either rail it draws 43 to 77
pA, against 0.22 to 0.37 mA for an enabled output held at the other rail, and
on sky130_fd_sc_hd__ebufn_4 the figures are 0.5 to 6 pA and 0.24 to 0.70 mA
(audit runs of 2026-12-20).

The leakage written for a Z state is the one with the output held at the
supply, and it includes the power that the holding source delivers. The
figures with the output open and held at ground are kept beside it in
states.csv and in disabled.csv, and the findings list all three. The fresh-run
gate classifies form B's copies on its own and fails a state whose outputs
differ from the audit table's, so a planted Z state that drives a rail, or an
enabled state that floats, fails it.

The function of a three-state output takes its Z rows as don't-cares, both
when it is minimised and when it is compared with the shipped function, so
an ebufn derives ``A`` and not ``A&!TE_B``. Its ``three_state`` is the
minimised sum of products of the Z rows, compared with the shipped one by
truth table. A difference in either is a "function disagrees" finding.

The output capacitance with the driver off is measured as an input's is,
from a ramp on the output pin, at every input vector where the state table
has it Z (decks/zcap.sp). These decks are built from form A's table, so they
run after the other decks. The written rise and fall capacitances are the
means over those vectors, and zcap.csv keeps the figures of each vector,
because they move with A. A small-signal AC run on the output checks the
whole-swing figure within 5 % on each kit with A low and on sg13g2_ebufn_2
with A high (tests/zcap.test). In the runs of 2026-12-21 the last was +2.86 %
rising and -4.71 % falling against 5.56 fF. The off output is not
quasi-static there: its AC figure falls about 3 % a decade of frequency, from
5.70 fF at 100 kHz to 5.39 fF at 10 MHz (run of 2026-12-19). The node
between the two off transistors of the output stack, which follows the
output only through leakage, is the likely cause, though we have not shown
it. The same node keeps the output drawing current long after an edge. With
A low, about 24 nA (sg13g2_ebufn_2) and 27 nA (sky130_fd_sc_hd__ebufn_4)
still flow when the falling ramp starts 2 ns after the rising one ends, so
twice the settling time moves the written falling figure by 1.43 and 1.03 %
(its part up to the threshold by 1.71 and 1.29 %), past the 1 % of the input
pins. Both are listed misses of
tests/zcap.test (zreal-4, zreal-5).

Convergence needed one more setting. Form A of sky130_fd_sc_hd__ebufn_4, with
its output held against the enabled driver, failed gmin and source stepping
within ngspice's default 100 Newton iterations and fell back to a transient
op. It needed gmin stepping at 500 iterations and converged directly at 2000,
so every leakage deck sets itl1 from lib/spec.tcl (leakage_iterations, a
count).

From ``tclsh zilk audit`` on each kit on 2026-12-20 (pW, errors against the
shipped state):

.. list-table::
   :header-rows: 1

   * - Cell
     - State
     - Open
     - Held at supply (written)
     - Held at ground
     - Shipped
   * - sg13g2_ebufn_2
     - !A&TE_B
     - 129.2 (-6.6 %)
     - 139.7 (+0.9 %)
     - 185.1 (+33.7 %)
     - 138.4
   * - sg13g2_ebufn_2
     - A&TE_B
     - 178.8 (-4.3 %)
     - 192.5 (+3.1 %)
     - 233.2 (+24.8 %)
     - 186.8
   * - sky130_fd_sc_hd__ebufn_4
     - !A&TE_B
     - 3.33 (-45.1 %)
     - 3.82 (-37.0 %)
     - 13.86 (+128.4 %)
     - 6.07
   * - sky130_fd_sc_hd__ebufn_4
     - A&TE_B
     - 5.69 (-23.7 %)
     - 5.70 (-23.5 %)
     - 6.17 (-17.2 %)
     - 7.45

The shipped sg13g2_ebufn_2 disabled states match the output held at the
supply within 1 to 3 %, so that is how the kit characterised them. The sky130
figures sit below every one of ours except the ground-held !A&TE_B, and no
single hold reproduces them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Z with A low (rise, fall)
     - Z with A high (rise, fall)
     - Written (rise, fall)
     - Shipped
   * - sg13g2_ebufn_2
     - 4.49, 4.49 fF
     - 5.72, 5.26 fF
     - 5.11, 4.88 fF
     - rise 4.50, fall 7.40 fF (+13.5 %, -34.1 %)
   * - sky130_fd_sc_hd__ebufn_4
     - 5.13, 5.12 fF
     - 6.35, 6.02 fF
     - 5.74, 5.57 fF
     - 5.20 fF, one figure (+10.2 %, +7.1 %)

Flip-flops
----------

A cell is audited as sequential when its netlist holds a storage loop, and as
combinational when it holds none, whatever its shipped Liberty says. Where the
shipped cell has an ff group and the netlist no loop, or the netlist a loop and
the shipped cell no ff group, the audit goes on with the netlist's kind and
the findings gain a row of kind ``sequential kind disagrees``. A netlist with
a loop must then give the whole capture described below. A latch, or a
flip-flop with a broken loop, fails the audit with the reason.

bench/kinds.tcl looks for the loops in every cell of both kits. On
2026-12-20 every cell it could read agreed with its shipped group except the
latches, which hold a loop and ship a ``latch`` group in place of an ff group.

.. list-table::
   :header-rows: 1

   * - Kit
     - Combinational, no loop
     - ff group, loop
     - latch group, loop
     - Not read
   * - sky130
     - 355
     - 45
     - 18
     - 10
   * - ihp-sg13g2
     - 62
     - 9
     - 5
     - 8

The cells that were not read are the clock gates and the signal holder,
whose internal and inout pins the audit's view does not take, the fillers,
the antenna and diode cells, the spare-cell macro, whose instances are other
cells, and two that the model index refuses. sky130_fd_sc_hd__conb_1 keeps
the resistor models, whose ``mrrdl`` uses parameter ``rrdl``, and of the
rescap files only res_high__cap_low.spice defines it, which section tt does
not include. sky130_fd_sc_hd__lpflow_bleeder_1 would drop ``.option scale``.

We find the loops at transistor level. A signal node (a gate or a port) is an
inverting function of another when it reaches the supply through a channel
path with a PMOS gated by the other, and ground through one with an NMOS gated
by it. A loop is a pair of signal nodes, each an inverting function of the
other, so a ring of three inverters holds none. From each output we trace back through
inverting functions and pass gates to the first loop (the slave) and from
there to the next (the master), so that every loop node knows its polarity
against the stored bit. The loops of the two cells are these.

.. list-table::
   :header-rows: 1

   * - Cell
     - Master (polarity)
     - Slave (polarity)
     - Outputs
   * - sky130_fd_sc_hd__sdfxtp_1
     - a_1092_183# (1), a_933_413# (0)
     - a_1349_413# (1), a_1520_315# (0)
     - Q (1)
   * - sg13g2_sdfbbp_1
     - DbLatchM (1), DbbTG (0)
     - pre_q (1), DbbLatch2 (0)
     - Q (1), Q_N (0)

A switch-level evaluation of the netlist then gives, for every input vector
and stored bit, the level of each node that settles, with the loops seeded
from the stored bit. The asynchronous pins are the inputs that force the
outputs at one level in every vector, whatever the seed (RESET_B and SET_B,
both active low). The clock is the one other input that decides which loop
keeps its seed. Where no asynchronous pin is asserted, each vector is audited
once for each stored bit. Where one is, the outputs are forced and the vector
is one state, keyed by the Q and Q_N that the run gives. sg13g2_sdfbbp_1 has
32 stored and 48 forced states, and sky130_fd_sc_hd__sdfxtp_1 has 32 stored.

ngspice starts each operating point from ``.nodeset`` values, one for every
node that the switch-level evaluation settles. Loop nodes alone are not
enough: with only those set, sg13g2_sdfbbp_1 with CLK and D high, SCD and SCE
low and a stored 1 fell back to gmin stepping and landed on 0, and setting
the scan multiplexer's output Db as well held the 1. Form A instantiates the
cell once with every input level and every nodeset a ``.param``, and each
state is set by ``alterparam`` and ``reset``, which does not load the models
again (a sky130 form A of 32 states took 11 s). Form B inlines eight copies
to a deck (storage_copies), because with 32 or more copies in one ``op``
ngspice steps gmin and drops the nodesets. A deck with nodesets fails on any
line that reports gmin stepping, source stepping or a transient operating
point (stepping_patterns). A stored state passes only if its outputs hold
the stored bit at the clock level of its vector, and the fresh-run gate
parses each ``when`` over the inputs and outputs, finds the form B copy of
that vector and stored bit, and checks its outputs as well as its power.

The ff group comes from the runs. A transient with one copy for each vector
of the data inputs (D, SCD, SCE) and each stored bit starts with the clock
low from the same nodesets, raises the clock and lowers it again, and reads
the outputs before each edge and at the end. The edge after which both
stored bits give the same output is ``clocked_on`` (CLK for a rising edge,
!CLK for a falling one), and the captured bits, minimised, are
``next_state``. Each asynchronous pin asserted alone must force one level
in every vector, which makes it a clear or a preset, and the forced outputs
with a clear and a preset both asserted give ``clear_preset_var1`` and
``clear_preset_var2``. The derived group must then predict every forced
state, or the audit fails. It is compared with the shipped group by truth
table over the inputs and the stored bit, so ``(SCE*SCD)+(!SCE*D)`` and
``(D&!SCE) | (SCD&SCE)`` agree, and ff.csv and the findings list each item.
The outputs are written with functions ``IQ`` and ``IQN``.

Input capacitance of a flip-flop is the mean over the vectors of the other
inputs in which no other asynchronous pin is asserted, four copies to a
transient as for any other cell.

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
   * - disabled-state leakage
     - a state whose three-state output is Z misses the shipped figure by
       more than the agreement bound (in place of state off)
   * - Z capacitance
     - a three-state output's capacitance with the driver off misses the
       shipped one by more than 10 %, as for an input pin

Every finding of a state that is off names the terminal that delivers most of
its power. For sky130_fd_sc_hd__inv_8 with its input high that is VPB.

Each input pin's measured rise and fall capacitance is compared with the
shipped ``rise_capacitance`` and ``fall_capacitance``, and with the plain
``capacitance`` where the shipped pin gives no figure for that edge. The
error is (measured - shipped) / shipped, as for leakage, and pincap.csv
keeps the shipped figure, the attribute it came from and the error of every
pin and edge. The findings table gives leakage in pW and capacitance in fF,
with the unit on each row.

These capacitances come from the kit's schematic netlist of each cell
(libs.ref sky130_fd_sc_hd.spice and sg13g2_stdcell.spice), which has no layout
parasitics: no wiring capacitance, and on sky130 no diffusion areas either. A
Liberty characterised from the extracted cell reads higher for that reason
alone, so a shipped figure above ours is not in itself a fault of the shipped
Liberty. ``zilk audit -netlist FILE`` with the extracted cell is the check for
that.

The findings end with two histograms of the errors of every compared state,
as text, and the audit draws each with gnuplot beside its tables. Both bin
the errors as states.csv gives them, with bins even in log(measured /
shipped) and open at both ends, and an error on an edge is counted in the bin
above it. States of a cell whose leakage is left out are counted and drawn
apart from the written ones.

.. list-table::
   :header-rows: 1

   * - Section of the findings
     - Picture
     - Bins
   * - Overview of state errors
     - histogram-overview.png
     - edges shared by both kits, at ratios 1/4, 1/2, 2/3 and so on up to 4
   * - State errors
     - histogram.png
     - eight bins over the kit's own spread, from its least error to just
       past its greatest

The shared edges let the two kits be set side by side, because sky130 errors
run from about -80 % to several hundred percent. They say little about
ihp-sg13g2, though, where 123 of the 132 states fall between -9.1 % and 0.
The kit's own bins follow its spread instead. Their edges are printed with the
fewest decimals that resolve a tenth of the narrowest bin, the first rounded
down and the last up, and the states are binned on the printed edges, so the
labels and counts always agree. For ihp-sg13g2, whose errors run from -18.5 %
to +10.2 %, the edges are -18.5, -15.4, -12.1, -8.7, -5.2, -1.5, +2.3, +6.2
and +10.3 %. A measured zero (-100 %) and a shipped zero (an infinite error)
have no log, so they are kept out of the spread and counted in the open bins
below and above it. When every error is the same, one bin of 0.1 % holds them.

A missing gnuplot, a gnuplot error or a missing picture fails the audit, and
so does a bin count in the specification that is not a whole number of 1 or
more.

Written Liberty and gates
-------------------------

``zilk audit`` writes one library a cell under
build/KIT-CORNER/liberty/cells/, with the shipped header's units,
thresholds and conditions, the area from the LEF SIZE, the measured pin
capacitances, the derived functions, and one ``leakage_power`` group a state
with ``cell_leakage_power`` as their mean. The same cells go, under the same
header, into one library for the kit and corner,
build/KIT-CORNER/liberty/zilk_KIT_CORNER.lib. That is the library that
Yosys maps onto and that signoff reads, because ABC treats every
``-liberty`` file as a library of its own and will not map onto a single
cell. A cell that misses kit agreement keeps its findings but its leakage
groups are left out, and it must stand in signoff/pending as
``zilk:leakage:CELL/CORNER`` with its measured median.

Each kit also carries a mapping basis, buf_1 and nand2_1 of its family,
which the specification does not name. ABC stops with "Could not match both
phases of AIG node" or crashes on a library that has no buffer and no
two-input NAND. The basis cells are audited, compared, written and gated
like the others, and agreement.csv and the findings mark them as
``mapping basis``.

The audit writes into audit.new/ and liberty.new/ beside the last run's
folders and moves them into place only when it has finished, so a failed
or mistyped audit leaves the last results as they were.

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
     - every value of each per-cell library and of the whole library against
       states.csv and pincap.csv, and the whole library holding each audited
       cell once
   * - kit-agreement
     - median 50 %
     - each cell; a miss leaves the cell's leakage out
   * - kit-median
     - median 50 %
     - the written states of a kit together
   * - mapping
     - every output proved
     - the test design mapped by Yosys onto the combined library, against
       the design, with the cells read from that library

The median over every compared state of a kit is printed beside them and is
not gated. ``zilk run`` also fails unless the left-out parts equal the
``zilk:leakage`` rows of signoff/pending, and when a row names an accuracy
gate.

Mapping gate
------------

Besides the per-cell files, the audit writes one combined library a kit and
corner (zilk_KIT_CORNER.lib), and the mapping gate shows that a synthesis
flow can use it and that the written functions are right. ``zilk check`` maps
a small design onto the library with Yosys and proves the mapped netlist
equal to the design. The design (tests/cases/mapping/mapping_design.v) has
21 inputs and 11 outputs: an and-or-invert, an or-and-invert with two
inverted inputs, a four-input and an inverting two-input multiplexer, a
one-bit full adder, an exclusive-nor, some plain logic, a bus output
driven by the kit's three-state driver, and the kit's scan flip-flop with
its outputs q and q_n. The flip-flop's D input comes through a NAND and an
exclusive-or of the design, so mapped cells feed it.

The mapping script (yosys/map.tcl) runs ``synth -flatten -noabc`` and then
``abc -liberty`` on the combined library. We differ from Yosys's defaults in
two places, both to keep the log free of warnings. Synth's own ABC pass is
skipped, and the ABC script is the default one without ``scorr``. Yosys hands
ABC combinational logic only, so ``scorr`` does no work there and just prints
"The network is combinational". Yosys's default flow (synth with its ABC
pass, the default script, every cell offered) gave the same cells on both
kits, with three warnings on sky130 and two on ihp-sg13g2. ABC also skips
every cell with more than one output and warns about it, so such cells
(sky130_fd_sc_hd__fa_1) are passed to ``abc`` with ``-dont_use`` and reported
as unused.

ABC is started through a two-line shell wrapper that the script writes into
its TMPDIR and names with ``abc -exe``. Yosys 0.69 keeps yosys-abc running and
feeds it commands over a pipe, and in one CI run of 2026-12-20 the two sat
waiting on each other for more than ten minutes, as in the
OpenROAD-flow-scripts report "yosys-abc deadlocks on Ubuntu 24.04 (glibc
2.39) when invoked via pipe". Yosys keeps that process only for its own
yosys-abc, and with the wrapper it was seen to start ABC for each call with
its script on the command line. tests/mapping.test mapping-3b checks the log for that form.

The proof script (yosys/prove.tcl) reads the design on one side and the mapped
netlist on the other, with every cell built from its function in the Liberty
(``read_liberty`` without ``-lib``). Both sides go through ``flatten`` and
``clk2fflogic``, because Yosys's SAT solver has no model of the asynchronous
flip-flops that ``read_liberty`` makes of flip-flops with clear and preset
("No SAT model available for async FF cell", it says without the step). We
do not use ``async2sync`` there. It leaves flip-flops whose SAT model steps
on one implicit clock and ignores the clock pin, and a trial run proved a
library whose flip-flops had ``clocked_on`` ``"!CLK"``. ``clk2fflogic``
samples the clock and builds each edge from two samples, so the clock edge
is part of the proof. The proof is ``equiv_make``, ``equiv_simple -seq 5``,
``equiv_induct -seq 5`` and ``equiv_status -assert``, with the step count
taken from lib/spec.tcl.

ABC maps neither three-state drivers nor flip-flops, so the design places
them by hand. It instantiates a module ``kit_instances``, which each kit
defines in its own file (tests/cases/mapping/instances_KIT.v, chosen by
``::zilk::mapping::kit``), and the mapping reads the library with
``read_liberty -lib`` so that those cells stay as they are. The three-state
driver and the flip-flop are also offered to ABC as ``-dont_use``. ABC
skips them anyway and prints nothing, and the report names them as
instantiated. On the gold side of the proof the placed cells come from
reference models written without our Liberty (tests/cases/mapping/models.v),
so the proof compares the written ``function``, ``three_state`` and ``ff``
group with an independent description. Each ebufn is the ``bufif0``
primitive. A scan flip-flop takes SCD on the rising clock edge while SCE is
high and D while it is low.

The sg13g2_sdfbbp_1 model has an active-low asynchronous reset and set, and
set wins when both are asserted (Q high, Q_N low). Written as one always
block with both controls, it makes Yosys warn "Complex async reset", which
would fail the gate. The model is therefore an instance of Yosys's own
``$_DFFSR_PNN_`` cell, whose reset wins, with its reset held off while set
is asserted, and prove.tcl reads models.v with ``read_verilog -icells``.
``read_liberty`` builds a written ff group in the same way, with clear held
off by preset when ``clear_preset_var1`` is H.

The port list of ``kit_instances`` is the same on every kit, because the
design instantiates one module. The sky130 scan flip-flop
(sky130_fd_sc_hd__sdfxtp_1) has neither reset nor set nor an inverted
output, so on sky130 reset_n and set_n are left unconnected and q_n comes
from an inverter on Q that ABC maps with the rest of the logic. The demo
libraries of the tests carry a demo_sdfbbp with the pins of the sg13g2
cell. Until the audit writes the scan flip-flops, the gate fails on the
written libraries, because the design places a cell they do not define.

Yosys's SAT solver has no model of a three-state driver either, and
``tribuf -formal`` turns a lone driver into a plain wire, so a written
``three_state`` of ``!TE_B`` was proved equal in a trial run. Every driver is
therefore mapped to a multiplexer that gives a constant while it is
disabled, and the gate runs the proof twice, with the constant 0 and with 1.
Both must be complete. A ``three_state`` of ``TE_B&A`` passes with 0 and fails
with 1, and ``TE_B&!A`` the other way round, which the tests show. Two drivers
on one net fail ``check -assert`` on either side.

Mapping and proof are separate steps and take their library each. Note that
mapping and proving against the same wrong library would agree with each
other, so the tests map onto the written library and prove against a copy
with one function changed, which must fail.

.. list-table::
   :header-rows: 1

   * - The gate fails when
     - Example
   * - the proof is not complete
     - an unproven ``$equiv`` cell, or fewer ``$equiv`` cells than output bits
   * - the mapped netlist holds a cell the library does not define
     - a cell removed from the library, or a generic gate ABC left behind
   * - a line of Yosys's log or console output says warning or error
     - a warning of ABC about the library, or of the Verilog reader
   * - Yosys can't run or doesn't finish
     - yosys not on PATH, a nonzero exit, a crash, a log without its
       "End of script" line
   * - an input is missing
     - no combined library, no design

Every warning and error line is quoted in the gate line, and none is
filtered. Each Yosys run has its own folder, build/runs/mapping-KIT-CORNER/map
or .../prove, which is emptied first and keeps yosys.log, the console output
and the mapped netlist. TMPDIR points into that folder, because Yosys caches
its conversion of a Liberty file under TMPDIR and would map a library
rewritten at the same path from the stale conversion.

The gate line gives the proof outcome, the cells used with their instance
counts, the unused cells and the wall-clock time of the two Yosys runs.
audit/mapping.csv lists every cell of the library with its instance count.
The mapping gate is an accuracy gate, so it may not stand on signoff/pending.

From ``tclsh zilk run -jobs 2`` on 2026-12-20 (every ngspice result from
the cache, Yosys 0.69):

.. list-table::
   :header-rows: 1

   * - Kit
     - Cells used (instances)
     - Cells not used
     - Proof, with z as 0 and as 1
     - Yosys (map, proofs)
   * - sky130
     - inv_8 (14), nand2_1 (22), mux2i_1 (4), o2bb2ai_2 (1), ebufn_4 (1,
       placed)
     - fa_1 (two outputs, kept from ABC), buf_1
     - 15 of 15 ``$equiv`` cells over 9 output bits, each time
     - 0.53 s (0.33 s, 0.10 s and 0.10 s)
   * - ihp-sg13g2
     - inv_8 (8), nand2_1 (11), xnor2_1 (6), a221oi_1 (1), mux4_1 (1),
       ebufn_2 (1, placed)
     - buf_1
     - 15 of 15 ``$equiv`` cells over 9 output bits, each time
     - 0.54 s (0.35 s, 0.10 s and 0.10 s)

Neither kit used its buf_1. The buffer is in the library because ABC needs
one before it maps at all, and in this design it placed none. The six
``$equiv`` cells beyond the output bits are the port wires of
``kit_instances`` and the driver's.

Code
----

The audit's packages under lib/ each hold one concern. ``zilk audit`` in
lib/audit.tcl runs them in this order and writes the tables and Liberty.

.. list-table::
   :header-rows: 1

   * - Package
     - What it holds
   * - zilk::leakage
     - the audit's view of a cell, the leakage decks of form A and form B as
       pool jobs, the state table and form B copies from their results, the
       logic value of an output, and the functions and ``three_state``
       conditions derived from the table
   * - zilk::storage, zilk::sequential
     - the storage loops that decide a cell's kind, and the states, decks,
       capture and ff group of a sequential cell
   * - zilk::capacitance
     - the input and output capacitance decks as pool jobs, charge over swing
       of each copy, the mean over the side vectors, and the AC figure
   * - zilk::comparison
     - each state, pin, function and kind against the shipped Liberty, the
       findings, and kit agreement
   * - zilk::selfcheck
     - the fresh-run gate of a combinational cell and the read-back of the
       written Liberty
   * - zilk::statistics
     - mean, median, the worst and best of a list, the error in percent of a
       shipped figure, finite numbers and the trapezoid rule, which the timing
       tables use as well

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
