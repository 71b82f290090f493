package provide zilk::spec 1.0

# Figures that verification needs, given once. The documents quote this file.
namespace eval ::zilk::spec {
    # Leakage decks. Leakage is pA, so ngspice's defaults (gmin 1e-12 S on every
    # junction, abstol 1e-12 A, reltol 1e-3) would be larger than the signal.
    variable leakage_options {gmin 1e-15 abstol 1e-15 vntol 1e-9 reltol 1e-6}

    # Newton iterations of a leakage op (ngspice's itl1, 100 by default).
    # sky130_fd_sc_hd__ebufn_4 with its output held against the driver
    # needs gmin stepping at 500 and none at 2000.
    variable leakage_iterations 2000

    # Tightening all four by this factor must move no state by more than
    # tolerance_share of the fresh-run bound.
    variable tolerance_factor 10.0
    variable tolerance_share 0.1

    # Output classification: within this share of the swing from a rail
    variable rail_share 0.10

    # A three-state output is Z when the current into it, held at either
    # rail, stays within this bound. In the audits of 2026-12-20 disabled
    # ebufn outputs drew 0.5 to 77 pA and enabled ones 0.2 to 0.7 mA held at
    # the other rail.
    variable z_current_a 1e-7

    # Copies in one form B op. With 8 copies of sky130_fd_sc_hd__o2bb2ai_2,
    # gmin and source stepping both fail at the tolerances above.
    variable form_b_copies 4

    # Copies of a storage cell in one form B op. With 32 or more, ngspice
    # falls back to gmin stepping and drops the nodesets that set each
    # stored bit.
    variable storage_copies 8

    # A deck that sets a stored bit by nodesets fails on any of these lines,
    # because a stepped operating point no longer starts from the nodesets
    variable stepping_patterns {{gmin stepping} {source stepping} {transient op}}

    # Capture of next_state: the clock ramps up after a settling time, stays
    # high for another, ramps down, and the outputs are read just before each
    # edge and at the end
    variable capture_ramp_s 100e-12
    variable capture_settle_s 2e-9
    variable capture_step_s 10e-12

    # Fresh-run gate: 2 % or the power of 1 pA at the supply, whichever is larger
    variable fresh_run_pct 2.0
    variable fresh_run_floor_a 1e-12

    # Kit agreement: median error of the states of a cell, and of a kit's written states
    variable agreement_pct 50.0

    # cell_leakage_power must be the mean of the shipped states within this share
    variable mean_consistency_pct 1.0

    # Read-back of a written Liberty against the audit table
    variable readback_pct 0.01

    # A supply current of one state with only the model files its devices
    # need, against the same deck with the kit's whole model section
    variable models_agreement_pct 0.01

    # Input capacitance: a lead from the operating point, a full-swing ramp up,
    # a settling time, the ramp down and a settling time again. The charge
    # up to the delay threshold grows with the ramp, because the cell's own
    # output moves further before the pin reaches the threshold. In runs of
    # 2026-12-21 the A pin of sky130_fd_sc_hd__inv_8 drew 15.07 fF up to it
    # rising at 0.1 ns, 19.47 at 2 ns, 19.59 at 4 ns and 19.61 at 16 ns, and
    # sg13g2_inv_8 18.31, 21.18, 21.91 and 23.26 fF. The ramp is part of the
    # definition of the written figure.
    variable pincap_lead_s 0.2e-9
    variable pincap_ramp_s 4e-9
    variable pincap_settle_s 2e-9

    # Largest spacing of the corners of each ramp, the transient's own step,
    # and the count of steps that bounds the step while the cell settles
    # (10 ps in a 2 ns window). In runs of every pin of both kits on
    # 2026-12-21, corners every 40 ps with 200 steps moved no figure by more
    # than 0.029 % against every 8 ps with 400 steps (sg13g2_inv_8 A rise),
    # in a third of the ngspice time; every 80 ps with 100 steps moved
    # figures by up to 0.090 %.
    variable pincap_step_s 40e-12
    variable pincap_settle_steps 200

    # Share of the written pin capacitance of an edge that is the charge
    # between the slew thresholds over the span between them. The rest is
    # the charge up to the delay threshold over the swing to it. A driver's
    # delay ends at the delay threshold and the slew it hands on at the far
    # slew threshold, and OpenSTA takes one capacitance for both. To first
    # order a stage and the stage it drives are timed right together when
    # the two parts are weighted 1 to g k, where k is the driver's change of
    # transition over its change of delay with load and g the next stage's
    # change of delay with input slew. In the written sky130_fd_sc_hd__inv_8
    # tables k is 1.3 to 1.4 and g 0.23 to 0.31 for a light stage after a
    # falling net, so g k is about 1/3 and the share 1/4.
    variable pincap_slew_share 0.25

    # Doubling the settling time must move no pin capacitance by more than this
    variable pincap_settle_pct 1.0

    # Pin capacitance finding: a measured rise or fall capacitance beyond this
    # error against the shipped one
    variable pincap_pct 10.0

    # Second figure of a pin capacitance: a small-signal AC run at this
    # frequency, at this many biases from 0 to the supply, integrated by the
    # trapezoid rule. It must agree with the transient within pincap_ac_pct.
    variable pincap_ac_frequency_hz 1e6
    variable pincap_ac_points 121
    variable pincap_ac_pct 5.0

    # Copies in one input-capacitance transient, flip-flops included, taken
    # in pin order so that a pin's side vectors can fall into two decks. The
    # copies of a deck share its time points, so in runs of the 0.1 ns ramp
    # on 2026-12-21 decks of 1 to 32 copies moved no charge over the swing by
    # more than 0.007 %. Decks of 4 took about 15 % less CPU time than whole
    # pins up to 32 (8 for a flip-flop) for the same Newton iterations.
    variable pincap_copies 4

    # NLDM tables of a timing arc: points on each axis, log-spaced over the
    # range of the kit's own tables of that arc. In timing runs of
    # 2026-12-20 the cell_fall table of sky130_fd_sc_hd__inv_8 missed the
    # unseen points at 11 points (1.52 of the bound at 1.17 ns and 15.5 fF,
    # where the delay crosses zero) and at 13 (1.12), and held at 15 (0.87).
    variable timing_points 15

    # Each point's transient: a lead, the input ramp up, a settling window,
    # the ramp down and the window again. The window is the larger of the
    # floor and this resistance times the load, which is 6 or more time
    # constants of either inv_8 (1.5 kohm or less at its output in a
    # planning run).
    variable timing_lead_s 0.05e-9
    variable timing_settle_floor_s 0.3e-9
    variable timing_settle_ohm 10e3

    # The output must sit within this share of the swing from its rail at
    # the start and at the end of each window
    variable timing_settle_share 0.01

    # Steps across one edge (its ramp and window): the transient's largest
    # step is that length over this count. With 2000 steps and reltol 1e-3
    # every figure of a 5 by 5 sg13g2_inv_8 sweep was within 0.12 % or
    # 0.8 ps of a run at 2000 steps and reltol 1e-5, and with 500 steps
    # within 0.41 % or 2.5 ps.
    variable timing_steps 1000
    variable timing_options {reltol 1e-4 itl4 20}

    # Tightening both (steps doubled, reltol tenfold) must move no figure by
    # more than tolerance_share of the unseen-points bound

    # Unseen points: bilinear interpolation of a written table, as OpenSTA
    # does it, against a direct run, within 5 % or 2 ps, whichever is larger
    variable unseen_pct 5.0
    variable unseen_floor_s 2e-12

    # Timed path: a ramp driving a chain of the cell into a capacitor, timed
    # by OpenSTA with the written Liberty and by ngspice. Both edges within
    # timed_path_pct.
    variable chain_stages 2
    variable chain_slew_s 0.1e-9
    variable chain_load_f 0.1e-12
    variable timed_path_pct 10.0

    # OpenSTA on that chain against a lookup by hand in the same written
    # tables, which it interpolates as we do
    variable path_lookup_pct 0.1

    # Wire benchmark: the driver's input ramp, by the library's slew
    # thresholds, and the pi segments of every ladder
    variable wire_slew_s 0.1e-9
    variable wire_segments 32

    # Each wire's SPEF read back: its R and C against the ladder's, and its
    # SDF, written with wire_sdf_digits decimals of a nanosecond, against
    # the path it was written from
    variable wire_spef_pct 0.1
    variable wire_sdf_digits 6
    variable wire_sdf_floor_s 1e-14

    # Doubling the segments on the longest wire of the most resistive layer
    # must move no path or wire delay by more than this
    variable wire_segments_pct 1.0

    # Slew-bounded length: a search from no wire to this many times the
    # length at which r c L^2 equals the bound, halved this many times. A
    # bare line driven by a step takes about 0.57 r c L^2 from 20 to 80 %,
    # so the long end is over the bound whatever the driver. Each halving
    # took about 0.6 s on sky130 li1 in the runs of 2026-12-20.
    variable wire_bracket_factor 2.0
    variable wire_halvings 12

    # Wires tested, as fractions of the slew-bounded length, and the length
    # that must be over the bound
    variable wire_fractions {0.25 0.5 1}
    variable wire_over_factor 1.01

    # Settling window of a wire: this many Elmore constants of the whole
    # path, with a driver resistance that the measured R0 of each edge must
    # not exceed
    variable wire_settle_elmores 8
    variable wire_driver_ohm 1.5e3

    # The driver's R0 from its delays into these two capacitors
    variable wire_r0_loads_f {100e-15 400e-15}

    # Second figure of the energy: the formula against the energy that
    # ngspice integrates from the driver's supplies over one full cycle
    variable wire_energy_pct 10.0

    # Ground and coupling capacitance of every routing layer: one OpenRCX
    # extraction of wires of this length, a lone wire this far from a group
    # of three at the layer's minimum width and spacing. The rules' rows,
    # read at that spacing, must agree with the extraction within
    # rcx_rules_pct.
    variable rcx_length_um 100.0
    variable rcx_lone_um 50.0
    variable rcx_rules_pct 1.0

    # Coupled forms of a wire, each one line with its coupling written to
    # ground: at factor 1, and at the Miller factor of the interconnect
    # study's Chapter 3, section 3.3.1
    variable wire_forms {lone grounded miller}
    variable miller_factor 1.4

    # OpenSTA on a Miller wire's coupled SPEF at the Miller factor against
    # the same wire's SPEF with that multiple of the coupling grounded
    variable coupling_read_pct 0.5

    # Histogram of state errors, bin edges in error percent. Errors span about
    # -80 to +600 %, so the edges are even in log(measured / shipped): ratios
    # 1/4 1/2 2/3 4/5 10/11 1 11/10 5/4 3/2 2 4, to one decimal as states.csv
    # gives errors. Both ends are open, and an error on an edge is counted in
    # the bin above it.
    variable histogram_edges_pct {-75 -50 -33.3 -20 -9.1 0 10 25 50 100 300}

    # Bins of each kit's own histogram, even in log(measured / shipped) from
    # its least error to just past its greatest, with open ends as above. On
    # the shared edges 123 of the 132 ihp-sg13g2 states fell in one bin.
    variable histogram_kit_bins 8

    # Time steps of the mapping proof (equiv_simple -seq and equiv_induct -seq)
    variable mapping_steps 5

    # Worker count of the job pool when none is given
    variable jobs 2
}

proc ::zilk::spec::get {name} {
    variable $name
    return [set $name]
}
