package provide zilk::selfcheck 1.0
package require zilk::spec
package require zilk::logic
package require zilk::deck
package require zilk::liberty
package require zilk::report
package require zilk::statistics
package require zilk::leakage
package require zilk::sequential

namespace eval ::zilk::selfcheck {}

# Fresh-run gate: each when of the audit table parsed on its own, its vector
# found, and form B's copies of that vector compared. Form B's own output
# values (Z from its held copies, then the voltage rule) must equal the
# table's, and its power is the copy held at the supply where an output is Z.
proc ::zilk::selfcheck::fresh_run_gate {view rows copies} {
    set inputs [dict get $view inputs]
    set high [dict get $view high]
    set floor [expr {[::zilk::spec::get fresh_run_floor_a] * $high}]
    set share [expr {[::zilk::spec::get fresh_run_pct] / 100.0}]
    set byvector [dict create]
    foreach copy $copies {
        set code [::zilk::logic::index $inputs [dict get $copy inputs]]
        set hold [dict get $copy hold]
        if {[dict exists $byvector $code $hold]} {
            error "[dict get $view cell]: two form B copies of [::zilk::logic::when $inputs [dict get $copy inputs]] held $hold" {} {ZILK AUDIT}
        }
        dict set byvector $code $hold $copy
    }
    set results {}
    foreach row $rows {
        set when [dict get $row when]
        set tree [::zilk::logic::parse $when]
        set hits {}
        foreach vector [::zilk::logic::vectors $inputs] {
            if {[::zilk::logic::evaluate $tree $vector]} {
                lappend hits [::zilk::logic::index $inputs $vector]
            }
        }
        set audit [dict get $row power]
        if {[llength $hits] != 1} {
            lappend results [dict create when $when audit $audit fresh "" \
                bound "" pass 0 note "the label names [llength $hits] input vectors, not one"]
            continue
        }
        lassign [fresh_outputs $view [expr {[dict exists $byvector $hits] ? [dict get $byvector $hits] : {}}]] values hold problem
        if {$problem eq "" && [dict exists $row outputs]} {
            foreach pin [dict get $view outputs] {
                set claimed [expr {[dict exists $row outputs $pin] ? [dict get $row outputs $pin] : "nothing"}]
                if {$claimed ne [dict get $values $pin]} {
                    set problem "form B gives $pin=[dict get $values $pin], the audit table $pin=$claimed"
                }
            }
        }
        if {$problem ne ""} {
            lappend results [dict create when $when audit $audit fresh "" bound "" pass 0 note $problem]
            continue
        }
        set fresh [dict get $byvector $hits $hold power]
        set bound [expr {max($share * abs($fresh), $floor)}]
        set pass [expr {abs($audit - $fresh) <= $bound}]
        set note [expr {$hold eq "high" ? "output held at the supply" : ""}]

        # The open and ground-held figures that a Z state keeps beside it
        if {$hold eq "high" && [dict exists $row held]} {
            foreach other {open low} {
                set figure [dict get $row held $other]
                set copy [dict get $byvector $hits $other power]
                if {abs($figure - $copy) > max($share * abs($copy), $floor)} {
                    set pass 0
                    append note [format "; held %s %.4g W, form B %.4g W" $other $figure $copy]
                }
            }
        }
        lappend results [dict create when $when audit $audit fresh $fresh bound $bound pass $pass note $note]
    }
    return $results
}

# Output values of one vector from its form B copies (a dict by hold), the
# hold whose power stands for the state, and a problem or ""
proc ::zilk::selfcheck::fresh_outputs {view copies} {
    set high [dict get $view high]
    set tristate [::zilk::deck::held_outputs $view]
    set needed [expr {[llength $tristate] ? {open high low} : {open}}]
    foreach hold $needed {
        if {![dict exists $copies $hold]} {
            return [list {} "" "form B has no copy held $hold"]
        }
    }
    set values [dict create]
    set disabled 0
    foreach pin [dict get $view outputs] {
        set volts [dict get $copies open volts $pin]
        if {$pin in $tristate} {
            lassign [::zilk::leakage::tristate_value $volts [dict get $copies high currents $pin] \
                [dict get $copies low currents $pin] $high] bit reason
            if {$bit eq ""} {
                return [list {} "" "form B output $pin $reason"]
            }
            if {$bit eq "Z"} { set disabled 1 }
        } else {
            set bit [::zilk::leakage::logic_value $volts $high]
            if {$bit eq ""} {
                return [list {} "" "form B output $pin settles at [format %.4g $volts] V, near neither rail"]
            }
        }
        dict set values $pin $bit
    }
    return [list $values [expr {$disabled ? "high" : "open"}] ""]
}

# The cells of a whole library against the audited ones
proc ::zilk::selfcheck::library_cells {held audited} {
    set problems {}
    foreach name [lsort -unique $held] {
        if {$name ni $audited} {
            lappend problems "cell $name was not audited"
        } elseif {[llength [lsearch -all -exact $held $name]] > 1} {
            lappend problems "cell $name is given [llength [lsearch -all -exact $held $name]] times"
        }
    }
    foreach name $audited {
        if {$name ni $held} { lappend problems "audited cell $name is missing" }
    }
    return $problems
}

# Read-back: every value of a written Liberty against the audit's tables
proc ::zilk::selfcheck::readback {path view states_csv pincap_csv functions area written {conditions {}}} {
    set cell [dict get $view cell]
    set inputs [dict get $view inputs]
    set names [expr {[dict exists $view when_names] ? [dict get $view when_names] : $inputs}]
    set share [expr {[::zilk::spec::get readback_pct] / 100.0}]
    set problems {}
    set header [::zilk::liberty::read_header $path]
    set record [dict get [::zilk::liberty::read_cells $path $header [list $cell]] $cell]

    if {abs([dict get $record area] - $area) > 1e-6 * $area} {
        lappend problems "area [dict get $record area] is not the LEF's $area"
    }

    set rows [lmap row [::zilk::report::read_csv $states_csv] {
        expr {[dict get $row cell] eq $cell ? $row : [continue]}}]
    set groups [dict get $record leakage]
    if {!$written} {
        if {[llength $groups] || [dict get $record cell_leakage_power] ne ""} {
            lappend problems "leakage is written for a cell that is left out"
        }
    } else {
        set byvector [dict create]
        foreach group $groups {
            foreach code [hits $names [dict get $group when]] {
                dict lappend byvector $code [::zilk::liberty::si $header leakage_power [dict get $group value]]
            }
        }
        set powers {}
        foreach row $rows {
            set power [dict get $row power_w]
            lappend powers $power
            set hits [hits $names [dict get $row when]]
            if {[llength $hits] != 1 || ![dict exists $byvector [lindex $hits 0]]} {
                lappend problems "no single written state for [dict get $row when]"
                continue
            }
            set values [dict get $byvector [lindex $hits 0]]
            if {[llength $values] != 1} {
                lappend problems "[llength $values] written states cover [dict get $row when]"
                continue
            }
            set value [lindex $values 0]
            if {abs($value - $power) > $share * abs($power)} {
                lappend problems "state [dict get $row when] is written as $value W, the audit has $power W"
            }
        }
        if {[llength $groups] != [llength $rows]} {
            lappend problems "[llength $groups] leakage groups for [llength $rows] states"
        }
        set clp [dict get $record cell_leakage_power]
        set expected [::zilk::statistics::mean $powers]
        if {$clp eq ""} {
            lappend problems "no cell_leakage_power"
        } elseif {abs([::zilk::liberty::si $header leakage_power $clp] - $expected) > $share * abs($expected)} {
            lappend problems "cell_leakage_power is [::zilk::liberty::si $header leakage_power $clp] W, the mean of the states is $expected W"
        }
    }

    set caps [dict create]
    foreach row [::zilk::report::read_csv $pincap_csv] {
        if {[dict get $row cell] eq $cell} { dict set caps [dict get $row pin] $row }
    }
    foreach pin [dict get $record pins] {
        set name [dict get $pin name]
        set condition [expr {[dict exists $conditions $name] ? [dict get $conditions $name] : ""}]
        set direction [dict get $pin direction]
        if {$direction eq "output"} {
            set problems [concat $problems [readback_disabled $pin $condition $inputs]]
        }
        if {$direction eq "input" || ($direction eq "output" && $condition ne "")} {
            if {![dict exists $caps $name]} {
                lappend problems "pin $name has no measured capacitance"
            } else {
                foreach edge {rise fall} {
                    set written_value [dict get $pin ${edge}_capacitance]
                    set measured [dict get $caps $name ${edge}_f]
                    if {$written_value eq ""} {
                        lappend problems "pin $name has no ${edge}_capacitance"
                    } elseif {abs([::zilk::liberty::si $header capacitance $written_value] - $measured) > 1e-5 * $measured} {
                        lappend problems "pin $name ${edge}_capacitance is [::zilk::liberty::si $header capacitance $written_value] F, measured $measured F"
                    }
                }
            }
        }
        if {$direction eq "output" && [dict exists $view ff]} {
            if {[llength [::zilk::sequential::truth_differences $inputs [dict get $functions $name] [dict get $pin function] {IQ IQN}]]} {
                lappend problems "pin $name function \"[dict get $pin function]\" is not the derived \"[dict get $functions $name]\""
            }
        } elseif {$direction eq "output"} {
            set disabled {}
            if {$condition ne ""} {
                set tree [::zilk::logic::parse $condition]
                set disabled [lmap vector [::zilk::logic::vectors $inputs] {
                    expr {[::zilk::logic::evaluate $tree $vector] ? [::zilk::logic::index $inputs $vector] : [continue]}}]
            }
            set differ [::zilk::logic::differences [dict get $pin function] [dict get $functions $name] $inputs $disabled]
            if {[llength $differ]} {
                lappend problems "pin $name function \"[dict get $pin function]\" differs from the state table"
            }
        }
    }
    if {[dict exists $view ff]} {
        set problems [concat $problems [readback_ff [dict get $record ff] [dict get $view ff]]]
    } elseif {[dict get $record ff] ne ""} {
        lappend problems "an ff group is written for a cell without storage"
    }
    return $problems
}

# A written ff group against the derived one
proc ::zilk::selfcheck::readback_ff {written derived} {
    if {$written eq ""} {
        return [list "no ff group is written"]
    }
    set problems {}
    if {[dict get $written variables] ne [dict get $derived variables]} {
        lappend problems "ff variables [dict get $written variables], derived [dict get $derived variables]"
    }
    foreach item {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
        set value [expr {[dict exists $written $item] ? [string trim [dict get $written $item] {"}] : ""}]
        if {$value ne [dict get $derived $item]} {
            lappend problems "ff $item is \"$value\", derived \"[dict get $derived $item]\""
        }
    }
    return $problems
}

# Codes of the vectors of NAMES that WHEN holds for, kept for the next call
# with the same two, because a flip-flop's whens span 256 vectors and the
# read-back parses each several times
proc ::zilk::selfcheck::hits {names when} {
    variable hit_memo
    set key [list $names $when]
    if {![info exists hit_memo($key)]} {
        set tree [::zilk::logic::parse $when]
        set hit_memo($key) [lmap vector [::zilk::logic::vectors $names] {
            expr {[::zilk::logic::evaluate $tree $vector] ? [::zilk::logic::index $names $vector] : [continue]}}]
    }
    return $hit_memo($key)
}

# A written three-state output against its derived three_state
proc ::zilk::selfcheck::readback_disabled {pin condition inputs} {
    set name [dict get $pin name]
    set written [expr {[dict exists $pin three_state] ? [dict get $pin three_state] : ""}]
    if {$condition eq ""} {
        if {$written ne ""} {
            return [list "pin $name has three_state \"$written\", but the state table has no Z row"]
        }
        return {}
    }
    if {$written eq ""} {
        return [list "pin $name has no three_state, the state table gives \"$condition\""]
    }
    if {[llength [::zilk::logic::differences $written $condition $inputs]]} {
        return [list "pin $name three_state \"$written\" differs from the state table's \"$condition\""]
    }
    return {}
}
