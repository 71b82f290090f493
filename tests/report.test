package require tcltest
namespace import ::tcltest::*
::tcltest::configure -tmpdir [file normalize [file join [file dirname [info script]] .. build tests [file rootname [file tail [info script]]]]]
file mkdir [::tcltest::temporaryDirectory]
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

cleanupTests
