package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec liberty table timing report} {
    package require zilk::$stage
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc near {a b {share 1e-9}} {
    expr {abs($a - $b) <= $share * max(abs($a), abs($b), 1e-30)}
}

# A header as read_header gives it, with thresholds as both kits ship them
set header [dict create file test.lib thresholds {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1}]

# Sense

test timing-1.1 {the sense of a function in one input} {
    list [zilk::timing::sense {!A} A A] [zilk::timing::sense {(A)} A A] \
        [zilk::timing::sense {!(A&B)} B {A B}] [zilk::timing::sense {A|B} A {A B}]
} {negative_unate positive_unate negative_unate positive_unate}

test timing-1.2 {a non-unate function, one that ignores the input and a foreign input fail} {
    list [failure {zilk::timing::sense {A^B} A {A B}}] [failure {zilk::timing::sense {B} A {A B}}] \
        [failure {zilk::timing::sense {!A} C {A B}}]
} {{"A^B" is non_unate in A, which needs side states} {"B" does not depend on A} {C is not an input (A, B)}}

test timing-1.3 {each input edge of an inverting arc gives the other output edge and its tables} {
    list [dict get [zilk::timing::edges negative_unate] rise] [dict get [zilk::timing::edges positive_unate] fall] \
        [failure {zilk::timing::edges non_unate}]
} {{output fall delay cell_fall transition fall_transition} {output fall delay cell_fall transition fall_transition} {timing sense "non_unate" is not negative_unate or positive_unate}}

# Thresholds and ramps

test timing-2.1 {a straight ramp whose 20 to 80 % time is the slew lasts slew / 0.6, by hand} {
    set shares [zilk::timing::thresholds $header]
    list [near [zilk::timing::ramp $shares rise 0.6e-9] 1e-9] [near [zilk::timing::ramp $shares fall 0.3e-9] 0.5e-9]
} {1 1}

test timing-2.2 {slew_derate_from_library and the thresholds of each edge enter the ramp} {
    set other $header
    dict set other thresholds slew_derate_from_library 0.5
    dict set other thresholds slew_lower_threshold_pct_fall 10
    dict set other thresholds slew_upper_threshold_pct_fall 90
    set shares [zilk::timing::thresholds $other]
    list [near [zilk::timing::ramp $shares rise 1.2e-9] 1e-9] [near [zilk::timing::ramp $shares fall 1.6e-9] 1e-9]
} {1 1}

test timing-2.3 {a header without thresholds, a garbled or hexadecimal one, one at 100 % and falling slew thresholds fail} {
    set results {}
    lappend results [failure {zilk::timing::thresholds [dict create file none.lib]}]
    foreach {name value} {slew_derate_from_library x input_threshold_pct_rise 100 slew_derate_from_library 0
            slew_lower_threshold_pct_rise 80 input_threshold_pct_fall 0x10 slew_derate_from_library 0x1} {
        set broken $header
        dict set broken thresholds $name $value
        lappend results [failure {zilk::timing::thresholds $broken}]
    }
    set missing $header
    dict unset missing thresholds output_threshold_pct_fall
    lappend results [failure {zilk::timing::thresholds $missing}]
    set results
} {{none.lib: the library gives no thresholds} {test.lib: no positive slew_derate_from_library} {test.lib: input_threshold_pct_rise 100 is not between 0 and 100} {test.lib: no positive slew_derate_from_library} {test.lib: the slew thresholds of rise do not rise} {test.lib: no number for input_threshold_pct_fall} {test.lib: no positive slew_derate_from_library} {test.lib: no number for output_threshold_pct_fall}}

test timing-2.4 {the settling window is the floor at a small load and grows with a large one} {
    set floor [zilk::spec::get timing_settle_floor_s]
    set ohm [zilk::spec::get timing_settle_ohm]
    list [near [zilk::timing::window 1e-15] $floor] [near [zilk::timing::window [expr {10 * $floor / $ohm}]] [expr {10 * $floor}]]
} {1 1}

# Grid

test timing-3.1 {an axis is log-spaced, keeps both ends and rounds the rest to four digits in the unit} {
    set axis [zilk::timing::axis 0.01e-9 1.5e-9 11 1e-9]
    set ratios {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] { lappend ratios [expr {$high / $low}] }
    set even [expr {pow(150.0, 0.1)}]
    list [llength $axis] [lindex $axis 0] [lindex $axis end] \
        [expr {[lsearch -not -inline [lmap ratio $ratios {expr {abs($ratio / $even - 1) < 2e-3}}] 1] eq ""}] \
        [format %.10g [expr {[lindex $axis 5] / 1e-9}]]
} {11 0.01e-9 1.5e-9 1 0.1225}

test timing-3.2 {an axis of one point, from zero or falling fails} {
    list [failure {zilk::timing::axis 1 2 1 1}] [failure {zilk::timing::axis 0 2 5 1}] [failure {zilk::timing::axis 2 1 5 1}]
} {{an axis needs 2 or more points, not "1"} {axis from 0 to 2: the ends must be positive and rise} {axis from 2 to 1: the ends must be positive and rise}}

test timing-3.3 {unseen points lie at the geometric middle of every interval, the last one included} {
    zilk::timing::middles {1 4 16 100}
} {2.0 8.0 40.0}

# Unseen points against the bound

# Corners all differ: 1 2 3 / 4 5 7 / 8 11 17 (ps) on slews 1 2 4 ns and loads 10 20 40 fF
set corners [dict create index_1 {1e-9 2e-9 4e-9} index_2 {10e-15 20e-15 40e-15} \
    values {{1e-12 2e-12 3e-12} {4e-12 5e-12 7e-12} {8e-12 11e-12 17e-12}}]

proc point {slew load value {kind cell_rise}} {
    dict create slew $slew load $load values [dict create $kind $value]
}

test timing-4.1 {interpolation against a direct run, by hand, in the last interval of both axes} {
    # At 3 ns and 30 fF the four corners 5 7 11 17 give 10 ps
    set row [lindex [zilk::timing::unseen_errors $corners cell_rise [list [point 3e-9 30e-15 9e-12]]] 0]
    list [near [dict get $row interpolated] 10e-12] [near [dict get $row error] 1e-12] \
        [near [dict get $row pct] [expr {100.0 / 9}]] [near [dict get $row bound] 2e-12]
} {1 1 1 1}

test timing-4.2 {the bound is 5 % above 40 ps and 2 ps below it} {
    list [near [zilk::timing::bound 100e-12] 5e-12] [near [zilk::timing::bound -100e-12] 5e-12] \
        [near [zilk::timing::bound 10e-12] 2e-12]
} {1 1 1}

test timing-4.3 {just inside and just past 5 % at a 1 ns figure} {
    # Interpolation at the 2 ns, 20 fF grid point is 5 ps exactly; the bound there uses the floor,
    # so scale the table by 200 to reach 1 ns
    set big [dict replace $corners values [lmap row [dict get $corners values] {lmap value $row {expr {$value * 200}}}]]
    set inside [expr {1e-9 / 1.0499}]
    set past [expr {1e-9 / 1.0501}]
    list [dict get [zilk::timing::unseen_verdict [zilk::timing::unseen_errors $big cell_rise [list [point 2e-9 20e-15 $inside]]]] pass] \
        [dict get [zilk::timing::unseen_verdict [zilk::timing::unseen_errors $big cell_rise [list [point 2e-9 20e-15 $past]]]] pass]
} {1 0}

test timing-4.4 {just inside and just past the 2 ps floor at a small figure} {
    list [dict get [zilk::timing::unseen_verdict [zilk::timing::unseen_errors $corners cell_rise [list [point 2e-9 20e-15 3.01e-12]]]] pass] \
        [dict get [zilk::timing::unseen_verdict [zilk::timing::unseen_errors $corners cell_rise [list [point 2e-9 20e-15 2.99e-12]]]] pass]
} {1 0}

test timing-4.5 {the worst point is the one with the largest share of its bound, in both orders} {
    set small [point 2e-9 20e-15 4e-12]
    set large [point 3e-9 30e-15 9.8e-12]
    set first [zilk::timing::worst [zilk::timing::unseen_errors $corners cell_rise [list $small $large]]]
    set second [zilk::timing::worst [zilk::timing::unseen_errors $corners cell_rise [list $large $small]]]
    list [dict get $first slew] [dict get $second slew] [near [dict get $first share] 0.5]
} {2e-9 2e-9 1}

test timing-4.6 {a point outside the table, and no point at all, fail} {
    list [failure {zilk::timing::unseen_errors $corners cell_rise [list [point 5e-9 20e-15 1e-12]]}] \
        [failure {zilk::timing::worst {}}]
} {{index_1 point 5e-9 is outside the table (1e-9 to 4e-9): it would be extrapolated} {worst of no points}}

# Against the shipped tables

test timing-5.1 {our table at the shipped points, its median and its worst, in both orders} {
    set shipped [dict create index_1 {1e-9 4e-9} index_2 {10e-15 40e-15} values {{2e-12 3e-12} {8e-12 20e-12}}]
    set errors [zilk::timing::against_shipped $corners $shipped]
    set forward [zilk::timing::summary $errors]
    set backward [zilk::timing::summary [lreverse $errors]]
    list [lmap error $errors {format %.1f [dict get $error pct]}] [format %.1f [dict get $forward median]] \
        [format %.1f [dict get $forward worst pct]] [format %.1f [dict get $backward worst pct]]
} {{-50.0 0.0 0.0 -15.0} 7.5 -50.0 -50.0}

test timing-5.2 {a summary of nothing fails} {
    failure {zilk::timing::summary {}}
} {summary of no errors}

# Figures from a sweep's results

set view [dict create cell demo_inv high 1.2]
set arc [dict create input A output Y sense negative_unate]
set layout [list [dict create slew 1e-10 load 1e-13 names {cell_fall p0_cell_fall fall_transition p0_fall_transition
    cell_rise p0_cell_rise rise_transition p0_rise_transition start p0_start middle p0_middle end p0_end}]]
set good {p0_cell_fall 3e-11 p0_fall_transition 4e-11 p0_cell_rise 5e-11 p0_rise_transition 6e-11
    p0_start 1.2 p0_middle 0.001 p0_end 1.199}

test timing-6.1 {the figures of a point, a transition divided by the derate} {
    set other $header
    dict set other thresholds slew_derate_from_library 0.5
    set values [dict get [lindex [zilk::timing::figures $view $arc $other $layout $good deck] 0] values]
    list [dict get $values cell_fall] [near [dict get $values rise_transition] 12e-11] [dict exists $values start]
} {3e-11 1 0}

test timing-6.2 {a missing value, a value that is no number, an output off its rail and a transition of zero fail} {
    set results {}
    lappend results [failure {zilk::timing::figures $view $arc $header $layout [dict remove $good p0_cell_rise] deck}]
    lappend results [failure {zilk::timing::figures $view $arc $header $layout [dict replace $good p0_cell_rise nan] deck}]
    lappend results [failure {zilk::timing::figures $view $arc $header $layout [dict replace $good p0_middle 0.02] deck}]
    lappend results [failure {zilk::timing::figures $view $arc $header $layout [dict replace $good p0_fall_transition 0] deck}]
} {{deck: no value for p0_cell_rise (demo_inv A-Y slew 1e-10 s load 1e-13 F)} {deck: p0_cell_rise is "nan" (demo_inv A-Y slew 1e-10 s load 1e-13 F)} {deck: the output is at 0.02 V at the middle, not within 0.012 V of 0 V (demo_inv A-Y slew 1e-10 s load 1e-13 F)} {deck: fall_transition 0 s is not positive (demo_inv A-Y slew 1e-10 s load 1e-13 F)}}

test timing-6.3 {the output just inside and just past the settling share of its rail} {
    list [catch {zilk::timing::figures $view $arc $header $layout [dict replace $good p0_end 1.1881] deck}] \
        [catch {zilk::timing::figures $view $arc $header $layout [dict replace $good p0_end 1.1879] deck}]
} {0 1}

test timing-6.4 {tables need a full grid in row order} {
    set figure [lindex [zilk::timing::figures $view $arc $header $layout $good deck] 0]
    list [failure {zilk::timing::tables {1e-10 2e-10} {1e-13} [list $figure]}] \
        [failure {zilk::timing::tables {1e-10} {2e-13} [list $figure]}]
} {{1 points for a grid of 2 by 1} {point 0 is not at slew 1e-10 and load 2e-13}}

test timing-6.5 {a table from the tables.csv rows: out of order, short and empty ones fail} {
    set entries {{1 10 1} {1 20 2} {2 10 3} {2 20 4}}
    list [dict get [zilk::timing::grid_table $entries t] values] \
        [failure {zilk::timing::grid_table [lreplace $entries 1 2 {2 10 3} {1 20 2}] t}] \
        [failure {zilk::timing::grid_table [lrange $entries 0 2] t}] \
        [failure {zilk::timing::grid_table {} t}]
} {{{1 2} {3 4}} {t: point 2 is out of order} {t: 3 points do not fill a grid of 2 by 2} {t: no points}}

# The pending list and left-out arcs

proc pending_file {text} {
    set path [file join [temporaryDirectory] pending]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test timing-7.1 {a left-out arc must have its row with its worst error, and a listed arc that passes must leave} {
    set part sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y
    list [zilk::report::pending_check [pending_file "zilk:timing:$part  unseen points missed, worst 7.3 % on cell_fall"] {} tt_025C_1v80 [dict create $part 7.3]] \
        [llength [zilk::report::pending_check [pending_file "zilk:timing:$part  worst 6.0 %"] {} tt_025C_1v80 [dict create $part 7.3]]] \
        [llength [zilk::report::pending_check [pending_file "# none"] {} tt_025C_1v80 [dict create $part 7.3]]] \
        [llength [zilk::report::pending_check [pending_file "zilk:timing:$part  worst 7.3 %"] {} tt_025C_1v80 {}]] \
        [llength [zilk::report::pending_check [pending_file "zilk:timing:inv_8/tt  garbled"] {} tt {}]] \
        [llength [zilk::report::pending_check [pending_file "zilk:unseen-points:$part  a gate"] {} tt_025C_1v80 {}]]
} {{} 1 1 1 1 1}

file delete [file join [temporaryDirectory] pending]
cleanupTests
