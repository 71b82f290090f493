# ZILK

ZILK re-measures what the shipped Liberty of two open standard-cell libraries,
sky130_fd_sc_hd and sg13g2_stdcell, claims about leakage and input pin
capacitance. It runs the kits' own SPICE subcircuits in ngspice with the
kits' device models, compares every state and pin with the shipped value,
writes its own per-cell Liberty and one whole library for each kit, maps a
design onto that library with Yosys, and prints findings that a PDK
maintainer can act on. It is a Tcl tool run from tclsh.

## Set-up and use

On a fresh machine of this kind (ngspice 45, OpenSTA, Yosys and `signoff` on
PATH, and `PDK_ROOT` holding sky130A and ihp-sg13g2), two commands do all the
set-up, each installing the Debian packages it needs first:

    make run     # the main job: audits both kits, checks the gates, compares signoff/pending
    make test    # every test; the last line is 'N passed, N failed'

The commands behind them can be run alone:

| Command | What it does |
|---|---|
| `tclsh zilk audit -kit KIT [-cells CELL ...] [-netlist FILE] [-jobs N]` | runs the decks of the cells, writes the tables, findings, histogram, per-cell Liberty and whole library under build/KIT-CORNER/ |
| `tclsh zilk check -kit KIT` | the gates, from the written tables and Liberty: fresh runs, read-back, kit agreement, kit median, mapping |
| `tclsh zilk run [-jobs N]` | audit and check of every kit and every cell built so far, then the pending comparison |
| `tclsh zilk pending` | the pending comparison alone, on the last run's tables |

Kits are `sky130` (tt_025C_1v80) and `ihp-sg13g2` (typ_1p20V_25C), and each
kit record names its cells.

| Family | sky130 | ihp-sg13g2 |
|---|---|---|
| Inverter | sky130_fd_sc_hd__inv_8 | sg13g2_inv_8 |
| Complex gate | sky130_fd_sc_hd__o2bb2ai_2 | sg13g2_a221oi_1 |
| Multiplexer | sky130_fd_sc_hd__mux2i_1 | sg13g2_mux4_1 |
| Arithmetic | sky130_fd_sc_hd__fa_1 | sg13g2_xnor2_1 |
| Mapping basis (not in the specification) | sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nand2_1 | sg13g2_buf_1, sg13g2_nand2_1 |

The mapping basis is there because ABC will not map onto a library without a
buffer and a two-input NAND. Its cells are audited and reported like the
others and marked as such. With `-netlist` the audit simulates that file's
subcircuit of the cell (an extracted one, say) in place of the kit's. A
progress line on stderr counts the ngspice runs started, cached and
finished. Results are cached under build/cache/ (or the folder that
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

From `.ci/run` on a fresh clone on 2026-12-19 (2 workers, on a machine of
8 cores). Error is (measured - shipped) / shipped, and the kit agreement
bound is a median error of 50 %.

| Kit | Cell | States | Median state error | Leakage in the written Liberty |
|---|---|---|---|---|
| sky130 | sky130_fd_sc_hd__inv_8 | 2 | 108.2 % | left out, listed in signoff/pending |
| sky130 | sky130_fd_sc_hd__o2bb2ai_2 | 16 | 155.7 % | left out, listed in signoff/pending |
| sky130 | sky130_fd_sc_hd__mux2i_1 | 8 | 35.2 % | written |
| sky130 | sky130_fd_sc_hd__fa_1 | 8 | 28.3 % | written |
| sky130 | sky130_fd_sc_hd__buf_1 (basis) | 2 | 136.3 % | left out, listed in signoff/pending |
| sky130 | sky130_fd_sc_hd__nand2_1 (basis) | 4 | 25.4 % | written |
| ihp-sg13g2 | sg13g2_inv_8 | 2 | 5.3 % | written |
| ihp-sg13g2 | sg13g2_xnor2_1 | 4 | 5.0 % | written |
| ihp-sg13g2 | sg13g2_a221oi_1 | 32 | 1.7 % | written |
| ihp-sg13g2 | sg13g2_mux4_1 | 64 | 6.5 % | written |
| ihp-sg13g2 | sg13g2_buf_1 (basis) | 2 | 5.2 % | written |
| ihp-sg13g2 | sg13g2_nand2_1 (basis) | 4 | 4.0 % | written |

The written states of sky130 have a median error of 25.4 % (20 states) and
those of ihp-sg13g2 6.3 % (108 states). Over every compared state the
medians are 67.4 % (40 states) and 6.3 %. Most of what the shipped sky130
figures lack is current into VPB: the sky130 inv_8 draws 21.8 pW with its
input high, all of it through VPB, where the shipped figure is 8.28 pW.

The mapping gate proved the mapped test design equal to the design on both
kits (8 of 8 output bits). ABC used inv_8, nand2_1, mux2i_1 and o2bb2ai_2 of
sky130, and inv_8, nand2_1, xnor2_1, a221oi_1 and mux4_1 of ihp-sg13g2. It
used no buf_1, and sky130_fd_sc_hd__fa_1 is kept from ABC because it has two
outputs. Yosys took 0.39 s for each kit. The findings of each kit, with the
pin capacitance comparison and the histogram of state errors, are in doc/.
signoff gave SIGNOFF PASS on both configurations in the same run, with
every fault caught.

From `bench/run.sh` on 2026-12-19 (2 workers, on a machine of 8 cores with
nothing else running): a cold `zilk run` took 354 s with 70 ngspice starts
(23 for sky130 and 47 for ihp-sg13g2), and the cached run took 8.7 s with
none. The six input-capacitance decks of sg13g2_mux4_1 (192 copies in
groups of 32) dominate. With the decks of each kit run one at a time on the
same day (the two kits side by side, while CI ran too), they took 348 s of
the 699 s that the 70 decks took together. The 23 sky130 decks took 274 s,
and one of two states took 8.7 s, nearly all of it the model load. The
whole `.ci/run` on a fresh clone took 14 min 52 s.

## Layout

| Path | Contents |
|---|---|
| zilk | the command |
| lib/ | one Tcl package a stage: spec, kits, liberty, lef, netlist, deck, cache, pool, logic, leakage, report, mapping, audit |
| decks/ | SPICE deck templates |
| yosys/ | the Yosys scripts of the mapping gate |
| signoff/ | the signoff configurations, their faults, and the pending list |
| tests/ | tcltest files; cases/ (inputs the project writes), faults/ (deliberate-bug patches) |
| doc/ | design notes, the design review table, and findings reports |
| bench/ | the run-time benchmark |

The bounds, grids and counts that verification needs are in lib/spec.tcl.
