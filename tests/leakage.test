package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::leakage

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

cleanupTests
