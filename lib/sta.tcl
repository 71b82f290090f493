package provide zilk::sta 1.0
package require zilk::report

namespace eval ::zilk::sta {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable command sta
    variable script [file join $root sta chain.tcl]
    variable top zilk_chain
}

# Writes to PATH a Verilog module of STAGES instances of CELL in a chain,
# from port in through pins INPUT and OUTPUT of each to port out
proc ::zilk::sta::chain_netlist {path cell input output stages} {
    variable top
    Stages $stages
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
    }
    lappend lines endmodule

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Times a chain of STAGES instances of CELL from LIBERTY in OpenSTA, its
# input ramp SLEW_S seconds and its load LOAD_F farads, in FOLDER emptied
# first. Returns the arrival at the output in seconds and the output edge,
# for each input edge.
proc ::zilk::sta::chain {liberty cell input output stages slew_s load_f folder} {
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
    set netlist [chain_netlist [file join $folder chain.v] $cell $input $output $stages]
    set log [file join $folder sta.log]
    set assignments [list ZILK_LIBERTY=$liberty ZILK_NETLIST=$netlist ZILK_TOP=$top \
        ZILK_SLEW_NS=[format %.9g [expr {$slew_s * 1e9}]] ZILK_LOAD_PF=[format %.9g [expr {$load_f * 1e12}]]]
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
    if {![llength $problems] && [catch {results $text} arrivals]} {
        lappend problems $arrivals
    }
    if {[llength $problems]} {
        error "OpenSTA on $stages of $cell from $liberty: [join $problems {; }] (log $log)" {} {ZILK STA}
    }
    return $arrivals
}

proc ::zilk::sta::Stages {stages} {
    if {![string is integer -strict $stages] || $stages < 1} {
        error "a chain needs 1 or more stages, not \"$stages\"" {} {ZILK STA}
    }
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
