package provide zilk::comparison 1.0
package require zilk::spec
package require zilk::logic
package require zilk::deck
package require zilk::liberty
package require zilk::statistics
package require zilk::leakage
package require zilk::sequential

namespace eval ::zilk::comparison {}

# Shipped states against the table, and every finding of a combinational cell
proc ::zilk::comparison::compare {view table header shipped} {
    set cell [dict get $view cell]
    set file [dict get $header file]
    set inputs [dict get $view inputs]
    set outputs [dict get $view outputs]
    set bound [::zilk::spec::get agreement_pct]
    set findings {}
    set matches [dict create]

    # Each shipped when against every state, with the measured outputs
    set whens {}
    foreach group [dict get $shipped leakage] {
        set when [dict get $group when]
        set watts [::zilk::liberty::si $header leakage_power [dict get $group value]]
        if {$when eq ""} {
            lappend findings [finding $cell "extra state" "(no when)" $watts "" "" \
                "$file:[dict get $group line]: a leakage_power group without when"]
            continue
        }
        set tree [::zilk::logic::parse $when]
        set names [::zilk::logic::variables $tree]
        foreach name $names {
            if {$name ni $inputs && $name ni $outputs} {
                error "$file:[dict get $group line]: when \"$when\" of $cell names $name, which is not a pin" {} {ZILK AUDIT}
            }
        }
        set covered {}
        set contradicted {}
        foreach row $table {
            # A when that names the level of an output that is Z contradicts it
            set levels [dict filter [dict get $row outputs] value {[01]}]
            set values [dict merge [dict get $row inputs] $levels]
            set floating [lmap name $names {expr {[dict exists $row outputs $name] && ![dict exists $levels $name] ? $name : [continue]}}]
            if {![llength $floating] && [::zilk::logic::evaluate $tree $values]} {
                lappend covered [dict get $row index]
            } elseif {[satisfiable_with_outputs $tree [dict get $row inputs] $outputs]} {
                lappend contradicted [dict get $row index]
            }
        }
        foreach index $covered {
            dict lappend matches $index [list $when $watts]
        }
        if {![llength $covered]} {
            if {[llength $contradicted]} {
                foreach index $contradicted {
                    set row [lindex $table $index]
                    lappend findings [finding $cell "state disagrees with netlist" $when $watts \
                        [dict get $row power] "" "the netlist gives [output_text [dict get $row outputs]] for [dict get $row when]"]
                }
            } else {
                lappend findings [finding $cell "extra state" $when $watts "" "" \
                    "no reachable state satisfies it"]
            }
        }
    }

    # Per state: missing, overlapping, off
    set compared {}
    foreach row $table {
        set index [dict get $row index]
        set measured [dict get $row power]
        if {![dict exists $matches $index]} {
            lappend findings [finding $cell "missing state" [dict get $row when] "" $measured "" \
                "no shipped when covers it"]
            continue
        }
        set found [dict get $matches $index]
        if {[llength $found] > 1} {
            lappend findings [finding $cell "extra state" [dict get $row when] "" $measured "" \
                "shipped whens overlap: [join [lmap item $found {lindex $item 0}] {, }]"]
            continue
        }
        lassign [lindex $found 0] when watts
        set error [::zilk::statistics::error_pct $watts $measured]
        lappend compared [dict create index $index when [dict get $row when] shipped_when $when \
            shipped $watts measured $measured error $error]
        if {abs($error) > $bound} {
            if {[dict exists $row hold] && [dict get $row hold] eq "high"} {
                set others [lmap {hold label} {open open low "held at ground"} {
                    set figure [dict get $row held $hold]
                    format "%s %.4g W (%+.1f %%)" $label $figure [::zilk::statistics::error_pct $watts $figure]
                }]
                lappend findings [finding $cell "disabled-state leakage" [dict get $row when] $watts $measured $error \
                    "shipped as \"$when\"; output held at the supply, [join $others {, }]"]
            } else {
                lappend findings [finding $cell "state off" [dict get $row when] $watts $measured $error \
                    "shipped as \"$when\"; [largest_share $row]"]
            }
        }
    }

    # Worst and best state
    if {[llength $compared] > 1} {
        lassign [::zilk::statistics::extremes [lmap item $compared {dict get $item shipped}]] shipped_worst shipped_best
        lassign [::zilk::statistics::extremes [lmap item $compared {dict get $item measured}]] measured_worst measured_best
        foreach {kind shipped_index measured_index} [list worst $shipped_worst $measured_worst best $shipped_best $measured_best] {
            if {$shipped_index != $measured_index} {
                set claimed [lindex $compared $shipped_index]
                set actual [lindex $compared $measured_index]
                lappend findings [finding $cell "$kind state differs" [dict get $claimed when] \
                    [dict get $claimed shipped] [dict get $claimed measured] [dict get $claimed error] \
                    "measured $kind is [dict get $actual when] at [format %.4g [dict get $actual measured]] W"]
            }
        }
    }

    # cell_leakage_power
    set measured_mean [::zilk::statistics::mean [lmap row $table {dict get $row power}]]
    if {[dict get $shipped cell_leakage_power] ne ""} {
        set claimed [::zilk::liberty::si $header leakage_power [dict get $shipped cell_leakage_power]]
        set shipped_states [lmap group [dict get $shipped leakage] {
            ::zilk::liberty::si $header leakage_power [dict get $group value]}]
        if {[llength $shipped_states]} {
            set shipped_mean [::zilk::statistics::mean $shipped_states]
            set spread [::zilk::statistics::error_pct $shipped_mean $claimed]
            if {abs($spread) > [::zilk::spec::get mean_consistency_pct]} {
                lappend findings [finding $cell "cell_leakage_power inconsistent" "(mean)" $claimed \
                    $shipped_mean $spread "the mean of the shipped states is [format %.4g $shipped_mean] W"]
            }
        }
        set error [::zilk::statistics::error_pct $claimed $measured_mean]
        if {abs($error) > $bound} {
            lappend findings [finding $cell "cell_leakage_power inconsistent" "(mean)" $claimed \
                $measured_mean $error "misses the measured mean by more than $bound %"]
        }
    }

    # Functions by truth table, the Z rows don't-cares, and three_state.
    # A storage cell's outputs give its state variables, compared with the
    # ff group elsewhere.
    if {[dict exists $view storage]} {
        set functions [::zilk::sequential::functions $view]
        set conditions {}
    } else {
        set functions [::zilk::leakage::functions $view $table]
        set conditions [::zilk::leakage::three_states $view $table]
    }
    foreach pin [dict get $shipped pins] {
        if {[dict get $pin direction] ne "output" || [dict exists $view storage]} continue
        set name [dict get $pin name]
        set derived [dict get $functions $name]
        lassign [::zilk::leakage::columns $inputs $table $name] onset disabled
        if {[dict get $pin function] eq ""} {
            lappend findings [finding $cell "function disagrees" $name "" "" "" \
                "no shipped function; the netlist gives \"$derived\""]
        } else {
            set differ [::zilk::logic::differences [dict get $pin function] $derived $inputs $disabled]
            if {[llength $differ]} {
                set vectors [lmap code $differ {::zilk::logic::when $inputs [::zilk::logic::vector $inputs $code]}]
                lappend findings [finding $cell "function disagrees" $name "" "" "" \
                    "shipped \"[dict get $pin function]\", netlist \"$derived\", differ at [join $vectors {, }]"]
            }
        }
        if {![dict exists $conditions $name]} continue
        set claimed [expr {[dict exists $pin three_state] ? [dict get $pin three_state] : ""}]
        set condition [dict get $conditions $name]
        if {$condition eq ""} {
            lappend findings [finding $cell "function disagrees" "$name three_state" "" "" "" \
                "shipped three_state \"$claimed\", but the output is Z in no state"]
            continue
        }
        set differ [::zilk::logic::differences $claimed $condition $inputs]
        if {[llength $differ]} {
            set vectors [lmap code $differ {::zilk::logic::when $inputs [::zilk::logic::vector $inputs $code]}]
            lappend findings [finding $cell "function disagrees" "$name three_state" "" "" "" \
                "shipped three_state \"$claimed\", netlist \"$condition\", differ at [join $vectors {, }]"]
        }
    }

    set errors [lmap item $compared {expr {abs([dict get $item error])}}]
    set median [expr {[llength $errors] ? [::zilk::statistics::median $errors] : ""}]
    return [dict create compared $compared findings $findings functions $functions \
        three_states $conditions median $median mean $measured_mean]
}

# The netlist's kind against the shipped one: a finding where a netlist
# with storage loops ships no ff group, or one without ships an ff group
proc ::zilk::comparison::kind {view shipped} {
    set cell [dict get $view cell]
    set sequential [dict exists $view storage]
    set claimed [expr {[dict get $shipped ff] ne ""}]
    if {$sequential == $claimed} {
        return {}
    }
    if {$sequential} {
        set loops [lmap pair [list [dict get $view storage master] [dict get $view storage slave]] {
            join [dict keys $pair] /}]
        set note "the netlist stores a bit in loops [join $loops { and }], but the shipped cell has no ff group"
    } else {
        set note "the shipped cell has an ff group on [join [dict get $shipped ff variables] {, }], but the netlist has no storage loop"
    }
    return [list [finding $cell "sequential kind disagrees" "" "" "" "" $note]]
}

# Measured pin capacitances against the shipped pins, rise and fall. Where a
# shipped pin gives no rise or fall figure its plain capacitance stands in.
proc ::zilk::comparison::compare_pincaps {view header shipped caps} {
    set cell [dict get $view cell]
    set bound [::zilk::spec::get pincap_pct]
    set rows {}
    set findings {}
    set seen {}
    foreach pin [dict get $shipped pins] {
        set name [dict get $pin name]
        set kind "pin capacitance off"
        if {[dict get $pin direction] ne "input"} {
            # A three-state output has a capacitance where it is Z
            if {$name ni [::zilk::deck::held_outputs $view] || ![dict exists $caps $name]} continue
            set kind "Z capacitance"
        }
        lappend seen $name
        if {![dict exists $caps $name]} {
            error "$cell pin $name has no measured capacitance" {} {ZILK AUDIT}
        }
        set row [dict create pin $name]
        foreach edge {rise fall} {
            if {![dict exists $caps $name $edge]} {
                error "$cell pin $name has no measured $edge capacitance" {} {ZILK AUDIT}
            }
            set measured [dict get $caps $name $edge]
            if {![::zilk::statistics::finite $measured] || $measured <= 0} {
                error "$cell pin $name: measured $edge capacitance \"$measured\" is not a positive number" {} {ZILK AUDIT}
            }
            set from ${edge}_capacitance
            set value [expr {[dict exists $pin $from] ? [dict get $pin $from] : ""}]
            if {$value eq ""} {
                set from capacitance
                set value [expr {[dict exists $pin $from] ? [dict get $pin $from] : ""}]
            }
            if {$value eq ""} {
                dict set row $edge [dict create from "" shipped "" measured $measured error ""]
                lappend findings [finding $cell $kind "$name $edge" "" $measured "" \
                    "the shipped pin gives no capacitance for this edge" capacitance]
                continue
            }
            if {[catch {::zilk::liberty::si $header capacitance $value} farads]} {
                error "$cell pin $name $from: $farads" {} {ZILK AUDIT}
            }
            set error [::zilk::statistics::error_pct $farads $measured]
            dict set row $edge [dict create from $from shipped $farads measured $measured error $error]
            if {abs($error) > $bound} {
                lappend findings [finding $cell $kind "$name $edge" $farads $measured $error \
                    "shipped as $from, bound $bound %" capacitance]
            }
        }
        lappend rows $row
    }
    foreach name [dict keys $caps] {
        if {$name ni $seen} {
            error "$cell: measured pin $name is no shipped input or three-state output" {} {ZILK AUDIT}
        }
    }
    return [dict create rows $rows findings $findings]
}

# The terminal that delivers most of a state's power, for the findings
proc ::zilk::comparison::largest_share {row} {
    set best ""
    set most -Inf
    dict for {pin current} [dict get $row currents] {
        set power [expr {[dict get $row levels $pin] * $current}]
        if {$power > $most} {
            set most $power
            set best $pin
        }
    }
    set total [dict get $row power]
    if {$total <= 0} { return "no terminal delivers power" }
    return [format "%.0f %% of it enters through %s" [expr {100.0 * $most / $total}] $best]
}

proc ::zilk::comparison::satisfiable_with_outputs {tree inputs outputs} {
    foreach assignment [::zilk::logic::vectors $outputs] {
        if {[::zilk::logic::evaluate $tree [dict merge $inputs $assignment]]} { return 1 }
    }
    return 0
}

proc ::zilk::comparison::output_text {outputs} {
    set parts {}
    dict for {pin bit} $outputs { lappend parts "$pin=$bit" }
    return [join $parts " "]
}

# QUANTITY (power or capacitance) sets the unit of the figures in the report
proc ::zilk::comparison::finding {cell kind state shipped measured error note {quantity power}} {
    return [dict create cell $cell kind $kind state $state shipped $shipped measured $measured \
        error $error note $note quantity $quantity]
}

# Kit agreement of one cell: its median state error within the bound
proc ::zilk::comparison::agrees {comparison} {
    set median [dict get $comparison median]
    if {$median eq ""} { return 0 }
    return [expr {$median <= [::zilk::spec::get agreement_pct]}]
}

# Kit median over the written states: pass 1 or 0, or na with nothing written
proc ::zilk::comparison::kit_median {errors} {
    if {![llength $errors]} {
        return [dict create median "" pass na]
    }
    set median [::zilk::statistics::median $errors]
    return [dict create median $median pass [expr {$median <= [::zilk::spec::get agreement_pct]}]]
}
