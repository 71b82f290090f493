package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty netlist deck pool leakage capacitance report} {
    package require zilk::$stage
}

proc kit_view {kitname cell} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
    set view [::zilk::leakage::view $kit $header $shipped [::zilk::netlist::read [dict get $kit netlist] $cell]]
    return [list $view [::zilk::kits::run_context $kit]]
}
# A case deck, with the kit root as {{PDK_ROOT}}
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [string map [list "{{PDK_ROOT}}" [::zilk::kits::pdk_root]] $text]
}

lassign [kit_view ihp-sg13g2 sg13g2_ebufn_2] ihp
lassign [kit_view sky130 sky130_fd_sc_hd__ebufn_4] sky
set off {{A 0 TE_B 1} {A 1 TE_B 1}}

# The ramp pincap gives an input, from the spec, with a corner every step
# through each edge. The kits' delay thresholds of 50 % and slew thresholds
# of 20 and 80 % fall on those corners, so the ramp has no corner of its own
# at a crossing.
proc pwl {high {settle ""}} {
    set lead [::zilk::spec::get pincap_lead_s]
    set ramp [::zilk::spec::get pincap_ramp_s]
    set step [::zilk::spec::get pincap_step_s]
    if {$settle eq ""} { set settle [::zilk::spec::get pincap_settle_s] }
    set count [expr {int(round($ramp / $step))}]
    set times [list 0 0]
    foreach start [list $lead [expr {$lead + $ramp + $settle}]] rising {1 0} {
        for {set k 0} {$k <= $count} {incr k} {
            lappend times [expr {$start + $ramp * $k / $count}] [expr {$high * ($rising ? $k : $count - $k) / $count}]
        }
    }
    return "PWL([join [lmap value $times {::zilk::deck::number $value}]])"
}
proc ramp_line {deck suffix} {
    regexp -line "^\\S+_$suffix \\S+ 0 (PWL\\(.*\\))\$" $deck -> ramp
    return $ramp
}

# Deck text
test zdeck-1 {title line, one copy a vector, numbered from the first} {
    lassign [::zilk::deck::zcap $ihp Z $off 3] deck expects layout
    list [lindex [split $deck \n] 0] [regexp -all -line {^Xz\d+ } $deck] $expects
} {{* ZILK output capacitance with the driver off: sg13g2_ebufn_2 pin Z at typ_1p20V_25C, charge on a ramp up to the delay threshold, to each slew threshold and over the swing, rise then fall} 2 {z3_qrise z3_qrise_th z3_qrise_near z3_qrise_far z3_qfall z3_qfall_th z3_qfall_near z3_qfall_far z4_qrise z4_qrise_th z4_qrise_near z4_qrise_far z4_qfall z4_qfall_th z4_qfall_near z4_qfall_far}}
test zdeck-2 {each copy ties its inputs to its own vector} {
    lassign [::zilk::deck::zcap $ihp Z $off] deck
    list [regexp -line {^Xz0 Z_z0 0 zilk_high supply_VDD supply_VSS sg13g2_ebufn_2$} $deck] \
        [regexp -line {^Xz1 Z_z1 zilk_high zilk_high supply_VDD supply_VSS sg13g2_ebufn_2$} $deck] \
        [regexp -line {^V_HIGH zilk_high 0 DC 1.2$} $deck]
} {1 1 1}
test zdeck-3 {sky130 port order, vectors in the order given} {
    lassign [::zilk::deck::zcap $sky Z {{TE_B 1 A 1} {A 0 TE_B 1}}] deck expects layout
    list [regexp -line {^Xz0 zilk_high zilk_high supply_VGND supply_VNB supply_VPB supply_VPWR Z_z0 sky130_fd_sc_hd__ebufn_4$} $deck] \
        [regexp -line {^Xz1 0 zilk_high supply_VGND supply_VNB supply_VPB supply_VPWR Z_z1 sky130_fd_sc_hd__ebufn_4$} $deck] \
        [lmap copy $layout {dict get $copy side}]
} {1 1 {{A 1 TE_B 1} {A 0 TE_B 1}}}
test zdeck-4 {the output carries the ramp pincap gives an input} {
    lassign [::zilk::deck::zcap $sky Z $off] deck
    lassign [::zilk::deck::pincap $sky A] input_deck
    list [regexp -line {^VOUT_z0 Z_z0 0 PWL} $deck] [regexp -line {^VOUT_z1 Z_z1 0 PWL} $deck] \
        [expr {[ramp_line $deck z0] eq [pwl 1.8]}] [expr {[ramp_line $deck z1] eq [ramp_line $input_deck c0]}]
} {1 1 1 1}
test zdeck-5 {no source on the output other than its ramp} {
    lassign [::zilk::deck::zcap $ihp Z $off] deck
    set sources [regexp -all -inline -line {^[VIEFGH]\S* .*$} $deck]
    list [lsearch -all -inline -regexp $sources {Z_z}] \
        [lmap line $sources {lindex $line 0}]
} [list [list "VOUT_z0 Z_z0 0 [pwl 1.2]" "VOUT_z1 Z_z1 0 [pwl 1.2]"] {V_VDD V_VSS V_HIGH VOUT_z0 VOUT_z1}]
test zdeck-5b {100 intervals of 40 ps through each 4 ns edge, the threshold at the 50th corner, the slew thresholds at the 20th and 80th, and the rails between} {
    lassign [::zilk::deck::zcap $ihp Z [lrange $off 0 0]] deck
    set values [string range [ramp_line $deck z0] 4 end-1]
    list [llength $values] [lrange $values 0 7] [lrange $values 100 105] [lrange $values 200 207] [lrange $values end-3 end] \
        [lrange $values 42 43] [lrange $values 162 163] [lrange $values 244 245] [lrange $values 364 365]
} {406 {0 0 2e-10 0 2.4e-10 0.012 2.8e-10 0.024} {2.16e-09 0.588 2.2e-09 0.6 2.24e-09 0.612} {4.16e-09 1.188 4.2e-09 1.2 6.2e-09 1.2 6.24e-09 1.188} {1.016e-08 0.012 1.02e-08 0} {1e-09 0.24} {3.4e-09 0.96} {7e-09 0.96} {9.4e-09 0.24}}
test zdeck-6 {charge windows as pincap, each from half the lead before its edge, over the swing, up to the threshold and up to each slew threshold} {
    lassign [::zilk::deck::zcap $ihp Z [lrange $off 0 0] 7] deck
    lassign [::zilk::deck::pincap $ihp A "" 7] input_deck
    set windows [regexp -all -inline -line {^meas tran .*$} $deck]
    set input_windows [regexp -all -inline -line {^meas tran .*$} $input_deck]
    list $windows [expr {[string map {vout_z7 vin_c7 z7_ c7_} $windows] eq [lrange $input_windows 0 7]}] \
        [regexp -line {^print z7_qrise z7_qrise_th z7_qrise_near z7_qrise_far z7_qfall z7_qfall_th z7_qfall_near z7_qfall_far$} $deck] \
        [regexp -line {^tran 4e-11 1.22e-08 0 1e-11$} $deck]
} {{{meas tran z7_qrise integ vout_z7#branch from=1e-10 to=6.2e-09} {meas tran z7_qrise_th integ vout_z7#branch from=1e-10 to=2.2e-09} {meas tran z7_qrise_near integ vout_z7#branch from=1e-10 to=1e-09} {meas tran z7_qrise_far integ vout_z7#branch from=1e-10 to=3.4e-09} {meas tran z7_qfall integ vout_z7#branch from=6.1e-09 to=1.22e-08} {meas tran z7_qfall_th integ vout_z7#branch from=6.1e-09 to=8.2e-09} {meas tran z7_qfall_near integ vout_z7#branch from=6.1e-09 to=7e-09} {meas tran z7_qfall_far integ vout_z7#branch from=6.1e-09 to=9.4e-09}} 1 1 1}
test zdeck-7 {a longer settling time moves the fall and the stop, and lengthens the largest step} {
    lassign [::zilk::deck::zcap $ihp Z [lrange $off 0 0] 0 4e-9] deck
    list [ramp_line $deck z0] [regexp -all -inline -line {^(?:tran|meas) .*$} $deck]
} [list [pwl 1.2 4e-9] {{tran 4e-11 1.62e-08 0 2e-11} {meas tran z0_qrise integ vout_z0#branch from=1e-10 to=8.2e-09} {meas tran z0_qrise_th integ vout_z0#branch from=1e-10 to=2.2e-09} {meas tran z0_qrise_near integ vout_z0#branch from=1e-10 to=1e-09} {meas tran z0_qrise_far integ vout_z0#branch from=1e-10 to=3.4e-09} {meas tran z0_qfall integ vout_z0#branch from=8.1e-09 to=1.62e-08} {meas tran z0_qfall_th integ vout_z0#branch from=8.1e-09 to=1.02e-08} {meas tran z0_qfall_near integ vout_z0#branch from=8.1e-09 to=9e-09} {meas tran z0_qfall_far integ vout_z0#branch from=8.1e-09 to=1.14e-08}}]
test zdeck-8 {the layout gives each copy its pin, full vector and names} {
    lindex [::zilk::deck::zcap $ihp Z $off 1] 2
} {{pin Z side {A 0 TE_B 1} swing_rise z1_qrise threshold_rise z1_qrise_th near_rise z1_qrise_near far_rise z1_qrise_far swing_fall z1_qfall threshold_fall z1_qfall_th near_fall z1_qfall_near far_fall z1_qfall_far} {pin Z side {A 1 TE_B 1} swing_rise z2_qrise threshold_rise z2_qrise_th near_rise z2_qrise_near far_rise z2_qrise_far swing_fall z2_qfall threshold_fall z2_qfall_th near_fall z2_qfall_near far_fall z2_qfall_far}}

# The deck text decides the ngspice cache key, so it changes only on purpose.
# The cases are written by tests/cases/zcap/write_cases.tcl, last for the
# 4 ns ramp with corners at most 40 ps apart and the charges up to the
# delay and slew thresholds.
test zdeck-9 {pincap deck text is as the cases hold it} {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] nand
    list [expr {[lindex [::zilk::deck::pincap $nand] 0] eq [read_text [file join $here cases zcap pincap_all.sp]]}] \
        [expr {[lindex [::zilk::deck::pincap $nand B 4e-9 5 {A 1}] 0] eq [read_text [file join $here cases zcap pincap_side.sp]]}] \
        [expr {[lindex [::zilk::deck::pincap $sky] 0] eq [read_text [file join $here cases zcap pincap_ebufn.sp]]}] \
        [expr {[lindex [::zilk::deck::pincap_ac $nand A {B 1}] 0] eq [read_text [file join $here cases zcap pincap_ac.sp]]}]
} {1 1 1 1}

# Refused arguments
test zbad-1 {an input pin fails} -body {
    ::zilk::deck::zcap $ihp A $off
} -returnCodes error -result {sg13g2_ebufn_2 has no output A}
test zbad-2 {a pin the cell lacks fails} -body {
    ::zilk::deck::zcap $ihp Y $off
} -returnCodes error -result {sg13g2_ebufn_2 has no output Y}
test zbad-3 {no vector fails} -body {
    ::zilk::deck::zcap $ihp Z {}
} -returnCodes error -match glob -result {*no input vector to measure*}
test zbad-4 {a vector without every input fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 0 TE_B 1} {TE_B 1}}
} -returnCodes error -match glob -result {*pin Z: the side vector gives no level for A}
test zbad-5 {a vector naming the output fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 0 TE_B 1 Z 0}}
} -returnCodes error -match glob -result {*names Z, which is not an input}
test zbad-6 {a vector naming a supply fails} -body {
    ::zilk::deck::zcap $sky Z {{A 0 TE_B 1 VPWR 1}}
} -returnCodes error -match glob -result {*names VPWR, which is not an input}
test zbad-7 {a level of 2 fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 2 TE_B 1}}
} -returnCodes error -match glob -result {*side level A=2 is not 0 or 1}
test zbad-8 {a garbled level fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 0 TE_B high}}
} -returnCodes error -match glob -result {*side level TE_B=high is not 0 or 1}
test zbad-9 {a vector that is not a dict fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 0 TE_B}}
} -returnCodes error -match glob -result {*side vector "A 0 TE_B" is not a dict}

# AC deck on the output
test zac-1 {the output is biased from 0 to the supply with every input held} {
    lassign [::zilk::deck::pincap_ac $ihp Z {TE_B 1 A 0}] deck expects layout
    list [llength $layout] [dict get [lindex $layout end] volts] \
        [regexp -line {^V_Z Z 0 DC 0 AC 1$} $deck] [regexp -line {^V_A A 0 DC 0$} $deck] \
        [regexp -line {^V_TE_B TE_B 0 DC 1.2$} $deck] [regexp -line {^X1 Z A TE_B VDD VSS sg13g2_ebufn_2$} $deck] \
        [regexp -all -line {^alter v_Z dc = } $deck] [regexp -all -line {^ac lin 1 1000000 1000000$} $deck]
} [list [::zilk::spec::get pincap_ac_points] 1.2 1 1 1 1 [::zilk::spec::get pincap_ac_points] [::zilk::spec::get pincap_ac_points]]
test zac-2 {a given frequency} {
    lassign [::zilk::deck::pincap_ac $ihp Z {A 1 TE_B 1} 1e7] deck
    list [regexp -all -line {^ac lin 1 10000000 10000000$} $deck] [regexp -line {^V_A A 0 DC 1.2$} $deck]
} [list [::zilk::spec::get pincap_ac_points] 1]
test zac-3 {an output with a vector missing an input fails} -body {
    ::zilk::deck::pincap_ac $ihp Z {A 0}
} -returnCodes error -match glob -result {*gives no level for TE_B}
test zac-4 {a pin the cell lacks fails} -body {
    ::zilk::deck::pincap_ac $ihp Y {A 0 TE_B 1}
} -returnCodes error -result {sg13g2_ebufn_2 has no input or output Y}
test zac-5 {a frequency of zero fails} -body {
    ::zilk::deck::pincap_ac $ihp Z {A 0 TE_B 1} 0
} -returnCodes error -match glob -result {*frequency "0" is not a positive number}

# Figures of each vector from made-up charges, in fF. The source's branch
# current is negative on the rise. Each figure up to the threshold of 0.6 V
# is given, the one between the slew thresholds of 0.24 and 0.96 V is
# 0.5 fF more and the one over the whole swing of 1.2 V 1 fF more. Each
# written figure is 0.75 of the first and 0.25 of the second, 0.125 fF
# more than the first.
proc made_view {} {
    return {cell ebuf inputs {A TE_B} outputs Z supplies {VDD 1.2 VSS 0} high 1.2
        thresholds {rise 0.5 fall 0.5 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8}}
}
proc made_layout {args} {
    set layout {}
    foreach bit $args {
        set copy [dict create pin Z side [dict create A $bit TE_B 1]]
        foreach edge {rise fall} {
            dict set copy threshold_$edge z${bit}_q${edge}_th
            dict set copy near_$edge z${bit}_q${edge}_near
            dict set copy far_$edge z${bit}_q${edge}_far
            dict set copy swing_$edge z${bit}_q$edge
        }
        lappend layout [dict merge $copy {job ebuf.zcap}]
    }
    return $layout
}
# The charge up to the near slew threshold is 0.24 V times the figure
proc made_results {low_rise low_fall high_rise high_fall} {
    set printed [dict create]
    foreach bit {0 1} rise [list $low_rise $high_rise] fall [list $low_fall $high_fall] {
        foreach edge {rise fall} figure [list $rise $fall] sign {-1.0 1.0} {
            set near [expr {0.24e-15 * $figure}]
            dict set printed z${bit}_q${edge}_th [expr {$sign * 0.6e-15 * $figure}]
            dict set printed z${bit}_q${edge}_near [expr {$sign * $near}]
            dict set printed z${bit}_q${edge}_far [expr {$sign * ($near + 0.72e-15 * ($figure + 0.5))}]
            dict set printed z${bit}_q$edge [expr {$sign * 1.2e-15 * ($figure + 1)}]
        }
    }
    return [dict create ebuf.zcap $printed]
}
proc femto {figures} {
    lmap figure $figures {
        list [dict get $figure side] {*}[lmap kind $::zilk::capacitance::kinds {
            format %.4g [expr {[dict get $figure $kind] * 1e15}]}]
    }
}
proc femto_mean {caps} {
    lmap kind [concat $::zilk::capacitance::kinds mean] {format %.4g [expr {[dict get $caps Z $kind] * 1e15}]}
}

# Written, up to the threshold, between the slew thresholds and over the
# swing, rise then fall
test zvec-1 {each vector keeps its own figure, A low first} {
    femto [::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] [made_results 4.0 4.5 6.0 5.0]]
} {{{A 0 TE_B 1} 4.125 4.625 4 4.5 4.5 5 5 5.5} {{A 1 TE_B 1} 6.125 5.125 6 5 6.5 5.5 7 6}}
test zvec-2 {each vector keeps its own figure, A high first} {
    femto [::zilk::capacitance::vector_caps [made_view] [made_layout 1 0] [made_results 4.0 4.5 6.0 5.0]]
} {{{A 1 TE_B 1} 6.125 5.125 6 5 6.5 5.5 7 6} {{A 0 TE_B 1} 4.125 4.625 4 4.5 4.5 5 5 5.5}}
test zvec-3 {the mean of the two vectors, A low first} {
    femto_mean [::zilk::capacitance::pincaps [made_view] [made_layout 0 1] [made_results 4.0 4.5 6.0 5.0]]
} {5.125 4.875 5 4.75 5.5 5.25 6 5.75 5}
test zvec-4 {the mean of the two vectors, A high first} {
    femto_mean [::zilk::capacitance::pincaps [made_view] [made_layout 1 0] [made_results 4.0 4.5 6.0 5.0]]
} {5.125 4.875 5 4.75 5.5 5.25 6 5.75 5}
test zvec-5 {a rise charge of the wrong sign fails} -body {
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] [made_results 4.0 4.5 -6.0 5.0]
} -returnCodes error -match glob -result {ebuf pin Z A=1 TE_B=1: rise charge z1_qrise_th has the wrong sign*}
test zvec-6 {a fall charge of the wrong sign fails} -body {
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] [made_results 4.0 -4.5 6.0 5.0]
} -returnCodes error -match glob -result {ebuf pin Z A=0 TE_B=1: fall charge z0_qfall_th has the wrong sign*}
test zvec-7 {a charge of zero fails, one just above zero passes} -body {
    set small [femto [::zilk::capacitance::vector_caps [made_view] [made_layout 0] [made_results 1e-9 4.5 6.0 5.0]]]
    list $small [catch {::zilk::capacitance::vector_caps [made_view] [made_layout 0] [made_results 0.0 4.5 6.0 5.0]} message] $message
} -result {{{{A 0 TE_B 1} 0.125 4.625 1e-09 4.5 0.5 5 1 5.5}} 1 {ebuf pin Z A=0 TE_B=1: rise charge z0_qrise_th has the wrong sign (0.0 F)}}
test zvec-8 {a charge the run did not print fails} -body {
    set results [made_results 4.0 4.5 6.0 5.0]
    dict unset results ebuf.zcap z1_qfall
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] $results
} -returnCodes error -result {ebuf pin Z: ebuf.zcap printed no z1_qfall}
test zvec-9 {a job with no results fails} -body {
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] {}
} -returnCodes error -result {ebuf pin Z: no results from ebuf.zcap}
test zvec-10 {a garbled charge fails} -body {
    set results [made_results 4.0 4.5 6.0 5.0]
    dict set results ebuf.zcap z0_qrise 1.2.3
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] $results
} -returnCodes error -result {ebuf pin Z: rise charge z0_qrise "1.2.3" is not a number}
test zvec-11 {a charge of nan fails} -body {
    set results [made_results 4.0 4.5 6.0 5.0]
    dict set results ebuf.zcap z1_qrise_th nan
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] $results
} -returnCodes error -result {ebuf pin Z: rise charge z1_qrise_th "nan" is not a number}
test zvec-12 {no vector fails} -body {
    ::zilk::capacitance::vector_caps [made_view] {} [made_results 4.0 4.5 6.0 5.0]
} -returnCodes error -result {ebuf: no vector to give a figure for}

# Real runs: the transient of both vectors at the normal and at twice the
# settling time, and the AC run of the vectors compared. Seven decks, three
# of them sky130.
::zilk::pool::configure -jobs 2 -root [file join [temporaryDirectory] build] -cache $::zilk::test::cache -progress 0
proc run_all {} {
    set long [expr {2 * [::zilk::spec::get pincap_settle_s]}]
    set jobs {}
    set plan {}
    foreach {kitname cell ac_vectors} {
        ihp-sg13g2 sg13g2_ebufn_2 {{A 0 TE_B 1} {A 1 TE_B 1}}
        sky130 sky130_fd_sc_hd__ebufn_4 {{A 0 TE_B 1}}
    } {
        lassign [kit_view $kitname $cell] view context
        lassign [::zilk::deck::zcap $view Z $::off] deck expects layout
        lassign [::zilk::deck::zcap $view Z $::off 0 $long] long_deck long_expects long_layout
        lappend jobs [dict create name $cell.zcap deck $deck expects $expects kit $context] \
            [dict create name $cell.long deck $long_deck expects $long_expects kit $context]
        dict set plan $cell view $view
        dict set plan $cell normal [lmap copy $layout {dict merge $copy [list job $cell.zcap]}]
        dict set plan $cell long [lmap copy $long_layout {dict merge $copy [list job $cell.long]}]
        foreach vector $ac_vectors {
            lassign [::zilk::deck::pincap_ac $view Z $vector] ac_deck ac_expects ac_layout
            set name $cell.ac[dict get $vector A]
            lappend jobs [dict create name $name deck $ac_deck expects $ac_expects kit $context]
            dict set plan $cell ac [dict get $vector A] [list $name $ac_layout]
        }
    }
    set results [::zilk::pool::run $jobs]
    set figures [dict create]
    dict for {cell item} $plan {
        set view [dict get $item view]
        foreach kind {normal long} {
            foreach figure [::zilk::capacitance::vector_caps $view [dict get $item $kind] $results] {
                dict set figures $cell $kind [dict get $figure side A] $figure
            }
        }
        dict for {bit ac} [dict get $item ac] {
            lassign $ac name ac_layout
            dict set figures $cell ac $bit [::zilk::capacitance::ac_capacitance $view $ac_layout \
                [dict get $results $name] [::zilk::spec::get pincap_ac_frequency_hz]]
        }
    }
    return $figures
}
set figures [run_all]

# Worst error of the transient figures over the whole swing against the AC
# one, in percent of the AC figure. The figures up to the threshold are set
# against the AC split on sky130_fd_sc_hd__inv_8 A alone, in pincap.test.
proc ac_error {cell bit} {
    set ac [dict get $::figures $cell ac $bit swing]
    set worst 0.0
    foreach kind {swing_rise swing_fall} {
        set error [::zilk::statistics::error_pct $ac [dict get $::figures $cell normal $bit $kind]]
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}
# Figures of each vector that move past the bound when the settling time is
# doubled, the written ones, their two parts and those over the whole swing,
# each with its move in percent
proc settle_moves {cell} {
    set past {}
    foreach bit {0 1} {
        foreach kind $::zilk::capacitance::kinds {
            set normal [dict get $::figures $cell normal $bit $kind]
            set long [dict get $::figures $cell long $bit $kind]
            set move [expr {100.0 * abs($normal - $long) / $long}]
            if {$move > [::zilk::spec::get pincap_settle_pct]} {
                lappend past [list A=$bit $kind [format %.2f $move]]
            }
        }
    }
    return $past
}

test zreal-1 {sg13g2_ebufn_2 Z with A low: transient over the whole swing and AC agree} {
    expr {[ac_error sg13g2_ebufn_2 0] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test zreal-2 {sg13g2_ebufn_2 Z with A high: transient over the whole swing and AC agree} {
    expr {[ac_error sg13g2_ebufn_2 1] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test zreal-3 {sky130_fd_sc_hd__ebufn_4 Z with A low: transient over the whole swing and AC agree} {
    expr {[ac_error sky130_fd_sc_hd__ebufn_4 0] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test zreal-4 {sg13g2_ebufn_2 Z: twice the settling time moves no figure of either vector past the bound} {
    settle_moves sg13g2_ebufn_2
} {}
test zreal-5 {sky130_fd_sc_hd__ebufn_4 Z: twice the settling time moves no figure of either vector past the bound} {
    settle_moves sky130_fd_sc_hd__ebufn_4
} {}
test zreal-6 {the figures move with A on both kits by more than the AC bound, over the swing, written and in each part} {
    set share [expr {[::zilk::spec::get pincap_ac_pct] / 100.0}]
    lmap cell {sg13g2_ebufn_2 sky130_fd_sc_hd__ebufn_4} {
        list [expr {[dict get $figures $cell normal 1 swing_rise] > (1 + $share) * [dict get $figures $cell normal 0 swing_rise]}] \
            {*}[lmap kind {rise threshold_rise slew_rise} {
                expr {abs([dict get $figures $cell normal 1 $kind] / [dict get $figures $cell normal 0 $kind] - 1) > $share}
            }]
    }
} {{1 1 1 1} {1 1 1 1}}

cleanupTests
