package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty report} { package require zilk::$stage }

# Audits against kind.lib, a shipped-style Liberty written by
# cases/kind/write_cases.tcl: sg13g2_sdfbbp_1 without its ff group, and
# sg13g2_nand2_1 with a made-up one. Each runs in a copy of the project with
# the ngspice cache that every test of this tree shares.
set project [file normalize [file join $here ..]]
set liberty [file join $here cases kind kind.lib]
proc copy_project {name} {
    global project
    set copy [file join [temporaryDirectory] $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {zilk lib decks} {
        file copy [file join $project $item] $copy
    }
    return $copy
}
proc audit {copy cells liberty} {
    set status [catch {exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells {*}$cells \
        -liberty $liberty -jobs 2 2>@1} output]
    return [list $status $output]
}
proc table {copy name} {
    ::zilk::report::read_csv [file join $copy build ihp-sg13g2-typ_1p20V_25C audit $name]
}
proc rows_of {rows cell} {
    lmap row $rows {expr {[dict get $row cell] eq $cell ? $row : [continue]}}
}

set copy [copy_project both]
lassign [audit $copy {sg13g2_sdfbbp_1 sg13g2_nand2_1} $liberty] status output

test kind-run-1 {each cell whose netlist and Liberty disagree on its kind has the finding} -body {
    list $status [lmap row [table $copy findings.csv] {
        expr {[dict get $row kind] eq "sequential kind disagrees" ? [list [dict get $row cell] [dict get $row note]] : [continue]}}]
} -result {0 {{sg13g2_sdfbbp_1 {the netlist stores a bit in loops DbLatchM/DbbTG and DbbLatch2/pre_q, but the shipped cell has no ff group}} {sg13g2_nand2_1 {the shipped cell has an ff group on IQ, IQN, but the netlist has no storage loop}}}}

test kind-run-2 {sg13g2_sdfbbp_1 without its ff group is audited as sequential} {
    set stored [lmap row [rows_of [table $copy states.csv] sg13g2_sdfbbp_1] {dict get $row stored}]
    set group [dict create]
    foreach row [rows_of [table $copy ff.csv] sg13g2_sdfbbp_1] {
        dict set group [dict get $row item] [list [dict get $row derived] [dict get $row verdict]]
    }
    list [llength $stored] [llength [lsearch -all $stored forced]] [llength [lsearch -all -regexp $stored {^[01]$}]] \
        [dict get $group clocked_on] [dict get $group next_state]
} {80 48 32 {CLK differs} {{(D&!SCE) | (SCD&SCE)} differs}}

test kind-run-3 {sg13g2_nand2_1 with an ff group is audited as combinational} {
    set rows [rows_of [table $copy states.csv] sg13g2_nand2_1]
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row stored}]] \
        [llength [rows_of [table $copy ff.csv] sg13g2_nand2_1]]
} {4 {{}} 0}

test kind-run-4 {the written Liberty follows the netlist's kind} {
    set path [file join $copy build ihp-sg13g2-typ_1p20V_25C liberty zilk_ihp-sg13g2_typ_1p20V_25C.lib]
    set header [::zilk::liberty::read_header $path]
    set cells [::zilk::liberty::read_cells $path $header {sg13g2_sdfbbp_1 sg13g2_nand2_1}]
    list [dict get $cells sg13g2_sdfbbp_1 ff clocked_on] [dict get $cells sg13g2_nand2_1 ff] \
        [lmap pin [dict get $cells sg13g2_nand2_1 pins] {expr {[dict get $pin direction] eq "output" ? [dict get $pin function] : [continue]}}]
} {CLK {} {{(!A) | (!B)}}}

test kind-run-5 {a Liberty that is not there fails, naming it} {
    set missing [file join [temporaryDirectory] no_such.lib]
    lassign [audit [copy_project missing] sg13g2_nand2_1 $missing] status output
    list $status [string match "*no_such.lib*" $output]
} {1 1}

test kind-run-6 {a garbled Liberty fails} {
    set channel [open $liberty]
    set text [read $channel]
    close $channel
    set garbled [file join [temporaryDirectory] garbled.lib]
    set channel [open $garbled w]
    puts $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    lassign [audit [copy_project garbled] sg13g2_nand2_1 $garbled] status output
    list $status [regexp {zilk: .*garbled.lib} $output]
} {1 1}

cleanupTests
