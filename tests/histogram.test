package require tcltest
namespace import ::tcltest::*
::tcltest::configure -tmpdir [file normalize [file join [file dirname [info script]] .. build tests [file rootname [file tail [info script]]]]]
file mkdir [::tcltest::temporaryDirectory]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::spec
package require zilk::report

set edges [::zilk::spec::get histogram_edges_pct]

# Bin of one error among the spec's edges
proc bin_of {value} {
    lsearch -exact [::zilk::report::bins $::edges [list $value]] 1
}

# A fresh folder with a findings report to append to
proc report_folder {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder findings.md] w]
    puts $channel "# Leakage findings, sky130 tt_025C_1v80"
    close $channel
    return $folder
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A stand-in gnuplot on PATH, made of a shell body
proc fake_gnuplot {name body} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder gnuplot] w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes [file join $folder gnuplot] -permissions 0755
    return $folder
}

set zeros [lrepeat [expr {[llength $edges] + 1}] 0]

# Edges, just past each side and exactly on them
test bins-1 {0.01 below each edge goes below it, 0.01 above goes above} {
    set wrong {}
    set index 0
    foreach edge $edges {
        if {[bin_of [expr {$edge - 0.01}]] != $index || [bin_of [expr {$edge + 0.01}]] != $index + 1} {
            lappend wrong $edge
        }
        incr index
    }
    set wrong
} {}
test bins-2 {an error exactly on an edge is counted in the bin above} {
    lmap edge $edges {expr {[bin_of $edge] - [lsearch -exact $edges $edge]}}
} [lrepeat [llength $edges] 1]
test bins-3 {-50.01 and -49.99 as states.csv writes them} {
    list [bin_of -50.01] [bin_of -49.99] [bin_of -50.0]
} {1 2 2}
test bins-4 {signed text as states.csv gives it} {
    list [bin_of +5.3] [bin_of -0.0] [bin_of +300.0]
} {6 6 11}

# Open ends
test bins-5 {far below the first edge and a measured zero go to the bottom bin} {
    ::zilk::report::bins $edges {-1e9 -100.0 -75.01}
} [lreplace $zeros 0 0 3]
test bins-6 {far above the last edge and an infinite error go to the top bin} {
    ::zilk::report::bins $edges {+1e9 Inf +609.1}
} [lreplace $zeros end end 3]

test bins-7 {an empty set of errors gives every bin zero} {
    ::zilk::report::bins $edges {}
} $zeros
test bins-8 {a garbled error fails} -body {
    ::zilk::report::bins $edges {+5.3 5,3}
} -returnCodes error -result {garbled state error "5,3"}
test bins-9 {NaN fails} -body {
    ::zilk::report::bins $edges {NaN}
} -returnCodes error -result {garbled state error "NaN"}
test bins-10 {an empty error fails} -body {
    ::zilk::report::bins $edges {{}}
} -returnCodes error -result {garbled state error ""}
test bins-11 {edges out of order fail} -body {
    ::zilk::report::bins {0 -10 10} {1}
} -returnCodes error -match glob -result {*not ascending numbers*}

# Written and left-out states
test counts-1 {a state of a left-out cell is counted as left out} {
    ::zilk::report::histogram_counts $edges {{inv A +163.6} {nand !A&B +5.3} {inv !A -52.9}} inv
} [list [lreplace $zeros 6 6 1] [lreplace [lreplace $zeros 10 10 1] 1 1 1]]
test counts-2 {with nothing left out every state is written} {
    lindex [::zilk::report::histogram_counts $edges {{inv A +163.6} {inv !A -52.9}} {}] 1
} $zeros
test counts-3 {a garbled error fails with its cell and state} -body {
    ::zilk::report::histogram_counts $edges {{inv A +163.6} {inv !A abc}} {}
} -returnCodes error -result {inv state !A: garbled error "abc"}

# Text rows and bars
test text-1 {a row a bin, # for written and o for left-out states, and a legend} {
    set lines [split [::zilk::report::histogram_text $edges [lreplace $zeros 10 10 2] [lreplace $zeros 10 10 3]] \n]
    list [llength $lines] [lindex $lines 11] [lindex $lines end]
} {14 {+100 to +300        2         3  ##ooo} {# a written state, o a state of a cell whose leakage is left out}}
test text-2 {past 50 marks the bar is scaled and each class rounded up} {
    set lines [split [::zilk::report::histogram_text $edges [lreplace $zeros 6 6 100] [lreplace $zeros 6 6 1]] \n]
    list [string length [regsub {.* } [lindex $lines 7] ""]] [string range [lindex $lines 7] end-1 end] [lindex $lines end]
} {35 #o {# written states, o states of cells whose leakage is left out, a mark for up to 3 states}}
test text-3 {50 states in one bin take a mark each, 51 a mark for up to 2} {
    lmap count {50 51} {
        string length [regsub {.* } [lindex [split [::zilk::report::histogram_text $edges [lreplace $zeros 0 0 $count] $zeros] \n] 1] ""]
    }
} {50 26}

# The section and the picture
test histogram-1 {section appended to findings.md and histogram.png drawn} {
    set folder [report_folder drawn]
    ::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges {{inv A +163.6} {nand !A&B +5.3} {inv !A -52.9}} inv
    set text [read_text [file join $folder findings.md]]
    set channel [open [file join $folder histogram.png] rb]
    set magic [read $channel 4]
    close $channel
    list [regexp {\n## State errors\n} $text] [regexp {3 in all} $text] [regexp {\n\+100 to \+300 +0 +1  o\n} $text] \
        [string range $magic 1 3] [lsort [glob -tails -directory $folder histogram.*]]
} {1 1 1 PNG {histogram.dat histogram.gp histogram.png}}
test histogram-2 {an empty set of states still draws and says so} {
    set folder [report_folder empty]
    ::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges {} {}
    list [regexp {No state was compared} [read_text [file join $folder findings.md]]] [expr {[file size [file join $folder histogram.png]] > 0}]
} {1 1}
test histogram-3 {a garbled error fails before anything is appended} -body {
    set folder [report_folder garbled]
    ::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges {{inv A +1O.2}} {}
} -returnCodes error -result {inv state A: garbled error "+1O.2"}
test histogram-4 {no findings.md to append to fails} -body {
    set folder [report_folder unreported]
    file delete [file join $folder findings.md]
    ::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges {} {}
} -returnCodes error -match glob -result {*findings.md: no findings to append the histogram to}

test plot-1 {a PATH without gnuplot fails} -setup {
    set saved $env(PATH)
    set env(PATH) [file join [temporaryDirectory] no-tools]
} -body {
    ::zilk::report::histogram_plot [report_folder bare] demo $edges $zeros $zeros
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -result {gnuplot is not on PATH, and the audit needs it to draw histogram.png (Debian package gnuplot-nox)}
test plot-2 {a gnuplot error fails with its message} -setup {
    set saved $env(PATH)
    set env(PATH) [fake_gnuplot failing {echo "line 3: unexpected or unrecognized token" >&2; exit 1}]:$saved
} -body {
    ::zilk::report::histogram_plot [report_folder failing-plot] demo $edges $zeros $zeros
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {gnuplot failed on *histogram.gp: line 3: unexpected or unrecognized token*}
test plot-3 {a gnuplot that warns but exits 0 fails} -setup {
    set saved $env(PATH)
    set env(PATH) [fake_gnuplot warning {echo "warning: Skipping data file with no valid points"; : > histogram.png}]:$saved
} -body {
    ::zilk::report::histogram_plot [report_folder warning-plot] demo $edges $zeros $zeros
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {gnuplot failed on *: warning: Skipping data file*}
test plot-4 {a gnuplot that leaves no PNG fails} -setup {
    set saved $env(PATH)
    set env(PATH) [fake_gnuplot silent {exit 0}]:$saved
} -body {
    ::zilk::report::histogram_plot [report_folder silent-plot] demo $edges $zeros $zeros
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {gnuplot left no histogram.png in *silent-plot}
test plot-5 {a file that is not a PNG fails} -setup {
    set saved $env(PATH)
    set env(PATH) [fake_gnuplot text {echo text > histogram.png}]:$saved
} -body {
    ::zilk::report::histogram_plot [report_folder text-plot] demo $edges $zeros $zeros
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -match glob -result {*histogram.png is not a PNG}
test plot-6 {gnuplot runs in the folder, so the working folder is kept} {
    set before [pwd]
    ::zilk::report::histogram_plot [report_folder cwd] demo $edges $zeros $zeros
    expr {[pwd] eq $before}
} 1

foreach item [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $item
}
cleanupTests
