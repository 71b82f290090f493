package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
foreach stage {spec kits liberty netlist deck pool leakage capacitance comparison report} {
    package require zilk::$stage
}

# A two-input cell with measured and shipped pin capacitances in fF
proc view {} {
    return {cell nand inputs {A B} outputs Y supplies {VDD 1.2 VSS 0} high 1.2}
}
proc header {} {
    return {file demo.lib library demo scale {leakage_power 1e-12 capacitance 1e-12}}
}
proc pin {name args} {
    return [dict merge [dict create name $name direction input capacitance "" \
        rise_capacitance "" fall_capacitance "" function "" line 6] $args]
}
proc shipped {pins} {
    return [dict create name nand leakage {} cell_leakage_power "" \
        pins [concat $pins [list [dict create name Y direction output function "!(A&B)" line 2]]]]
}
proc caps {a_rise a_fall {b_rise 2.0} {b_fall 2.0}} {
    return [dict create A [dict create rise [expr {$a_rise * 1e-15}] fall [expr {$a_fall * 1e-15}]] \
        B [dict create rise [expr {$b_rise * 1e-15}] fall [expr {$b_fall * 1e-15}]]]
}
proc kinds {a caps} {
    set result [::zilk::comparison::compare_pincaps [view] [header] \
        [shipped [list $a [pin B capacitance 0.002]]] $caps]
    return [lmap item [dict get $result findings] {string cat [dict get $item kind] ": " [dict get $item state]}]
}

# Bound of 10 %, each side, rise and fall
set a [pin A rise_capacitance 0.002 fall_capacitance 0.004]
test pincmp-1 {rise just past the bound above} {kinds $a [caps 2.2004 4.0]} {{pin capacitance off: A rise}}
test pincmp-2 {rise just inside the bound above} {kinds $a [caps 2.1996 4.0]} {}
test pincmp-3 {rise just past the bound below} {kinds $a [caps 1.7996 4.0]} {{pin capacitance off: A rise}}
test pincmp-4 {rise just inside the bound below} {kinds $a [caps 1.8004 4.0]} {}
test pincmp-5 {fall just past the bound above} {kinds $a [caps 2.0 4.4008]} {{pin capacitance off: A fall}}
test pincmp-6 {fall just inside the bound above} {kinds $a [caps 2.0 4.3992]} {}
test pincmp-7 {fall just past the bound below} {kinds $a [caps 2.0 3.5992]} {{pin capacitance off: A fall}}
test pincmp-8 {fall just inside the bound below} {kinds $a [caps 2.0 3.6008]} {}

# Rise and fall are not exchanged: each edge is compared with its own figure
test pincmp-9 {rise against rise_capacitance and fall against fall_capacitance} {
    kinds $a [caps 4.0 2.0]
} {{pin capacitance off: A rise} {pin capacitance off: A fall}}

test pincmp-10 {figures, errors and the shipped attribute of each edge} {
    set result [::zilk::comparison::compare_pincaps [view] [header] \
        [shipped [list $a [pin B capacitance 0.002]]] [caps 2.1 3.0 1.9 2.0]]
    lmap row [dict get $result rows] {
        list [dict get $row pin] {*}[lmap edge {rise fall} {
            list [dict get $row $edge from] [format %.3g [dict get $row $edge shipped]] \
                [format %.1f [dict get $row $edge error]]}]
    }
} {{A {rise_capacitance 2e-15 5.0} {fall_capacitance 4e-15 -25.0}} {B {capacitance 2e-15 -5.0} {capacitance 2e-15 0.0}}}

test pincmp-11 {the plain capacitance stands in for the edge that has no figure} {
    set result [::zilk::comparison::compare_pincaps [view] [header] \
        [shipped [list [pin A capacitance 0.003 rise_capacitance 0.002] [pin B capacitance 0.002]]] [caps 2.0 3.0]]
    lmap edge {rise fall} {dict get [lindex [dict get $result rows] 0] $edge from}
} {rise_capacitance capacitance}

test pincmp-12 {a shipped pin with no capacitance is a finding on each edge} {
    set result [::zilk::comparison::compare_pincaps [view] [header] \
        [shipped [list [pin A] [pin B capacitance 0.002]]] [caps 2.0 3.0]]
    lmap item [dict get $result findings] {
        list [dict get $item state] [dict get $item shipped] [format %.3g [dict get $item measured]] [dict get $item note]
    }
} {{{A rise} {} 2e-15 {the shipped pin gives no capacitance for this edge}} {{A fall} {} 3e-15 {the shipped pin gives no capacitance for this edge}}}

test pincmp-13 {a garbled shipped figure fails} -body {
    kinds [pin A rise_capacitance 0.002 fall_capacitance 0.00x4] [caps 2.0 4.0]
} -returnCodes error -match glob -result {*pin A fall_capacitance: "0.00x4" is not a number*}
test pincmp-14 {a pin without a measured figure fails} -body {
    kinds $a [dict remove [caps 2.0 4.0] A]
} -returnCodes error -match glob -result {*pin A has no measured capacitance*}
test pincmp-15 {a garbled measured figure fails} -body {
    set measured [caps 2.0 4.0]
    dict set measured A fall nan
    kinds $a $measured
} -returnCodes error -match glob -result {*measured fall capacitance "nan" is not a positive number*}
test pincmp-16 {a measured pin the shipped cell lacks fails} -body {
    kinds $a [dict replace [caps 2.0 4.0] C {rise 1e-15 fall 1e-15}]
} -returnCodes error -match glob -result {*measured pin C is no shipped input*}

# Each finding carries its unit in the report
test pinreport-1 {leakage in pW and capacitance in fF} {
    set folder [file join [temporaryDirectory] report]
    set findings [list \
        [::zilk::comparison::finding nand "state off" "A&B" 4e-12 7e-12 75.0 "shipped as A&B"] \
        [::zilk::comparison::finding nand "pin capacitance off" "A rise" 2e-15 2.5e-15 25.0 "shipped as rise_capacitance" capacitance] \
        [::zilk::comparison::finding nand "function disagrees" Y "" "" "" "differ"]]
    ::zilk::report::findings $folder demo corner "made by hand" $findings {}
    set rows [::zilk::report::read_csv [file join $folder findings.csv]]
    lmap row $rows {list [dict get $row shipped] [dict get $row measured] [dict get $row unit] [dict get $row error_pct]}
} {{4 7 pW +75.0} {2 2.5 fF +25.0} {{} {} {} {}}}
test pinreport-2 {a finding of an unknown quantity fails} -body {
    ::zilk::report::findings [file join [temporaryDirectory] report] demo corner "made by hand" \
        [list [::zilk::comparison::finding nand "state off" "A" 1e-12 2e-12 100.0 "" energy]] {}
} -returnCodes error -match glob -result {*no report unit for quantity "energy"*}

# AC figure, by hand
# C(V) of 2, 4 and 3 fF at 0, 0.6 and 1.2 V: 1.8 + 2.1 = 3.9 fF V over 1.2 V
proc ac_results {c0 c1 c2} {
    set scale [expr {-2.0 * acos(-1) * 1e6 * 1e-15}]
    return [dict create k0_im [expr {$scale * $c0}] k1_im [expr {$scale * $c1}] k2_im [expr {$scale * $c2}]]
}
set ac_layout {{volts 0.0 name k0_im} {volts 0.6 name k1_im} {volts 1.2 name k2_im}}
test ac-1 {charge over swing from C(V), by hand} {
    format %.4g [::zilk::capacitance::ac_capacitance [view] $ac_layout [ac_results 2 4 3] 1e6]
} 3.25e-15
test ac-2 {a garbled current fails} -body {
    ::zilk::capacitance::ac_capacitance [view] $ac_layout [dict replace [ac_results 2 4 3] k1_im 1.2.3] 1e6
} -returnCodes error -match glob -result {*AC current k1_im "1.2.3" is not a number*}
test ac-3 {a bias the run did not print fails} -body {
    ::zilk::capacitance::ac_capacitance [view] $ac_layout [dict remove [ac_results 2 4 3] k2_im] 1e6
} -returnCodes error -match glob -result {*the AC run printed no k2_im*}
test ac-4 {a charge that is not positive fails} -body {
    ::zilk::capacitance::ac_capacitance [view] $ac_layout [ac_results -2 -4 -3] 1e6
} -returnCodes error -match glob -result {*not positive*}

# Both simulations of one pin at one side vector, on each kit
proc kit_view {kitname cell} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
    set view [::zilk::leakage::view $kit $header $shipped [::zilk::netlist::read [dict get $kit netlist] $cell]]
    return [list $view [::zilk::kits::run_context $kit]]
}

test side-1 {one side vector gives one copy a pin} {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] view
    lassign [::zilk::deck::pincap $view A "" 0 {B 1}] deck expects layout
    list [llength $layout] [dict get [lindex $layout 0] side] [regexp -all -line {^Xc\d+ } $deck]
} {1 {B 1} 1}
test side-2 {a side vector without a level for every other input fails} -body {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] view
    ::zilk::deck::pincap $view A "" 0 {C 1}
} -returnCodes error -match glob -result {*gives no level for B*}
test side-3 {a side vector that names the pin itself fails} -body {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] view
    ::zilk::deck::pincap_ac $view A {A 0 B 1}
} -returnCodes error -match glob -result {*names A, which is not another input*}
test side-4 {the AC deck biases the pin at every point from 0 to the supply} {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] view
    lassign [::zilk::deck::pincap_ac $view A {B 1}] deck expects layout
    list [llength $layout] [dict get [lindex $layout 0] volts] [dict get [lindex $layout end] volts] \
        [regexp -all -line {^ac lin 1 } $deck] [regexp -line {^V_B B 0 DC 1.2$} $deck] \
        [regexp -line {^V_A A 0 DC 0 AC 1$} $deck]
} [list [::zilk::spec::get pincap_ac_points] 0.0 1.2 [::zilk::spec::get pincap_ac_points] 1 1]

# Transient charge of each edge against the AC figure, as error in percent of the AC figure
proc both_figures {kitname cell pin side} {
    lassign [kit_view $kitname $cell] view context
    lassign [::zilk::deck::pincap $view [list $pin] "" 0 $side] deck expects layout
    lassign [::zilk::deck::pincap_ac $view $pin $side] ac_deck ac_expects ac_layout
    set results [::zilk::pool::run [list \
        [dict create name $cell.tran deck $deck expects $expects kit $context] \
        [dict create name $cell.ac deck $ac_deck expects $ac_expects kit $context]]]
    set layout [lmap copy $layout {dict merge $copy [list job $cell.tran]}]
    set caps [::zilk::capacitance::pincaps $view $layout $results]
    set ac [::zilk::capacitance::ac_capacitance $view $ac_layout [dict get $results $cell.ac] \
        [::zilk::spec::get pincap_ac_frequency_hz]]
    set worst 0.0
    foreach edge {rise fall} {
        set worst [expr {max($worst, abs([::zilk::statistics::error_pct $ac [dict get $caps $pin $edge]]))}]
    }
    return $worst
}
::zilk::pool::configure -jobs 2 -root [file join [temporaryDirectory] build] -cache $::zilk::test::cache -progress 0
test second-1 {sg13g2_inv_8 A} {
    expr {[both_figures ihp-sg13g2 sg13g2_inv_8 A {}] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test second-2 {sky130_fd_sc_hd__inv_8 A} {
    expr {[both_figures sky130 sky130_fd_sc_hd__inv_8 A {}] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test second-3 {sg13g2_nand2_1 A with B high} {
    expr {[both_figures ihp-sg13g2 sg13g2_nand2_1 A {B 1}] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test second-4 {sky130_fd_sc_hd__nand2_1 A with B high} {
    expr {[both_figures sky130 sky130_fd_sc_hd__nand2_1 A {B 1}] <= [::zilk::spec::get pincap_ac_pct]}
} 1

cleanupTests
