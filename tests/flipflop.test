package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits netlist report} {
    package require zilk::$stage
}

# Audits of sg13g2_sdfbbp_1 alone, each in a copy of the project, with the
# ngspice cache that every test of this tree shares. PATCH is a deliberate
# test bug applied to the copy.
set project [file normalize [file join $here ..]]
proc copy_project {name {patch ""}} {
    global project here
    set copy [file join [temporaryDirectory] $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {zilk lib decks signoff yosys} {
        file copy [file join $project $item] $copy
    }
    file mkdir [file join $copy tests cases]
    file copy [file join $project tests cases mapping] [file join $copy tests cases]
    if {$patch ne ""} {
        exec patch -d $copy -p1 -s < [file join $here cases sequential $patch]
    }
    return $copy
}
proc audit {copy args} {
    set status [catch {exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells sg13g2_sdfbbp_1 -jobs 2 {*}$args 2>@1} output]
    return [list $status $output]
}
proc check {copy} {
    catch {exec tclsh [file join $copy zilk] check -kit ihp-sg13g2 2>@1} output
    return $output
}
proc folder {copy} {
    return [file join $copy build ihp-sg13g2-typ_1p20V_25C audit]
}

set clean [copy_project clean]
lassign [audit $clean] clean_status clean_output
set clean_check [check $clean]

test flipflop-1 {all 80 states of sg13g2_sdfbbp_1 run clean in form A and form B} {
    set rows [::zilk::report::read_csv [file join [folder $clean] states.csv]]
    set stored [lmap row $rows {dict get $row stored}]
    list $clean_status [llength $rows] [llength [lsearch -all $stored forced]] \
        [llength [lsearch -all -regexp $stored {^[01]$}]] \
        [regexp -all -line {fresh-runs sg13g2_sdfbbp_1 \S+: pass} $clean_check] \
        [regexp -all -line {fresh-runs .*: FAIL} $clean_check]
} {0 80 48 32 80 0}

test flipflop-2 {each stored state holds its bit in the table and in form B} {
    set wrong {}
    foreach row [::zilk::report::read_csv [file join [folder $clean] states.csv]] {
        set outputs [::zilk::report::unpairs [dict get $row outputs]]
        if {[dict get $row stored] in {0 1} && ([dict get $outputs Q] != [dict get $row stored] || [dict get $outputs Q_N] == [dict get $row stored])} {
            lappend wrong [dict get $row when]
        }
    }
    foreach row [::zilk::report::read_csv [file join [folder $clean] form_b.csv]] {
        set volts [::zilk::report::unpairs [dict get $row output_volts]]
        if {[dict get $row stored] in {0 1} && ([dict get $volts Q] > 0.6) != [dict get $row stored]} {
            lappend wrong "form B [dict get $row inputs] stored [dict get $row stored]"
        }
    }
    set wrong
} {}

test flipflop-3 {the derived ff group is the one the netlist gives} {
    set group [dict create]
    foreach row [::zilk::report::read_csv [file join [folder $clean] ff.csv]] {
        dict set group [dict get $row item] [dict get $row derived]
    }
    lmap item {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2 {Q function} {Q_N function}} {
        dict get $group $item
    }
} {CLK {(D&!SCE) | (SCD&SCE)} !RESET_B !SET_B H L IQ IQN}

test flipflop-4 {the shipped when with Q high under the reset alone is a finding} {
    set found {}
    foreach row [::zilk::report::read_csv [file join [folder $clean] findings.csv]] {
        if {[dict get $row kind] eq "state disagrees with netlist"} {
            lappend found [dict get $row state]
        }
    }
    set found
} {!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N}

test flipflop-5 {the written cell reads back with its ff group and 80 leakage groups} {
    regexp -all -line {readback sg13g2_sdfbbp_1\S*( in \S+)?: pass} $clean_check
} 2

test flipflop-6 {form A seeded with the wrong bit fails the run} {
    lassign [audit [copy_project form_a nodeset_form_a.patch]] status output
    list $status [regexp {sg13g2_sdfbbp_1 CLK=\d D=\d RESET_B=1 SCD=\d SCE=\d SET_B=1 stored 1: output Q is 0, not the stored value \(sg13g2_sdfbbp_1.form_a\)} $output]
} {1 1}

test flipflop-7 {form B seeded with the wrong bit fails the fresh-run gate on each stored 1 state} {
    set copy [copy_project form_b nodeset_form_b.patch]
    lassign [audit $copy] status output
    set text [check $copy]
    list $status [regexp -all -line {fresh-runs sg13g2_sdfbbp_1 \S+&Q&!Q_N: FAIL .*form B copy stored 1 gives Q=0, the label Q=1} $text] \
        [regexp -all -line {fresh-runs sg13g2_sdfbbp_1 \S+: pass} $text]
} {0 16 64}

test flipflop-8 {a netlist with the slave loop broken fails, naming the cell} {
    # The kit's subcircuit without XN17, the pull-down of the slave's feedback
    set kit [::zilk::kits::get ihp-sg13g2]
    set text [::zilk::netlist::read [dict get $kit netlist] sg13g2_sdfbbp_1]
    set broken [file join [temporaryDirectory] broken.spice]
    set channel [open $broken w]
    puts $channel [join [lsearch -all -inline -not -regexp [split [dict get $text text] \n] {^XN17 }] \n]
    close $channel
    lassign [audit [copy_project broken] -netlist $broken] status output

    # Q now reaches the master loop first, which leaves no loop behind it
    list $status [regexp {sg13g2_sdfbbp_1: no master storage loop behind the slave loop DbLatchM DbbTG} $output]
} {1 1}

cleanupTests
