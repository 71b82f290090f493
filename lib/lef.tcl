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

# Routing layers of a tech LEF
proc ::zilk::lef::layers {file} {
    set layers {}
    set names {}
    foreach section [sections $file] {
        lassign $section keyword name line body
        switch -- $keyword {
            UNITS { units $file $body }
            LAYER {
                set layer [routing $file $line $name $body]
                if {[dict size $layer] == 0} continue
                if {$name in $names} {
                    error "$file:$line: second routing LAYER $name" {} {ZILK LEF}
                }
                lappend names $name
                lappend layers $layer
            }
        }
    }

    if {[llength $layers] == 0} {
        error "$file: no ROUTING layer" {} {ZILK LEF}
    }
    return $layers
}

# Database units per micrometre, from UNITS DATABASE MICRONS
proc ::zilk::lef::database {file} {
    set found {}
    foreach section [sections $file] {
        lassign $section keyword name line body
        if {$keyword ne "UNITS"} continue
        foreach statement $body {
            lassign $statement at words
            if {[string toupper [lrange $words 0 1]] ne "DATABASE MICRONS"} continue
            set value [lrange $words 2 end]
            if {[llength $value] != 1 || ![regexp {^[1-9][0-9]*$} [lindex $value 0]]} {
                error "$file:$at: garbled UNITS DATABASE MICRONS \"[join $value]\"" {} {ZILK LEF}
            }
            if {[llength $found]} {
                error "$file:$at: second UNITS DATABASE MICRONS, the first on line [lindex $found 0]" {} {ZILK LEF}
            }
            set found [list $at [lindex $value 0]]
        }
    }
    if {![llength $found]} {
        error "$file: no UNITS DATABASE MICRONS" {} {ZILK LEF}
    }
    return [lindex $found 1]
}

# The LAYER and UNITS blocks of a LEF in file order, each as
# {keyword name line statements}, with every other block stepped over
proc ::zilk::lef::sections {file} {
    if {![file readable $file]} {
        error "$file: cannot read the LEF" {} {ZILK LEF}
    }
    set tokens [tokens $file]
    set count [llength $tokens]

    set sections {}
    set index 0
    while {$index < $count} {
        lassign [lindex $tokens $index] line word
        set keyword [string toupper $word]
        set name [lindex $tokens [expr {$index + 1}] 1]
        switch -- $keyword {
            LAYER {
                incr index 2
                lappend sections [list LAYER $name $line [block $file $tokens index $line "LAYER $name" $name]]
            }
            UNITS {
                incr index
                lappend sections [list UNITS UNITS $line [block $file $tokens index $line UNITS UNITS]]
            }
            PROPERTYDEFINITIONS - SPACING {
                incr index
                skip $file $tokens index $line $keyword $keyword
            }
            VIA - VIARULE - SITE - MACRO - NONDEFAULTRULE - ARRAY {
                incr index 2
                skip $file $tokens index $line "$keyword $name" $name
            }
            BEGINEXT {
                while {$index < $count && [string toupper [lindex $tokens $index 1]] ne "ENDEXT"} {
                    incr index
                }
                incr index
            }
            END {
                if {[string toupper $name] eq "LIBRARY"} break
                incr index 2
            }
            default {
                statement $tokens index
            }
        }
    }
    return $sections
}

proc ::zilk::lef::layer {layers name} {
    foreach layer $layers {
        if {[dict get $layer layer] eq $name} {
            return $layer
        }
    }
    set names [lmap layer $layers {dict get $layer layer}]
    error "no routing layer $name, only [join $names {, }]" {} {ZILK LEF}
}

# Words of the file as {line word} pairs, comments dropped. A quoted string is
# one word because LEF58 properties carry semicolons inside their quotes.
proc ::zilk::lef::tokens {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel

    set tokens {}
    set line 1
    set position 0
    foreach span [regexp -all -indices -inline {"[^"]*"|#[^\n]*|;|"|[^\s;#"]+} $text] {
        lassign $span first last
        incr line [regexp -all {\n} [string range $text $position [expr {$first - 1}]]]
        set position $first
        set word [string range $text $first $last]
        if {[string index $word 0] eq "#"} continue
        if {$word eq "\""} {
            error "$file:$line: quoted string without its closing quote" {} {ZILK LEF}
        }
        lappend tokens [list $line $word]
    }
    return $tokens
}

# Next statement as {line words}, without its semicolon. END takes no
# semicolon, so its statement is END and the one word after it.
proc ::zilk::lef::statement {tokens indexVariable} {
    upvar 1 $indexVariable index
    set count [llength $tokens]
    if {$index >= $count} {
        return {}
    }
    set line [lindex $tokens $index 0]
    if {[string toupper [lindex $tokens $index 1]] eq "END"} {
        set words [list END [lindex $tokens [expr {$index + 1}] 1]]
        incr index 2
        return [list $line $words]
    }
    set words {}
    while {$index < $count} {
        set word [lindex $tokens $index 1]
        incr index
        if {$word eq ";"} break
        lappend words $word
    }
    return [list $line $words]
}

# Statements of a block up to its END
proc ::zilk::lef::block {file tokens indexVariable line title closing} {
    upvar 1 $indexVariable index
    set body {}
    while 1 {
        set statement [statement $tokens index]
        if {[llength $statement] == 0} {
            error "$file:$line: $title has no END $closing" {} {ZILK LEF}
        }
        lassign $statement at words
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq "END"} {
            if {[lindex $words 1] ne $closing} {
                error "$file:$at: END [lindex $words 1] inside $title" {} {ZILK LEF}
            }
            return $body
        }
        if {$keyword eq "LAYER" && [string match "LAYER *" $title]} {
            error "$file:$line: $title has no END $closing before line $at" {} {ZILK LEF}
        }
        lappend body $statement
    }
}

# Step over a block whose contents are not read
proc ::zilk::lef::skip {file tokens indexVariable line title closing} {
    upvar 1 $indexVariable index
    set count [llength $tokens]
    while {$index < $count} {
        set word [lindex $tokens $index 1]
        incr index
        if {[string toupper $word] eq "END" && [lindex $tokens $index 1] eq $closing} {
            incr index
            return
        }
    }
    error "$file:$line: $title has no END $closing" {} {ZILK LEF}
}

proc ::zilk::lef::number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# Only picofarads and ohms at a factor of 1 are read
proc ::zilk::lef::units {file body} {
    foreach statement $body {
        lassign $statement at words
        set label [string toupper [lrange $words 0 1]]
        if {$label ni {{CAPACITANCE PICOFARADS} {RESISTANCE OHMS}}} continue
        set factor [lrange $words 2 end]
        if {[llength $factor] != 1 || ![number [lindex $factor 0]]} {
            error "$file:$at: garbled UNITS $label \"[join $factor]\"" {} {ZILK LEF}
        }
        set factor [lindex $factor 0]
        if {$factor != 1} {
            error "$file:$at: UNITS $label $factor is not handled, only 1 is" {} {ZILK LEF}
        }
    }
}

# Wire values of one LAYER block, or an empty dict when it is not ROUTING.
# Only a WIDTH statement with one value is the layer's width, because the
# rows of a SPACINGTABLE also begin with WIDTH.
proc ::zilk::lef::routing {file line name body} {
    set keys {
        width_um        WIDTH
        rpersq          {RESISTANCE RPERSQ}
        cpersqdist      {CAPACITANCE CPERSQDIST}
        edgecapacitance EDGECAPACITANCE
    }

    set type ""
    set found {}
    set spacings {}
    set directions {}
    foreach statement $body {
        lassign $statement at words
        switch -- [string toupper [lindex $words 0]] {
            TYPE {
                set type [string toupper [lindex $words 1]]
                continue
            }
            DIRECTION {
                lappend directions [list $at [lrange $words 1 end]]
                continue
            }
            SPACING {
                if {[llength $words] == 2} {
                    lappend spacings [list $at SPACING [lindex $words 1]]
                }
                continue
            }
            SPACINGTABLE {
                if {[string toupper [lindex $words 1]] eq "PARALLELRUNLENGTH"} {
                    lappend spacings [list $at SPACINGTABLE [lrange $words 2 end]]
                }
                continue
            }
        }
        dict for {key label} $keys {
            set size [llength $label]
            if {[string toupper [lrange $words 0 [expr {$size - 1}]]] ne $label} continue
            set value [lrange $words $size end]
            if {$key eq "width_um" && [llength $value] != 1} continue
            lappend found [list $key $label $at $value]
        }
    }
    if {$type ne "ROUTING"} {
        return {}
    }

    # Values
    set values [dict create]
    foreach entry $found {
        lassign $entry key label at value
        if {[dict exists $values $key]} {
            error "$file:$at: second $label in LAYER $name" {} {ZILK LEF}
        }
        if {[llength $value] != 1 || ![number [lindex $value 0]]} {
            error "$file:$at: garbled $label \"[join $value]\" in LAYER $name" {} {ZILK LEF}
        }
        dict set values $key [expr {double([lindex $value 0])}]
    }
    dict for {key label} $keys {
        if {![dict exists $values $key]} {
            error "$file:$line: routing LAYER $name has no $label" {} {ZILK LEF}
        }
    }
    set width [dict get $values width_um]
    if {$width <= 0} {
        error "$file:$line: WIDTH of LAYER $name is not above zero" {} {ZILK LEF}
    }

    # Per micrometre of wire, pF to F
    set layer [dict create layer $name line $line]
    dict for {key label} $keys {
        dict set layer $key [dict get $values $key]
    }
    dict set layer r_ohm_per_um [expr {[dict get $values rpersq] / $width}]
    dict set layer c_f_per_um [expr {([dict get $values cpersqdist] * $width
        + 2 * [dict get $values edgecapacitance]) * 1e-12}]

    dict set layer spacing_um [spacing $file $name $spacings]
    dict set layer direction [direction $file $name $directions]
    return $layer
}

# Least spacing of two wires of the least width along a long parallel run:
# the largest plain SPACING, and the last column of the first WIDTH row of
# each SPACINGTABLE PARALLELRUNLENGTH. SPACING statements with further
# keywords (RANGE, ENDOFLINE and the like) are other rules and are passed
# over. Empty when the layer has neither.
proc ::zilk::lef::spacing {file name entries} {
    set spacing ""
    foreach entry $entries {
        lassign $entry at kind words
        if {$kind eq "SPACING"} {
            if {![number $words]} {
                error "$file:$at: garbled SPACING \"$words\" in LAYER $name" {} {ZILK LEF}
            }
            set value $words
        } else {
            set value [table_spacing $file $at $name $words]
        }
        if {$spacing eq "" || $value > $spacing} {
            set spacing [expr {double($value)}]
        }
    }
    return $spacing
}

# First WIDTH row of a SPACINGTABLE PARALLELRUNLENGTH, given the words after
# PARALLELRUNLENGTH: one spacing for each run length after the row's width
proc ::zilk::lef::table_spacing {file at name words} {
    set first [lsearch -exact [string toupper $words] WIDTH]
    set lengths [lrange $words 0 [expr {$first - 1}]]
    set rest [lrange $words [expr {$first + 1}] end]
    set next [lsearch -exact [string toupper $rest] WIDTH]
    set row [expr {$next < 0 ? $rest : [lrange $rest 0 [expr {$next - 1}]]}]

    set garbled [expr {$first < 1 || [llength $row] != [llength $lengths] + 1}]
    foreach word [concat $lengths $row] {
        if {![number $word]} { set garbled 1 }
    }
    if {$garbled} {
        error "$file:$at: garbled SPACINGTABLE PARALLELRUNLENGTH \"[join $words]\" in LAYER $name" {} {ZILK LEF}
    }
    return [lindex $row end]
}

proc ::zilk::lef::direction {file name entries} {
    if {![llength $entries]} {
        return ""
    }
    if {[llength $entries] > 1} {
        error "$file:[lindex $entries 1 0]: second DIRECTION in LAYER $name" {} {ZILK LEF}
    }
    lassign [lindex $entries 0] at words
    set value [string toupper [join $words]]
    if {$value ni {HORIZONTAL VERTICAL}} {
        error "$file:$at: DIRECTION \"[join $words]\" in LAYER $name is not HORIZONTAL or VERTICAL" {} {ZILK LEF}
    }
    return $value
}
