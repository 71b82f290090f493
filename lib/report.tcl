package provide zilk::report 1.0
package require csv

namespace eval ::zilk::report {
    # Gates whose figures must be met; none of them may stand on the pending list
    variable accuracy_gates {fresh-runs kit-agreement kit-median unseen-points timed-paths readback}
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

proc ::zilk::report::findings {folder kit corner files findings agreement} {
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
proc ::zilk::report::pending_check {path leftout corners} {
    variable accuracy_gates
    set problems {}
    set listed [dict create]
    foreach row [pending_rows $path] {
        lassign [split [dict get $row key] :] name check item
        if {$check in $accuracy_gates} {
            lappend problems "$path:[dict get $row line]: the accuracy gate $check may not stand on the pending list"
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
    return $problems
}
