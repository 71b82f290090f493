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

# The figures of each pin and edge that vector_caps gives
variable ::zilk::capacitance::kinds {
    rise fall threshold_rise threshold_fall slew_rise slew_fall swing_rise swing_fall
}

# Capacitance of each pin and edge, the mean over the vectors of the other
# inputs, of each kind that vector_caps gives: rise and fall, which the
# Liberty gets, their two parts and the figures over the whole swing.
# RESULTS holds each job's results under the job's name.
proc ::zilk::capacitance::pincaps {view layout results} {
    variable kinds
    set figures [dict create]
    if {[llength $layout]} {
        foreach figure [vector_caps $view $layout $results] {
            foreach kind $kinds {
                dict lappend figures [list [dict get $figure pin] $kind] [dict get $figure $kind]
            }
        }
    }
    set caps [dict create]
    foreach key [dict keys $figures] {
        lassign $key pin kind
        dict set caps $pin $kind [::zilk::statistics::mean [dict get $figures $key]]
    }
    dict for {pin figure} $caps {
        dict set caps $pin mean [expr {([dict get $figure rise] + [dict get $figure fall]) / 2.0}]
    }
    return $caps
}

# Capacitance from an AC run of one pin: at each bias the capacitance is
# Im(I) / (2 pi f) of the current into the pin, and its integral over the
# bias is the charge between DC states. Returns the figure over the whole
# swing (swing) and, for each edge, the charge up to its delay threshold
# over the swing to it (threshold_rise, threshold_fall), the charge between
# its slew thresholds over the span between them (slew_rise, slew_fall) and
# the written figure made of the two as vector_caps makes it (rise, fall).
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
    set level [list apply {{low high share} { expr {$low + $share * ($high - $low)} }} $low $high]
    set figures [dict create swing [list $low $high]]
    dict set figures threshold_rise [list $low [{*}$level [::zilk::deck::threshold $view rise]]]
    dict set figures threshold_fall [list [{*}$level [::zilk::deck::threshold $view fall]] $high]
    foreach edge {rise fall} {
        # crossings fails on thresholds that are missing or out of order
        ::zilk::deck::crossings $view $edge
        dict set figures slew_$edge [list [{*}$level [::zilk::deck::threshold $view $edge lower]] \
            [{*}$level [::zilk::deck::threshold $view $edge upper]]]
    }
    dict for {kind span} $figures {
        lassign $span from to
        set charge [::zilk::statistics::trapezoid [clip $points $from $to]]
        if {$charge <= 0} {
            error "$cell: the AC charge from [format %.4g $from] to [format %.4g $to] V is not positive ($charge C)" {} {ZILK AUDIT}
        }
        dict set figures $kind [expr {$charge / ($to - $from)}]
    }
    foreach edge {rise fall} {
        dict set figures $edge [written [dict get $figures threshold_$edge] [dict get $figures slew_$edge]]
    }
    return $figures
}

# The written capacitance of an edge from its two parts: THRESHOLD, the
# charge up to the delay threshold over the swing to it, which sets the
# delay of the net's driver, and SLEW, the charge between the slew
# thresholds over the span between them, which sets the slew that the
# driver hands on, weighted by pincap_slew_share
proc ::zilk::capacitance::written {threshold slew} {
    set share [::zilk::spec::get pincap_slew_share]
    # A plain decimal only: Tcl would read 0x1 as a number
    if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $share] || !($share >= 0.0 && $share <= 1.0)} {
        error "pincap_slew_share \"$share\" is not a share between 0 and 1" {} {ZILK AUDIT}
    }
    return [expr {(1.0 - $share) * $threshold + $share * $slew}]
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
# layout order. For each edge: the charge up to the delay threshold over the
# swing to it (threshold_rise, threshold_fall), the charge between the slew
# thresholds over the span between them (slew_rise, slew_fall), the written
# figure made of the two (rise, fall, see written) and the charge over the
# whole swing (swing_rise, swing_fall). pincaps takes the mean over the
# vectors of a pin.
proc ::zilk::capacitance::vector_caps {view layout results} {
    set cell [dict get $view cell]
    set high [dict get $view high]
    if {![llength $layout]} {
        error "$cell: no vector to give a figure for" {} {ZILK AUDIT}
    }
    set spans [dict create]
    foreach edge {rise fall} {
        set crossings [::zilk::deck::crossings $view $edge]
        dict set spans threshold_$edge [expr {[dict get $crossings threshold] * $high}]
        dict set spans slew_$edge [expr {([dict get $crossings far] - [dict get $crossings near]) * $high}]
        dict set spans swing_$edge $high
    }
    set figures {}
    foreach copy $layout {
        set pin [dict get $copy pin]
        set job [dict get $copy job]
        if {![dict exists $results $job]} {
            error "$cell pin $pin: no results from $job" {} {ZILK AUDIT}
        }
        set where [string trimright " [::zilk::deck::label [dict get $copy side]]"]
        set figure [dict create pin $pin side [dict get $copy side]]
        foreach edge {rise fall} {
            # The source's branch current is negative while it charges the pin
            set sign [expr {$edge eq "rise" ? -1.0 : 1.0}]
            set charges [dict create]
            foreach level {threshold near far swing} {
                set key ${level}_$edge
                if {![dict exists $copy $key]} {
                    error "$cell pin $pin: the layout of $job names no $key charge" {} {ZILK AUDIT}
                }
                set name [dict get $copy $key]
                if {![dict exists $results $job $name]} {
                    error "$cell pin $pin: $job printed no $name" {} {ZILK AUDIT}
                }
                set charge [dict get $results $job $name]
                if {![::zilk::statistics::finite $charge]} {
                    error "$cell pin $pin: $edge charge $name \"$charge\" is not a number" {} {ZILK AUDIT}
                }
                dict set charges $level [expr {$sign * $charge}]
            }
            set values [dict create \
                threshold [expr {[dict get $charges threshold] / [dict get $spans threshold_$edge]}] \
                slew [expr {([dict get $charges far] - [dict get $charges near]) / [dict get $spans slew_$edge]}] \
                swing [expr {[dict get $charges swing] / [dict get $spans swing_$edge]}]]
            dict for {kind value} $values {
                if {$value <= 0} {
                    set what [expr {$kind eq "slew" ? "$edge charge between the slew thresholds" : "$edge charge [dict get $copy ${kind}_$edge]"}]
                    error "$cell pin $pin$where: $what has the wrong sign ($value F)" {} {ZILK AUDIT}
                }
                dict set figure ${kind}_$edge $value
            }
            dict set figure $edge [written [dict get $values threshold] [dict get $values slew]]
        }
        lappend figures $figure
    }
    return $figures
}
