#!/usr/bin/env tclsh
# Storage loops of every cell of both kits against the shipped ff and latch groups.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
foreach stage {spec kits liberty netlist leakage storage} { package require zilk::$stage }

# The shipped kind from the cell group's text, because the reader keeps the
# ff group and drops a latch group
proc shipped_kinds {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set kinds [dict create]
    set cell ""
    foreach line [split $text \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
            set cell $name
            dict set kinds $cell combinational
        } elseif {$cell ne "" && [regexp {^\s*(ff|latch)\s*\(} $line -> group]
                && [dict get $kinds $cell] eq "combinational"} {
            dict set kinds $cell $group
        }
    }
    return $kinds
}

foreach kitname [::zilk::kits::names] {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set kinds [shipped_kinds [dict get $kit liberty]]
    set names [::zilk::liberty::cell_names [dict get $kit liberty]]
    set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header $names]
    set counts [dict create]
    set unread {}
    foreach cell $names {
        if {[catch {
            set view [::zilk::leakage::view $kit $header [dict get $shipped $cell] \
                [::zilk::netlist::read [dict get $kit netlist] $cell]]
            set loops [llength [::zilk::storage::loops $view]]
        } message]} {
            lappend unread "$cell ([lindex [split $message \n] 0])"
            continue
        }
        dict lappend counts [list [dict get $kinds $cell] [expr {$loops ? "loop" : "no loop"}]] $cell
    }

    puts "$kitname: [llength $names] cells, [llength $unread] not read"
    foreach key [lsort [dict keys $counts]] {
        set cells [dict get $counts $key]
        puts [format "  %-13s %-8s %4d  %s" {*}$key [llength $cells] \
            [expr {[lindex $key 0] eq "combinational" && [lindex $key 1] eq "no loop" ? "" : [join $cells]}]]
    }
    foreach line $unread { puts "  not read: $line" }
}
