package require tcltest
namespace import ::tcltest::*
::tcltest::configure -tmpdir [file normalize [file join [file dirname [info script]] .. build tests [file rootname [file tail [info script]]]]]
file mkdir [::tcltest::temporaryDirectory]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require zilk::sta
package require zilk::table
set cases [file join $here cases sta]
set scratch [file join [temporaryDirectory] work]
file delete -force $scratch
file mkdir $scratch
set inverter [file join $cases inverter.lib]
set chain_script $::zilk::sta::script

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

file delete -force $scratch
cleanupTests
