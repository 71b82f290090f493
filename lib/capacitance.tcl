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

# Capacitance of each pin and edge, the mean over the vectors of the other
# inputs: rise and fall up to the delay threshold, which the Liberty gets,
# and swing_rise and swing_fall over the whole swing. RESULTS holds each
# job's results under the job's name.
proc ::zilk::capacitance::pincaps {view layout results} {
    set figures [dict create]
    if {[llength $layout]} {
        foreach figure [vector_caps $view $layout $results] {
            foreach kind {rise fall swing_rise swing_fall} {
                dict lappend figures [list [dict get $figure pin] $kind] [dict get $figure $kind]
            }
        }
    }
    set caps [dict create]
    foreach key [dict keys $figures] {
        lassign $key pin kind
        dict set caps $pin $kind [::zilk::statistics::mean [dict get $figures $key]]
    }
    dict for {pin kinds} $caps {
        dict set caps $pin mean [expr {([dict get $kinds rise] + [dict get $kinds fall]) / 2.0}]
    }
    return $caps
}

# Capacitance from an AC run of one pin: at each bias the capacitance is
# Im(I) / (2 pi f) of the current into the pin, and its integral over the
# bias is the charge between DC states. Returns the figure over the whole
# swing and, split at the delay thresholds, those of a rising and a falling
# edge (swing, rise and fall).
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
    set points [lsort -real -index 0 $points]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    set figures [dict create swing [list $low $high]]
    dict set figures rise [list $low [expr {$low + [::zilk::deck::threshold $view rise] * ($high - $low)}]]
    dict set figures fall [list [expr {$low + [::zilk::deck::threshold $view fall] * ($high - $low)}] $high]
    dict for {kind span} $figures {
        lassign $span from to
        set charge [::zilk::statistics::trapezoid [clip $points $from $to]]
        if {$charge <= 0} {
            error "$cell: the AC charge from [format %.4g $from] to [format %.4g $to] V is not positive ($charge C)" {} {ZILK AUDIT}
        }
        dict set figures $kind [expr {$charge / ($to - $from)}]
    }
    return $figures
}

# The points of a curve from FROM to TO, with the ends interpolated where
# they fall between points
proc ::zilk::capacitance::clip {points from to} {
    set kept {}
    foreach point $points next [lrange $points 1 end] {
        lassign $point x y
        if {$x >= $from && $x <= $to} { lappend kept $point }
        if {$next eq ""} break
        lassign $next x2 y2
        foreach end [list $from $to] {
            if {$end > $x && $end < $x2} {
                lappend kept [list $end [expr {$y + ($y2 - $y) * ($end - $x) / ($x2 - $x)}]]
            }
        }
    }
    return [lsort -real -index 0 $kept]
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

# Capacitance of each copy of a capacitance deck, input or output pin, in
# layout order: up to the delay threshold (rise, fall) and over the whole
# swing (swing_rise, swing_fall). pincaps takes the mean over the vectors
# of a pin.
proc ::zilk::capacitance::vector_caps {view layout results} {
    set cell [dict get $view cell]
    set high [dict get $view high]
    if {![llength $layout]} {
        error "$cell: no vector to give a figure for" {} {ZILK AUDIT}
    }
    set swings [dict create swing_rise $high swing_fall $high \
        rise [expr {[::zilk::deck::threshold $view rise] * $high}] \
        fall [expr {(1.0 - [::zilk::deck::threshold $view fall]) * $high}]]
    set figures {}
    foreach copy $layout {
        set pin [dict get $copy pin]
        set job [dict get $copy job]
        if {![dict exists $results $job]} {
            error "$cell pin $pin: no results from $job" {} {ZILK AUDIT}
        }
        set figure [dict create pin $pin side [dict get $copy side]]
        foreach kind {rise fall swing_rise swing_fall} {
            set edge [lindex [split $kind _] end]
            if {![dict exists $copy $kind]} {
                error "$cell pin $pin: the layout of $job names no $kind charge" {} {ZILK AUDIT}
            }
            set name [dict get $copy $kind]
            if {![dict exists $results $job $name]} {
                error "$cell pin $pin: $job printed no $name" {} {ZILK AUDIT}
            }
            set charge [dict get $results $job $name]
            if {![::zilk::statistics::finite $charge]} {
                error "$cell pin $pin: $edge charge $name \"$charge\" is not a number" {} {ZILK AUDIT}
            }
            # The source's branch current is negative while it charges the pin
            set value [expr {($edge eq "rise" ? -1.0 : 1.0) * $charge / [dict get $swings $kind]}]
            if {$value <= 0} {
                error "$cell pin $pin[string trimright " [::zilk::deck::label [dict get $copy side]]"]: $edge charge $name has the wrong sign ($value F)" {} {ZILK AUDIT}
            }
            dict set figure $kind $value
        }
        lappend figures $figure
    }
    return $figures
}
