#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh and sums the tcltest counts.
# A test named in tests/misses is a known miss: printed, but it does not fail the run.

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

# One scratch root and one cache for the whole suite, handed to each file
# in ZILK_TEST_ROOT and ZILK_TEST_CACHE
namespace eval ::zilk::test { variable library 1 }
source [file join $here setup.tcl]
lassign [::zilk::test::place] root cache made
set ::env(ZILK_TEST_ROOT) $root
set ::env(ZILK_TEST_CACHE) $cache
set before [::zilk::test::records $cache]
set scratches {}

set misses {}
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set f [open $missfile]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $f
}

set passed 0
set failed 0
set failures {}
set broken {}
foreach file [lsort [glob -nocomplain -directory $here $pattern]] {
    set name [file tail $file]
    lappend scratches [file join $root [file rootname $name]]
    puts "---- $name"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name: no tcltest summary (the file crashed or did not run)"
        continue
    }
    incr passed $pass
    if {$skip > 0} {
        lappend broken "$name: $skip tests were not run (a constraint is unset)"
    }
    set named {}
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        if {$test ni $named} { lappend named $test }
    }
    lappend failures {*}$named
    if {[llength $named] < $fail} {
        lappend broken "$name: $fail failed but not every failure was named"
    }
    incr failed $fail
}

set unlisted {}
foreach test $failures {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test ([dict get $misses $test])"
    } else {
        lappend unlisted $test
    }
}
foreach test [dict keys $misses] {
    if {$test ni $failures && $pattern eq "*.test"} {
        lappend broken "tests/misses lists $test, which did not fail: remove the row"
    }
}
foreach line $broken { puts "broken: $line" }
foreach test $unlisted { puts "failed: $test" }

# Pool runs of each file, from the count it left, or from its scratch when
# it stopped before it could write one
set runs 0
foreach scratch $scratches {
    if {[file isfile $scratch.runs]} {
        set channel [open $scratch.runs]
        incr runs [string trim [read $channel]]
        close $channel
    } else {
        incr runs [::zilk::test::runs [list $scratch]]
    }
}
puts [::zilk::test::summary $cache $before $runs]
set status [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
if {$made && !$status} {
    file delete -force $root
} elseif {$made} {
    puts "tests: scratch kept in $root"
}
puts "$passed passed, $failed failed"
exit $status
