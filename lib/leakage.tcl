package provide zilk::leakage 1.0
package require zilk::spec
package require zilk::logic
package require zilk::deck
package require zilk::models
package require zilk::statistics
package require zilk::capacitance

namespace eval ::zilk::leakage {}

# The audit's view of one cell: supplies with their levels, inputs, outputs
proc ::zilk::leakage::view {kit header shipped netlist} {
    set cell [dict get $shipped name]
    set condition [dict get $header operating_conditions [dict get $header default_operating_conditions]]
    set vdd [dict get $condition voltage]

    set supplies [dict create]
    set power ""
    if {[llength [dict get $shipped pg_pins]]} {
        foreach pg [dict get $shipped pg_pins] {
            set name [dict get $pg voltage_name]
            if {![dict exists $header voltage_map $name]} {
                error "[dict get $header file]: pg_pin [dict get $pg name] of $cell names voltage $name, which voltage_map lacks" {} {ZILK AUDIT}
            }
            dict set supplies [dict get $pg name] [dict get $header voltage_map $name]
            if {[dict get $pg pg_type] eq "primary_power"} { set power [dict get $pg name] }
        }
    } else {
        dict for {name supply} [dict get $kit supplies] {
            dict set supplies $name [expr {[dict get $supply level] eq "vdd" ? $vdd : [dict get $supply level]}]
            if {[dict get $supply pg_type] eq "primary_power"} { set power $name }
        }
    }
    if {$power eq ""} {
        error "$cell has no primary_power supply" {} {ZILK AUDIT}
    }

    # An output with a three_state attribute is tested for Z in every state
    set inputs {}
    set outputs {}
    set tristate {}
    foreach pin [dict get $shipped pins] {
        switch -- [dict get $pin direction] {
            input { lappend inputs [dict get $pin name] }
            output {
                lappend outputs [dict get $pin name]
                if {[dict exists $pin three_state] && [dict get $pin three_state] ne ""} {
                    lappend tristate [dict get $pin name]
                }
            }
            default {
                error "[dict get $header file]:[dict get $pin line]: pin [dict get $pin name] of $cell has direction [dict get $pin direction], which the audit does not handle yet" {} {ZILK AUDIT}
            }
        }
    }
    set known [concat [dict keys $supplies] $inputs $outputs]
    foreach port [dict get $netlist ports] {
        if {$port ni $known} {
            error "[dict get $netlist file]:[dict get $netlist line]: port $port of $cell is neither a supply nor a Liberty pin" {} {ZILK AUDIT}
        }
    }
    foreach name $known {
        if {$name ni [dict get $netlist ports]} {
            error "[dict get $netlist file]:[dict get $netlist line]: $cell has no port $name" {} {ZILK AUDIT}
        }
    }

    # Delay thresholds (rise, fall) and slew thresholds (lower_rise,
    # upper_rise, lower_fall, upper_fall) of the inputs, as shares of the
    # swing
    set thresholds [dict create]
    foreach {key name} {
        rise input_threshold_pct_rise fall input_threshold_pct_fall
        lower_rise slew_lower_threshold_pct_rise upper_rise slew_upper_threshold_pct_rise
        lower_fall slew_lower_threshold_pct_fall upper_fall slew_upper_threshold_pct_fall
    } {
        set value ""
        if {[dict exists $header thresholds $name]} { set value [dict get $header thresholds $name] }
        if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value] || !($value > 0 && $value < 100)} {
            error "[dict get $header file]: $name \"$value\" is not a percentage between 0 and 100" {} {ZILK AUDIT}
        }
        dict set thresholds $key [expr {$value / 100.0}]
    }
    foreach edge {rise fall} {
        if {[dict get $thresholds lower_$edge] >= [dict get $thresholds upper_$edge]} {
            error "[dict get $header file]: slew_lower_threshold_pct_$edge is not below slew_upper_threshold_pct_$edge" {} {ZILK AUDIT}
        }
    }

    return [dict create cell $cell kit [dict get $kit name] corner [dict get $kit corner] \
        temp [dict get $condition temperature] models [::zilk::models::text $kit $cell [::zilk::models::devices $netlist]] \
        netlist $netlist supplies $supplies power $power high [dict get $supplies $power] \
        inputs $inputs outputs $outputs tristate $tristate thresholds $thresholds]
}

proc ::zilk::leakage::states {view} {
    return [::zilk::logic::vectors [dict get $view inputs]]
}

# The decks of a cell, as pool jobs: form A, form B and the input-capacitance groups
proc ::zilk::leakage::jobs {view context {options ""}} {
    if {$options eq ""} { set options [::zilk::spec::get leakage_options] }
    set cell [dict get $view cell]
    set states [states $view]
    lassign [::zilk::deck::leakage_a $view $states $options] deck expects
    lappend jobs [dict create name $cell.form_a deck $deck expects $expects kit $context]

    # Form B in groups: with more copies in one op, Newton fails at these
    # tolerances on sky130_fd_sc_hd__o2bb2ai_2 and ngspice falls back to a
    # transient op. A state of a three-state cell is three copies, its
    # outputs open, held high and held low.
    set holds [expr {[llength [::zilk::deck::held_outputs $view]] ? {open high low} : {open}}]
    set entries {}
    set index 0
    foreach state $states {
        foreach hold $holds {
            lappend entries [dict create state $index inputs $state hold $hold]
        }
        incr index
    }
    set form_b {}
    set size [::zilk::spec::get form_b_copies]
    for {set first 0} {$first < [llength $entries]} {incr first $size} {
        set group [lrange $entries $first [expr {$first + $size - 1}]]
        set name $cell.form_b[expr {$first / $size}]
        lassign [::zilk::deck::leakage_b $view [lmap entry $group {dict get $entry inputs}] $options $first \
            [lmap entry $group {dict get $entry hold}]] deck expects
        lappend jobs [dict create name $name deck $deck expects $expects kit $context]
        set copy $first
        foreach entry $group {
            lappend form_b [dict merge $entry [dict create job $name copy $copy]]
            incr copy
        }
    }

    lassign [::zilk::capacitance::pincap_jobs $view $context [::zilk::spec::get pincap_copies]] pincap_jobs pincap
    lappend jobs {*}$pincap_jobs
    return [list $jobs [dict create form_b $form_b pincap $pincap]]
}

proc ::zilk::leakage::driven {view state} {
    set levels [dict get $view supplies]
    foreach pin [dict get $view inputs] {
        dict set levels $pin [expr {[dict get $state $pin] ? [dict get $view high] : 0.0}]
    }
    return $levels
}

# Power delivered into the cell by every source that holds a terminal
proc ::zilk::leakage::power_of {levels currents} {
    set total 0.0
    dict for {pin current} $currents {
        set total [expr {$total + [dict get $levels $pin] * $current}]
    }
    return $total
}

# Logic value of an output voltage, or an error when it is near neither rail
proc ::zilk::leakage::logic_value {volts high} {
    set margin [expr {[::zilk::spec::get rail_share] * $high}]
    if {abs($volts) <= $margin} { return 0 }
    if {abs($volts - $high) <= $margin} { return 1 }
    return ""
}

proc ::zilk::leakage::label {inputs state} {
    return [::zilk::logic::when $inputs $state]
}

# State table from the form A run. A state whose three-state output is Z
# takes its power from the copy held at the supply, and keeps the open and
# the ground-held figures beside it.
proc ::zilk::leakage::table {view results deckname} {
    set table {}
    set index 0
    set inputs [dict get $view inputs]
    set tristate [::zilk::deck::held_outputs $view]
    set high [dict get $view high]
    foreach state [states $view] {
        set figures [dict create]
        foreach hold [expr {[llength $tristate] ? {open high low} : {open}}] {
            set prefix [expr {$hold eq "open" ? "s$index" : "s${index}_$hold"}]
            set levels [held_levels $view $state $hold]
            set currents [dict create]
            dict for {pin level} $levels {
                dict set currents $pin [dict get $results [::zilk::deck::result_name $prefix i $pin]]
            }
            dict set figures $hold [dict create levels $levels currents $currents \
                power [power_of $levels $currents]]
        }

        set outputs [dict create]
        set volts [dict create]
        set disabled 0
        foreach pin [dict get $view outputs] {
            set value [dict get $results [::zilk::deck::result_name s$index v $pin]]
            if {$pin in $tristate} {
                lassign [tristate_value $value [dict get $figures high currents $pin] \
                    [dict get $figures low currents $pin] $high] bit reason
                if {$bit eq ""} {
                    error "[dict get $view cell] state [label $inputs $state]: three-state output $pin $reason ($deckname)" {} {ZILK AUDIT}
                }
                if {$bit eq "Z"} { set disabled 1 }
            } else {
                set bit [logic_value $value $high]
                if {$bit eq ""} {
                    error "[dict get $view cell] state [label $inputs $state]: output $pin settles at [format %.4g $value] V, within [expr {100 * [::zilk::spec::get rail_share]}] % of neither rail ($deckname)" {} {ZILK AUDIT}
                }
            }
            dict set outputs $pin $bit
            dict set volts $pin $value
        }

        set hold [expr {$disabled ? "high" : "open"}]
        set row [dict create index $index inputs $state when [label $inputs $state] \
            outputs $outputs volts $volts hold $hold \
            currents [dict get $figures $hold currents] levels [dict get $figures $hold levels] \
            power [dict get $figures $hold power]]
        if {[llength $tristate]} {
            dict set row held [dict map {name figure} $figures {dict get $figure power}]
            dict set row output_currents [dict create high [dict filter [dict get $figures high currents] key {*}$tristate] \
                low [dict filter [dict get $figures low currents] key {*}$tristate]]
        }
        lappend table $row
        incr index
    }
    return $table
}

# Form B copies, from the layout of the jobs: for each copy its state,
# hold, job and number. RESULTS holds each job's results under its name.
proc ::zilk::leakage::copies {view layout results} {
    set cell [dict get $view cell]
    set states [llength [states $view]]
    set holds [expr {[llength [::zilk::deck::held_outputs $view]] ? 3 : 1}]
    if {[llength $layout] != $states * $holds} {
        error "$cell: [llength $layout] form B copies for $states states" {} {ZILK AUDIT}
    }
    set copies {}
    foreach entry $layout {
        set printed [dict get $results [dict get $entry job]]
        set hold [dict get $entry hold]
        set number [dict get $entry copy]
        set suffix [expr {$hold eq "open" ? "s$number" : "s${number}_$hold"}]
        set levels [held_levels $view [dict get $entry inputs] $hold]
        set currents [dict create]
        dict for {pin level} $levels {
            dict set currents $pin [dict get $printed [::zilk::deck::result_name $suffix i $pin]]
        }
        set volts [dict create]
        foreach pin [dict get $view outputs] {
            if {![dict exists $levels $pin]} {
                dict set volts $pin [dict get $printed [::zilk::deck::result_name $suffix v $pin]]
            }
        }
        lappend copies [dict create inputs [dict get $entry inputs] hold $hold levels $levels \
            currents $currents volts $volts power [power_of $levels $currents]]
    }
    return $copies
}

# Levels of every driven terminal of a copy, the held outputs among them
proc ::zilk::leakage::held_levels {view state hold} {
    set levels [driven $view $state]
    if {$hold ne "open"} {
        foreach pin [::zilk::deck::held_outputs $view] {
            dict set levels $pin [expr {$hold eq "high" ? [dict get $view high] : 0.0}]
        }
    }
    return $levels
}

# Value of a three-state output: Z when the current into it stays within
# the bound with the node held at either rail, else the voltage rule on the
# open node, whose level the output must also hold with no more current.
# Returns the value, or "" and the reason.
proc ::zilk::leakage::tristate_value {volts high_current low_current high} {
    set bound [::zilk::spec::get z_current_a]
    foreach value [list $volts $high_current $low_current] {
        if {![::zilk::statistics::finite $value]} {
            return [list "" "\"$value\" is not a number"]
        }
    }
    set high_held [expr {abs($high_current) <= $bound}]
    set low_held [expr {abs($low_current) <= $bound}]
    if {$high_held && $low_held} {
        return [list Z ""]
    }
    set bit [logic_value $volts $high]
    set currents [format "%.3g A held at the supply and %.3g A held at ground" $high_current $low_current]
    if {$bit eq ""} {
        return [list "" "floats at [format %.4g $volts] V, within [expr {100 * [::zilk::spec::get rail_share]}] % of neither rail, but draws $currents, so it is not Z"]
    }
    if {($bit && !$high_held) || (!$bit && !$low_held)} {
        return [list "" "reads $bit at [format %.4g $volts] V open, but draws $currents"]
    }
    return [list $bit ""]
}

# Minimised sum of products of each output column, with the rows where
# the output is Z as don't-cares
proc ::zilk::leakage::functions {view table} {
    set functions [dict create]
    set inputs [dict get $view inputs]
    foreach pin [dict get $view outputs] {
        lassign [columns $inputs $table $pin] onset disabled
        dict set functions $pin [::zilk::logic::minimise $inputs $onset $disabled]
    }
    return $functions
}

# The three_state condition of each three-state output: the minimised sum
# of products of its Z rows, or "" where it is never Z
proc ::zilk::leakage::three_states {view table} {
    set conditions [dict create]
    set inputs [dict get $view inputs]
    foreach pin [::zilk::deck::held_outputs $view] {
        lassign [columns $inputs $table $pin] onset disabled
        dict set conditions $pin [expr {[llength $disabled] ? [::zilk::logic::minimise $inputs $disabled {}] : ""}]
    }
    return $conditions
}

# Input codes of the rows where PIN is 1, and of those where it is Z
proc ::zilk::leakage::columns {inputs table pin} {
    set onset {}
    set disabled {}
    foreach row $table {
        set value [dict get $row outputs $pin]
        set code [::zilk::logic::index $inputs [dict get $row inputs]]
        switch -- $value {
            1 { lappend onset $code }
            Z { lappend disabled $code }
            0 {}
            default {
                error "output $pin is \"$value\" in [dict get $row when], not 0, 1 or Z" {} {ZILK AUDIT}
            }
        }
    }
    return [list $onset $disabled]
}
