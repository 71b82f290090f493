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

# CSV tables
test csv-1 {a short row fails} -body {
    set path [pending_file table.csv "cell,when\ninv,A\ninv"]
    ::zilk::report::read_csv $path
} -returnCodes error -match glob -result {*table.csv:3: 1 fields for 2 columns}

cleanupTests
