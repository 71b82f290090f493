package provide zilk::sequential 1.0
package require zilk::spec
package require zilk::logic
package require zilk::deck
package require zilk::storage
package require zilk::leakage
package require zilk::capacitance
package require zilk::comparison

namespace eval ::zilk::sequential {}

# Every state of a storage cell: each input vector once for each stored bit
# where the asynchronous pins are inactive, and once where they force the
# outputs. Each state carries the switch-level level of every node it
# settles, for the nodesets, and the outputs its stored bit implies.
proc ::zilk::sequential::states {view} {
    set analysis [dict get $view storage]
    set states {}
    foreach vector [::zilk::logic::vectors [dict get $view inputs]] {
        set kind [::zilk::storage::classify $view $analysis $vector]
        if {$kind eq "forced"} {
            set levels [::zilk::storage::levels $view $analysis $vector {master 0 slave 0}]
            lappend states [dict create inputs $vector stored forced \
                nodes [dict get $levels nodes] expect {}]
            continue
        }
        foreach bit {0 1} {
            set levels [::zilk::storage::levels $view $analysis $vector [dict create master $bit slave $bit]]
            lappend states [dict create inputs $vector stored $bit \
                nodes [dict get $levels nodes] expect [implied $analysis $bit]]
        }
    }
    return $states
}

# Output levels that stored bit BIT implies
proc ::zilk::sequential::implied {analysis bit} {
    return [dict map {pin polarity} [dict get $analysis outputs] {expr {$polarity ? $bit : !$bit}}]
}

# Nodes that every state settles, which form A can set for each
proc ::zilk::sequential::common_nodes {view states} {
    set nodes [dict keys [dict get [lindex $states 0] nodes]]
    foreach state [lrange $states 1 end] {
        set nodes [lmap node $nodes {expr {[dict exists $state nodes $node] ? $node : [continue]}}]
    }
    set analysis [dict get $view storage]
    foreach loop {master slave} {
        foreach node [dict keys [dict get $analysis $loop]] {
            if {$node ni $nodes} {
                error "[dict get $view cell]: loop node $node does not settle in every state" {} {ZILK AUDIT}
            }
        }
    }
    return [lsort $nodes]
}

# Decks of a storage cell as pool jobs: form A, form B in small groups, the
# capture of next_state and the input capacitance. Every deck that sets a
# stored bit by nodesets fails on any stepping.
proc ::zilk::sequential::jobs {view context {options ""}} {
    if {$options eq ""} { set options [::zilk::spec::get leakage_options] }
    set cell [dict get $view cell]
    set forbid [::zilk::spec::get stepping_patterns]
    set states [states $view]

    lassign [::zilk::deck::leakage_seq_a $view $states $options [common_nodes $view $states]] deck expects
    lappend jobs [dict create name $cell.form_a deck $deck expects $expects kit $context forbid $forbid]

    set form_b {}
    set size [::zilk::spec::get storage_copies]
    for {set first 0} {$first < [llength $states]} {incr first $size} {
        set group [lrange $states $first [expr {$first + $size - 1}]]
        set name $cell.form_b[expr {$first / $size}]
        lassign [::zilk::deck::leakage_b $view [lmap state $group {dict get $state inputs}] $options $first \
            "" [lmap state $group {dict get $state nodes}]] deck expects
        lappend jobs [dict create name $name deck $deck expects $expects kit $context forbid $forbid]
        set copy $first
        foreach state $group {
            lappend form_b [dict create state $copy inputs [dict get $state inputs] hold open \
                stored [dict get $state stored] expect [dict get $state expect] job $name copy $copy]
            incr copy
        }
    }

    lassign [capture_copies $view] clock copies
    lassign [::zilk::deck::capture $view $clock $copies] deck expects capture
    lappend jobs [dict create name $cell.capture deck $deck expects $expects kit $context forbid $forbid]
    set capture [lmap copy $capture {dict set copy job $cell.capture}]

    # Input capacitance with no other asynchronous pin asserted, because a
    # forced cell is not how the pin is driven in use, and because every
    # flip-flop copy costs transient time
    set keep [dict map {pin active} [dict get $view storage async] {expr {!$active}}]
    lassign [::zilk::capacitance::pincap_jobs $view $context [::zilk::spec::get pincap_copies] $keep] pincap_jobs pincap
    lappend jobs {*}$pincap_jobs
    return [list $jobs [dict create form_b $form_b pincap $pincap capture $capture states $states]]
}

# Data inputs: every input but the clock and the asynchronous pins
proc ::zilk::sequential::data_inputs {view} {
    set analysis [dict get $view storage]
    set skip [concat [list [dict get $analysis clock]] [dict keys [dict get $analysis async]]]
    return [lmap pin [dict get $view inputs] {expr {$pin in $skip ? [continue] : $pin}}]
}

# Copies of the capture deck: each data vector with each stored bit, the
# asynchronous pins inactive and the clock low
proc ::zilk::sequential::capture_copies {view} {
    set analysis [dict get $view storage]
    set clock [dict get $analysis clock]
    set data [data_inputs $view]
    if {![llength $data]} {
        error "[dict get $view cell]: no data input to capture" {} {ZILK AUDIT}
    }
    set copies {}
    foreach vector [::zilk::logic::vectors $data] {
        set inputs $vector
        dict for {pin active} [dict get $analysis async] {
            dict set inputs $pin [expr {!$active}]
        }
        foreach bit {0 1} {
            set levels [::zilk::storage::levels $view $analysis [dict merge $inputs [dict create $clock 0]] \
                [dict create master $bit slave $bit]]
            lappend copies [dict create inputs $inputs data $vector stored $bit nodes [dict get $levels nodes]]
        }
    }
    return [list $clock $copies]
}

# State table from form A. A stored state must hold its bit at the clock
# level of its vector, and any other outcome is a failed run.
proc ::zilk::sequential::table {view states results deckname} {
    set cell [dict get $view cell]
    set inputs [dict get $view inputs]
    set outputs [dict get $view outputs]
    set high [dict get $view high]
    set table {}
    set index 0
    foreach state $states {
        set levels [::zilk::leakage::driven $view [dict get $state inputs]]
        set currents [dict create]
        dict for {pin level} $levels {
            dict set currents $pin [dict get $results [::zilk::deck::result_name s$index i $pin]]
        }
        set values [dict create]
        set volts [dict create]
        foreach pin $outputs {
            set value [dict get $results [::zilk::deck::result_name s$index v $pin]]
            set bit [::zilk::leakage::logic_value $value $high]
            if {$bit eq ""} {
                error "$cell [::zilk::deck::label [dict get $state inputs]] stored [dict get $state stored]: output $pin settles at [format %.4g $value] V, within [expr {100 * [::zilk::spec::get rail_share]}] % of neither rail ($deckname)" {} {ZILK AUDIT}
            }
            dict set values $pin $bit
            dict set volts $pin $value
        }
        if {[dict get $state stored] ne "forced"} {
            dict for {pin bit} [dict get $state expect] {
                if {[dict get $values $pin] != $bit} {
                    error "$cell [::zilk::deck::label [dict get $state inputs]] stored [dict get $state stored]: output $pin is [dict get $values $pin], not the stored value ($deckname)" {} {ZILK AUDIT}
                }
            }
        }
        lappend table [dict create index $index inputs [dict get $state inputs] \
            stored [dict get $state stored] when [label $view [dict get $state inputs] $values] \
            outputs $values volts $volts hold open currents $currents levels $levels \
            power [::zilk::leakage::power_of $levels $currents]]
        incr index
    }
    return $table
}

# A state's when: every input and every output
proc ::zilk::sequential::label {view inputs outputs} {
    set names [concat [dict get $view inputs] [dict get $view outputs]]
    return [::zilk::logic::when $names [dict merge $inputs $outputs]]
}

# Form B copies of a storage cell with their stored bits
proc ::zilk::sequential::copies {view layout results} {
    set copies {}
    foreach entry $layout {
        set printed [dict get $results [dict get $entry job]]
        set suffix s[dict get $entry copy]
        set levels [::zilk::leakage::driven $view [dict get $entry inputs]]
        set currents [dict create]
        dict for {pin level} $levels {
            dict set currents $pin [dict get $printed [::zilk::deck::result_name $suffix i $pin]]
        }
        set volts [dict create]
        foreach pin [dict get $view outputs] {
            dict set volts $pin [dict get $printed [::zilk::deck::result_name $suffix v $pin]]
        }
        lappend copies [dict create inputs [dict get $entry inputs] hold open \
            stored [dict get $entry stored] expect [dict get $entry expect] levels $levels \
            currents $currents volts $volts power [::zilk::leakage::power_of $levels $currents]]
    }
    return $copies
}

# The internal state that each output gives: IQ where it follows the stored
# bit, IQN where it is the complement
proc ::zilk::sequential::functions {view} {
    set functions [dict create]
    dict for {pin polarity} [dict get $view storage outputs] {
        dict set functions $pin [expr {$polarity ? "IQ" : "IQN"}]
    }
    return $functions
}

# IQ from the output levels of a copy, which must all agree with one bit
proc ::zilk::sequential::internal {view values where} {
    set bit ""
    dict for {pin polarity} [dict get $view storage outputs] {
        set value [dict get $values $pin]
        set implied [expr {$polarity ? $value : !$value}]
        if {$bit eq ""} {
            set bit $implied
        } elseif {$bit != $implied} {
            error "[dict get $view cell] $where: outputs [::zilk::deck::label $values] are no stored bit" {} {ZILK AUDIT}
        }
    }
    return $bit
}

# The ff group: clocked_on and next_state from the capture, clear, preset
# and clear_preset_var from the forced states of TABLE
proc ::zilk::sequential::ff {view table layout results} {
    set cell [dict get $view cell]
    set high [dict get $view high]
    set analysis [dict get $view storage]
    set clock [dict get $analysis clock]
    set data [data_inputs $view]

    # Captured bits by data vector and stored bit
    set captured [dict create]
    foreach copy $layout {
        set where "capture [::zilk::deck::label [dict get $copy data]] stored [dict get $copy stored]"
        set job [dict get $copy job]
        foreach moment {before_rise before_fall end} {
            set values [dict create]
            foreach pin [dict get $view outputs] {
                set name [dict get $copy names $pin $moment]
                if {![dict exists $results $job $name]} {
                    error "$cell $where: $job printed no $name" {} {ZILK AUDIT}
                }
                set volts [dict get $results $job $name]
                set bit [::zilk::leakage::logic_value $volts $high]
                if {$bit eq ""} {
                    error "$cell $where: output $pin is at [format %.4g $volts] V at $moment, near neither rail" {} {ZILK AUDIT}
                }
                dict set values $pin $bit
            }
            dict set captured [::zilk::logic::index $data [dict get $copy data]] [dict get $copy stored] \
                $moment [internal $view $values "$where at $moment"]
        }
        if {[dict get $captured [::zilk::logic::index $data [dict get $copy data]] [dict get $copy stored] before_rise] \
                != [dict get $copy stored]} {
            error "$cell $where: the outputs lose the stored bit before the first clock edge" {} {ZILK AUDIT}
        }
    }

    # The edge that captures, the same for every data vector
    set edge ""
    set onset {}
    foreach vector [::zilk::logic::vectors $data] {
        set code [::zilk::logic::index $data $vector]
        if {![dict exists $captured $code 0] || ![dict exists $captured $code 1]} {
            error "$cell: the capture has no copy of [::zilk::deck::label $vector] for both stored bits" {} {ZILK AUDIT}
        }
        set zero [dict get $captured $code 0]
        set one [dict get $captured $code 1]
        set rise [expr {[dict get $zero before_fall] == [dict get $one before_fall] \
            && [dict get $zero end] == [dict get $zero before_fall] && [dict get $one end] == [dict get $one before_fall]}]
        set fall [expr {[dict get $zero before_fall] == 0 && [dict get $one before_fall] == 1 \
            && [dict get $zero end] == [dict get $one end]}]
        if {$rise == $fall} {
            error "$cell [::zilk::deck::label $vector]: neither clock edge alone captures a bit that the stored one does not decide" {} {ZILK AUDIT}
        }
        set this [expr {$rise ? "rise" : "fall"}]
        if {$edge ne "" && $edge ne $this} {
            error "$cell: some data vectors are captured at the rising clock edge and some at the falling one" {} {ZILK AUDIT}
        }
        set edge $this
        if {[dict get $zero end]} { lappend onset $code }
    }
    set group [dict create variables {IQ IQN} \
        clocked_on [expr {$edge eq "rise" ? $clock : "!$clock"}] \
        next_state [::zilk::logic::minimise $data $onset {}] \
        clear "" preset "" clear_preset_var1 "" clear_preset_var2 ""]
    return [dict merge $group [forcing $view $table]]
}

# clear, preset and clear_preset_var from the forced states. Each
# asynchronous pin asserted alone must force one level whatever the other
# inputs, which makes it a clear or a preset, and where a clear and a
# preset are asserted together the outputs give the two variables.
proc ::zilk::sequential::forcing {view table} {
    set cell [dict get $view cell]
    set async [dict get $view storage async]
    set pins [dict keys $async]
    set result [dict create clear "" preset "" clear_preset_var1 "" clear_preset_var2 ""]
    if {![llength $pins]} {
        foreach row $table {
            if {[dict get $row stored] eq "forced"} {
                error "$cell [dict get $row when]: a forced state, but no asynchronous pin" {} {ZILK AUDIT}
            }
        }
        return $result
    }

    # Outcome of each combination of the asynchronous pins
    set outcomes [dict create]
    foreach row $table {
        set combination [::zilk::logic::index $pins [dict filter [dict get $row inputs] key {*}$pins]]
        set asserted [llength [lmap pin $pins {expr {[dict get $row inputs $pin] == [dict get $async $pin] ? $pin : [continue]}}]]
        if {[dict get $row stored] eq "forced"} {
            if {!$asserted} {
                error "$cell [dict get $row when]: forced with no asynchronous pin asserted" {} {ZILK AUDIT}
            }
            set outcome [outputs_of $view [dict get $row outputs]]
        } else {
            if {$asserted} {
                error "$cell [dict get $row when]: a stored state with an asynchronous pin asserted" {} {ZILK AUDIT}
            }
            set outcome stored
        }
        if {[dict exists $outcomes $combination] && [dict get $outcomes $combination] ne $outcome} {
            error "$cell: with [::zilk::deck::label [::zilk::logic::vector $pins $combination]] the outputs depend on the other inputs" {} {ZILK AUDIT}
        }
        dict set outcomes $combination $outcome
    }

    # Each pin alone: clear or preset
    set clears {}
    set presets {}
    set multiple {}
    dict for {combination outcome} $outcomes {
        set vector [::zilk::logic::vector $pins $combination]
        set asserted [lmap pin $pins {expr {[dict get $vector $pin] == [dict get $async $pin] ? $pin : [continue]}}]
        if {[llength $asserted] != 1} {
            if {[llength $asserted] > 1} { lappend multiple $combination }
            continue
        }
        switch -- $outcome {
            "0 1" - "0 -" { lappend clears $combination }
            "1 0" - "1 -" { lappend presets $combination }
            default {
                error "$cell: [lindex $asserted 0] asserted alone gives IQ IQN = $outcome, neither a clear nor a preset" {} {ZILK AUDIT}
            }
        }
    }
    set clear [expr {[llength $clears] ? [::zilk::logic::minimise $pins $clears $multiple] : ""}]
    set preset [expr {[llength $presets] ? [::zilk::logic::minimise $pins $presets $multiple] : ""}]
    dict set result clear $clear
    dict set result preset $preset

    # Both asserted: the two variables
    foreach combination $multiple {
        set vector [::zilk::logic::vector $pins $combination]
        set outcome [dict get $outcomes $combination]
        set cleared [expr {$clear ne "" && [::zilk::logic::evaluate [::zilk::logic::parse $clear] $vector]}]
        set preset_on [expr {$preset ne "" && [::zilk::logic::evaluate [::zilk::logic::parse $preset] $vector]}]
        if {!($cleared && $preset_on)} continue
        lassign $outcome iq iqn
        if {$iqn eq "-"} {
            error "$cell: clear and preset overlap, but no output gives IQN" {} {ZILK AUDIT}
        }
        set pair [list [expr {$iq ? "H" : "L"}] [expr {$iqn ? "H" : "L"}]]
        if {[dict get $result clear_preset_var1] ne "" && \
                [list [dict get $result clear_preset_var1] [dict get $result clear_preset_var2]] ne $pair} {
            error "$cell: clear and preset asserted together give different outputs in different combinations" {} {ZILK AUDIT}
        }
        dict set result clear_preset_var1 [lindex $pair 0]
        dict set result clear_preset_var2 [lindex $pair 1]
    }

    check_forced $view $result $table
    return $result
}

# The derived group must give every forced state's outputs
proc ::zilk::sequential::check_forced {view group table} {
    foreach row $table {
        if {[dict get $row stored] ne "forced"} continue
        set predicted [predict $group [dict get $row inputs]]
        set measured [outputs_of $view [dict get $row outputs]]
        if {[lindex $predicted 0] ne [lindex $measured 0] || \
                ([lindex $measured 1] ne "-" && [lindex $predicted 1] ne [lindex $measured 1])} {
            error "[dict get $view cell] [dict get $row when]: the derived clear and preset give IQ IQN = $predicted, the run gives $measured" {} {ZILK AUDIT}
        }
    }
}

# IQ and IQN of an output assignment: IQN "-" where no output gives it
proc ::zilk::sequential::outputs_of {view values} {
    set iq ""
    set iqn "-"
    dict for {pin polarity} [dict get $view storage outputs] {
        if {$polarity} {
            set iq [dict get $values $pin]
        } else {
            set iqn [dict get $values $pin]
        }
    }
    if {$iq eq ""} {
        # Only inverted outputs: IQ is what the ff group would give them
        set iq [expr {$iqn eq "-" ? "" : !$iqn}]
        set iqn "-"
    }
    return [list $iq $iqn]
}

# IQ and IQN that clear, preset and clear_preset_var of GROUP give for
# INPUTS, or "stored" where neither is asserted
proc ::zilk::sequential::predict {group inputs} {
    set cleared [expr {[dict get $group clear] ne "" && [::zilk::logic::evaluate [::zilk::logic::parse [dict get $group clear]] $inputs]}]
    set preset [expr {[dict get $group preset] ne "" && [::zilk::logic::evaluate [::zilk::logic::parse [dict get $group preset]] $inputs]}]
    if {$cleared && $preset} {
        return [lmap variable {clear_preset_var1 clear_preset_var2} {
            switch -- [dict get $group $variable] { L { expr 0 } H { expr 1 } default { dict get $group $variable } }
        }]
    }
    if {$cleared} { return {0 1} }
    if {$preset} { return {1 0} }
    return stored
}

# The derived ff group and output functions against the shipped ones, by
# truth table over the inputs and the stored bit. Returns the rows of the
# comparison and a finding for each difference.
proc ::zilk::sequential::compare_ff {view derived shipped} {
    set cell [dict get $view cell]
    set inputs [dict get $view inputs]
    set theirs [dict get $shipped ff]
    set rows {}
    set findings {}
    if {$theirs eq ""} {
        lappend findings [::zilk::comparison::finding $cell "function disagrees" ff "" "" "" \
            "no shipped ff group; the netlist gives one clocked on \"[dict get $derived clocked_on]\""]
        foreach item {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
            lappend rows [list $cell $item [dict get $derived $item] "" differs]
        }
        return [list $rows $findings]
    }
    set variables [dict get $theirs variables]
    if {[llength $variables] != 2} {
        error "$cell: the shipped ff group names [llength $variables] variables, not two" {} {ZILK AUDIT}
    }

    set items {}
    foreach item {clocked_on next_state clear preset} {
        lappend items $item [dict get $derived $item] [expr {[dict exists $theirs $item] ? [dict get $theirs $item] : ""}]
    }
    foreach pin [dict get $shipped pins] {
        if {[dict get $pin direction] ne "output"} continue
        set name [dict get $pin name]
        lappend items "$name function" [dict get [functions $view] $name] [dict get $pin function]
    }
    foreach {item ours given} $items {
        set differ [truth_differences $inputs $ours $given $variables]
        set verdict [expr {[llength $differ] ? "differs" : "agrees"}]
        lappend rows [list $cell $item $ours $given $verdict]
        if {[llength $differ]} {
            lappend findings [::zilk::comparison::finding $cell "function disagrees" "ff $item" "" "" "" \
                "shipped \"$given\", netlist \"$ours\", differ at [join [lrange $differ 0 3] {, }][expr {[llength $differ] > 4 ? " and [expr {[llength $differ] - 4}] more" : ""}]"]
        }
    }
    foreach item {clear_preset_var1 clear_preset_var2} {
        set ours [dict get $derived $item]
        set given [expr {[dict exists $theirs $item] ? [string trim [dict get $theirs $item] {"}] : ""}]
        set verdict [expr {$ours eq $given ? "agrees" : "differs"}]
        lappend rows [list $cell $item $ours $given $verdict]
        if {$ours ne $given} {
            lappend findings [::zilk::comparison::finding $cell "function disagrees" "ff $item" "" "" "" \
                "shipped \"$given\", netlist \"$ours\""]
        }
    }
    return [list $rows $findings]
}

# Vectors of the inputs and the stored bit where OURS (over IQ and IQN) and
# GIVEN (over the shipped VARIABLES) differ; an empty expression is never true
proc ::zilk::sequential::truth_differences {inputs ours given variables} {
    set trees {}
    foreach expression [list $ours $given] names [list {IQ IQN} $variables] {
        if {$expression eq ""} {
            lappend trees [list "" $names]
            continue
        }
        set tree [::zilk::logic::parse $expression]
        foreach name [::zilk::logic::variables $tree] {
            if {$name ni $inputs && $name ni $names} {
                error "\"$expression\" names $name, which is neither a pin nor a state variable" {} {ZILK AUDIT}
            }
        }
        lappend trees [list $tree $names]
    }
    set differ {}
    foreach vector [::zilk::logic::vectors $inputs] {
        foreach bit {0 1} {
            set results {}
            foreach entry $trees {
                lassign $entry tree names
                if {$tree eq ""} {
                    lappend results 0
                    continue
                }
                set values [dict merge $vector [dict create [lindex $names 0] $bit [lindex $names 1] [expr {!$bit}]]]
                lappend results [::zilk::logic::evaluate $tree $values]
            }
            if {[lindex $results 0] != [lindex $results 1]} {
                lappend differ "[::zilk::logic::when $inputs $vector] IQ=$bit"
            }
        }
    }
    return $differ
}

# Fresh-run gate of a storage cell: each when parsed on its own over the
# inputs and outputs, the form B copy of that vector and stored bit found,
# and its outputs and power compared with the label
proc ::zilk::sequential::fresh_run_gate {view rows copies} {
    set inputs [dict get $view inputs]
    set outputs [dict get $view outputs]
    set names [concat $inputs $outputs]
    set high [dict get $view high]
    set floor [expr {[::zilk::spec::get fresh_run_floor_a] * $high}]
    set share [expr {[::zilk::spec::get fresh_run_pct] / 100.0}]
    set used [dict create]
    set results {}
    foreach row $rows {
        set when [dict get $row when]
        set audit [dict get $row power]
        set tree [::zilk::logic::parse $when]
        set hits [lmap vector [::zilk::logic::vectors $names] {
            expr {[::zilk::logic::evaluate $tree $vector] ? $vector : [continue]}}]
        if {[llength $hits] != 1} {
            lappend results [dict create when $when audit $audit fresh "" bound "" pass 0 \
                note "the label names [llength $hits] vectors of the inputs and outputs, not one"]
            continue
        }
        set vector [dict filter [lindex $hits 0] key {*}$inputs]
        set label [dict filter [lindex $hits 0] key {*}$outputs]

        # The copy: the forced one of the vector, or the stored one whose bit gives the label
        set found ""
        set index 0
        foreach copy $copies {
            if {[same [dict get $copy inputs] $vector] && ([dict get $copy stored] eq "forced" || [same [dict get $copy expect] $label])} {
                if {$found ne ""} {
                    set found duplicate
                    break
                }
                set found $index
            }
            incr index
        }
        if {$found eq "" || $found eq "duplicate"} {
            lappend results [dict create when $when audit $audit fresh "" bound "" pass 0 \
                note [expr {$found eq "" ? "form B has no copy of this vector and stored bit" : "form B has two copies of this vector and stored bit"}]]
            continue
        }
        dict set used $found 1
        set copy [lindex $copies $found]
        set problem ""
        foreach pin $outputs {
            set bit [::zilk::leakage::logic_value [dict get $copy volts $pin] $high]
            if {$bit ne [dict get $label $pin]} {
                set problem "form B copy stored [dict get $copy stored] gives $pin=[expr {$bit eq "" ? "neither rail" : $bit}], the label $pin=[dict get $label $pin]"
                break
            }
        }
        if {$problem ne ""} {
            lappend results [dict create when $when audit $audit fresh "" bound "" pass 0 note $problem]
            continue
        }
        set fresh [dict get $copy power]
        set bound [expr {max($share * abs($fresh), $floor)}]
        lappend results [dict create when $when audit $audit fresh $fresh bound $bound \
            pass [expr {abs($audit - $fresh) <= $bound}] note "stored [dict get $copy stored]"]
    }
    set index 0
    foreach copy $copies {
        if {![dict exists $used $index]} {
            lappend results [dict create when "(form B copy [::zilk::deck::label [dict get $copy inputs]] stored [dict get $copy stored])" \
                audit "" fresh [dict get $copy power] bound "" pass 0 note "no state of the audit table is this copy"]
        }
        incr index
    }
    return $results
}

# Two dicts of levels with the same keys and values, in any order
proc ::zilk::sequential::same {a b} {
    if {[dict size $a] != [dict size $b]} { return 0 }
    dict for {key value} $a {
        if {![dict exists $b $key] || [dict get $b $key] ne $value} { return 0 }
    }
    return 1
}
