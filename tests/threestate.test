package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty lef netlist deck pool logic leakage comparison selfcheck report} {
    package require zilk::$stage
}
set bound [::zilk::spec::get z_current_a]

# Z by the held currents, then the voltage rule
test zvalue-1 {both currents just inside the bound are Z} {
    ::zilk::leakage::tristate_value 0.6 [expr {0.99 * $bound}] [expr {-0.99 * $bound}] 1.2
} {Z {}}
test zvalue-2 {held at the supply just past the bound, open low: drives 0} {
    ::zilk::leakage::tristate_value 0.01 [expr {1.01 * $bound}] [expr {-0.5 * $bound}] 1.2
} {0 {}}
test zvalue-3 {held at ground just past the bound, open high: drives 1} {
    ::zilk::leakage::tristate_value 1.19 [expr {0.5 * $bound}] [expr {-1.01 * $bound}] 1.2
} {1 {}}
test zvalue-4 {an open output at 1.08 V of 1.2 V that draws 43 and 77 pA is Z, not 1 (R14)} {
    ::zilk::leakage::tristate_value 1.0816 4.285e-11 -7.659e-11 1.2
} {Z {}}
test zvalue-5 {a planted enabled state that floats fails} {
    lassign [::zilk::leakage::tristate_value 0.6 1e-12 -2.2e-4 1.2] value reason
    list $value [string match "floats at 0.6 V*so it is not Z" $reason]
} {{} 1}
test zvalue-6 {a planted Z state that drives the other rail from near the supply fails} {
    lassign [::zilk::leakage::tristate_value 1.08 3e-4 -1e-12 1.2] value reason
    list $value [string match "reads 1 at 1.08 V open, but draws 0.0003 A held at the supply*" $reason]
} {{} 1}
test zvalue-7 {the same planted state near ground fails} {
    lassign [::zilk::leakage::tristate_value 0.05 1e-12 -3e-4 1.2] value reason
    list $value [string match "reads 0 at 0.05 V open*" $reason]
} {{} 1}
test zvalue-8 {an output that draws current at both rails and reads 1 fails} {
    lindex [::zilk::leakage::tristate_value 1.19 3e-4 -3e-4 1.2] 0
} {}
test zvalue-9 {a garbled current fails} {
    lindex [::zilk::leakage::tristate_value 1.19 nan -3e-4 1.2] 1
} {"nan" is not a number}

# A two-input three-state buffer: Z = A where TE_B is low
proc view {} {
    return {cell buf inputs {A TE_B} outputs Z tristate Z supplies {VDD 1.2 VSS 0} high 1.2}
}

# Form A results by hand. Enabled outputs draw 0.3 mA held at the other
# rail, disabled ones 40 pA at the supply and 70 pA at ground.
proc form_a {{overrides {}}} {
    set results {}
    foreach code {0 1 2 3} {
        set a [expr {$code >> 1}]
        set te_b [expr {$code & 1}]
        set prefix s$code
        if {$te_b} {
            set volts [expr {$a ? 1.08 : 0.63}]
            set high_z 4e-11
            set low_z -7e-11
        } else {
            set volts [expr {$a ? 1.2 : 0.0}]
            set high_z [expr {$a ? 1e-12 : 3e-4}]
            set low_z [expr {$a ? -3e-4 : -1e-12}]
        }
        dict set results ${prefix}_v_z $volts
        foreach {pin current} {vdd 100e-12 vss -90e-12 a 10e-12 te_b 5e-12} {
            dict set results ${prefix}_i_$pin $current
        }
        foreach {hold z} [list high $high_z low $low_z] {
            foreach {pin current} {vdd 110e-12 vss -95e-12 a 10e-12 te_b 5e-12} {
                dict set results ${prefix}_${hold}_i_$pin $current
            }
            dict set results ${prefix}_${hold}_i_z $z
        }
    }
    return [dict merge $results $overrides]
}

test table-1 {Z rows take the figure held at the supply, enabled rows the open one} {
    lmap row [::zilk::leakage::table [view] [form_a] buf.form_a] {
        list [dict get $row when] [dict get $row outputs] [dict get $row hold] [format %.4g [dict get $row power]]
    }
} [list {!A&!TE_B {Z 0} open 1.2e-10} {!A&TE_B {Z Z} high 1.86e-10} \
    {A&!TE_B {Z 1} open 1.32e-10} {A&TE_B {Z Z} high 1.98e-10}]

# Hand figures of the disabled state with A low: 1.2 V times the currents
# of VDD and TE_B, and of the output where it is held at the supply
test table-2 {open, held high and held low figures kept beside each other, by hand} {
    set row [lindex [::zilk::leakage::table [view] [form_a] buf.form_a] 1]
    lmap hold {open high low} {format %.4g [dict get $row held $hold]}
} [list [format %.4g [expr {1.2 * (100e-12 + 5e-12)}]] [format %.4g [expr {1.2 * (110e-12 + 5e-12 + 4e-11)}]] \
    [format %.4g [expr {1.2 * (110e-12 + 5e-12)}]]]

test table-3 {a planted Z state that drives one rail fails the run} -body {
    ::zilk::leakage::table [view] [form_a {s1_low_i_z -3e-4}] buf.form_a
} -returnCodes error -match glob -result {buf state !A&TE_B: three-state output Z floats at 0.63 V*(buf.form_a)}
test table-4 {a planted enabled state that floats fails the run} -body {
    ::zilk::leakage::table [view] [form_a {s2_v_z 0.7}] buf.form_a
} -returnCodes error -match glob -result {buf state A&!TE_B: three-state output Z floats at 0.7 V*}
test table-5 {a held current missing from the results fails} -body {
    ::zilk::leakage::table [view] [dict remove [form_a] s3_low_i_z] buf.form_a
} -returnCodes error -match glob -result {*s3_low_i_z*}

# Function and three_state of the state table (R8)
set table [::zilk::leakage::table [view] [form_a] buf.form_a]
test derive-1 {Z rows are don't-cares for the function} {
    ::zilk::leakage::functions [view] $table
} {Z A}
test derive-2 {three_state is the sum of products of the Z rows} {
    ::zilk::leakage::three_states [view] $table
} {Z TE_B}
test derive-3 {an inverting three-state output} {
    set inverted [lmap row $table {
        if {[dict get $row outputs Z] ne "Z"} { dict set row outputs Z [expr {![dict get $row outputs Z]}] }
        set row
    }]
    list [::zilk::leakage::functions [view] $inverted] [::zilk::leakage::three_states [view] $inverted]
} {{Z !A} {Z TE_B}}
test derive-4 {an output that is never Z has no three_state} {
    set enabled [lmap row $table {dict set row outputs Z [dict get $row inputs A]; set row}]
    ::zilk::leakage::three_states [view] $enabled
} {Z {}}
test derive-5 {an output value other than 0, 1 or Z fails} -body {
    set row [lindex $table 0]
    dict set row outputs Z X
    ::zilk::leakage::functions [view] [lreplace $table 0 0 $row]
} -returnCodes error -match glob -result {*output Z is "X" in !A&!TE_B*}

# Shipped function and three_state against the derived ones
proc header {} {
    return {file demo.lib library demo scale {leakage_power 1e-12 capacitance 1e-12}}
}
proc shipped {function three_state {values {125 200 140 205}}} {
    set leakage {}
    foreach when {!A&!TE_B !A&TE_B A&!TE_B A&TE_B} value $values {
        lappend leakage [dict create when $when value $value line 3]
    }
    return [dict create name buf leakage $leakage cell_leakage_power "" pins [list \
        [dict create name A direction input function "" line 4] \
        [dict create name TE_B direction input function "" line 5] \
        [dict create name Z direction output function $function three_state $three_state line 6]]]
}
proc findings {shipped} {
    set comparison [::zilk::comparison::compare [view] $::table [header] $shipped]
    lmap item [dict get $comparison findings] {list [dict get $item kind] [dict get $item state]}
}
test function-1 {the shipped ebufn function and three_state give no finding (R8)} {
    findings [shipped A TE_B]
} {}
test function-2 {a function that differs where the driver is on is a finding} {
    findings [shipped !A TE_B]
} {{{function disagrees} Z}}
test function-3 {a function that differs only where Z is no finding} {
    findings [shipped {A|TE_B} TE_B]
} {}
test function-4 {an inverted three_state is a finding} {
    findings [shipped A !TE_B]
} {{{function disagrees} {Z three_state}}}
test function-5 {a three_state naming A high too is a finding (the R14 misreading)} {
    findings [shipped A {!A&TE_B}]
} {{{function disagrees} {Z three_state}}}
test function-6 {a shipped three_state on an output that is never Z is a finding} {
    set enabled [lmap row $::table {dict set row outputs Z [dict get $row inputs A]; dict set row hold open; set row}]
    set comparison [::zilk::comparison::compare [view] $enabled [header] [shipped A TE_B]]
    lmap item [dict get $comparison findings] {dict get $item note}
} {{shipped three_state "TE_B", but the output is Z in no state}}

# Disabled-state leakage against the shipped figure, 50 % each side
test disabled-1 {just past the bound above, with the open and ground figures in the note} {
    set comparison [::zilk::comparison::compare [view] $::table [header] [shipped A TE_B {120 123.9 132 132.1}]]
    lmap item [dict get $comparison findings] {
        list [dict get $item kind] [dict get $item state] [string match "*output held at the supply, open 1.26e-10 W (+1.7 %), held at ground 1.38e-10 W (+11.4 %)" [dict get $item note]]
    }
} {{{disabled-state leakage} !A&TE_B 1}}
test disabled-2 {just inside the bound above} {
    findings [shipped A TE_B {120 124.1 132 132.1}]
} {}
test disabled-3 {just past the bound below} {
    findings [shipped A TE_B {120 372.1 132 132.1}]
} {{{disabled-state leakage} !A&TE_B} {{worst state differs} !A&TE_B}}
test disabled-4 {an enabled state off the bound stays a state off} {
    findings [shipped A TE_B {79 186 132 198}]
} {{{state off} !A&!TE_B}}

# Fresh-run gate: form B's own outputs and the copy held at the supply
proc copies {{overrides {}}} {
    set copies {}
    foreach code {0 1 2 3} {
        set a [expr {$code >> 1}]
        set te_b [expr {$code & 1}]
        set inputs [dict create A $a TE_B $te_b]
        foreach hold {open high low} {
            set key $code.$hold
            set z [expr {$hold eq "open" ? 0 : ($te_b ? ($hold eq "high" ? 4e-11 : -7e-11) : \
                ($hold eq "high" ? ($a ? 1e-12 : 3e-4) : ($a ? -3e-4 : -1e-12)))}]
            set volts [expr {$te_b ? ($a ? 1.08 : 0.63) : ($a ? 1.2 : 0.0)}]
            set power [expr {$hold eq "open" ? 100e-12 + $code * 1e-12 : ($hold eq "high" ? 200e-12 + $code * 1e-12 : 150e-12)}]
            set copy [dict create inputs $inputs hold $hold power $power \
                currents [expr {$hold eq "open" ? {VDD 1e-10} : [list VDD 1e-10 Z $z]}] \
                volts [expr {$hold eq "open" ? [list Z $volts] : {}}]]
            if {[dict exists $overrides $key]} { set copy [dict merge $copy [dict get $overrides $key]] }
            lappend copies $copy
        }
    }
    return $copies
}
proc rows {{powers {100e-12 201e-12 102e-12 203e-12}} {values {0 Z 1 Z}}} {
    set rows {}
    foreach when {!A&!TE_B !A&TE_B A&!TE_B A&TE_B} power $powers value $values {
        lappend rows [dict create when $when power $power outputs [dict create Z $value]]
    }
    return $rows
}
proc gate {rows copies} {
    lmap result [::zilk::selfcheck::fresh_run_gate [view] $rows $copies] {
        list [dict get $result pass] [dict get $result note]
    }
}
test fresh-1 {Z states against the copy held at the supply, the others against the open one} {
    gate [rows] [copies]
} {{1 {}} {1 {output held at the supply}} {1 {}} {1 {output held at the supply}}}
test fresh-2 {a Z state's audit figure that is the open one fails} {
    lindex [gate [rows {100e-12 101e-12 102e-12 203e-12}] [copies]] 1 0
} 0
test fresh-3 {a planted Z state that drives one rail in form B fails} {
    gate [rows] [copies {1.low {currents {VDD 1e-10 Z -3e-4}}}]
} {{1 {}} {0 {form B output Z floats at 0.63 V, within 10.0 % of neither rail, but draws 4e-11 A held at the supply and -0.0003 A held at ground, so it is not Z}} {1 {}} {1 {output held at the supply}}}
test fresh-4 {a planted enabled state that floats in form B fails} {
    lindex [gate [rows] [copies {2.high {currents {VDD 1e-10 Z 1e-12}} 2.low {currents {VDD 1e-10 Z -1e-12}}}]] 2
} {0 {form B gives Z=Z, the audit table Z=1}}
test fresh-5 {an audit table that calls a Z state driven fails} {
    lindex [gate [rows {100e-12 201e-12 102e-12 203e-12} {0 1 1 Z}] [copies]] 1
} {0 {form B gives Z=Z, the audit table Z=1}}
test fresh-8 {the open and ground-held figures of a Z state are compared too} {
    set rows [rows]
    set row [lindex $rows 1]
    dict set row held {open 101e-12 low 150e-12}
    lset rows 1 $row
    set good [lindex [gate $rows [copies]] 1 0]
    dict set row held {open 101e-12 low 153.1e-12}
    lset rows 1 $row
    list $good [lindex [gate $rows [copies]] 1]
} {1 {0 {output held at the supply; held low 1.531e-10 W, form B 1.5e-10 W}}}
test fresh-6 {a vector without its held copies fails} {
    set copies [lsearch -all -inline -not -glob [copies] {*TE_B 1\} hold low*}]
    lmap item [gate [rows] $copies] {lindex $item 0}
} {1 0 1 0}
test fresh-7 {two copies of one vector and hold fail} -body {
    gate [rows] [concat [copies] [lrange [copies] 0 0]]
} -returnCodes error -match glob -result {*two form B copies of !A&!TE_B held open}

# Decks
proc deck_view {} {
    set netlist [dict create file demo.sp line 1 ports {A TE_B Z VDD VSS} \
        text ".subckt buf A TE_B Z VDD VSS\nR1 A Z 1e12\n.ends" devices {}]
    return [dict create cell buf kit demo corner typ temp 25 models "* models" netlist $netlist \
        supplies {VDD 1.2 VSS 0} power VDD high 1.2 inputs {A TE_B} outputs Z tristate Z \
        thresholds {rise 0.5 fall 0.5 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8}]
}
test deck-1 {form A holds the output at each rail in copies of its own} {
    lassign [::zilk::deck::leakage_a [deck_view] {{A 0 TE_B 1} {A 1 TE_B 1}} [::zilk::spec::get leakage_options]] deck expects
    list [regexp -line {^X_high A_high TE_B_high Z_high VDD_high VSS_high buf$} $deck] \
        [regexp -line {^V_high_Z Z_high 0 DC 1.2$} $deck] [regexp -line {^V_low_Z Z_low 0 DC 0$} $deck] \
        [regexp -all -line {^alter v_low_A dc = } $deck] [lsearch -all -inline $expects s1_*_i_z]
} {1 1 1 2 {s1_high_i_z s1_low_i_z}}
test deck-2 {form A of a cell without a three-state output holds nothing} {
    set view [dict remove [deck_view] tristate]
    lassign [::zilk::deck::leakage_a $view {{A 0 TE_B 1}} [::zilk::spec::get leakage_options]] deck expects
    list [regexp {_high|_low} $deck] $expects
} {0 {s0_v_z s0_i_vdd s0_i_vss s0_i_a s0_i_te_b}}
test deck-3 {form B meters the held output like a supply} {
    lassign [::zilk::deck::leakage_b [deck_view] {{A 0 TE_B 1} {A 0 TE_B 1}} [::zilk::spec::get leakage_options] 4 {open low}] deck expects
    list [regexp -line {^VS_Z_s5_low Z_s5_low_src 0 DC 0$} $deck] $expects
} {1 {s4_i_vdd s4_i_vss s4_i_a s4_i_te_b s4_v_z s5_low_i_vdd s5_low_i_vss s5_low_i_a s5_low_i_te_b s5_low_i_z}}
test deck-4 {a hold on a cell without a three-state output fails} -body {
    ::zilk::deck::leakage_b [dict remove [deck_view] tristate] {{A 0 TE_B 1}} [::zilk::spec::get leakage_options] 0 {high}
} -returnCodes error -result {buf has no three-state output to hold high}
test deck-5 {a garbled hold fails} -body {
    ::zilk::deck::leakage_b [deck_view] {{A 0 TE_B 1}} [::zilk::spec::get leakage_options] 0 {up}
} -returnCodes error -result {form B hold "up" is not open, high or low}
test deck-6 {a hold list of the wrong length fails} -body {
    ::zilk::deck::leakage_b [deck_view] {{A 0 TE_B 1}} [::zilk::spec::get leakage_options] 0 {open low}
} -returnCodes error -result {2 holds for 1 form B states}
test deck-7 {three form B copies a state, grouped by the copy limit} {
    lassign [::zilk::leakage::jobs [deck_view] {spiceinit "" env {} sourcepath {}}] jobs layout
    list [llength [dict get $layout form_b]] [lmap entry [lrange [dict get $layout form_b] 0 3] {
        list [dict get $entry state] [dict get $entry hold] [dict get $entry job]}]
} {12 {{0 open buf.form_b0} {0 high buf.form_b0} {0 low buf.form_b0} {1 open buf.form_b0}}}

# Z capacitance against the shipped output figure, 10 % each side
proc zcaps {rise fall} {
    return [dict create A {rise 2e-15 fall 2e-15} TE_B {rise 2e-15 fall 2e-15} \
        Z [dict create rise [expr {$rise * 1e-15}] fall [expr {$fall * 1e-15}]]]
}
proc zfindings {caps} {
    set shipped [shipped A TE_B]
    set pins [lmap pin [dict get $shipped pins] {dict merge $pin {capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002}}]
    set pins [lreplace $pins 2 2 [dict merge [lindex $pins 2] {capacitance 0.005 rise_capacitance 0.0045 fall_capacitance 0.0074}]]
    dict set shipped pins $pins
    set result [::zilk::comparison::compare_pincaps [view] [header] $shipped $caps]
    lmap item [dict get $result findings] {list [dict get $item kind] [dict get $item state]}
}
test zcapcmp-1 {rise just past 10 % above and fall just inside below} {
    zfindings [zcaps 4.9501 6.6601]
} {{{Z capacitance} {Z rise}}}
test zcapcmp-2 {rise just inside and fall just past below} {
    zfindings [zcaps 4.9499 6.6599]
} {{{Z capacitance} {Z fall}}}
test zcapcmp-3 {rise and fall not exchanged} {
    zfindings [zcaps 7.4 4.5]
} {{{Z capacitance} {Z rise}} {{Z capacitance} {Z fall}}}

# Read-back of a written three-state output
proc written {three_state {function A}} {
    return [dict create name Z direction output function $function three_state $three_state]
}
test readback-1 {the derived three_state written} {
    ::zilk::selfcheck::readback_disabled [written TE_B] TE_B {A TE_B}
} {}
test readback-2 {an inverted three_state fails} {
    ::zilk::selfcheck::readback_disabled [written !TE_B] TE_B {A TE_B}
} {{pin Z three_state "!TE_B" differs from the state table's "TE_B"}}
test readback-3 {a missing three_state fails} {
    ::zilk::selfcheck::readback_disabled [written ""] TE_B {A TE_B}
} {{pin Z has no three_state, the state table gives "TE_B"}}
test readback-4 {a three_state where the table has no Z row fails} {
    ::zilk::selfcheck::readback_disabled [written TE_B] "" {A TE_B}
} {{pin Z has three_state "TE_B", but the state table has no Z row}}

# sky130_fd_sc_hd__ebufn_4 in both forms, with the ngspice cache that every
# test of this tree shares
::zilk::pool::configure -jobs 2 -root [file join [temporaryDirectory] pool] -cache $::zilk::test::cache -progress 0
proc real_view {kitname cell} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
    set view [::zilk::leakage::view $kit $header $shipped [::zilk::netlist::read [dict get $kit netlist] $cell]]
    return [list $kit $view]
}
lassign [real_view sky130 sky130_fd_sc_hd__ebufn_4] kit view
lassign [::zilk::leakage::jobs $view [::zilk::kits::run_context $kit]] jobs layout
set jobs [lmap job $jobs {expr {[string match *pincap* [dict get $job name]] ? [continue] : $job}}]
set results [::zilk::pool::run $jobs]
set real_table [::zilk::leakage::table $view [dict get $results sky130_fd_sc_hd__ebufn_4.form_a] form_a]
set real_copies [::zilk::leakage::copies $view [dict get $layout form_b] $results]

test real-1 {sky130_fd_sc_hd__ebufn_4 derives function A and three_state TE_B (R8, R14)} {
    list [lmap row $real_table {dict get $row outputs Z}] [::zilk::leakage::functions $view $real_table] \
        [::zilk::leakage::three_states $view $real_table]
} {{0 Z 1 Z} {Z A} {Z TE_B}}
test real-2 {form B agrees on every state, Z states held at the supply} {
    set rows [lmap row $real_table {dict create when [dict get $row when] power [dict get $row power] outputs [dict get $row outputs]}]
    lmap result [::zilk::selfcheck::fresh_run_gate $view $rows $real_copies] {list [dict get $result pass] [dict get $result note]}
} {{1 {}} {1 {output held at the supply}} {1 {}} {1 {output held at the supply}}}
test real-3 {disabled currents are pA and enabled ones against the other rail tenths of a mA} {
    lmap row $real_table {
        set high [expr {abs([dict get $row output_currents high Z])}]
        set low [expr {abs([dict get $row output_currents low Z])}]
        list [expr {$high < 1e-10 ? "pA" : ($high > 1e-4 ? "mA" : "between")}] \
            [expr {$low < 1e-10 ? "pA" : ($low > 1e-4 ? "mA" : "between")}]
    }
} {{mA pA} {pA pA} {pA mA} {pA pA}}

cleanupTests
