package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty netlist deck pool leakage capacitance report} {
    package require zilk::$stage
}

proc kit_view {kitname cell} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
    set view [::zilk::leakage::view $kit $header $shipped [::zilk::netlist::read [dict get $kit netlist] $cell]]
    return [list $view [::zilk::kits::run_context $kit]]
}
# A case deck, with the kit root as {{PDK_ROOT}}
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [string map [list "{{PDK_ROOT}}" [::zilk::kits::pdk_root]] $text]
}

lassign [kit_view ihp-sg13g2 sg13g2_ebufn_2] ihp
lassign [kit_view sky130 sky130_fd_sc_hd__ebufn_4] sky
set off {{A 0 TE_B 1} {A 1 TE_B 1}}

# The ramp pincap gives an input, from the spec, with a corner every step
# through each edge
proc pwl {high {settle ""}} {
    set lead [::zilk::spec::get pincap_lead_s]
    set ramp [::zilk::spec::get pincap_ramp_s]
    set step [::zilk::spec::get pincap_step_s]
    if {$settle eq ""} { set settle [::zilk::spec::get pincap_settle_s] }
    set count [expr {int(round($ramp / $step))}]
    set times [list 0 0]
    foreach start [list $lead [expr {$lead + $ramp + $settle}]] rising {1 0} {
        for {set k 0} {$k <= $count} {incr k} {
            lappend times [expr {$start + $ramp * $k / $count}] [expr {$high * ($rising ? $k : $count - $k) / $count}]
        }
    }
    return "PWL([join [lmap value $times {::zilk::deck::number $value}]])"
}
proc ramp_line {deck suffix} {
    regexp -line "^\\S+_$suffix \\S+ 0 (PWL\\(.*\\))\$" $deck -> ramp
    return $ramp
}

# Deck text
test zdeck-1 {title line, one copy a vector, numbered from the first} {
    lassign [::zilk::deck::zcap $ihp Z $off 3] deck expects layout
    list [lindex [split $deck \n] 0] [regexp -all -line {^Xz\d+ } $deck] $expects
} {{* ZILK output capacitance with the driver off: sg13g2_ebufn_2 pin Z at typ_1p20V_25C, charge over swing on a ramp, rise then fall} 2 {z3_qrise z3_qfall z4_qrise z4_qfall}}
test zdeck-2 {each copy ties its inputs to its own vector} {
    lassign [::zilk::deck::zcap $ihp Z $off] deck
    list [regexp -line {^Xz0 Z_z0 0 zilk_high supply_VDD supply_VSS sg13g2_ebufn_2$} $deck] \
        [regexp -line {^Xz1 Z_z1 zilk_high zilk_high supply_VDD supply_VSS sg13g2_ebufn_2$} $deck] \
        [regexp -line {^V_HIGH zilk_high 0 DC 1.2$} $deck]
} {1 1 1}
test zdeck-3 {sky130 port order, vectors in the order given} {
    lassign [::zilk::deck::zcap $sky Z {{TE_B 1 A 1} {A 0 TE_B 1}}] deck expects layout
    list [regexp -line {^Xz0 zilk_high zilk_high supply_VGND supply_VNB supply_VPB supply_VPWR Z_z0 sky130_fd_sc_hd__ebufn_4$} $deck] \
        [regexp -line {^Xz1 0 zilk_high supply_VGND supply_VNB supply_VPB supply_VPWR Z_z1 sky130_fd_sc_hd__ebufn_4$} $deck] \
        [lmap copy $layout {dict get $copy side}]
} {1 1 {{A 1 TE_B 1} {A 0 TE_B 1}}}
test zdeck-4 {the output carries the ramp pincap gives an input} {
    lassign [::zilk::deck::zcap $sky Z $off] deck
    lassign [::zilk::deck::pincap $sky A] input_deck
    list [regexp -line {^VOUT_z0 Z_z0 0 PWL} $deck] [regexp -line {^VOUT_z1 Z_z1 0 PWL} $deck] \
        [expr {[ramp_line $deck z0] eq [pwl 1.8]}] [expr {[ramp_line $deck z1] eq [ramp_line $input_deck c0]}]
} {1 1 1 1}
test zdeck-5 {no source on the output other than its ramp} {
    lassign [::zilk::deck::zcap $ihp Z $off] deck
    set sources [regexp -all -inline -line {^[VIEFGH]\S* .*$} $deck]
    list [lsearch -all -inline -regexp $sources {Z_z}] \
        [lmap line $sources {lindex $line 0}]
} [list [list "VOUT_z0 Z_z0 0 [pwl 1.2]" "VOUT_z1 Z_z1 0 [pwl 1.2]"] {V_VDD V_VSS V_HIGH VOUT_z0 VOUT_z1}]
test zdeck-5b {13 intervals of 7.7 ps through each edge for a largest spacing of 8 ps, and the rails between} {
    lassign [::zilk::deck::zcap $ihp Z [lrange $off 0 0]] deck
    set values [string range [ramp_line $deck z0] 4 end-1]
    list [llength $values] [lrange $values 0 7] [lrange $values 26 33] [lrange $values end-3 end]
} {58 {0 0 2e-10 0 2.076923077e-10 0.09230769231 2.153846154e-10 0.1846153846} {2.923076923e-10 1.107692308 3e-10 1.2 2.3e-09 1.2 2.307692308e-09 1.107692308} {2.392307692e-09 0.09230769231 2.4e-09 0}}
test zdeck-6 {charge windows as pincap, each from one ramp length before its edge} {
    lassign [::zilk::deck::zcap $ihp Z [lrange $off 0 0] 7] deck
    lassign [::zilk::deck::pincap $ihp A "" 7] input_deck
    set windows [regexp -all -inline -line {^meas tran .*$} $deck]
    set input_windows [regexp -all -inline -line {^meas tran .*$} $input_deck]
    list $windows [expr {[string map {vout_z7 vin_c7 z7_ c7_} $windows] eq [lrange $input_windows 0 1]}] \
        [regexp -line {^print z7_qrise z7_qfall$} $deck] [regexp -line {^tran 8e-12 4.4e-09 0 5e-12$} $deck]
} {{{meas tran z7_qrise integ vout_z7#branch from=1e-10 to=2.3e-09} {meas tran z7_qfall integ vout_z7#branch from=2.2e-09 to=4.4e-09}} 1 1 1}
test zdeck-7 {a longer settling time moves the fall and the stop, and lengthens the largest step} {
    lassign [::zilk::deck::zcap $ihp Z [lrange $off 0 0] 0 4e-9] deck
    list [ramp_line $deck z0] [regexp -all -inline -line {^(?:tran|meas) .*$} $deck]
} [list [pwl 1.2 4e-9] {{tran 8e-12 8.4e-09 0 1e-11} {meas tran z0_qrise integ vout_z0#branch from=1e-10 to=4.3e-09} {meas tran z0_qfall integ vout_z0#branch from=4.2e-09 to=8.4e-09}}]
test zdeck-8 {the layout gives each copy its pin, full vector and names} {
    lindex [::zilk::deck::zcap $ihp Z $off 1] 2
} {{pin Z side {A 0 TE_B 1} rise z1_qrise fall z1_qfall} {pin Z side {A 1 TE_B 1} rise z2_qrise fall z2_qfall}}

# The deck text decides the ngspice cache key, so it changes only on purpose.
# The cases are written by tests/cases/zcap/write_cases.tcl, last for the
# ramp corners of at most 8 ps.
test zdeck-9 {pincap deck text is as the cases hold it} {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] nand
    list [expr {[lindex [::zilk::deck::pincap $nand] 0] eq [read_text [file join $here cases zcap pincap_all.sp]]}] \
        [expr {[lindex [::zilk::deck::pincap $nand B 4e-9 5 {A 1}] 0] eq [read_text [file join $here cases zcap pincap_side.sp]]}] \
        [expr {[lindex [::zilk::deck::pincap $sky] 0] eq [read_text [file join $here cases zcap pincap_ebufn.sp]]}] \
        [expr {[lindex [::zilk::deck::pincap_ac $nand A {B 1}] 0] eq [read_text [file join $here cases zcap pincap_ac.sp]]}]
} {1 1 1 1}

# Refused arguments
test zbad-1 {an input pin fails} -body {
    ::zilk::deck::zcap $ihp A $off
} -returnCodes error -result {sg13g2_ebufn_2 has no output A}
test zbad-2 {a pin the cell lacks fails} -body {
    ::zilk::deck::zcap $ihp Y $off
} -returnCodes error -result {sg13g2_ebufn_2 has no output Y}
test zbad-3 {no vector fails} -body {
    ::zilk::deck::zcap $ihp Z {}
} -returnCodes error -match glob -result {*no input vector to measure*}
test zbad-4 {a vector without every input fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 0 TE_B 1} {TE_B 1}}
} -returnCodes error -match glob -result {*pin Z: the side vector gives no level for A}
test zbad-5 {a vector naming the output fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 0 TE_B 1 Z 0}}
} -returnCodes error -match glob -result {*names Z, which is not an input}
test zbad-6 {a vector naming a supply fails} -body {
    ::zilk::deck::zcap $sky Z {{A 0 TE_B 1 VPWR 1}}
} -returnCodes error -match glob -result {*names VPWR, which is not an input}
test zbad-7 {a level of 2 fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 2 TE_B 1}}
} -returnCodes error -match glob -result {*side level A=2 is not 0 or 1}
test zbad-8 {a garbled level fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 0 TE_B high}}
} -returnCodes error -match glob -result {*side level TE_B=high is not 0 or 1}
test zbad-9 {a vector that is not a dict fails} -body {
    ::zilk::deck::zcap $ihp Z {{A 0 TE_B}}
} -returnCodes error -match glob -result {*side vector "A 0 TE_B" is not a dict}

# AC deck on the output
test zac-1 {the output is biased from 0 to the supply with every input held} {
    lassign [::zilk::deck::pincap_ac $ihp Z {TE_B 1 A 0}] deck expects layout
    list [llength $layout] [dict get [lindex $layout end] volts] \
        [regexp -line {^V_Z Z 0 DC 0 AC 1$} $deck] [regexp -line {^V_A A 0 DC 0$} $deck] \
        [regexp -line {^V_TE_B TE_B 0 DC 1.2$} $deck] [regexp -line {^X1 Z A TE_B VDD VSS sg13g2_ebufn_2$} $deck] \
        [regexp -all -line {^alter v_Z dc = } $deck] [regexp -all -line {^ac lin 1 1000000 1000000$} $deck]
} [list [::zilk::spec::get pincap_ac_points] 1.2 1 1 1 1 [::zilk::spec::get pincap_ac_points] [::zilk::spec::get pincap_ac_points]]
test zac-2 {a given frequency} {
    lassign [::zilk::deck::pincap_ac $ihp Z {A 1 TE_B 1} 1e7] deck
    list [regexp -all -line {^ac lin 1 10000000 10000000$} $deck] [regexp -line {^V_A A 0 DC 1.2$} $deck]
} [list [::zilk::spec::get pincap_ac_points] 1]
test zac-3 {an output with a vector missing an input fails} -body {
    ::zilk::deck::pincap_ac $ihp Z {A 0}
} -returnCodes error -match glob -result {*gives no level for TE_B}
test zac-4 {a pin the cell lacks fails} -body {
    ::zilk::deck::pincap_ac $ihp Y {A 0 TE_B 1}
} -returnCodes error -result {sg13g2_ebufn_2 has no input or output Y}
test zac-5 {a frequency of zero fails} -body {
    ::zilk::deck::pincap_ac $ihp Z {A 0 TE_B 1} 0
} -returnCodes error -match glob -result {*frequency "0" is not a positive number}

# Figures of each vector from made-up charges, in fF. The source's branch
# current is negative on the rise.
proc made_view {} {
    return {cell ebuf inputs {A TE_B} outputs Z supplies {VDD 1.2 VSS 0} high 1.2}
}
proc made_layout {args} {
    set layout {}
    foreach bit $args {
        lappend layout [dict create pin Z side [dict create A $bit TE_B 1] rise z${bit}_qrise fall z${bit}_qfall job ebuf.zcap]
    }
    return $layout
}
proc made_results {low_rise low_fall high_rise high_fall} {
    set printed [dict create]
    foreach bit {0 1} rise [list $low_rise $high_rise] fall [list $low_fall $high_fall] {
        dict set printed z${bit}_qrise [expr {-1.2e-15 * $rise}]
        dict set printed z${bit}_qfall [expr {1.2e-15 * $fall}]
    }
    return [dict create ebuf.zcap $printed]
}
proc femto {figures} {
    lmap figure $figures {
        list [dict get $figure side] [format %.4g [expr {[dict get $figure rise] * 1e15}]] \
            [format %.4g [expr {[dict get $figure fall] * 1e15}]]
    }
}
proc femto_mean {caps} {
    lmap edge {rise fall mean} {format %.4g [expr {[dict get $caps Z $edge] * 1e15}]}
}

test zvec-1 {each vector keeps its own figure, A low first} {
    femto [::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] [made_results 4.0 4.5 6.0 5.0]]
} {{{A 0 TE_B 1} 4 4.5} {{A 1 TE_B 1} 6 5}}
test zvec-2 {each vector keeps its own figure, A high first} {
    femto [::zilk::capacitance::vector_caps [made_view] [made_layout 1 0] [made_results 4.0 4.5 6.0 5.0]]
} {{{A 1 TE_B 1} 6 5} {{A 0 TE_B 1} 4 4.5}}
test zvec-3 {the mean of the two vectors, A low first} {
    femto_mean [::zilk::capacitance::pincaps [made_view] [made_layout 0 1] [made_results 4.0 4.5 6.0 5.0]]
} {5 4.75 4.875}
test zvec-4 {the mean of the two vectors, A high first} {
    femto_mean [::zilk::capacitance::pincaps [made_view] [made_layout 1 0] [made_results 4.0 4.5 6.0 5.0]]
} {5 4.75 4.875}
test zvec-5 {a rise charge of the wrong sign fails} -body {
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] [made_results 4.0 4.5 -6.0 5.0]
} -returnCodes error -match glob -result {ebuf pin Z A=1 TE_B=1: rise charge has the wrong sign*}
test zvec-6 {a fall charge of the wrong sign fails} -body {
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] [made_results 4.0 -4.5 6.0 5.0]
} -returnCodes error -match glob -result {ebuf pin Z A=0 TE_B=1: fall charge has the wrong sign*}
test zvec-7 {a charge of zero fails, one just above zero passes} -body {
    set small [femto [::zilk::capacitance::vector_caps [made_view] [made_layout 0] [made_results 1e-9 4.5 6.0 5.0]]]
    list $small [catch {::zilk::capacitance::vector_caps [made_view] [made_layout 0] [made_results 0.0 4.5 6.0 5.0]} message] $message
} -result {{{{A 0 TE_B 1} 1e-09 4.5}} 1 {ebuf pin Z A=0 TE_B=1: rise charge has the wrong sign (0.0 F)}}
test zvec-8 {a charge the run did not print fails} -body {
    set results [made_results 4.0 4.5 6.0 5.0]
    dict unset results ebuf.zcap z1_qfall
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] $results
} -returnCodes error -result {ebuf pin Z: ebuf.zcap printed no z1_qfall}
test zvec-9 {a job with no results fails} -body {
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] {}
} -returnCodes error -result {ebuf pin Z: no results from ebuf.zcap}
test zvec-10 {a garbled charge fails} -body {
    set results [made_results 4.0 4.5 6.0 5.0]
    dict set results ebuf.zcap z0_qrise 1.2.3
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] $results
} -returnCodes error -result {ebuf pin Z: rise charge z0_qrise "1.2.3" is not a number}
test zvec-11 {a charge of nan fails} -body {
    set results [made_results 4.0 4.5 6.0 5.0]
    dict set results ebuf.zcap z1_qrise nan
    ::zilk::capacitance::vector_caps [made_view] [made_layout 0 1] $results
} -returnCodes error -result {ebuf pin Z: rise charge z1_qrise "nan" is not a number}
test zvec-12 {no vector fails} -body {
    ::zilk::capacitance::vector_caps [made_view] {} [made_results 4.0 4.5 6.0 5.0]
} -returnCodes error -result {ebuf: no vector to give a figure for}

# Real runs: the transient of both vectors at the normal and at twice the
# settling time, and the AC run of the vectors compared. Seven decks, three
# of them sky130.
::zilk::pool::configure -jobs 2 -root [file join [temporaryDirectory] build] -cache $::zilk::test::cache -progress 0
proc run_all {} {
    set long [expr {2 * [::zilk::spec::get pincap_settle_s]}]
    set jobs {}
    set plan {}
    foreach {kitname cell ac_vectors} {
        ihp-sg13g2 sg13g2_ebufn_2 {{A 0 TE_B 1} {A 1 TE_B 1}}
        sky130 sky130_fd_sc_hd__ebufn_4 {{A 0 TE_B 1}}
    } {
        lassign [kit_view $kitname $cell] view context
        lassign [::zilk::deck::zcap $view Z $::off] deck expects layout
        lassign [::zilk::deck::zcap $view Z $::off 0 $long] long_deck long_expects long_layout
        lappend jobs [dict create name $cell.zcap deck $deck expects $expects kit $context] \
            [dict create name $cell.long deck $long_deck expects $long_expects kit $context]
        dict set plan $cell view $view
        dict set plan $cell normal [lmap copy $layout {dict merge $copy [list job $cell.zcap]}]
        dict set plan $cell long [lmap copy $long_layout {dict merge $copy [list job $cell.long]}]
        foreach vector $ac_vectors {
            lassign [::zilk::deck::pincap_ac $view Z $vector] ac_deck ac_expects ac_layout
            set name $cell.ac[dict get $vector A]
            lappend jobs [dict create name $name deck $ac_deck expects $ac_expects kit $context]
            dict set plan $cell ac [dict get $vector A] [list $name $ac_layout]
        }
    }
    set results [::zilk::pool::run $jobs]
    set figures [dict create]
    dict for {cell item} $plan {
        set view [dict get $item view]
        foreach kind {normal long} {
            foreach figure [::zilk::capacitance::vector_caps $view [dict get $item $kind] $results] {
                dict set figures $cell $kind [dict get $figure side A] $figure
            }
        }
        dict for {bit ac} [dict get $item ac] {
            lassign $ac name ac_layout
            dict set figures $cell ac $bit [::zilk::capacitance::ac_capacitance $view $ac_layout \
                [dict get $results $name] [::zilk::spec::get pincap_ac_frequency_hz]]
        }
    }
    return $figures
}
set figures [run_all]

# Worst error of the rise and fall figures against the AC one, in percent of the AC figure
proc ac_error {cell bit} {
    set ac [dict get $::figures $cell ac $bit]
    set worst 0.0
    foreach edge {rise fall} {
        set error [::zilk::statistics::error_pct $ac [dict get $::figures $cell normal $bit $edge]]
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}
# Largest move of a figure of the vector when the settling time is doubled, in percent
proc settle_move {cell bit} {
    set worst 0.0
    foreach edge {rise fall} {
        set normal [dict get $::figures $cell normal $bit $edge]
        set long [dict get $::figures $cell long $bit $edge]
        set worst [expr {max($worst, 100.0 * abs($normal - $long) / $long)}]
    }
    return $worst
}

test zreal-1 {sg13g2_ebufn_2 Z with A low: transient and AC agree} {
    expr {[ac_error sg13g2_ebufn_2 0] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test zreal-2 {sg13g2_ebufn_2 Z with A high: transient and AC agree} {
    expr {[ac_error sg13g2_ebufn_2 1] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test zreal-3 {sky130_fd_sc_hd__ebufn_4 Z with A low: transient and AC agree} {
    expr {[ac_error sky130_fd_sc_hd__ebufn_4 0] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test zreal-4 {sg13g2_ebufn_2 Z: twice the settling time moves neither vector past the bound} {
    expr {max([settle_move sg13g2_ebufn_2 0], [settle_move sg13g2_ebufn_2 1]) <= [::zilk::spec::get pincap_settle_pct]}
} 1
test zreal-5 {sky130_fd_sc_hd__ebufn_4 Z: twice the settling time moves neither vector past the bound} {
    expr {max([settle_move sky130_fd_sc_hd__ebufn_4 0], [settle_move sky130_fd_sc_hd__ebufn_4 1]) <= [::zilk::spec::get pincap_settle_pct]}
} 1
test zreal-6 {the figure moves with A on both kits, more than the AC bound} {
    lmap cell {sg13g2_ebufn_2 sky130_fd_sc_hd__ebufn_4} {
        expr {[dict get $figures $cell normal 1 rise] > (1 + [::zilk::spec::get pincap_ac_pct] / 100.0) * [dict get $figures $cell normal 0 rise]}
    }
} {1 1}

cleanupTests
