package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {kits lef} { package require zilk::$stage }

proc case {name} {
    file join $::here cases lef $name
}

# Wire values to four significant digits, in ohm/um and fF/um
proc wire {layers name} {
    set layer [::zilk::lef::layer $layers $name]
    list [format %.4g [dict get $layer r_ohm_per_um]] [format %.4g [expr {[dict get $layer c_f_per_um] * 1e15}]]
}

# Kit tech LEFs
test kit-1 {sky130 routing layers in file order} {
    set layers [::zilk::lef::layers [dict get [::zilk::kits::get sky130] techlef]]
    lmap layer $layers {dict get $layer layer}
} {li1 met1 met2 met3 met4 met5}
test kit-2 {sky130 met1 matches the hand calculation} {
    wire [::zilk::lef::layers [dict get [::zilk::kits::get sky130] techlef]] met1
} {0.8929 0.08474}
test kit-3 {sky130 li1 resistance is RPERSQ over WIDTH} {
    set layer [::zilk::lef::layer [::zilk::lef::layers [dict get [::zilk::kits::get sky130] techlef]] li1]
    list [dict get $layer line] [dict get $layer width_um] [dict get $layer rpersq] [format %.4g [dict get $layer r_ohm_per_um]]
} {64 0.17 12.8 75.29}
test kit-4 {sg13g2 routing layers in file order} {
    set layers [::zilk::lef::layers [dict get [::zilk::kits::get ihp-sg13g2] techlef]]
    lmap layer $layers {dict get $layer layer}
} {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
test kit-5 {sg13g2 Metal1 matches the hand calculation} {
    wire [::zilk::lef::layers [dict get [::zilk::kits::get ihp-sg13g2] techlef]] Metal1
} {0.8438 0.06878}
test kit-6 {sg13g2 TopMetal2 keeps its own values after the via definitions} {
    set layers [::zilk::lef::layers [dict get [::zilk::kits::get ihp-sg13g2] techlef]]
    set layer [::zilk::lef::layer $layers TopMetal2]
    concat [dict get $layer width_um] [dict get $layer rpersq] [wire $layers TopMetal2]
} {2.0 0.0145 0.00725 0.09006}

test kit-7 {sky130 spacing and direction of every routing layer} {
    lmap layer [::zilk::lef::layers [dict get [::zilk::kits::get sky130] techlef]] {
        list [dict get $layer layer] [dict get $layer spacing_um] [dict get $layer direction]
    }
} {{li1 0.17 VERTICAL} {met1 0.14 HORIZONTAL} {met2 0.14 VERTICAL} {met3 0.3 HORIZONTAL} {met4 0.3 VERTICAL} {met5 1.6 HORIZONTAL}}
test kit-8 {sg13g2 spacing and direction of every routing layer} {
    lmap layer [::zilk::lef::layers [dict get [::zilk::kits::get ihp-sg13g2] techlef]] {
        list [dict get $layer layer] [dict get $layer spacing_um] [dict get $layer direction]
    }
} {{Metal1 0.18 HORIZONTAL} {Metal2 0.21 VERTICAL} {Metal3 0.21 HORIZONTAL} {Metal4 0.21 VERTICAL} {Metal5 0.21 HORIZONTAL} {TopMetal1 1.64 VERTICAL} {TopMetal2 2.0 HORIZONTAL}}
test kit-9 {database units of both tech LEFs} {
    lmap kit {sky130 ihp-sg13g2} {::zilk::lef::database [dict get [::zilk::kits::get $kit] techlef]}
} {1000 1000}

# Small cases
test case-1 {cut layers, vias and a nondefault rule leave the routing layers alone} {
    set layers [::zilk::lef::layers [case outside.lef]]
    set met1 [::zilk::lef::layer $layers met1]
    list [lmap layer $layers {dict get $layer layer}] [dict get $met1 width_um] [dict get $met1 rpersq] [wire $layers met2]
} {{met1 met2} 0.14 0.125 {0.8929 0.07789}}
test case-2 {SPACINGTABLE rows are not the layer WIDTH} {
    set layers [::zilk::lef::layers [case spacing.lef]]
    lmap layer $layers {dict get $layer width_um}
} {0.14 0.2}
test case-3 {a statement can span lines} {
    wire [::zilk::lef::layers [case spacing.lef]] met1
} {0.8929 0.08474}
test case-4 {comments and quoted strings hide their WIDTH} {
    set layer [lindex [::zilk::lef::layers [case comment.lef]] 0]
    list [dict get $layer width_um] [dict get $layer rpersq]
} {0.14 0.125}
test case-5 {each layer carries its line and every key} {
    set layer [lindex [::zilk::lef::layers [case outside.lef]] 1]
    list [dict keys $layer] [dict get $layer line]
} {{layer line width_um rpersq cpersqdist edgecapacitance r_ohm_per_um c_f_per_um spacing_um direction} 29}

test case-6 {spacing from a SPACINGTABLE alone, first WIDTH row} {
    lmap layer [::zilk::lef::layers [case spacing.lef]] {dict get $layer spacing_um}
} {0.14 0.21}
test case-7 {spacing is the larger of SPACING and the table, in both orders} {
    set layers [::zilk::lef::layers [case spacing_rules.lef]]
    lmap name {plain_larger table_larger} {dict get [::zilk::lef::layer $layers $name] spacing_um}
} {0.3 0.25}
test case-8 {SPACING with further keywords is passed over, and the larger plain one is taken} {
    dict get [::zilk::lef::layer [::zilk::lef::layers [case spacing_rules.lef]] keywords] spacing_um
} 0.14
test case-9 {the last column of the first WIDTH row is the spacing} {
    dict get [::zilk::lef::layer [::zilk::lef::layers [case spacing_rules.lef]] last_column] spacing_um
} 0.2
test case-10 {no SPACING, no PARALLELRUNLENGTH table and no DIRECTION give empty values} {
    set layer [::zilk::lef::layer [::zilk::lef::layers [case spacing_rules.lef]] bare]
    list [dict get $layer spacing_um] [dict get $layer direction]
} {{} {}}
test case-11 {direction in upper case, as given or not} {
    lmap layer [lrange [::zilk::lef::layers [case spacing_rules.lef]] 0 1] {dict get $layer direction}
} {HORIZONTAL VERTICAL}
test case-12 {database units of a small LEF} {
    ::zilk::lef::database [case outside.lef]
} 1000

# Failures
test error-1 {a missing file fails} -body {
    ::zilk::lef::layers [case no_such.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*no_such.lef: cannot read the LEF}
test error-2 {a LEF without routing layers fails} -body {
    ::zilk::lef::layers [case no_routing.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*no_routing.lef: no ROUTING layer}
test error-3 {asking for a layer the LEF lacks fails} -body {
    ::zilk::lef::layer [::zilk::lef::layers [case outside.lef]] met3
} -returnCodes error -errorCode {ZILK LEF} -result {no routing layer met3, only met1, met2}
test error-4 {a routing layer without RPERSQ fails} -body {
    ::zilk::lef::layers [case no_rpersq.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*no_rpersq.lef:3: routing LAYER met1 has no RESISTANCE RPERSQ}
test error-5 {a routing layer without WIDTH fails} -body {
    ::zilk::lef::layers [case no_width.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*no_width.lef:3: routing LAYER met1 has no WIDTH}
test error-6 {a garbled number fails with its line} -body {
    ::zilk::lef::layers [case garbled.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*garbled.lef:6: garbled RESISTANCE RPERSQ "0.1x5" in LAYER met1}
test error-7 {a key given twice fails} -body {
    ::zilk::lef::layers [case twice.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*twice.lef:9: second EDGECAPACITANCE in LAYER met1}
test error-8 {a LAYER without END before the next LAYER fails} -body {
    ::zilk::lef::layers [case no_end.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*no_end.lef:3: LAYER met1 has no END met1 before line 11}
test error-9 {a LAYER without END at the end of the file fails} -body {
    ::zilk::lef::layers [case no_end_file.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*no_end_file.lef:3: LAYER met1 has no END met1}
test error-10 {a UNITS factor other than 1 fails} -body {
    ::zilk::lef::layers [case units.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*units.lef:4: UNITS CAPACITANCE PICOFARADS 10 is not handled, only 1 is}
test error-11 {a WIDTH of zero fails} -body {
    ::zilk::lef::layers [case zero_width.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*zero_width.lef:3: WIDTH of LAYER met1 is not above zero}
test error-12 {a routing layer defined twice fails} -body {
    ::zilk::lef::layers [case same_layer.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*same_layer.lef:11: second routing LAYER met1}

test error-13 {a garbled plain SPACING fails} -body {
    ::zilk::lef::layers [case spacing_garbled.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*spacing_garbled.lef:6: garbled SPACING "0.1x" in LAYER met1}
test error-14 {a SPACINGTABLE row short of a run length fails} -body {
    ::zilk::lef::layers [case spacing_table_short.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*spacing_table_short.lef:6: garbled SPACINGTABLE PARALLELRUNLENGTH "0 1.0 WIDTH 0 0.14" in LAYER met1}
test error-15 {a diagonal DIRECTION fails} -body {
    ::zilk::lef::layers [case direction_diagonal.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*direction_diagonal.lef:6: DIRECTION "DIAG45" in LAYER met1 is not HORIZONTAL or VERTICAL}
test error-16 {a second DIRECTION fails} -body {
    ::zilk::lef::layers [case direction_twice.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*direction_twice.lef:7: second DIRECTION in LAYER met1}
test error-17 {a LEF without UNITS has no database units} -body {
    ::zilk::lef::database [case spacing.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*spacing.lef: no UNITS DATABASE MICRONS}
test error-18 {UNITS without DATABASE MICRONS fail} -body {
    ::zilk::lef::database [case units.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*units.lef: no UNITS DATABASE MICRONS}
test error-19 {database units that are no whole number fail} -body {
    ::zilk::lef::database [case database_garbled.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*database_garbled.lef:4: garbled UNITS DATABASE MICRONS "1000.5"}
test error-20 {a second DATABASE MICRONS fails} -body {
    ::zilk::lef::database [case database_twice.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*database_twice.lef:5: second UNITS DATABASE MICRONS, the first on line 4}
test error-21 {database units of a missing file fail} -body {
    ::zilk::lef::database [case no_such.lef]
} -returnCodes error -errorCode {ZILK LEF} -match glob -result {*no_such.lef: cannot read the LEF}

cleanupTests
