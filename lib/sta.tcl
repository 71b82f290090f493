package provide zilk::sta 1.0
package require zilk::report

namespace eval ::zilk::sta {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable command sta
    variable script [file join $root sta chain.tcl]
    variable top zilk_chain
    variable wire_script [file join $root sta wires.tcl]
    variable labels {arnoldi dmp_ceff_elmore sdf}
}

# Writes to PATH a Verilog module of STAGES instances of CELL in a chain,
# from port in through pins INPUT and OUTPUT of each to port out. FANOUTS
# gives each stage's count of CELL inputs (loads), the extra ones as
# instances whose outputs are left open.
proc ::zilk::sta::chain_netlist {path cell input output stages {fanouts {}}} {
    variable top
    Stages $stages
    set counts [loads $stages $fanouts]
    foreach {what name} [list cell $cell "input pin" $input "output pin" $output] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {
            error "$what \"$name\" is no plain Verilog identifier" {} {ZILK STA}
        }
    }

    set lines [list "module $top (in, out);" "  input in;" "  output out;"]
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend lines "  wire n$stage;"
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set from [expr {$stage == 1 ? "in" : "n[expr {$stage - 1}]"}]
        set to [expr {$stage == $stages ? "out" : "n$stage"}]
        lappend lines "  $cell stage$stage (.$input\($from), .$output\($to));"
        for {set load 1} {$load <= [lindex $counts $stage-1]} {incr load} {
            lappend lines "  $cell load${stage}_$load (.$input\($to), .$output\());"
        }
    }
    lappend lines endmodule

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Times a chain of STAGES instances of CELL from LIBERTY in OpenSTA, its
# input ramp SLEW_S seconds and its load LOAD_F farads at the output port,
# each stage with its fanout from FANOUTS (chain_netlist), in FOLDER
# emptied first. Returns the arrival at the output in seconds and the
# output edge, for each input edge.
proc ::zilk::sta::chain {liberty cell input output stages slew_s load_f folder {fanouts {}}} {
    variable command
    variable script
    variable top
    if {[auto_execok $command] eq ""} {
        error "OpenSTA is not found (command \"$command\")" {} {ZILK STA}
    }
    set liberty [file normalize $liberty]
    if {![file exists $liberty]} {
        error "library $liberty: no such file" {} {ZILK STA}
    }
    if {![file isfile $liberty] || ![file readable $liberty]} {
        error "library $liberty: not a readable file" {} {ZILK STA}
    }
    Stages $stages
    loads $stages $fanouts
    foreach {what value} [list "input slew" $slew_s load $load_f] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf || $value < 0} {
            error "$what \"$value\" is no number of 0 or more" {} {ZILK STA}
        }
    }
    if {$folder eq "" || [file normalize $folder] eq [file normalize .]} {
        error "no run folder for OpenSTA" {} {ZILK STA}
    }

    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set netlist [chain_netlist [file join $folder chain.v] $cell $input $output $stages $fanouts]
    set assignments [list ZILK_LIBERTY=$liberty ZILK_NETLIST=$netlist ZILK_TOP=$top \
        ZILK_SLEW_NS=[format %.9g [expr {$slew_s * 1e9}]] ZILK_LOAD_PF=[format %.9g [expr {$load_f * 1e12}]]]
    lassign [Run $script $assignments [file join $folder sta.log]] problems text log
    if {![llength $problems] && [catch {results $text} arrivals]} {
        lappend problems $arrivals
    }
    if {[llength $problems]} {
        error "OpenSTA on $stages of $cell from $liberty: [join $problems {; }] (log $log)" {} {ZILK STA}
    }
    return $arrivals
}

# Runs SCRIPT in OpenSTA with the environment ASSIGNMENTS, its output to
# LOG. Returns the problems (exit status, and every warning or error line),
# the log's text and its path.
proc ::zilk::sta::Run {script assignments log} {
    variable command
    set status [catch {
        exec env {*}$assignments {*}[auto_execok $command] -no_init -no_splash -exit $script < /dev/null >& $log
    } message details]

    set problems {}
    if {$status} {
        lappend problems [::zilk::report::exit_problem OpenSTA $message $details]
    }
    set text ""
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    set alarms [::zilk::report::alarm_lines $text]
    if {[llength $alarms]} {
        set first [lindex $alarms 0]
        set more [expr {[llength $alarms] - 1}]
        lappend problems [expr {$more ? "$first and $more more warning or error lines" : $first}]
    }
    return [list $problems $text $log]
}

proc ::zilk::sta::Stages {stages} {
    if {![string is integer -strict $stages] || $stages < 1} {
        error "a chain needs 1 or more stages, not \"$stages\"" {} {ZILK STA}
    }
}

# Load instances on each stage's output. FANOUTS holds one count N a stage
# of the CELL inputs it drives: an inner stage drives the next stage and
# N - 1 loads, and the last stage N loads beside the output port. Without
# FANOUTS no stage has a load, so each drives the next stage or the port
# alone. That differs from a list of ones at the last stage only, which
# then drives one load as well.
proc ::zilk::sta::loads {stages fanouts} {
    if {![string is list $fanouts]} {
        error "fanouts \"$fanouts\" are no list" {} {ZILK STA}
    }
    if {![llength $fanouts]} {
        return [lrepeat $stages 0]
    }
    if {[llength $fanouts] != $stages} {
        error "a chain of $stages stages needs $stages fanouts, not [llength $fanouts] ($fanouts)" {} {ZILK STA}
    }
    set loads {}
    set stage 0
    foreach fanout $fanouts {
        incr stage
        if {![regexp {^[1-9][0-9]*$} $fanout]} {
            error "stage $stage: fanout \"$fanout\" is no count of 1 or more" {} {ZILK STA}
        }
        lappend loads [expr {$stage == $stages ? $fanout : $fanout - 1}]
    }
    return $loads
}

# The result lines of the chain script, as a dict keyed by the input edge of
# the arrival in seconds and the output edge. Every line must stand exactly once.
proc ::zilk::sta::results {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^from_(rise|fall)_(ns|edge) =[ \t]*(.*)$} [string trimright $line] -> from kind value]} {
            if {[dict exists $found $from $kind]} {
                error "the log holds from_${from}_$kind twice" {} {ZILK STA}
            }
            dict set found $from $kind $value
        }
    }

    set arrivals [dict create]
    foreach from {rise fall} {
        foreach kind {ns edge} {
            if {![dict exists $found $from $kind]} {
                error "the log holds no from_${from}_$kind line" {} {ZILK STA}
            }
        }
        set value [dict get $found $from ns]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] || abs($value) == Inf} {
            error "from_${from}_ns \"$value\" is not a number" {} {ZILK STA}
        }
        set edge [dict get $found $from edge]
        if {$edge ni {rise fall}} {
            error "from_${from}_edge \"$edge\" is neither rise nor fall" {} {ZILK STA}
        }
        dict set arrivals $from [dict create seconds [expr {$value * 1e-9}] edge $edge]
    }
    return $arrivals
}

# Times the wires of ENTRIES, each a dict of name, top, netlist, spef, sdf
# and, for a SPEF with coupling capacitors, the factor its coupling is read
# at, in one OpenSTA session with LIBERTY and an input ramp of SLEW_S
# seconds, each SDF written with DIGITS decimals. The list and the log go
# in FOLDER. Returns the results of wire_results.
proc ::zilk::sta::wires {liberty entries slew_s digits folder} {
    variable command
    variable wire_script
    if {[auto_execok $command] eq ""} {
        error "OpenSTA is not found (command \"$command\")" {} {ZILK STA}
    }
    set liberty [file normalize $liberty]
    if {![file isfile $liberty] || ![file readable $liberty]} {
        error "library $liberty: not a readable file" {} {ZILK STA}
    }
    if {![string is double -strict $slew_s] || $slew_s != $slew_s || abs($slew_s) == Inf || $slew_s <= 0} {
        error "input slew \"$slew_s\" is no positive number" {} {ZILK STA}
    }
    if {![string is digit -strict $digits] || $digits < 1} {
        error "SDF digits \"$digits\" is no count of 1 or more" {} {ZILK STA}
    }
    if {![llength $entries]} {
        error "no wire to time" {} {ZILK STA}
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set lines {}
    set names {}
    foreach entry $entries {
        set fields {}
        foreach key {name top netlist spef sdf} {
            if {[catch {dict get $entry $key} value]} {
                error "wire entry \"$entry\" has no $key" {} {ZILK STA}
            }
            if {$key in {netlist spef sdf}} { set value [file normalize $value] }
            if {[regexp {[\s]} $value] || $value eq ""} {
                error "wire $key \"$value\" is empty or holds a space" {} {ZILK STA}
            }
            lappend fields $value
        }
        foreach key {netlist spef} {
            if {![file readable [dict get $entry $key]]} {
                error "wire [dict get $entry name]: cannot read its $key [dict get $entry $key]" {} {ZILK STA}
            }
        }
        set factor none
        if {[dict exists $entry factor]} {
            set factor [dict get $entry factor]
            if {![string is double -strict $factor] || !($factor > 0) || $factor == Inf} {
                error "wire [dict get $entry name]: coupling factor \"$factor\" is not a positive number" {} {ZILK STA}
            }
        }
        lappend fields $factor
        lappend lines [join $fields \t]
        lappend names [dict get $entry name]
    }
    set list [file join $folder wires.list]
    set channel [open $list w]
    puts $channel [join $lines \n]
    close $channel

    set assignments [list ZILK_LIBERTY=$liberty ZILK_WIRES=$list ZILK_SLEW_NS=[format %.9g [expr {$slew_s * 1e9}]] \
        ZILK_SDF_DIGITS=$digits]
    lassign [Run $wire_script $assignments [file join $folder sta.log]] problems text log
    if {![llength $problems] && [catch {wire_results $text $names} results]} {
        lappend problems $results
    }
    if {[llength $problems]} {
        error "OpenSTA on [llength $names] wires from $liberty: [join $problems {; }] (log $log)" {} {ZILK STA}
    }
    return $results
}

# The result lines of the wire script for the wires NAMES. For each name a
# dict: for each label the load pin's edge after each input edge (out), and
# for each load pin edge the arrival at the load and driver pins and the
# slew at the load pin in seconds (pins); and annotation, the count of
# delay arcs after the SDF was read and of those annotated and not. Every line must stand exactly once, and a
# line that starts as a result but can't be read is an error.
proc ::zilk::sta::wire_results {text names} {
    variable labels
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![string match zilk_* [lindex $fields 0]]} continue
        set kind [lindex $fields 0]
        set name [lindex $fields 1]
        if {$name ni $names} {
            error "log line $number: \"$line\" names no wire that was timed" {} {ZILK STA}
        }
        switch -- $kind {
            zilk_out {
                lassign $fields - - label from edge
                if {[llength $fields] != 5 || $label ni $labels || $from ni {rise fall} || $edge ni {rise fall}} {
                    error "log line $number: cannot read \"$line\"" {} {ZILK STA}
                }
                set key [list $name $label out $from]
                set value $edge
            }
            zilk_pin {
                lassign $fields - - label edge load driver slew
                if {[llength $fields] != 7 || $label ni $labels || $edge ni {rise fall}} {
                    error "log line $number: cannot read \"$line\"" {} {ZILK STA}
                }
                set value {}
                foreach item {load driver slew} number_text [list $load $driver $slew] {
                    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $number_text] || abs($number_text) == Inf} {
                        error "log line $number: $item \"$number_text\" is not a number" {} {ZILK STA}
                    }
                    lappend value $item [expr {$number_text * 1e-9}]
                }
                set key [list $name $label pins $edge]
            }
            zilk_sdf {
                lassign $fields - - total done left
                if {[llength $fields] != 5 || ![string is digit -strict $total] || ![string is digit -strict $done]
                        || ![string is digit -strict $left]} {
                    error "log line $number: cannot read \"$line\"" {} {ZILK STA}
                }
                set key [list $name annotation]
                set value [dict create total $total annotated $done left $left]
            }
            default {
                error "log line $number: cannot read \"$line\"" {} {ZILK STA}
            }
        }
        if {[dict exists $found {*}$key]} {
            error "log line $number: [join $key] is given twice" {} {ZILK STA}
        }
        dict set found {*}$key $value
    }
    foreach name $names {
        foreach label $labels {
            foreach edge {rise fall} {
                foreach part {out pins} {
                    if {![dict exists $found $name $label $part $edge]} {
                        error "the log gives no [expr {$part eq "out" ? "output edge from the input" : "arrival at the load pin's"}] $edge of wire $name ($label)" {} {ZILK STA}
                    }
                }
            }
        }
        if {![dict exists $found $name annotation]} {
            error "the log gives no annotated delay count of wire $name" {} {ZILK STA}
        }
    }
    return $found
}
