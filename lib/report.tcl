package provide zilk::report 1.0
package require zilk::spec
package require csv

namespace eval ::zilk::report {
    # Gates whose figures must be met; none of them may stand on the pending list
    variable accuracy_gates {fresh-runs kit-agreement kit-median unseen-points timed-paths readback mapping slew-bound segments spef sdf-readback coupling-read rcx-rules}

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
    puts $channel "Made by `$files`. Errors are (measured - shipped) / shipped. A pin capacitance is made of the charge that the pin draws from a ramp up to its delay threshold, over the swing to that threshold, and the charge between its slew thresholds, over the span between them, weighted [expr {1 - [::zilk::spec::get pincap_slew_share]}] and [::zilk::spec::get pincap_slew_share].\n"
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
        puts $channel "Charge from a ramp on the output at each input vector where it is Z, as for an input pin: the figure of each edge is the charge up to the delay threshold over the swing to it and the charge between the slew thresholds over the span between them, weighted [expr {1 - [::zilk::spec::get pincap_slew_share]}] and [::zilk::spec::get pincap_slew_share] (pincap_slew_share), and the written figure is the mean over the vectors. The two parts and the charge over the whole swing are beside it.\n"
        puts $channel "| Cell | Pin | Inputs | Rise (fF) | Fall (fF) | To the threshold, rise (fF) | To the threshold, fall (fF) | Between the slew thresholds, rise (fF) | Between the slew thresholds, fall (fF) | Whole swing, rise (fF) | Whole swing, fall (fF) |"
        puts $channel "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach row $zcaps {
            lassign $row cell pin inputs
            puts $channel "| $cell | $pin | $inputs | [join [lmap value [lrange $row 3 end] {figure capacitance $value}] { | }] |"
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

# An edge as it is binned, with + on positive ones
proc ::zilk::report::signed {edge} {
    set edge [string trimleft $edge +]
    if {$edge > 0} {
        return +$edge
    }
    return $edge
}

proc ::zilk::report::bin_labels {edges} {
    set signed [lmap edge $edges {signed $edge}]
    set labels [list "below [lindex $signed 0]"]
    foreach low [lrange $signed 0 end-1] high [lrange $signed 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "[lindex $signed end] and up"
    return $labels
}

# Least and greatest error that has a log(measured / shipped), or nothing.
# An error of -100 % or below (measured zero or negative) and an infinite one
# (shipped zero) have none.
proc ::zilk::report::spread {errors} {
    set finite {}
    foreach value $errors {
        if {![number $value]} {
            error "garbled state error \"$value\"" {} {ZILK REPORT}
        }
        if {$value > -100 && $value < Inf} {
            lappend finite $value
        }
    }
    if {![llength $finite]} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$finite] [tcl::mathfunc::max {*}$finite]]
}

# COUNT units of 10^-DIGITS as decimal text
proc ::zilk::report::decimal {count digits} {
    return [format %.*f $digits [expr {$count / double(10**$digits)}]]
}

# Edges of a kit's own bins as they are printed: COUNT bins even in
# log(measured / shipped) from the least error to just past the greatest.
# The states are binned on the printed edges, so the labels and counts agree.
# The first edge is rounded down and the last one up, strictly past the
# greatest so that it stays out of the open top bin. Errors without a log fall
# in the open end bins, and with none left the edge is 0.
proc ::zilk::report::kit_edges {errors count} {
    if {![string is entier -strict $count] || $count < 1} {
        error "histogram bin count \"$count\" is not a whole number of 1 or more" {} {ZILK REPORT}
    }
    set range [spread $errors]
    if {![llength $range]} {
        return 0
    }
    lassign $range least greatest

    # Print steps of at most a tenth of the narrowest bin, which is the lowest.
    # Six decimals are the most, far below the 0.1 % that states.csv
    # resolves, and edges that still round together are merged. Equal errors
    # get one bin of 0.1 %.
    if {$least == $greatest} {
        set digits 1
    } else {
        set bottom [expr {log(1 + $least / 100.0)}]
        set top [expr {log(1 + $greatest / 100.0)}]
        set narrowest [expr {(100 + $least) * (exp(($top - $bottom) / $count) - 1)}]
        set digits [expr {$narrowest > 0 ? max(0, min(6, int(ceil(1 - log10($narrowest))))) : 6}]
    }

    # First edge, with more decimals while rounding down would reach -100 %
    while 1 {
        set low [expr {entier(floor($least * 10**$digits))}]
        while {[decimal $low $digits] > $least} {
            incr low -1
        }
        if {[decimal $low $digits] > -100} break
        if {[incr digits] > 12} {
            error "state error $least is too close to -100 % to bin" {} {ZILK REPORT}
        }
    }
    set high [expr {entier(floor($greatest * 10**$digits)) + 1}]
    while {[decimal $high $digits] <= $greatest} {
        incr high
    }
    set first [decimal $low $digits]
    set last [decimal $high $digits]

    set bottom [expr {log(1 + $first / 100.0)}]
    set top [expr {log(1 + $last / 100.0)}]
    set edges [list $first]
    for {set index 1} {$index < $count} {incr index} {
        set value [expr {100 * (exp($bottom + $index * ($top - $bottom) / $count) - 1)}]
        set edge [decimal [expr {round($value * 10**$digits)}] $digits]
        if {$edge > [lindex $edges end] && $edge < $last} {
            lappend edges $edge
        }
    }
    lappend edges $last
    return $edges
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

# Stacked bars of the counts in FOLDER/NAME.png. gnuplot runs in FOLDER, with
# its data and script beside the picture.
proc ::zilk::report::histogram_plot {folder title edges written omitted {name histogram}} {
    set gnuplot [find_program gnuplot]
    if {$gnuplot eq ""} {
        error "gnuplot is not on PATH, and the audit needs it to draw $name.png (Debian package gnuplot-nox)" {} {ZILK REPORT}
    }
    set folder [file normalize $folder]
    set picture [file join $folder $name.png]
    file delete $picture

    set channel [open [file join $folder $name.dat] w]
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
    set channel [open [file join $folder $name.gp] w]
    puts $channel [join [list \
        "set terminal pngcairo size 960,600 noenhanced font 'sans,11'" \
        "set output '$name.png'" \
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
        "plot '$name.dat' using 2:xtic(1) title 'written' lc rgb '#3b6ea5', \\" \
        "     '' using 3 title 'left out' lc rgb '#d1495b'"] \n]
    close $channel

    set here [pwd]
    try {
        cd $folder
        set status [catch {exec $gnuplot $name.gp < /dev/null 2>@1} output]
    } finally {
        cd $here
    }
    if {$status || $output ne ""} {
        error "gnuplot failed on [file join $folder $name.gp]: [string trim $output]" {} {ZILK REPORT}
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        error "gnuplot left no $name.png in $folder" {} {ZILK REPORT}
    }
    set channel [open $picture rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        error "$picture is not a PNG" {} {ZILK REPORT}
    }
    return $picture
}

# How the kit's own bins were chosen, for the findings
proc ::zilk::report::kit_bins_text {errors edges count} {
    set range [spread $errors]
    set shown [lmap edge $edges {signed $edge}]
    if {![llength $errors]} {
        return "No state was compared, so there is no spread to divide, and the bins below and above 0 % are empty."
    }
    if {![llength $range]} {
        return "No state has an error above -100 % and below infinity, so there is no spread to divide, and the bins split at 0 %."
    }
    lassign $range least greatest
    set bins [expr {[llength $edges] - 1}]
    set decimals [string length [lindex [split [lindex $edges 0] .] 1]]
    set rounding [expr {$decimals ? "$decimals decimal[expr {$decimals > 1 ? "s" : ""}]" : "whole percent"}]

    if {$least == $greatest} {
        set lead "Every error with a log(measured / shipped) is [pct $least] %, so there is no spread to divide, and one bin from [lindex $shown 0] % to [lindex $shown 1] % holds them."
    } else {
        set lead "This kit's own spread, from its least error ([pct $least] %) to its greatest ([pct $greatest] %),\
            is divided into $bins bin[expr {$bins > 1 ? "s" : ""}] even in log(measured / shipped).\
            The edges ([join [lrange $shown 0 end-1] {, }] and [lindex $shown end] %) are rounded to $rounding,\
            the first down and the last up past the greatest, and the states are binned on the printed edges."
        if {$bins < $count} {
            append lead " Bins whose edges round to the same figure are merged, so $bins of $count remain."
        }
    }
    return "$lead A measured zero (-100 %) is counted below the first edge and a shipped zero (an infinite error) from the last edge up."
}

# The histograms of state errors, appended to findings.md: every state on the
# shared edges, drawn in histogram-overview.png, and then on bins over this
# kit's own spread, drawn in histogram.png. Errors are binned as states.csv
# gives them. The kit's section keeps the heading "State errors" and comes
# last, because the audit test counts the states from that heading to the end
# of the report.
proc ::zilk::report::histogram {folder kit corner edges states leftout} {
    lassign [histogram_counts $edges $states $leftout] written omitted
    set errors [lmap entry $states {lindex $entry 2}]
    set count [::zilk::spec::get histogram_kit_bins]
    set spans [kit_edges $errors $count]
    lassign [histogram_counts $spans $states $leftout] kit_written kit_omitted
    set report [file join $folder findings.md]
    if {![file isfile $report]} {
        error "$report: no findings to append the histogram to" {} {ZILK REPORT}
    }

    set channel [open $report a]
    puts $channel "\n## Overview of state errors\n"
    if {![llength $states]} {
        puts $channel "No state was compared, so every bin is empty."
    } else {
        puts $channel "Every compared state of the cells above, [llength $states] in all, by error,\
            on the bins that both kits share. These bins are even in log(measured / shipped)\
            from [signed [lindex $edges 0]] % to [signed [lindex $edges end]] %, with open ends,\
            and an error on an edge is counted in the bin above it. The audit draws the same counts in histogram-overview.png,\
            which it writes beside states.csv."
    }
    puts $channel "\n```\n[histogram_text $edges $written $omitted]\n```"

    puts $channel "\n## State errors\n"
    if {[llength $states]} {
        puts $channel "The same states on bins of this kit alone, drawn in histogram.png.\
            [kit_bins_text $errors $spans $count] An error on an edge is counted in the bin above it."
    } else {
        puts $channel [kit_bins_text $errors $spans $count]
    }
    puts $channel "\n```\n[histogram_text $spans $kit_written $kit_omitted]\n```"
    close $channel

    set title "State errors of $kit $corner, [llength $states] states"
    set bins [expr {[llength $spans] - 1}]
    set caption [expr {$bins ? "$bins bin[expr {$bins > 1 ? "s" : ""}] over the kit's spread" : "no spread to divide"}]
    histogram_plot $folder "$title, $caption" $spans $kit_written $kit_omitted
    histogram_plot $folder "$title, bins shared by both kits" $edges $written $omitted histogram-overview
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

# The pending list against the parts the audit left out, the timing arcs
# and the wires that missed: equal sets, each row with the measured error,
# and no accuracy gate on the list
proc ::zilk::report::pending_check {path leftout corners {arcs {}} {wires {}}} {
    variable accuracy_gates
    set problems {}
    set listed [dict create]
    set listed_arcs [dict create]
    set listed_wires [dict create]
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
        if {$name eq "zilk" && $check eq "wire"} {
            if {![regexp {^([^/]+)/([^/]+)/([^/]+)/(lone|grounded|miller)/([^/]+)/(rise|fall)$} $item -> kit corner layer form length edge]} {
                lappend problems "$path:[dict get $row line]: wire row item \"$item\" is not KIT/CORNER/LAYER/FORM/LENGTH/EDGE"
                continue
            }
            if {$corner in $corners} {
                dict set listed_wires $item $row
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
        if {![Quotes [dict get $row reason] $text]} {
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
        if {![Quotes [dict get $row reason] $text]} {
            lappend problems "$path:[dict get $row line]: the row for $part must give its worst error, $text %"
        }
    }
    dict for {part row} $listed_arcs {
        if {![dict exists $arcs $part]} {
            lappend problems "$path:[dict get $row line]: the arc $part is listed, but it holds the unseen points and is written: remove the row"
        }
    }

    # Wires whose timed path missed, each with its error
    dict for {part figure} $wires {
        if {![dict exists $listed_wires $part]} {
            lappend problems "the wire $part missed the timed path (OpenSTA [format %+.1f $figure] % against ngspice) but has no row zilk:wire:$part"
            continue
        }
        set row [dict get $listed_wires $part]
        set text [format %+.1f $figure]
        if {![Quotes [dict get $row reason] $text]} {
            lappend problems "$path:[dict get $row line]: the row for $part must give its error, $text %"
        }
    }
    dict for {part row} $listed_wires {
        if {![dict exists $wires $part]} {
            lappend problems "$path:[dict get $row line]: the wire $part is listed, but its timed path holds the bound: remove the row"
        }
    }
    return $problems
}

# Whether REASON gives the figure TEXT, a signed or unsigned decimal,
# followed by " %", and not inside a longer number. No reason can give a
# figure that is not a decimal (Inf).
proc ::zilk::report::Quotes {reason text} {
    if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?$} $text]} {
        return 0
    }
    set pattern "(^|\[^0-9.+-\])[string map {. \\. + \\+} $text] %"
    return [regexp $pattern $reason]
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

# The time of each stage of each kit in a run, as a table. ROWS are dicts
# of kit, stage, wall (s), runs (ngspice starts) and ngspice (s). Every kit
# of KITS must have every stage of STAGES exactly once, so that a stage that
# did not run can never pass as one that cost nothing.
proc ::zilk::report::stage_table {kits stages rows} {
    set seen [dict create]
    set number 0
    foreach row $rows {
        incr number
        if {[catch {dict size $row}]} {
            error "stage row $number is not a dict" {} {ZILK STAGES}
        }
        foreach field {kit stage wall runs ngspice} {
            if {![dict exists $row $field]} {
                error "stage row $number has no $field" {} {ZILK STAGES}
            }
        }
        set kit [dict get $row kit]
        set stage [dict get $row stage]
        if {$kit ni $kits} {
            error "stage row $number names kit \"$kit\", which the run does not have" {} {ZILK STAGES}
        }
        if {$stage ni $stages} {
            error "stage row $number names stage \"$stage\" (known: [join $stages {, }])" {} {ZILK STAGES}
        }
        if {[dict exists $seen $kit $stage]} {
            error "the $stage stage of $kit is in the stage table twice" {} {ZILK STAGES}
        }
        foreach field {wall ngspice} {
            set value [dict get $row $field]
            if {![string is double -strict $value] || $value < 0 || $value == Inf} {
                error "the $stage stage of $kit has $field time \"$value\", which is no time in seconds" {} {ZILK STAGES}
            }
        }
        if {![string is entier -strict [dict get $row runs]] || [dict get $row runs] < 0} {
            error "the $stage stage of $kit has \"[dict get $row runs]\" ngspice runs" {} {ZILK STAGES}
        }
        dict set seen $kit $stage $row
    }
    foreach kit $kits {
        foreach stage $stages {
            if {![dict exists $seen $kit $stage]} {
                error "the stage table has no $stage stage of $kit" {} {ZILK STAGES}
            }
        }
    }

    set lines [list "| Kit | Stage | Wall (s) | ngspice runs | ngspice (s) |" "|---|---|---|---|---|"]
    set wall 0.0
    set runs 0
    set ngspice 0.0
    foreach kit $kits {
        foreach stage $stages {
            set row [dict get $seen $kit $stage]
            lappend lines [format "| %s | %s | %.1f | %d | %.1f |" $kit $stage \
                [dict get $row wall] [dict get $row runs] [dict get $row ngspice]]
            set wall [expr {$wall + [dict get $row wall]}]
            incr runs [dict get $row runs]
            set ngspice [expr {$ngspice + [dict get $row ngspice]}]
        }
    }
    lappend lines [format "| all | every stage | %.1f | %d | %.1f |" $wall $runs $ngspice]
    return $lines
}
