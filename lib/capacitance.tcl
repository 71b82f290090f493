package provide zilk::capacitance 1.0
package require zilk::spec
package require zilk::deck
package require zilk::statistics

namespace eval ::zilk::capacitance {}

# Input-capacitance decks of a cell as pool jobs and their copies, LIMIT
# copies a deck in pin order, so that a pin's side vectors can fall into two
# decks. KEEP holds pins at the level that every copy keeps.
proc ::zilk::capacitance::pincap_jobs {view context limit {keep ""}} {
    if {![string is integer -strict $limit] || $limit < 1} {
        error "input-capacitance copies a deck must be a positive integer, not \"$limit\"" {} {ZILK DECK}
    }
    set cell [dict get $view cell]
    set all [::zilk::deck::pincap_copies $view "" "" $keep]
    set jobs {}
    set layout {}
    for {set first 0} {$first < [llength $all]} {incr first $limit} {
        set group [lrange $all $first [expr {$first + $limit - 1}]]
        lassign [::zilk::deck::pincap_deck $view $group "" $first] deck expects copies
        set name $cell.pincap[expr {$first / $limit}]
        lappend jobs [dict create name $name deck $deck expects $expects kit $context]
        foreach copy $copies { lappend layout [dict merge $copy [dict create job $name]] }
    }
    return [list $jobs $layout]
}

# Charge over swing for each pin, the mean over the vectors of the other
# inputs. RESULTS holds each job's results under the job's name.
proc ::zilk::capacitance::pincaps {view layout results} {
    set figures [dict create]
    if {[llength $layout]} {
        foreach figure [vector_caps $view $layout $results] {
            foreach edge {rise fall} {
                dict lappend figures [list [dict get $figure pin] $edge] [dict get $figure $edge]
            }
        }
    }
    set caps [dict create]
    foreach key [dict keys $figures] {
        lassign $key pin edge
        dict set caps $pin $edge [::zilk::statistics::mean [dict get $figures $key]]
    }
    dict for {pin edges} $caps {
        dict set caps $pin mean [expr {([dict get $edges rise] + [dict get $edges fall]) / 2.0}]
    }
    return $caps
}

# Charge over swing from an AC run of one pin: at each bias the capacitance
# is Im(I) / (2 pi f) of the current into the pin, and its integral over the
# bias is the charge between the DC states at 0 and the supply
proc ::zilk::capacitance::ac_capacitance {view layout results frequency} {
    set cell [dict get $view cell]
    set points {}
    foreach point $layout {
        set name [dict get $point name]
        if {![dict exists $results $name]} {
            error "$cell: the AC run printed no $name" {} {ZILK AUDIT}
        }
        set value [dict get $results $name]
        if {![::zilk::statistics::finite $value]} {
            error "$cell: AC current $name \"$value\" is not a number" {} {ZILK AUDIT}
        }
        # The source's branch current is the negative of the current into the pin
        lappend points [list [dict get $point volts] [expr {-$value / (2.0 * acos(-1) * $frequency)}]]
    }
    set charge [::zilk::statistics::trapezoid $points]
    if {$charge <= 0} {
        error "$cell: the AC charge over the swing is not positive ($charge C)" {} {ZILK AUDIT}
    }
    set swing [expr {[lindex $points end 0] - [lindex $points 0 0]}]
    return [expr {$charge / $swing}]
}

# Decks of the output capacitance of each three-state output, at the input
# vectors where the state table has it Z, as pool jobs and their copies
proc ::zilk::capacitance::zcap_jobs {view table context} {
    set cell [dict get $view cell]
    set jobs {}
    set layout {}
    set first 0
    set part 0
    set limit [::zilk::spec::get pincap_copies]
    foreach pin [::zilk::deck::held_outputs $view] {
        set vectors [lmap row $table {expr {[dict get $row outputs $pin] eq "Z" ? [dict get $row inputs] : [continue]}}]
        for {set start 0} {$start < [llength $vectors]} {incr start $limit} {
            set group [lrange $vectors $start [expr {$start + $limit - 1}]]
            lassign [::zilk::deck::zcap $view $pin $group $first] deck expects copies
            set name $cell.zcap$part
            lappend jobs [dict create name $name deck $deck expects $expects kit $context]
            foreach copy $copies { lappend layout [dict merge $copy [dict create job $name]] }
            incr first [llength $copies]
            incr part
        }
    }
    return [list $jobs $layout]
}

# Charge over swing of each copy of a capacitance deck, input or output
# pin, in layout order. pincaps takes the mean over the vectors of a pin.
proc ::zilk::capacitance::vector_caps {view layout results} {
    set cell [dict get $view cell]
    set high [dict get $view high]
    if {![llength $layout]} {
        error "$cell: no vector to give a figure for" {} {ZILK AUDIT}
    }
    set figures {}
    foreach copy $layout {
        set pin [dict get $copy pin]
        set job [dict get $copy job]
        if {![dict exists $results $job]} {
            error "$cell pin $pin: no results from $job" {} {ZILK AUDIT}
        }
        set figure [dict create pin $pin side [dict get $copy side]]
        foreach edge {rise fall} sense {-1.0 1.0} {
            set name [dict get $copy $edge]
            if {![dict exists $results $job $name]} {
                error "$cell pin $pin: $job printed no $name" {} {ZILK AUDIT}
            }
            set charge [dict get $results $job $name]
            if {![::zilk::statistics::finite $charge]} {
                error "$cell pin $pin: $edge charge $name \"$charge\" is not a number" {} {ZILK AUDIT}
            }
            # The source's branch current is negative while it charges the pin
            set value [expr {$sense * $charge / $high}]
            if {$value <= 0} {
                error "$cell pin $pin[string trimright " [::zilk::deck::label [dict get $copy side]]"]: $edge charge has the wrong sign ($value F)" {} {ZILK AUDIT}
            }
            dict set figure $edge $value
        }
        lappend figures $figure
    }
    return $figures
}
