package provide zilk::wires 1.0
package require zilk::spec
package require zilk::kits
package require zilk::liberty
package require zilk::lef
package require zilk::netlist
package require zilk::deck
package require zilk::pool
package require zilk::leakage
package require zilk::statistics
package require zilk::report
package require zilk::timing
package require zilk::spef
package require zilk::sta
package require zilk::rcx

namespace eval ::zilk::wires {
    # The edge at the load pin after each driver input edge, through one inverting driver
    variable edges {fall rise rise fall}

    variable layer_columns {layer form factor width_um r_ohm_per_um c_ff_per_um slew_bounded_um rpersq_ohm
        cpersqdist_pf_per_um2 edgecapacitance_pf_per_um lef_line search_high_um halvings limit_ns search_edge found_edge
        found_far_slew_ns over_um over_edge over_far_slew_ns spacing_um cg_ff_per_um cc_ff_per_um lone_rcx_ff_per_um
        rcx_r_ohm_per_um folded rules_reading rules_cg_ff_per_um rules_cc_ff_per_um rules_lone_ff_per_um}
    variable wire_columns {layer length_um fraction edge input_edge ngspice_path_ns ngspice_wire_ns elmore_ns
        elmore_over_pct elmore_r0_ns elmore_r0_over_pct far_slew_ns near_slew_ns r_wire_ohm c_wire_ff c_pin_ff r0_ohm
        form factor sta_path_ns sta_error_pct sta_wire_ns sta_far_slew_ns arnoldi_path_ns arnoldi_error_pct
        shipped_path_ns shipped_error_pct sdf_path_ns sdf_arcs sdf_not_annotated timed_path flat_path_ns
        coupling_read_pct}
}

# Edge of the wire after an input EDGE of the inverting driver
proc ::zilk::wires::wire_edge {edge} {
    variable edges
    if {![dict exists $edges $edge]} {
        error "edge \"$edge\" is not rise or fall" {} {ZILK WIRES}
    }
    return [dict get $edges $edge]
}

# The edge whose figure is larger, in a dict of rise and fall. A tie goes
# to rise.
proc ::zilk::wires::slower {figures} {
    foreach edge {rise fall} {
        if {![dict exists $figures $edge] || ![::zilk::statistics::finite [dict get $figures $edge]]} {
            error "no number for the $edge edge in {$figures}" {} {ZILK WIRES}
        }
    }
    return [expr {[dict get $figures fall] > [dict get $figures rise] ? "fall" : "rise"}]
}

# Settling window of a point: a multiple of the Elmore constant of the whole
# path with a driver resistance that bounds the inv_8's own, and a floor
proc ::zilk::wires::window {layer length cpin} {
    set r [expr {[dict get $layer r_ohm_per_um] * $length}]
    set c [expr {[dict get $layer c_f_per_um] * $length}]
    set constant [expr {[::zilk::spec::get wire_driver_ohm] * ($c + $cpin) + $r * ($c / 2.0 + $cpin)}]
    return [expr {max([::zilk::spec::get timing_settle_floor_s], [::zilk::spec::get wire_settle_elmores] * $constant)}]
}

# Sources, the driver, the ladder and the load of one wire. The driver and
# the load have supplies of their own, so that the driver's energy can be
# integrated from its sources alone.
proc ::zilk::wires::circuit {view segments} {
    if {![string is integer -strict $segments] || $segments < 1} {
        error "a ladder needs 1 or more segments, not \"$segments\"" {} {ZILK WIRES}
    }
    set cell [dict get $view cell]
    if {[llength [dict get $view inputs]] != 1 || [llength [dict get $view outputs]] != 1} {
        error "$cell is not a one-input, one-output driver" {} {ZILK WIRES}
    }
    set input [lindex [dict get $view inputs] 0]
    set output [lindex [dict get $view outputs] 0]
    set number ::zilk::deck::number
    set high [dict get $view high]

    set sources {}
    set powered {}
    foreach role {driver load} {
        dict for {pin volts} [dict get $view supplies] {
            lappend sources "V_[string toupper $role]_$pin ${role}_[string tolower $pin] 0 DC [$number $volts]"
            if {$role eq "driver" && $volts != 0} { lappend powered $pin }
        }
    }
    lappend sources "V_IN zilk_in 0 PWL(0 0 {zilk_t1} 0 {zilk_t2} [$number $high] {zilk_t3} [$number $high] {zilk_t4} 0)"

    set far zilk_w$segments
    set ports [dict create]
    foreach role {driver load} from [list zilk_in $far] to {zilk_w0 zilk_out} {
        set nodes {}
        foreach port [dict get $view netlist ports] {
            if {[dict exists $view supplies $port]} {
                lappend nodes ${role}_[string tolower $port]
            } elseif {$port eq $input} {
                lappend nodes $from
            } elseif {$port eq $output} {
                lappend nodes $to
            } else {
                error "$cell port $port is neither a supply nor its input or output" {} {ZILK WIRES}
            }
        }
        dict set ports $role [join $nodes]
    }

    # Pi segments: half a segment's capacitance at each end
    set ladder [list "C_W0 zilk_w0 0 {zilk_cseg/2}"]
    for {set k 1} {$k <= $segments} {incr k} {
        lappend ladder "R_W$k zilk_w[expr {$k - 1}] zilk_w$k {zilk_rseg}"
        lappend ladder "C_W$k zilk_w$k 0 {[expr {$k == $segments ? "zilk_cseg/2" : "zilk_cseg"}]}"
    }
    return [dict create sources $sources driver [dict get $ports driver] load [dict get $ports load] \
        ladder $ladder near zilk_w0 far $far powered $powered]
}

# Measures of one transient at a point named PREFIX: for each wire edge
# the far-end slew, and the far end at the start, middle and end. With FULL
# also the path and wire delays, the near-end slew and the charge of each
# powered driver source. Returns the control lines and the result names by
# item.
proc ::zilk::wires::measures {view shares circuit times prefix {full 1}} {
    set number ::zilk::deck::number
    set high [dict get $view high]
    set near [dict get $circuit near]
    set far [dict get $circuit far]
    dict with times {}

    set lines {}
    set names [dict create]
    foreach input_edge {rise fall} {
        set edge [wire_edge $input_edge]
        set after [expr {$input_edge eq "rise" ? "" : " td=[$number $t3]"}]
        set trigger [$number [expr {$high * [dict get $shares input_$input_edge]}]]
        set driven [$number [expr {$high * [dict get $shares output_$edge]}]]
        set arrived [$number [expr {$high * [dict get $shares input_$edge]}]]
        set lower [$number [expr {$high * [dict get $shares lower_$edge]}]]
        set upper [$number [expr {$high * [dict get $shares upper_$edge]}]]
        lassign [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}] first second

        foreach {item line} [list \
            path "trig v(zilk_in) val=$trigger$after $input_edge=1 targ v($far) val=$arrived$after $edge=1" \
            wire "trig v($near) val=$driven$after $edge=1 targ v($far) val=$arrived$after $edge=1" \
            far_slew "trig v($far) val=$first$after $edge=1 targ v($far) val=$second$after $edge=1" \
            near_slew "trig v($near) val=$first$after $edge=1 targ v($near) val=$second$after $edge=1"] {
            if {!$full && $item in {path wire near_slew}} continue
            set name [::zilk::deck::result_name $prefix ${item} $edge]
            lappend lines "meas tran $name $line"
            dict set names ${item}_$edge $name
        }
    }
    foreach {moment time} [list start [expr {$t1 / 2}] middle $t3 end [expr {$stop - 0.01 * ($stop - $t4)}]] {
        set name [::zilk::deck::result_name $prefix $moment]
        lappend lines "meas tran $name find v($far) at=[$number $time]"
        dict set names $moment $name
    }
    if {$full} {
        foreach pin [dict get $circuit powered] {
            set name [::zilk::deck::result_name $prefix charge $pin]
            lappend lines "meas tran $name integ i(v_driver_[string tolower $pin]) from=0 to=[$number $stop]"
            dict set names charge_$pin $name
        }
    }
    lappend lines "print [join [dict values $names]]"
    return [list $lines $names]
}

# Timeline of a point: both edges of the input ramp, each with its window
proc ::zilk::wires::times {shares window} {
    return [::zilk::timing::edge_times $shares [::zilk::spec::get wire_slew_s] $window]
}

proc ::zilk::wires::set_times {times} {
    set number ::zilk::deck::number
    set lines {}
    foreach name {t1 t2 t3 t4} {
        lappend lines "alterparam zilk_$name = [$number [dict get $times $name]]"
    }
    return $lines
}

proc ::zilk::wires::deck {view layer segments circuit lines} {
    set options [join [lmap {key value} [::zilk::spec::get timing_options] {string cat $key = $value}]]
    return [::zilk::deck::fill [::zilk::deck::template wire] [dict create \
        LAYER [dict get $layer layer] KIT [dict get $view kit] CORNER [dict get $view corner] \
        CELL [dict get $view cell] SEGMENTS $segments MODELS [dict get $view models] \
        SUBCKT [dict get $view netlist text] \
        R_PER_UM [::zilk::deck::number [dict get $layer r_ohm_per_um]] \
        C_PER_UM [::zilk::deck::number [dict get $layer c_f_per_um]] \
        SOURCES [join [dict get $circuit sources] \n] DRIVER_PORTS [dict get $circuit driver] \
        LADDER [join [dict get $circuit ladder] \n] LOAD_PORTS [dict get $circuit load] \
        OPTIONS $options TEMP [dict get $view temp] POINTS [join $lines \n]]]
}

# Far-end slew bound of the header in measured seconds: default_max_transition
# times the slew derate
proc ::zilk::wires::limit {header} {
    if {![dict exists $header default_max_transition]
            || ![string is double -strict [dict get $header default_max_transition]]
            || [dict get $header default_max_transition] <= 0} {
        error "[dict get $header file]: no positive default_max_transition" {} {ZILK WIRES}
    }
    set shares [::zilk::timing::thresholds $header]
    return [expr {[::zilk::liberty::si $header time [dict get $header default_max_transition]] * [dict get $shares derate]}]
}

# Ends of the search: no wire at all, and a length at which the wire alone,
# driven by an ideal step, has a far-end slew well over the bound
proc ::zilk::wires::bracket {layer limit} {
    set rc [expr {[dict get $layer r_ohm_per_um] * [dict get $layer c_f_per_um]}]
    if {!($rc > 0)} {
        error "layer [dict get $layer layer]: r times c is not positive" {} {ZILK WIRES}
    }
    return [list 0.0 [expr {[::zilk::spec::get wire_bracket_factor] * sqrt($limit / $rc)}]]
}

# The slew-bounded length search: both ends, then a fixed count of
# halvings, each one transient of both edges with the window of the long
# end. The search runs over whole quanta of the bracket, 0 to 2^halvings,
# so that every length it alters to is exact. Every step prints its count
# and far-end slews, so that the search can be replayed from the results.
proc ::zilk::wires::search {view header layer cpin} {
    set segments [::zilk::spec::get wire_segments]
    set halvings [::zilk::spec::get wire_halvings]
    if {![string is integer -strict $halvings] || $halvings < 1 || $halvings > 19} {
        error "wire_halvings must be an integer from 1 to 19, not \"$halvings\"" {} {ZILK WIRES}
    }
    set number ::zilk::deck::number
    set shares [::zilk::timing::thresholds $header]
    # The deck compares with the bound as it prints it, and so does the replay
    set limit [::zilk::deck::number [limit $header]]
    lassign [bracket $layer $limit] short long
    set count [expr {1 << $halvings}]
    set quantum [expr {$long / $count}]
    set circuit [circuit $view $segments]
    set window [window $layer $long $cpin]
    set times [times $shares $window]
    set tran "tran [$number [dict get $times step]] [$number [dict get $times stop]] 0 [$number [dict get $times step]]"

    set lines [set_times $times]
    lappend lines "alterparam zilk_quantum = [$number $quantum]" \
        "let zilk_low = 0" "let zilk_high = $count" "let zilk_limit = [$number $limit]"
    set layout [dict create layer [dict get $layer layer] quantum $quantum count $count limit $limit \
        window $window steps {}]
    set expects {}
    foreach end {short long} index [list 0 $count] {
        lappend lines "alterparam zilk_index = $index" reset $tran
        lassign [measures $view $shares $circuit $times $end 0] measured names
        lappend lines {*}$measured "destroy all"
        dict set layout $end [dict create index $index names $names]
        lappend expects {*}[dict values $names]
    }
    for {set step 1} {$step <= $halvings} {incr step} {
        set index [::zilk::deck::result_name h$step index]
        set slow [::zilk::deck::result_name h$step slow]
        lappend lines "let $index = (zilk_low + zilk_high) / 2" \
            "alterparam zilk_index = \$&$index" reset $tran
        lassign [measures $view $shares $circuit $times h$step 0] measured names
        lappend lines {*}$measured "print $index"
        set rise [dict get $names far_slew_rise]
        set fall [dict get $names far_slew_fall]
        lappend lines "if $fall > $rise" "let $slow = $fall" else "let $slow = $rise" end \
            "if $slow > zilk_limit" "let zilk_high = $index" else "let zilk_low = $index" end \
            "destroy all"
        dict set names index $index
        dict lappend layout steps $names
        lappend expects {*}[dict values $names]
    }
    lappend lines "print zilk_low zilk_high"
    lappend expects zilk_low zilk_high
    return [list [deck $view $layer $segments $circuit $lines] $expects $layout]
}

# One deck of wires of a layer at LENGTHS, all figures and the driver's
# charge. A length is given alone, to run with its own window, as
# {length window}, or as {length window quantum} to run as a whole count of
# that quantum, as a search does.
proc ::zilk::wires::sweep {view header layer cpin lengths {segments ""}} {
    if {$segments eq ""} { set segments [::zilk::spec::get wire_segments] }
    if {![llength $lengths]} {
        error "layer [dict get $layer layer]: no length to sweep" {} {ZILK WIRES}
    }
    set number ::zilk::deck::number
    set shares [::zilk::timing::thresholds $header]
    set circuit [circuit $view $segments]
    set lines {}
    set layout {}
    set expects {}
    set index 0
    foreach entry $lengths {
        lassign $entry length window quantum
        if {![string is double -strict $length] || $length < 0} {
            error "layer [dict get $layer layer]: length \"$length\" is not 0 or more" {} {ZILK WIRES}
        }
        if {$window eq ""} {
            set window [window $layer $length $cpin]
        } elseif {![string is double -strict $window] || $window <= 0} {
            error "layer [dict get $layer layer]: window \"$window\" is not a positive number" {} {ZILK WIRES}
        }
        if {$quantum eq ""} {
            set counted [list 1 [$number $length]]
        } elseif {![string is double -strict $quantum] || $quantum <= 0} {
            error "layer [dict get $layer layer]: quantum \"$quantum\" is not a positive number" {} {ZILK WIRES}
        } else {
            set count [expr {round($length / $quantum)}]
            if {abs($count * $quantum - $length) > 1e-9 * $length} {
                error "layer [dict get $layer layer]: length $length um is not a whole count of $quantum um" {} {ZILK WIRES}
            }
            set counted [list [$number $quantum] $count]
        }
        set times [times $shares $window]
        lappend lines "alterparam zilk_quantum = [lindex $counted 0]" "alterparam zilk_index = [lindex $counted 1]" \
            {*}[set_times $times] reset \
            "tran [$number [dict get $times step]] [$number [dict get $times stop]] 0 [$number [dict get $times step]]"
        lassign [measures $view $shares $circuit $times p$index] measured names
        lappend lines {*}$measured "destroy all"
        lappend layout [dict create length $length names $names times $times]
        lappend expects {*}[dict values $names]
        incr index
    }
    return [list [deck $view $layer $segments $circuit $lines] $expects $layout]
}

# A printed number of a deck, or an error naming it
proc ::zilk::wires::value {results name deckname where} {
    if {![dict exists $results $name]} {
        error "$deckname: no value for $name ($where)" {} {ZILK WIRES}
    }
    set value [dict get $results $name]
    if {![::zilk::statistics::finite $value]} {
        error "$deckname: $name is \"$value\" ($where)" {} {ZILK WIRES}
    }
    return $value
}

# The far end at its rail before the first input edge, after it and at the end
proc ::zilk::wires::settled {view names results deckname where} {
    set high [dict get $view high]
    set margin [expr {[::zilk::spec::get timing_settle_share] * $high}]
    foreach {moment rail} [list start $high middle 0.0 end $high] {
        set volts [value $results [dict get $names $moment] $deckname $where]
        if {abs($volts - $rail) > $margin} {
            error "$deckname: the far end is at [format %.4g $volts] V at the $moment, not within [format %.3g $margin] V of [format %.4g $rail] V ($where)" {} {ZILK WIRES}
        }
    }
}

# Far-end slews of one search step, rise and fall, in measured seconds
proc ::zilk::wires::step_slews {view names results deckname where} {
    settled $view $names $results $deckname $where
    set slews [dict create]
    foreach edge {rise fall} {
        set slew [value $results [dict get $names far_slew_$edge] $deckname $where]
        if {$slew <= 0} {
            error "$deckname: far-end $edge slew $slew s is not positive ($where)" {} {ZILK WIRES}
        }
        dict set slews $edge $slew
    }
    return $slews
}

# The slew-bounded length from a search deck's results. Both ends must lie
# on their sides of the bound, and the search is replayed from the printed
# steps: each count the middle of the bracket so far, each decision by the
# slower edge. Returns the length, the bracket's high end and the slews at
# the length.
proc ::zilk::wires::found {view layout results deckname} {
    set layer [dict get $layout layer]
    set limit [dict get $layout limit]
    set quantum [dict get $layout quantum]
    set ends [dict create]
    foreach end {short long} {
        set length [expr {[dict get $layout $end index] * $quantum}]
        set slews [step_slews $view [dict get $layout $end names] $results $deckname "$layer at [format %.6g $length] um"]
        dict set ends $end [dict create length $length slews $slews edge [slower $slews]]
    }
    set short [dict get $ends short]
    set worst [dict get $short slews [dict get $short edge]]
    if {$worst > $limit} {
        error "layer $layer: the driver misses the slew bound with no wire at all, its far-end [dict get $short edge] slew is [format %.4g [expr {$worst * 1e9}]] ns against [format %.4g [expr {$limit * 1e9}]] ns" {} {ZILK WIRES}
    }
    set long [dict get $ends long]
    set worst [dict get $long slews [dict get $long edge]]
    if {$worst <= $limit} {
        error "layer $layer: the search bracket does not hold, the far-end [dict get $long edge] slew at its long end of [format %.6g [dict get $long length]] um is [format %.4g [expr {$worst * 1e9}]] ns, within the bound of [format %.4g [expr {$limit * 1e9}]] ns" {} {ZILK WIRES}
    }

    set low [dict get $layout short index]
    set high [dict get $layout long index]
    set at $short
    set step 0
    foreach names [dict get $layout steps] {
        incr step
        set index [value $results [dict get $names index] $deckname "$layer step $step"]
        set middle [expr {($low + $high) / 2}]
        if {$index != $middle} {
            error "$deckname: step $step ran at count $index, not at the middle of the bracket, $middle" {} {ZILK WIRES}
        }
        set length [expr {$middle * $quantum}]
        set slews [step_slews $view $names $results $deckname "$layer at [format %.6g $length] um"]
        set edge [slower $slews]
        if {[dict get $slews $edge] > $limit} {
            set high $middle
        } else {
            set low $middle
            set at [dict create length $length slews $slews edge $edge]
        }
    }
    foreach {name mine} [list zilk_low $low zilk_high $high] {
        set theirs [value $results $name $deckname $layer]
        if {$theirs != $mine} {
            error "$deckname: the deck's search ends with $name $theirs, its replay with $mine" {} {ZILK WIRES}
        }
    }
    if {$low == 0} {
        error "layer $layer: every step of the search missed the bound, so no length is found; more halvings or a shorter long end are needed" {} {ZILK WIRES}
    }
    return [dict create length [expr {$low * $quantum}] high [expr {$high * $quantum}] quantum $quantum \
        slews [dict get $at slews] edge [dict get $at edge] \
        halvings [llength [dict get $layout steps]] limit $limit window [dict get $layout window]]
}

# Figures of each point of a sweep: for each wire edge the path and wire
# delays and both slews in seconds (a slew is the measured time over the
# derate), and the energy drawn from the driver's supplies in joules
proc ::zilk::wires::figures {view header layout results deckname} {
    set shares [::zilk::timing::thresholds $header]
    set figures {}
    foreach point $layout {
        set length [dict get $point length]
        set names [dict get $point names]
        set where "[format %.6g $length] um"
        settled $view $names $results $deckname $where
        set edges [dict create]
        foreach edge {rise fall} {
            foreach item {path wire far_slew near_slew} {
                set value [value $results [dict get $names ${item}_$edge] $deckname $where]
                if {$item ne "wire" && $value <= 0} {
                    error "$deckname: $item of the $edge edge is $value s, not positive ($where)" {} {ZILK WIRES}
                }
                if {[string match *slew $item]} {
                    set value [expr {$value / [dict get $shares derate]}]
                }
                dict set edges $edge $item $value
            }
        }
        set energy 0.0
        set found 0
        dict for {pin volts} [dict get $view supplies] {
            if {![dict exists $names charge_$pin]} continue
            set charge [value $results [dict get $names charge_$pin] $deckname $where]
            # A source that delivers charge carries a negative current in ngspice
            set energy [expr {$energy - $volts * $charge}]
            incr found
        }
        if {!$found} {
            error "$deckname: no charge of the driver's supplies ($where)" {} {ZILK WIRES}
        }
        lappend figures [dict create length $length edges $edges energy $energy]
    }
    return $figures
}

# Elmore delay at the last node of a ladder: SOURCE in front of node 0,
# RESISTANCES from node k-1 to node k, CAPACITANCES at nodes 0 to n
proc ::zilk::wires::elmore {source resistances capacitances} {
    if {[llength $capacitances] != [llength $resistances] + 1} {
        error "a ladder of [llength $resistances] resistances needs [expr {[llength $resistances] + 1}] capacitances, not [llength $capacitances]" {} {ZILK WIRES}
    }
    foreach value [concat [list $source] $resistances $capacitances] {
        if {![::zilk::statistics::finite $value] || $value < 0} {
            error "ladder value \"$value\" is not a number of 0 or more" {} {ZILK WIRES}
        }
    }
    set path $source
    set delay [expr {$path * [lindex $capacitances 0]}]
    foreach resistance $resistances capacitance [lrange $capacitances 1 end] {
        set path [expr {$path + $resistance}]
        set delay [expr {$delay + $path * $capacitance}]
    }
    return $delay
}

# The pi ladder of the deck: SEGMENTS equal segments of LENGTH um, half a
# segment's capacitance at each end, and LOAD at the far end
proc ::zilk::wires::ladder {layer length segments load} {
    set resistance [expr {double([dict get $layer r_ohm_per_um]) * $length / $segments}]
    set capacitance [expr {double([dict get $layer c_f_per_um]) * $length / $segments}]
    set resistances [lrepeat $segments $resistance]
    set capacitances [list [expr {$capacitance / 2.0}]]
    for {set k 1} {$k < $segments} {incr k} { lappend capacitances $capacitance }
    lappend capacitances [expr {$capacitance / 2.0 + $load}]
    return [list $resistances $capacitances]
}

# Output resistance of the driver for each output edge, from its delays
# into two capacitors: the rise in the 50 % delay over ln 2 times the rise
# in load, as for a linear resistance driving a capacitor
proc ::zilk::wires::driver_resistance {figures} {
    if {[llength $figures] != 2} {
        error "the driver's resistance needs two loads, not [llength $figures]" {} {ZILK WIRES}
    }
    lassign $figures small large
    set change [expr {[dict get $large load] - [dict get $small load]}]
    if {!($change > 0)} {
        error "the driver's two loads must rise, not [dict get $small load] and [dict get $large load] F" {} {ZILK WIRES}
    }
    set resistance [dict create]
    foreach edge {rise fall} {
        set delay [expr {[dict get $large values cell_$edge] - [dict get $small values cell_$edge]}]
        set ohms [expr {$delay / (log(2.0) * $change)}]
        if {!($ohms > 0)} {
            error "the driver's cell_$edge does not rise with its load ([dict get $small values cell_$edge] and [dict get $large values cell_$edge] s)" {} {ZILK WIRES}
        }
        dict set resistance $edge $ohms
    }
    return $resistance
}

# Power of a wire switched once a DELAY, and its energy-delay product
# (Song's form, in the interconnect study's Chapter 2, section 2.5)
proc ::zilk::wires::power {cpin cwire vdd current delay} {
    foreach {name value} [list Cpin $cpin Cwire $cwire Vdd $vdd Ilkg $current] {
        if {![::zilk::statistics::finite $value] || $value < 0} {
            error "$name \"$value\" is not a number of 0 or more" {} {ZILK WIRES}
        }
    }
    if {![::zilk::statistics::finite $delay] || $delay <= 0} {
        error "delay \"$delay\" is not a positive number" {} {ZILK WIRES}
    }
    set power [expr {($cpin + $cwire) * $vdd * $vdd / $delay + $current * $vdd}]
    return [dict create power $power energy [expr {$power * $delay}] edp [expr {$power * $delay * $delay}]]
}

# Two figures of one quantity within PCT of the second
proc ::zilk::wires::within {first second pct} {
    if {![::zilk::statistics::finite $first] || ![::zilk::statistics::finite $second] || $second == 0} {
        error "cannot compare \"$first\" with \"$second\"" {} {ZILK WIRES}
    }
    set error [expr {100.0 * ($first - $second) / abs($second)}]
    return [dict create pass [expr {abs($error) <= $pct}] error $error]
}

# The driver's input capacitance of each edge, its mean leakage current and
# whether its leakage is written, from the kit's last audit
proc ::zilk::wires::audit_figures {kit cell input} {
    set kitname [dict get $kit name]
    set folder [file join [::zilk::kits::build_dir $kit] audit]
    if {![file isdirectory $folder]} {
        error "$kitname has no audit yet ($folder is missing), and the wires take the input capacitance and leakage of $cell from it. Make one with tclsh zilk audit -kit $kitname." {} {ZILK WIRES NOAUDIT}
    }
    set caps [lmap row [::zilk::report::read_csv [file join $folder pincap.csv]] {
        expr {[dict get $row cell] eq $cell && [dict get $row pin] eq $input ? $row : [continue]}}]
    if {[llength $caps] != 1} {
        error "[file join $folder pincap.csv]: [llength $caps] rows of $cell pin $input, not one" {} {ZILK WIRES}
    }
    set figures [dict create cell $cell]
    foreach {column key} {rise_f cpin_rise fall_f cpin_fall swing_rise_f cpin_swing_rise} {
        set value ""
        if {[dict exists [lindex $caps 0] $column]} { set value [dict get [lindex $caps 0] $column] }
        if {![::zilk::statistics::finite $value] || $value <= 0} {
            error "[file join $folder pincap.csv]: $cell pin $input $column \"$value\" is not a positive number" {} {ZILK WIRES}
        }
        dict set figures $key $value
    }
    set states [lmap row [::zilk::report::read_csv [file join $folder states.csv]] {
        expr {[dict get $row cell] eq $cell ? $row : [continue]}}]
    if {![llength $states]} {
        error "[file join $folder states.csv]: no state of $cell" {} {ZILK WIRES}
    }
    set powers {}
    foreach row $states {
        foreach key {power_w supply_v} {
            if {![::zilk::statistics::finite [dict get $row $key]] || [dict get $row $key] <= 0} {
                error "[file join $folder states.csv]: $cell $key \"[dict get $row $key]\" is not a positive number" {} {ZILK WIRES}
            }
        }
        lappend powers [dict get $row power_w]
        if {[info exists vdd] && [dict get $row supply_v] != $vdd} {
            error "[file join $folder states.csv]: $cell has states at [dict get $row supply_v] V and $vdd V" {} {ZILK WIRES}
        }
        set vdd [dict get $row supply_v]
    }
    dict set figures vdd $vdd
    dict set figures leakage_a [expr {[::zilk::statistics::mean $powers] / $vdd}]
    dict set figures states [llength $powers]
    set written ""
    foreach row [::zilk::report::read_csv [file join $folder agreement.csv]] {
        if {[dict get $row cell] eq $cell} { set written [dict get $row leakage] }
    }
    if {$written eq ""} {
        error "[file join $folder agreement.csv]: no row of $cell" {} {ZILK WIRES}
    }
    dict set figures leakage $written
    return $figures
}

# File stem of a wire, and the name OpenSTA's log gives it
proc ::zilk::wires::stem {layer form length} {
    return "${layer}_${form}_[format %.6g $length]"
}

# The line of a LAYER in one FORM: the lone wire with the LEF's C, or one
# line whose coupling to its two neighbours is written to ground at factor
# 1 (grounded) or at the Miller factor (miller), with the ground and
# coupling capacitance of the layer's extraction (COUPLING)
proc ::zilk::wires::form_layer {layer form coupling} {
    set line [dict merge $layer [dict create form $form factor ""]]
    switch -- $form {
        lone { return $line }
        grounded { set factor 1.0 }
        miller { set factor [::zilk::spec::get miller_factor] }
        default {
            error "form \"$form\" is not lone, grounded or miller" {} {ZILK WIRES}
        }
    }
    foreach key {cg_f_per_um cc_f_per_um} {
        if {![dict exists $coupling $key] || ![::zilk::statistics::finite [dict get $coupling $key]]
                || [dict get $coupling $key] < 0} {
            error "layer [dict get $layer layer]: no $key of 0 or more for the $form form" {} {ZILK WIRES}
        }
        dict set line $key [dict get $coupling $key]
    }
    if {!([dict get $line cg_f_per_um] > 0)} {
        error "layer [dict get $layer layer]: a ground capacitance of [dict get $line cg_f_per_um] F/um is not positive" {} {ZILK WIRES}
    }
    if {!([string is double -strict $factor] && $factor > 0)} {
        error "the Miller factor \"$factor\" is not a positive number" {} {ZILK WIRES}
    }
    dict set line factor $factor
    dict set line c_f_per_um [expr {[dict get $line cg_f_per_um] + 2.0 * $factor * [dict get $line cc_f_per_um]}]
    return $line
}

# Capacitance at each node of a ladder of SEGMENTS equal segments holding
# PER_UM over LENGTH um, half a segment at each end
proc ::zilk::wires::nodes {per_um length segments} {
    set capacitance [expr {double($per_um) * $length / $segments}]
    set capacitances [list [expr {$capacitance / 2.0}]]
    for {set k 1} {$k < $segments} {incr k} { lappend capacitances $capacitance }
    lappend capacitances [expr {$capacitance / 2.0}]
    return $capacitances
}

# Seconds in ns to DIGITS figures. The SDF read-back compares paths to
# 10 fs, so its two paths keep 9.
proc ::zilk::wires::Ns {seconds {digits 6}} {
    return [format %.${digits}g [expr {$seconds * 1e9}]]
}

# OpenSTA's path delay against ngspice's, both in seconds, within the
# timed-path bound
proc ::zilk::wires::timed_verdict {spice sta} {
    foreach {what value} [list ngspice $spice OpenSTA $sta] {
        if {![::zilk::statistics::finite $value] || $value <= 0} {
            error "the $what path delay \"$value\" is not a positive number" {} {ZILK WIRES}
        }
    }
    set error [::zilk::statistics::error_pct $spice $sta]
    return [dict create pass [expr {abs($error) <= [::zilk::spec::get timed_path_pct]}] error $error]
}

# The pair {name value} of PAIRS whose value is the largest in magnitude;
# the first of equals
proc ::zilk::wires::worst {pairs} {
    if {![llength $pairs]} {
        error "no figure to pick the worst from" {} {ZILK WIRES}
    }
    set found ""
    foreach pair $pairs {
        lassign $pair name value
        if {![::zilk::statistics::finite $value]} {
            error "figure \"$value\" of $name is not a number" {} {ZILK WIRES}
        }
        if {$found eq "" || abs($value) > abs([lindex $found 1])} {
            set found $pair
        }
    }
    return $found
}

# A row of wires.csv with the timing step's columns added, from the
# figures of one wire (TIMED) at the load pin EDGE, the ngspice path
# SPICE in seconds
proc ::zilk::wires::timed_columns {row timed edge spice} {
    set shipped [dict get $timed shipped $edge dmp_ceff_elmore load]
    set shipped_columns [list [Ns $shipped] [::zilk::report::pct [::zilk::statistics::error_pct $spice $shipped]]]
    if {![dict exists $timed ours]} {
        return [concat $row {{} {} {} {} {} {}} $shipped_columns {{} {} {} {not timed}}]
    }
    set ours [dict get $timed ours $edge]
    set path [dict get $ours dmp_ceff_elmore load]
    set verdict [timed_verdict $spice $path]
    set arnoldi [dict get $ours arnoldi load]
    return [concat $row [list [Ns $path 9] [::zilk::report::pct [dict get $verdict error]] \
        [Ns [expr {$path - [dict get $ours dmp_ceff_elmore driver]}]] [Ns [dict get $ours dmp_ceff_elmore slew]] \
        [Ns $arnoldi] [::zilk::report::pct [::zilk::statistics::error_pct $spice $arnoldi]] \
        {*}$shipped_columns [Ns [dict get $ours sdf load] 9] \
        [dict get $timed annotation total] [dict get $timed annotation left] \
        [expr {[dict get $verdict pass] ? "pass" : "miss"}]]]
}

# The SPEF and netlist of each of WIRES ({layer length}, the layer a record
# of the tech LEF) in FOLDER, timed in OpenSTA with our Liberty of the
# kit's driver and with the kit's shipped one. Returns for each wire's stem
# the figures of each model (ours, shipped) by load pin edge and label
# (arnoldi, dmp_ceff_elmore, sdf) in seconds, and the SDF's counts of our
# model (annotation). Without the driver's arc in our Liberty the stems
# hold the shipped model alone.
proc ::zilk::wires::timed {kit view wires folder} {
    set cell [dict get $view cell]
    set input [lindex [dict get $view inputs] 0]
    set output [lindex [dict get $view outputs] 0]
    set ours [file join [::zilk::kits::build_dir $kit] liberty cells $cell.lib]
    if {![file readable $ours]} {
        error "$ours: no Liberty of $cell to time the wires with. Make one with tclsh zilk audit -kit [dict get $kit name]." {} {ZILK WIRES}
    }
    set header [::zilk::liberty::read_header $ours]
    set segments [::zilk::spec::get wire_segments]
    file mkdir [file join $folder shipped]

    # A driver arc left out of our Liberty by the unseen points can't be
    # timed with it, so only the shipped Liberty times the wires then
    set models {ours shipped}
    set libraries [list $ours [dict get $kit liberty]]
    set record [dict get [::zilk::liberty::read_cells $ours $header [list $cell]] $cell]
    set groups {}
    foreach pin [dict get $record pins] {
        if {[dict get $pin name] ne $output} continue
        foreach group [dict get $pin timing] {
            if {[dict get $group related_pin] eq $input} { lappend groups $group }
        }
    }
    if {![llength $groups]} {
        set models {shipped}
        set libraries [list [dict get $kit liberty]]
    }

    # A coupled wire's SPEF holds the victim and both neighbours, read at the
    # form's factor. A Miller wire is also written as one line with that
    # multiple of its coupling grounded (its flat copy), for the coupling read.
    set entries [dict create ours {} shipped {}]
    set count 0
    foreach wire $wires {
        lassign $wire layer length
        set form [dict get $layer form]
        set stem [stem [dict get $layer layer] $form $length]
        lassign [ladder $layer $length $segments 0.0] resistances capacitances
        set written {}
        set top zilk_wire_[incr count]
        if {$form eq "lone"} {
            set netlist [::zilk::spef::netlist [file join $folder $stem.v] $top $cell $input $output]
            set spef [::zilk::spef::write [file join $folder $stem.spef] $top $input $output $resistances $capacitances $header]
            lappend written [dict create name $stem top $top netlist $netlist spef $spef]
        } else {
            set grounds [nodes [dict get $layer cg_f_per_um] $length $segments]
            set couplings [nodes [dict get $layer cc_f_per_um] $length $segments]
            set outer [nodes [expr {[dict get $layer cg_f_per_um] + [dict get $layer cc_f_per_um]}] $length $segments]
            set netlist [::zilk::spef::coupled_netlist [file join $folder $stem.v] $top $cell $input $output]
            set spef [::zilk::spef::write_coupled [file join $folder $stem.spef] $top $input $output \
                $resistances $grounds $couplings $outer $header]
            lappend written [dict create name $stem top $top netlist $netlist spef $spef factor [dict get $layer factor]]
        }
        if {$form eq "miller"} {
            set top zilk_wire_[incr count]
            set netlist [::zilk::spef::netlist [file join $folder ${stem}_flat.v] $top $cell $input $output]
            set spef [::zilk::spef::write [file join $folder ${stem}_flat.spef] $top $input $output $resistances $capacitances $header]
            lappend written [dict create name ${stem}_flat top $top netlist $netlist spef $spef]
        }
        foreach entry $written {
            set name [dict get $entry name]
            foreach model {ours shipped} sdf [list [file join $folder $name.sdf] [file join $folder shipped $name.sdf]] {
                dict lappend entries $model [dict merge $entry [dict create sdf $sdf]]
            }
        }
    }

    set slew [::zilk::spec::get wire_slew_s]
    set timed [dict create]
    foreach model $models liberty $libraries {
        set results [::zilk::sta::wires $liberty [dict get $entries $model] $slew \
            [::zilk::spec::get wire_sdf_digits] [file join $folder $model]]
        dict for {stem labels} $results {
            foreach label $::zilk::sta::labels {
                foreach from {rise fall} {
                    set edge [dict get $labels $label out $from]
                    if {$edge ne $from} {
                        error "OpenSTA with $liberty: wire $stem ($label) ends $edge after an input $from, so its two stages of $cell do not both invert" {} {ZILK WIRES}
                    }
                }
                foreach edge {rise fall} {
                    dict set timed $stem $model $edge $label [dict get $labels $label pins $edge]
                }
            }
            if {$model eq "ours"} {
                dict set timed $stem annotation [dict get $labels annotation]
            }
        }
    }
    return $timed
}

# The benchmark of a kit's wires: the ground and coupling capacitance of
# every routing layer from the kit's extractor, the slew-bounded length of
# each layer's line in every form, the wires at fixed fractions of it, the
# length just over it, the ladder doubled on the lone wire of the most
# resistive layer, and the driver's resistance, all to the pool in two
# rounds
proc ::zilk::wires::run {kitname {names {}}} {
    set kit [::zilk::kits::get $kitname]
    set folder [::zilk::kits::build_dir $kit]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set cell [lindex [dict get $kit timed] 0]
    set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]]
    set netlist [::zilk::netlist::read [dict get $kit netlist] $cell]
    set view [::zilk::leakage::view $kit $header [dict get $shipped $cell] $netlist]
    set input [lindex [dict get $view inputs] 0]
    set driver [audit_figures $kit $cell $input]
    # The settling windows take the charge over the whole swing
    set cpin [dict get $driver cpin_swing_rise]
    set context [::zilk::kits::run_context $kit]
    set segments [::zilk::spec::get wire_segments]

    # The extraction always holds every layer, because the rules number
    # the layers by their place in the stack
    set stack [::zilk::lef::layers [dict get $kit techlef]]
    set coupling [::zilk::rcx::extract $kit $stack]
    set layers $stack
    if {[llength $names]} {
        set layers [lmap name $names {::zilk::lef::layer $stack $name}]
    }
    set wires_folder [file join $folder wires.new]
    file delete -force $wires_folder
    file mkdir $wires_folder

    # Lines of every layer in every form
    set lines {}
    foreach layer $layers {
        foreach form [::zilk::spec::get wire_forms] {
            lappend lines [form_layer $layer $form [dict get $coupling [dict get $layer layer]]]
        }
    }

    # Round one: the searches and the driver's resistance
    set arc [lindex [::zilk::timing::arcs $view [dict get $shipped $cell] $header] 0]
    set slew [::zilk::spec::get wire_slew_s]
    set points [lmap load [::zilk::spec::get wire_r0_loads_f] {list $slew $load}]
    lassign [::zilk::timing::sweep $view $arc $header $points] deck expects r0_layout
    set jobs [list [dict create name $cell.r0 deck $deck expects $expects kit $context]]
    set searches [dict create]
    foreach line $lines {
        set id [Id $line]
        lassign [search $view $header $line $cpin] deck expects layout
        lappend jobs [dict create name $cell.$id.search deck $deck expects $expects kit $context]
        dict set searches $id $layout
    }
    set results [::zilk::pool::run $jobs]
    set r0_figures [::zilk::timing::figures $view $arc $header $r0_layout [dict get $results $cell.r0] $cell.r0]
    set resistance [driver_resistance $r0_figures]
    dict for {edge ohms} $resistance {
        if {$ohms > [::zilk::spec::get wire_driver_ohm]} {
            error "$cell: its $edge output resistance of [format %.4g $ohms] ohm is over the [::zilk::spec::get wire_driver_ohm] ohm that the settling windows assume" {} {ZILK WIRES}
        }
    }
    set bounded [dict create]
    foreach line $lines {
        set id [Id $line]
        dict set bounded $id [found $view [dict get $searches $id] [dict get $results $cell.$id.search] $cell.$id.search]
    }

    # Round two: the wires, the length just over the bound, and the ladder
    # doubled on the longest lone wire of the most resistive layer
    set fractions [::zilk::spec::get wire_fractions]
    if {[lsearch -real $fractions 1] < 0} {
        error "wire_fractions must hold 1, the slew-bounded length itself, not only {$fractions}" {} {ZILK WIRES}
    }
    set over [::zilk::spec::get wire_over_factor]
    set jobs {}
    set sweeps [dict create]
    set resistive ""
    foreach line $lines {
        set id [Id $line]
        set length [dict get $bounded $id length]
        set lengths [lmap fraction $fractions {expr {$fraction * $length}}]

        # The direct runs at the found length and just over it keep the
        # search's window, and the first its count of quanta, so that it
        # repeats the search's last step under the bound exactly. With a
        # window of its own, a length found within a quantum of the bound
        # (under 0.07 % on every layer of both kits) can land either side of
        # it by the solver's step alone.
        set window [dict get $bounded $id window]
        lappend lengths [list $length $window [dict get $bounded $id quantum]] [list [expr {$over * $length}] $window]
        lassign [sweep $view $header $line $cpin $lengths] deck expects layout
        lappend jobs [dict create name $cell.$id.wires deck $deck expects $expects kit $context]
        dict set sweeps $id $layout
        if {[dict get $line form] eq "lone"
                && ($resistive eq "" || [dict get $line r_ohm_per_um] > [dict get $resistive r_ohm_per_um])} {
            set resistive $line
        }
    }
    set id [Id $resistive]
    lassign [sweep $view $header $resistive $cpin [list [dict get $bounded $id length]] [expr {2 * $segments}]] deck expects doubled_layout
    lappend jobs [dict create name $cell.$id.doubled deck $deck expects $expects kit $context]
    set results [::zilk::pool::run $jobs]

    # Tables, with the bound as the library gives it
    set limit [expr {[limit $header] / [dict get [::zilk::timing::thresholds $header] derate]}]
    set layer_rows {}
    set wire_rows {}
    set energy_rows {}
    set timed_wires {}
    foreach line $lines {
        set id [Id $line]
        set name [dict get $line layer]
        set form [dict get $line form]
        set figures [figures $view $header [dict get $sweeps $id] [dict get $results $cell.$id.wires] $cell.$id.wires]
        set bound [dict get $bounded $id]
        set length [dict get $bound length]
        lassign [lrange $figures end-1 end] at beyond
        set checks {}
        foreach figure [list $at $beyond] {
            set slews [dict create rise [dict get $figure edges rise far_slew] fall [dict get $figure edges fall far_slew]]
            set edge [slower $slews]
            lappend checks $edge [dict get $slews $edge]
        }
        lassign $checks at_edge at_slew over_edge over_slew
        lappend layer_rows [concat [list $name $form [dict get $line factor] [format %.6g [dict get $line width_um]] \
            [format %.6g [dict get $line r_ohm_per_um]] [format %.6g [expr {[dict get $line c_f_per_um] * 1e15}]] \
            [format %.6g $length] [format %.6g [dict get $line rpersq]] [format %.6g [dict get $line cpersqdist]] \
            [format %.6g [dict get $line edgecapacitance]] [dict get $line line] \
            [format %.6g [dict get $bound high]] [dict get $bound halvings] [format %.6g [expr {$limit * 1e9}]] \
            [dict get $bound edge] $at_edge [format %.6g [expr {$at_slew * 1e9}]] \
            [format %.6g [expr {$over * $length}]] $over_edge [format %.6g [expr {$over_slew * 1e9}]]] \
            [coupling_columns $line [dict get $coupling $name]]]

        foreach figure [lrange $figures 0 end-2] fraction $fractions {
            set wire_length [dict get $figure length]
            lappend timed_wires [list $line $wire_length]
            set cwire [expr {[dict get $line c_f_per_um] * $wire_length}]
            set rwire [expr {[dict get $line r_ohm_per_um] * $wire_length}]
            foreach input_edge {rise fall} {
                set edge [wire_edge $input_edge]
                set load [dict get $driver cpin_$edge]
                lassign [ladder $line $wire_length $segments $load] resistances capacitances
                set elmore [elmore 0 $resistances $capacitances]
                set with_r0 [elmore [dict get $resistance $edge] $resistances $capacitances]
                set path [dict get $figure edges $edge path]
                set wire [dict get $figure edges $edge wire]
                lappend wire_rows [list $name [format %.6g $wire_length] $fraction $edge $input_edge \
                    [format %.6g [expr {$path * 1e9}]] [format %.6g [expr {$wire * 1e9}]] \
                    [format %.6g [expr {$elmore * 1e9}]] [::zilk::report::pct [::zilk::statistics::error_pct $wire $elmore]] \
                    [format %.6g [expr {$with_r0 * 1e9}]] [::zilk::report::pct [::zilk::statistics::error_pct $path $with_r0]] \
                    [format %.6g [expr {[dict get $figure edges $edge far_slew] * 1e9}]] \
                    [format %.6g [expr {[dict get $figure edges $edge near_slew] * 1e9}]] \
                    [format %.6g $rwire] [format %.6g [expr {$cwire * 1e15}]] [format %.6g [expr {$load * 1e15}]] \
                    [format %.6g [dict get $resistance $edge]] $form [dict get $line factor]]
            }

            # Energy of the lone wire: the wire and the load pin are charged
            # over the whole swing on the rising edge
            if {$form ne "lone"} continue
            set delay [expr {([dict get $figure edges rise path] + [dict get $figure edges fall path]) / 2.0}]
            set power [power [dict get $driver cpin_swing_rise] $cwire [dict get $driver vdd] [dict get $driver leakage_a] $delay]
            set integrated [dict get $figure energy]
            lappend energy_rows [list $name [format %.6g $wire_length] $fraction [format %.6g [expr {$delay * 1e9}]] \
                [format %.6g [expr {$cwire * 1e15}]] [format %.6g [expr {[dict get $driver cpin_swing_rise] * 1e15}]] \
                [format %.6g [dict get $driver vdd]] [format %.6g [dict get $driver leakage_a]] \
                [format %.6g [dict get $power power]] [format %.6g [expr {[dict get $power energy] * 1e15}]] \
                [format %.6g [expr {[dict get $power edp] * 1e24}]] [format %.6g [expr {$integrated * 1e15}]] \
                [::zilk::report::pct [::zilk::statistics::error_pct $integrated [dict get $power energy]]]]
        }
    }

    # Every wire's SPEF and netlist, timed in OpenSTA with our Liberty and the kit's
    set timed [timed $kit $view $timed_wires [file join $wires_folder sta]]
    set wire_rows [lmap row $wire_rows {
        lassign $row name length - edge - path
        set form [lindex $row 17]
        set stem [stem $name $form $length]
        set row [timed_columns $row [dict get $timed $stem] $edge [expr {$path * 1e-9}]]
        concat $row [read_columns $timed $stem $form $edge]
    }]

    # The ladder doubled, against the wire at the whole length with its own window
    set id [Id $resistive]
    set name [dict get $resistive layer]
    set single [lindex [figures $view $header [dict get $sweeps $id] [dict get $results $cell.$id.wires] $cell.$id.wires] [lsearch -real $fractions 1]]
    set double [lindex [figures $view $header $doubled_layout [dict get $results $cell.$id.doubled] $cell.$id.doubled] 0]
    set segment_rows {}
    foreach edge {rise fall} {
        foreach item {path wire} {
            set first [dict get $single edges $edge $item]
            set second [dict get $double edges $edge $item]
            lappend segment_rows [list $name [format %.6g [dict get $single length]] $segments [expr {2 * $segments}] \
                $edge $item [format %.8g [expr {$first * 1e9}]] [format %.8g [expr {$second * 1e9}]] \
                [format %.4f [::zilk::statistics::error_pct $second $first]] [::zilk::spec::get wire_segments_pct]]
        }
    }

    set driver_rows {}
    lassign $r0_figures small large
    foreach edge {rise fall} {
        lappend driver_rows [list $cell $edge [format %.6g [dict get $resistance $edge]] \
            [format %.6g [dict get $small load]] [format %.6g [dict get $large load]] \
            [format %.6g [expr {[dict get $small values cell_$edge] * 1e9}]] [format %.6g [expr {[dict get $large values cell_$edge] * 1e9}]] \
            [format %.6g [expr {[dict get $driver cpin_$edge] * 1e15}]] [format %.6g [dict get $driver leakage_a]] \
            [dict get $driver states] [dict get $driver leakage] [format %.6g [dict get $driver vdd]]]
    }

    variable layer_columns
    variable wire_columns
    ::zilk::report::write_csv [file join $wires_folder layers.csv] $layer_columns $layer_rows
    ::zilk::report::write_csv [file join $wires_folder wires.csv] $wire_columns $wire_rows
    ::zilk::report::write_csv [file join $wires_folder energy.csv] \
        {layer length_um fraction delay_ns c_wire_ff c_pin_ff vdd_v leakage_a power_w energy_fj edp_fj_ns integrated_fj energy_error_pct} $energy_rows
    ::zilk::report::write_csv [file join $wires_folder segments.csv] \
        {layer length_um segments doubled edge delay ngspice_ns doubled_ns change_pct bound_pct} $segment_rows
    ::zilk::report::write_csv [file join $wires_folder driver.csv] \
        {cell edge r0_ohm load_small_f load_large_f delay_small_ns delay_large_ns c_pin_ff leakage_a leakage_states leakage vdd_v} $driver_rows
    set made "zilk wires -kit $kitname[expr {[llength $names] ? " -layers [join $names]" : ""}], from [file tail [dict get $kit techlef]], [file tail [::zilk::kits::rcx_rules $kit]] and [file tail [dict get $kit netlist]], with the audit's figures of $cell"
    report [file join $wires_folder report.md] $kitname [dict get $kit corner] $made $cell $driver \
        $layer_rows $wire_rows $energy_rows $segment_rows $driver_rows
    ::zilk::report::install $folder wires
    return $bounded
}

# The coupling columns of layers.csv for a LINE, from the figures of its
# layer's extraction (COUPLING), in fF/um and ohm/um
proc ::zilk::wires::coupling_columns {line coupling} {
    set reading [dict get $coupling reading]
    set rules [dict get $coupling [expr {$reading in {edge wire} ? $reading : "edge"}]]
    set columns [list [format %.6g [dict get $line spacing_um]]]
    foreach value [list [dict get $coupling cg_f_per_um] [dict get $coupling cc_f_per_um] [dict get $coupling lone_f_per_um]] {
        lappend columns [format %.6g [expr {$value * 1e15}]]
    }
    lappend columns [format %.6g [dict get $coupling r_ohm_per_um]] [dict get $coupling folded] $reading
    foreach key {cg_f_per_um cc_f_per_um lone_f_per_um} {
        lappend columns [format %.6g [expr {[dict get $rules $key] * 1e15}]]
    }
    return $columns
}

# Name of a layer's line in one form, for jobs and tables
proc ::zilk::wires::Id {line} {
    return [dict get $line layer].[dict get $line form]
}

# The columns of a Miller wire's coupling read: OpenSTA on its flat copy,
# and the coupled read against it in percent. Other forms leave them empty.
proc ::zilk::wires::read_columns {timed stem form edge} {
    if {$form ne "miller" || ![dict exists $timed $stem ours]} {
        return {{} {}}
    }
    set coupled [dict get $timed $stem ours $edge dmp_ceff_elmore load]
    set flat [dict get $timed ${stem}_flat ours $edge dmp_ceff_elmore load]
    return [list [Ns $flat 9] [format %.4f [::zilk::statistics::error_pct $flat $coupled]]]
}

# The study's short report
proc ::zilk::wires::report {path kit corner made cell driver layer_rows wire_rows energy_rows segment_rows driver_rows} {
    set lines {}
    lappend lines "# Wires, $kit $corner" ""
    lappend lines "Made by `$made`. The driver and the load are $cell, the driver's input is a ramp of\
        [format %g [expr {[::zilk::spec::get wire_slew_s] * 1e9}]] ns by the library's slew thresholds, and every wire is a ladder of\
        [::zilk::spec::get wire_segments] pi segments. Delays are from the 50 % points, slews by the library's thresholds." ""
    set leakage [expr {[dict get $driver leakage] eq "written" ? "as written in our Liberty" \
        : "measured, although it is left out of our written Liberty"}]
    lappend lines "The load pin is [format %.4g [expr {[dict get $driver cpin_rise] * 1e15}]] fF rising and\
        [format %.4g [expr {[dict get $driver cpin_fall] * 1e15}]] fF falling as written in our Liberty\
        ([format %.4g [expr {[dict get $driver cpin_swing_rise] * 1e15}]] fF over the whole rising swing, which the energy and the settling windows take),\
        and the driver's mean leakage current over its\
        [dict get $driver states] states is [format %.4g [expr {[dict get $driver leakage_a] * 1e12}]] pA ($leakage), both from the audit." ""
    lappend lines "| Driver output edge | R0 (ohm) | Delay into [format %.4g [expr {[lindex $driver_rows 0 3] * 1e15}]] fF (ns) | Delay into [format %.4g [expr {[lindex $driver_rows 0 4] * 1e15}]] fF (ns) |"
    lappend lines "|---|---|---|---|"
    foreach row $driver_rows {
        lassign $row - edge ohms - - small large
        lappend lines "| $edge | $ohms | $small | $large |"
    }

    # A wire of a layer, form and fraction, by edge
    set at [dict create]
    foreach wire $wire_rows {
        dict set at [lindex $wire 0] [lindex $wire 17] [lindex $wire 2] [lindex $wire 3] $wire
    }

    lappend lines "" "## Lone wires" ""
    lappend lines "R and C per micrometre at the layer's width from the tech LEF. The slew-bounded length is the longest wire whose far-end slew\
        on the slower edge is within the library's default_max_transition ([lindex $layer_rows 0 13] ns). Delays, Elmore and energy are those of that wire,\
        Elmore from the driver pin against the ngspice wire delay, and the energy is that of one full cycle." ""
    lappend lines "| Layer | R (ohm/um) | C (fF/um) | Slew-bounded length (um) | Path delay, rise (ns) | Path delay, fall (ns) | Elmore, rise (ns) | Over ngspice | Elmore, fall (ns) | Over ngspice | EDP (fJ ns) | Energy (fJ) | Integrated (fJ) | Error |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $layer_rows {
        lassign $row name form - - r c length
        if {$form ne "lone"} continue
        set edges [Edges $at $name lone 1 $path]
        set energy [lindex [lmap entry $energy_rows {expr {[lindex $entry 0] eq $name && [lindex $entry 2] == 1 ? $entry : [continue]}}] 0]
        if {$energy eq ""} {
            error "$path: layer $name has no energy at its slew-bounded length" {} {ZILK WIRES}
        }
        lappend lines "| $name | $r | $c | $length | [lindex [dict get $edges rise] 5] | [lindex [dict get $edges fall] 5] |\
            [lindex [dict get $edges rise] 7] | [lindex [dict get $edges rise] 8] % | [lindex [dict get $edges fall] 7] | [lindex [dict get $edges fall] 8] % |\
            [lindex $energy 10] | [lindex $energy 9] | [lindex $energy 11] | [lindex $energy 12] % |"
    }

    lappend lines "" "## Coupling" ""
    lappend lines "Ground capacitance Cg and coupling Cc to each neighbour per micrometre, from one OpenRCX extraction of the kit's rules over\
        a lone wire and three wires at the layer's minimum width and spacing, beside the lone wire's C from the tech LEF and from the\
        extraction. The rules' rows, read at the minimum spacing in the reading that the extraction supports, are the second figure.\
        A layer marked folded has no coupling in its rules. Its Cg is then the lone wire's extracted C, and the rise of the middle\
        wire's ground at minimum spacing is split between the two neighbours as Cc." ""
    lappend lines "| Layer | Spacing (um) | Cg (fF/um) | Cc (fF/um) | Lone C, LEF (fF/um) | Lone C, extraction (fF/um) | R, LEF (ohm/um) | R, extraction (ohm/um) | Rules reading | Rules Cg | Rules Cc | Rules lone C | Note |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $layer_rows {
        lassign $row name form - - r c
        if {$form ne "lone"} continue
        lassign [lrange $row 20 end] spacing cg cc lone rcx_r folded reading rules_cg rules_cc rules_lone
        lappend lines "| $name | $spacing | $cg | $cc | $c | $lone | $r | $rcx_r | $reading | $rules_cg | $rules_cc | $rules_lone | [expr {$folded ? "folded" : ""}] |"
    }

    lappend lines "" "## Coupled forms" ""
    lappend lines "Each form is one line. The grounded form writes both couplings to ground at factor 1 (Cg + 2 Cc), and the Miller form at\
        [::zilk::spec::get miller_factor] (Cg + 2 F Cc). OpenSTA reads the grounded and Miller wires' SPEF with its coupling\
        capacitors at the same factor. The error is OpenSTA with our Liberty against ngspice at the slew-bounded length." ""
    lappend lines "| Layer | Form | C (fF/um) | Slew-bounded length (um) | Path, rise (ns) | OpenSTA error, rise | Path, fall (ns) | OpenSTA error, fall |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row $layer_rows {
        lassign $row name form - - - c length
        set edges [Edges $at $name $form 1 $path]
        lappend lines "| $name | $form | $c | $length | [lindex [dict get $edges rise] 5] | [Percent [lindex [dict get $edges rise] 20]] |\
            [lindex [dict get $edges fall] 5] | [Percent [lindex [dict get $edges fall] 20]] |"
    }

    lappend lines "" "## Every wire" ""
    lappend lines "The edge is the one at the load pin. Elmore with R0 puts the driver's measured resistance of that edge in front of the ladder\
        and is set against the ngspice path delay. Each wire runs with a settling window of its own, so the wire at the whole\
        slew-bounded length can lie a little over the bound, which the gate judges on the search's own window." ""
    lappend lines "| Layer | Form | Length (um) | Edge | Path (ns) | Wire (ns) | Elmore (ns) | Over | Elmore with R0 (ns) | Over the path | Far-end slew (ns) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $wire_rows {
        lassign $row name length - edge - delay wire elmore over with_r0 over_r0 far
        lappend lines "| $name | [lindex $row 17] | $length | $edge | $delay | $wire | $elmore | $over % | $with_r0 | $over_r0 % | $far |"
    }

    lappend lines "" "## OpenSTA" ""
    lappend lines "OpenSTA reads each wire's netlist and SPEF (the same ladder) with our Liberty of $cell, and again with the kit's shipped\
        Liberty, the input transition being the ramp's. The path runs from the input port to the load pin. The gate holds OpenSTA\
        with our Liberty and dmp_ceff_elmore within [::zilk::spec::get timed_path_pct] % of ngspice on every wire and edge of every form. The\
        arnoldi calculator and the shipped Liberty are reported beside it, without a gate. A miss is marked and stays in the tables." ""
    lappend lines "| Model | Delay calculator | Worst error, rise | Worst error, fall |"
    lappend lines "|---|---|---|---|"
    foreach {model calculator column} {ours dmp_ceff_elmore 20 ours arnoldi 24 shipped dmp_ceff_elmore 26} {
        set cells {}
        foreach edge {rise fall} {
            set pairs [lmap row $wire_rows {expr {[lindex $row 3] eq $edge && [lindex $row $column] ne "" ?
                [list "[lindex $row 0] [lindex $row 17] [lindex $row 1] um" [lindex $row $column]] : [continue]}}]
            if {![llength $pairs]} {
                lappend cells "not timed"
                continue
            }
            lassign [worst $pairs] where value
            lappend cells "$value % ($where)"
        }
        lappend lines "| [dict get {ours "zilk" shipped "shipped"} $model] | $calculator | [join $cells { | }] |"
    }
    lappend lines ""
    lappend lines "| Layer | Form | Length (um) | Edge | ngspice path (ns) | OpenSTA (ns) | Error | Verdict | arnoldi (ns) | Error | Shipped Liberty (ns) | Error | ngspice wire (ns) | OpenSTA wire (ns) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $wire_rows {
        lassign $row name length - edge - delay wire
        lassign [lrange $row 19 30] sta error sta_wire - arnoldi arnoldi_error shipped shipped_error - - - verdict
        lappend lines "| $name | [lindex $row 17] | $length | $edge | $delay | $sta | $error % | $verdict | $arnoldi | $arnoldi_error % | $shipped | $shipped_error % | $wire | $sta_wire |"
    }

    lappend lines "" "## Coupling read" ""
    lappend lines "OpenSTA on each Miller wire's SPEF with coupling capacitors, read at [::zilk::spec::get miller_factor], against the same wire\
        written as one line with [::zilk::spec::get miller_factor] times its coupling grounded. The bound is\
        [::zilk::spec::get coupling_read_pct] %." ""
    lappend lines "| Layer | Length (um) | Edge | Coupled (ns) | Grounded copy (ns) | Difference |"
    lappend lines "|---|---|---|---|---|---|"
    foreach row $wire_rows {
        if {[lindex $row 17] ne "miller"} continue
        lassign $row name length - edge
        lappend lines "| $name | $length | $edge | [lindex $row 19] | [lindex $row 31] | [Percent [lindex $row 32]] |"
    }

    lappend lines "" "## Segments" ""
    lappend lines "The longest lone wire of the most resistive layer with the ladder doubled. The bound is [::zilk::spec::get wire_segments_pct] %." ""
    lappend lines "| Layer | Length (um) | Edge | Delay | [::zilk::spec::get wire_segments] segments (ns) | [expr {2 * [::zilk::spec::get wire_segments]}] segments (ns) | Change |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach row $segment_rows {
        lassign $row name length - - edge item first second change
        lappend lines "| $name | $length | $edge | $item | $first | $second | $change % |"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Both edges of the wire of a layer, form and fraction in AT, from the
# report's table
proc ::zilk::wires::Edges {at name form fraction path} {
    if {![dict exists $at $name $form $fraction rise] || ![dict exists $at $name $form $fraction fall]} {
        error "$path: layer $name has no $form wire at [expr {$fraction == 1 ? "its slew-bounded length" : "$fraction of it"}]" {} {ZILK WIRES}
    }
    return [dict get $at $name $form $fraction]
}

# A percentage for a table, or "not timed" where there is none
proc ::zilk::wires::Percent {value} {
    return [expr {$value eq "" ? "not timed" : "$value %"}]
}

# The gates of the benchmark, from its tables: each slew-bounded length
# against its direct runs, and the ladder doubled
proc ::zilk::wires::check {kitname} {
    set kit [::zilk::kits::get $kitname]
    set folder [file join [::zilk::kits::build_dir $kit] wires]
    if {![file isdirectory $folder]} {
        return [list [list [list slew-bound $kitname 0 "no wires run in $folder: run tclsh zilk wires -kit $kitname"]] {}]
    }
    set gates {}
    set layers [::zilk::report::read_csv [file join $folder layers.csv]]
    set wires [::zilk::report::read_csv [file join $folder wires.csv]]
    if {![llength $layers]} {
        return [list [list [list slew-bound $kitname 0 "[file join $folder layers.csv] holds no layer"]] {}]
    }
    variable layer_columns
    foreach column $layer_columns {
        if {![dict exists [lindex $layers 0] $column]} {
            return [list [list [list slew-bound $kitname 0 "[file join $folder layers.csv] has no column $column: run tclsh zilk wires -kit $kitname"]] {}]
        }
    }
    set over [::zilk::spec::get wire_over_factor]
    set fractions [::zilk::spec::get wire_fractions]
    set rcx {}
    foreach row $layers {
        set name "[dict get $row layer] [dict get $row form]"
        if {[dict get $row form] eq "lone"} {
            lappend rcx [rcx_gate $row]
        }
        set numbers {}
        foreach key {slew_bounded_um limit_ns found_far_slew_ns over_um over_far_slew_ns} {
            set value [dict get $row $key]
            if {![::zilk::statistics::finite $value] || $value <= 0} {
                lappend gates [list slew-bound $name 0 "layers.csv gives $key \"$value\", not a positive number"]
                break
            }
            dict set numbers $key $value
        }
        if {[dict size $numbers] != 5} continue
        dict with numbers {}
        set text "[format %.6g $slew_bounded_um] um at [format %.4g $found_far_slew_ns] ns ([dict get $row found_edge]),\
            [format %.6g $over_um] um at [format %.4g $over_far_slew_ns] ns ([dict get $row over_edge]), bound [format %.4g $limit_ns] ns"
        if {abs($over_um - $over * $slew_bounded_um) > 1e-4 * $over_um} {
            lappend gates [list slew-bound $name 0 "the length over the bound is not $over times the found one: $text"]
        } else {
            lappend gates [list slew-bound $name [expr {$found_far_slew_ns <= $limit_ns && $over_far_slew_ns > $limit_ns}] $text]
        }
        set count [llength [lmap wire $wires {expr {[dict exists $wire form] && [dict get $wire layer] eq [dict get $row layer]
            && [dict get $wire form] eq [dict get $row form] ? 1 : [continue]}}]]
        if {$count != 2 * [llength $fractions]} {
            lappend gates [list slew-bound "$name wires" 0 "wires.csv has $count rows of the layer, not [expr {2 * [llength $fractions]}]"]
        }
    }
    set segments [::zilk::report::read_csv [file join $folder segments.csv]]
    if {![llength $segments]} {
        lappend gates [list segments $kitname 0 "[file join $folder segments.csv] holds no row"]
    }
    foreach row $segments {
        set subject "[dict get $row layer] [dict get $row edge] [dict get $row delay]"
        set first [dict get $row ngspice_ns]
        set second [dict get $row doubled_ns]
        if {![::zilk::statistics::finite $first] || ![::zilk::statistics::finite $second] || $second <= 0} {
            lappend gates [list segments $subject 0 "segments.csv gives \"$first\" and \"$second\" ns"]
            continue
        }
        set verdict [within $first $second [::zilk::spec::get wire_segments_pct]]
        lappend gates [list segments $subject [dict get $verdict pass] \
            "[dict get $row segments] segments [format %.6g $first] ns, [dict get $row doubled] segments [format %.6g $second] ns, [::zilk::report::pct [dict get $verdict error]] %, bound [::zilk::spec::get wire_segments_pct] % at [dict get $row length_um] um"]
    }
    lassign [timed_gates $kit $folder $wires $layers] timed_gates missed
    return [list [concat $gates $timed_gates $rcx] $missed]
}

# The layer's extraction against the rules' rows in the reading it
# supports, from a row of layers.csv
proc ::zilk::wires::rcx_gate {row} {
    set name [dict get $row layer]
    set bound [::zilk::spec::get rcx_rules_pct]
    if {[dict get $row rules_reading] ni {edge wire}} {
        return [list rcx-rules $name 0 "no reading of the rules agrees with the extraction within $bound % (layers.csv gives \"[dict get $row rules_reading]\")"]
    }
    set problems {}
    set figures {}
    foreach {what extracted rules} {Cg cg_ff_per_um rules_cg_ff_per_um Cc cc_ff_per_um rules_cc_ff_per_um "lone C" lone_rcx_ff_per_um rules_lone_ff_per_um} {
        set first [dict get $row $extracted]
        set second [dict get $row $rules]
        if {![::zilk::statistics::finite $first] || ![::zilk::statistics::finite $second] || $first < 0 || $second < 0} {
            lappend problems "layers.csv gives $what \"$first\" extracted and \"$second\" from the rules"
            continue
        }
        if {$first == 0 && $second == 0} {
            lappend figures "$what 0 in both"
            continue
        }
        if {$first == 0} {
            lappend problems "$what is 0 extracted and $second fF/um from the rules"
            continue
        }
        set verdict [within $second $first $bound]
        if {![dict get $verdict pass]} {
            lappend problems "$what [format %.6g $second] fF/um from the rules against [format %.6g $first] extracted, [::zilk::report::pct [dict get $verdict error]] %"
        }
        lappend figures "$what [::zilk::report::pct [dict get $verdict error]] %"
    }
    if {[llength $problems]} {
        return [list rcx-rules $name 0 "[join $problems {; }], bound $bound %"]
    }
    return [list rcx-rules $name 1 "the rules in the [dict get $row rules_reading] reading against the extraction: [join $figures {, }], bound $bound %"]
}

# The timed-path gate of every wire and edge, the coupling read of every
# Miller wire, the SDF read back and each wire's SPEF against its ladder,
# from the wires' table and files in FOLDER. Returns the gates, and the
# wires that missed by KIT/CORNER/LAYER/FORM/LENGTH/EDGE with their error.
proc ::zilk::wires::timed_gates {kit folder wires {layers {}}} {
    set kitname [dict get $kit name]
    set corner [dict get $kit corner]
    set missed [dict create]
    set gates {}
    set lines [dict create]
    foreach row $layers {
        if {[dict exists $row form] && [dict get $row form] eq "lone"} {
            dict set lines [dict get $row layer] $row
        }
    }
    set columns {form factor sta_path_ns sta_error_pct arnoldi_error_pct shipped_error_pct sdf_path_ns sdf_arcs sdf_not_annotated
        timed_path flat_path_ns coupling_read_pct}
    if {![llength $wires]} {
        return [list [list [list timed-paths $kitname 0 "[file join $folder wires.csv] holds no wire"]] $missed]
    }
    foreach column $columns {
        if {![dict exists [lindex $wires 0] $column]} {
            return [list [list [list timed-paths $kitname 0 "[file join $folder wires.csv] has no column $column: run tclsh zilk wires -kit $kitname"]] $missed]
        }
    }
    set bound [::zilk::spec::get timed_path_pct]
    set floor [::zilk::spec::get wire_sdf_floor_s]
    set stems [dict create]
    set driver [lindex [dict get $kit timed] 0]
    foreach row $wires {
        dict with row {}
        set subject "$layer $form $length_um um $edge"
        dict set stems [stem $layer $form $length_um] $row
        if {$timed_path eq "not timed"} {
            set arcs [lsearch -all -inline -glob [dict keys [::zilk::timing::leftout $kit]] $driver/$corner/*]
            if {[llength $arcs]} {
                set reason "not timed: the arc [lindex [split [lindex $arcs 0] /] end] of $driver is left out of the written Liberty (shipped Liberty $shipped_error_pct %)"
                lappend gates [list timed-paths $subject na $reason] [list sdf-readback $subject na $reason]
                if {$form eq "miller"} {
                    lappend gates [list coupling-read $subject na $reason]
                }
            } else {
                lappend gates [list timed-paths $subject 0 "wires.csv says not timed, but the last timing run left no arc of $driver out"]
            }
            continue
        }
        set garbled [lmap column {ngspice_path_ns sta_path_ns} {
            expr {[::zilk::statistics::finite [set $column]] ? [continue] : "$column \"[set $column]\""}}]
        if {[llength $garbled]} {
            lappend gates [list timed-paths $subject 0 "wires.csv gives [join $garbled { and }], not a number"]
        } elseif {[catch {timed_verdict [expr {$ngspice_path_ns * 1e-9}] [expr {$sta_path_ns * 1e-9}]} verdict]} {
            lappend gates [list timed-paths $subject 0 "wires.csv: $verdict"]
        } else {
            set error [dict get $verdict error]
            set text "OpenSTA $sta_path_ns ns, ngspice $ngspice_path_ns ns, [::zilk::report::pct $error] %, bound $bound %\
                (arnoldi $arnoldi_error_pct %, shipped Liberty $shipped_error_pct %)"
            set pass [dict get $verdict pass]
            if {$timed_path ne [expr {$pass ? "pass" : "miss"}]} {
                lappend gates [list timed-paths $subject 0 "wires.csv says $timed_path, the figures give $text"]
            } elseif {$pass} {
                lappend gates [list timed-paths $subject 1 $text]
            } else {
                lappend gates [list timed-paths $subject leftout $text]
                dict set missed $kitname/$corner/$layer/$form/$length_um/$edge $error
            }
        }

        # The coupled SPEF at the Miller factor against its flat copy
        if {$form eq "miller"} {
            lappend gates [coupling_read $subject $sta_path_ns $flat_path_ns $coupling_read_pct]
        }

        # The SDF alone, on the bare netlist, gives the same path
        set stem [stem $layer $form $length_um]
        set sdf [file join $folder sta $stem.sdf]
        if {![file readable $sdf]} {
            lappend gates [list sdf-readback $subject 0 "$sdf: no SDF"]
        } elseif {![string is digit -strict $sdf_arcs] || ![string is digit -strict $sdf_not_annotated] || $sdf_arcs == 0
                || ![::zilk::statistics::finite $sdf_path_ns] || ![::zilk::statistics::finite $sta_path_ns]} {
            lappend gates [list sdf-readback $subject 0 "wires.csv gives \"$sdf_arcs\" arcs, \"$sdf_not_annotated\" not annotated and paths of \"$sdf_path_ns\" ns from the SDF and \"$sta_path_ns\" ns"]
        } else {
            set difference [expr {abs($sdf_path_ns - $sta_path_ns) * 1e-9}]
            lappend gates [list sdf-readback $subject [expr {$sdf_not_annotated == 0 && $difference <= $floor}] \
                "[expr {$sdf_arcs - $sdf_not_annotated}] of $sdf_arcs delay arcs annotated, path $sdf_path_ns ns from the SDF against $sta_path_ns ns, bound [format %.3g [expr {$floor * 1e12}]] ps"]
        }
    }

    # Each SPEF read back against its ladder, and a Miller wire's flat copy
    dict for {stem row} $stems {
        set subject "[dict get $row layer] [dict get $row form] [dict get $row length_um] um"
        set layer [expr {[dict exists $lines [dict get $row layer]] ? [dict get $lines [dict get $row layer]] : ""}]
        set path [file join $folder sta $stem.spef]
        if {[dict get $row form] eq "lone"} {
            lappend gates [spef_gate $subject $path [dict get $row r_wire_ohm] [expr {[dict get $row c_wire_ff] * 1e-15}]]
            continue
        }
        if {$layer eq ""} {
            lappend gates [list spef $subject 0 "layers.csv has no lone row of [dict get $row layer] to give its Cg and Cc"]
            continue
        }
        set length [dict get $row length_um]
        lappend gates [coupled_spef_gate $subject $path [file join $folder sta $stem.v] [dict get $row r_wire_ohm] \
            [expr {[dict get $layer cg_ff_per_um] * $length * 1e-15}] [expr {[dict get $layer cc_ff_per_um] * $length * 1e-15}]]
        if {[dict get $row form] eq "miller"} {
            lappend gates [spef_gate "$subject flat copy" [file join $folder sta ${stem}_flat.spef] \
                [dict get $row r_wire_ohm] [expr {[dict get $row c_wire_ff] * 1e-15}]]
        }
    }
    return [list $gates $missed]
}

# The coupling read of one Miller wire and edge: OpenSTA on the coupled
# SPEF (COUPLED, ns) against its flat copy (FLAT, ns), and the difference
# that wires.csv records (RECORDED, %)
proc ::zilk::wires::coupling_read {subject coupled flat recorded} {
    set bound [::zilk::spec::get coupling_read_pct]
    if {![::zilk::statistics::finite $coupled] || ![::zilk::statistics::finite $flat] || !($flat > 0)} {
        return [list coupling-read $subject 0 "wires.csv gives \"$coupled\" ns coupled and \"$flat\" ns for the flat copy"]
    }
    set verdict [within $coupled $flat $bound]
    set error [dict get $verdict error]
    set text "coupled SPEF at [::zilk::spec::get miller_factor] $coupled ns, flat copy $flat ns, [format %+.3f $error] %, bound $bound %"
    if {![::zilk::statistics::finite $recorded] || abs($recorded - $error) > 0.01} {
        return [list coupling-read $subject 0 "wires.csv records \"$recorded\" %, the figures give $text"]
    }
    return [list coupling-read $subject [dict get $verdict pass] $text]
}

# A lone wire's SPEF, or a Miller wire's flat copy, at PATH against its
# ladder of R ohms and C farads: the net w alone, joined, with the ladder's
# count of resistors and capacitors, and R, C and the *D_NET total within
# the bound
proc ::zilk::wires::spef_gate {subject path r c} {
    set share [::zilk::spec::get wire_spef_pct]
    set segments [::zilk::spec::get wire_segments]
    if {[catch {::zilk::spef::read $path} nets]} {
        return [list spef $subject 0 $nets]
    }
    if {[dict keys $nets] ne "w"} {
        return [list spef $subject 0 "$path holds the nets {[dict keys $nets]}, not w alone"]
    }
    set net [dict get $nets w]
    set problems {}
    set lost [::zilk::spef::unreached $net]
    if {[llength $lost]} {
        lappend problems "not joined to the driving pin by resistors: [join $lost {, }]"
    }
    if {[dict get $net resistors] != $segments || [dict get $net capacitors] != $segments + 1 || [dict get $net couplers]} {
        lappend problems "[dict get $net resistors] resistors, [dict get $net capacitors] capacitors and [dict get $net couplers] coupling capacitors, not $segments, [expr {$segments + 1}] and none"
    }
    set figures [Figures problems [list R [dict get $net resistance] $r C [dict get $net capacitance] $c \
        "*D_NET total" [dict get $net total] [dict get $net capacitance]]]
    return [list spef $subject [expr {![llength $problems]}] \
        [expr {[llength $problems] ? [join $problems {; }] : "[join $figures {, }] against the ladder, bound $share %"}]]
}

# Each written figure of FIGURES ({what written ladder ...}) against the
# ladder's, within the SPEF bound. Problems are added to the caller's list.
proc ::zilk::wires::Figures {problemsVariable figures} {
    upvar 1 $problemsVariable problems
    set share [::zilk::spec::get wire_spef_pct]
    set found {}
    foreach {what written ladder} $figures {
        if {[catch {within $written $ladder $share} verdict]} {
            lappend problems "$what: $verdict"
            continue
        }
        if {![dict get $verdict pass]} {
            lappend problems "$what [format %.6g $written] against [format %.6g $ladder], [::zilk::report::pct [dict get $verdict error]] %"
        }
        lappend found "$what [::zilk::report::pct [dict get $verdict error]] %"
    }
    return $found
}

# A coupled wire's SPEF at PATH and its netlist NETLIST against its ladder
# of R ohms, ground CG and coupling CC farads to each neighbour: the nets
# w, a and b, each joined; the victim's counts of resistors, capacitors
# and coupling capacitors; every coupling capacitor from a node of w to
# the node at the same place on a neighbour net of the netlist; and R,
# ground, the coupling to each neighbour and the *D_NET total within the
# bound
proc ::zilk::wires::coupled_spef_gate {subject path netlist r cg cc} {
    set share [::zilk::spec::get wire_spef_pct]
    set segments [::zilk::spec::get wire_segments]
    if {[catch {::zilk::spef::read $path} nets]} {
        return [list spef $subject 0 $nets]
    }
    if {[catch {::zilk::spef::verilog $netlist} design]} {
        return [list spef $subject 0 $design]
    }
    if {[lsort [dict keys $nets]] ne {a b w}} {
        return [list spef $subject 0 "$path holds the nets {[dict keys $nets]}, not w, a and b"]
    }
    set problems {}
    dict for {name net} $nets {
        set lost [::zilk::spef::unreached $net]
        if {[llength $lost]} {
            lappend problems "net $name is not joined to its driving pin by resistors: [join $lost {, }]"
        }
    }
    set victim [dict get $nets w]
    if {[dict get $victim resistors] != $segments || [dict get $victim capacitors] != $segments + 1
            || [dict get $victim couplers] != 2 * ($segments + 1)} {
        lappend problems "w has [dict get $victim resistors] resistors, [dict get $victim capacitors] capacitors and\
            [dict get $victim couplers] coupling capacitors, not $segments, [expr {$segments + 1}] and [expr {2 * ($segments + 1)}]"
    }

    # Place of each node on its net's ladder, and the net of a pin node
    set places [dict create]
    dict for {name net} $nets {
        set index 0
        foreach node [dict get $net nodes] {
            dict set places $node [list $name $index]
            incr index
        }
    }
    set coupling [dict create a 0.0 b 0.0]
    foreach capacitor [dict get $victim couplings] {
        lassign $capacitor near far farads
        set far_net [expr {[dict exists [dict get $design pins] $far] ? [dict get $design pins $far] : [lindex [split $far :] 0]}]
        if {$far_net ni [dict get $design nets]} {
            lappend problems "a coupling capacitor from $near goes to $far, on a net that $netlist lacks"
            continue
        }
        if {![dict exists $places $near] || [lindex [dict get $places $near] 0] ne "w"} {
            lappend problems "a coupling capacitor of w starts at $near, which is no node of w"
            continue
        }
        if {![dict exists $places $far] || [lindex [dict get $places $far] 0] ni {a b}
                || [lindex [dict get $places $far] 1] != [lindex [dict get $places $near] 1]} {
            lappend problems "the coupling capacitor from $near goes to $far, not to the same place on a or b"
            continue
        }
        dict set coupling [lindex [dict get $places $far] 0] [expr {[dict get $coupling [lindex [dict get $places $far] 0]] + $farads}]
    }
    set figures [Figures problems [list R [dict get $victim resistance] $r "ground C" [dict get $victim capacitance] $cg \
        "coupling to a" [dict get $coupling a] $cc "coupling to b" [dict get $coupling b] $cc \
        "*D_NET total" [dict get $victim total] [expr {[dict get $victim capacitance] + [dict get $victim coupling]}]]]
    return [list spef $subject [expr {![llength $problems]}] \
        [expr {[llength $problems] ? [join $problems {; }] : "[join $figures {, }] against the ladder, bound $share %"}]]
}

# The wires of the kit's last run whose timed path missed, by
# KIT/CORNER/LAYER/LENGTH/EDGE with their error
proc ::zilk::wires::missed {kit} {
    set folder [file join [::zilk::kits::build_dir $kit] wires]
    lassign [timed_gates $kit $folder [::zilk::report::read_csv [file join $folder wires.csv]] \
        [::zilk::report::read_csv [file join $folder layers.csv]]] gates missed
    foreach gate $gates {
        if {[lindex $gate 0] eq "timed-paths" && [lindex $gate 2] eq "0"} {
            error "[dict get $kit name]: [lindex $gate 1]: [lindex $gate 3]" {} {ZILK WIRES}
        }
    }
    return $missed
}
