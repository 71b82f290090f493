package provide zilk::storage 1.0
package require zilk::logic

namespace eval ::zilk::storage {
    # Passes of the switch-level evaluation before it gives up
    variable limit 100
}

proc ::zilk::storage::Fail {message {code STORAGE}} {
    return -code error -errorcode [list ZILK $code] $message
}

proc ::zilk::storage::label {vector} {
    return [join [lmap {pin level} $vector {string cat $pin = $level}]]
}

# Supplies at or above half of the primary power level are power rails
proc ::zilk::storage::rails {view} {
    set high [dict get $view high]
    return [dict map {pin volts} [dict get $view supplies] {expr {$volts >= $high / 2.0 ? 1 : 0}}]
}

# Transistor kind from the model name, "" for parts that take no part
proc ::zilk::storage::kind {cell device} {
    set name [dict get $device name]
    if {[string tolower [string index $name 0]] in {r c d}} {
        return ""
    }
    set model [string tolower [dict get $device model]]
    if {[regexp {nfet|nmos} $model]} {
        set kind n
    } elseif {[regexp {pfet|pmos} $model]} {
        set kind p
    } else {
        Fail "$cell: device $name at line [dict get $device line] is no transistor (model [dict get $device model])"
    }
    if {[llength [dict get $device nodes]] != 4} {
        Fail "$cell: transistor $name at line [dict get $device line] has [llength [dict get $device nodes]] nodes, not 4"
    }
    return $kind
}

# Gates of the PMOS devices on channel paths from NODE up to a power rail,
# and of the NMOS devices on paths down to ground. A path runs through
# stack nodes only and ends at the first supply.
proc ::zilk::storage::Drivers {channel signal rails node} {
    set up {}
    set down {}
    set stack [list [list $node {} {} [list $node]]]
    while {[llength $stack]} {
        lassign [lindex $stack end] here pgates ngates seen
        set stack [lrange $stack 0 end-1]
        if {![dict exists $channel $here]} continue
        foreach edge [dict get $channel $here] {
            lassign $edge next kind gate
            if {$next in $seen} continue
            set p $pgates
            set n $ngates
            if {$kind eq "p"} { lappend p $gate } else { lappend n $gate }
            if {[dict exists $rails $next]} {
                if {[dict get $rails $next]} { lappend up {*}$p } else { lappend down {*}$n }
            } elseif {![dict exists $signal $next]} {
                lappend stack [list $next $p $n [linsert $seen end $next]]
            }
        }
    }
    return [list [lsort -unique $up] [lsort -unique $down]]
}

# Walk back from STARTS ({node polarity} pairs) through inverting functions
# and pass devices, level by level, to the first loop pair other than SKIP.
# The nodes of SKIP count as visited, so its own edges are left aside.
# Returns the pair as {node polarity node polarity}, or "" when none is reached.
proc ::zilk::storage::Trace {cell graph starts skip} {
    set inverting [dict get $graph inverting]
    set passes [dict get $graph passes]
    set pairs [dict get $graph pairs]
    set seen [dict create]
    foreach node [concat [dict keys $starts] $skip] { dict set seen $node 1 }
    set frontier $starts
    while {[llength $frontier]} {
        set found {}
        foreach {node polarity} $frontier {
            if {[dict exists $pairs $node] && $node ni $skip} {
                foreach pair [dict get $pairs $node] {
                    dict lappend found $pair [expr {$node eq [lindex $pair 0] ? $polarity : !$polarity}]
                }
            }
        }
        if {[dict size $found] > 1} {
            Fail "$cell: loops [join [dict keys $found] {, }] are reached at the same depth"
        }
        if {[dict size $found]} {
            set pair [lindex [dict keys $found] 0]
            set polarities [lsort -unique [dict get $found $pair]]
            if {[llength $polarities] > 1} {
                Fail "$cell: loop [join $pair] is reached with both polarities"
            }
            return [list [lindex $pair 0] $polarities [lindex $pair 1] [expr {!$polarities}]]
        }

        set next {}
        foreach {node polarity} $frontier {
            set edges {}
            if {[dict exists $inverting $node]} {
                foreach other [dict get $inverting $node] { lappend edges $other [expr {!$polarity}] }
            }
            if {[dict exists $passes $node]} {
                foreach other [dict get $passes $node] { lappend edges $other $polarity }
            }
            foreach {other level} $edges {
                if {![dict exists $seen $other]} { lappend next $other $level }
            }
        }
        foreach {node polarity} $next { dict set seen $node 1 }
        set frontier $next
    }
    return ""
}

# Stored bit of a loop from settled node values, "" when the loop holds none
proc ::zilk::storage::Bit {loop values} {
    set bits {}
    dict for {node polarity} $loop {
        if {![dict exists $values $node] || [dict get $values $node] ni {0 1}} { return "" }
        lappend bits [expr {[dict get $values $node] == $polarity}]
    }
    set bits [lsort -unique $bits]
    return [expr {[llength $bits] == 1 ? $bits : ""}]
}

# Transistors, channel graph, inverting functions, pass devices and the
# loop pairs of a cell's netlist, with the nodes that levels evaluates
proc ::zilk::storage::Graph {view} {
    set cell [dict get $view cell]
    set netlist [dict get $view netlist]
    set rails [rails $view]
    set inputs [dict get $view inputs]

    # Transistors and channel graph
    set devices {}
    set signal [dict create]
    set channel [dict create]
    set nodes {}
    foreach port [dict get $netlist ports] { dict set signal $port 1 }
    foreach device [dict get $netlist devices] {
        set kind [kind $cell $device]
        if {$kind eq ""} continue
        lassign [dict get $device nodes] drain gate source
        lappend devices [list [dict get $device name] $kind $drain $gate $source]
        dict set signal $gate 1
        dict lappend channel $drain [list $source $kind $gate]
        dict lappend channel $source [list $drain $kind $gate]
        foreach node [list $drain $source] {
            if {$node ni $nodes && ![dict exists $rails $node] && $node ni $inputs} { lappend nodes $node }
        }
    }
    if {![llength $devices]} {
        Fail "$cell: no transistors"
    }

    # Inverting functions, pass devices and loop pairs
    set inverting [dict create]
    dict for {node -} $signal {
        if {[dict exists $rails $node] || $node in $inputs} continue
        lassign [Drivers $channel $signal $rails $node] up down
        set gates {}
        foreach gate $up {
            if {$gate in $down && $gate ne $node} { lappend gates $gate }
        }
        if {[llength $gates]} { dict set inverting $node $gates }
    }
    set passes [dict create]
    foreach device $devices {
        lassign $device name kind drain gate source
        if {[dict exists $signal $drain] && [dict exists $signal $source]
                && ![dict exists $rails $drain] && ![dict exists $rails $source] && $drain ne $source} {
            dict lappend passes $drain $source
            dict lappend passes $source $drain
        }
    }
    set pairs [dict create]
    dict for {node gates} $inverting {
        foreach gate $gates {
            if {[string compare $node $gate] < 0 && [dict exists $inverting $gate]
                    && $node in [dict get $inverting $gate]} {
                dict lappend pairs $node [list $node $gate]
                dict lappend pairs $gate [list $node $gate]
            }
        }
    }
    return [dict create devices $devices rails $rails nodes $nodes \
        graph [dict create inverting $inverting passes $passes pairs $pairs]]
}

# Loop pairs of the netlist, each two nodes that invert each other. A cell
# with none is combinational, whatever its shipped Liberty says.
proc ::zilk::storage::loops {view} {
    set pairs {}
    dict for {node found} [dict get [Graph $view] graph pairs] {
        lappend pairs {*}$found
    }
    return [lsort -unique $pairs]
}

# Private keys for levels: devices {name kind drain gate source}, rails {pin 0|1}, nodes
proc ::zilk::storage::analyse {view} {
    set cell [dict get $view cell]
    set inputs [dict get $view inputs]
    set parts [Graph $view]
    set graph [dict get $parts graph]

    # Slave from every output, master behind the slave
    set traced {}
    foreach pin [dict get $view outputs] {
        set loop [Trace $cell $graph [list $pin 1] {}]
        if {$loop eq ""} {
            Fail "$cell: no storage loop pair behind output $pin"
        }
        dict set traced $pin $loop
    }
    if {![dict exists $traced Q]} {
        Fail "$cell: no output Q to give the stored bit its polarity"
    }
    set slave [dict get $traced Q]
    set outputs {}
    dict for {pin loop} $traced {
        if {[lsort [dict keys $loop]] ne [lsort [dict keys $slave]]} {
            Fail "$cell: output $pin reaches loop [dict keys $loop], output Q reaches [dict keys $slave]"
        }
        set first [lindex $loop 0]
        dict set outputs $pin [expr {[dict get $loop $first] == [dict get $slave $first] ? 1 : 0}]
    }
    set master [Trace $cell $graph $slave [dict keys $slave]]
    if {$master eq ""} {
        Fail "$cell: no master storage loop behind the slave loop [join [dict keys $slave]]"
    }

    set analysis [dict merge [dict create master $master slave $slave outputs $outputs] [dict remove $parts graph]]
    set kinds [dict create]
    foreach vector [::zilk::logic::vectors $inputs] {
        if {[catch {classify $view $analysis $vector} kind options]} {
            if {[dict get $options -errorcode] ne {ZILK UNDECIDED}} {
                return -options $options $kind
            }
            set kind ""
        }
        dict set kinds $vector $kind
    }

    set async [Asynchronous $cell $inputs $kinds]

    # Loop bits with the two loops seeded apart, asynchronous pins inactive
    set runs [dict create]
    dict for {vector -} $kinds {
        if {![Inactive $vector $async]} continue
        foreach {seed_master seed_slave} {0 1 1 0} {
            set values [dict get [levels $view $analysis $vector \
                [list master $seed_master slave $seed_slave]] nodes]
            dict set runs [list $vector $seed_master] [list [Bit $master $values] [Bit $slave $values]]
        }
    }
    lassign [Clock $cell $inputs $async $runs] clock holds
    dict set analysis clock $clock
    dict set analysis holds $holds
    dict set analysis async $async
    return $analysis
}

# Every asynchronous pin is at its inactive level
proc ::zilk::storage::Inactive {vector async} {
    dict for {pin level} $async {
        if {[dict get $vector $pin] == $level} { return 0 }
    }
    return 1
}

# Asynchronous pins from KINDS ({vector stored|forced|""}). An input is
# asynchronous when one level of it forces the outputs in every vector of
# the other inputs. Holding the other asynchronous pins inactive would change
# nothing, since a vector with one of them active is forced anyway, so no
# pin's role rests on another's. A set and a reset whose joint activity
# leaves the outputs undecided are missed this way, and the clock search
# then fails on the cell.
proc ::zilk::storage::Asynchronous {cell inputs kinds} {
    set async {}
    foreach pin $inputs {
        set levels {}
        foreach level {0 1} {
            set forcing 1
            dict for {vector kind} $kinds {
                if {[dict get $vector $pin] == $level && $kind ne "forced"} {
                    set forcing 0
                    break
                }
            }
            if {$forcing} { lappend levels $level }
        }
        if {[llength $levels] > 1} {
            Fail "$cell: input $pin forces the outputs at both levels"
        }
        if {[llength $levels]} { dict set async $pin $levels }
    }
    return $async
}

# Clock and the loop that holds at each of its levels, from RUNS
# ({{vector master-seed} {master-bit slave-bit}}, the slave seeded apart).
# At one level the slave keeps its seed while the master settles the same
# for both seeds, at the other the master keeps its seed and the slave
# takes it over.
proc ::zilk::storage::Clock {cell inputs async runs} {
    set clocks {}
    foreach pin $inputs {
        if {[dict exists $async $pin]} continue
        set roles {}
        foreach level {0 1} {
            set slave_holds 1
            set master_holds 1
            set followed {}
            dict for {key bits} $runs {
                lassign $key vector seed_master
                if {[dict get $vector $pin] != $level} continue
                lassign $bits bit_master bit_slave
                if {$bit_slave ne [expr {!$seed_master}]} { set slave_holds 0 }
                if {$bit_master ne $seed_master || $bit_slave ne $seed_master} { set master_holds 0 }
                dict lappend followed $vector $bit_master
            }
            dict for {vector bits} $followed {
                if {[llength $bits] != 2 || [lindex $bits 0] eq "" || [lindex $bits 0] ne [lindex $bits 1]} {
                    set slave_holds 0
                }
            }
            lappend roles [expr {$slave_holds && !$master_holds ? "slave" : $master_holds && !$slave_holds ? "master" : ""}]
        }
        if {[lsort $roles] eq {master slave}} {
            lappend clocks $pin [list 0 [lindex $roles 0] 1 [lindex $roles 1]]
        }
    }
    if {[llength $clocks] != 2} {
        Fail "$cell: [expr {[llength $clocks] / 2}] inputs decide which loop holds\
            ([join [dict keys $clocks]]), not exactly one"
    }
    return $clocks
}

proc ::zilk::storage::Check {view vector seeds} {
    set cell [dict get $view cell]
    set inputs [dict get $view inputs]
    if {[catch {dict size $vector}] || [lsort [dict keys $vector]] ne [lsort $inputs]
            || [llength $vector] != 2 * [llength $inputs]} {
        Fail "$cell: vector {$vector} does not give exactly the inputs $inputs"
    }
    dict for {pin level} $vector {
        if {$level ni {0 1}} { Fail "$cell: vector {$vector} gives $pin the level $level" }
    }
    if {[catch {dict size $seeds}] || [lsort [dict keys $seeds]] ne {master slave} || [llength $seeds] != 4
            || [dict get $seeds master] ni {0 1} || [dict get $seeds slave] ni {0 1}} {
        Fail "$cell: seeds {$seeds} are not {master BIT slave BIT}"
    }
}

# Switch-level evaluation of the cell at VECTOR from loops seeded with
# SEEDS. A pass recomputes every node from the values of the last one, and
# the evaluation ends at the first pass that changes nothing.
proc ::zilk::storage::levels {view analysis vector seeds} {
    variable limit
    set cell [dict get $view cell]
    Check $view $vector $seeds
    set driven [dict merge [dict get $analysis rails] $vector]
    set nodes [dict get $analysis nodes]
    set devices [dict get $analysis devices]
    set seeded {}
    foreach loop {master slave} {
        set bit [dict get $seeds $loop]
        dict for {node polarity} [dict get $analysis $loop] {
            dict set seeded $node [expr {$polarity ? $bit : !$bit}]
        }
    }
    set values {}
    foreach node $nodes {
        if {[dict exists $seeded $node]} { dict set values $node [dict get $seeded $node] }
    }

    for {set pass 1} {$pass <= $limit} {incr pass} {
        set next [Pass $devices $driven $values $nodes]
        if {$next eq $values} {
            set ports [dict get $view netlist ports]
            set settled {}
            dict for {node level} $values {
                if {$node ni $ports && $level ne "X"} { dict set settled $node $level }
            }
            set outputs {}
            foreach pin [dict get $view outputs] {
                dict set outputs $pin [expr {[dict exists $values $pin] ? [dict get $values $pin] : "X"}]
            }
            return [dict create nodes $settled outputs $outputs]
        }
        set values $next
    }
    Fail "$cell: [label $vector] with seeds {$seeds} does not settle in $limit passes"
}

# One pass: on transistors join nodes into groups, and a group takes the
# level of the driven nodes it reaches, X for both, or its old level
proc ::zilk::storage::Pass {devices driven values nodes} {
    set links {}
    set touches {}
    foreach device $devices {
        lassign $device name kind drain gate source
        if {[dict exists $driven $gate]} {
            set level [dict get $driven $gate]
        } elseif {[dict exists $values $gate]} {
            set level [dict get $values $gate]
        } else continue
        if {$level ne ($kind eq "n" ? 1 : 0)} continue
        set from_drain [dict exists $driven $drain]
        set from_source [dict exists $driven $source]
        if {$from_drain && $from_source} continue
        if {$from_drain} {
            dict lappend touches $source [dict get $driven $drain]
        } elseif {$from_source} {
            dict lappend touches $drain [dict get $driven $source]
        } else {
            dict lappend links $drain $source
            dict lappend links $source $drain
        }
    }

    set result {}
    set done {}
    foreach node $nodes {
        if {[dict exists $done $node]} continue
        dict set done $node 1
        set group [list $node]
        for {set i 0} {$i < [llength $group]} {incr i} {
            set here [lindex $group $i]
            if {![dict exists $links $here]} continue
            foreach other [dict get $links $here] {
                if {![dict exists $done $other]} {
                    dict set done $other 1
                    lappend group $other
                }
            }
        }
        set levels {}
        foreach member $group {
            if {[dict exists $touches $member]} { lappend levels {*}[dict get $touches $member] }
        }
        if {![llength $levels]} {
            foreach member $group {
                if {[dict exists $values $member]} { lappend levels [dict get $values $member] }
            }
        }
        set levels [lsort -unique $levels]
        if {![llength $levels]} continue
        set level [expr {[llength $levels] == 1 ? [lindex $levels 0] : "X"}]
        foreach member $group { dict set result $member $level }
    }

    set ordered {}
    foreach node $nodes {
        if {[dict exists $result $node]} { dict set ordered $node [dict get $result $node] }
    }
    return $ordered
}

# stored when the outputs follow the seeded bit, forced when both bits give
# the same known outputs
proc ::zilk::storage::classify {view analysis vector} {
    set cell [dict get $view cell]
    set stored 1
    set seen {}
    foreach bit {0 1} {
        set outputs [dict get [levels $view $analysis $vector [list master $bit slave $bit]] outputs]
        lappend seen $outputs
        dict for {pin polarity} [dict get $analysis outputs] {
            if {[dict get $outputs $pin] ne ($polarity ? $bit : !$bit)} { set stored 0 }
        }
    }
    if {$stored} {
        return stored
    }
    lassign $seen low high
    if {$low eq $high && "X" ni [dict values $low]} {
        return forced
    }
    Fail "$cell: at [label $vector] the outputs neither follow the stored bit nor are forced\
        (bit 0 gives [label $low], bit 1 gives [label $high])" UNDECIDED
}
