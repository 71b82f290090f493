package require tcltest
namespace import ::tcltest::*
::tcltest::configure -tmpdir [file normalize [file join [file dirname [info script]] .. build tests [file rootname [file tail [info script]]]]]
file mkdir [::tcltest::temporaryDirectory]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {kits liberty leakage report} { package require zilk::$stage }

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
    ::zilk::report::write_csv [file join $folder pincap.csv] {cell pin rise_f fall_f} \
        {{demo_xnor2 A 5.7e-15 5.6e-15} {demo_xnor2 B 4.7e-15 4.8e-15}}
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
        cell_leakage_power [::zilk::leakage::mean $powers] comment "readback test" pins [list \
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
    ::zilk::leakage::readback $path $view [file join $folder states.csv] [file join $folder pincap.csv] \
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
test readback-8 {a missing written library fails} -body {
    problems [file join $folder no_such.lib]
} -returnCodes error -match glob -result {*no_such.lib*}

# The whole library against the audited cells
test library-1 {each audited cell once passes} {
    ::zilk::leakage::library_cells {inv nand2 buf} {buf inv nand2}
} {}
test library-2 {a cell that was not audited, a missing one, and one given twice} {
    ::zilk::leakage::library_cells {inv inv xor} {inv nand2}
} {{cell inv is given 2 times} {cell xor was not audited} {audited cell nand2 is missing}}
test library-3 {an empty library misses every audited cell} {
    ::zilk::leakage::library_cells {} {inv}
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
cleanupTests
