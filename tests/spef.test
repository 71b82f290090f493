package require tcltest
namespace import ::tcltest::*
::tcltest::configure -tmpdir [file normalize [file join [file dirname [info script]] .. build tests [file rootname [file tail [info script]]]]]
file mkdir [::tcltest::temporaryDirectory]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require zilk::spef
set cases [file join $here cases spef]
set scratch [file join [temporaryDirectory] work]
file delete -force $scratch
file mkdir $scratch
set ns_header [::zilk::liberty::read_header [file join $here cases sta inverter.lib]]
set ps_header [::zilk::liberty::read_header [file join $here cases sta inverter_ps.lib]]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Units
test spef-1 {inverter.lib in ns, pF and kohm gives 1 NS, 1 PF and 1 KOHM} {
    lmap {quantity unit} [::zilk::spef::units $ns_header] {list $quantity [dict get $unit count] [dict get $unit name] [dict get $unit si]}
} {{time 1 NS 1e-9} {capacitance 1 PF 1e-12} {resistance 1 KOHM 1000.0}}
test spef-1b {inverter_ps.lib in ps and fF keeps the 1kohm resistance of inverter.lib} {
    lmap {quantity unit} [::zilk::spef::units $ps_header] {list $quantity [dict get $unit count] [dict get $unit name]}
} {{time 1 PS} {capacitance 1 FF} {resistance 1 KOHM}}
test spef-1c {a header with no pulling_resistance_unit fails} -body {
    ::zilk::spef::units [::zilk::liberty::read_header [file join $cases no_resistance_unit.lib]]
} -returnCodes error -errorCode {ZILK SPEF UNIT} -match glob \
    -result {*no_resistance_unit.lib: library no_ohm gives no resistance unit, and the SPEF takes its units from it}

# Writing a ladder of two segments, unequal values
set resistances {100 300}
set capacitances {1e-15 2e-15 4e-15}
test spef-2 {the ladder in inverter.lib's units: kohm and pF, node 0 the driver pin, node 2 the load pin} {
    slurp [::zilk::spef::write [file join $scratch ns.spef] top A Y $resistances $capacitances $ns_header]
} {*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR "zilk"
*PROGRAM "zilk wires"
*VERSION "1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET w 0.007
*CONN
*I driver:Y O
*I load:A I
*CAP
1 driver:Y 0.001
2 w:1 0.002
3 load:A 0.004
*RES
1 driver:Y w:1 0.1
2 w:1 load:A 0.3
*END
}
test spef-2b {the same ladder in inverter_ps.lib's units: fF, and kohm as that file gives} {
    set text [slurp [::zilk::spef::write [file join $scratch ps.spef] top A Y $resistances $capacitances $ps_header]]
    regexp -all -inline -line {^(?:\*[TCR]_UNIT|\*D_NET|\d ).*$} $text
} {{*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 KOHM} {*D_NET w 7} {1 driver:Y 1} {2 w:1 2} {3 load:A 4} {1 driver:Y w:1 0.1} {2 w:1 load:A 0.3}}
test spef-2c {both read back as 400 ohm and 7 fF, the total equal, 2 resistors and 3 capacitors} {
    lmap name {ns ps} {
        set net [dict get [::zilk::spef::read [file join $scratch $name.spef]] w]
        list [format %.6g [dict get $net resistance]] [format %.6g [dict get $net capacitance]] \
            [format %.6g [dict get $net total]] [dict get $net resistors] [dict get $net capacitors]
    }
} {{400 7e-15 7e-15 2 3} {400 7e-15 7e-15 2 3}}

# Ladders refused
test spef-3 {lists of mismatched lengths fail} {
    lmap {rs cs} {{100 300} {1e-15 2e-15} {100} {1e-15 2e-15 4e-15} {} {1e-15}} {
        catch {::zilk::spef::write [file join $scratch bad.spef] top A Y $rs $cs $ns_header} message options
        list [dict get $options -errorcode] $message
    }
} {{{ZILK SPEF} {a ladder needs 1 or more resistances and one capacitance more, not 2 and 2}} {{ZILK SPEF} {a ladder needs 1 or more resistances and one capacitance more, not 1 and 3}} {{ZILK SPEF} {a ladder needs 1 or more resistances and one capacitance more, not 0 and 1}}}
test spef-3b {a negative or non-numeric value fails, and no file is written} {
    set outcomes [lmap {rs cs} {{100 -300} {1e-15 2e-15 4e-15} {100 300} {1e-15 abc 4e-15} {100 Inf} {1e-15 2e-15 4e-15}} {
        catch {::zilk::spef::write [file join $scratch refused.spef] top A Y $rs $cs $ns_header} message options
        list [dict get $options -errorcode] $message
    }]
    lappend outcomes [file exists [file join $scratch refused.spef]]
} {{{ZILK SPEF} {ladder value "-300" is not a number of 0 or more}} {{ZILK SPEF} {ladder value "abc" is not a number of 0 or more}} {{ZILK SPEF} {ladder value "Inf" is not a number of 0 or more}} 0}
test spef-3c {a module name that is no identifier fails} -body {
    ::zilk::spef::write [file join $scratch bad.spef] {top 1} A Y $resistances $capacitances $ns_header
} -returnCodes error -errorCode {ZILK SPEF NAME} -result {module "top 1" is no plain identifier}

# The netlist
test spef-4 {driver to net w to load, in to out} {
    slurp [::zilk::spef::netlist [file join $scratch wire.v] top demo_inv A Y]
} {module top (in, out);
  input in;
  output out;
  wire w;
  demo_inv driver (.A(in), .Y(w));
  demo_inv load (.A(w), .Y(out));
endmodule
}
test spef-4b {a cell or pin name that is no identifier fails} {
    lmap {cell input output} {{demo inv} A Y demo_inv A(B) Y demo_inv A {}} {
        catch {::zilk::spef::netlist [file join $scratch bad.v] top $cell $input $output} message options
        list [dict get $options -errorcode] $message
    }
} {{{ZILK SPEF NAME} {cell "demo inv" is no plain identifier}} {{ZILK SPEF NAME} {input pin "A(B)" is no plain identifier}} {{ZILK SPEF NAME} {output pin "" is no plain identifier}}}

# Reading garbled SPEF: each fails naming the file and the line
set garbled {
    no_end {:20: net w has no *END before the end of the file}
    net_twice {:22: net w is given twice}
    res_three_fields {:19: cannot read "2 w:1 0.3"}
    cap_word {:16: cannot read "3 load:A 4fF"}
    unknown_unit {:6: bad unit line "*C_UNIT 1 NF"}
    no_c_unit {:8: no *C_UNIT before the first net}
    late_header {:21: header line "*DIVIDER /" after the first net}
}
set number 0
foreach {name problem} $garbled {
    test spef-5.[incr number] "reading $name.spef fails" -body {
        ::zilk::spef::read [file join $cases $name.spef]
    } -returnCodes error -errorCode {ZILK SPEF READ} -result [file join $cases $name.spef]$problem
}
test spef-5b {a missing file fails} -body {
    ::zilk::spef::read [file join $cases no_such.spef]
} -returnCodes error -errorCode {ZILK SPEF READ} -match glob -result {*/cases/spef/no_such.spef: cannot read the SPEF}

# Connection of every node to the driving pin
proc ladder_net {pairs {pins {{driver:Y O} {load:A I}}}} {
    dict create pins $pins nodes [lsort -unique [concat {*}$pairs]] pairs $pairs
}
test spef-6 {a ladder whose every node and pin hangs from the driving pin has nothing unreached} {
    ::zilk::spef::unreached [ladder_net {{driver:Y w:1} {w:1 load:A}}]
} {}
test spef-6b {a resistor to a node of no path leaves it and the load pin unreached} {
    ::zilk::spef::unreached [ladder_net {{driver:Y w:1} {w:2 load:A}}]
} {load:A w:2}
test spef-6c {no driving pin, or two, is a problem} {
    list [::zilk::spef::unreached [ladder_net {{driver:Y load:A}} {{load:A I}}]] \
        [::zilk::spef::unreached [ladder_net {{driver:Y load:A}} {{driver:Y O} {load:A O}}]]
} {{{0 driving pins, not one}} {{2 driving pins, not one}}}
test spef-6d {read gives the pins, capacitor nodes and resistor pairs that unreached walks} {
    set path [::zilk::spef::write [file join $scratch walk.spef] zilk_wire A Y {100 300} {1e-15 2e-15 4e-15} $ns_header]
    set net [dict get [::zilk::spef::read $path] w]
    list [dict get $net pins] [dict get $net nodes] [dict get $net pairs] [::zilk::spef::unreached $net]
} {{{driver:Y O} {load:A I}} {driver:Y w:1 load:A} {{driver:Y w:1} {w:1 load:A}} {}}

file delete -force $scratch
cleanupTests
