package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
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


# A coupled wire of two segments, unequal values: ground, coupling to each
# neighbour, and the neighbours' own ground
set grounds {1e-15 2e-15 3e-15}
set couplings {4e-15 5e-15 6e-15}
set outer {7e-15 8e-15 9e-15}
test spef-7 {the coupled SPEF holds w, a and b, each coupling capacitor under both of its nets} {
    set text [slurp [::zilk::spef::write_coupled [file join $scratch coupled.spef] top A Y $resistances $grounds $couplings $outer $ns_header]]
    list [regexp -all -inline -line {^\*D_NET.*$} $text] [regexp -all -inline -line {^\d+ \S+ \S+ 0\.00[4-6]$} $text]
} {{{*D_NET w 0.036} {*D_NET a 0.039} {*D_NET b 0.039}} {{4 driver:Y a_driver:Y 0.004} {5 w:1 a:1 0.005} {6 load:A a_load:A 0.006} {7 driver:Y b_driver:Y 0.004} {8 w:1 b:1 0.005} {9 load:A b_load:A 0.006} {4 a_driver:Y driver:Y 0.004} {5 a:1 w:1 0.005} {6 a_load:A load:A 0.006} {4 b_driver:Y driver:Y 0.004} {5 b:1 w:1 0.005} {6 b_load:A load:A 0.006}}}
test spef-7b {read back, w has 6 fF to ground, 30 fF of coupling in 6 capacitors and the total of both; a has 24 fF to ground} {
    set nets [::zilk::spef::read [file join $scratch coupled.spef]]
    set w [dict get $nets w]
    list [dict keys $nets] [format %.4g [dict get $w capacitance]] [format %.4g [dict get $w coupling]] [dict get $w couplers] \
        [format %.4g [dict get $w total]] [dict get $w capacitors] [format %.4g [dict get $w resistance]] \
        [format %.4g [dict get $nets a capacitance]] [lindex [dict get $w couplings] 4] [::zilk::spef::unreached [dict get $nets b]]
} {{w a b} 6e-15 3e-14 6 3.6e-14 3 400 2.4e-14 {w:1 b:1 5e-15} {}}
test spef-7c {lists of the wrong length, no resistance and a negative coupling fail} {
    lmap arguments [list [list {100 300} {1e-15 2e-15} $couplings $outer] [list {100 300} $grounds $couplings {1e-15}] \
            [list {} {1e-15} {1e-15} {1e-15}] [list {100 300} $grounds {4e-15 -5e-15 6e-15} $outer]] {
        catch {::zilk::spef::write_coupled [file join $scratch bad.spef] top A Y {*}$arguments $ns_header} message
        set message
    }
} {{a ladder of 2 resistances needs 3 ground capacitances, not 2} {a ladder of 2 resistances needs 3 neighbour ground capacitances, not 1} {a ladder needs 1 or more resistances, not 0} {ladder value "-5e-15" is not a number of 0 or more}}
test spef-8 {the coupled netlist holds each neighbour net with a driver and a load of its own} {
    slurp [::zilk::spef::coupled_netlist [file join $scratch coupled.v] top inv A Y]
} {module top (in, out, a_in, a_out, b_in, b_out);
  input in, a_in, b_in;
  output out, a_out, b_out;
  wire w, a, b;
  inv driver (.A(in), .Y(w));
  inv load (.A(w), .Y(out));
  inv a_driver (.A(a_in), .Y(a));
  inv a_load (.A(a), .Y(a_out));
  inv b_driver (.A(b_in), .Y(b));
  inv b_load (.A(b), .Y(b_out));
endmodule
}
test spef-8b {the Verilog reader gives every net and the net of each instance pin, for both netlists} {
    set coupled [::zilk::spef::verilog [file join $scratch coupled.v]]
    set lone [::zilk::spef::verilog [::zilk::spef::netlist [file join $scratch lone.v] top inv A Y]]
    list [dict get $coupled nets] [dict get $coupled pins b_driver:Y] [dict size [dict get $coupled pins]] \
        [dict get $lone nets] [dict get $lone pins]
} {{in a_in b_in out a_out b_out w a b} b 12 {in out w} {driver:A in driver:Y w load:A w load:Y out}}
test spef-8c {a netlist with a pin on an undeclared net, a line it can't read, no endmodule, or no file fails} {
    set results {}
    foreach {name text} {
        undeclared "module top (in, out);\n  input in;\n  output out;\n  inv driver (.A(in), .Y(w));\nendmodule"
        garbled "module top (in, out);\n  input in;\n  assign out = in;\nendmodule"
        open "module top (in, out);\n  input in;\n  output out;"
    } {
        set path [file join $scratch $name.v]
        set channel [open $path w]
        puts $channel $text
        close $channel
        catch {::zilk::spef::verilog $path} message
        lappend results [string map [list $scratch/ ""] $message]
    }
    catch {::zilk::spef::verilog [file join $scratch no_such.v]} message
    lappend results [string map [list $scratch/ ""] $message]
} {{undeclared.v:4: driver pin Y is on w, which is not declared} {garbled.v:3: cannot read "assign out = in;"} {open.v: no endmodule} {no_such.v: cannot read the netlist}}
test spef-8d {a coupling capacitor whose value is no number can't be read} -body {
    set path [file join $scratch coupled_word.spef]
    set channel [open $path w]
    puts -nonewline $channel [string map {"5 w:1 a:1 0.005" "5 w:1 a:1 5fF"} [slurp [file join $scratch coupled.spef]]]
    close $channel
    ::zilk::spef::read $path
} -returnCodes error -match glob -result {*coupled_word.spef:*: cannot read "5 w:1 a:1 5fF"}

file delete -force $scratch
cleanupTests
