package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require zilk::kits

# A copy of the project with no build folder, as a newcomer has it. The
# commands tried here stop before any ngspice run.
set project [file normalize [file join $here ..]]
set copy [file join [temporaryDirectory] project]
file delete -force $copy
file mkdir $copy
foreach item {zilk lib decks signoff yosys} {
    file copy [file join $project $item] $copy
}

# Exit status and output lines of a zilk command in the copy
proc zilk {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::copy zilk] {*}$args 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [split $output \n]]
}

# A folder of a kit's build in the copy, made when missing
proc folder {kit part} {
    set path [file join $::copy [::zilk::kits::build_dir [::zilk::kits::get $kit]] $part]
    file mkdir $path
    return $path
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The path of a kit's agreement table as zilk names it
proc table {kit} {
    return [file join [::zilk::kits::build_dir [::zilk::kits::get $kit]] audit agreement.csv]
}

proc no_audit {kit} {
    set path [file join [::zilk::kits::build_dir [::zilk::kits::get $kit]] audit]
    return "zilk: $kit has no audit yet ($path is missing). Make one with tclsh zilk audit -kit $kit, or with tclsh zilk run for every kit."
}

proc no_timing {kit} {
    set path [file join [::zilk::kits::build_dir [::zilk::kits::get $kit]] timing]
    return "zilk: $kit has no timing run yet ($path is missing). Make one with tclsh zilk timing -kit $kit, or with tclsh zilk run for every kit."
}

proc no_wires {kit} {
    set path [file join [::zilk::kits::build_dir [::zilk::kits::get $kit]] wires]
    return "zilk: $kit has no wires run yet ($path is missing). Make one with tclsh zilk wires -kit $kit, or with tclsh zilk run for every kit."
}

set nothing "zilk: pending compares the runs of every kit, so nothing was compared."

# Before any run

test messages-1.1 {check before any audit names the kit and the audit command, and fails} -setup {
    file delete -force [file join $copy build]
} -body {
    list [zilk check -kit sky130] [zilk check -kit ihp-sg13g2]
} -result [list [list 1 [list "[no_audit sky130] Nothing was checked."]] \
    [list 1 [list "[no_audit ihp-sg13g2] Nothing was checked."]]]

test messages-1.2 {pending before any run names each kit's missing audit, timing and wires run, and fails} -setup {
    file delete -force [file join $copy build]
} -body {
    zilk pending
} -result [list 1 [list [no_audit sky130] [no_timing sky130] [no_wires sky130] \
    [no_audit ihp-sg13g2] [no_timing ihp-sg13g2] [no_wires ihp-sg13g2] $nothing]]

test messages-1.3 {a kit that is not a kit fails with the kits' own message} -setup {
    file delete -force [file join $copy build]
} -body {
    list [zilk check -kit nokit] [zilk audit -kit nokit]
} -result {{1 {{zilk: unknown kit "nokit" (known: sky130, ihp-sg13g2)}}} {1 {{zilk: unknown kit "nokit" (known: sky130, ihp-sg13g2)}}}}

# Part of a build

test messages-2.1 {pending with the audits and no timing or wires run names those runs alone} -setup {
    file delete -force [file join $copy build]
    folder sky130 audit
    folder ihp-sg13g2 audit
} -body {
    zilk pending
} -result [list 1 [list [no_timing sky130] [no_wires sky130] [no_timing ihp-sg13g2] [no_wires ihp-sg13g2] $nothing]]

test messages-2.2 {pending with one kit built names only the other} -setup {
    file delete -force [file join $copy build]
    folder sky130 audit
    folder sky130 timing
    folder sky130 wires
} -body {
    zilk pending
} -result [list 1 [list [no_audit ihp-sg13g2] [no_timing ihp-sg13g2] [no_wires ihp-sg13g2] $nothing]]

# Garbled or missing tables in an audit folder fail on the table

test messages-3.1 {check on a garbled, an empty or a missing agreement.csv fails on that table} -setup {
    file delete -force [file join $copy build]
} -body {
    set path [file join [folder sky130 audit] agreement.csv]
    set outcome {}
    spit $path "cell,leakage,median_error_pct\nsky130_fd_sc_hd__inv_8\n"
    lappend outcome [zilk check -kit sky130]
    spit $path ""
    lappend outcome [zilk check -kit sky130]
    file delete $path
    lappend outcome [zilk check -kit sky130]
} -result [list [list 1 [list "zilk: [table sky130]:2: 1 fields for 3 columns"]] \
    [list 1 [list "zilk: [table sky130]: empty table"]] \
    [list 1 [list "zilk: [table sky130]: cannot read the table"]]]

test messages-3.2 {pending on a garbled agreement.csv fails on that table} -setup {
    file delete -force [file join $copy build]
    foreach kit {sky130 ihp-sg13g2} {
        folder $kit audit
        spit [file join [folder $kit timing] arcs.csv] "cell,input,output,sense,arc,netlist_sha256,table,verdict,worst_error_pct\n"
        spit [file join [folder $kit timing] tables.csv] "cell,input,output,table,slew_s,load_f,value_s\n"
        folder $kit wires
    }
} -body {
    spit [file join [folder sky130 audit] agreement.csv] "cell,leakage,median_error_pct\nsky130_fd_sc_hd__inv_8,left out\n"
    zilk pending
} -result [list 1 [list "zilk: [table sky130]:2: 2 fields for 3 columns"]]

file delete -force $copy

cleanupTests
