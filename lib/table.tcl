package provide zilk::table 1.0
package require zilk::statistics

namespace eval ::zilk::table {}

# A two-axis table: index_1, index_2 and one row of values for each index_1
# entry. Indices must rise strictly and every value must be a finite number.
proc ::zilk::table::check {table} {
    foreach key {index_1 index_2 values} {
        if {[catch {dict exists $table $key} present] || !$present} {
            error "table has no $key" {} {ZILK TABLE}
        }
    }
    foreach key {index_1 index_2} {
        set axis [dict get $table $key]
        if {[llength $axis] < 2} {
            error "$key has [llength $axis] points, a table needs 2 or more" {} {ZILK TABLE}
        }
        set previous ""
        foreach point $axis {
            if {![::zilk::statistics::finite $point]} {
                error "$key point \"$point\" is not a number" {} {ZILK TABLE}
            }
            if {$previous ne "" && $point <= $previous} {
                error "$key does not rise at $point" {} {ZILK TABLE}
            }
            set previous $point
        }
    }
    set rows [dict get $table values]
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        error "[llength $rows] rows of values for [llength [dict get $table index_1]] index_1 points" {} {ZILK TABLE}
    }
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != [llength [dict get $table index_2]]} {
            error "row $number has [llength $row] values for [llength [dict get $table index_2]] index_2 points" {} {ZILK TABLE}
        }
        foreach value $row {
            if {![::zilk::statistics::finite $value]} {
                error "row $number: value \"$value\" is not a number" {} {ZILK TABLE}
            }
        }
    }
    return $table
}

# Bilinear interpolation as OpenSTA does it inside a table: linear in each
# index between the two points that hold X and Y. A point outside the table
# is an error, because OpenSTA would extrapolate there.
proc ::zilk::table::bilinear {table x y} {
    check $table
    lassign [Interval [dict get $table index_1] $x index_1] i fx
    lassign [Interval [dict get $table index_2] $y index_2] j fy
    set rows [dict get $table values]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $fx) * (1 - $fy) * $v00 + (1 - $fx) * $fy * $v01
        + $fx * (1 - $fy) * $v10 + $fx * $fy * $v11}]
}

# The interval of AXIS that holds VALUE and the share of the way across it
proc ::zilk::table::Interval {axis value name} {
    if {![::zilk::statistics::finite $value]} {
        error "$name point \"$value\" is not a number" {} {ZILK TABLE}
    }
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$value < $first || $value > $last} {
        error "$name point $value is outside the table ($first to $last): it would be extrapolated" {} {ZILK TABLE OUTSIDE}
    }
    set count [llength $axis]
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$value < [lindex $axis [expr {$i + 1}]]} break
    }
    set low [lindex $axis $i]
    set high [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {double($value - $low) / ($high - $low)}]]
}
