package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::report

# Pending list against the left-out parts (R3)
proc pending_file {name text} {
    return [makeFile $text $name]
}
set listed [pending_file pending1 "# comment\nzilk:leakage:inv_8/tt  kit agreement: median error 108 % against 50 %\nzilk:unbuilt:wires  not built yet"]
test pending-1 {the listed set equals the left-out set} {
    ::zilk::report::pending_check $listed {inv_8/tt 108.3} {tt}
} {}
test pending-2 {an extra left-out part fails} {
    llength [::zilk::report::pending_check $listed {inv_8/tt 108.3 xnor2_1/tt 61.0} {tt}]
} 1
test pending-3 {a listed part that now agrees fails} {
    string match "*now agrees*" [::zilk::report::pending_check $listed {} {tt}]
} 1
test pending-4 {the row must carry the measured error} {
    string match "*must give its measured median error, 97 %*" [::zilk::report::pending_check $listed {inv_8/tt 97.0} {tt}]
} 1
test pending-5 {an accuracy gate on the list fails} {
    set gate [pending_file pending2 "zilk:fresh-runs:inv_8  waiting"]
    string match "*accuracy gate fresh-runs*" [::zilk::report::pending_check $gate {} {tt}]
} 1
test pending-6 {a row of another corner is not compared} {
    ::zilk::report::pending_check $listed {} {ff}
} {}
test pending-7 {a row without a reason fails} -body {
    ::zilk::report::pending_rows [pending_file pending3 "zilk:leakage:inv_8/tt"]
} -returnCodes error -match glob -result {*:1: a row needs a key and a reason}
test pending-8 {a missing list fails} -body {
    ::zilk::report::pending_rows [file join [temporaryDirectory] no_such_pending]
} -returnCodes error -match glob -result {*cannot read*}

# Wires whose timed path missed, by KIT/CORNER/LAYER/FORM/LENGTH/EDGE
set wire_list [pending_file pending4 "zilk:wire:sky130/tt/met1/lone/8000/rise  OpenSTA -15.4 % against ngspice
zilk:wire:sky130/tt/li1/miller/250/fall  OpenSTA +14.2 % against ngspice
zilk:wire:sky130/ff/li1/miller/250/fall  OpenSTA +20.0 % against ngspice"]
set missed_wires {sky130/tt/met1/lone/8000/rise -15.4321 sky130/tt/li1/miller/250/fall 14.2}
test pending-9 {the listed wires equal the missed ones, a negative and a positive error each found in its reason} {
    ::zilk::report::pending_check $wire_list {} {tt} {} $missed_wires
} {}
test pending-10 {a missed wire with no row fails, naming the wire and its error} {
    ::zilk::report::pending_check $wire_list {} {tt} {} [dict replace $missed_wires sky130/tt/met1/lone/4000/fall 12.34]
} {{the wire sky130/tt/met1/lone/4000/fall missed the timed path (OpenSTA +12.3 % against ngspice) but has no row zilk:wire:sky130/tt/met1/lone/4000/fall}}
test pending-11 {a row for a wire that holds the bound fails} {
    ::zilk::report::pending_check $wire_list {} {tt} {} [dict remove $missed_wires sky130/tt/li1/miller/250/fall]
} [list "$wire_list:2: the wire sky130/tt/li1/miller/250/fall is listed, but its timed path holds the bound: remove the row"]
test pending-12 {a row whose reason gives another error, or the error with the other sign, fails} {
    list [::zilk::report::pending_check $wire_list {} {tt} {} [dict replace $missed_wires sky130/tt/met1/lone/8000/rise -15.5]] \
        [::zilk::report::pending_check $wire_list {} {tt} {} [dict replace $missed_wires sky130/tt/met1/lone/8000/rise 15.4]]
} [list [list "$wire_list:1: the row for sky130/tt/met1/lone/8000/rise must give its error, -15.5 %"] \
    [list "$wire_list:1: the row for sky130/tt/met1/lone/8000/rise must give its error, +15.4 %"]]
test pending-12b {the decimal point of an error is no wildcard: "-1504 %" does not give -15.4 %, nor "1080 %" 108.0 %} {
    list [::zilk::report::pending_check [pending_file pending6 "zilk:wire:sky130/tt/met1/lone/8000/rise  OpenSTA -1504 %"] {} {tt} {} \
            {sky130/tt/met1/lone/8000/rise -15.4}] \
        [llength [::zilk::report::pending_check [pending_file pending7 "zilk:timing:inv_8/tt/A-Y  worst 1080 %"] {} {tt} {inv_8/tt/A-Y 108.0}]]
} [list [list "[file join [temporaryDirectory] pending6]:1: the row for sky130/tt/met1/lone/8000/rise must give its error, -15.4 %"] 1]
test pending-12c {a median error of Inf can stand in no reason, so its row fails} {
    string match "*must give its measured median error, inf %*" [::zilk::report::pending_check $listed {inv_8/tt Inf} {tt}]
} 1
test pending-13 {a wire row item without its form fails} {
    ::zilk::report::pending_check [pending_file pending5 "zilk:wire:sky130/tt/met1/8000/rise  OpenSTA -15.4 %"] {} {tt}
} [list "[file join [temporaryDirectory] pending5]:1: wire row item \"sky130/tt/met1/8000/rise\" is not KIT/CORNER/LAYER/FORM/LENGTH/EDGE"]
test pending-14 {a wire row of another corner is not compared} {
    ::zilk::report::pending_check $wire_list {} {ff} {} {sky130/ff/li1/miller/250/fall 20.0}
} {}

# CSV tables
test csv-1 {a short row fails} -body {
    set path [pending_file table.csv "cell,when\ninv,A\ninv"]
    ::zilk::report::read_csv $path
} -returnCodes error -match glob -result {*table.csv:3: 1 fields for 2 columns}

# Time of each stage in zilk run
proc stage_rows {args} {
    set rows {}
    foreach kit {sky130 ihp-sg13g2} {
        foreach stage {timing audit wires check} wall {97.25 120.5 60.0 3.0} runs {3 42 30 0} ngspice {150.0 168.75 66.0 0.0} {
            lappend rows [dict create kit $kit stage $stage wall $wall runs $runs ngspice $ngspice result {}]
        }
    }
    return $rows
}
set stage_kits {sky130 ihp-sg13g2}
set stage_names {timing audit wires check}
test stages-1 {every stage of every kit in order, and the totals summed by hand} {
    set lines [::zilk::report::stage_table $stage_kits $stage_names [lreverse [stage_rows]]]
    list [llength $lines] [lindex $lines 2] [lindex $lines 9] [lindex $lines end]
} {11 {| sky130 | timing | 97.2 | 3 | 150.0 |} {| ihp-sg13g2 | check | 3.0 | 0 | 0.0 |} {| all | every stage | 561.5 | 150 | 769.5 |}}
test stages-2 {a missing stage fails and names it} -body {
    ::zilk::report::stage_table $stage_kits $stage_names [lrange [stage_rows] 0 end-2]
} -returnCodes error -result {the stage table has no wires stage of ihp-sg13g2}
test stages-3 {a kit with no stage at all fails} -body {
    ::zilk::report::stage_table $stage_kits $stage_names [lrange [stage_rows] 0 3]
} -returnCodes error -result {the stage table has no timing stage of ihp-sg13g2}
test stages-4 {a stage given twice fails} -body {
    ::zilk::report::stage_table $stage_kits $stage_names [linsert [stage_rows] 0 [lindex [stage_rows] 5]]
} -returnCodes error -result {the audit stage of ihp-sg13g2 is in the stage table twice}
test stages-5 {an unknown stage or kit fails} {
    set outcome {}
    foreach {field value} {stage compare kit nokit} {
        set rows [lreplace [stage_rows] 0 0 [dict replace [lindex [stage_rows] 0] $field $value]]
        catch {::zilk::report::stage_table $stage_kits $stage_names $rows} message
        lappend outcome $message
    }
    set outcome
} {{stage row 1 names stage "compare" (known: timing, audit, wires, check)} {stage row 1 names kit "nokit", which the run does not have}}
test stages-6 {a garbled, negative or missing figure fails} {
    set outcome {}
    foreach {field value} {wall abc ngspice -0.1 runs 2.5 wall Inf} {
        set rows [lreplace [stage_rows] 1 1 [dict replace [lindex [stage_rows] 1] $field $value]]
        lappend outcome [catch {::zilk::report::stage_table $stage_kits $stage_names $rows}]
    }
    set rows [lreplace [stage_rows] 1 1 [dict remove [lindex [stage_rows] 1] ngspice]]
    catch {::zilk::report::stage_table $stage_kits $stage_names $rows} message
    lappend outcome $message
    lappend outcome [catch {::zilk::report::stage_table $stage_kits $stage_names [list {*}[stage_rows] {not a dict}]} message] $message
} {1 1 1 1 {stage row 2 has no ngspice} 1 {stage row 9 is not a dict}}

cleanupTests
