package provide zilk::deck 1.0
package require zilk::spec
package require zilk::netlist

namespace eval ::zilk::deck {
    variable folder [file normalize [file join [file dirname [info script]] .. decks]]
}

proc ::zilk::deck::template {name} {
    variable folder
    set path [file join $folder $name.sp]
    if {![file readable $path]} {
        error "no deck template $path" {} {ZILK DECK}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Every placeholder filled, and every value used
proc ::zilk::deck::fill {text values} {
    foreach key [dict keys $values] {
        if {[string first "{{$key}}" $text] < 0} {
            error "deck template has no placeholder {{$key}}" {} {ZILK DECK}
        }
    }
    set map {}
    dict for {key value} $values {
        lappend map "{{$key}}" $value
    }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Z_]+)\}\}} $text -> missing]} {
        error "deck placeholder {{$missing}} was not filled" {} {ZILK DECK}
    }
    return $text
}

proc ::zilk::deck::models_line {kit} {
    return ".lib \"[dict get $kit models file]\" [dict get $kit models section]"
}

proc ::zilk::deck::number {value} {
    return [format %.10g $value]
}

# Result names are lower case, as ngspice prints them
proc ::zilk::deck::result_name {args} {
    return [string tolower [join $args _]]
}

proc ::zilk::deck::level {view pin bit} {
    return [expr {$bit ? [dict get $view high] : 0.0}]
}

proc ::zilk::deck::options {options} {
    return [dict create GMIN [dict get $options gmin] ABSTOL [dict get $options abstol] \
        VNTOL [dict get $options vntol] RELTOL [dict get $options reltol] \
        ITERATIONS [::zilk::spec::get leakage_iterations]]
}

# Form A: the cell once, every input vector through alter and op. A cell
# with three-state outputs gets two more copies, with those outputs held
# at the supply (high) and at ground (low), altered in step with the first.
proc ::zilk::deck::leakage_a {view states options} {
    set sources {}
    dict for {pin volts} [dict get $view supplies] {
        lappend sources "V_$pin $pin 0 DC [number $volts]"
    }
    set first [lindex $states 0]
    foreach pin [dict get $view inputs] {
        lappend sources "V_$pin $pin 0 DC [number [level $view $pin [dict get $first $pin]]]"
    }

    # Held copies
    set tristate [held_outputs $view]
    set holds [expr {[llength $tristate] ? {high low} : {}}]
    set held {}
    foreach hold $holds {
        set rail [expr {$hold eq "high" ? [dict get $view high] : 0.0}]
        lappend held "* three-state outputs held $hold"
        lappend held "X_$hold [join [lmap port [dict get $view netlist ports] {string cat $port _ $hold}]] [dict get $view cell]"
        dict for {pin volts} [dict get $view supplies] {
            lappend held "V_${hold}_$pin ${pin}_$hold 0 DC [number $volts]"
        }
        foreach pin [dict get $view inputs] {
            lappend held "V_${hold}_$pin ${pin}_$hold 0 DC [number [level $view $pin [dict get $first $pin]]]"
        }
        foreach pin $tristate {
            lappend held "V_${hold}_$pin ${pin}_$hold 0 DC [number $rail]"
        }
    }

    set lines {}
    set expects {}
    set index 0
    foreach state $states {
        foreach pin [dict get $view inputs] {
            lappend lines "alter v_$pin dc = [number [level $view $pin [dict get $state $pin]]]"
            foreach hold $holds {
                lappend lines "alter v_${hold}_$pin dc = [number [level $view $pin [dict get $state $pin]]]"
            }
        }
        lappend lines op
        set names {}
        foreach pin [dict get $view outputs] {
            set name [result_name s$index v $pin]
            lappend lines "let $name = v($pin)"
            lappend names $name
        }
        # Current into the cell is the negative of the source's branch current
        foreach pin [concat [dict keys [dict get $view supplies]] [dict get $view inputs]] {
            set name [result_name s$index i $pin]
            lappend lines "let $name = -v_$pin#branch"
            lappend names $name
        }
        foreach hold $holds {
            foreach pin [concat [dict keys [dict get $view supplies]] [dict get $view inputs] $tristate] {
                set name [result_name s$index $hold i $pin]
                lappend lines "let $name = -v_${hold}_$pin#branch"
                lappend names $name
            }
        }
        lappend lines "print [join $names]"
        lappend expects {*}$names
        incr index
    }

    set deck [fill [template leakage_a] [dict merge [options $options] [dict create \
        CELL [dict get $view cell] CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] SUBCKT [dict get $view netlist text] \
        PORTS [join [dict get $view netlist ports]] SOURCES [join $sources \n] \
        HELD [join $held \n] STATES [join $lines \n]]]]
    return [list $deck $expects]
}

# The outputs that are tested for Z
proc ::zilk::deck::held_outputs {view} {
    if {![dict exists $view tristate]} { return {} }
    return [dict get $view tristate]
}

# Form B: one inlined copy a state, each terminal fed through its own 0 V
# ammeter, the copies numbered from FIRST. HOLDS gives for each state how
# its three-state outputs are met: open, or held high or low by a source
# that is metered like a supply.
proc ::zilk::deck::leakage_b {view states options {first 0} {holds ""} {nodesets ""}} {
    if {$holds eq ""} { set holds [lrepeat [llength $states] open] }
    if {$nodesets eq ""} { set nodesets [lrepeat [llength $states] {}] }
    if {[llength $nodesets] != [llength $states]} {
        error "[llength $nodesets] nodeset lists for [llength $states] form B states" {} {ZILK DECK}
    }
    if {[llength $holds] != [llength $states]} {
        error "[llength $holds] holds for [llength $states] form B states" {} {ZILK DECK}
    }
    set tristate [held_outputs $view]
    set copies {}
    set prints {}
    set expects {}
    set index $first
    foreach state $states hold $holds nodes $nodesets {
        if {$hold ni {open high low}} {
            error "form B hold \"$hold\" is not open, high or low" {} {ZILK DECK}
        }
        if {$hold ne "open" && ![llength $tristate]} {
            error "[dict get $view cell] has no three-state output to hold $hold" {} {ZILK DECK}
        }
        set suffix [expr {$hold eq "open" ? "s$index" : "s${index}_$hold"}]
        set portmap {}
        foreach pin [dict get $view netlist ports] {
            dict set portmap $pin "${pin}_$suffix"
        }
        lappend copies [expr {$hold eq "open" ? "* state $index" : "* state $index, three-state outputs held $hold"}]
        lappend copies [::zilk::netlist::inline [dict get $view netlist] $suffix $portmap]
        dict for {node bit} $nodes {
            if {$bit ni {0 1}} {
                error "[dict get $view cell] node $node: nodeset level \"$bit\" is not 0 or 1" {} {ZILK DECK}
            }
            lappend copies ".nodeset v(${node}_$suffix)=[number [expr {$bit ? [dict get $view high] : 0.0}]]"
        }
        set driven [dict get $view supplies]
        foreach pin [dict get $view inputs] {
            dict set driven $pin [level $view $pin [dict get $state $pin]]
        }
        if {$hold ne "open"} {
            foreach pin $tristate {
                dict set driven $pin [expr {$hold eq "high" ? [dict get $view high] : 0.0}]
            }
        }
        set names {}
        dict for {pin volts} $driven {
            lappend copies "VS_${pin}_$suffix ${pin}_${suffix}_src 0 DC [number $volts]"
            lappend copies "VM_${pin}_$suffix ${pin}_${suffix}_src ${pin}_$suffix DC 0"
            set name [result_name $suffix i $pin]
            lappend prints "let $name = vm_${pin}_$suffix#branch"
            lappend names $name
        }
        foreach pin [dict get $view outputs] {
            if {[dict exists $driven $pin]} continue
            set name [result_name $suffix v $pin]
            lappend prints "let $name = v(${pin}_$suffix)"
            lappend names $name
        }
        lappend prints "print [join $names]"
        lappend expects {*}$names
        incr index
    }

    set deck [fill [template leakage_b] [dict merge [options $options] [dict create \
        CELL [dict get $view cell] CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] COPIES [join $copies \n] PRINTS [join $prints \n]]]]
    return [list $deck $expects]
}

# Input capacitance: one copy for each of PINS and each vector of the other
# inputs, all in one transient, numbered from FIRST. Returns the deck, the
# promised names and, for each copy, its pin and side vector. With SIDE, a
# level for every other input, each pin gets that one vector alone. KEEP
# drops the side vectors in which an input it names is at the other level.
proc ::zilk::deck::pincap {view {pins ""} {settle ""} {first 0} {side ""} {keep {}}} {
    return [pincap_deck $view [pincap_copies $view $pins $side $keep] $settle $first]
}

# The copies of pincap, each a pin and its side vector, pin by pin
proc ::zilk::deck::pincap_copies {view {pins ""} {side ""} {keep {}}} {
    if {$pins eq ""} { set pins [dict get $view inputs] }
    set inputs [dict get $view inputs]
    set copies {}
    foreach pin $pins {
        if {$pin ni $inputs} {
            error "[dict get $view cell] has no input $pin" {} {ZILK DECK}
        }
        set others [lsearch -all -inline -not -exact $inputs $pin]
        if {$side eq ""} {
            # KEEP holds some inputs at one level, each where it is not PIN
            set vectors {}
            foreach vector [side_vectors $others] {
                set held [dict filter $keep key {*}$others]
                if {[dict size [dict filter $vector script {name bit} {
                        expr {[dict exists $held $name] && [dict get $held $name] != $bit}}]]} continue
                lappend vectors $vector
            }
        } else {
            set vectors [list [side_of $view $pin $side]]
        }
        foreach vector $vectors {
            lappend copies [list $pin $vector]
        }
    }
    return $copies
}

# One transient of COPIES, as pincap_copies gives them, numbered from FIRST
proc ::zilk::deck::pincap_deck {view copies {settle ""} {first 0}} {
    set times [ramp_times $settle]

    set lines {}
    set measures {}
    set expects {}
    set layout {}
    set index $first
    foreach entry $copies {
        lassign $entry pin vector
        set copy [ramp_copy $view $pin $vector c$index VIN $times]
        lappend lines {*}[dict get $copy lines]
        lappend measures {*}[dict get $copy measures]
        lappend expects {*}[dict values [dict remove $copy lines measures]]
        lappend layout [dict merge [dict create pin $pin side $vector] [dict remove $copy lines measures]]
        incr index
    }

    set deck [fill [template pincap] [dict create \
        CELL [dict get $view cell] CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] SUBCKT [dict get $view netlist text] \
        SUPPLIES [join [ramp_supplies $view] \n] COPIES [join $lines \n] MEASURES [join $measures \n] \
        STEP [number [::zilk::spec::get pincap_step_s]] STOP [number [dict get $times stop]] \
        TMAX [number [dict get $times tmax]]]]
    return [list $deck $expects $layout]
}

# Output capacitance with the driver off: one copy for each of VECTORS, each
# a level for every input, with PIN ramped as pincap ramps an input. The
# caller must pick vectors that leave PIN in Z. Nothing here checks that, and
# a driven PIN fights the ramp.
proc ::zilk::deck::zcap {view pin vectors {first 0} {settle ""}} {
    set cell [dict get $view cell]
    if {$pin ni [dict get $view outputs]} {
        error "$cell has no output $pin" {} {ZILK DECK}
    }
    if {![llength $vectors]} {
        error "$cell pin $pin: no input vector to measure" {} {ZILK DECK}
    }
    set times [ramp_times $settle]

    set copies {}
    set measures {}
    set expects {}
    set layout {}
    set index $first
    foreach given $vectors {
        set vector [side_of $view $pin $given]
        set copy [ramp_copy $view $pin $vector z$index VOUT $times]
        lappend copies "* vector $index: [label $vector]"
        lappend copies {*}[dict get $copy lines]
        lappend measures {*}[dict get $copy measures]
        lappend expects {*}[dict values [dict remove $copy lines measures]]
        lappend layout [dict merge [dict create pin $pin side $vector] [dict remove $copy lines measures]]
        incr index
    }

    set deck [fill [template zcap] [dict create \
        CELL $cell PIN $pin CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] SUBCKT [dict get $view netlist text] \
        SUPPLIES [join [ramp_supplies $view] \n] COPIES [join $copies \n] MEASURES [join $measures \n] \
        STEP [number [::zilk::spec::get pincap_step_s]] STOP [number [dict get $times stop]] \
        TMAX [number [dict get $times tmax]]]]
    return [list $deck $expects $layout]
}

# A=0 TE_B=1
proc ::zilk::deck::label {vector} {
    set parts {}
    dict for {name bit} $vector { lappend parts $name=$bit }
    return [join $parts " "]
}

# Edges of the pin ramp: the lead, the ramp up, the settling time, the ramp
# down and the settling time again, and the largest step of the transient
proc ::zilk::deck::ramp_times {settle} {
    set ramp [::zilk::spec::get pincap_ramp_s]
    if {$settle eq ""} { set settle [::zilk::spec::get pincap_settle_s] }
    set rise_at [::zilk::spec::get pincap_lead_s]
    set rise_end [expr {$rise_at + $ramp}]
    set fall_at [expr {$rise_end + $settle}]
    set fall_end [expr {$fall_at + $ramp}]
    set stop [expr {$fall_end + $settle}]
    set tmax [expr {$settle / [::zilk::spec::get pincap_settle_steps]}]
    return [dict create ramp $ramp rise_at $rise_at rise_end $rise_end fall_at $fall_at \
        fall_end $fall_end stop $stop tmax $tmax]
}

proc ::zilk::deck::ramp_supplies {view} {
    set supplies {}
    dict for {pin volts} [dict get $view supplies] {
        lappend supplies "V_$pin supply_$pin 0 DC [number $volts]"
    }
    lappend supplies "V_HIGH zilk_high 0 DC [number [dict get $view high]]"
    return $supplies
}

# One copy with PIN on the ramp source SOURCE_SUFFIX, the inputs in VECTOR
# tied to a rail and every other port on a node of its own. The charge of
# each edge is integrated from half the lead before the edge up to each
# level that the written figure needs (crossings) and over the whole swing,
# and the ramp has a corner of its own at each of those levels. Each ramp
# has evenly spaced corners at most pincap_step_s apart. ngspice ends a step
# on every PWL corner, so the pin moves in steps no longer than that even
# where the transient's largest step is longer.
proc ::zilk::deck::ramp_copy {view pin vector suffix source times} {
    dict with times {}
    set high [dict get $view high]
    set nodes {}
    foreach port [dict get $view netlist ports] {
        if {[dict exists $view supplies $port]} {
            lappend nodes supply_$port
        } elseif {$port ne $pin && [dict exists $vector $port]} {
            lappend nodes [expr {[dict get $vector $port] ? "zilk_high" : "0"}]
        } else {
            lappend nodes ${port}_$suffix
        }
    }

    set reached [dict create]
    foreach edge {rise fall} {
        dict set reached $edge [crossings $view $edge]
    }
    set count [expr {int(ceil($ramp / [::zilk::spec::get pincap_step_s] - 1e-9))}]
    set wave [list 0 0]
    foreach start [list $rise_at $fall_at] edge {rise fall} {
        set shares [lsort -real -unique [dict values [dict get $reached $edge]]]
        for {set k 0} {$k <= $count} {incr k} {
            set share [expr {double($k) / $count}]
            set apart 1
            foreach level [dict values [dict get $reached $edge]] {
                if {abs($share - $level) <= 1e-6} { set apart 0 }
            }
            if {$apart} { lappend shares $share }
        }
        foreach share [lsort -real $shares] {
            set level [expr {$edge eq "rise" ? $share : 1.0 - $share}]
            lappend wave [expr {$start + $ramp * $share}] [expr {$high * $level}]
        }
    }

    set lines {}
    lappend lines "X$suffix [join $nodes] [dict get $view cell]"
    lappend lines "${source}_$suffix ${pin}_$suffix 0 PWL([join [lmap value $wave {number $value}]])"
    set branch [string tolower $source]_$suffix#branch
    set names [dict create]
    set measures {}
    foreach edge {rise fall} start [list $rise_at $fall_at] end [list $fall_at $stop] {
        set from [number [expr {$start - $rise_at / 2.0}]]
        set swing [result_name $suffix q$edge]
        lappend measures "meas tran $swing integ $branch from=$from to=[number $end]"
        dict set names swing_$edge $swing
        foreach {level tag} {threshold th near near far far} {
            set name [result_name $suffix q${edge}_$tag]
            set to [expr {$start + $ramp * [dict get $reached $edge $level]}]
            lappend measures "meas tran $name integ $branch from=$from to=[number $to]"
            dict set names ${level}_$edge $name
        }
    }
    lappend measures "print [join [dict values $names]]"
    return [dict merge [dict create lines $lines measures $measures] $names]
}

# The delay threshold of an input edge as a share of the swing, or with
# KEY lower or upper its slew threshold
proc ::zilk::deck::threshold {view edge {key ""}} {
    set name [expr {$key eq "" ? $edge : "${key}_$edge"}]
    set what [expr {$key eq "" ? "input threshold" : "$key slew threshold"}]
    if {![dict exists $view thresholds $name]} {
        error "[dict get $view cell]: no $what for the $edge edge" {} {ZILK DECK}
    }
    set share [dict get $view thresholds $name]
    if {![string is double -strict $share] || !($share > 0.0 && $share < 1.0)} {
        error "[dict get $view cell]: $what \"$share\" of the $edge edge is not a share between 0 and 1" {} {ZILK DECK}
    }
    return $share
}

# Where an EDGE of the pin ramp passes the levels of the written figure, as
# shares of the ramp's time: its delay threshold (threshold), and the slew
# threshold that it passes first (near) and last (far). A rising ramp is at
# level SHARE at SHARE of its time, a falling one at 1 - SHARE.
proc ::zilk::deck::crossings {view edge} {
    set lower [threshold $view $edge lower]
    set upper [threshold $view $edge upper]
    if {$lower >= $upper} {
        error "[dict get $view cell]: the lower slew threshold of the $edge edge ($lower) is not below the upper ($upper)" {} {ZILK DECK}
    }
    set delay [threshold $view $edge]
    if {$edge eq "rise"} {
        return [dict create threshold $delay near $lower far $upper]
    }
    return [dict create threshold [expr {1.0 - $delay}] near [expr {1.0 - $upper}] far [expr {1.0 - $lower}]]
}

# The levels of the inputs other than PIN, from SIDE, which must give each
# of them as 0 or 1 and nothing else
proc ::zilk::deck::side_of {view pin side} {
    set others [lsearch -all -inline -not -exact [dict get $view inputs] $pin]
    if {[catch {dict size $side}]} {
        error "[dict get $view cell] pin $pin: side vector \"$side\" is not a dict" {} {ZILK DECK}
    }
    set vector [dict create]
    foreach name $others {
        if {![dict exists $side $name]} {
            error "[dict get $view cell] pin $pin: the side vector gives no level for $name" {} {ZILK DECK}
        }
        set bit [dict get $side $name]
        if {$bit ni {0 1}} {
            error "[dict get $view cell] pin $pin: side level $name=$bit is not 0 or 1" {} {ZILK DECK}
        }
        dict set vector $name $bit
    }
    set kind [expr {$pin in [dict get $view inputs] ? "another input" : "an input"}]
    foreach name [dict keys $side] {
        if {$name ni $others} {
            error "[dict get $view cell] pin $pin: the side vector names $name, which is not $kind" {} {ZILK DECK}
        }
    }
    return $vector
}

# Pin capacitance by AC: the cell once, PIN biased at evenly spaced levels
# from 0 to the supply with alter, the other inputs held at SIDE, and one ac
# point at each level. Returns the deck, the promised names and the bias of each.
# PIN can be an output, with SIDE giving every input, for the capacitance of
# a three-state output with its driver off. FREQUENCY defaults to
# pincap_ac_frequency_hz.
proc ::zilk::deck::pincap_ac {view pin side {frequency ""}} {
    if {$pin ni [dict get $view inputs] && $pin ni [dict get $view outputs]} {
        error "[dict get $view cell] has no input or output $pin" {} {ZILK DECK}
    }
    set vector [side_of $view $pin $side]
    set count [::zilk::spec::get pincap_ac_points]
    if {![string is integer -strict $count] || $count < 2} {
        error "pincap_ac_points must be an integer of 2 or more, not \"$count\"" {} {ZILK DECK}
    }
    if {$frequency eq ""} { set frequency [::zilk::spec::get pincap_ac_frequency_hz] }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "AC frequency \"$frequency\" is not a positive number" {} {ZILK DECK}
    }
    set frequency [number $frequency]
    set high [dict get $view high]

    set sources {}
    dict for {name volts} [dict get $view supplies] {
        lappend sources "V_$name $name 0 DC [number $volts]"
    }
    dict for {name bit} $vector {
        lappend sources "V_$name $name 0 DC [number [level $view $name $bit]]"
    }
    lappend sources "V_$pin $pin 0 DC 0 AC 1"

    set lines {}
    set expects {}
    set layout {}
    for {set index 0} {$index < $count} {incr index} {
        set volts [expr {$high * $index / ($count - 1.0)}]
        set name [result_name k$index im]
        lappend lines "alter v_$pin dc = [number $volts]"
        lappend lines "ac lin 1 $frequency $frequency"
        lappend lines "let $name = imag(v_$pin#branch)"
        lappend lines "print $name"
        lappend expects $name
        lappend layout [dict create volts $volts name $name]
    }

    set deck [fill [template pincap_ac] [dict create \
        CELL [dict get $view cell] PIN $pin CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] SUBCKT [dict get $view netlist text] \
        PORTS [join [dict get $view netlist ports]] SOURCES [join $sources \n] \
        POINTS [join $lines \n]]]
    return [list $deck $expects $layout]
}

proc ::zilk::deck::side_vectors {names} {
    set vectors {}
    set count [llength $names]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set vector [lindex $names $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

# Form A of a storage cell: the cell once, every terminal level and every
# nodeset a parameter, and each state set by alterparam and reset. STATES
# are dicts of inputs and nodes (a level for every node of NODES).
proc ::zilk::deck::leakage_seq_a {view states options nodes} {
    set cell [dict get $view cell]
    if {![llength $states]} {
        error "$cell: no state for form A" {} {ZILK DECK}
    }
    set inputs [dict get $view inputs]
    set first [lindex $states 0]

    set params {}
    set sources {}
    dict for {pin volts} [dict get $view supplies] {
        lappend sources "V_$pin $pin 0 DC [number $volts]"
    }
    set index 0
    foreach pin $inputs {
        lappend params ".param zilk_in$index = [number [level $view $pin [dict get $first inputs $pin]]]"
        lappend sources "V_$pin $pin 0 DC {zilk_in$index}"
        incr index
    }
    set nodesets {}
    set index 0
    foreach node $nodes {
        lappend params ".param zilk_ns$index = [number [nodeset_level $view $first $node]]"
        lappend nodesets ".nodeset v(x1.$node)={zilk_ns$index}"
        incr index
    }

    set lines {}
    set expects {}
    set number 0
    foreach state $states {
        set index 0
        foreach pin $inputs {
            lappend lines "alterparam zilk_in$index = [number [level $view $pin [dict get $state inputs $pin]]]"
            incr index
        }
        set index 0
        foreach node $nodes {
            lappend lines "alterparam zilk_ns$index = [number [nodeset_level $view $state $node]]"
            incr index
        }
        lappend lines reset op
        set names {}
        foreach pin [dict get $view outputs] {
            set name [result_name s$number v $pin]
            lappend lines "let $name = v($pin)"
            lappend names $name
        }
        foreach pin [concat [dict keys [dict get $view supplies]] $inputs] {
            set name [result_name s$number i $pin]
            lappend lines "let $name = -v_$pin#branch"
            lappend names $name
        }
        lappend lines "print [join $names]"
        lappend expects {*}$names
        incr number
    }

    set deck [fill [template leakage_seq_a] [dict merge [options $options] [dict create \
        CELL $cell CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] SUBCKT [dict get $view netlist text] \
        PARAMS [join $params \n] PORTS [join [dict get $view netlist ports]] \
        SOURCES [join $sources \n] NODESETS [join $nodesets \n] STATES [join $lines \n]]]]
    return [list $deck $expects]
}

# The voltage of a node's nodeset in STATE
proc ::zilk::deck::nodeset_level {view state node} {
    if {![dict exists $state nodes $node]} {
        error "[dict get $view cell] [label [dict get $state inputs]]: no nodeset level for node $node" {} {ZILK DECK}
    }
    set bit [dict get $state nodes $node]
    if {$bit ni {0 1}} {
        error "[dict get $view cell] node $node: nodeset level \"$bit\" is not 0 or 1" {} {ZILK DECK}
    }
    return [expr {$bit ? [dict get $view high] : 0.0}]
}

# Capture of a storage cell: one copy for each of COPIES (dicts of inputs,
# every input but the clock, and nodes), the clock rising and then falling,
# and every output found before the rise, before the fall and at the end
proc ::zilk::deck::capture {view clock copies} {
    set cell [dict get $view cell]
    if {$clock ni [dict get $view inputs]} {
        error "$cell has no input $clock to clock" {} {ZILK DECK}
    }
    if {![llength $copies]} {
        error "$cell: no copy to capture" {} {ZILK DECK}
    }
    set high [dict get $view high]
    set ramp [::zilk::spec::get capture_ramp_s]
    set settle [::zilk::spec::get capture_settle_s]
    set rise [expr {$settle}]
    set fall [expr {$rise + $ramp + $settle}]
    set stop [expr {$fall + $ramp + $settle}]
    set times [dict create before_rise [expr {$rise - $ramp}] before_fall [expr {$fall - $ramp}] end [expr {$stop - $ramp}]]
    set wave [join [lmap value [list 0 0 $rise 0 [expr {$rise + $ramp}] $high $fall $high \
        [expr {$fall + $ramp}] 0] {number $value}]]

    set lines {}
    set nodesets {}
    set measures {}
    set expects {}
    set layout {}
    set index 0
    foreach copy $copies {
        set suffix c$index
        set nodes {}
        foreach port [dict get $view netlist ports] {
            if {[dict exists $view supplies $port]} {
                lappend nodes supply_$port
            } elseif {$port eq $clock} {
                lappend nodes zilk_clock
            } elseif {$port in [dict get $view inputs]} {
                if {![dict exists $copy inputs $port]} {
                    error "$cell copy $index: no level for input $port" {} {ZILK DECK}
                }
                lappend nodes [expr {[dict get $copy inputs $port] ? "zilk_high" : "0"}]
            } else {
                lappend nodes ${port}_$suffix
            }
        }
        lappend lines "* copy $index: [label [dict get $copy inputs]], stored [dict get $copy stored]"
        lappend lines "X$suffix [join $nodes] $cell"
        dict for {node bit} [dict get $copy nodes] {
            lappend nodesets ".nodeset v(x$suffix.$node)=[number [expr {$bit ? $high : 0.0}]]"
        }
        set names [dict create]
        foreach pin [dict get $view outputs] {
            dict for {moment time} $times {
                set name [result_name $suffix $pin $moment]
                lappend measures "meas tran $name find v(${pin}_$suffix) at=[number $time]"
                lappend measures "print $name"
                lappend expects $name
                dict set names $pin $moment $name
            }
        }
        lappend layout [dict merge $copy [dict create names $names]]
        incr index
    }

    set supplies {}
    dict for {pin volts} [dict get $view supplies] {
        lappend supplies "V_$pin supply_$pin 0 DC [number $volts]"
    }
    lappend supplies "V_HIGH zilk_high 0 DC [number $high]"
    set deck [fill [template capture] [dict create \
        CELL $cell CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] SUBCKT [dict get $view netlist text] \
        SUPPLIES [join $supplies \n] CLOCK $wave COPIES [join $lines \n] \
        NODESETS [join $nodesets \n] MEASURES [join $measures \n] \
        STEP [number [::zilk::spec::get capture_step_s]] STOP [number $stop]]]
    return [list $deck $expects $layout]
}
