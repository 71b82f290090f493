package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::statistics

# Worst and best selection
test extremes-1 {unequal values, greatest first} {
    ::zilk::statistics::extremes {5.0 1.0 3.0}
} {0 1}
test extremes-2 {unequal values, least first} {
    ::zilk::statistics::extremes {1.0 5.0 3.0}
} {1 0}
test extremes-3 {the middle value is neither} {
    ::zilk::statistics::extremes {3.0 1.0 5.0}
} {2 1}
test extremes-4 {no values fail} -body {
    ::zilk::statistics::extremes {}
} -returnCodes error -match glob -result {*no values*}

# Error of a shipped figure, in percent of the shipped one
test error-1 {sky130 inv_8 input low, hand figure} {
    format %.2f [::zilk::statistics::error_pct 3.821e-12 1.799e-12]
} {-52.92}
test error-2 {measured above shipped is positive} {
    format %.1f [::zilk::statistics::error_pct 1e-12 3e-12]
} {200.0}
test error-3 {a shipped zero} {
    ::zilk::statistics::error_pct 0 1e-12
} {Inf}

# Median
test median-1 {odd count} {::zilk::statistics::median {70 10 60}} 60
test median-2 {even count} {::zilk::statistics::median {10 40 20 30}} 25.0

# Trapezoid rule, by hand
test trapezoid-1 {a small table} {
    ::zilk::statistics::trapezoid {{0 1} {1 3} {3 3}}
} 8.0
test trapezoid-2 {a garbled value fails} -body {
    ::zilk::statistics::trapezoid {{0 1} {1 3x} {3 3}}
} -returnCodes error -match glob -result {*"3x" is not a number*}
test trapezoid-3 {a bias that does not rise fails} -body {
    ::zilk::statistics::trapezoid {{0 1} {1 3} {1 3}}
} -returnCodes error -match glob -result {*does not follow 1*}
test trapezoid-4 {one point fails} -body {
    ::zilk::statistics::trapezoid {{0 1}}
} -returnCodes error -match glob -result {*needs two points or more, not 1*}

# Mean and finite numbers
test mean-1 {unequal values} {::zilk::statistics::mean {1 2 6}} 3.0
test mean-2 {no values fail} -body {
    ::zilk::statistics::mean {}
} -returnCodes error -result {mean of no values}
test median-3 {no values fail} -body {
    ::zilk::statistics::median {}
} -returnCodes error -result {median of no values}
test finite-1 {numbers, infinities, NaN and text} {
    lmap value {1.5e-12 -3 Inf -Inf NaN 1x {}} {::zilk::statistics::finite $value}
} {1 1 0 0 0 0 0}

cleanupTests
