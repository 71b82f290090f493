package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {kits liberty logic leakage selfcheck report} { package require zilk::$stage }

# A written sg13g2-style library of a two-input cell, with the audit tables it
# came from, in a folder of its own
set header [::zilk::liberty::read_header [dict get [::zilk::kits::get ihp-sg13g2] liberty]]
set folder [file join [temporaryDirectory] zilk-readback]
file delete -force $folder
file mkdir $folder
set powers {111e-12 210e-12 201e-12 217e-12}
set whens {!A&!B !A&B A&!B A&B}
set view {cell demo_xnor2 inputs {A B} outputs Y high 1.2}

proc tables {} {
    global folder powers whens
    set rows {}
    foreach when $whens power $powers index {0 1 2 3} {
        lappend rows [list demo_xnor2 $index $when $power]
    }
    ::zilk::report::write_csv [file join $folder states.csv] {cell state when power_w} $rows
    # Each written figure is 0.75 of the part up to the threshold and 0.25 of
    # the part between the slew thresholds: 0.75 * 5.5 + 0.25 * 6.3 = 5.7 fF
    ::zilk::report::write_csv [file join $folder pincap.csv] \
        {cell pin rise_f fall_f threshold_rise_f threshold_fall_f slew_rise_f slew_fall_f swing_rise_f swing_fall_f} \
        {{demo_xnor2 A 5.7e-15 5.6e-15 5.5e-15 5.4e-15 6.3e-15 6.2e-15 6.1e-15 6.0e-15}
         {demo_xnor2 B 4.7e-15 4.8e-15 4.5e-15 4.6e-15 5.3e-15 5.4e-15 5.1e-15 5.2e-15}}
}
proc library {args} {
    global folder header
    set cell [record {*}$args]
    set path [file join $folder demo_xnor2.lib]
    ::zilk::liberty::write $path $header zilk_demo $cell
    return $path
}
proc record {args} {
    global powers whens
    set leakage {}
    foreach when $whens power $powers {
        lappend leakage [dict create when $when power $power]
    }
    set cell [dict create name demo_xnor2 area 14.5152 pg_pins {} leakage $leakage \
        cell_leakage_power [::zilk::statistics::mean $powers] comment "readback test" pins [list \
        [dict create name A direction input capacitance 5.65e-15 rise_capacitance 5.7e-15 fall_capacitance 5.6e-15] \
        [dict create name B direction input capacitance 4.75e-15 rise_capacitance 4.7e-15 fall_capacitance 4.8e-15] \
        [dict create name Y direction output function "(!A&!B) | (A&B)"]]]
    foreach {key value} $args {
        if {$key eq "state"} {
            lassign $value index factor
            dict set cell leakage [lreplace [dict get $cell leakage] $index $index \
                [dict create when [lindex $whens $index] power [expr {[lindex $powers $index] * $factor}]]]
        } else {
            dict set cell {*}$key $value
        }
    }
    return $cell
}
proc problems {path {written 1} {function "(!A&!B) | (A&B)"}} {
    global folder view
    tables
    ::zilk::selfcheck::readback $path $view [file join $folder states.csv] [file join $folder pincap.csv] \
        [dict create Y $function] 14.5152 $written
}

test readback-1 {a faithful library has no problem} {
    problems [library]
} {}
test readback-2 {a state 0.011 % off is caught} {
    llength [problems [library state {1 1.00011}]]
} 1
test readback-3 {a state 0.009 % off passes} {
    problems [library state {1 1.00009}]
} {}
test readback-4 {every state a thousand times too large} {
    set factor 1000.0
    set path [library state {0 1000.0} state {1 1000.0} state {2 1000.0} state {3 1000.0}]
    llength [problems $path]
} 4
test readback-5 {leakage written for a left-out cell is caught} {
    problems [library] 0
} {{leakage is written for a cell that is left out}}
test readback-6 {a function that differs from the state table is caught} {
    problems [library] 1 "(A&B)"
} {{pin Y function "(!A&!B) | (A&B)" differs from the state table}}
test readback-7 {a wrong area is caught} {
    problems [library area 14.6]
} {{area 14.6 is not the LEF's 14.5152}}
test readback-9 {a pin written with one part, or with its figure over the whole swing, in place of the written figure is caught} {
    lmap value {5.5e-15 6.3e-15 6.1e-15} {
        set pins [dict get [record] pins]
        lset pins 0 [dict replace [lindex $pins 0] rise_capacitance $value]
        set found [problems [library pins $pins]]
        list [llength $found] [string match {pin A rise_capacitance is * F, measured 5.7e-15 F} [lindex $found 0]] \
            [format %.3g [lindex [lindex $found 0] 4]]
    }
} {{1 1 5.5e-15} {1 1 6.3e-15} {1 1 6.1e-15}}
test readback-8 {a missing written library fails} -body {
    problems [file join $folder no_such.lib]
} -returnCodes error -match glob -result {*no_such.lib*}

# The whole library against the audited cells
test library-1 {each audited cell once passes} {
    ::zilk::selfcheck::library_cells {inv nand2 buf} {buf inv nand2}
} {}
test library-2 {a cell that was not audited, a missing one, and one given twice} {
    ::zilk::selfcheck::library_cells {inv inv xor} {inv nand2}
} {{cell inv is given 2 times} {cell xor was not audited} {audited cell nand2 is missing}}
test library-3 {an empty library misses every audited cell} {
    ::zilk::selfcheck::library_cells {} {inv}
} {{audited cell inv is missing}}
test library-4 {the writer refuses a cell given twice} -body {
    set cell [dict create name demo_inv area 1.0 pg_pins {} leakage {} pins {}]
    ::zilk::liberty::write_library [file join $folder twice.lib] $header demo [list $cell $cell]
} -returnCodes error -result {library demo: cell demo_inv is given twice}
test library-5 {a whole library of two cells reads back cell by cell} {
    set whole [file join $folder whole.lib]
    ::zilk::liberty::write_library $whole $header zilk_demo [list [dict replace [record] name demo_inv] [record]]
    list [::zilk::liberty::cell_names $whole] [problems $whole]
} {{demo_inv demo_xnor2} {}}

file delete -force $folder

# Fresh-run gate on a two-input cell
proc view2 {} {
    return {cell demo inputs {A B} outputs Y supplies {VDD 1.2 VSS 0} high 1.2}
}
proc copies2 {powers} {
    set copies {}
    foreach code {0 1 2 3} power $powers {
        lappend copies [dict create inputs [::zilk::logic::vector {A B} $code] hold open power $power \
            currents {VDD 1e-10} volts [dict create Y [expr {$code == 3 ? 0.0 : 1.2}]]]
    }
    return $copies
}
set powers {100e-12 200e-12 300e-12 400e-12}
set rows {{when !A&!B power 100e-12} {when !A&B power 200e-12} {when A&!B power 300e-12} {when A&B power 400e-12}}
test fresh-1 {labels in order pass} {
    lmap result [::zilk::selfcheck::fresh_run_gate [view2] $rows [copies2 $powers]] {dict get $result pass}
} {1 1 1 1}
test fresh-2 {two labels swapped fail the gate (R1)} {
    set swapped [lreplace $rows 1 2 {when A&!B power 200e-12} {when !A&B power 300e-12}]
    lmap result [::zilk::selfcheck::fresh_run_gate [view2] $swapped [copies2 $powers]] {dict get $result pass}
} {1 0 0 1}
test fresh-3 {just inside and just past 2 %} {
    set rows3 {{when !A&!B power 101.99e-12} {when !A&B power 204.01e-12} {when A&!B power 300e-12} {when A&B power 400e-12}}
    lmap result [::zilk::selfcheck::fresh_run_gate [view2] $rows3 [copies2 $powers]] {dict get $result pass}
} {1 0 1 1}
test fresh-4 {below 60 pW the floor of 1 pA at 1.2 V holds} {
    set small {1e-13 2e-13 3e-13 4e-13}
    set rows4 {{when !A&!B power 1.29e-12} {when !A&B power 1.41e-12} {when A&!B power 3e-13} {when A&B power 4e-13}}
    lmap result [::zilk::selfcheck::fresh_run_gate [view2] $rows4 [copies2 $small]] {dict get $result pass}
} {1 0 1 1}
test fresh-5 {a label that names two vectors fails} {
    set rows5 [lreplace $rows 0 0 {when A power 100e-12}]
    dict get [lindex [::zilk::selfcheck::fresh_run_gate [view2] $rows5 [copies2 $powers]] 0] pass
} 0
test fresh-7 {form B outputs that differ from the table fail} {
    set rows7 [lmap row $rows value {1 1 1 1} {dict set row outputs [dict create Y $value]}]
    lmap result [::zilk::selfcheck::fresh_run_gate [view2] $rows7 [copies2 $powers]] {list [dict get $result pass] [dict get $result note]}
} {{1 {}} {1 {}} {1 {}} {0 {form B gives Y=0, the audit table Y=1}}}
test fresh-8 {a form B output between the rails fails} {
    set copies [copies2 $powers]
    set first [lindex $copies 0]
    dict set first volts {Y 0.6}
    lset copies 0 $first
    dict get [lindex [::zilk::selfcheck::fresh_run_gate [view2] $rows $copies] 0] note
} {form B output Y settles at 0.6 V, near neither rail}
test fresh-6 {a garbled label fails} -body {
    ::zilk::selfcheck::fresh_run_gate [view2] {{when A&&!B power 1e-12}} [copies2 $powers]
} -returnCodes error -match glob -result {*A&&!B*}

cleanupTests
