package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::table

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} { return "no error" }
    return $message
}

# Corners all differ, and the rows do not scale with each other
set table {index_1 {1 2 4} index_2 {10 20 40} values {{1 2 3} {4 5 7} {8 11 17}}}

test table-1 {every grid point gives its own value} {
    set values {}
    foreach x {1 2 4} {
        foreach y {10 20 40} { lappend values [zilk::table::bilinear $table $x $y] }
    }
    set values
} {1.0 2.0 3.0 4.0 5.0 7.0 8.0 11.0 17.0}

test table-2 {off the grid in both axes in the first interval, by hand} {
    # x 1.25 is a quarter of 1..2, y 17.5 three quarters of 10..20:
    # 0.75 * (0.25 * 1 + 0.75 * 2) + 0.25 * (0.25 * 4 + 0.75 * 5) = 2.5
    zilk::table::bilinear $table 1.25 17.5
} 2.5

test table-3 {off the grid in both axes in the last interval, by hand} {
    # x 3.5 is 0.75 of 2..4, y 25 is 0.25 of 20..40:
    # 0.25 * (0.75 * 5 + 0.25 * 7) + 0.75 * (0.75 * 11 + 0.25 * 17) = 10.75
    zilk::table::bilinear $table 3.5 25
} 10.75

test table-4 {off the grid in one axis only, on the last index of the other} {
    list [zilk::table::bilinear $table 4 30] [zilk::table::bilinear $table 3 40]
} {14.0 12.0}

test table-5 {a point outside either axis, on either side, fails as extrapolated} {
    list [failure {zilk::table::bilinear $table 0.5 20}] [failure {zilk::table::bilinear $table 4.01 20}] \
        [failure {zilk::table::bilinear $table 2 9}] [failure {zilk::table::bilinear $table 2 41}]
} {{index_1 point 0.5 is outside the table (1 to 4): it would be extrapolated} {index_1 point 4.01 is outside the table (1 to 4): it would be extrapolated} {index_2 point 9 is outside the table (10 to 40): it would be extrapolated} {index_2 point 41 is outside the table (10 to 40): it would be extrapolated}}

test table-6 {a point that is no number fails} {
    list [failure {zilk::table::bilinear $table nan 20}] [failure {zilk::table::bilinear $table 2 x}]
} {{index_1 point "nan" is not a number} {index_2 point "x" is not a number}}

test table-7 {garbled tables fail} {
    list [failure {zilk::table::check {index_1 {1 2} index_2 {1 2}}}] \
        [failure {zilk::table::check {index_1 {1} index_2 {1 2} values {{1 2}}}}] \
        [failure {zilk::table::check {index_1 {2 1} index_2 {1 2} values {{1 2} {3 4}}}}] \
        [failure {zilk::table::check {index_1 {1 2} index_2 {1 2} values {{1 2}}}}] \
        [failure {zilk::table::check {index_1 {1 2} index_2 {1 2} values {{1 2} {3}}}}] \
        [failure {zilk::table::check {index_1 {1 2} index_2 {1 2} values {{1 2} {3 inf}}}}]
} {{table has no values} {index_1 has 1 points, a table needs 2 or more} {index_1 does not rise at 1} {1 rows of values for 2 index_1 points} {row 2 has 1 values for 2 index_2 points} {row 2: value "inf" is not a number}}

cleanupTests
