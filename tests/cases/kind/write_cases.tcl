#!/usr/bin/env tclsh
# Writes kind.lib for kind.test from the ihp-sg13g2 Liberty: the kit's header,
# sg13g2_sdfbbp_1 without its ff and test_cell groups, and sg13g2_nand2_1 with
# a made-up ff group. Timing and internal power groups are dropped, because
# the audit reads neither and they would make the file large.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require zilk::kits

# Index of the line that closes the group opened on line FIRST
proc group_end {lines first} {
    set depth 0
    for {set index $first} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth == 0} { return $index }
    }
    error "the group on line [expr {$first + 1}] is not closed"
}

# The lines of cell NAME without the child groups whose names match DROP
proc cell_lines {lines name drop} {
    set first [lsearch -regexp $lines "^\\s*cell \\(\"?$name\"?\\)"]
    if {$first < 0} { error "no cell $name" }
    set last [group_end $lines $first]
    set kept {}
    for {set index $first} {$index <= $last} {incr index} {
        set line [lindex $lines $index]
        if {$index > $first && [regexp "^\\s*($drop) \\(" $line]} {
            set index [group_end $lines $index]
            continue
        }
        lappend kept $line
    }
    return $kept
}

set kit [::zilk::kits::get ihp-sg13g2]
set channel [open [dict get $kit liberty]]
set lines [split [read $channel] \n]
close $channel

set first_cell [lsearch -regexp $lines {^\s*cell \(}]
set text [lrange $lines 0 [expr {$first_cell - 1}]]
lappend text {*}[cell_lines $lines sg13g2_sdfbbp_1 {ff|test_cell|timing|internal_power}]

# A combinational cell that claims to store a bit
set nand [cell_lines $lines sg13g2_nand2_1 {timing|internal_power}]
set nand [linsert $nand end-1 \
    "    ff (IQ,IQN) \{" \
    "      clocked_on : \"A\";" \
    "      next_state : \"B\";" \
    "    \}"]
lappend text {*}$nand "\}"

set channel [open [file join $here kind.lib] w]
puts $channel "/* Written by tests/cases/kind/write_cases.tcl from [file tail [dict get $kit liberty]]. */"
puts -nonewline $channel [join $text \n]\n
close $channel
