package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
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

# Bins over a kit's own spread
proc kit_counts {errors {count 8}} {
    ::zilk::report::bins [::zilk::report::kit_edges $errors $count] $errors
}

# Labels and counts of a drawn chart, from its data file
proc chart {folder name} {
    set rows {}
    foreach line [lrange [split [string trim [read_text [file join $folder $name.dat]]] \n] 1 end] {
        lassign $line label written omitted
        lappend rows $label [expr {$written + $omitted}]
    }
    return $rows
}

set narrow {-4.9 -3.8 -2.5 -1.2 -0.4 +0.6 +1.7 +2.9 +4.2 +4.8}
set wide {-80.6 -52.9 +5.3 +163.6 +712.8}

# Hand calculations. From 0 to +700 % the ratio runs from 1 to 8, and the
# last edge is rounded up past +700 to +701, so 3 bins step by 8.01^(1/3) =
# 2.00083: edges 100 * (2.00083 - 1) = 100.08 and 100 * (4.00333 - 1) =
# 300.33, printed as +100 and +300. A factor of 2 in the log puts them at
# +41 and +100, and a linear spread at +234 and +467.
test kit-1 {three bins from 0 to +700 % step by ratios of 2} {
    ::zilk::report::kit_edges {0 +700} 3
} {0 100 300 701}
# From -18.5 to +10.2 % the narrowest bin is 81.5 * (exp((ln 1.102 - ln
# 0.815) / 8) - 1) = 3.13 %, so edges are printed to 0.1 %, and the last is
# +10.3. ln 0.815 = -0.204567, ln 1.103 = 0.098034, a step of 0.037825:
# edge 1 is 100 * (0.815 * exp(0.037825) - 1) = -15.358, edge 4 is
# 100 * (0.815 * exp(4 * 0.037825) - 1) = -5.187. With log(1 - e) in place
# of log(1 + e) the edges would run from +18.5 down to -10.3.
test kit-2 {eight bins from -18.5 to +10.2 % by hand} {
    ::zilk::report::kit_edges {-18.5 +10.2} 8
} {-18.5 -15.4 -12.1 -8.7 -5.2 -1.5 2.3 6.2 10.3}

test kit-3 {errors within 5 % fill at least five bins, and the counts add up} {
    set counts [kit_counts $narrow]
    list [expr {[llength [lsearch -all -not -exact $counts 0]] >= 5}] [tcl::mathop::+ {*}$counts] [llength $counts]
} {1 10 10}
test kit-4 {an error exactly on a kit edge is counted in the bin above} {
    kit_counts {0 +100 +700} 3
} {0 1 1 1 0}
# Edges -81 -70 -51 -22 +24 +99 +218 +408 +713
test kit-5 {the least error is on the first edge, the greatest below the last} {
    set edges [::zilk::report::kit_edges $wide 8]
    list [lindex $edges 0] [lindex $edges end] [kit_counts $wide]
} {-81 713 {0 1 1 0 1 0 1 0 1 0}}

# Errors without a log
test kit-6 {a measured zero and a shipped zero fall in the open ends, outside the spread} {
    set errors {-100.0 Inf -52.9 +5.3 +163.6}
    list [::zilk::report::kit_edges $errors 8] [kit_counts $errors]
} {{-53 -42 -28 -10 11 38 71 113 164} {1 1 0 0 1 0 0 0 1 1}}
test kit-7 {below -100 % and -Inf count below the first edge} {
    kit_counts {-150 -Inf +3 +4}
} {2 1 0 0 0 0 0 0 1 0}
test kit-8 {with only a measured zero and a shipped zero the bins split at 0} {
    list [::zilk::report::kit_edges {-100.0 Inf} 8] [kit_counts {-100.0 Inf}]
} {0 {1 1}}
test kit-9 {no errors at all split at 0 and count nothing} {
    list [::zilk::report::kit_edges {} 8] [kit_counts {}]
} {0 {0 0}}

# No spread
test kit-10 {equal errors get one bin of 0.1 %} {
    list [::zilk::report::kit_edges {+5.3 +5.3 +5.3} 8] [kit_counts {+5.3 +5.3 +5.3}] [kit_counts {+5.3}]
} {{5.3 5.4} {0 3 0} {0 1 0}}
test kit-11 {one error and hazards still give one bin} {
    kit_counts {-100.0 +5.3 Inf}
} {1 1 1}

# Decimals of the edges
test kit-12 {six decimals keep eight bins over a spread of 0.0001 %} {
    ::zilk::report::kit_edges {+5.3 +5.3001} 8
} {5.300000 5.300013 5.300025 5.300038 5.300050 5.300063 5.300076 5.300088 5.300101}
test kit-13 {just past six decimals the edges stay at six} {
    string length [lindex [split [lindex [::zilk::report::kit_edges {+5.3 +5.30007} 8] 1] .] 1]
} 6
test kit-14 {far past six decimals edges that round together merge, and every state is counted} {
    set errors {+5.3 +5.300001 +5.3000004}
    list [::zilk::report::kit_edges $errors 8] [kit_counts $errors]
} {{5.300000 5.300001 5.300002} {0 2 1 0}}
test kit-15 {a first edge rounded down to -100 % takes a decimal more} {
    list [::zilk::report::kit_edges {-99.0 0} 1] [::zilk::report::kit_edges {-99.6 0} 1]
} {{-99 1} {-99.6 0.1}}
test kit-16 {twelve decimals are the most for the first edge} {
    ::zilk::report::kit_edges {-99.999999999999 0} 1
} {-99.999999999999 0.000000000001}
test kit-17 {an error 1e-13 % above -100 % fails} -body {
    ::zilk::report::kit_edges {-99.9999999999999 0} 1
} -returnCodes error -result {state error -99.9999999999999 is too close to -100 % to bin}

# Bin count
test kit-18 {one bin spans the whole spread} {
    list [::zilk::report::kit_edges {0 +300} 1] [kit_counts {0 +300} 1]
} {{0 301} {0 2 0}}
test kit-19 {no bins fail} -body {
    ::zilk::report::kit_edges {0 +300} 0
} -returnCodes error -result {histogram bin count "0" is not a whole number of 1 or more}
test kit-20 {a negative bin count fails} -body {
    ::zilk::report::kit_edges {0 +300} -2
} -returnCodes error -result {histogram bin count "-2" is not a whole number of 1 or more}
test kit-21 {a bin count that is not a whole number fails} -body {
    list [catch {::zilk::report::kit_edges {0 +300} eight} first] [catch {::zilk::report::kit_edges {0 +300} 2.5} second] $first $second
} -result {1 1 {histogram bin count "eight" is not a whole number of 1 or more} {histogram bin count "2.5" is not a whole number of 1 or more}}
test kit-22 {a garbled error fails} -body {
    ::zilk::report::kit_edges {+5.3 NaN} 8
} -returnCodes error -result {garbled state error "NaN"}

# Labels and counts of the kit's chart agree
test kit-23 {every state lies between the edges that its bin's label prints} {
    set errors {}
    for {set index 0} {$index < 60} {incr index} {
        lappend errors [format %+.1f [expr {-30 + $index * 0.7}]]
    }
    # States on the inner edges leave the spread as it is
    lappend errors {*}[lrange [::zilk::report::kit_edges $errors 8] 1 end-1]
    set folder [report_folder labels]
    ::zilk::report::histogram $folder ihp-sg13g2 typ_1p20V_25C $edges [lmap error $errors {list cell A $error}] {}
    set recount {}
    foreach {label count} [chart $folder histogram] {
        set inside 0
        foreach error $errors {
            switch -regexp -matchvar match -- $label {
                {^below (\S+)$} { incr inside [expr {$error < [lindex $match 1]}] }
                {^(\S+) to (\S+)$} { incr inside [expr {$error >= [lindex $match 1] && $error < [lindex $match 2]}] }
                {^(\S+) and up$} { incr inside [expr {$error >= [lindex $match 1]}] }
            }
        }
        lappend recount [expr {$inside == $count}]
    }
    list [llength $errors] [lsort -unique $recount] [tcl::mathop::+ {*}[dict values [chart $folder histogram]]]
} {67 1 67}

# Two kits in a row
proc kit_chart {name errors} {
    set folder [report_folder $name]
    ::zilk::report::histogram $folder sky130 tt_025C_1v80 $::edges [lmap error $errors {list cell A $error}] {}
    dict keys [chart $folder histogram]
}
test kit-24 {a narrow kit then a wide one, and the other way, each get their own bins} {
    set narrow_first [kit_chart narrow-1 $narrow]
    set wide_second [kit_chart wide-2 $wide]
    set wide_first [kit_chart wide-1 $wide]
    set narrow_second [kit_chart narrow-2 $narrow]
    list [expr {$narrow_first eq $narrow_second}] [expr {$wide_first eq $wide_second}] [expr {$narrow_first ne $wide_first}] \
        [lindex $narrow_first 1] [lindex $wide_first 1]
} {1 1 1 {-4.9 to -3.7} {-81 to -70}}

# The two sections and charts
test histogram-5 {the overview and the kit's own chart are drawn side by side} {
    set folder [report_folder both]
    ::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges {{inv A +163.6} {nand !A&B +5.3} {inv !A -52.9}} inv
    set text [read_text [file join $folder findings.md]]
    set overview [string first "\n## Overview of state errors\n" $text]
    set own [string first "\n## State errors\n" $text]
    list [expr {$overview > 0 && $own > $overview}] \
        [regexp {histogram-overview\.png} [string range $text $overview $own]] \
        [regexp {histogram\.png.*-53, -42, -28, -10, \+11, \+38, \+71, \+113 and \+164 %.*rounded to whole percent} [string range $text $own end]] \
        [lsort [glob -tails -directory $folder histogram*]] \
        [chart $folder histogram]
} {1 1 1 {histogram-overview.dat histogram-overview.gp histogram-overview.png histogram.dat histogram.gp histogram.png} {{below -53} 0 {-53 to -42} 1 {-42 to -28} 0 {-28 to -10} 0 {-10 to +11} 1 {+11 to +38} 0 {+38 to +71} 0 {+71 to +113} 0 {+113 to +164} 1 {+164 and up} 0}}
test histogram-6 {from the heading State errors to the end every state is counted once} {
    set folder [report_folder once]
    set states [lmap error [concat $narrow $wide {-100.0 Inf}] {list cell A $error}]
    ::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges $states {}
    set text [read_text [file join $folder findings.md]]
    set counted 0
    foreach {-> written omitted} [regexp -all -inline -line {^\S.* +(\d+) +(\d+)(?:  [#o]+)?$} [string range $text [string first "## State errors" $text] end]] {
        incr counted [expr {$written + $omitted}]
    }
    list [llength $states] $counted
} {17 17}
test histogram-7 {a bad bin count in the spec fails before anything is appended} -setup {
    set saved [::zilk::spec::get histogram_kit_bins]
} -body {
    set results {}
    foreach count {0 -1 eight} {
        set folder [report_folder bad-count]
        set ::zilk::spec::histogram_kit_bins $count
        lappend results [catch {::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges {{inv A +5.3}} {}} message] $message \
            [read_text [file join $folder findings.md]] [glob -nocomplain -directory $folder *.png]
    }
    set results
} -cleanup {
    set ::zilk::spec::histogram_kit_bins $saved
} -result [list \
    1 {histogram bin count "0" is not a whole number of 1 or more} "# Leakage findings, sky130 tt_025C_1v80\n" {} \
    1 {histogram bin count "-1" is not a whole number of 1 or more} "# Leakage findings, sky130 tt_025C_1v80\n" {} \
    1 {histogram bin count "eight" is not a whole number of 1 or more} "# Leakage findings, sky130 tt_025C_1v80\n" {}]
test histogram-8 {equal errors give one bin and say so} {
    set folder [report_folder equal]
    ::zilk::report::histogram $folder ihp-sg13g2 typ_1p20V_25C $edges {{inv A -5.8} {inv !A -5.8}} {}
    list [regexp {is -5\.8 %, so there is no spread to divide, and one bin from -5\.8 % to -5\.7 %} [read_text [file join $folder findings.md]]] \
        [chart $folder histogram]
} {1 {{below -5.8} 0 {-5.8 to -5.7} 2 {-5.7 and up} 0}}
test histogram-9 {no states say so in both sections} {
    set folder [report_folder none]
    ::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges {} {}
    list [regexp -all {No state was compared} [read_text [file join $folder findings.md]]] [chart $folder histogram]
} {2 {{below 0} 0 {0 and up} 0}}
test histogram-10 {a garbled error in the kit's own bins fails before anything is drawn} -body {
    set folder [report_folder garbled-kit]
    catch {::zilk::report::histogram $folder sky130 tt_025C_1v80 $edges {{inv A +5.3} {inv !A NaN}} {}} message
    list $message [glob -nocomplain -directory $folder histogram*]
} -result {{inv state !A: garbled error "NaN"} {}}

test plot-7 {a named chart writes its own data, script and picture} {
    set folder [report_folder named-plot]
    ::zilk::report::histogram_plot $folder demo $edges $zeros $zeros histogram-overview
    lsort [glob -tails -directory $folder *]
} {findings.md histogram-overview.dat histogram-overview.gp histogram-overview.png}

foreach item [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $item
}
cleanupTests
