package provide zilk::netlist 1.0

namespace eval ::zilk::netlist {
    variable texts [dict create]
}

proc ::zilk::netlist::text {file} {
    variable texts
    if {![dict exists $texts $file]} {
        if {![file readable $file]} {
            error "$file: cannot read the netlist" {} {ZILK NETLIST}
        }
        set channel [open $file]
        dict set texts $file [::read $channel]
        close $channel
    }
    return [dict get $texts $file]
}

# Logical lines of a SPICE file as {line-number text}, with + continuations joined
proc ::zilk::netlist::logical_lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {![llength $result]} continue
            lset result end 1 "[lindex $result end 1] $rest"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# One subcircuit: ports in order, devices, and its own text
proc ::zilk::netlist::read {file cell} {
    set lines [logical_lines [text $file]]
    set inside 0
    set devices {}
    set body {}
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set start $number
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                lappend body $line
            }
            continue
        }
        lappend body $line
        if {$first eq ".ends"} {
            if {![llength $devices]} {
                error "$file:$start: subcircuit $cell has no devices" {} {ZILK NETLIST}
            }
            return [dict create name $cell file $file line $start ports $ports \
                devices $devices text [join $body \n]]
        }
        if {$first eq "" || [string index $first 0] eq "*" || [string index $first 0] eq "$"} continue
        if {[string index $first 0] eq "."} {
            error "$file:$number: $first inside subcircuit $cell is not supported" {} {ZILK NETLIST}
        }
        lappend devices [device $file $number $words]
    }
    if {$inside} {
        error "$file:$start: subcircuit $cell has no .ends" {} {ZILK NETLIST}
    }
    error "$file: no subcircuit $cell" {} {ZILK NETLIST}
}

# A device line split into name, nodes, model and parameters
proc ::zilk::netlist::device {file number words} {
    set name [lindex $words 0]
    set plain {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend params $word
        } elseif {[llength $params]} {
            error "$file:$number: positional word \"$word\" after a parameter" {} {ZILK NETLIST}
        } else {
            lappend plain $word
        }
    }
    switch -- [string tolower [string index $name 0]] {
        x - m {
            set count [expr {[string tolower [string index $name 0]] eq "m" ? 4 : [llength $plain] - 1}]
            if {[llength $plain] != $count + 1 || $count < 1} {
                error "$file:$number: device $name has no model or wrong node count" {} {ZILK NETLIST}
            }
            set nodes [lrange $plain 0 end-1]
            set model [lindex $plain end]
        }
        r - c - d {
            if {[llength $plain] < 3} {
                error "$file:$number: device $name needs two nodes and a value or model" {} {ZILK NETLIST}
            }
            set nodes [lrange $plain 0 1]
            set model [join [lrange $plain 2 end]]
        }
        default {
            error "$file:$number: device $name is of a kind the audit does not inline" {} {ZILK NETLIST}
        }
    }
    return [dict create name $name nodes $nodes model $model params $params line $number]
}

# The devices of a cell inlined with every node and name given a suffix, so
# that several copies can share one deck. Ports map through PORTMAP.
proc ::zilk::netlist::inline {cell suffix portmap} {
    set lines {}
    set ports [dict get $cell ports]
    foreach device [dict get $cell devices] {
        set nodes {}
        foreach node [dict get $device nodes] {
            if {$node in $ports} {
                lappend nodes [dict get $portmap $node]
            } elseif {$node eq "0"} {
                lappend nodes 0
            } else {
                lappend nodes "${node}_$suffix"
            }
        }
        lappend lines [join [list "[dict get $device name]_$suffix" {*}$nodes \
            [dict get $device model] {*}[dict get $device params]]]
    }
    return [join $lines \n]
}
