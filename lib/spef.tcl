package provide zilk::spef 1.0
package require zilk::liberty
package require zilk::statistics

namespace eval ::zilk::spef {
    # SPEF unit names and their size, largest first
    variable units {
        time {NS 1e-9 PS 1e-12}
        capacitance {PF 1e-12 FF 1e-15}
        resistance {KOHM 1e3 OHM 1.0}
    }
}

# SPEF units from a Liberty header: for time, capacitance and resistance a
# dict of the header line's count and name, and the size in SI
proc ::zilk::spef::units {header} {
    variable units
    set found [dict create]
    dict for {quantity names} $units {
        if {![dict exists $header scale $quantity]} {
            error "[dict get $header file]: library [dict get $header library] gives no $quantity unit, and the SPEF takes its units from it" {} {ZILK SPEF UNIT}
        }
        set scale [dict get $header scale $quantity]
        foreach {name size} $names {
            if {$scale >= $size * (1 - 1e-9)} break
        }
        dict set found $quantity [dict create count [format %.6g [expr {$scale / $size}]] name $name si $scale]
    }
    return $found
}

proc ::zilk::spef::Identifier {what name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$what \"$name\" is no plain identifier" {} {ZILK SPEF NAME}
    }
}

# Verilog of one wire: the driver from port in, the net w, the load's input
# and its output to port out
proc ::zilk::spef::netlist {path top cell input output} {
    foreach {what name} [list module $top cell $cell "input pin" $input "output pin" $output] {
        Identifier $what $name
    }
    set lines [list "module $top (in, out);" "  input in;" "  output out;" "  wire w;" \
        "  $cell driver (.$input\(in), .$output\(w));" \
        "  $cell load (.$input\(w), .$output\(out));" endmodule]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# SPEF of the net w of a wire's netlist: RESISTANCES in ohms from node k-1
# to node k, CAPACITANCES in farads at nodes 0 to n, node 0 the driver's
# OUTPUT pin and node n the load's INPUT pin
proc ::zilk::spef::write {path top input output resistances capacitances header} {
    Identifier module $top
    set count [llength $resistances]
    if {$count < 1 || [llength $capacitances] != $count + 1} {
        error "a ladder needs 1 or more resistances and one capacitance more, not [llength $resistances] and [llength $capacitances]" {} {ZILK SPEF}
    }
    foreach value [concat $resistances $capacitances] {
        if {![::zilk::statistics::finite $value] || $value < 0} {
            error "ladder value \"$value\" is not a number of 0 or more" {} {ZILK SPEF}
        }
    }
    set units [units $header]
    set node [list driver:$output]
    for {set k 1} {$k < $count} {incr k} { lappend node w:$k }
    lappend node load:$input
    set csize [expr {[dict get $units capacitance si]}]
    set rsize [expr {[dict get $units resistance si]}]

    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"$top\"" "*DATE \"\"" {*VENDOR "zilk"} \
        {*PROGRAM "zilk wires"} {*VERSION "1.0"} {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]}]
    foreach {key quantity} {T_UNIT time C_UNIT capacitance R_UNIT resistance} {
        lappend lines "*$key [dict get $units $quantity count] [dict get $units $quantity name]"
    }
    lappend lines "*L_UNIT 1 HENRY" ""
    set total [expr {[::tcl::mathop::+ {*}$capacitances] / $csize}]
    lappend lines "*D_NET w [format %.9g $total]" "*CONN" "*I driver:$output O" "*I load:$input I" "*CAP"
    set number 0
    foreach name $node capacitance $capacitances {
        lappend lines "[incr number] $name [format %.9g [expr {$capacitance / $csize}]]"
    }
    lappend lines "*RES"
    set number 0
    foreach from [lrange $node 0 end-1] to [lrange $node 1 end] resistance $resistances {
        lappend lines "[incr number] $from $to [format %.9g [expr {$resistance / $rsize}]]"
    }
    lappend lines "*END"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The nets of a SPEF as written above: for each net its total resistance in
# ohms and capacitance in farads, its *D_NET total in farads, its count of
# resistors and capacitors, its connections as {pin direction}, the nodes
# of its capacitors and the node pairs of its resistors. Any line it can't
# place is an error.
proc ::zilk::spef::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the SPEF" {} {ZILK SPEF READ}
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set scale [dict create]
    set sizes {NS 1e-9 PS 1e-12 PF 1e-12 FF 1e-15 KOHM 1e3 OHM 1.0 HENRY 1.0}
    set nets [dict create]
    set section header
    set net ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        set where "$path:$number"
        if {$text eq "" || [string match //* $text]} continue
        if {[regexp {^\*(T|C|R|L)_UNIT\s+(\S+)\s+(\S+)$} $text -> kind count name]} {
            if {$section ne "header" || ![string is double -strict $count] || $count <= 0
                    || ![dict exists $sizes $name]} {
                error "$where: bad unit line \"$text\"" {} {ZILK SPEF READ}
            }
            dict set scale $kind [expr {$count * [dict get $sizes $name]}]
            continue
        }
        if {[regexp {^\*(SPEF|DESIGN|DATE|VENDOR|PROGRAM|VERSION|DESIGN_FLOW|DIVIDER|DELIMITER|BUS_DELIMITER)(\s|$)} $text]} {
            if {$section ne "header"} {
                error "$where: header line \"$text\" after the first net" {} {ZILK SPEF READ}
            }
            continue
        }
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $text -> name total]} {
            if {$section ni {header end}} {
                error "$where: *D_NET $name before the *END of net $net" {} {ZILK SPEF READ}
            }
            foreach kind {T C R} {
                if {![dict exists $scale $kind]} {
                    error "$where: no *${kind}_UNIT before the first net" {} {ZILK SPEF READ}
                }
            }
            if {![string is double -strict $total] || $total < 0} {
                error "$where: *D_NET $name total \"$total\" is not a number of 0 or more" {} {ZILK SPEF READ}
            }
            if {[dict exists $nets $name]} {
                error "$where: net $name is given twice" {} {ZILK SPEF READ}
            }
            set net $name
            dict set nets $net [dict create total [expr {$total * [dict get $scale C]}] \
                resistance 0.0 capacitance 0.0 resistors 0 capacitors 0 pins {} nodes {} pairs {}]
            set section net
            continue
        }
        if {$text in {*CONN *CAP *RES}} {
            if {$section eq "header" || $section eq "end"} {
                error "$where: $text outside a net" {} {ZILK SPEF READ}
            }
            set section [string tolower [string range $text 1 end]]
            continue
        }
        if {$text eq "*END"} {
            if {$section eq "header" || $section eq "end"} {
                error "$where: *END outside a net" {} {ZILK SPEF READ}
            }
            set section end
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        switch -- $section {
            conn {
                if {[llength $fields] < 3 || [lindex $fields 0] ni {*I *P} || [lindex $fields 2] ni {I O B}} {
                    error "$where: bad connection \"$text\"" {} {ZILK SPEF READ}
                }
                dict with nets $net { lappend pins [lrange $fields 1 2] }
                continue
            }
            cap {
                if {[llength $fields] == 3 && [string is double -strict [lindex $fields 2]] && [lindex $fields 2] >= 0} {
                    dict with nets $net {
                        set capacitance [expr {$capacitance + [lindex $fields 2] * [dict get $scale C]}]
                        incr capacitors
                        lappend nodes [lindex $fields 1]
                    }
                    continue
                }
            }
            res {
                if {[llength $fields] == 4 && [string is double -strict [lindex $fields 3]] && [lindex $fields 3] >= 0} {
                    dict with nets $net {
                        set resistance [expr {$resistance + [lindex $fields 3] * [dict get $scale R]}]
                        incr resistors
                        lappend pairs [lrange $fields 1 2]
                    }
                    continue
                }
            }
        }
        error "$where: cannot read \"$text\"" {} {ZILK SPEF READ}
    }
    if {$section ne "end"} {
        error "$path:$number: [expr {$net eq "" ? "no net before the end of the file" : "net $net has no *END before the end of the file"}]" {} {ZILK SPEF READ}
    }
    return $nets
}

# Nodes and pins of a NET from read that no path of resistors joins to its
# driving pin, and the problem when it has not exactly one
proc ::zilk::spef::unreached {net} {
    set drivers [lmap pin [dict get $net pins] {expr {[lindex $pin 1] eq "O" ? [lindex $pin 0] : [continue]}}]
    if {[llength $drivers] != 1} {
        return [list "[llength $drivers] driving pins, not one"]
    }
    set neighbours [dict create]
    foreach pair [dict get $net pairs] {
        lassign $pair from to
        dict lappend neighbours $from $to
        dict lappend neighbours $to $from
    }
    set reached [dict create [lindex $drivers 0] 1]
    set frontier $drivers
    while {[llength $frontier]} {
        set frontier [lassign $frontier node]
        if {![dict exists $neighbours $node]} continue
        foreach next [dict get $neighbours $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend frontier $next
            }
        }
    }
    set lost {}
    foreach node [concat [lmap pin [dict get $net pins] {lindex $pin 0}] [dict get $net nodes] [concat {*}[dict get $net pairs]]] {
        if {![dict exists $reached $node] && $node ni $lost} { lappend lost $node }
    }
    return $lost
}
