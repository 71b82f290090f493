package provide zilk::lef 1.0

namespace eval ::zilk::lef {}

# SIZE of each named MACRO, as {width height} in micrometres
proc ::zilk::lef::sizes {file cells} {
    if {![file readable $file]} {
        error "$file: cannot read the LEF" {} {ZILK LEF}
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    set sizes [dict create]
    set macro ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO { set macro [lindex $words 1] }
            SIZE {
                if {$macro ni $cells} continue
                if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                    || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 3]]} {
                    error "$file:$number: garbled SIZE of $macro" {} {ZILK LEF}
                }
                if {[dict exists $sizes $macro]} {
                    error "$file:$number: second SIZE for $macro" {} {ZILK LEF}
                }
                dict set sizes $macro [list [lindex $words 1] [lindex $words 3]]
            }
            END {
                if {[lindex $words 1] eq $macro} { set macro "" }
            }
        }
    }
    foreach cell $cells {
        if {![dict exists $sizes $cell]} {
            error "$file: no MACRO $cell with a SIZE" {} {ZILK LEF}
        }
    }
    return $sizes
}

proc ::zilk::lef::area {size} {
    lassign $size width height
    return [expr {$width * $height}]
}
