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

# Verilog of a coupled wire: the wire of netlist, and a neighbour net on
# each side (a and b) with a driver and a load of its own, because OpenSTA
# warns of every coupling capacitor whose far net is not in the design
proc ::zilk::spef::coupled_netlist {path top cell input output} {
    foreach {what name} [list module $top cell $cell "input pin" $input "output pin" $output] {
        Identifier $what $name
    }
    set lines [list "module $top (in, out, a_in, a_out, b_in, b_out);" "  input in, a_in, b_in;" \
        "  output out, a_out, b_out;" "  wire w, a, b;" \
        "  $cell driver (.$input\(in), .$output\(w));" \
        "  $cell load (.$input\(w), .$output\(out));"]
    foreach net {a b} {
        lappend lines "  $cell ${net}_driver (.$input\(${net}_in), .$output\($net));" \
            "  $cell ${net}_load (.$input\($net), .$output\(${net}_out));"
    }
    lappend lines endmodule
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc ::zilk::spef::Values {values} {
    foreach value $values {
        if {![::zilk::statistics::finite $value] || $value < 0} {
            error "ladder value \"$value\" is not a number of 0 or more" {} {ZILK SPEF}
        }
    }
}

# Nodes of the ladder of NET, from the pin of its DRIVER to the pin of its
# LOAD, for COUNT resistances
proc ::zilk::spef::Nodes {net driver load count} {
    set nodes [list $driver]
    for {set k 1} {$k < $count} {incr k} { lappend nodes $net:$k }
    lappend nodes $load
    return $nodes
}

# Writes the nets of NETS to PATH, each a dict of name, pins ({pin
# direction} pairs), nodes, grounds (farads at each node), resistances
# (ohms from each node to the next) and couplings ({node far_node farads}).
# A coupling capacitor is listed under both of its nets.
proc ::zilk::spef::Write {path top header nets} {
    Identifier module $top
    set units [units $header]
    set csize [dict get $units capacitance si]
    set rsize [dict get $units resistance si]
    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"$top\"" "*DATE \"\"" {*VENDOR "zilk"} \
        {*PROGRAM "zilk wires"} {*VERSION "1.0"} {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]}]
    foreach {key quantity} {T_UNIT time C_UNIT capacitance R_UNIT resistance} {
        lappend lines "*$key [dict get $units $quantity count] [dict get $units $quantity name]"
    }
    lappend lines "*L_UNIT 1 HENRY"
    foreach net $nets {
        set couplings [dict get $net couplings]
        set total [expr {([::tcl::mathop::+ 0.0 {*}[dict get $net grounds]] \
            + [::tcl::mathop::+ 0.0 {*}[lmap coupling $couplings {lindex $coupling 2}]]) / $csize}]
        lappend lines "" "*D_NET [dict get $net name] [format %.9g $total]" "*CONN"
        foreach pin [dict get $net pins] {
            lappend lines "*I [join $pin]"
        }
        lappend lines "*CAP"
        set number 0
        foreach name [dict get $net nodes] capacitance [dict get $net grounds] {
            lappend lines "[incr number] $name [format %.9g [expr {$capacitance / $csize}]]"
        }
        foreach coupling $couplings {
            lassign $coupling near far capacitance
            lappend lines "[incr number] $near $far [format %.9g [expr {$capacitance / $csize}]]"
        }
        lappend lines "*RES"
        set number 0
        set nodes [dict get $net nodes]
        foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] resistance [dict get $net resistances] {
            lappend lines "[incr number] $from $to [format %.9g [expr {$resistance / $rsize}]]"
        }
        lappend lines "*END"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# SPEF of the net w of a wire's netlist: RESISTANCES in ohms from node k-1
# to node k, CAPACITANCES in farads at nodes 0 to n, node 0 the driver's
# OUTPUT pin and node n the load's INPUT pin
proc ::zilk::spef::write {path top input output resistances capacitances header} {
    set count [llength $resistances]
    if {$count < 1 || [llength $capacitances] != $count + 1} {
        error "a ladder needs 1 or more resistances and one capacitance more, not [llength $resistances] and [llength $capacitances]" {} {ZILK SPEF}
    }
    Values [concat $resistances $capacitances]
    set net [dict create name w pins [list [list driver:$output O] [list load:$input I]] \
        nodes [Nodes w driver:$output load:$input $count] grounds $capacitances resistances $resistances couplings {}]
    return [Write $path $top $header [list $net]]
}

# SPEF of a coupled wire of coupled_netlist: the net w as in write, its
# ground GROUNDS at each node, and COUPLINGS from each node of w to the same
# node of each neighbour net, a and b. Each neighbour has the ladder's
# resistances and OUTER to ground at each node.
proc ::zilk::spef::write_coupled {path top input output resistances grounds couplings outer header} {
    set count [llength $resistances]
    if {$count < 1} {
        error "a ladder needs 1 or more resistances, not $count" {} {ZILK SPEF}
    }
    foreach {what values} [list ground $grounds coupling $couplings "neighbour ground" $outer] {
        if {[llength $values] != $count + 1} {
            error "a ladder of $count resistances needs [expr {$count + 1}] $what capacitances, not [llength $values]" {} {ZILK SPEF}
        }
    }
    Values [concat $resistances $grounds $couplings $outer]
    set victim [Nodes w driver:$output load:$input $count]
    set nets {}
    set joined {}
    foreach side {a b} {
        set nodes [Nodes $side ${side}_driver:$output ${side}_load:$input $count]
        dict set joined $side [lmap near $victim far $nodes capacitance $couplings {list $near $far $capacitance}]
        lappend nets [dict create name $side pins [list [list ${side}_driver:$output O] [list ${side}_load:$input I]] \
            nodes $nodes grounds $outer resistances $resistances \
            couplings [lmap near $nodes far $victim capacitance $couplings {list $near $far $capacitance}]]
    }
    set net [dict create name w pins [list [list driver:$output O] [list load:$input I]] nodes $victim \
        grounds $grounds resistances $resistances couplings [concat [dict get $joined a] [dict get $joined b]]]
    return [Write $path $top $header [linsert $nets 0 $net]]
}

# The nets of a SPEF as written above: for each net its total resistance in
# ohms and ground capacitance in farads, its *D_NET total in farads, its
# count of resistors and grounded capacitors, its connections as {pin
# direction}, the nodes of its grounded capacitors, the node pairs of its
# resistors, and its coupling capacitors (their total, count and each as
# {node node farads}). Any line it can't place is an error.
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
                resistance 0.0 capacitance 0.0 resistors 0 capacitors 0 pins {} nodes {} pairs {} \
                coupling 0.0 couplers 0 couplings {}]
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
                if {[llength $fields] == 4 && [string is double -strict [lindex $fields 3]] && [lindex $fields 3] >= 0} {
                    set farads [expr {[lindex $fields 3] * [dict get $scale C]}]
                    dict with nets $net {
                        set coupling [expr {$coupling + $farads}]
                        incr couplers
                        lappend couplings [list [lindex $fields 1] [lindex $fields 2] $farads]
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

# The nets of a Verilog module as netlist and coupled_netlist write it: its
# ports and wires (nets), and the net on each instance pin as INSTANCE:PIN
# (pins). Any line it can't place is an error.
proc ::zilk::spef::verilog {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the netlist" {} {ZILK SPEF VERILOG}
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set nets {}
    set pins [dict create]
    set state start
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq ""} continue
        set where "$path:$number"
        if {$state eq "start" && [regexp {^module\s+\w+\s*\(([^)]*)\)\s*;$} $text]} {
            set state body
        } elseif {$state eq "body" && [regexp {^(input|output|wire)\s+([\w\s,]+);$} $text -> - names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {![regexp {^\w+$} $name] || $name in $nets} {
                    error "$where: net \"$name\" is no name or is declared twice" {} {ZILK SPEF VERILOG}
                }
                lappend nets $name
            }
        } elseif {$state eq "body" && [regexp {^(\w+)\s+(\w+)\s*\((.*)\)\s*;$} $text -> cell instance connections]} {
            foreach connection [split $connections ,] {
                if {![regexp {^\s*\.(\w+)\((\w+)\)\s*$} $connection -> pin net]} {
                    error "$where: cannot read the connection \"[string trim $connection]\"" {} {ZILK SPEF VERILOG}
                }
                if {$net ni $nets} {
                    error "$where: $instance pin $pin is on $net, which is not declared" {} {ZILK SPEF VERILOG}
                }
                dict set pins $instance:$pin $net
            }
        } elseif {$state eq "body" && $text eq "endmodule"} {
            set state end
        } else {
            error "$where: cannot read \"$text\"" {} {ZILK SPEF VERILOG}
        }
    }
    if {$state ne "end"} {
        error "$path: no endmodule" {} {ZILK SPEF VERILOG}
    }
    return [dict create nets $nets pins $pins]
}

