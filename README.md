# ZILK

ZILK re-measures what the shipped Liberty of two open standard-cell libraries,
sky130_fd_sc_hd and sg13g2_stdcell, claims about leakage, pin capacitance
and logic, three-state outputs and scan flip-flops included, and the timing
of each kit's inv_8. It runs the kits' own SPICE subcircuits in ngspice with
the kits' device models, compares every state, pin, function and timing
table with the shipped one, writes its own per-cell Liberty and one whole
library for each kit, maps a design onto that library with Yosys, times a
path through it in OpenSTA, and prints findings that a PDK maintainer can act
on. It also drives a wire of every routing layer with the inv_8, alone and
with the coupling to neighbours at minimum spacing from the kit's own
extraction rules, grounded and in Miller form. For each it measures the
longest wire that keeps the library's slew bound, with its delays beside
Elmore, and times every such wire in OpenSTA from a SPEF of its ladder, with
our Liberty and the kit's. It is a Tcl tool run from tclsh.

## Set-up and use

On a fresh machine of this kind (ngspice 45, OpenSTA, OpenROAD, Yosys and
`signoff` on PATH, `PDK_ROOT` holding sky130A and ihp-sg13g2, and `FLOW_HOME`
the OpenROAD flow whose ihp-sg13g2 platform holds that kit's OpenRCX rules),
two commands do all the
set-up, each installing the Debian packages it needs first:

    make run     # the main job: audits both kits, checks the gates, compares signoff/pending
    make test    # every test; the last line is 'N passed, N failed'

The tests need no build. Each test file works in a scratch folder of its
own outside the checkout, and runs ngspice with one cache that the whole
suite shares, made afresh in that scratch and removed at the end, so
`make test` alone simulates everything it needs cold. After a `make run`,
the tests can take the run's results instead and start no ngspice for a deck
that the run has simulated:

    ZILK_TEST_CACHE=$PWD/build/cache make test

CI does that with a copy of the run's cache, because the tests add records
of their own decks to the cache they are given. `ZILK_TEST_ROOT` puts the
scratch elsewhere; it must be outside the checkout, and empty or made by an
earlier suite. `tclsh tests/NAME.test` runs one file alone and cold, in a
scratch of its own in `$TMPDIR` that is removed unless a test fails. The
last lines of a suite give how many records the cache gained and how many
pool runs the tests started.

The commands behind them can be run alone:

| Command | What it does |
|---|---|
| `tclsh zilk timing -kit KIT [-cells CELL ...] [-jobs N]` | runs the timing decks of the kit's timed cells (its inv_8) and writes their tables, unseen points, chain and report under build/KIT-CORNER/timing/ |
| `tclsh zilk audit -kit KIT [-cells CELL ...] [-netlist FILE] [-liberty FILE] [-jobs N]` | runs the decks of the cells, writes the tables, findings, two histograms of state errors (histogram-overview.png on the edges both kits share, histogram.png on the kit's own bins), per-cell Liberty and whole library under build/KIT-CORNER/, with the timing groups of the last timing run that held their gate |
| `tclsh zilk wires -kit KIT [-layers LAYER ...] [-jobs N]` | extracts Cg and Cc of every routing layer of the kit's tech LEF with OpenROAD and the kit's OpenRCX rules, drives each layer's wire with its inv_8 alone, grounded and in Miller form, and writes the slew-bounded lengths, the wires' delays, Elmore, the lone wires' energy, each wire's netlist, SPEF and SDF, OpenSTA's timed paths with our and the shipped inv_8 Liberty, and the report under build/KIT-CORNER/wires/, from the figures and the Liberty of the kit's last audit |
| `tclsh zilk check -kit KIT` | the gates, from the written tables and Liberty: fresh runs, read-back, kit agreement, kit median, mapping, unseen points, timed paths of the chain and of every wire, SDF read-back, SPEF against the ladder, the coupling read, the rules against the extraction, slew-bounded lengths and wire segments |
| `tclsh zilk run [-jobs N]` | timing, audit, wires and check of every kit and every cell built so far, then the pending comparison, and a table of the wall time, ngspice runs and ngspice time of each stage of each kit |
| `tclsh zilk pending` | the pending comparison alone, on the last run's tables: left-out cells and arcs, and wires whose timed path missed |

Kits are `sky130` (tt_025C_1v80) and `ihp-sg13g2` (typ_1p20V_25C), and each
kit record names its cells.

| Family | sky130 | ihp-sg13g2 |
|---|---|---|
| Inverter | sky130_fd_sc_hd__inv_8 | sg13g2_inv_8 |
| Complex gate | sky130_fd_sc_hd__o2bb2ai_2 | sg13g2_a221oi_1 |
| Multiplexer | sky130_fd_sc_hd__mux2i_1 | sg13g2_mux4_1 |
| Arithmetic | sky130_fd_sc_hd__fa_1 | sg13g2_xnor2_1 |
| Three-state driver | sky130_fd_sc_hd__ebufn_4 | sg13g2_ebufn_2 |
| Scan flip-flop | sky130_fd_sc_hd__sdfxtp_1 | sg13g2_sdfbbp_1 |
| Mapping basis (not in the specification) | sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nand2_1 | sg13g2_buf_1, sg13g2_nand2_1 |

The mapping basis is there because ABC will not map onto a library without a
buffer and a two-input NAND. Its cells are audited and reported like the
others and marked as such. With `-netlist` the audit simulates that file's
subcircuit of the cell (an extracted one, say) in place of the kit's, and
with `-liberty` it compares against that file's cells (a candidate fix of the
shipped Liberty, say) in place of the kit's. A cell is audited as sequential
when its netlist holds a storage loop and as combinational when it holds none,
and where the Liberty's ff group says otherwise the findings say so. A
progress line on stderr counts the ngspice runs started, cached and
finished. On a terminal it is redrawn in place, and in a log (as in CI) a
plain line is written at each tenth of the runs done and once more at the
end. `zilk check` and `zilk pending` on a kit with no audit or timing run yet
fail and name the command that makes one. A deck includes only the model
files that its cell's devices need, found by following the kit's model
section (doc/audit.rst, Model files). Results are cached under build/cache/ (or the folder that
`ZILK_CACHE` names) by a SHA-256 key over the deck, every model file it
reaches, the .spiceinit and its OSDI files, and the ngspice version, so a
second run starts no ngspice. A failed audit leaves the last run's results
in place.

## Sign-off

The project needs `signoff`, the machine's sign-off tool. CI runs
`signoff run` whole on signoff/sky130hd.toml and signoff/ihp-sg13g2.toml over
the whole library of each kit that has just been written. Only a last line
of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending,
which CI prints.

## Results

From `tclsh zilk run -jobs 2` on 2026-12-20, on the tree of the commit that
added the scan flip-flops. Error is (measured - shipped) / shipped, and
the kit agreement bound is a median error of 50 %. States counts the states
that a shipped `when` covers.

| Kit | Cell | States | Median state error | Leakage in the written Liberty |
|---|---|---|---|---|
| sky130 | sky130_fd_sc_hd__inv_8 | 2 | 108.2 % | left out, listed in signoff/pending |
| sky130 | sky130_fd_sc_hd__o2bb2ai_2 | 16 | 155.7 % | left out, listed in signoff/pending |
| sky130 | sky130_fd_sc_hd__mux2i_1 | 8 | 35.2 % | written |
| sky130 | sky130_fd_sc_hd__fa_1 | 8 | 28.3 % | written |
| sky130 | sky130_fd_sc_hd__ebufn_4 | 4 | 35.5 % | written |
| sky130 | sky130_fd_sc_hd__sdfxtp_1 | 32 | 71.6 % | left out, listed in signoff/pending |
| sky130 | sky130_fd_sc_hd__buf_1 (basis) | 2 | 136.3 % | left out, listed in signoff/pending |
| sky130 | sky130_fd_sc_hd__nand2_1 (basis) | 4 | 25.4 % | written |
| ihp-sg13g2 | sg13g2_inv_8 | 2 | 5.3 % | written |
| ihp-sg13g2 | sg13g2_xnor2_1 | 4 | 5.0 % | written |
| ihp-sg13g2 | sg13g2_a221oi_1 | 32 | 1.7 % | written |
| ihp-sg13g2 | sg13g2_mux4_1 | 64 | 6.5 % | written |
| ihp-sg13g2 | sg13g2_ebufn_2 | 4 | 3.2 % | written |
| ihp-sg13g2 | sg13g2_sdfbbp_1 | 20 | 6.2 % | written |
| ihp-sg13g2 | sg13g2_buf_1 (basis) | 2 | 5.2 % | written |
| ihp-sg13g2 | sg13g2_nand2_1 (basis) | 4 | 4.0 % | written |

The written states of sky130 have a median error of 32.6 % (24 states) and
those of ihp-sg13g2 6.3 % (132 states). Over every compared state the
medians are 67.4 % (76 states) and 6.3 %. Most of what the shipped sky130
figures lack is current into VPB: the sky130 inv_8 draws 21.8 pW with its
input high, all of it through VPB, where the shipped figure is 8.28 pW.

A disabled ebufn state is written with its output held at the supply. The
shipped sg13g2_ebufn_2 disabled states match that figure within 0.9 and
3.1 %, against -6.6 and -4.3 % with the output open and +33.7 and +24.8 %
held at ground. The shipped sky130_fd_sc_hd__ebufn_4 disabled states lie
23 to 37 % above ours held at the supply. Both cells derive function A and
three_state TE_B, as shipped. Their output capacitance with the driver off
is 4.97 and 5.09 fF (rise, fall) on sg13g2_ebufn_2, against a shipped 4.50
and 7.40 fF, and 4.71 and 6.09 fF on sky130_fd_sc_hd__ebufn_4 against one
shipped 5.20 fF. doc/audit.rst gives each state and vector.

Each flip-flop is audited in every input vector, once for each stored bit
where no asynchronous pin is asserted and once where one is: 32 stored
states for sky130_fd_sc_hd__sdfxtp_1, and 32 stored and 48 forced states for
sg13g2_sdfbbp_1, whose shipped Liberty lists 21. Its ff group comes from the
runs, and on both cells it agrees with the shipped one by truth table
(`next_state` `(D&!SCE) | (SCD&SCE)` clocked on CLK, and for sg13g2_sdfbbp_1
clear `!RESET_B`, preset `!SET_B` and the pair H, L). One shipped sg13g2_sdfbbp_1
state names Q high while RESET_B alone is asserted, where the netlist gives
Q low, and 60 of its 80 states have no shipped `when`. The sky130 flip-flop
misses kit agreement for the reason its inverter does: 91 to 97 % of each
state's power enters through VPB. doc/audit.rst describes the method.

OpenSTA takes one capacitance for each load pin and edge, both for the
driver's delay to the delay threshold and for the slew it hands on between
the slew thresholds. The written capacitance of a pin and edge is therefore
made of two charges that the pin draws from a 4 ns ramp: three parts the
charge up to its delay threshold over the swing to it, and one part the
charge between its slew thresholds over the span between them, the mean
over the vectors of the other inputs. An input is no linear capacitor: the
A pin of sky130_fd_sc_hd__inv_8 draws 19.59 fF rising and 13.26 fF falling
up to 50 %, 18.19 and 18.17 fF between 20 and 80 %, and 16.45 fF over the
whole swing, so it is written as 19.24 fF rising and 14.49 fF falling (Leakage
audit, Input capacitance). pincap.csv keeps both parts and the whole-swing
figure, which the wire benchmark takes for energy. Against the shipped
figures, 38 sky130 and 12 ihp-sg13g2 pin capacitances miss by more than
10 %, 8 and 6 of them on the flip-flops, with one Z capacitance on sky130
and two on ihp-sg13g2 (`zilk run` of 2026-12-21, on the tree of the commit
that made the figure of two parts).
These figures come from the kit's schematic netlist, which has no layout
parasitics, so a shipped figure above ours is not in itself a fault of the
shipped Liberty. `zilk audit -netlist` with the extracted cell is the check
for that.

The mapping gate proved the mapped test design equal to the design on both
kits, once with a disabled three-state output taken as 0 and once as 1: 30
of 30 `$equiv` cells over 11 output bits on sky130 and 33 of 33 on
ihp-sg13g2. ABC used inv_8, nand2_1, mux2i_1 and o2bb2ai_2 of sky130, and
inv_8, nand2_1, xnor2_1, a221oi_1 and mux4_1 of ihp-sg13g2. The design
places each kit's ebufn and scan flip-flop itself, and the proof runs
through `clk2fflogic`, so the clock edge and the asynchronous pins of the
written ff group are proved as well. ABC used no buf_1, and
sky130_fd_sc_hd__fa_1 is kept from ABC because it has two outputs. The
findings of each kit, with the disabled states, pin capacitances and the two
histograms of state errors (on the edges both kits share, and on bins even in
log(measured / shipped) over the kit's own spread), are in doc/.

signoff gave SIGNOFF PASS on both configurations in `.ci/run` on a fresh
clone of the tree with model files by need (8a48da6), with every fault
caught: liberty 28/28, arcs 43/43 and 61/61, logic 9/9, and faults 2/2 and
5/5 on sky130 and ihp-sg13g2. On each flip-flop the logic check drove the
written ff group through its vectors and states (162 steps on
sky130_fd_sc_hd__sdfxtp_1 Q, 179 on each output of sg13g2_sdfbbp_1). Its
arcs check re-simulated two points of each inv_8 table, on the grid and
between points, and its reference check put our tables 11.9 % (sky130) and
7.1 % (ihp-sg13g2) from the kits' at the median. The tests gave 719 passed
and the one listed miss, the fresh `zilk run` started 116 ngspice runs, and
the whole `.ci/run` took 15 min 50 s, against 25 min 18 s on the tree of the
timing tables.

From `.ci/run` on a fresh clone of 8dba701 on 2026-12-21 (2 workers, on a
machine of 8 cores), a cold `zilk run` took 508 s with 282 ngspice runs and
two OpenRCX extractions. `zilk run` prints the time of each stage of each kit:

| Kit | Stage | Wall (s) | ngspice runs | ngspice (s) |
|---|---|---|---|---|
| sky130 | timing | 72.7 | 3 | 135.2 |
| sky130 | audit | 36.3 | 54 | 65.7 |
| sky130 | wires | 117.8 | 38 | 223.8 |
| sky130 | check | 2.1 | 0 | 0.0 |
| ihp-sg13g2 | timing | 25.0 | 3 | 41.8 |
| ihp-sg13g2 | audit | 203.6 | 140 | 393.3 |
| ihp-sg13g2 | wires | 45.6 | 44 | 85.3 |
| ihp-sg13g2 | check | 3.9 | 0 | 0.0 |

Of the 945 s of ngspice, the audit decks took 459 s (49 %), most of it in
the input-capacitance decks with their 4 ns ramps (Leakage audit, Input
capacitance), the wire decks 309 s (33 %) and the six timing decks 177 s
(19 %). The plan's cold run of under 150 s and CI of about 10 min are not
met (pending: `zilk:cost:cold-run`).

`.ci/run` builds the run first and runs the tests on a copy of its cache,
so the tests start no ngspice for a deck that the run has simulated. On the
same clone it took 14 min 47 s:

| Part | Wall (s) |
|---|---|
| run | 508 |
| tests | 317 |
| signoff sky130hd | 19 |
| signoff ihp-sg13g2 | 43 |

The tests gave 1157 passed and the three listed misses (fanout-22, zreal-4
and zreal-5), and added 87 records of decks that the run does not make to
the copy of its cache, in 183 pool runs, pool.test's stand-ins among them,
which start cold on purpose for their counts. signoff gave SIGNOFF PASS on both
configurations.

## Timing

From `tclsh zilk timing` on 2026-12-20, on the tree of the commit that added
the timing tables. Each inv_8 has a 15 by 15 grid over its kit's own range,
and 196 unseen points at the middle of every grid cell. The unseen-points
bound is 5 % or 2 ps, whichever is larger, and the worst point of each table
is given as a share of it.

| Kit | Table | Unseen points, worst | Share of the bound | Our table at the shipped grid, median and worst error | Shipped table at our unseen points, median and worst |
|---|---|---|---|---|---|
| sky130 | cell_rise | -1.2 % (-9.7 ps) | 0.24 | 12.1 %, -34.4 % | 12.1 %, +48.5 % |
| sky130 | rise_transition | +1.2 % (8.4 ps) | 0.24 | 11.5 %, -44.1 % | 14.1 %, +76.9 % |
| sky130 | cell_fall | -8.3 % (-1.7 ps) | 0.86 | 12.9 %, +560 % | 12.8 %, +7729 % |
| sky130 | fall_transition | +1.3 % (3.5 ps) | 0.25 | 11.8 %, -41.4 % | 14.0 %, +59.7 % |
| ihp-sg13g2 | cell_rise | -1.6 % (-14.1 ps) | 0.32 | 6.4 %, -20.4 % | 7.0 %, -23.3 % |
| ihp-sg13g2 | rise_transition | +1.3 % (12.9 ps) | 0.26 | 5.3 %, -18.7 % | 6.4 %, +25.1 % |
| ihp-sg13g2 | cell_fall | -1.5 % (-13.1 ps) | 0.31 | 7.7 %, -15.2 % | 7.4 %, -22.1 % |
| ihp-sg13g2 | fall_transition | +1.5 % (12.1 ps) | 0.30 | 7.2 %, -23.6 % | 8.7 %, +31.9 % |

Every table holds its bound, so both arcs are written. The sky130 cell_fall
table comes closest, where a slow input makes the delay cross zero into a
small load, and the errors in percent against the shipped table are largest
there for the same reason. Our sky130 tables lie about 12 % below the shipped
ones at the median. They come from the kit's schematic netlist, which has no
layout parasitics, so that offset is not in itself a fault of the shipped
tables. `zilk timing` takes no extracted netlist yet, and `zilk audit
-netlist` with the extracted cell is the check for the pin capacitances.
The shipped sg13g2_inv_8 delay tables, interpolated inside their first load
interval (0.001 to 0.1872 pF), fall 22 to 23 % below our
direct runs at 2.1 ns of input slew into 0.037 pF. At every slew from 0.5 ns
up, the error of cell_rise runs across that interval from +12 to +18 % at
1.3 fF, through -22 % at 37 fF, to about 0 at 0.2 pF, which is the mark of a
grid too coarse for a curved delay rather than of a model offset. At 0.74 ns
into 65 fF, the unseen point nearest to the 0.74 ns and 0.08 pF of a planning
run, it is -19.6 % (cell_rise) and -19.5 % (cell_fall), against the planning
run's 17 to 18 %. doc/timing-KIT-CORNER.md gives each table.

Two inv_8 in a chain from a ramp of 0.1 ns slew into 0.1 pF, timed by
OpenSTA with the written Liberty against ngspice (`zilk run` of
2026-12-21):

| Kit | Input edge | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| sky130 | rise | 0.1487 ns | 0.14849 ns | +0.1 % |
| sky130 | fall | 0.13295 ns | 0.12845 ns | +3.5 % |
| ihp-sg13g2 | rise | 0.10086 ns | 0.096725 ns | +4.3 % |
| ihp-sg13g2 | fall | 0.097375 ns | 0.094977 ns | +2.5 % |

Chains of four sky130 inv_8 in which each stage drives N inv_8 pins (the
next stage and N - 1 with open outputs), from a sky130_fd_sc_hd__inv_4 on an
ideal step, timed from the first inv_8 input to the last output
(tests/fanout.test, on the same build). In the last three chains the first
inv_8 is driven by a sky130_fd_sc_hd__inv_1 with a capacitor on its input,
which gives it a slow edge: 110 fF before 1, 8, 1, 2 (1.35 ns rising, 0.54 ns
falling), and 60 and 120 fF before 1, 1, 1, 1 (0.82 and 1.45 ns rising, 0.33
and 0.59 ns falling):

| Fanouts | Input edge | OpenSTA | ngspice | Error |
|---|---|---|---|---|
| 32, 32, 32, 32 | rise | 2.1188 ns | 2.2498 ns | -5.8 % |
| 32, 32, 32, 32 | fall | 2.2736 ns | 2.2572 ns | +0.7 % |
| 16, 16, 16, 16 | rise | 1.0867 ns | 1.1409 ns | -4.8 % |
| 16, 16, 16, 16 | fall | 1.1613 ns | 1.1464 ns | +1.3 % |
| 4, 4, 4, 4 | rise | 0.31217 ns | 0.31045 ns | +0.6 % |
| 4, 4, 4, 4 | fall | 0.32441 ns | 0.31416 ns | +3.3 % |
| 16, 1, 16, 1 | rise | 0.39349 ns | 0.42010 ns | -6.3 % |
| 16, 1, 16, 1 | fall | 0.71289 ns | 0.69102 ns | +3.2 % |
| 1, 16, 1, 16 | rise | 0.69656 ns | 0.69028 ns | +0.9 % |
| 1, 16, 1, 16 | fall | 0.34366 ns | 0.34863 ns | -1.4 % |
| 8, 1, 8, 1 | rise | 0.24710 ns | 0.26451 ns | -6.6 % |
| 8, 1, 8, 1 | fall | 0.41455 ns | 0.39608 ns | +4.7 % |
| 32, 1, 32, 1 | rise | 0.66240 ns | 0.71006 ns | -6.7 % |
| 32, 1, 32, 1 | fall | 1.2735 ns | 1.2473 ns | +2.1 % |
| 1, 8, 1, 2, slow first input | rise | 0.32572 ns | 0.30135 ns | +8.1 % |
| 1, 8, 1, 2, slow first input | fall | 0.36805 ns | 0.35321 ns | +4.2 % |
| 1, 1, 1, 1, 60 fF first | rise | 0.16190 ns | 0.14812 ns | +9.3 % |
| 1, 1, 1, 1, 60 fF first | fall | 0.22953 ns | 0.21590 ns | +6.3 % |
| 1, 1, 1, 1, 120 fF first | rise | 0.14784 ns | 0.13107 ns | +12.8 %, fails |
| 1, 1, 1, 1, 120 fF first | fall | 0.28973 ns | 0.27283 ns | +6.2 % |

Every chain but one holds the timed-path bound on both edges. The chain of
single fanouts behind 120 fF fails on its rising input, OpenSTA 12.8 % slow,
and is listed in tests/misses and signoff/pending. Its error is the load
pin's, which on a fast edge is lighter than the slow-edge figure that the
heavy chains and the li1 wires need (Leakage audit, Input capacitance).

signoff's reference check put the median error of our tables against the
kit's at 11.9 % on sky130 and 7.1 % on ihp-sg13g2 (900 entries each), against
its bound of 25 %, and its arcs check passed every table, in
`signoff run --only liberty,arcs,reference` on the same build.
doc/timing.rst describes the method.

`tclsh zilk timing -jobs 2` in a clone of the commit that added the tables,
with the test suite running on other cores of a machine of 8, took 97 s cold
on sky130 and 28 s on ihp-sg13g2, three ngspice starts each (grid, unseen
points, chain), and 1.6 and 1.0 s cached.

## Wires

From `tclsh zilk run` on 2026-12-21, with the load pin and leakage of each
inv_8 from the audit of the same run. An inv_8 drives a ladder of 32 pi segments into the
input of a second inv_8, from a ramp of 0.1 ns. R and C are the tech LEF's at
the layer's width, and the slew-bounded length is the longest wire whose
far-end slew on the slower edge is within default_max_transition (1.5 ns on
sky130, 2.5074 ns on ihp-sg13g2). Delays, Elmore and energy are those of
that wire, named by the edge at the load pin. Elmore runs from the driver pin
and is set against the ngspice wire delay from the same pin, and the energy
error is the formula's (P = (Cpin + Cwire) Vdd^2 / t + Ilkg Vdd, times t)
against the energy integrated from the driver's supplies over one cycle.

| Kit | Layer | R (ohm/um) | C (fF/um) | Slew-bounded length (um) | Path delay, rise (ns) | Path delay, fall (ns) | Elmore over ngspice, rise | Elmore over ngspice, fall | EDP (fJ ns) | Energy error |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | li1 | 75.29 | 0.08768 | 435 | 1.051 | 0.827 | +25.5 % | +36.4 % | 166 | -9.8 % |
| sky130 | met1 | 0.8929 | 0.08474 | 5070 | 1.126 | 0.899 | +6.4 % | +24.0 % | 1463 | -1.7 % |
| sky130 | met2 | 0.8929 | 0.07789 | 5311 | 1.125 | 0.904 | +7.2 % | +24.4 % | 1414 | -1.7 % |
| sky130 | met3 | 0.1567 | 0.08569 | 9595 | 1.166 | 0.711 | -8.2 % | +8.3 % | 2550 | -1.0 % |
| sky130 | met4 | 0.1567 | 0.07588 | 10482 | 1.164 | 0.728 | -8.1 % | +9.9 % | 2489 | -1.0 % |
| sky130 | met5 | 0.01781 | 0.08782 | 12293 | 1.128 | 0.533 | -4.1 % | -1.5 % | 2949 | -0.9 % |
| ihp-sg13g2 | Metal1 | 0.8438 | 0.06878 | 8078 | 1.731 | 1.700 | +23.3 % | +25.2 % | 1433 | -2.2 % |
| ihp-sg13g2 | Metal2 | 0.515 | 0.09302 | 8891 | 1.742 | 1.685 | +20.2 % | +23.9 % | 2102 | -1.6 % |
| ihp-sg13g2 | Metal3 | 0.515 | 0.092 | 8941 | 1.742 | 1.685 | +20.3 % | +24.0 % | 2090 | -1.6 % |
| ihp-sg13g2 | Metal4 | 0.515 | 0.09179 | 8954 | 1.743 | 1.686 | +20.3 % | +24.0 % | 2090 | -1.6 % |
| ihp-sg13g2 | Metal5 | 0.515 | 0.08883 | 9103 | 1.742 | 1.686 | +20.5 % | +24.0 % | 2056 | -1.6 % |
| ihp-sg13g2 | TopMetal1 | 0.0128 | 0.1109 | 35196 | 1.856 | 1.539 | -7.8 % | -5.7 % | 9597 | -0.4 % |
| ihp-sg13g2 | TopMetal2 | 0.00725 | 0.09006 | 46326 | 1.848 | 1.520 | -6.1 % | -5.2 % | 10180 | -0.4 % |

The driver's R0, from its 50 % delays into 100 and 400 fF (the rise in delay
over ln 2 times the rise in load), is 1334 ohm rising and 580 ohm falling on
sky130_fd_sc_hd__inv_8, and 499 and 399 ohm on sg13g2_inv_8. The weak
rising edge of the sky130 inv_8 sets the bound on every sky130 metal layer.
Elmore reads 6.4 to 36.4 % over the ngspice wire delay on the resistive layers
(sky130 li1, met1 and met2, and sg13g2 Metal1 to Metal5). On sky130 met3 to
met5 and the sg13g2 top metals it lies between -8.2 and +9.9 %, because
there the wire's own RC is small against the driver and the slow edge at the
driver pin sets the wire delay. The energy formula lies 0.4 to 2.2 % under the integrated
energy on every wire at its slew-bounded length but sky130 li1 (-9.8 %),
because the driver's own output capacitance and short-circuit current are
not in it. That shortfall is nearly fixed a cycle (about 19 fJ on sky130),
so the quarter-length li1 wire is 18.6 % short. The sky130 inv_8 leakage in
the formula is the measured one, although it is left out of the written
Liberty. Each wire at its length and at 1.01 times it held the slew bound
and was over it, and 64 segments moved no delay of the longest li1 and
Metal1 wire by more than 0.013 %. doc/wires.rst describes the method and
doc/wires-KIT-CORNER.md gives every wire.

Each wire then has its netlist, SPEF and SDF, and OpenSTA times it from the
input port to the load pin with our Liberty of the inv_8 (dmp_ceff_elmore,
the gated figure, and arnoldi) and with the kit's shipped Liberty. From the
same run, the worst errors against ngspice over every lone wire were:

| Kit | Liberty | Delay calculator | Worst, rising load pin | Worst, falling load pin | Wires over 10 % |
|---|---|---|---|---|---|
| sky130 | zilk | dmp_ceff_elmore | -9.2 % (li1, 435 um) | +5.2 % (li1, 109 um) | 0 of 36 |
| sky130 | zilk | arnoldi | +6.4 % (li1, 109 um) | +23.1 % (met3, 9595 um) | reported |
| sky130 | shipped | dmp_ceff_elmore | -10.0 % (li1, 435 um) | +19.8 % (li1, 109 um) | reported |
| ihp-sg13g2 | zilk | dmp_ceff_elmore | -7.4 % (Metal1, 8078 um) | -7.2 % (Metal1, 8078 um) | 0 of 42 |
| ihp-sg13g2 | zilk | arnoldi | +7.1 % (Metal1, 2020 um) | +18.4 % (TopMetal1, 35196 um) | reported |
| ihp-sg13g2 | shipped | dmp_ceff_elmore | -6.7 % (Metal1, 8078 um) | +7.4 % (TopMetal1, 8799 um) | reported |

Every wire of both kits, in every form, came within 9.2 % (sky130 li1,
lone, 435 um, rising). Every SDF, read alone on the bare netlist, gave the same paths, and
every SPEF held its ladder's R and C. The OpenSTA sessions took under 1 s a
kit.

The lone benchmark started 14 ngspice runs on sky130 and 16 on ihp-sg13g2,
one search deck and one wire deck a layer, the driver's R0 deck and the
doubled ladder. Their ngspice time was about 66 s on sky130 (8 s a search
deck of 14 transients) and 28 s on ihp-sg13g2.

### Coupled wires

From `tclsh zilk wires` on 2026-12-20, on the tree of the commit that added
the coupled forms. One OpenRCX extraction for each kit (OpenROAD's
`extract_parasitics` with the kit's rules, about 0.3 s) of a lone wire and
three wires at minimum width and spacing on every layer gives Cg and Cc per
micrometre. It settles that a row of the rules holds one edge of the wire:
the wire's ground is twice the row's fringe, and the rules read that way
give the extraction to every printed digit on all 13 layers. The grounded
form is one line of Cg + 2 Cc, the Miller form one of Cg + 2 × 1.4 Cc.

| Kit | Layer | Cg (fF/um) | Cc (fF/um) | Lone C, LEF / extraction (fF/um) | Length, lone / grounded / Miller (um) | OpenSTA worst, grounded | OpenSTA worst, Miller |
|---|---|---|---|---|---|---|---|
| sky130 | li1 | 0.0248 | 0.0795 | 0.0877 / 0.0845 | 435 / 337 / 301 | -9.2 % | -9.1 % |
| sky130 | met1 | 0.0190 | 0.1055 | 0.0847 / 0.0933 | 5070 / 2816 / 2296 | -6.1 % | -6.2 % |
| sky130 | met2 | 0.0169 | 0.1045 | 0.0779 / 0.0874 | 5311 / 2849 / 2321 | -6.1 % | -6.2 % |
| sky130 | met3 | 0.0191 | 0.1103 | 0.0857 / 0.0933 | 9595 / 4152 / 3132 | -2.9 % | -2.9 % |
| sky130 | met4 | 0.0164 | 0.1083 | 0.0759 / 0.0869 | 10482 / 4257 / 3207 | -3.0 % | -2.9 % |
| sky130 | met5 | 0.0307 | 0.0741 | 0.0878 / 0.0935 | 12293 / 6156 / 4637 | +0.4 % | +0.4 % |
| ihp-sg13g2 | Metal1 (folded) | 0.0857 | 0.0905 | 0.0688 / 0.0857 | 8078 / 4070 / 3588 | -6.2 % | -6.0 % |
| ihp-sg13g2 | Metal2 | 0.0325 | 0.1176 | 0.0930 / 0.0815 | 8891 / 5127 / 4357 | -5.8 % | -5.7 % |
| ihp-sg13g2 | Metal3 | 0.0307 | 0.1181 | 0.0920 / 0.0781 | 8941 / 5135 / 4359 | -5.8 % | -5.7 % |
| ihp-sg13g2 | Metal4 | 0.0330 | 0.1171 | 0.0918 / 0.0755 | 8954 / 5132 / 4362 | -5.8 % | -5.7 % |
| ihp-sg13g2 | Metal5 | 0.0321 | 0.1178 | 0.0888 / 0.0744 | 9103 / 5128 / 4356 | -5.8 % | -5.7 % |
| ihp-sg13g2 | TopMetal1 | 0.0206 | 0.0842 | 0.1109 / 0.0825 | 35196 / 22666 / 17369 | -3.5 % | -2.9 % |
| ihp-sg13g2 | TopMetal2 | 0.0145 | 0.0816 | 0.0901 / 0.0615 | 46326 / 25526 / 19140 | -2.3 % | -1.3 % |

OpenSTA's worst error is over the three wires of the form and both edges,
with our Liberty and dmp_ceff_elmore, from `tclsh zilk run` on 2026-12-21. ihp-sg13g2 Metal1 has no coupling in
its rules nor in the extraction, so its Cg is the lone wire's and half the
rise of the middle wire's ground at minimum spacing is its Cc (doc/wires.rst,
Coupling from the kit's extractor). Every coupled wire of both kits passed
the timed-path gate. OpenSTA read each Miller
wire's SPEF with its coupling capacitors at 1.4 within 0.0023 % of the same
wire with 1.4 times its coupling grounded. The extraction's resistance is
not the LEF's (sky130 met1 1.24 against 0.89 ohm/um, ihp-sg13g2 Metal1 0.69
against 0.84), and the wires keep the LEF's. In `.ci/run` on a fresh clone
of 489aea0 the coupled decks took 24 ngspice runs and 230 s of ngspice on
sky130 and 28 runs and 88 s on ihp-sg13g2, each extraction under 0.5 s, and
the whole of `.ci/run` 29 min 38 s.

## Layout

| Path | Contents |
|---|---|
| zilk | the command |
| lib/ | one Tcl package a concern: spec, kits, liberty, lef, netlist, deck, cache, models, pool, logic, statistics, storage, sequential, leakage, capacitance, comparison, selfcheck, report, mapping, table, sta, spef, rcx, timing, wires, audit (doc/audit.rst, Code) |
| decks/ | SPICE deck templates |
| sta/ | the OpenSTA scripts of the chains' timed paths, the run's and the fanout chains of tests/fanout.test (chain.tcl), and of the wires (wires.tcl) |
| yosys/ | the Yosys scripts of the mapping gate |
| signoff/ | the signoff configurations, their faults, and the pending list |
| tests/ | tcltest files, all.tcl (the suite) and setup.tcl (the scratch folder and cache of every file); cases/ (inputs the project writes), faults/ (deliberate-bug patches) |
| doc/ | design notes, the design review table, and findings reports |
| bench/ | the run-time benchmark |

The bounds, grids and counts that verification needs are in lib/spec.tcl.
