package provide zilk::statistics 1.0

namespace eval ::zilk::statistics {}

# A number that is neither infinite nor NaN
proc ::zilk::statistics::finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {abs($value) < Inf}} less]} { return 0 }
    return $less
}

# Integral of a table of {x y} points, x rising, by the trapezoid rule
proc ::zilk::statistics::trapezoid {points} {
    if {[llength $points] < 2} {
        error "the trapezoid rule needs two points or more, not [llength $points]" {} {ZILK AUDIT}
    }
    set sum 0.0
    set previous ""
    foreach point $points {
        if {[llength $point] != 2} {
            error "point \"$point\" is not a pair" {} {ZILK AUDIT}
        }
        lassign $point x y
        foreach value [list $x $y] {
            if {![finite $value]} {
                error "point \"$point\": \"$value\" is not a number" {} {ZILK AUDIT}
            }
        }
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {$x <= $x0} {
                error "point \"$point\" does not follow $x0" {} {ZILK AUDIT}
            }
            set sum [expr {$sum + ($x - $x0) * ($y + $y0) / 2.0}]
        }
        set previous $point
    }
    return $sum
}

proc ::zilk::statistics::mean {values} {
    if {![llength $values]} { error "mean of no values" {} {ZILK AUDIT} }
    return [expr {[::tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

proc ::zilk::statistics::median {values} {
    set count [llength $values]
    if {!$count} { error "median of no values" {} {ZILK AUDIT} }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Indices of the greatest and the least value: the worst and the best state
proc ::zilk::statistics::extremes {values} {
    if {![llength $values]} { error "worst and best of no values" {} {ZILK AUDIT} }
    set worst 0
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $worst]} { set worst $index }
        if {$value < [lindex $values $best]} { set best $index }
        incr index
    }
    return [list $worst $best]
}

# Error of a shipped figure against the measured one, in percent of the shipped
proc ::zilk::statistics::error_pct {shipped measured} {
    if {$shipped == 0} {
        return [expr {$measured == 0 ? 0.0 : Inf}]
    }
    return [expr {100.0 * ($measured - $shipped) / $shipped}]
}
