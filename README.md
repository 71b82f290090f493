# ZILK

ZILK re-measures what the shipped Liberty of two open standard-cell libraries,
sky130_fd_sc_hd and sg13g2_stdcell, claims about leakage. It runs the kits'
own SPICE subcircuits in ngspice with the kits' device models, compares every
state with the shipped value, writes its own per-cell Liberty, and prints
findings that a PDK maintainer can act on. It is a Tcl tool run from tclsh.

## Set-up and use

On a fresh machine of this kind (ngspice 45, OpenSTA, Yosys and `signoff` on
PATH, and `PDK_ROOT` holding sky130A and ihp-sg13g2), two commands do all the
set-up, each installing the Debian packages it needs first:

    make run     # the main job: audits both kits, checks the gates, compares signoff/pending
    make test    # every test; the last line is 'N passed, N failed'

The commands behind them can be run alone:

| Command | What it does |
|---|---|
| `tclsh zilk audit -kit KIT [-cells CELL ...] [-netlist FILE] [-jobs N]` | runs the decks of the cells, writes the tables, findings and per-cell Liberty under build/KIT-CORNER/ |
| `tclsh zilk check -kit KIT` | the gates, from the written tables and Liberty: fresh runs, read-back, kit agreement, kit median, mapping |
| `tclsh zilk run [-jobs N]` | audit and check of every kit and every cell built so far, then the pending comparison |
| `tclsh zilk pending` | the pending comparison alone, on the last run's tables |

Kits are `sky130` (tt_025C_1v80) and `ihp-sg13g2` (typ_1p20V_25C). With
`-netlist` the audit simulates that file's subcircuit of the cell (an extracted
one, say) in place of the kit's. A progress line on stderr counts the ngspice
runs started, cached and finished. Results are cached under build/cache/ by a
SHA-256 key over the deck, every model file it reaches, the .spiceinit and its
OSDI files, and the ngspice version, so a second run starts no ngspice.

## Sign-off

The project needs `signoff`, the machine's sign-off tool. CI runs
`signoff run` whole on signoff/sky130hd.toml and signoff/ihp-sg13g2.toml over
the Liberty that has just been written. Only a last line of SIGNOFF PASS is
signed off. What is not met yet stands in signoff/pending, which CI prints.

## Results

From `make run` on 2026-12-19 with 2 workers (the tree of this README's
commit). Error is (measured - shipped) / shipped, and the kit agreement bound
is a median error of 50 %.

| Kit | Cell | Median state error | Leakage in the written Liberty |
|---|---|---|---|
| sky130 | sky130_fd_sc_hd__inv_8 | 108.2 % | left out, listed in signoff/pending |
| ihp-sg13g2 | sg13g2_inv_8 | 5.3 % | written |
| ihp-sg13g2 | sg13g2_xnor2_1 | 5.0 % | written |
| ihp-sg13g2 | written states of the kit | 5.0 % | |

The sky130 inv_8 draws 21.8 pW with its input high, all of it through VPB,
where the shipped figure is 8.28 pW. With its input low it draws 1.80 pW
against a shipped 3.82 pW. The findings of each kit are in doc/. signoff
gave SIGNOFF PASS on both configurations in the same session.

From `bench/run.sh` on 2026-12-19 (2 workers, 2 cores): a cold `zilk run`
took 10.7 s with 9 ngspice starts (three decks a cell), and the cached run
took 1.1 s with none.

## Layout

| Path | Contents |
|---|---|
| zilk | the command |
| lib/ | one Tcl package a stage: spec, kits, liberty, lef, netlist, deck, cache, pool, logic, leakage, report, mapping |
| decks/ | SPICE deck templates |
| yosys/ | the Yosys scripts of the mapping gate |
| signoff/ | the signoff configurations, their faults, and the pending list |
| tests/ | tcltest files; cases/ (inputs the project writes), faults/ (deliberate-bug patches) |
| doc/ | design notes, the design review table, and findings reports |
| bench/ | the run-time benchmark |

The bounds, grids and counts that verification needs are in lib/spec.tcl.
