package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require zilk::sta
package require zilk::table
package require zilk::spef
set cases [file join $here cases sta]
set scratch [file join [temporaryDirectory] work]
file delete -force $scratch
file mkdir $scratch
set inverter [file join $cases inverter.lib]
set chain_script $::zilk::sta::script
set wire_script $::zilk::sta::wire_script

# Tables and pin capacitances of the made-up inverter, as the file gives them
proc inverter_data {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp {index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} $text -> index_1 index_2
    set data [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        regexp [format {%s \(demo_delay\) \{\s*values \(([^)]*)\);} $name] $text -> body
        set rows [lmap {-> row} [regexp -all -inline {"([^"]*)"} $body] {split [string map {" " ""} $row] ,}]
        dict set data $name [::zilk::table::check [dict create index_1 [split [string map {" " ""} $index_1] ,] \
            index_2 [split [string map {" " ""} $index_2] ,] values $rows]]
    }
    foreach edge {rise fall} {
        regexp "${edge}_capacitance : (\[0-9.\]+);" $text -> capacitance
        dict set data ${edge}_capacitance $capacitance
    }
    return $data
}
set data [inverter_data $inverter]

proc opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

# Arrival in ns at the end of a chain of STAGES inverters by hand, from an
# input EDGE with SLEW ns into LOAD pF. With SWAP set, every lookup takes
# the table and pin capacitance of the other edge.
proc by_hand {data edge slew load stages {swap 0}} {
    set arrival 0.0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set edge [opposite $edge]
        set table_edge [expr {$swap ? [opposite $edge] : $edge}]
        set capacitance [expr {$stage == $stages ? $load : [dict get $data ${table_edge}_capacitance]}]
        set arrival [expr {$arrival + [::zilk::table::bilinear [dict get $data cell_$table_edge] $slew $capacitance]}]
        set slew [::zilk::table::bilinear [dict get $data ${table_edge}_transition] $slew $capacitance]
    }
    return $arrival
}

# The same with each stage driving its fanout of FANOUTS in input pins,
# the last stage with LOAD pF beside them
proc by_hand_fanout {data edge slew load fanouts} {
    set arrival 0.0
    set stage 0
    foreach fanout $fanouts {
        incr stage
        set edge [opposite $edge]
        set capacitance [expr {$fanout * [dict get $data ${edge}_capacitance] + ($stage == [llength $fanouts] ? $load : 0)}]
        set arrival [expr {$arrival + [::zilk::table::bilinear [dict get $data cell_$edge] $slew $capacitance]}]
        set slew [::zilk::table::bilinear [dict get $data ${edge}_transition] $slew $capacitance]
    }
    return $arrival
}

proc deviation {seconds ns} {
    return [expr {abs($seconds * 1e9 / $ns - 1)}]
}

# Input slew and output load off the grid in both axes
set slew 0.07
set load 0.037
set two [::zilk::sta::chain $inverter demo_inv A Y 2 [expr {$slew * 1e-9}] [expr {$load * 1e-12}] [file join $scratch two]]

# Two stages of the made-up inverter
test sta-1 {two stages: OpenSTA agrees with the hand figure within 0.1 % on both edges, the output edge that of the input} {
    lmap edge {rise fall} {
        list [dict get $two $edge edge] [expr {[deviation [dict get $two $edge seconds] [by_hand $data $edge $slew $load 2]] < 0.001}]
    }
} {{rise 1} {fall 1}}
test sta-1b {two stages: the hand figure with rise and fall swapped is more than 5 % off, so the test can tell} {
    lmap edge {rise fall} {
        expr {[deviation [dict get $two $edge seconds] [by_hand $data $edge $slew $load 2 1]] > 0.05}
    }
} {1 1}
test sta-1c {the intermediate transition lies inside the table, off its grid} {
    lmap edge {rise fall} {
        set transition [::zilk::table::bilinear [dict get $data [opposite $edge]_transition] $slew \
            [dict get $data [opposite $edge]_capacitance]]
        expr {$transition > 0.01 && $transition < 0.1}
    }
} {1 1}
test sta-2 {one stage: the output edge is the opposite of the input edge, and the delay is the table's} {
    set one [::zilk::sta::chain $inverter demo_inv A Y 1 [expr {$slew * 1e-9}] [expr {$load * 1e-12}] [file join $scratch one]]
    lmap edge {rise fall} {
        list [dict get $one $edge edge] [expr {[deviation [dict get $one $edge seconds] [by_hand $data $edge $slew $load 1]] < 0.001}]
    }
} {{fall 1} {rise 1}}
test sta-3 {the same library in ps and fF gives the same arrivals, so the script's units hold against the library's} {
    set scaled [::zilk::sta::chain [file join $cases inverter_ps.lib] demo_inv A Y 2 [expr {$slew * 1e-9}] \
        [expr {$load * 1e-12}] [file join $scratch scaled]]
    lmap edge {rise fall} {
        list [dict get $scaled $edge edge] \
            [expr {abs([dict get $scaled $edge seconds] / [dict get $two $edge seconds] - 1) < 1e-6}]
    }
} {{rise 1} {fall 1}}
test sta-4 {the netlist and the log stay in the run folder} {
    set folder [file join $scratch two]
    set channel [open [file join $folder sta.log]]
    set text [read $channel]
    close $channel
    list [file exists [file join $folder chain.v]] [regexp -all -line {^from_(rise|fall)_(ns|edge) = } $text]
} {1 4}

# The netlist
test sta-5 {three stages chain in to out through two wires} {
    set path [::zilk::sta::chain_netlist [file join $scratch three.v] demo_inv A Y 3]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} {module zilk_chain (in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  demo_inv stage1 (.A(in), .Y(n1));
  demo_inv stage2 (.A(n1), .Y(n2));
  demo_inv stage3 (.A(n2), .Y(out));
endmodule
}
test sta-5b {one stage has no wire} {
    set path [::zilk::sta::chain_netlist [file join $scratch single.v] demo_inv A Y 1]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -all {wire|stage\d} $text
} 1
test sta-6 {0 stages, a negative count or a word fails} {
    lmap stages {0 -1 two 1.5} {
        list [catch {::zilk::sta::chain_netlist [file join $scratch none.v] demo_inv A Y $stages} message] $message
    }
} {{1 {a chain needs 1 or more stages, not "0"}} {1 {a chain needs 1 or more stages, not "-1"}} {1 {a chain needs 1 or more stages, not "two"}} {1 {a chain needs 1 or more stages, not "1.5"}}}
test sta-6b {0 stages fails the run before OpenSTA, and leaves the run folder alone} -body {
    set folder [file join $scratch two]
    list [catch {::zilk::sta::chain $inverter demo_inv A Y 0 70e-12 37e-15 $folder} message] $message \
        [file exists [file join $folder sta.log]]
} -result {1 {a chain needs 1 or more stages, not "0"} 1}
test sta-6c {a cell or pin name that is no plain identifier fails} {
    lmap {cell input output} {{demo inv} A Y demo_inv A(B) Y demo_inv A {}} {
        catch {::zilk::sta::chain_netlist [file join $scratch bad.v] $cell $input $output 2} message
        set message
    }
} {{cell "demo inv" is no plain Verilog identifier} {input pin "A(B)" is no plain Verilog identifier} {output pin "" is no plain Verilog identifier}}

# Fanouts
proc netlist_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
test sta-25 {fanouts 3 and 2: each stage drives the next stage or the port, and its loads with their outputs open} {
    netlist_text [::zilk::sta::chain_netlist [file join $scratch fanout.v] demo_inv A Y 2 {3 2}]
} {module zilk_chain (in, out);
  input in;
  output out;
  wire n1;
  demo_inv stage1 (.A(in), .Y(n1));
  demo_inv load1_1 (.A(n1), .Y());
  demo_inv load1_2 (.A(n1), .Y());
  demo_inv stage2 (.A(n1), .Y(out));
  demo_inv load2_1 (.A(out), .Y());
  demo_inv load2_2 (.A(out), .Y());
endmodule
}
test sta-25b {no fanouts gives the chain without loads, and fanouts of 1 add one load at the last stage only} {
    set plain [netlist_text [::zilk::sta::chain_netlist [file join $scratch plain.v] demo_inv A Y 3]]
    set empty [netlist_text [::zilk::sta::chain_netlist [file join $scratch empty.v] demo_inv A Y 3 {}]]
    set ones [netlist_text [::zilk::sta::chain_netlist [file join $scratch ones.v] demo_inv A Y 3 {1 1 1}]]
    list [regexp -all {load} $plain] [expr {$plain eq $empty}] \
        [expr {[string map [list "  demo_inv load3_1 (.A(out), .Y());\n" ""] $ones] eq $plain}]
} {0 1 1}
test sta-25c {a fanout of 0, below it or not a count, or a list of another length than the stages fails} {
    lmap fanouts [list {2 0} {-1 2} {2 two} {2 1.5} {2 0x2} 2 {2 2 2} "2 \"3"] {
        catch {::zilk::sta::chain_netlist [file join $scratch bad_fanout.v] demo_inv A Y 2 $fanouts} message
        set message
    }
} {{stage 2: fanout "0" is no count of 1 or more} {stage 1: fanout "-1" is no count of 1 or more} {stage 2: fanout "two" is no count of 1 or more} {stage 2: fanout "1.5" is no count of 1 or more} {stage 2: fanout "0x2" is no count of 1 or more} {a chain of 2 stages needs 2 fanouts, not 1 (2)} {a chain of 2 stages needs 2 fanouts, not 3 (2 2 2)} {fanouts "2 "3" are no list}}
test sta-25d {a bad fanout fails the run before OpenSTA, and leaves the run folder alone} -body {
    set folder [file join $scratch two]
    list [catch {::zilk::sta::chain $inverter demo_inv A Y 2 70e-12 37e-15 $folder {2 0}} message] $message \
        [file exists [file join $folder sta.log]]
} -result {1 {stage 2: fanout "0" is no count of 1 or more} 1}
test sta-26 {fanouts 3 and 2 with a port load: OpenSTA agrees with the hand figure of N pins a stage within 0.1 %, and is over 5 % off the chain without loads} {
    set port 0.01
    set fanned [::zilk::sta::chain $inverter demo_inv A Y 2 [expr {$slew * 1e-9}] [expr {$port * 1e-12}] \
        [file join $scratch fanned] {3 2}]
    lmap edge {rise fall} {
        set seconds [dict get $fanned $edge seconds]
        list [dict get $fanned $edge edge] [expr {[deviation $seconds [by_hand_fanout $data $edge $slew $port {3 2}]] < 0.001}] \
            [expr {[deviation $seconds [by_hand $data $edge $slew $port 2]] > 0.05}]
    }
} {{rise 1 1} {fall 1 1}}

# Runs that fail
test sta-7 {a library on which OpenSTA warns fails, quoting the warning} -body {
    ::zilk::sta::chain [file join $cases short_row.lib] demo_inv A Y 2 70e-12 37e-15 [file join $scratch short_row]
} -returnCodes error -errorCode {ZILK STA} -match glob \
    -result {OpenSTA on 2 of demo_inv from *short_row.lib: log line 1: "Warning 1259: *short_row.lib line 60, cell_fall row has 2 columns but axis has 3." (log *sta.log)}
test sta-7b {a warning on the library and one on the netlist: the first is quoted, the second counted} -body {
    ::zilk::sta::chain [file join $cases short_row.lib] demo_nand2 A Y 2 70e-12 37e-15 [file join $scratch short_row]
} -returnCodes error -errorCode {ZILK STA} -match glob \
    -result {OpenSTA on 2 of demo_nand2 from *short_row.lib: log line 1: "Warning 1259: *short_row.lib line 60, cell_fall row has 2 columns but axis has 3." and 1 more warning or error lines (log *sta.log)}
test sta-8 {a missing library fails} -body {
    ::zilk::sta::chain [file join $cases no_such.lib] demo_inv A Y 2 70e-12 37e-15 [file join $scratch missing]
} -returnCodes error -errorCode {ZILK STA} -match glob -result {library *no_such.lib: no such file}
test sta-8a {a folder in place of the library fails} -body {
    ::zilk::sta::chain $cases demo_inv A Y 2 70e-12 37e-15 [file join $scratch folder]
} -returnCodes error -errorCode {ZILK STA} -match glob -result {library *cases/sta: not a readable file}
test sta-8b {a garbled library fails on OpenSTA's exit status and its error} -body {
    ::zilk::sta::chain [file join $here cases liberty unbalanced_brace.lib] demo_inv A Y 2 70e-12 37e-15 [file join $scratch garbled]
} -returnCodes error -errorCode {ZILK STA} -match glob -result {OpenSTA on 2 of demo_inv from *unbalanced_brace.lib: OpenSTA exited with status 1; log line 1: "Error*}
test sta-9 {a netlist of a cell the library lacks fails on OpenSTA's warning} -body {
    ::zilk::sta::chain $inverter demo_nand2 A Y 2 70e-12 37e-15 [file join $scratch unknown_cell]
} -returnCodes error -errorCode {ZILK STA} -match glob \
    -result {OpenSTA on 2 of demo_nand2 from *inverter.lib: log line 1: "Warning 198: *chain.v line 5, module demo_nand2 not found. Creating black box for stage1." (log *)}
test sta-9b {a pin the cell lacks fails on OpenSTA's warning} -body {
    ::zilk::sta::chain $inverter demo_inv B Y 1 70e-12 37e-15 [file join $scratch unknown_pin]
} -returnCodes error -errorCode {ZILK STA} -match glob -result {*log line 1: "Warning 201: *chain.v line 4, instance stage1 port B not found."*}
test sta-10 {a script that prints no result line fails} -body {
    set ::zilk::sta::script [file join $cases no_result.tcl]
    ::zilk::sta::chain $inverter demo_inv A Y 2 70e-12 37e-15 [file join $scratch no_result]
} -cleanup {
    set ::zilk::sta::script $chain_script
} -returnCodes error -errorCode {ZILK STA} -match glob -result {OpenSTA on 2 of demo_inv from *: the log holds no from_rise_ns line (log *)}
test sta-10b {a script that prints both results and exits with status 3 fails} -body {
    set ::zilk::sta::script [file join $cases exit_status.tcl]
    ::zilk::sta::chain $inverter demo_inv A Y 2 70e-12 37e-15 [file join $scratch exit_status]
} -cleanup {
    set ::zilk::sta::script $chain_script
} -returnCodes error -errorCode {ZILK STA} -match glob -result {OpenSTA on 2 of demo_inv from *: OpenSTA exited with status 3 (log *)}
test sta-11 {a missing OpenSTA fails} -body {
    set ::zilk::sta::command [file join $scratch no_sta]
    ::zilk::sta::chain $inverter demo_inv A Y 2 70e-12 37e-15 [file join $scratch no_sta_run]
} -cleanup {
    set ::zilk::sta::command sta
} -returnCodes error -errorCode {ZILK STA} -match glob -result {OpenSTA is not found (command "*no_sta")}
test sta-11b {an OpenSTA that crashes fails} -body {
    set ::zilk::sta::command [file join $cases crash.sh]
    ::zilk::sta::chain $inverter demo_inv A Y 2 70e-12 37e-15 [file join $scratch crash]
} -cleanup {
    set ::zilk::sta::command sta
} -returnCodes error -errorCode {ZILK STA} -match glob -result {OpenSTA on 2 of demo_inv from *: OpenSTA was killed by SIGSEGV (log *)}
test sta-12 {a negative or garbled slew or load fails, 0 passes the check} {
    set outcomes {}
    foreach {slew_s load_f} {-1e-12 37e-15 70e-12 -1e-18 fast 37e-15 70e-12 {} NaN 37e-15} {
        catch {::zilk::sta::chain $inverter demo_inv A Y 2 $slew_s $load_f [file join $scratch bad_number]} message
        lappend outcomes $message
    }
    lappend outcomes [catch {::zilk::sta::chain $inverter demo_inv A Y 2 0 0 [file join $scratch zero]}]
} {{input slew "-1e-12" is no number of 0 or more} {load "-1e-18" is no number of 0 or more} {input slew "fast" is no number of 0 or more} {load "" is no number of 0 or more} {input slew "NaN" is no number of 0 or more} 0}

# Reading the results
set printed "from_rise_ns = 0.1434358\nfrom_rise_edge = rise\nfrom_fall_ns = 0.1267936\nfrom_fall_edge = fall\n"
test sta-13 {four result lines give seconds and edges, other lines are passed over} {
    set arrivals [::zilk::sta::results "Startpoint: in\n$printed"]
    lmap edge {rise fall} {
        list $edge [format %.7g [dict get $arrivals $edge seconds]] [dict get $arrivals $edge edge]
    }
} {{rise 1.434358e-10 rise} {fall 1.267936e-10 fall}}
test sta-14 {each missing line fails} {
    lmap line [split [string trim $printed] \n] {
        catch {::zilk::sta::results [string map [list $line\n ""] $printed]} message
        set message
    }
} {{the log holds no from_rise_ns line} {the log holds no from_rise_edge line} {the log holds no from_fall_ns line} {the log holds no from_fall_edge line}}
test sta-15 {a line twice fails, even with the same value} -body {
    ::zilk::sta::results "$printed\nfrom_fall_ns = 0.1267936\n"
} -returnCodes error -errorCode {ZILK STA} -result {the log holds from_fall_ns twice}
test sta-16 {a value that is not a finite number fails} {
    lmap value {abc {} inf nan 1e999 0x10 0.1.2} {
        catch {::zilk::sta::results [string map [list "0.1267936" $value] $printed]} message
        set message
    }
} {{from_fall_ns "abc" is not a number} {from_fall_ns "" is not a number} {from_fall_ns "inf" is not a number} {from_fall_ns "nan" is not a number} {from_fall_ns "1e999" is not a number} {from_fall_ns "0x10" is not a number} {from_fall_ns "0.1.2" is not a number}}
test sta-17 {an edge other than rise or fall fails} -body {
    ::zilk::sta::results [string map {"from_rise_edge = rise" "from_rise_edge = ^"} $printed]
} -returnCodes error -errorCode {ZILK STA} -result {from_rise_edge "^" is neither rise nor fall}
test sta-18 {warning and error lines are quoted with their numbers, other lines are not} {
    ::zilk::report::alarm_lines "from_rise_ns = 0.1\nWarning 198: chain.v line 6, module x not found.\nerror_slew\nError: cannot read file x.lib."
} {{log line 2: "Warning 198: chain.v line 6, module x not found."} {log line 4: "Error: cannot read file x.lib."}}

# Reading the results of the wire script: a made-up log of two wires
set wire_log {Startpoint: in
zilk_out short arnoldi rise rise
zilk_out short arnoldi fall fall
zilk_pin short arnoldi rise 0.112017 0.112017 0.151483
zilk_pin short arnoldi fall 0.086600 0.086600 0.119067
zilk_out short dmp_ceff_elmore rise rise
zilk_out short dmp_ceff_elmore fall fall
zilk_pin short dmp_ceff_elmore rise 0.112017 0.112017 0.151483
zilk_pin short dmp_ceff_elmore fall 0.086600 0.086600 0.119067
zilk_out short sdf rise rise
zilk_out short sdf fall fall
zilk_pin short sdf rise 0.112017 0.112017 0.053600
zilk_pin short sdf fall 0.086600 0.086600 0.047467
zilk_sdf short 5 5 0
zilk_out long arnoldi rise rise
zilk_out long arnoldi fall fall
zilk_pin long arnoldi rise 0.071653 0.065524 0.079488
zilk_pin long arnoldi fall 0.060402 0.053155 0.068642
zilk_out long dmp_ceff_elmore rise rise
zilk_out long dmp_ceff_elmore fall fall
zilk_pin long dmp_ceff_elmore rise 0.071333 0.065185 0.074006
zilk_pin long dmp_ceff_elmore fall 0.060557 0.053250 0.061368
zilk_out long sdf rise rise
zilk_out long sdf fall fall
zilk_pin long sdf rise 0.071333 0.065185 0.053600
zilk_pin long sdf fall 0.060558 0.053250 0.047467
zilk_sdf long 5 4 1
}
test sta-19 {a log of two wires gives edges, seconds and counts, other lines are passed over} {
    set found [::zilk::sta::wire_results $wire_log {short long}]
    list [lsort [dict keys $found]] [dict get $found short sdf out fall] \
        [lmap item {load driver slew} {format %.6g [dict get $found long dmp_ceff_elmore pins fall $item]}] \
        [format %.6g [dict get $found short arnoldi pins rise slew]] [dict get $found long annotation]
} {{long short} fall {6.0557e-11 5.325e-11 6.1368e-11} 1.51483e-10 {total 5 annotated 4 left 1}}
test sta-19b {a missing line fails, naming what it lacks} {
    lmap line {{zilk_pin long arnoldi fall 0.060402 0.053155 0.068642} {zilk_out short sdf rise rise} {zilk_sdf long 5 4 1}} {
        catch {::zilk::sta::wire_results [string map [list $line\n ""] $wire_log] {short long}} message options
        list [dict get $options -errorcode] $message
    }
} {{{ZILK STA} {the log gives no arrival at the load pin's fall of wire long (arnoldi)}} {{ZILK STA} {the log gives no output edge from the input rise of wire short (sdf)}} {{ZILK STA} {the log gives no annotated delay count of wire long}}}
test sta-19c {a line twice fails, even with the same value} -body {
    ::zilk::sta::wire_results "${wire_log}zilk_sdf short 5 5 0\n" {short long}
} -returnCodes error -errorCode {ZILK STA} -result {log line 28: short annotation is given twice}
test sta-19d {a line naming a wire that was not timed fails} -body {
    ::zilk::sta::wire_results $wire_log {short}
} -returnCodes error -errorCode {ZILK STA} -result {log line 15: "zilk_out long arnoldi rise rise" names no wire that was timed}
test sta-19e {a garbled number in a zilk_pin line fails; an empty one leaves the line short} {
    lmap value {abc 1e999 0x10 {}} {
        catch {::zilk::sta::wire_results [string map [list "0.053155 0.068642" "0.053155 $value"] $wire_log] {short long}} message options
        list [dict get $options -errorcode] $message
    }
} {{{ZILK STA} {log line 18: slew "abc" is not a number}} {{ZILK STA} {log line 18: slew "1e999" is not a number}} {{ZILK STA} {log line 18: slew "0x10" is not a number}} {{ZILK STA} {log line 18: cannot read "zilk_pin long arnoldi fall 0.060402 0.053155 "}}}
test sta-19f {an edge other than rise or fall, a label or a kind unknown fails} {
    lmap {from to} {"dmp_ceff_elmore fall fall" "dmp_ceff_elmore fall ^" "zilk_out short sdf" "zilk_out short ccs" "zilk_sdf long" "zilk_slew long"} {
        catch {::zilk::sta::wire_results [string map [list $from $to] $wire_log] {short long}} message options
        list [dict get $options -errorcode] $message
    }
} {{{ZILK STA} {log line 7: cannot read "zilk_out short dmp_ceff_elmore fall ^"}} {{ZILK STA} {log line 10: cannot read "zilk_out short ccs rise rise"}} {{ZILK STA} {log line 27: cannot read "zilk_slew long 5 4 1"}}}

# Two wires of the made-up inverter timed in OpenSTA: a near-lumped one of
# 30 fF and 2 mohm, and one with a real RC. The slew is off the grid.
set header [::zilk::liberty::read_header $inverter]
set wires [file join $scratch wires]
file mkdir $wires
set ladders {near {{1e-3 1e-3} {10e-15 10e-15 10e-15}} rc {{200 600} {5e-15 10e-15 20e-15}}}
set entries {}
dict for {name ladder} $ladders {
    set top top_$name
    lappend entries [dict create name $name top $top \
        netlist [::zilk::spef::netlist [file join $wires $name.v] $top demo_inv A Y] \
        spef [::zilk::spef::write [file join $wires $name.spef] $top A Y {*}$ladder $header] \
        sdf [file join $wires $name.sdf]]
}
set timed [::zilk::sta::wires $inverter $entries [expr {$slew * 1e-9}] 6 [file join $wires run]]

# The arrival at the load pin in ns by hand: the driver's table of the load
# pin's EDGE at SLEW ns, into the wire's WIRE pF and the load pin's
# capacitance. OpenSTA takes the load pin's capacitance of its own edge
# (rise_capacitance for a rising load pin): with the other edge's the
# figure is 5.1 % (rise) and 4.6 % (fall) off, against 0.0 % with its own.
# With SWAP set, the table and the pin capacitance are of the other edge.
proc wire_by_hand {data edge slew wire {swap 0}} {
    set edge [expr {$swap ? [opposite $edge] : $edge}]
    ::zilk::table::bilinear [dict get $data cell_$edge] $slew [expr {$wire + [dict get $data ${edge}_capacitance]}]
}
test sta-20 {near-lumped wire: dmp_ceff_elmore's arrival at the load pin is the driver's table into wire and load pin within 0.5 %} {
    lmap edge {rise fall} {
        expr {[deviation [dict get $timed near dmp_ceff_elmore pins $edge load] [wire_by_hand $data $edge $slew 0.030]] < 0.005}
    }
} {1 1}
test sta-20a {with the other edge's load pin capacitance the figure is more than 4 % off, so the test tells which OpenSTA takes} {
    lmap edge {rise fall} {
        set other [expr {0.030 + [dict get $data [opposite $edge]_capacitance]}]
        expr {[deviation [dict get $timed near dmp_ceff_elmore pins $edge load] \
            [::zilk::table::bilinear [dict get $data cell_$edge] $slew $other]] > 0.04}
    }
} {1 1}
test sta-20b {the hand figure with the edges swapped is more than 5 % off, so the test can tell} {
    lmap edge {rise fall} {
        expr {[deviation [dict get $timed near dmp_ceff_elmore pins $edge load] [wire_by_hand $data $edge $slew 0.030 1]] > 0.05}
    }
} {1 1}
test sta-20c {the output edge is the input edge through two inverters, for each wire and label} {
    lsort -unique [lmap {name label from} [concat {*}[lmap name {near rc} {concat {*}[lmap label $::zilk::sta::labels {concat {*}[lmap from {rise fall} {list $name $label $from}]}]}]] {
        expr {[dict get $timed $name $label out $from] eq $from}
    }]
} 1
test sta-20d {the SDF is written and annotates every arc, and the SDF arrivals are dmp_ceff_elmore's within 1e-14 s} {
    lmap name {near rc} {
        set annotation [dict get $timed $name annotation]
        list [file exists [file join $wires $name.sdf]] [dict get $annotation left] \
            [expr {[dict get $annotation total] > 0 && [dict get $annotation annotated] == [dict get $annotation total]}] \
            {*}[lmap edge {rise fall} {
                expr {abs([dict get $timed $name sdf pins $edge load] - [dict get $timed $name dmp_ceff_elmore pins $edge load]) < 1e-14}
            }]
    }
} {{1 0 1 1 1} {1 0 1 1 1}}
test sta-20e {the RC wire delays the load pin after the driver pin on both edges} {
    lmap edge {rise fall} {
        expr {[dict get $timed rc dmp_ceff_elmore pins $edge load] > [dict get $timed rc dmp_ceff_elmore pins $edge driver] + 1e-12}
    }
} {1 1}


# A near-lumped coupled wire of the made-up inverter: 6 fF to ground and 6 fF
# to each neighbour, read at factor 1 and at 1.4, beside its flat copy at 1.4
set coupled_top top_coupled
set coupled_entries {}
foreach factor {1.0 1.4} {
    lappend coupled_entries [dict create name coupled_$factor top $coupled_top \
        netlist [::zilk::spef::coupled_netlist [file join $wires coupled.v] $coupled_top demo_inv A Y] \
        spef [::zilk::spef::write_coupled [file join $wires coupled.spef] $coupled_top A Y {1e-3 1e-3} \
            {2e-15 2e-15 2e-15} {2e-15 2e-15 2e-15} {4e-15 4e-15 4e-15} $header] \
        sdf [file join $wires coupled_$factor.sdf] factor $factor]
}
lappend coupled_entries [dict create name flat top top_flat netlist [::zilk::spef::netlist [file join $wires flat.v] top_flat demo_inv A Y] \
    spef [::zilk::spef::write [file join $wires flat.spef] top_flat A Y {1e-3 1e-3} {7.6e-15 7.6e-15 7.6e-15} $header] \
    sdf [file join $wires flat.sdf]]
set coupled [::zilk::sta::wires $inverter $coupled_entries [expr {$slew * 1e-9}] 6 [file join $wires coupled_run]]
test sta-24 {a coupled SPEF read at factor F gives the driver's table into Cg + 2 F Cc and the load pin, within 0.5 %, at 1 and at 1.4} {
    lmap {name wire} {coupled_1.0 0.018 coupled_1.4 0.0228} {
        lmap edge {rise fall} {
            expr {[deviation [dict get $coupled $name dmp_ceff_elmore pins $edge load] [wire_by_hand $data $edge $slew $wire]] < 0.005}
        }
    }
} {{1 1} {1 1}}
test sta-24b {at 1.4 the coupled SPEF equals its flat copy within 0.1 %, and lies more than 0.5 % from factor 1, so the coupling read can tell} {
    lmap edge {rise fall} {
        set miller [dict get $coupled coupled_1.4 dmp_ceff_elmore pins $edge load]
        list [expr {abs($miller / [dict get $coupled flat dmp_ceff_elmore pins $edge load] - 1) < 0.001}] \
            [expr {abs($miller / [dict get $coupled coupled_1.0 dmp_ceff_elmore pins $edge load] - 1) > 0.005}]
    }
} {{1 1} {1 1}}
# OpenSTA 3.1.0 warns of every far net it lacks, then crashes (SIGSEGV)
test sta-24c {a coupled SPEF read on the lone netlist, its neighbour nets missing, fails on OpenSTA's warnings} -body {
    ::zilk::sta::wires $inverter [list [dict create name alone top top_rc netlist [file join $wires rc.v] \
        spef [file join $wires coupled.spef] sdf [file join $wires alone.sdf] factor 1.4]] 70e-12 6 [file join $scratch alone]
} -returnCodes error -errorCode {ZILK STA} -match glob -result {OpenSTA on 1 wires from *: OpenSTA was killed by SIGSEGV; log line 1: "Warning 1650: *coupled.spef line *, net a_driver not found." and * more warning or error lines (log *)}
test sta-24d {a coupling factor of zero, below it or garbled fails before OpenSTA} {
    lmap factor {0 -1 x Inf} {
        catch {::zilk::sta::wires $inverter [list [dict merge [lindex $coupled_entries 0] [list factor $factor]]] 70e-12 6 \
            [file join $scratch refused]} message
        set message
    }
} {{wire coupled_1.0: coupling factor "0" is not a positive number} {wire coupled_1.0: coupling factor "-1" is not a positive number} {wire coupled_1.0: coupling factor "x" is not a positive number} {wire coupled_1.0: coupling factor "Inf" is not a positive number}}

# Wire runs that fail
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
proc wire_entry {name spef} {
    global wires
    dict create name $name top top_rc netlist [file join $wires rc.v] spef $spef sdf [file join $wires $name.sdf]
}
proc spef_variant {name from to} {
    global wires
    set text [string map [list $from $to] [slurp [file join $wires rc.spef]]]
    set path [file join $wires $name.spef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
test sta-21 {a *RES line naming a pin the load lacks fails, quoting OpenSTA's warning} -body {
    set spef [spef_variant bad_pin "w:1 load:A" "w:1 load:B"]
    ::zilk::sta::wires $inverter [list [wire_entry bad_pin $spef]] 70e-12 6 [file join $scratch bad_pin]
} -returnCodes error -errorCode {ZILK STA} -match glob \
    -result {OpenSTA on 1 wires from *inverter.lib: log line 1: "Warning 1652: *bad_pin.spef line 27, pin load:B not found." (log *sta.log)}
test sta-21b {a SPEF with no *SPEF line fails on OpenSTA's exit status and its error} -body {
    set spef [spef_variant no_spef_line "*SPEF \"IEEE 1481-1998\"\n" ""]
    ::zilk::sta::wires $inverter [list [wire_entry no_spef_line $spef]] 70e-12 6 [file join $scratch no_spef_line]
} -returnCodes error -errorCode {ZILK STA} -match glob \
    -result {OpenSTA on 1 wires from *: OpenSTA exited with status 1; log line 1: "Error: 1670 *no_spef_line.spef line 1, syntax error" (log *)}
test sta-21c {a *D_NET naming a net the netlist lacks fails, quoting OpenSTA's warning} -body {
    set spef [spef_variant other_net "*D_NET w " "*D_NET v "]
    ::zilk::sta::wires $inverter [list [wire_entry other_net $spef]] 70e-12 6 [file join $scratch other_net]
} -returnCodes error -errorCode {ZILK STA} -match glob \
    -result {OpenSTA on 1 wires from *: log line 1: "Warning 1650: *other_net.spef line 16, net v not found." (log *)}
test sta-22 {a missing library, no entries, a missing SPEF fail before OpenSTA} {
    set rc [wire_entry rc [file join $wires rc.spef]]
    lmap {liberty entries} [list [file join $cases no_such.lib] [list $rc] $inverter {} \
            $inverter [list [wire_entry gone [file join $wires gone.spef]]]] {
        catch {::zilk::sta::wires $liberty $entries 70e-12 6 [file join $scratch refused]} message options
        list [dict get $options -errorcode] [string map [list $wires WIRES $cases CASES] $message]
    }
} {{{ZILK STA} {library CASES/no_such.lib: not a readable file}} {{ZILK STA} {no wire to time}} {{ZILK STA} {wire gone: cannot read its spef WIRES/gone.spef}}}
test sta-22c {an entry without its sdf fails before OpenSTA} -body {
    ::zilk::sta::wires $inverter [list [dict create name a top t netlist n spef s]] 0.1e-9 6 [file join $scratch no_key]
} -returnCodes error -errorCode {ZILK STA} -result {wire entry "name a top t netlist n spef s" has no sdf}
test sta-22b {a slew of 0 or less or garbled, or digits other than a count of 1 or more, fail} {
    set rc [list [wire_entry rc [file join $wires rc.spef]]]
    lmap {slew_s digits} {0 6 -1e-12 6 fast 6 NaN 6 70e-12 0 70e-12 six 70e-12 1.5 70e-12 {}} {
        catch {::zilk::sta::wires $inverter $rc $slew_s $digits [file join $scratch refused]} message options
        list [dict get $options -errorcode] $message
    }
} {{{ZILK STA} {input slew "0" is no positive number}} {{ZILK STA} {input slew "-1e-12" is no positive number}} {{ZILK STA} {input slew "fast" is no positive number}} {{ZILK STA} {input slew "NaN" is no positive number}} {{ZILK STA} {SDF digits "0" is no count of 1 or more}} {{ZILK STA} {SDF digits "six" is no count of 1 or more}} {{ZILK STA} {SDF digits "1.5" is no count of 1 or more}} {{ZILK STA} {SDF digits "" is no count of 1 or more}}}
test sta-23 {a wire script that prints no result line fails} -body {
    set ::zilk::sta::wire_script [file join $cases no_wire_result.tcl]
    ::zilk::sta::wires $inverter [list [wire_entry rc [file join $wires rc.spef]]] 70e-12 6 [file join $scratch no_wire_result]
} -cleanup {
    set ::zilk::sta::wire_script $wire_script
} -returnCodes error -errorCode {ZILK STA} -match glob \
    -result {OpenSTA on 1 wires from *: the log gives no output edge from the input rise of wire rc (arnoldi) (log *)}

file delete -force $scratch
cleanupTests
