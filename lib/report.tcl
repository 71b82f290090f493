package provide zilk::report 1.0
package require csv

namespace eval ::zilk::report {
    # Gates whose figures must be met; none of them may stand on the pending list
    variable accuracy_gates {fresh-runs kit-agreement kit-median unseen-points timed-paths readback mapping}

    # A line of a tool's log that holds one of these words fails its run
    variable alarm {(?i)\m(warning|error)s?\M}
}

proc ::zilk::report::write_csv {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [::csv::join $header]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            close $channel
            error "$path: a row has [llength $row] fields for [llength $header] columns" {} {ZILK REPORT}
        }
        puts $channel [::csv::join $row]
    }
    close $channel
}

# Rows of a CSV file as dicts keyed by its header
proc ::zilk::report::read_csv {path} {
    if {![file readable $path]} {
        error "$path: cannot read the table" {} {ZILK REPORT}
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![llength $lines]} {
        error "$path: empty table" {} {ZILK REPORT}
    }
    set header [::csv::split [lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields for [llength $header] columns" {} {ZILK REPORT}
        }
        set row [dict create]
        foreach key $header value $fields { dict set row $key $value }
        lappend rows $row
    }
    return $rows
}

proc ::zilk::report::pairs {values} {
    set parts {}
    dict for {key value} $values { lappend parts "$key=$value" }
    return [join $parts " "]
}

proc ::zilk::report::unpairs {text} {
    set values [dict create]
    foreach part $text {
        if {![regexp {^([^=]+)=(.+)$} $part -> key value]} {
            error "garbled pin field \"$part\"" {} {ZILK REPORT}
        }
        dict set values $key $value
    }
    return $values
}

# Report unit and scale of each quantity a finding can carry
proc ::zilk::report::unit {quantity} {
    switch -- $quantity {
        power { return {pW 1e12} }
        capacitance { return {fF 1e15} }
    }
    error "no report unit for quantity \"$quantity\"" {} {ZILK REPORT}
}

# A figure in watts or farads, in the report unit with four digits
proc ::zilk::report::figure {quantity value} {
    if {$value eq ""} { return "" }
    lassign [unit $quantity] name scale
    return [format %.4g [expr {$value * $scale}]]
}

# A power in watts, as pW with four digits
proc ::zilk::report::pw {watts} {
    if {$watts eq ""} { return "" }
    return [format %.4g [expr {$watts * 1e12}]]
}

proc ::zilk::report::pct {value} {
    if {$value eq ""} { return "" }
    if {$value in {Inf -Inf}} { return $value }
    return [format %+.1f $value]
}

proc ::zilk::report::findings {folder kit corner files findings agreement {disabled {}} {zcaps {}} {groups {}}} {
    set rows {}
    foreach item $findings {
        set quantity [dict get $item quantity]
        set shipped [figure $quantity [dict get $item shipped]]
        set measured [figure $quantity [dict get $item measured]]
        set unit [expr {"$shipped$measured" eq "" ? "" : [lindex [unit $quantity] 0]}]
        lappend rows [list [dict get $item cell] [dict get $item kind] [dict get $item state] \
            $shipped $measured $unit [pct [dict get $item error]] [dict get $item note]]
    }
    set header {cell kind state shipped measured unit error_pct note}
    write_csv [file join $folder findings.csv] $header $rows

    set channel [open [file join $folder findings.md] w]
    puts $channel "# Leakage and pin capacitance findings, $kit $corner\n"
    puts $channel "Made by `$files`. Errors are (measured - shipped) / shipped.\n"
    puts $channel "## Kit agreement\n"
    puts $channel "| Cell | Named by | States compared | Median error (%) | Bound (%) | Leakage |"
    puts $channel "|---|---|---|---|---|---|"
    foreach row $agreement {
        puts $channel "| [join $row { | }] |"
    }
    if {[llength $disabled]} {
        puts $channel "\n## Disabled states\n"
        puts $channel "Leakage of each state whose three-state output is Z, with the output left open, held at the supply (the written figure) and held at ground.\n"
        puts $channel "| Cell | State | Open (pW) | Held at supply (pW) | Held at ground (pW) | Shipped when | Shipped (pW) | Open error (%) | Supply error (%) | Ground error (%) |"
        puts $channel "|---|---|---|---|---|---|---|---|---|---|"
        foreach row $disabled {
            lassign $row cell when open high low shipped_when shipped open_error high_error low_error
            puts $channel "| [join [list $cell $when [pw $open] [pw $high] [pw $low] $shipped_when \
                [expr {$shipped eq "" ? "" : [pw $shipped]}] $open_error $high_error $low_error] { | }] |"
        }
    }
    if {[llength $groups]} {
        puts $channel "\n## Flip-flops\n"
        puts $channel "The ff group and output functions derived from the netlist (next_state and clocked_on from a transient capture, clear and preset from the forced states) against the shipped ones, compared by truth table over the inputs and the stored bit.\n"
        puts $channel "| Cell | Item | Derived | Shipped | Verdict |"
        puts $channel "|---|---|---|---|---|"
        foreach row $groups {
            puts $channel "| [join [lmap field $row {string map {| \\|} $field}] { | }] |"
        }
    }
    if {[llength $zcaps]} {
        puts $channel "\n## Output capacitance with the driver off\n"
        puts $channel "Charge over swing from a ramp on the output at each input vector where it is Z. The written figure is the mean over the vectors.\n"
        puts $channel "| Cell | Pin | Inputs | Rise (fF) | Fall (fF) |"
        puts $channel "|---|---|---|---|---|"
        foreach row $zcaps {
            lassign $row cell pin inputs rise fall
            puts $channel "| $cell | $pin | $inputs | [figure capacitance $rise] | [figure capacitance $fall] |"
        }
    }
    puts $channel "\n## Findings\n"
    if {![llength $rows]} {
        puts $channel "No findings."
    } else {
        puts $channel "| Cell | Kind | State | Shipped | Measured | Unit | Error (%) | Note |"
        puts $channel "|---|---|---|---|---|---|---|---|"
        foreach row $rows {
            puts $channel "| [join [lmap field $row {string map {| \\|} $field}] { | }] |"
        }
    }
    close $channel
}

# Counts of errors in each bin of ascending edges: one below the first edge,
# one between each pair and one from the last edge up. An error on an edge is
# counted in the bin above it.
proc ::zilk::report::bins {edges errors} {
    set last -Inf
    foreach edge $edges {
        if {![number $edge] || $edge <= $last} {
            error "histogram edges \"$edges\" are not ascending numbers" {} {ZILK REPORT}
        }
        set last $edge
    }
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $errors {
        if {![number $value]} {
            error "garbled state error \"$value\"" {} {ZILK REPORT}
        }
        set bin 0
        foreach edge $edges {
            if {$value < $edge} break
            incr bin
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# A number, Inf and -Inf included, but not NaN
proc ::zilk::report::number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan} $value]}]
}

# Written and left-out counts a bin, from {cell state error} of every compared
# state and the cells whose leakage is left out
proc ::zilk::report::histogram_counts {edges states leftout} {
    set written {}
    set omitted {}
    foreach entry $states {
        lassign $entry cell state value
        if {![number $value]} {
            error "$cell state $state: garbled error \"$value\"" {} {ZILK REPORT}
        }
        if {$cell in $leftout} {
            lappend omitted $value
        } else {
            lappend written $value
        }
    }
    return [list [bins $edges $written] [bins $edges $omitted]]
}

proc ::zilk::report::bin_labels {edges} {
    set signed [lmap edge $edges {string cat [expr {$edge > 0 ? "+" : ""}] [format %g $edge]}]
    set labels [list "below [lindex $signed 0]"]
    foreach low [lrange $signed 0 end-1] high [lrange $signed 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "[lindex $signed end] and up"
    return $labels
}

# A row a bin with its counts and a bar of # for written and o for left-out
# states. Past 50 marks the bar is scaled, and each class is rounded up so
# that no state disappears.
proc ::zilk::report::histogram_text {edges written omitted} {
    set labels [bin_labels $edges]
    set largest 0
    foreach count $written other $omitted {
        set largest [expr {max($largest, $count + $other)}]
    }
    set per [expr {max(1, ($largest + 49) / 50)}]
    set width [tcl::mathfunc::max {*}[lmap label [concat [list "Error (%)"] $labels] {string length $label}]]

    set lines [list [format "%-*s  %7s  %8s" $width "Error (%)" Written "Left out"]]
    foreach label $labels count $written other $omitted {
        set bar [string repeat # [expr {($count + $per - 1) / $per}]][string repeat o [expr {($other + $per - 1) / $per}]]
        lappend lines [string trimright [format "%-*s  %7d  %8d  %s" $width $label $count $other $bar]]
    }
    if {$per == 1} {
        lappend lines "# a written state, o a state of a cell whose leakage is left out"
    } else {
        lappend lines "# written states, o states of cells whose leakage is left out, a mark for up to $per states"
    }
    return [join $lines \n]
}

proc ::zilk::report::find_program {name} {
    global env
    set path [expr {[info exists env(PATH)] ? $env(PATH) : ""}]
    foreach folder [split $path :] {
        if {$folder eq ""} continue
        set program [file join $folder $name]
        if {[file isfile $program] && [file executable $program]} {
            return $program
        }
    }
    return ""
}

# Stacked bars of the counts in FOLDER/histogram.png. gnuplot runs in FOLDER,
# with its data and script beside the picture.
proc ::zilk::report::histogram_plot {folder title edges written omitted} {
    set gnuplot [find_program gnuplot]
    if {$gnuplot eq ""} {
        error "gnuplot is not on PATH, and the audit needs it to draw histogram.png (Debian package gnuplot-nox)" {} {ZILK REPORT}
    }
    set folder [file normalize $folder]
    set picture [file join $folder histogram.png]
    file delete $picture

    set channel [open [file join $folder histogram.dat] w]
    puts $channel "# bin written left_out"
    foreach label [bin_labels $edges] count $written other $omitted {
        puts $channel "\"$label\" $count $other"
    }
    close $channel

    # Whole-state tics, and headroom above the tallest bar
    set largest 0
    foreach count $written other $omitted {
        set largest [expr {max($largest, $count + $other)}]
    }
    set step 1
    while {$largest > 8 * $step} {
        set step [expr {[string index $step 0] eq "2" ? $step * 5 / 2 : $step * 2}]
    }
    set top [expr {$step * (($largest + $step) / $step)}]

    # noenhanced keeps the underscores of corner names out of subscripts
    set channel [open [file join $folder histogram.gp] w]
    puts $channel [join [list \
        "set terminal pngcairo size 960,600 noenhanced font 'sans,11'" \
        "set output 'histogram.png'" \
        "set title '[string map {' ''} $title]'" \
        "set xlabel 'State error, (measured - shipped) / shipped (%)'" \
        "set ylabel 'States'" \
        "set yrange \[0:$top\]" \
        "set xtics rotate by 30 right nomirror" \
        "set ytics $step nomirror" \
        "set grid ytics" \
        "set key outside right top vertical" \
        "set style data histograms" \
        "set style histogram rowstacked" \
        "set style fill solid 0.85 border rgb 'black'" \
        "set boxwidth 0.8" \
        "plot 'histogram.dat' using 2:xtic(1) title 'written' lc rgb '#3b6ea5', \\" \
        "     '' using 3 title 'left out' lc rgb '#d1495b'"] \n]
    close $channel

    set here [pwd]
    try {
        cd $folder
        set status [catch {exec $gnuplot histogram.gp < /dev/null 2>@1} output]
    } finally {
        cd $here
    }
    if {$status || $output ne ""} {
        error "gnuplot failed on [file join $folder histogram.gp]: [string trim $output]" {} {ZILK REPORT}
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        error "gnuplot left no histogram.png in $folder" {} {ZILK REPORT}
    }
    set channel [open $picture rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        error "$picture is not a PNG" {} {ZILK REPORT}
    }
    return $picture
}

# The histogram of state errors: a section appended to findings.md, and the
# same counts in histogram.png. Errors are binned as states.csv gives them.
proc ::zilk::report::histogram {folder kit corner edges states leftout} {
    lassign [histogram_counts $edges $states $leftout] written omitted
    set report [file join $folder findings.md]
    if {![file isfile $report]} {
        error "$report: no findings to append the histogram to" {} {ZILK REPORT}
    }

    set channel [open $report a]
    puts $channel "\n## State errors\n"
    if {![llength $states]} {
        puts $channel "No state was compared, so every bin is empty."
    } else {
        puts $channel "Every compared state of the cells above, [llength $states] in all, by error.\
            The bins are even in log(measured / shipped), and an error on an edge is\
            counted in the bin above it. The audit draws the same counts in histogram.png,\
            which it writes beside states.csv."
    }
    puts $channel "\n```\n[histogram_text $edges $written $omitted]\n```"
    close $channel

    histogram_plot $folder "State errors of $kit $corner, [llength $states] states" $edges $written $omitted
}

# Rows of the pending list as {key reason line}
proc ::zilk::report::pending_rows {path} {
    if {![file readable $path]} {
        error "$path: cannot read the pending list" {} {ZILK PENDING}
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> key reason]} {
            error "$path:$number: a row needs a key and a reason" {} {ZILK PENDING}
        }
        if {[llength [split $key :]] < 2} {
            error "$path:$number: key \"$key\" is not NAME:CHECK\[:ITEM\]" {} {ZILK PENDING}
        }
        lappend rows [dict create key $key reason $reason line $number]
    }
    return $rows
}

# The pending list against the parts the audit left out: equal sets, each row
# with the measured error, and no accuracy gate on the list
proc ::zilk::report::pending_check {path leftout corners {arcs {}}} {
    variable accuracy_gates
    set problems {}
    set listed [dict create]
    set listed_arcs [dict create]
    foreach row [pending_rows $path] {
        lassign [split [dict get $row key] :] name check item
        if {$check in $accuracy_gates} {
            lappend problems "$path:[dict get $row line]: the accuracy gate $check may not stand on the pending list"
        }
        if {$name eq "zilk" && $check eq "timing"} {
            if {![regexp {^(.+)/([^/]+)/([^/]+-[^/]+)$} $item -> cell corner arc]} {
                lappend problems "$path:[dict get $row line]: timing row item \"$item\" is not CELL/CORNER/INPUT-OUTPUT"
                continue
            }
            if {$corner in $corners} {
                dict set listed_arcs $item $row
            }
        }
        if {$name eq "zilk" && $check eq "leakage"} {
            if {![regexp {^(.+)/([^/]+)$} $item -> cell corner]} {
                lappend problems "$path:[dict get $row line]: leakage row item \"$item\" is not CELL/CORNER"
                continue
            }
            if {$corner in $corners} {
                dict set listed $cell/$corner $row
            }
        }
    }
    dict for {part figure} $leftout {
        if {![dict exists $listed $part]} {
            lappend problems "$part was left out of the written Liberty (median error [format %.0f $figure] %) but has no row zilk:leakage:$part"
            continue
        }
        set row [dict get $listed $part]
        set text [format %.0f $figure]
        if {![regexp "(^|\[^0-9.\])$text %" [dict get $row reason]]} {
            lappend problems "$path:[dict get $row line]: the row for $part must give its measured median error, $text %"
        }
    }
    dict for {part row} $listed {
        if {![dict exists $leftout $part]} {
            lappend problems "$path:[dict get $row line]: $part is listed, but its leakage now agrees and is written: remove the row"
        }
    }

    # Timing arcs left out by the unseen points, each with its worst error
    dict for {part figure} $arcs {
        if {![dict exists $listed_arcs $part]} {
            lappend problems "the arc $part missed the unseen points and was left out of the written Liberty (worst error [format %.1f $figure] %) but has no row zilk:timing:$part"
            continue
        }
        set row [dict get $listed_arcs $part]
        set text [format %.1f $figure]
        if {![regexp "(^|\[^0-9.\])$text %" [dict get $row reason]]} {
            lappend problems "$path:[dict get $row line]: the row for $part must give its worst error, $text %"
        }
    }
    dict for {part row} $listed_arcs {
        if {![dict exists $arcs $part]} {
            lappend problems "$path:[dict get $row line]: the arc $part is listed, but it holds the unseen points and is written: remove the row"
        }
    }
    return $problems
}

# Each NAME.new under FOLDER takes the place of NAME
proc ::zilk::report::install {folder names} {
    foreach name $names {
        file delete -force [file join $folder $name.old]
        if {[file exists [file join $folder $name]]} {
            file rename [file join $folder $name] [file join $folder $name.old]
        }
    }
    foreach name $names {
        file rename [file join $folder $name.new] [file join $folder $name]
        file delete -force [file join $folder $name.old]
    }
}

# Every line of a log that names a warning or an error, quoted with its number
proc ::zilk::report::alarm_lines {text} {
    variable alarm
    set problems {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp $alarm $line]} {
            lappend problems "log line $number: \"[string trim $line]\""
        }
    }
    return $problems
}

# Why a program run by exec failed, from the error code that exec left
proc ::zilk::report::exit_problem {program message details} {
    set code [dict get $details -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { return "$program exited with status [lindex $code 2]" }
        CHILDKILLED { return "$program was killed by [lindex $code 2]" }
    }
    return "$program failed: $message"
}
