package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty lef netlist deck pool logic leakage capacitance report timing} {
    package require zilk::$stage
}

# The timing, audit and wires of sg13g2 run once into a copy of the project,
# with the ngspice cache that every test of this tree shares
set project [file normalize [file join $here ..]]
set copy [file join [temporaryDirectory] zilk-audit-copy]
file delete -force $copy
file mkdir $copy
foreach item {zilk lib decks signoff yosys sta} {
    file copy [file join $project $item] $copy
}
file mkdir [file join $copy tests cases]
file copy [file join $project tests cases mapping] [file join $copy tests cases]
set timing_status [catch {exec tclsh [file join $copy zilk] timing -kit ihp-sg13g2 -jobs 2 2>@1} timing_output]
set status [catch {exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -jobs 2 2>@1} output]
set wires_status [catch {exec tclsh [file join $copy zilk] wires -kit ihp-sg13g2 -jobs 2 2>@1} wires_output]
set check_status [catch {exec tclsh [file join $copy zilk] check -kit ihp-sg13g2 2>@1} check_output]
set audit_folder [file join $copy build ihp-sg13g2-typ_1p20V_25C audit]
set liberty_folder [file join $copy build ihp-sg13g2-typ_1p20V_25C liberty]

test audit-1 {the sg13g2 audit runs and its gates pass on every state} {
    list $status $check_status [regexp {gate failed|FAIL} $check_output] [regexp -all {fresh-runs \S+ \S+: pass} $check_output]
} {0 0 0 192}

test audit-30 {the timing run of sg13g2_inv_8 passes its gates: unseen points, read-back, timed path and its lookup by hand} {
    list $timing_status \
        [regexp -all -line {^ihp-sg13g2 \S+ unseen-points sg13g2_inv_8 A-Y (cell|rise_|fall_)\S+: pass} $check_output] \
        [regexp -all -line {^ihp-sg13g2 \S+ readback sg13g2_inv_8 A-Y( in \S+)?: pass \(the timing group equals the timing tables\)} $check_output] \
        [regexp -all -line {^ihp-sg13g2 \S+ timed-paths sg13g2_inv_8 A-Y (rise|fall): pass} $check_output] \
        [regexp -all -line {^ihp-sg13g2 \S+ timed-paths sg13g2_inv_8 A-Y (rise|fall) by hand: pass} $check_output]
} {0 4 2 2 2}

test audit-31 {the written inv_8 carries its arc, with a template in the header, and no other cell has timing} {
    set results {}
    foreach path [list [file join $liberty_folder cells sg13g2_inv_8.lib] [file join $liberty_folder zilk_ihp-sg13g2_typ_1p20V_25C.lib]] {
        set header [::zilk::liberty::read_header $path]
        set cells [::zilk::liberty::read_cells $path $header [::zilk::liberty::cell_names $path]]
        set timed {}
        dict for {name cell} $cells {
            foreach pin [dict get $cell pins] {
                foreach group [dict get $pin timing] {
                    lappend timed $name [dict get $pin name] [dict get $group related_pin] [dict get $group timing_sense] \
                        [dict get $group timing_type] [lsort [dict keys [dict get $group tables]]]
                    set table [dict get $group tables cell_rise]
                    lappend timed [dict get $table template] [llength [dict get $table index_1]] [llength [dict get $table index_2]]
                }
            }
        }
        lappend results $timed [dict keys [dict get $header templates]]
    }
    set results
} {{sg13g2_inv_8 Y A negative_unate combinational {cell_fall cell_rise fall_transition rise_transition} zilk_delay_15x15 15 15} zilk_delay_15x15 {sg13g2_inv_8 Y A negative_unate combinational {cell_fall cell_rise fall_transition rise_transition} zilk_delay_15x15 15 15} zilk_delay_15x15}

# A state's power from its pin currents, by hand, against the table
test audit-2 {power of every state is the sum of V times I over its pins} {
    set worst 0.0
    foreach row [::zilk::report::read_csv [file join $audit_folder states.csv]] {
        set volts [::zilk::report::unpairs [dict get $row pin_volts]]
        set currents [::zilk::report::unpairs [dict get $row pin_currents_a]]
        set sum 0.0
        dict for {pin current} $currents {
            set sum [expr {$sum + [dict get $volts $pin] * $current}]
        }
        set worst [expr {max($worst, abs($sum - [dict get $row power_w]) / [dict get $row power_w])}]
    }
    expr {$worst < 1e-8}
} 1

test audit-3 {cell_leakage_power is the mean of the written states, by hand} {
    set path [file join $liberty_folder cells sg13g2_xnor2_1.lib]
    set header [::zilk::liberty::read_header $path]
    set cell [dict get [::zilk::liberty::read_cells $path $header sg13g2_xnor2_1] sg13g2_xnor2_1]
    set values [lmap group [dict get $cell leakage] {dict get $group value}]
    set hand [expr {([lindex $values 0] + [lindex $values 1] + [lindex $values 2] + [lindex $values 3]) / 4.0}]
    list [llength $values] [expr {abs($hand - [dict get $cell cell_leakage_power]) < 1e-6 * $hand}]
} {4 1}

test audit-4 {written states are pW in a 1pW library, between 50 and 500 for sg13g2_xnor2_1} {
    set path [file join $liberty_folder cells sg13g2_xnor2_1.lib]
    set header [::zilk::liberty::read_header $path]
    set cell [dict get [::zilk::liberty::read_cells $path $header sg13g2_xnor2_1] sg13g2_xnor2_1]
    list [dict get $header units leakage_power_unit] \
        [expr {[lsearch -not -inline [lmap group [dict get $cell leakage] {expr {[dict get $group value] > 50 && [dict get $group value] < 500}}] 1] eq ""}]
} {1pW 1}

test audit-5 {the derived functions equal the shipped ones and no function finding is raised} {
    set kinds [lmap row [::zilk::report::read_csv [file join $audit_folder findings.csv]] {dict get $row kind}]
    expr {"function disagrees" in $kinds}
} 0

test audit-17 {the histogram counts every compared state and is drawn} {
    set compared 0
    foreach row [::zilk::report::read_csv [file join $audit_folder agreement.csv]] {
        incr compared [dict get $row states_compared]
    }
    set channel [open [file join $audit_folder findings.md]]
    set text [read $channel]
    close $channel
    set counted 0
    set section [string range $text [string first "## State errors" $text] end]
    foreach {-> written omitted} [regexp -all -inline -line {^\S.* +(\d+) +(\d+)(?:  [#o]+)?$} $section] {
        incr counted [expr {$written + $omitted}]
    }
    list [regexp {\n## State errors\n} $text] [expr {$counted == $compared && $compared > 0}] \
        [expr {[file size [file join $audit_folder histogram.png]] > 0}]
} {1 1 1}
test audit-18 {pincap.csv sets the shipped figure and its error beside each measured one} {
    set rows [::zilk::report::read_csv [file join $audit_folder pincap.csv]]
    set row [lindex [lmap row $rows {expr {[dict get $row cell] eq "sg13g2_inv_8" ? $row : [continue]}}] 0]
    set hand [format %+.1f [expr {100.0 * ([dict get $row rise_f] - 0.0228521e-12) / 0.0228521e-12}]]
    list [dict get $row shipped_rise_f] [dict get $row shipped_rise_from] [expr {$hand eq [dict get $row rise_error_pct]}]
} {2.28521e-14 rise_capacitance 1}

# The first line of a table in the audit folder
proc columns {name} {
    set channel [open [file join $::audit_folder $name]]
    set line [gets $channel]
    close $channel
    split $line ,
}
set figure_columns {rise_f fall_f threshold_rise_f threshold_fall_f slew_rise_f slew_fall_f swing_rise_f swing_fall_f}
test audit-33 {pincap.csv and zcap.csv give the written figures, their two parts and the figures over the whole swing} {
    set positive 1
    foreach name {pincap.csv zcap.csv} {
        foreach row [::zilk::report::read_csv [file join $audit_folder $name]] {
            foreach kind $figure_columns {
                if {![string is double -strict [dict get $row $kind]] || !([dict get $row $kind] > 0)} { set positive 0 }
            }
        }
    }
    list [columns pincap.csv] [columns zcap.csv] $positive
} {{cell pin rise_f fall_f threshold_rise_f threshold_fall_f slew_rise_f slew_fall_f swing_rise_f swing_fall_f shipped_rise_f shipped_fall_f shipped_rise_from shipped_fall_from rise_error_pct fall_error_pct} {cell pin inputs rise_f fall_f threshold_rise_f threshold_fall_f slew_rise_f slew_fall_f swing_rise_f swing_fall_f} 1}
# The tables give six digits, so a row's written figure and the mix of its
# parts may part by a few in a million
test audit-36 {each written figure of pincap.csv and zcap.csv is 0.75 of the part up to the threshold and 0.25 of the part between the slew thresholds, by hand} {
    set far {}
    set rows 0
    foreach name {pincap.csv zcap.csv} {
        foreach row [::zilk::report::read_csv [file join $audit_folder $name]] {
            incr rows
            foreach edge {rise fall} {
                set hand [expr {0.75 * [dict get $row threshold_${edge}_f] + 0.25 * [dict get $row slew_${edge}_f]}]
                if {abs($hand - [dict get $row ${edge}_f]) > 1e-5 * $hand} {
                    lappend far [list $name [dict get $row cell] [dict get $row pin] $edge [dict get $row ${edge}_f] $hand]
                }
            }
        }
    }
    list [::zilk::spec::get pincap_slew_share] [expr {$rows > 0}] $far
} {0.25 1 {}}
test audit-34 {the written sg13g2_inv_8 A takes the written figures, not either part or those over the swing} {
    set row [lindex [lmap row [::zilk::report::read_csv [file join $audit_folder pincap.csv]] {
        expr {[dict get $row cell] eq "sg13g2_inv_8" ? $row : [continue]}}] 0]
    set path [file join $liberty_folder cells sg13g2_inv_8.lib]
    set header [::zilk::liberty::read_header $path]
    set cell [dict get [::zilk::liberty::read_cells $path $header sg13g2_inv_8] sg13g2_inv_8]
    set pin [lindex [lmap pin [dict get $cell pins] {expr {[dict get $pin name] eq "A" ? $pin : [continue]}}] 0]
    lmap edge {rise fall} {
        set written [::zilk::liberty::si $header capacitance [dict get $pin ${edge}_capacitance]]
        list [expr {abs($written - [dict get $row ${edge}_f]) <= 1e-5 * $written}] {*}[lmap kind {threshold slew swing} {
            expr {abs($written - [dict get $row ${kind}_${edge}_f]) > 1e-3 * $written}
        }]
    }
} {{1 1 1 1} {1 1 1 1}}
test audit-35 {findings.md lists every zcap.csv row with its eight figures in fF} {
    set channel [open [file join $audit_folder findings.md]]
    set text [read $channel]
    close $channel
    lmap row [::zilk::report::read_csv [file join $audit_folder zcap.csv]] {
        set line "| [dict get $row cell] | [dict get $row pin] | [dict get $row inputs] | [join [lmap kind $figure_columns {
            format %.4g [expr {[dict get $row $kind] * 1e15}]}] { | }] |"
        expr {[string first \n$line\n $text] >= 0}
    }
} {1 1}

test audit-19 {every pin capacitance finding is in fF} {
    set units {}
    foreach row [::zilk::report::read_csv [file join $audit_folder findings.csv]] {
        if {[dict get $row kind] eq "pin capacitance off"} { lappend units [dict get $row unit] }
    }
    list [expr {[llength $units] > 0}] [lsort -unique $units]
} {1 fF}

test audit-21 {sg13g2_ebufn_2 is written with function A, three_state TE_B and its Z capacitance (R8, R14)} {
    set path [file join $liberty_folder cells sg13g2_ebufn_2.lib]
    set header [::zilk::liberty::read_header $path]
    set cell [dict get [::zilk::liberty::read_cells $path $header sg13g2_ebufn_2] sg13g2_ebufn_2]
    set z [lindex [lmap pin [dict get $cell pins] {expr {[dict get $pin name] eq "Z" ? $pin : [continue]}}] 0]
    set figures [lmap row [::zilk::report::read_csv [file join $audit_folder zcap.csv]] {
        expr {[dict get $row cell] eq "sg13g2_ebufn_2" ? [dict get $row rise_f] : [continue]}}]
    set hand [expr {([lindex $figures 0] + [lindex $figures 1]) / 2.0}]
    set kinds [lmap row [::zilk::report::read_csv [file join $audit_folder findings.csv]] {
        expr {[dict get $row cell] eq "sg13g2_ebufn_2" ? [dict get $row kind] : [continue]}}]
    list [dict get $z function] [dict get $z three_state] [llength $figures] \
        [expr {abs([dict get $z rise_capacitance] * 1e-12 - $hand) < 1e-6 * $hand}] [expr {"function disagrees" in $kinds}]
} {A TE_B 2 1 0}

test audit-22 {the disabled states written held at the supply, with the open and ground figures beside them} {
    lmap row [::zilk::report::read_csv [file join $audit_folder disabled.csv]] {
        list [dict get $row when] [expr {[dict get $row held_low_w] > [dict get $row held_high_w] && [dict get $row held_high_w] > [dict get $row open_w]}] \
            [expr {abs([dict get $row held_high_error_pct]) < abs([dict get $row open_error_pct])}] \
            [regexp {^[+-][0-9]+\.[0-9]$} [dict get $row held_low_error_pct]]
    }
} {{!A&TE_B 1 1 1} {A&TE_B 1 1 1}}

# The read-back of the timing group, on copies of the written file with one thing changed
proc altered_copy {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set target [file join [temporaryDirectory] altered.lib]
    set channel [open $target w]
    puts -nonewline $channel [regsub $from $text $to]
    close $channel
    return $target
}
test audit-32 {the timing read-back fails on a changed value, sense, max_capacitance or a missing table} {
    set here_now [pwd]
    cd $copy
    try {
        set arc [lindex [::zilk::timing::measured [::zilk::kits::get ihp-sg13g2]] 0]
    } finally {
        cd $here_now
    }
    set derived [dict create sg13g2_inv_8 [dict create inputs A functions [dict create Y !A]]]
    set path [file join $liberty_folder cells sg13g2_inv_8.lib]
    set results [list [::zilk::timing::readback $path $arc $derived]]
    foreach {from to} {
        {(cell_fall \("zilk_delay_15x15"\) \{[^v]*values \(")0\.} {\10.1}
        {timing_sense : negative_unate} {timing_sense : positive_unate}
        {max_capacitance : 2\.4;} {max_capacitance : 2.5;}
        {cell_rise \(} {cell_rose (}
    } {
        lappend results [::zilk::timing::readback [altered_copy $path $from $to] $arc $derived]
    }
    file delete [file join [temporaryDirectory] altered.lib]
    set results
} {{} {{cell_fall values differ from the timing tables by more than 0.01 %}} {{timing_sense is "positive_unate", the derived function gives negative_unate}} {{max_capacitance of Y is "2.5", the tables end at 2.4e-12 F}} {{no cell_rise table}}}

test audit-6 {a cached second run starts no ngspice} {
    set again [exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 2>@1]
    regexp {runs: 0 started, (\d+) cached} $again -> cached
    expr {$cached > 0}
} 1
test audit-20 {the tests' cache holds the records, and the copy's build has none} {
    list [expr {[llength [glob -nocomplain -directory $::zilk::test::cache *]] > 0}] \
        [file exists [file join $copy build cache]]
} {1 0}

# Failing inputs
test audit-11 {a check with no audit tables fails} -body {
    set empty [file join [temporaryDirectory] zilk-empty-copy]
    file delete -force $empty
    file mkdir $empty
    foreach item {zilk lib decks signoff} { file copy [file join $project $item] $empty }
    exec tclsh [file join $empty zilk] check -kit ihp-sg13g2 2>@1
} -cleanup {
    file delete -force $empty
} -returnCodes error -match glob -result {*ihp-sg13g2 has no audit yet*Make one with tclsh zilk audit -kit ihp-sg13g2*Nothing was checked.*}
test audit-12 {a narrower audit leaves no library of an earlier one} {
    exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells sg13g2_inv_8 2>@1
    set libraries [lsort [lmap path [glob -directory [file join $liberty_folder cells] *.lib] {file tail $path}]]
    set whole [file join $liberty_folder zilk_ihp-sg13g2_typ_1p20V_25C.lib]
    set held [::zilk::liberty::cell_names $whole]
    exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 2>@1
    list $libraries $held
} {sg13g2_inv_8.lib sg13g2_inv_8}

test audit-13 {the whole library holds every audited cell once, basis included} {
    set whole [file join $liberty_folder zilk_ihp-sg13g2_typ_1p20V_25C.lib]
    set roles [lmap row [::zilk::report::read_csv [file join $audit_folder agreement.csv]] {
        list [dict get $row cell] [dict get $row role]}]
    list [lsort [::zilk::liberty::cell_names $whole]] $roles
} {{sg13g2_a221oi_1 sg13g2_buf_1 sg13g2_ebufn_2 sg13g2_inv_8 sg13g2_mux4_1 sg13g2_nand2_1 sg13g2_sdfbbp_1 sg13g2_xnor2_1} {{sg13g2_inv_8 specification} {sg13g2_xnor2_1 specification} {sg13g2_a221oi_1 specification} {sg13g2_mux4_1 specification} {sg13g2_ebufn_2 specification} {sg13g2_sdfbbp_1 specification} {sg13g2_buf_1 {mapping basis}} {sg13g2_nand2_1 {mapping basis}}}}

# A failed audit leaves the last run's tables and Liberty as they were
proc snapshot {folders} {
    set files {}
    foreach folder $folders {
        foreach path [lsort [glob -nocomplain -directory $folder -type f * */*]] {
            set channel [open $path rb]
            lappend files [file tail [file dirname $path]]/[file tail $path] [read $channel]
            close $channel
        }
    }
    return $files
}
test audit-14 {an unknown cell leaves the last results in place} -body {
    set before [snapshot [list $audit_folder $liberty_folder]]
    catch {exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells sg13g2_nosuchcell 2>@1} message
    list [string match {*sg13g2_nosuchcell*} $message] [expr {[llength $before] > 20}] \
        [expr {[snapshot [list $audit_folder $liberty_folder]] eq $before}]
} -result {1 1 1}
test audit-15 {a garbled netlist leaves the last results in place} -body {
    set before [snapshot [list $audit_folder $liberty_folder]]
    catch {exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells sg13g2_inv_8 \
        -netlist [file join $here cases netlist garbled.spice] 2>@1} message
    list [string match {*has no .ends*} $message] [expr {[snapshot [list $audit_folder $liberty_folder]] eq $before}]
} -result {1 1}

# The channel-length fault's premise: with XN0 of sg13g2_inv_8 twice as
# long, both states rise past the agreement bound and the cell is left out
test audit-16 {the doubled NMOS length leaves sg13g2_inv_8 out with two states off} -body {
    set faulty [file join [temporaryDirectory] zilk-nmos-copy]
    file delete -force $faulty
    file mkdir $faulty
    foreach item {zilk lib decks signoff} { file copy [file join $project $item] $faulty }
    exec patch -d $faulty -p1 -s < [file join $here faults nmos_length.patch]
    exec tclsh [file join $faulty zilk] audit -kit ihp-sg13g2 -cells sg13g2_inv_8 2>@1
    set folder [file join $faulty build ihp-sg13g2-typ_1p20V_25C audit]
    set row [lindex [::zilk::report::read_csv [file join $folder agreement.csv]] 0]
    set kinds [lmap item [::zilk::report::read_csv [file join $folder findings.csv]] {dict get $item kind}]
    list [dict get $row leakage] [expr {[dict get $row median_error_pct] > 100}] [llength [lsearch -all $kinds "state off"]]
} -result {{left out} 1 2}

test audit-7 {a wrong kit fails} -body {
    exec tclsh [file join $copy zilk] audit -kit nokit 2>@1
} -returnCodes error -match glob -result {*unknown kit "nokit"*}
test audit-8 {a cell the kit lacks fails} -body {
    exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells sg13g2_no_such_cell 2>@1
} -returnCodes error -match glob -result {*sg13g2_no_such_cell*}
test audit-9 {a netlist cut off before .ends fails with its file and line} -body {
    exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells sg13g2_inv_8 \
        -netlist [file join $here cases netlist garbled.spice] 2>@1
} -returnCodes error -match glob -result {*garbled.spice:2: subcircuit sg13g2_inv_8 has no .ends*}
test audit-10 {a netlist port that is no Liberty pin fails} -body {
    exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells sg13g2_inv_8 \
        -netlist [file join $here cases netlist wrong_ports.spice] 2>@1
} -returnCodes error -match glob -result {*port EXTRA of sg13g2_inv_8 is neither a supply nor a Liberty pin*}

# Tightening gmin, abstol, vntol and reltol tenfold moves no state by more
# than a tenth of the fresh-run bound
proc tolerance_moves {kitname cell} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
    set netlist [::zilk::netlist::read [dict get $kit netlist] $cell]
    set view [::zilk::leakage::view $kit $header $shipped $netlist]
    set options [::zilk::spec::get leakage_options]
    set tight [dict map {key value} $options {expr {$value / [::zilk::spec::get tolerance_factor]}}]
    set states [::zilk::leakage::states $view]
    set context [::zilk::kits::run_context $kit]
    lassign [::zilk::deck::leakage_a $view $states $options] deck expects
    lassign [::zilk::deck::leakage_a $view $states $tight] tight_deck tight_expects
    set results [::zilk::pool::run [list \
        [dict create name $cell.spec deck $deck expects $expects kit $context] \
        [dict create name $cell.tight deck $tight_deck expects $tight_expects kit $context]]]
    set normal [::zilk::leakage::table $view [dict get $results $cell.spec] spec]
    set tightened [::zilk::leakage::table $view [dict get $results $cell.tight] tight]
    set floor [expr {[::zilk::spec::get fresh_run_floor_a] * [dict get $view high]}]
    set share [expr {[::zilk::spec::get fresh_run_pct] / 100.0}]
    set worst 0.0
    foreach a $normal b $tightened {
        set bound [expr {max($share * abs([dict get $a power]), $floor)}]
        set worst [expr {max($worst, abs([dict get $a power] - [dict get $b power]) / $bound)}]
    }
    return $worst
}
::zilk::pool::configure -jobs 2 -root [file join $copy build] -cache $::zilk::test::cache -progress 0
test tolerance-1 {sg13g2_xnor2_1 (R9)} {
    expr {[tolerance_moves ihp-sg13g2 sg13g2_xnor2_1] <= [::zilk::spec::get tolerance_share]}
} 1
test tolerance-2 {sky130_fd_sc_hd__inv_8 (R9)} {
    expr {[tolerance_moves sky130 sky130_fd_sc_hd__inv_8] <= [::zilk::spec::get tolerance_share]}
} 1

# Doubling the settling time of the input-capacitance deck moves no written
# figure, nor either of its parts, by more than the bound
proc settle_moves {kitname cell} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
    set view [::zilk::leakage::view $kit $header $shipped [::zilk::netlist::read [dict get $kit netlist] $cell]]
    set context [::zilk::kits::run_context $kit]
    lassign [::zilk::deck::pincap $view] deck expects layout
    lassign [::zilk::deck::pincap $view "" [expr {2 * [::zilk::spec::get pincap_settle_s]}]] long_deck long_expects long_layout
    set results [::zilk::pool::run [list \
        [dict create name $cell.settle deck $deck expects $expects kit $context] \
        [dict create name $cell.long deck $long_deck expects $long_expects kit $context]]]
    set layout [lmap copy $layout {dict merge $copy [list job $cell.settle]}]
    set long_layout [lmap copy $long_layout {dict merge $copy [list job $cell.long]}]
    set normal [::zilk::capacitance::pincaps $view $layout $results]
    set long [::zilk::capacitance::pincaps $view $long_layout $results]
    set worst 0.0
    dict for {pin cap} $normal {
        foreach kind {rise fall threshold_rise threshold_fall slew_rise slew_fall} {
            set a [dict get $cap $kind]
            set b [dict get $long $pin $kind]
            set worst [expr {max($worst, 100.0 * abs($a - $b) / $b)}]
        }
    }
    return $worst
}
test settle-1 {sg13g2_xnor2_1} {
    expr {[settle_moves ihp-sg13g2 sg13g2_xnor2_1] <= [::zilk::spec::get pincap_settle_pct]}
} 1
test settle-2 {sky130_fd_sc_hd__inv_8} {
    expr {[settle_moves sky130 sky130_fd_sc_hd__inv_8] <= [::zilk::spec::get pincap_settle_pct]}
} 1

cleanupTests
