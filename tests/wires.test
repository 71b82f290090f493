package require tcltest
namespace import ::tcltest::*
::tcltest::configure -tmpdir [file normalize [file join [file dirname [info script]] .. build tests [file rootname [file tail [info script]]]]]
file mkdir [::tcltest::temporaryDirectory]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require zilk::wires
set start [pwd]

# Error code and message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc near {a b {share 1e-9}} {
    expr {abs($a - $b) <= $share * max(abs($a), abs($b), 1e-30)}
}

proc spec {name} {
    ::zilk::spec::get $name
}

# Spec figures set for the length of SCRIPT
proc with_spec {values script} {
    set saved {}
    dict for {name value} $values {
        dict set saved $name [::zilk::spec::get $name]
        set ::zilk::spec::$name $value
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name value} $saved { set ::zilk::spec::$name $value }
    }
}

# A PATH with no tools on it, so that a started ngspice would fail
proc offline {script} {
    set saved $::env(PATH)
    set ::env(PATH) [file join [temporaryDirectory] no-tools]
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# sky130 met1 as the tech LEF gives it
set met1 [dict create layer met1 r_ohm_per_um 0.8929 c_f_per_um 0.08474e-15]

# Thresholds as both kits ship them
set header [dict create file test.lib thresholds {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1}]

set sky130 [::zilk::kits::get sky130]
set sky130_header [::zilk::liberty::read_header [dict get $sky130 liberty]]

# Edges

test wires-1.1 {an inverting driver turns an input rise into a wire fall and an input fall into a wire rise} {
    list [::zilk::wires::wire_edge rise] [::zilk::wires::wire_edge fall]
} {fall rise}

test wires-1.2 {a garbled edge fails} {
    failure {::zilk::wires::wire_edge rising}
} {{ZILK WIRES} {edge "rising" is not rise or fall}}

test wires-1.3 {the slower edge is the larger figure, in both orders of the values and of the keys} {
    list [::zilk::wires::slower {rise 2e-9 fall 1e-9}] [::zilk::wires::slower {rise 1e-9 fall 2e-9}] \
        [::zilk::wires::slower {fall 1e-9 rise 2e-9}] [::zilk::wires::slower {fall 2e-9 rise 1e-9}]
} {rise fall rise fall}

test wires-1.4 {a tie goes to rise} {
    ::zilk::wires::slower {fall 1e-9 rise 1e-9}
} rise

test wires-1.5 {a missing edge, a garbled figure and an infinite one fail} {
    list [failure {::zilk::wires::slower {rise 1e-9}}] [failure {::zilk::wires::slower {rise 1x-9 fall 1e-9}}] \
        [failure {::zilk::wires::slower {rise 1e-9 fall Inf}}]
} {{{ZILK WIRES} {no number for the fall edge in {rise 1e-9}}} {{ZILK WIRES} {no number for the rise edge in {rise 1x-9 fall 1e-9}}} {{ZILK WIRES} {no number for the fall edge in {rise 1e-9 fall Inf}}}}

# Elmore delay of the ladder

# met1 at 2000 um into 20 fF
set length 2000.0
set load 20e-15

test wires-2.1 {a uniform pi ladder has the Elmore delay r c L^2 / 2 + r L Cload at 1, 7 and 64 segments} {
    set r [dict get $met1 r_ohm_per_um]
    set c [dict get $met1 c_f_per_um]
    # 0.8929 * 0.08474e-15 * 2000^2 / 2 + 0.8929 * 2000 * 20e-15 = 1.87044692e-10 s
    set hand [expr {$r * $c * $length * $length / 2.0 + $r * $length * $load}]
    set results [list [near $hand 1.87044692e-10]]
    foreach segments {1 7 64} {
        lassign [::zilk::wires::ladder $met1 $length $segments $load] resistances capacitances
        lappend results [near [::zilk::wires::elmore 0 $resistances $capacitances] $hand]
    }
    set results
} {1 1 1 1}

test wires-2.2 {a source resistance in front adds R0 times the whole capacitance} {
    lassign [::zilk::wires::ladder $met1 $length 7 $load] resistances capacitances
    # 1000 ohm * (0.08474e-15 * 2000 + 20e-15) = 1.8948e-10 s
    expr {[near [::zilk::wires::elmore 1000 $resistances $capacitances] \
        [expr {[::zilk::wires::elmore 0 $resistances $capacitances] + 1.8948e-10}]]}
} 1

test wires-2.3 {the ladder holds r L in its resistances and c L plus the load in its capacitances, half a segment at each end} {
    lassign [::zilk::wires::ladder $met1 $length 7 $load] resistances capacitances
    set segment [expr {0.08474e-15 * $length / 7}]
    list [llength $resistances] [llength $capacitances] \
        [near [::tcl::mathop::+ {*}$resistances] 1785.8] [near [::tcl::mathop::+ {*}$capacitances] 189.48e-15] \
        [near [lindex $capacitances 0] [expr {$segment / 2}]] [near [lindex $capacitances 3] $segment] \
        [near [lindex $capacitances end] [expr {$segment / 2 + $load}]]
} {7 8 1 1 1 1 1}

test wires-2.4 {mismatched lists and a negative resistance, capacitance or source fail} {
    list [failure {::zilk::wires::elmore 0 {1 2} {1 2}}] [failure {::zilk::wires::elmore 0 {1 -2} {1 2 3}}] \
        [failure {::zilk::wires::elmore 0 {1 2} {1 -1e-15 3}}] [failure {::zilk::wires::elmore -1 {1 2} {1 2 3}}]
} {{{ZILK WIRES} {a ladder of 2 resistances needs 3 capacitances, not 2}} {{ZILK WIRES} {ladder value "-2" is not a number of 0 or more}} {{ZILK WIRES} {ladder value "-1e-15" is not a number of 0 or more}} {{ZILK WIRES} {ladder value "-1" is not a number of 0 or more}}}

test wires-2.5 {the settling window is eight Elmore constants with a 1.5 kohm driver, and the floor on a short wire} {
    # 8 * (1500 * (169.48 + 16) fF + 1785.8 ohm * (84.74 + 16) fF) = 3.664971936e-9 s
    list [near [::zilk::wires::window $met1 $length 16e-15] 3.664971936e-9] \
        [near [::zilk::wires::window $met1 1.0 1e-15] [spec timing_settle_floor_s]]
} {1 1}

# Driver resistance

proc r0_figures {small_rise small_fall large_rise large_fall {small 100e-15} {large 400e-15}} {
    list [dict create load $small values [dict create cell_rise $small_rise cell_fall $small_fall]] \
        [dict create load $large values [dict create cell_rise $large_rise cell_fall $large_fall]]
}

test wires-3.1 {R0 of each edge is the delay change over ln 2 times the load change, by hand} {
    # rise: 100 ps / (ln 2 * 300 fF) = 480.8983 ohm, fall: 60 ps / (ln 2 * 300 fF) = 288.5390 ohm
    set resistance [::zilk::wires::driver_resistance [r0_figures 50e-12 40e-12 150e-12 100e-12]]
    list [dict keys $resistance] [near [dict get $resistance rise] 480.8983469629879] \
        [near [dict get $resistance fall] 288.5390081777927]
} {{rise fall} 1 1}

test wires-3.2 {loads that fall or stay, a delay that stays and one load only fail} {
    list [failure {::zilk::wires::driver_resistance [r0_figures 50e-12 40e-12 150e-12 100e-12 400e-15 100e-15]}] \
        [failure {::zilk::wires::driver_resistance [r0_figures 50e-12 40e-12 150e-12 100e-12 100e-15 100e-15]}] \
        [failure {::zilk::wires::driver_resistance [r0_figures 50e-12 40e-12 150e-12 40e-12]}] \
        [failure {::zilk::wires::driver_resistance [lrange [r0_figures 50e-12 40e-12 150e-12 100e-12] 0 0]}]
} {{{ZILK WIRES} {the driver's two loads must rise, not 400e-15 and 100e-15 F}} {{ZILK WIRES} {the driver's two loads must rise, not 100e-15 and 100e-15 F}} {{ZILK WIRES} {the driver's cell_fall does not rise with its load (40e-12 and 40e-12 s)}} {{ZILK WIRES} {the driver's resistance needs two loads, not 1}}}

# Power and energy

test wires-4.1 {power, energy and EDP of one switching, by hand} {
    # (16 + 170) fF * 1.8^2 V^2 / 100 ps + 10 pA * 1.8 V = 6.026400018 mW
    set figures [::zilk::wires::power 16e-15 170e-15 1.8 10e-12 100e-12]
    list [near [dict get $figures power] 6.026400018e-3] [near [dict get $figures energy] 6.026400018e-13] \
        [near [dict get $figures edp] 6.026400018e-23]
} {1 1 1}

test wires-4.2 {a zero delay and a negative capacitance fail} {
    list [failure {::zilk::wires::power 16e-15 170e-15 1.8 10e-12 0}] \
        [failure {::zilk::wires::power 16e-15 -1e-15 1.8 10e-12 100e-12}]
} {{{ZILK WIRES} {delay "0" is not a positive number}} {{ZILK WIRES} {Cwire "-1e-15" is not a number of 0 or more}}}

# Two figures within a bound

test wires-5.1 {just inside and just past 10 %, above and below the second figure} {
    lmap first {1.0999 1.1001 0.9001 0.8999} {dict get [::zilk::wires::within $first 1.0 10] pass}
} {1 0 1 0}

test wires-5.2 {a figure exactly at the bound passes, on either side} {
    # 12.5 % of 1 is exact in binary, where 10 % is not
    lmap first {1.125 0.875} {dict get [::zilk::wires::within $first 1.0 12.5] pass}
} {1 1}

test wires-5.3 {a negative second figure is measured by its size} {
    set inside [::zilk::wires::within -1.0999 -1.0 10]
    list [dict get $inside pass] [near [dict get $inside error] -9.99] \
        [dict get [::zilk::wires::within -0.8999 -1.0 10] pass]
} {1 1 0}

test wires-5.4 {a zero or garbled second figure fails} {
    list [failure {::zilk::wires::within 1.0 0 10}] [failure {::zilk::wires::within 1.0 one 10}]
} {{{ZILK WIRES} {cannot compare "1.0" with "0"}} {{ZILK WIRES} {cannot compare "1.0" with "one"}}}

# Bound and bracket

test wires-6.1 {the search bracket runs from no wire to twice the length with r c L^2 at the bound, by hand} {
    # 2 * sqrt(1.5e-9 / (0.8929 * 0.08474e-15)) = 8904.9192 um
    lassign [::zilk::wires::bracket $met1 1.5e-9] low high
    list $low [near $high 8904.919214150768] [near $high [expr {[spec wire_bracket_factor] * sqrt(1.5e-9 / (0.8929 * 0.08474e-15))}]]
} {0.0 1 1}

test wires-6.2 {a layer whose r times c is zero fails} {
    failure {::zilk::wires::bracket {layer demo r_ohm_per_um 0 c_f_per_um 1e-16} 1.5e-9}
} {{ZILK WIRES} {layer demo: r times c is not positive}}

test wires-6.3 {the bound is default_max_transition of each kit's Liberty} {
    set ihp [::zilk::kits::get ihp-sg13g2]
    list [near [::zilk::wires::limit $sky130_header] 1.5e-9] \
        [near [::zilk::wires::limit [::zilk::liberty::read_header [dict get $ihp liberty]]] 2.5074e-9]
} {1 1}

test wires-6.4 {the bound is in measured seconds, so a derate of 0.5 halves it} {
    set derated $sky130_header
    dict set derated thresholds slew_derate_from_library 0.5
    near [::zilk::wires::limit $derated] 0.75e-9
} 1

test wires-6.5 {a header without default_max_transition, or with one of zero, fails} {
    set zero $sky130_header
    dict set zero default_max_transition 0
    list [failure {::zilk::wires::limit [dict remove $sky130_header default_max_transition]}] \
        [failure {::zilk::wires::limit $zero}]
} [lrepeat 2 [list {ZILK WIRES} "[dict get $sky130_header file]: no positive default_max_transition"]]

# Replay of the search

# met1 searched over 8 quanta of 125 um, 0 to 1000 um, against a bound of
# 1 ns. The far end of an inv_8 on 1.8 V settles at 1.8, 0 and 1.8 V.
set search_limit 1e-9
set search_view [dict create cell demo_inv high 1.8]

proc search_names {prefix {index 0}} {
    set names [dict create]
    foreach item {far_slew_fall far_slew_rise start middle end} {
        dict set names $item ${prefix}_$item
    }
    if {$index} { dict set names index ${prefix}_index }
    return $names
}

# Three steps halve 8 quanta down to one
proc search_layout {{steps 3}} {
    set layout [dict create layer met1 quantum 125.0 count 8 limit $::search_limit window 2e-9 \
        short [dict create index 0 names [search_names short]] \
        long [dict create index 8 names [search_names long]] steps {}]
    for {set step 1} {$step <= $steps} {incr step} {
        dict lappend layout steps [search_names h$step 1]
    }
    return $layout
}

# Printed results of a search deck. STEPS holds the far-end rise and fall
# slews of each halving and the end of the bracket that the deck moved
# (low or high), as the deck's own decision would have it.
proc search_results {short long steps} {
    set results [dict create]
    foreach prefix {short long} slews [list $short $long] {
        lassign $slews rise fall
        dict set results ${prefix}_far_slew_rise $rise
        dict set results ${prefix}_far_slew_fall $fall
        dict set results ${prefix}_start 1.8
        dict set results ${prefix}_middle 0.0
        dict set results ${prefix}_end 1.8
    }
    set low 0
    set high 8
    set step 0
    foreach entry $steps {
        lassign $entry rise fall moved
        incr step
        set index [expr {($low + $high) / 2}]
        dict set results h${step}_index $index
        dict set results h${step}_far_slew_rise $rise
        dict set results h${step}_far_slew_fall $fall
        dict set results h${step}_start 1.8
        dict set results h${step}_middle 0.0
        dict set results h${step}_end 1.8
        set $moved $index
    }
    dict set results zilk_low $low
    dict set results zilk_high $high
    return $results
}

proc replay {steps {changes {}} {short {0.2e-9 0.3e-9}} {long {2e-9 3e-9}}} {
    set results [search_results $short $long $steps]
    dict for {name value} $changes {
        if {$value eq "-"} {
            dict unset results $name
        } else {
            dict set results $name $value
        }
    }
    ::zilk::wires::found $::search_view [search_layout [llength $steps]] $results deck
}

# Rise slower and over at 500 um, both within at 250 um, fall slower and over at 375 um
set good_steps {{1.2e-9 0.8e-9 high} {0.5e-9 0.6e-9 low} {0.9e-9 1.1e-9 high}}

test wires-7.1 {a good replay gives the longest length within the bound, the bracket, the slews there and the search's window} {
    set found [replay $good_steps]
    list [dict get $found length] [dict get $found high] [dict get $found edge] [dict get $found slews] \
        [dict get $found halvings] [dict get $found limit] [dict get $found window]
} {250.0 375.0 fall {rise 0.5e-9 fall 0.6e-9} 3 1e-9 2e-9}

test wires-7.2 {a step whose rise is slower and over the bound, its fall within, moves the high end} {
    set found [replay {{1.2e-9 0.8e-9 high} {0.5e-9 0.6e-9 low}}]
    list [dict get $found length] [dict get $found high] [dict get $found edge]
} {250.0 500.0 fall}

test wires-7.3 {a step whose fall is slower and over the bound, its rise within, moves the high end} {
    set found [replay {{0.8e-9 1.2e-9 high} {0.6e-9 0.5e-9 low}}]
    list [dict get $found length] [dict get $found high] [dict get $found edge]
} {250.0 500.0 rise}

test wires-7.4 {a slew just past the bound moves the high end, one at the bound the low end} {
    set past [replay [list [list [expr {$search_limit * (1 + 1e-9)}] 0.5e-9 high] {0.4e-9 0.3e-9 low}]]
    set at [replay [list [list $search_limit 0.5e-9 low] {1.2e-9 0.5e-9 high}]]
    list [dict get $past length] [dict get $past high] [dict get $at length] [dict get $at high] [dict get $at edge]
} {250.0 500.0 500.0 750.0 rise}

test wires-7.5 {a driver over the bound with no wire at all fails} {
    failure {replay $good_steps {} {1.1e-9 0.3e-9}}
} {{ZILK WIRES} {layer met1: the driver misses the slew bound with no wire at all, its far-end rise slew is 1.1 ns against 1 ns}}

test wires-7.6 {a long end within the bound fails} {
    failure {replay $good_steps {} {0.2e-9 0.3e-9} {0.9e-9 0.95e-9}}
} {{ZILK WIRES} {layer met1: the search bracket does not hold, the far-end fall slew at its long end of 1000 um is 0.95 ns, within the bound of 1 ns}}

test wires-7.7 {a step away from the middle of the bracket fails} {
    failure {replay $good_steps {h2_index 3}}
} {{ZILK WIRES} {deck: step 2 ran at count 3, not at the middle of the bracket, 2}}

test wires-7.8 {a deck whose own search ends elsewhere than its replay fails} {
    list [failure {replay $good_steps {zilk_low 3}}] [failure {replay $good_steps {zilk_high 4}}]
} {{{ZILK WIRES} {deck: the deck's search ends with zilk_low 3, its replay with 2}} {{ZILK WIRES} {deck: the deck's search ends with zilk_high 4, its replay with 3}}}

test wires-7.9 {a missing value, a garbled one and a missing end of the deck fail} {
    list [failure {replay $good_steps {h1_far_slew_rise -}}] [failure {replay $good_steps {h3_far_slew_fall 1.1e-9x}}] \
        [failure {replay $good_steps {h1_index -}}] [failure {replay $good_steps {zilk_high -}}]
} {{{ZILK WIRES} {deck: no value for h1_far_slew_rise (met1 at 500 um)}} {{ZILK WIRES} {deck: h3_far_slew_fall is "1.1e-9x" (met1 at 375 um)}} {{ZILK WIRES} {deck: no value for h1_index (met1 step 1)}} {{ZILK WIRES} {deck: no value for zilk_high (met1)}}}

test wires-7.10 {a far end just inside its rail passes, and one just past it, or off at the middle, fails} {
    list [dict get [replay $good_steps {h2_end 1.7821}] length] \
        [failure {replay $good_steps {h2_end 1.7819}}] [failure {replay $good_steps {short_middle 0.05}}]
} {250.0 {{ZILK WIRES} {deck: the far end is at 1.782 V at the end, not within 0.018 V of 1.8 V (met1 at 250 um)}} {{ZILK WIRES} {deck: the far end is at 0.05 V at the middle, not within 0.018 V of 0 V (met1 at 0 um)}}}

test wires-7.11 {a slew of zero fails} {
    failure {replay $good_steps {h1_far_slew_fall 0}}
} {{ZILK WIRES} {deck: far-end fall slew 0 s is not positive (met1 at 500 um)}}

test wires-7.12 {a search in which every step missed the bound fails} {
    failure {replay {{1.2e-9 0.8e-9 high} {1.1e-9 0.8e-9 high}}}
} {{ZILK WIRES} {layer met1: every step of the search missed the bound, so no length is found; more halvings or a shorter long end are needed}}

# Figures of a sweep

# VPB is set apart from VPWR so that each charge must meet its own voltage
set sweep_view [dict create cell demo_inv high 1.8 supplies {VPWR 1.8 VPB 1.2 VGND 0 VNB 0}]

proc sweep_names {prefix {pins {VPWR VPB VGND}}} {
    set names [dict create]
    foreach edge {fall rise} {
        foreach item {path wire far_slew near_slew} {
            dict set names ${item}_$edge ${prefix}_${item}_$edge
        }
    }
    foreach moment {start middle end} {
        dict set names $moment ${prefix}_$moment
    }
    foreach pin $pins {
        dict set names charge_$pin ${prefix}_charge_[string tolower $pin]
    }
    return $names
}

set sweep_layout [list [dict create length 500 names [sweep_names p0]] [dict create length 1000 names [sweep_names p1]]]

# The second point's figures are twice the first's
set sweep_results [dict create]
foreach prefix {p0 p1} scale {1 2} {
    foreach {item value} {path_rise 60e-12 path_fall 50e-12 wire_rise 20e-12 wire_fall 15e-12
            far_slew_rise 80e-12 far_slew_fall 70e-12 near_slew_rise 30e-12 near_slew_fall 25e-12
            charge_vpwr -10e-15 charge_vpb -2e-15 charge_vgnd 12e-15} {
        dict set sweep_results ${prefix}_$item [expr {$scale * $value}]
    }
    dict set sweep_results ${prefix}_start 1.8
    dict set sweep_results ${prefix}_middle 0.0
    dict set sweep_results ${prefix}_end 1.8
}

set half $header
dict set half thresholds slew_derate_from_library 0.5

test wires-8.1 {the figures of each point, slews over the derate and delays as measured} {
    set figures [::zilk::wires::figures $sweep_view $half $sweep_layout $sweep_results deck]
    set first [dict get [lindex $figures 0] edges]
    set second [dict get [lindex $figures 1] edges]
    list [lmap figure $figures {dict get $figure length}] \
        [near [dict get $first rise path] 60e-12] [near [dict get $first fall wire] 15e-12] \
        [near [dict get $first rise far_slew] 160e-12] [near [dict get $first fall far_slew] 140e-12] \
        [near [dict get $first rise near_slew] 60e-12] [near [dict get $first fall near_slew] 50e-12] \
        [near [dict get $second fall path] 100e-12]
} {{500 1000} 1 1 1 1 1 1 1}

test wires-8.2 {the energy is minus volts times charge over the powered supplies, the ground charge left out, by hand} {
    # 1.8 V * 10 fC + 1.2 V * 2 fC = 20.4 fJ
    set figures [::zilk::wires::figures $sweep_view $header $sweep_layout $sweep_results deck]
    list [near [dict get [lindex $figures 0] energy] 20.4e-15] [near [dict get [lindex $figures 1] energy] 40.8e-15]
} {1 1}

test wires-8.3 {a path delay of zero, or below it, fails, and a wire delay of zero is kept} {
    list [failure {::zilk::wires::figures $sweep_view $header $sweep_layout [dict replace $sweep_results p1_path_fall 0] deck}] \
        [failure {::zilk::wires::figures $sweep_view $header $sweep_layout [dict replace $sweep_results p0_path_rise -1e-12] deck}] \
        [dict get [lindex [::zilk::wires::figures $sweep_view $header $sweep_layout [dict replace $sweep_results p0_wire_rise 0] deck] 0] edges rise wire]
} {{{ZILK WIRES} {deck: path of the fall edge is 0 s, not positive (1000 um)}} {{ZILK WIRES} {deck: path of the rise edge is -1e-12 s, not positive (500 um)}} 0}

test wires-8.4 {a point with no charge of any supply fails} {
    set layout [list [dict create length 500 names [sweep_names p0 {}]]]
    failure {::zilk::wires::figures $sweep_view $header $layout $sweep_results deck}
} {{ZILK WIRES} {deck: no charge of the driver's supplies (500 um)}}

test wires-8.5 {a garbled charge, a missing slew and a far end off its rail fail} {
    list [failure {::zilk::wires::figures $sweep_view $header $sweep_layout [dict replace $sweep_results p0_charge_vpb nan] deck}] \
        [failure {::zilk::wires::figures $sweep_view $header $sweep_layout [dict remove $sweep_results p1_near_slew_rise] deck}] \
        [failure {::zilk::wires::figures $sweep_view $header $sweep_layout [dict replace $sweep_results p0_start 1.7] deck}]
} {{{ZILK WIRES} {deck: p0_charge_vpb is "nan" (500 um)}} {{ZILK WIRES} {deck: no value for p1_near_slew_rise (1000 um)}} {{ZILK WIRES} {deck: the far end is at 1.7 V at the start, not within 0.018 V of 1.8 V (500 um)}}}

# Circuit and decks of sg13g2_inv_8

set ihp [::zilk::kits::get ihp-sg13g2]
set ihp_header [::zilk::liberty::read_header [dict get $ihp liberty]]
set ihp_shipped [::zilk::liberty::read_cells [dict get $ihp liberty] $ihp_header sg13g2_inv_8]
set ihp_netlist [::zilk::netlist::read [dict get $ihp netlist] sg13g2_inv_8]
set ihp_view [::zilk::leakage::view $ihp $ihp_header [dict get $ihp_shipped sg13g2_inv_8] $ihp_netlist]
set demo_layer [dict create layer demo r_ohm_per_um 0.5 c_f_per_um 0.1e-15]

test wires-9.1 {a ladder of 4 pi segments has 4 resistors, 5 capacitors and half a segment at each end} {
    set ladder [dict get [::zilk::wires::circuit $ihp_view 4] ladder]
    list [llength [lsearch -all $ladder R_W*]] [llength [lsearch -all $ladder C_W*]] \
        [lindex $ladder 0] [lindex $ladder end] [lsearch -inline $ladder C_W2*] [lsearch -inline $ladder R_W4*]
} {4 5 {C_W0 zilk_w0 0 {zilk_cseg/2}} {C_W4 zilk_w4 0 {zilk_cseg/2}} {C_W2 zilk_w2 0 {zilk_cseg}} {R_W4 zilk_w3 zilk_w4 {zilk_rseg}}}

test wires-9.2 {the driver takes zilk_in to zilk_w0 and the load takes zilk_w4, each on its own supplies} {
    set circuit [::zilk::wires::circuit $ihp_view 4]
    list [dict get $ihp_view netlist ports] [dict get $circuit driver] [dict get $circuit load] \
        [dict get $circuit near] [dict get $circuit far]
} {{Y A VDD VSS} {zilk_w0 zilk_in driver_vdd driver_vss} {zilk_out zilk_w4 load_vdd load_vss} zilk_w0 zilk_w4}

test wires-9.3 {only a supply at a nonzero level is powered} {
    set circuit [::zilk::wires::circuit $ihp_view 4]
    list [dict get $circuit powered] [lrange [dict get $circuit sources] 0 3]
} {VDD {{V_DRIVER_VDD driver_vdd 0 DC 1.2} {V_DRIVER_VSS driver_vss 0 DC 0} {V_LOAD_VDD load_vdd 0 DC 1.2} {V_LOAD_VSS load_vss 0 DC 0}}}

test wires-9.4 {a ladder of no segments, a driver of two inputs and a port of another kind fail} {
    set two [dict replace $ihp_view inputs {A B}]
    set odd [dict replace $ihp_view netlist [dict replace [dict get $ihp_view netlist] ports {Y A VDD VSS EN}]]
    list [failure {::zilk::wires::circuit $ihp_view 0}] [failure {::zilk::wires::circuit $two 4}] \
        [failure {::zilk::wires::circuit $odd 4}]
} {{{ZILK WIRES} {a ladder needs 1 or more segments, not "0"}} {{ZILK WIRES} {sg13g2_inv_8 is not a one-input, one-output driver}} {{ZILK WIRES} {sg13g2_inv_8 port EN is neither a supply nor its input or output}}}

# Names on the print lines of a deck
proc printed {deck} {
    set names {}
    foreach line [split $deck \n] {
        if {[string match "print *" $line]} { lappend names {*}[lrange $line 1 end] }
    }
    return $names
}

test wires-9.5 {a sweep deck prints every name it expects, and every point measures all its figures} {
    offline {
        lassign [::zilk::wires::sweep $ihp_view $ihp_header $demo_layer 5e-15 {100 200}] deck expects layout
    }
    set printed [printed $deck]
    set keys {}
    foreach point $layout { lappend keys [lsort [dict keys [dict get $point names]]] }
    list [llength $expects] [lsearch -all -inline -not -exact [lmap name $expects {expr {$name in $printed}}] 1] \
        [expr {$expects eq [concat {*}[lmap point $layout {dict values [dict get $point names]}]]}] \
        [lindex $keys 0] [expr {[lindex $keys 0] eq [lindex $keys 1]}] \
        [regexp -all -line {^alterparam zilk_index = (100|200)$} $deck] [regexp -all -line {^tran } $deck]
} {24 {} 1 {charge_VDD end far_slew_fall far_slew_rise middle near_slew_fall near_slew_rise path_fall path_rise start wire_fall wire_rise} 1 2 2}

test wires-9.6 {a sweep of no length or of a negative one fails} {
    offline {
        list [failure {::zilk::wires::sweep $ihp_view $ihp_header $demo_layer 5e-15 {}}] \
            [failure {::zilk::wires::sweep $ihp_view $ihp_header $demo_layer 5e-15 {100 -1}}]
    }
} {{{ZILK WIRES} {layer demo: no length to sweep}} {{ZILK WIRES} {layer demo: length "-1" is not 0 or more}}}

test wires-9.7 {a sweep point given with a window runs with it, and a window of zero fails} {
    offline {
        lassign [::zilk::wires::sweep $ihp_view $ihp_header $demo_layer 5e-15 {100 {200 4e-9}}] deck expects layout
        set zero [failure {::zilk::wires::sweep $ihp_view $ihp_header $demo_layer 5e-15 {{200 0}}}]
    }
    set shares [::zilk::timing::thresholds $ihp_header]
    set own [::zilk::wires::times $shares [::zilk::wires::window $demo_layer 100 5e-15]]
    set given [::zilk::wires::times $shares 4e-9]
    list [expr {[dict get [lindex $layout 0] times] eq $own}] [expr {[dict get [lindex $layout 1] times] eq $given}] \
        [regexp -line "^alterparam zilk_t3 = [::zilk::deck::number [dict get $given t3]]$" $deck] $zero
} {1 1 1 {{ZILK WIRES} {layer demo: window "0" is not a positive number}}}

test wires-9.7.1 {a sweep point given with a quantum runs as a whole count of it, the others with a quantum of 1, and a length off the count or a garbled quantum fails} {
    offline {
        lassign [::zilk::wires::sweep $ihp_view $ihp_header $demo_layer 5e-15 {100 {250 4e-9 0.125}}] deck expects layout
        set off [failure {::zilk::wires::sweep $ihp_view $ihp_header $demo_layer 5e-15 {{250.1 4e-9 0.125}}}]
        set garbled [failure {::zilk::wires::sweep $ihp_view $ihp_header $demo_layer 5e-15 {{250 4e-9 0.1x}}}]
    }
    list [regexp -all -inline -line {^alterparam zilk_(quantum|index) = .*$} $deck] $off $garbled
} {{{alterparam zilk_quantum = 1} quantum {alterparam zilk_index = 100} index {alterparam zilk_quantum = 0.125} quantum {alterparam zilk_index = 2000} index} {{ZILK WIRES} {layer demo: length 250.1 um is not a whole count of 0.125 um}} {{ZILK WIRES} {layer demo: quantum "0.1x" is not a positive number}}}

test wires-9.8 {a search deck has wire_halvings steps, each at the middle count of the bracket so far} {
    offline {
        lassign [::zilk::wires::search $ihp_view $ihp_header $demo_layer 5e-15] deck expects layout
    }
    set halvings [spec wire_halvings]
    set steps [regexp -all -inline -line {^let h(\d+)_index = \(zilk_low \+ zilk_high\) / 2\nalterparam zilk_index = \$&h\1_index$} $deck]
    set numbers [lmap {- number} $steps {set number}]
    set expected {}
    for {set step 1} {$step <= $halvings} {incr step} { lappend expected $step }
    lassign [::zilk::wires::bracket $demo_layer [::zilk::wires::limit $ihp_header]] low high
    list [expr {$numbers eq $expected}] [expr {[llength [dict get $layout steps]] == $halvings}] \
        [regexp -all -line {^alterparam zilk_index = } $deck] \
        [regexp -line "^let zilk_high = [expr {1 << $halvings}]$" $deck] \
        [regexp -line "^alterparam zilk_quantum = [::zilk::deck::number [dict get $layout quantum]]$" $deck] \
        [near [expr {[dict get $layout quantum] * [dict get $layout count]}] $high] \
        [lsearch -all -inline -not -exact [lmap name $expects {expr {$name in [printed $deck]}}] 1] \
        [lrange $expects end-1 end] [near [dict get $layout limit] 2.5074e-9] \
        [near [dict get $layout window] [::zilk::wires::window $demo_layer $high 5e-15]]
} {1 1 14 1 1 1 {} {zilk_low zilk_high} 1 1}

test wires-9.9 {a search follows wire_halvings up to 19, and none or 20 fails} {
    offline {
        with_spec {wire_halvings 3} {
            lassign [::zilk::wires::search $ihp_view $ihp_header $demo_layer 5e-15] deck expects layout
        }
        with_spec {wire_halvings 19} {
            lassign [::zilk::wires::search $ihp_view $ihp_header $demo_layer 5e-15] - - most
        }
        set bad {}
        foreach halvings {0 20} {
            with_spec [list wire_halvings $halvings] {
                lappend bad [failure {::zilk::wires::search $ihp_view $ihp_header $demo_layer 5e-15}]
            }
        }
    }
    list [llength [dict get $layout steps]] [regexp -all -line {^let h\d+_index = } $deck] \
        [dict get $layout count] [dict get $most count] {*}$bad
} {3 3 8 524288 {{ZILK WIRES} {wire_halvings must be an integer from 1 to 19, not "0"}} {{ZILK WIRES} {wire_halvings must be an integer from 1 to 19, not "20"}}}

# Tables of an audit and of a wires run, in a build tree of their own

set build_folder [::zilk::kits::build_dir $sky130]

# A folder holding build/KIT-CORNER with copies of PARTS from tests/cases/wires
proc tree {name parts} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir [file join $root $::build_folder]
    foreach part $parts {
        file copy [file join $::here cases wires $part] [file join $root $::build_folder $part]
    }
    return $root
}

# SCRIPT run in ROOT, which is removed after
proc inside {root script} {
    set before [pwd]
    cd $root
    try {
        uplevel 1 $script
    } finally {
        cd $before
        file delete -force $root
    }
}

# One field of a table changed, relative to the working folder
proc alter {path row key value} {
    set rows [::zilk::report::read_csv $path]
    set header [dict keys [lindex $rows 0]]
    lset rows $row [dict replace [lindex $rows $row] $key $value]
    ::zilk::report::write_csv $path $header [lmap entry $rows {dict values $entry}]
}

proc audit_path {name} { file join $::build_folder audit $name }
proc wires_path {name} { file join $::build_folder wires $name }

# Subject and verdict of each gate
proc verdicts {gates} {
    lmap gate $gates {lrange $gate 1 2}
}

test wires-10.1 {the audit figures of sky130_fd_sc_hd__inv_8 by hand, other cells' rows skipped} {
    inside [tree audit {audit}] {
        set figures [::zilk::wires::audit_figures $sky130 sky130_fd_sc_hd__inv_8 A]
    }
    # (1.8 pW + 22 pW) / 2 / 1.8 V = 6.6111 pA
    list [dict get $figures cpin_rise] [dict get $figures cpin_fall] [dict get $figures vdd] \
        [near [dict get $figures leakage_a] 6.611111111111111e-12] [dict get $figures states] [dict get $figures leakage]
} {1.6e-14 1.5e-14 1.8 1 2 {left out}}

test wires-10.2 {a kit with no audit fails with the command that makes one} -body {
    inside [tree bare {}] {
        ::zilk::wires::audit_figures $sky130 sky130_fd_sc_hd__inv_8 A
    }
} -returnCodes error -errorCode {ZILK WIRES NOAUDIT} -result "sky130 has no audit yet ([file join $build_folder audit] is missing), and the wires take the input capacitance and leakage of sky130_fd_sc_hd__inv_8 from it. Make one with tclsh zilk audit -kit sky130."

test wires-10.3 {a garbled or zero pin capacitance fails} {
    set results {}
    foreach {key value} {rise_f 1.6x-14 fall_f 0} {
        lappend results [inside [tree garbled {audit}] {
            alter [audit_path pincap.csv] 1 $key $value
            failure {::zilk::wires::audit_figures $sky130 sky130_fd_sc_hd__inv_8 A}
        }]
    }
    set results
} [list [list {ZILK WIRES} "[file join $build_folder audit pincap.csv]: sky130_fd_sc_hd__inv_8 pin A rise_f \"1.6x-14\" is not a positive number"] \
    [list {ZILK WIRES} "[file join $build_folder audit pincap.csv]: sky130_fd_sc_hd__inv_8 pin A fall_f \"0\" is not a positive number"]]

test wires-10.4 {a pin the audit lacks and a cell with no agreement row fail} {
    inside [tree lacking {audit}] {
        set pin [failure {::zilk::wires::audit_figures $sky130 sky130_fd_sc_hd__inv_8 B}]
        alter [audit_path agreement.csv] 0 cell sky130_fd_sc_hd__inv_4
        list $pin [failure {::zilk::wires::audit_figures $sky130 sky130_fd_sc_hd__inv_8 A}]
    }
} [list [list {ZILK WIRES} "[file join $build_folder audit pincap.csv]: 0 rows of sky130_fd_sc_hd__inv_8 pin B, not one"] \
    [list {ZILK WIRES} "[file join $build_folder audit agreement.csv]: no row of sky130_fd_sc_hd__inv_8"]]

test wires-10.5 {states of the driver at two supply voltages fail} {
    inside [tree two-supplies {audit}] {
        alter [audit_path states.csv] 2 supply_v 1.2
        failure {::zilk::wires::audit_figures $sky130 sky130_fd_sc_hd__inv_8 A}
    }
} [list {ZILK WIRES} "[file join $build_folder audit states.csv]: sky130_fd_sc_hd__inv_8 has states at 1.2 V and 1.8 V"]

# Gates of a passing wires run: two layers, and li1 doubled
set passing {{li1 1} {met1 1} {{li1 rise path} 1} {{li1 rise wire} 1} {{li1 fall path} 1} {{li1 fall wire} 1}}

test wires-11.1 {every gate of a run within its bounds passes} {
    inside [tree passing {audit wires}] {
        verdicts [::zilk::wires::check sky130]
    }
} $passing

test wires-11.2 {a found slew just over the bound fails its layer alone} {
    inside [tree found-over {audit wires}] {
        alter [wires_path layers.csv] 1 found_far_slew_ns [format %.10g [expr {1.5 * (1 + 1e-6)}]]
        verdicts [::zilk::wires::check sky130]
    }
} [lreplace $passing 1 1 {met1 0}]

test wires-11.3 {a slew over the bound's length equal to the bound fails} {
    inside [tree over-at {audit wires}] {
        alter [wires_path layers.csv] 0 over_far_slew_ns 1.5
        verdicts [::zilk::wires::check sky130]
    }
} [lreplace $passing 0 0 {li1 0}]

test wires-11.4 {a length over the bound that is not wire_over_factor times the found one fails} {
    inside [tree over-length {audit wires}] {
        alter [wires_path layers.csv] 1 over_um 8100
        set gates [::zilk::wires::check sky130]
    }
    list [verdicts $gates] [string match "the length over the bound is not [spec wire_over_factor] times the found one: 8000 um*" [lindex $gates 1 3]]
} [list [lreplace $passing 1 1 {met1 0}] 1]

test wires-11.5 {a garbled number in layers.csv fails its layer} {
    inside [tree garbled-layer {audit wires}] {
        alter [wires_path layers.csv] 0 found_far_slew_ns 1.4x5
        set gates [::zilk::wires::check sky130]
    }
    list [verdicts $gates] [lindex $gates 0 3]
} [list [lreplace $passing 0 0 {li1 0}] {layers.csv gives found_far_slew_ns "1.4x5", not a positive number}]

test wires-11.6 {a layer short of wire rows fails} {
    inside [tree short-wires {audit wires}] {
        set rows [::zilk::report::read_csv [wires_path wires.csv]]
        ::zilk::report::write_csv [wires_path wires.csv] [dict keys [lindex $rows 0]] \
            [lmap row [lrange $rows 0 end-1] {dict values $row}]
        set gates [::zilk::wires::check sky130]
    }
    list [verdicts $gates] [lindex $gates 2 3]
} [list [linsert $passing 2 {{met1 wires} 0}] {wires.csv has 5 rows of the layer, not 6}]

test wires-11.7 {a segments change just past wire_segments_pct fails and one just inside passes} {
    set results {}
    foreach share {0.01 -0.01} {
        lappend results [inside [tree segments {audit wires}] {
            alter [wires_path segments.csv] 0 ngspice_ns [format %.8g [expr {0.5 * (1 + ([spec wire_segments_pct] + $share) / 100)}]]
            lindex [verdicts [::zilk::wires::check sky130]] 2
        }]
    }
    set results
} {{{li1 rise path} 0} {{li1 rise path} 1}}

test wires-11.8 {a kit with no wires run has one failing gate that names the command} {
    inside [tree no-wires {audit}] {
        ::zilk::wires::check sky130
    }
} [list [list slew-bound sky130 0 "no wires run in [file join $build_folder wires]: run tclsh zilk wires -kit sky130"]]

test wires-11.9 {the working folder comes back after every tree, even one whose script fails} {
    set failed [catch {inside [tree failing {}] { error "stop" }}]
    list $failed [expr {[pwd] eq $start}] [file exists [file join [temporaryDirectory] failing]]
} {1 1 0}

# A whole run of the wires on met1, its ngspice results made up by a pool
# that starts nothing. Far-end slews grow as 0.1 + 0.9 L / Lb of the bound,
# with Lb at 0.3 of the search's long end, and the fall is 5 % faster.
proc fake_slew {limit bound length} {
    expr {$limit * (0.1 + 0.9 * $length / $bound)}
}

proc fake_pool {jobs} {
    global fake_bounds fake_decks
    set high 1.8
    set all [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        set deck [dict get $job deck]
        dict set fake_decks $name $deck
        set results [dict create]
        switch -glob -- $name {
            *.r0 {
                foreach {item small large} {cell_rise 50e-12 150e-12 cell_fall 40e-12 100e-12
                        rise_transition 60e-12 180e-12 fall_transition 50e-12 150e-12} {
                    dict set results p0_$item $small
                    dict set results p1_$item $large
                }
            }
            *.search {
                regexp -line {^let zilk_limit = (\S+)$} $deck -> limit
                regexp -line {^let zilk_high = (\S+)$} $deck -> count
                regexp -line {^alterparam zilk_quantum = (\S+)$} $deck -> quantum
                set bound [expr {0.3 * $count * $quantum}]
                dict set fake_bounds [lindex [split $name .] 0] [list $limit $bound]
                foreach prefix {short long} index [list 0 $count] {
                    set slew [fake_slew $limit $bound [expr {$index * $quantum}]]
                    dict set results ${prefix}_far_slew_rise $slew
                    dict set results ${prefix}_far_slew_fall [expr {0.95 * $slew}]
                }
                set low 0
                set top $count
                set step 0
                while {[lsearch -exact [dict get $job expects] h[incr step]_index] >= 0} {
                    set index [expr {($low + $top) / 2}]
                    set slew [fake_slew $limit $bound [expr {$index * $quantum}]]
                    dict set results h${step}_index $index
                    dict set results h${step}_far_slew_rise $slew
                    dict set results h${step}_far_slew_fall [expr {0.95 * $slew}]
                    if {$slew > $limit} { set top $index } else { set low $index }
                }
                dict set results zilk_low $low
                dict set results zilk_high $top
            }
            default {
                lassign [dict get $fake_bounds [lindex [split $name .] 0]] limit bound
                set index 0
                foreach {- length} [regexp -all -inline -line {^alterparam zilk_index = (\S+)$} $deck] {
                    set slew [fake_slew $limit $bound $length]
                    foreach {item value} [list path_rise 100e-12 path_fall 90e-12 wire_rise 50e-12 wire_fall 45e-12 \
                            near_slew_rise 30e-12 near_slew_fall 25e-12 far_slew_rise $slew far_slew_fall [expr {0.95 * $slew}] \
                            charge_vpwr -1e-13 charge_vpb -1e-15] {
                        dict set results p${index}_$item $value
                    }
                    incr index
                }
            }
        }
        foreach expected [dict get $job expects] {
            foreach {pattern value} [list *_start $high *_middle 0.0 *_end $high] {
                if {[string match $pattern $expected]} { dict set results $expected $value }
            }
        }
        dict set all $name $results
    }
    return $all
}

# A faked run on met1 with the kit's Liberty read at DERATE: the layers
# found, the gates, and the found slew, bound and slew over it of layers.csv
proc faked_run {derate} {
    set ::fake_decks [dict create]
    rename ::zilk::pool::run ::zilk::pool::real_run
    rename ::zilk::liberty::read_header ::zilk::liberty::real_read_header
    proc ::zilk::pool::run {jobs} { fake_pool $jobs }
    proc ::zilk::liberty::read_header {path} [string map [list DERATE $derate] {
        set header [::zilk::liberty::real_read_header $path]
        dict set header thresholds slew_derate_from_library DERATE
        return $header
    }]
    try {
        offline {
            inside [tree run-$derate {audit}] {
                set found [::zilk::wires::run sky130 met1]
                set layers [::zilk::report::read_csv [wires_path layers.csv]]
                list [dict keys $found] [verdicts [::zilk::wires::check sky130]] \
                    [lmap key {found_far_slew_ns limit_ns over_far_slew_ns} {format %.4g [dict get [lindex $layers 0] $key]}]
            }
        }
    } finally {
        rename ::zilk::pool::run {}
        rename ::zilk::liberty::read_header {}
        rename ::zilk::pool::real_run ::zilk::pool::run
        rename ::zilk::liberty::real_read_header ::zilk::liberty::read_header
    }
}

# The transient line of each point of a deck
proc transients {deck} {
    regexp -all -inline -line {^tran .*$} $deck
}

set run_passing {{met1 1} {{met1 rise path} 1} {{met1 rise wire} 1} {{met1 fall path} 1} {{met1 fall wire} 1}}

test wires-12.1 {a run whose wire ends within the bound passes every gate} {
    lassign [faked_run 1] layers gates slews
    list $layers $gates [lindex $slews 1] [expr {[lindex $slews 0] <= 1.5 && [lindex $slews 2] > 1.5}]
} [list met1 $run_passing 1.5 1]

test wires-12.2 {with a derate of 0.5 the found slew and the bound of layers.csv are both in the Liberty's terms, so the gate still passes} {
    lassign [faked_run 0.5] layers gates slews
    list $layers $gates [lindex $slews 1] [expr {[lindex $slews 0] <= 1.5 && [lindex $slews 2] > 1.5}]
} [list met1 $run_passing 1.5 1]

test wires-12.3 {the found length and the length over it run with the search's window} {
    faked_run 1
    set search [lindex [transients [dict get $fake_decks sky130_fd_sc_hd__inv_8.met1.search]] 0]
    set wires [transients [dict get $fake_decks sky130_fd_sc_hd__inv_8.met1.wires]]
    list [llength $wires] [expr {[lindex $wires end-1] eq $search}] [expr {[lindex $wires end] eq $search}] \
        [expr {[lindex $wires 0] ne $search}]
} {5 1 1 1}

test wires-12.4 {the ladder doubled runs with the window of the run it is set against, the wire at the whole slew-bounded length} {
    faked_run 1
    set single [lindex [transients [dict get $fake_decks sky130_fd_sc_hd__inv_8.met1.wires]] [lsearch -real [::zilk::spec::get wire_fractions] 1]]
    set doubled [transients [dict get $fake_decks sky130_fd_sc_hd__inv_8.met1.doubled]]
    list [llength $doubled] [expr {[lindex $doubled 0] eq $single}]
} {1 1}

cleanupTests
