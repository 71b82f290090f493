package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::leakage
package require zilk::capacitance
package require zilk::comparison

# An inverter with measured powers in pW for input low and input high
proc view {} {
    return {cell inv inputs A outputs Y supplies {VDD 1.2 VSS 0} high 1.2
        thresholds {rise 0.5 fall 0.5 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8}}
}
proc table {low high} {
    set rows {}
    foreach index {0 1} bit {0 1} power [list [expr {$low * 1e-12}] [expr {$high * 1e-12}]] {
        lappend rows [dict create index $index inputs [dict create A $bit] when [expr {$bit ? "A" : "!A"}] \
            outputs [dict create Y [expr {!$bit}]] levels {VDD 1.2 VSS 0 A 0} \
            currents [dict create VDD [expr {$power / 1.2}] VSS 0 A 0] power $power]
    }
    return $rows
}
proc header {} {
    return {file demo.lib library demo scale {leakage_power 1e-12}}
}
proc shipped {groups {total ""} {function "!A"}} {
    set leakage {}
    set line 10
    foreach {when value} $groups {
        lappend leakage [dict create when $when value $value related_pg_pin "" line [incr line 4]]
    }
    return [dict create name inv leakage $leakage cell_leakage_power $total \
        pins [list [dict create name Y direction output function $function line 2] \
                   [dict create name A direction input function "" line 6]]]
}
proc kinds {groups low high {total ""} {function "!A"}} {
    set result [::zilk::comparison::compare [view] [table $low $high] [header] [shipped $groups $total $function]]
    return [lmap item [dict get $result findings] {string cat [dict get $item kind] ": " [dict get $item state]}]
}

test compare-1 {matching states give no finding} {
    kinds {!A 2.0 A 4.0} 2.1 3.9 3.0
} {}
test compare-2 {a state no when covers is missing} {
    kinds {A 4.0} 2.0 4.0
} {{missing state: !A}}
test compare-3 {two whens on one state overlap} {
    kinds {!A 2.0 A 4.0 A 4.1} 2.0 4.0
} {{extra state: A}}
test compare-4 {a when naming an output the netlist does not give} {
    kinds {!A&Y 2.0 A&Y 4.0} 2.0 4.0
} {{state disagrees with netlist: A&Y} {missing state: A}}
test compare-5 {a when no state can satisfy} {
    kinds {!A 2.0 A 4.0 A&!A 1.0} 2.0 4.0
} {{extra state: A&!A}}
test compare-6 {a shipped function that differs} {
    kinds {!A 2.0 A 4.0} 2.0 4.0 "" "A"
} {{function disagrees: Y}}
test compare-7 {a when naming no pin fails} -body {
    kinds {!A&B 2.0 A 4.0} 2.0 4.0
} -returnCodes error -match glob -result {*names B, which is not a pin*}

# Agreement bound of 50 %, just inside and just past
test compare-8 {state off just past the bound} {
    kinds {!A 2.0 A 4.0} 3.01 4.0
} {{state off: !A}}
test compare-9 {state just inside the bound} {
    kinds {!A 2.0 A 4.0} 2.99 4.0
} {}
test compare-10 {median error of the cell} {
    format %.1f [dict get [::zilk::comparison::compare [view] [table 3.0 5.0] [header] [shipped {!A 2.0 A 4.0}]] median]
} 37.5

# Worst and best, unequal values in both orders
test compare-11 {shipped worst high, measured worst low} {
    kinds {!A 1.0 A 5.0} 1.4 0.9
} {{state off: A} {worst state differs: A} {best state differs: !A}}
test compare-12 {shipped worst low, measured worst high} {
    kinds {!A 5.0 A 1.0} 0.9 1.4
} {{state off: !A} {worst state differs: !A} {best state differs: A}}
test compare-13 {same order in both gives no worst or best finding} {
    kinds {!A 1.0 A 5.0} 1.1 5.1
} {}

# cell_leakage_power: mean of the shipped states within 1 %
test compare-14 {just past 1 % from the shipped mean} {
    kinds {!A 2.0 A 4.0} 2.0 4.0 3.031
} {{cell_leakage_power inconsistent: (mean)}}
test compare-15 {just inside 1 %} {
    kinds {!A 2.0 A 4.0} 2.0 4.0 3.029
} {}
test compare-16 {shipped mean far from the measured mean} {
    kinds {!A 2.0 A 4.0} 4.1 8.1 3.0
} {{state off: !A} {state off: A} {cell_leakage_power inconsistent: (mean)}}

# Output levels and charges
test table-1 {an output between the rails fails the run} -body {
    set results {s0_v_y 0.6 s0_i_vdd 1e-12 s0_i_vss 0 s0_i_a 0 s1_v_y 0 s1_i_vdd 1e-12 s1_i_vss 0 s1_i_a 0}
    ::zilk::leakage::table [view] $results demo.form_a
} -returnCodes error -match glob -result {*output Y settles at 0.6 V, within 10.0 % of neither rail (demo.form_a)*}
test table-2 {a promised value missing fails} -body {
    ::zilk::leakage::table [view] {s0_v_y 1.2} demo.form_a
} -returnCodes error -match glob -result {*s0_i_*}
# Charges up to the threshold of 0.6 V, between the slew thresholds of 0.24
# and 0.96 V and over the whole swing of 1.2 V. The rise draws 1.32 fC up to
# the threshold, 0.36 fC up to 0.24 V and 2.016 fC up to 0.96 V: 22 fF and
# (2.016 - 0.36) / 0.72 = 23 fF, written 0.75 * 22 + 0.25 * 23 = 22.25 fF.
# The fall draws 1.5 fC, 0.5 fC and 2.228 fC: 25 fF and 24 fF, written
# 24.75 fF.
set pincap_layout {{pin A side {} threshold_rise c0_qrise_th near_rise c0_qrise_near far_rise c0_qrise_far swing_rise c0_qrise
    threshold_fall c0_qfall_th near_fall c0_qfall_near far_fall c0_qfall_far swing_fall c0_qfall job demo.pincap0}}
set pincap_results {demo.pincap0 {c0_qrise_th -1.32e-14 c0_qrise_near -0.36e-14 c0_qrise_far -2.016e-14 c0_qrise -2.4e-14
    c0_qfall_th 1.5e-14 c0_qfall_near 0.5e-14 c0_qfall_far 2.228e-14 c0_qfall 2.64e-14}}
test pincap-1 {each part and the written figure, rise and fall, by hand} {
    set caps [::zilk::capacitance::pincaps [view] $pincap_layout $pincap_results]
    lmap kind {rise fall threshold_rise threshold_fall slew_rise slew_fall swing_rise swing_fall mean} {
        format %.6g [dict get $caps A $kind]
    }
} {2.225e-14 2.475e-14 2.2e-14 2.5e-14 2.3e-14 2.4e-14 2e-14 2.2e-14 2.35e-14}
test pincap-2 {a charge of the wrong sign fails} -body {
    ::zilk::capacitance::pincaps [view] $pincap_layout [dict replace $pincap_results demo.pincap0 \
        [dict replace [dict get $pincap_results demo.pincap0] c0_qrise_th 1.32e-14]]
} -returnCodes error -match glob -result {*rise charge c0_qrise_th has the wrong sign*}

test pincap-3 {a copy whose job printed nothing fails} -body {
    ::zilk::capacitance::pincaps [view] [list [dict replace [lindex $pincap_layout 0] job demo.pincap1]] $pincap_results
} -returnCodes error -match glob -result {*demo.pincap1*}

# Form B copies from several decks, by hand
proc layout {args} {
    set entries {}
    set copy 0
    foreach {state job} $args {
        lappend entries [dict create state $state inputs [dict create A $state] hold open job $job copy $copy]
        incr copy
    }
    return $entries
}
test copies-1 {each state's copy comes from its own deck} {
    set results {
        inv.form_b0 {s0_i_vdd 1e-12 s0_i_vss -1e-12 s0_i_a 0 s0_v_y 1.2}
        inv.form_b1 {s1_i_vdd 2e-12 s1_i_vss -1e-12 s1_i_a 1e-12 s1_v_y 0}
    }
    lmap copy [::zilk::leakage::copies [view] [layout 0 inv.form_b0 1 inv.form_b1] $results] {
        list [format %.3g [dict get $copy power]] [dict get $copy volts]}
} {{1.2e-12 {Y 1.2}} {3.6e-12 {Y 0}}}
test copies-2 {a state with no copy fails} -body {
    ::zilk::leakage::copies [view] [layout 0 inv.form_b0] {inv.form_b0 {s0_i_vdd 1e-12 s0_i_vss 0 s0_i_a 0 s0_v_y 1.2}}
} -returnCodes error -result {inv: 1 form B copies for 2 states}
test copies-3 {a copy that its deck did not print fails} -body {
    ::zilk::leakage::copies [view] [layout 0 inv.form_b0 1 inv.form_b0] {inv.form_b0 {s0_i_vdd 1e-12 s0_i_vss 0 s0_i_a 0 s0_v_y 1.2}}
} -returnCodes error -match glob -result {*s1_i_vdd*}

# The terminal named in a state-off finding, unequal shares in both orders
test share-1 {the supply delivers most} {
    ::zilk::comparison::largest_share {levels {VDD 1.8 VPB 1.8 A 0} currents {VDD 2e-12 VPB 1e-12 A 0} power 5.4e-12}
} {67 % of it enters through VDD}
test share-2 {the well delivers most} {
    ::zilk::comparison::largest_share {levels {VDD 1.8 VPB 1.8 A 0} currents {VDD 1e-12 VPB 2e-12 A 0} power 5.4e-12}
} {67 % of it enters through VPB}

# Kit agreement of a cell, just past the bound
test agree-1 {just inside} {::zilk::comparison::agrees {median 49.9}} 1
test agree-2 {just past} {::zilk::comparison::agrees {median 50.1}} 0
test agree-3 {nothing compared cannot agree} {::zilk::comparison::agrees {median {}}} 0

# Kit median of the written states
test kit-median-1 {just inside} {dict get [::zilk::comparison::kit_median {10 49.9 80}] pass} 1
test kit-median-2 {just past} {dict get [::zilk::comparison::kit_median {10 50.1 80}] pass} 0
test kit-median-3 {nothing written is not judged, and says so} {dict get [::zilk::comparison::kit_median {}] pass} na

# Sequential kind from the netlist against the shipped ff group
set storage {master {m1 1 m2 0} slave {s1 0 s2 1}}
set shipped_ff {variables {IQ IQN} clocked_on CLK next_state D}
test kind-1 {storage loops without a shipped ff group are a finding} {
    set finding [lindex [::zilk::comparison::kind [dict create cell dff storage $storage] {ff {}}] 0]
    list [dict get $finding kind] [dict get $finding note]
} {{sequential kind disagrees} {the netlist stores a bit in loops m1/m2 and s1/s2, but the shipped cell has no ff group}}
test kind-2 {an ff group on a netlist without loops is a finding} {
    set finding [lindex [::zilk::comparison::kind {cell nand} [dict create ff $shipped_ff]] 0]
    list [dict get $finding kind] [dict get $finding note]
} {{sequential kind disagrees} {the shipped cell has an ff group on IQ, IQN, but the netlist has no storage loop}}
test kind-3 {kinds that agree give nothing, either way} {
    list [::zilk::comparison::kind [dict create cell dff storage $storage] [dict create ff $shipped_ff]] \
        [::zilk::comparison::kind {cell nand} {ff {}}]
} {{} {}}
test kind-4 {a shipped cell read without its ff key fails} -body {
    ::zilk::comparison::kind {cell nand} {name nand}
} -returnCodes error -match glob -result {*ff*}

cleanupTests
