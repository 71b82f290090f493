package require tcltest
namespace import ::tcltest::*
::tcltest::configure -tmpdir [file normalize [file join [file dirname [info script]] .. build tests [file rootname [file tail [info script]]]]]
file mkdir [::tcltest::temporaryDirectory]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::leakage
package require zilk::report

set cases [file join [file dirname [file normalize [info script]]] cases]

# Worst and best selection
test extremes-1 {unequal values, greatest first} {
    ::zilk::leakage::extremes {5.0 1.0 3.0}
} {0 1}
test extremes-2 {unequal values, least first} {
    ::zilk::leakage::extremes {1.0 5.0 3.0}
} {1 0}
test extremes-3 {the middle value is neither} {
    ::zilk::leakage::extremes {3.0 1.0 5.0}
} {2 1}
test extremes-4 {no values fail} -body {
    ::zilk::leakage::extremes {}
} -returnCodes error -match glob -result {*no values*}

# Error of a shipped figure, in percent of the shipped one
test error-1 {sky130 inv_8 input low, hand figure} {
    format %.2f [::zilk::leakage::error_pct 3.821e-12 1.799e-12]
} {-52.92}
test error-2 {measured above shipped is positive} {
    format %.1f [::zilk::leakage::error_pct 1e-12 3e-12]
} {200.0}
test error-3 {a shipped zero} {
    ::zilk::leakage::error_pct 0 1e-12
} {Inf}

# Output within 10 % of a rail
test rail-1 {just inside the low band} {::zilk::leakage::logic_value 0.179 1.8} 0
test rail-2 {just past the low band} {::zilk::leakage::logic_value 0.181 1.8} {}
test rail-3 {just inside the high band} {::zilk::leakage::logic_value 1.621 1.8} 1
test rail-4 {just past the high band} {::zilk::leakage::logic_value 1.619 1.8} {}

# Power of a state from its pin currents, by hand: sg13g2_xnor2_1 with A high
test power-1 {power into the cell from supplies and inputs} {
    set levels {VDD 1.2 VSS 0.0 A 1.2 B 0.0}
    set currents {VDD 1.3029e-10 VSS -1.5432e-10 A 3.7643e-11 B -1.3614e-11}
    format %.4e [::zilk::leakage::power_of $levels $currents]
} [format %.4e [expr {1.2 * 1.3029e-10 + 1.2 * 3.7643e-11}]]

# Median and kit agreement, just past the bound
test median-1 {odd count} {::zilk::leakage::median {70 10 60}} 60
test median-2 {even count} {::zilk::leakage::median {10 40 20 30}} 25.0
test agree-1 {just inside} {::zilk::leakage::agrees {median 49.9}} 1
test agree-2 {just past} {::zilk::leakage::agrees {median 50.1}} 0
test agree-3 {nothing compared cannot agree} {::zilk::leakage::agrees {median {}}} 0

# Kit median of the written states
test kit-median-1 {just inside} {dict get [::zilk::leakage::kit_median {10 49.9 80}] pass} 1
test kit-median-2 {just past} {dict get [::zilk::leakage::kit_median {10 50.1 80}] pass} 0
test kit-median-3 {nothing written is not judged, and says so} {dict get [::zilk::leakage::kit_median {}] pass} na

# Fresh-run gate on a two-input cell
proc view2 {} {
    return {cell demo inputs {A B} outputs Y supplies {VDD 1.2 VSS 0} high 1.2}
}
proc copies2 {powers} {
    set copies {}
    foreach code {0 1 2 3} power $powers {
        lappend copies [dict create inputs [::zilk::logic::vector {A B} $code] hold open power $power \
            currents {VDD 1e-10} volts [dict create Y [expr {$code == 3 ? 0.0 : 1.2}]]]
    }
    return $copies
}
set powers {100e-12 200e-12 300e-12 400e-12}
set rows {{when !A&!B power 100e-12} {when !A&B power 200e-12} {when A&!B power 300e-12} {when A&B power 400e-12}}
test fresh-1 {labels in order pass} {
    lmap result [::zilk::leakage::fresh_run_gate [view2] $rows [copies2 $powers]] {dict get $result pass}
} {1 1 1 1}
test fresh-2 {two labels swapped fail the gate (R1)} {
    set swapped [lreplace $rows 1 2 {when A&!B power 200e-12} {when !A&B power 300e-12}]
    lmap result [::zilk::leakage::fresh_run_gate [view2] $swapped [copies2 $powers]] {dict get $result pass}
} {1 0 0 1}
test fresh-3 {just inside and just past 2 %} {
    set rows3 {{when !A&!B power 101.99e-12} {when !A&B power 204.01e-12} {when A&!B power 300e-12} {when A&B power 400e-12}}
    lmap result [::zilk::leakage::fresh_run_gate [view2] $rows3 [copies2 $powers]] {dict get $result pass}
} {1 0 1 1}
test fresh-4 {below 60 pW the floor of 1 pA at 1.2 V holds} {
    set small {1e-13 2e-13 3e-13 4e-13}
    set rows4 {{when !A&!B power 1.29e-12} {when !A&B power 1.41e-12} {when A&!B power 3e-13} {when A&B power 4e-13}}
    lmap result [::zilk::leakage::fresh_run_gate [view2] $rows4 [copies2 $small]] {dict get $result pass}
} {1 0 1 1}
test fresh-5 {a label that names two vectors fails} {
    set rows5 [lreplace $rows 0 0 {when A power 100e-12}]
    dict get [lindex [::zilk::leakage::fresh_run_gate [view2] $rows5 [copies2 $powers]] 0] pass
} 0
test fresh-7 {form B outputs that differ from the table fail} {
    set rows7 [lmap row $rows value {1 1 1 1} {dict set row outputs [dict create Y $value]}]
    lmap result [::zilk::leakage::fresh_run_gate [view2] $rows7 [copies2 $powers]] {list [dict get $result pass] [dict get $result note]}
} {{1 {}} {1 {}} {1 {}} {0 {form B gives Y=0, the audit table Y=1}}}
test fresh-8 {a form B output between the rails fails} {
    set copies [copies2 $powers]
    set first [lindex $copies 0]
    dict set first volts {Y 0.6}
    lset copies 0 $first
    dict get [lindex [::zilk::leakage::fresh_run_gate [view2] $rows $copies] 0] note
} {form B output Y settles at 0.6 V, near neither rail}
test fresh-6 {a garbled label fails} -body {
    ::zilk::leakage::fresh_run_gate [view2] {{when A&&!B power 1e-12}} [copies2 $powers]
} -returnCodes error -match glob -result {*A&&!B*}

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
