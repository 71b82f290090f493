package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty netlist deck pool leakage table timing report} {
    package require zilk::$stage
}

# Every run of this file shares the ngspice cache of the tests
set project [file normalize [file join $here ..]]
::zilk::pool::configure -root [file join [temporaryDirectory] pool] -jobs 2 -progress 0 \
    -cache $::zilk::test::cache

set kit [::zilk::kits::get ihp-sg13g2]
set header [::zilk::liberty::read_header [dict get $kit liberty]]
set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header sg13g2_inv_8]
set netlist [::zilk::netlist::read [dict get $kit netlist] sg13g2_inv_8]
set view [::zilk::leakage::view $kit $header [dict get $shipped sg13g2_inv_8] $netlist]
set context [::zilk::kits::run_context $kit]
set arc [lindex [::zilk::timing::arcs $view [dict get $shipped sg13g2_inv_8] $header] 0]

proc sweep {name points {arc ""}} {
    global view header context
    if {$arc eq ""} { set arc $::arc }
    lassign [::zilk::timing::sweep $view $arc $header $points] deck expects layout
    set results [::zilk::pool::run [list [dict create name $name deck $deck expects $expects kit $context]]]
    return [::zilk::timing::figures $view $arc $header $layout [dict get $results $name] $name]
}

# Spec figures set for the length of SCRIPT
proc with_spec {values script} {
    set saved {}
    dict for {name value} $values {
        dict set saved $name [::zilk::spec::get $name]
        set ::zilk::spec::$name $value
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name value} $saved { set ::zilk::spec::$name $value }
    }
}

test timingrun-1 {the arc of sg13g2_inv_8: A to Y, negative_unate, over the shipped range} {
    list [dict get $arc input] [dict get $arc output] [dict get $arc sense] \
        [lmap value [concat [dict get $arc slews] [dict get $arc loads]] {format %.4g $value}]
} {A Y negative_unate {1.86e-11 2.507e-09 1e-15 2.4e-12}}

# A second simulation of one point, a deck of another form written by hand
# in tests/cases, against the sweep
test timingrun-2 {the sweep agrees with a hand-written deck at 0.1 ns and 0.1 pF within 0.5 %, on every table} {
    set channel [open [file join $here cases timing second_sg13g2.sp]]
    set deck [string map [list "{{PDK_ROOT}}" $::env(PDK_ROOT)] [read $channel]]
    close $channel
    set names {second_cell_fall second_fall_transition second_cell_rise second_rise_transition}
    set second [dict get [::zilk::pool::run [list [dict create name second deck $deck expects $names kit $context]]] second]
    set values [dict get [lindex [sweep point {{1e-10 1e-13}}] 0] values]
    set results {}
    foreach kind {cell_fall fall_transition cell_rise rise_transition} {
        set other [dict get $second second_$kind]
        lappend results $kind [expr {abs([dict get $values $kind] - $other) <= 0.005 * $other}]
    }
    # The two edges differ by more than the bound, so a swap would show
    lappend results [expr {abs([dict get $second second_cell_rise] / [dict get $second second_cell_fall] - 1) > 0.05}]
    set results
} {cell_fall 1 fall_transition 1 cell_rise 1 rise_transition 1 1}

test timingrun-3 {doubling the steps and tightening reltol tenfold moves no figure by a tenth of the bound} {
    set points {{1.86e-11 1e-15} {2e-10 3e-13} {2.5074e-9 2.4e-12}}
    set base [sweep base $points]
    set options [dict replace [::zilk::spec::get timing_options] reltol \
        [expr {[dict get [::zilk::spec::get timing_options] reltol] / [::zilk::spec::get tolerance_factor]}]]
    with_spec [dict create timing_steps [expr {2 * [::zilk::spec::get timing_steps]}] timing_options $options] {
        set tight [sweep tight $points]
    }
    set worst 0.0
    foreach first $base second $tight {
        dict for {kind value} [dict get $first values] {
            set other [dict get $second values $kind]
            set worst [expr {max($worst, abs($value - $other) / [::zilk::timing::bound $other])}]
        }
    }
    expr {$worst <= [::zilk::spec::get tolerance_share]}
} 1

test timingrun-4 {a load that the window can't settle fails the run on its failed measure} {
    with_spec {timing_settle_ohm 1} {
        set status [catch {sweep slow {{1e-10 1e-9}}} message]
    }
    list $status [regexp {job slow failed, deck kept at .*deck.sp: error line} $message]
} {1 1}

test timingrun-5 {a sense that the netlist does not have fails the run} {
    set status [catch {sweep wrong {{1e-10 1e-13}} [dict replace $arc sense positive_unate]} message]
    list $status [regexp {job wrong failed, .*"Error: measure  p0_cell_fall  trig\(TARG\) : out of interval"} $message]
} {1 1}

test timingrun-6 {a cell with side inputs is not timed yet, and says so} {
    set nand [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header sg13g2_nand2_1] sg13g2_nand2_1]
    set nand_view [::zilk::leakage::view $kit $header $nand [::zilk::netlist::read [dict get $kit netlist] sg13g2_nand2_1]]
    catch {::zilk::timing::arcs $nand_view $nand $header} message
    set message
} {sg13g2_nand2_1 has 2 inputs: arcs with side inputs are not built}

# The chain on sky130, whose edges differ by some 15 %, so a swapped edge
# shows. The inner load is the input capacitance that the audit measured on
# sky130_fd_sc_hd__inv_8 in its run of 2026-12-20 (16.44 fF rise and fall).
test timingrun-7 {the chain of two inverters is the sum of its two stages within 5 % on each edge} {
    set sky [::zilk::kits::get sky130]
    set sky_header [::zilk::liberty::read_header [dict get $sky liberty]]
    set cell sky130_fd_sc_hd__inv_8
    set sky_shipped [dict get [::zilk::liberty::read_cells [dict get $sky liberty] $sky_header $cell] $cell]
    set sky_view [::zilk::leakage::view $sky $sky_header $sky_shipped [::zilk::netlist::read [dict get $sky netlist] $cell]]
    set sky_arc [lindex [::zilk::timing::arcs $sky_view $sky_shipped $sky_header] 0]
    set sky_context [::zilk::kits::run_context $sky]
    set run {{name points} {
        upvar sky_view sky_view sky_arc sky_arc sky_header sky_header sky_context sky_context
        lassign [::zilk::timing::sweep $sky_view $sky_arc $sky_header $points] deck expects layout
        set results [::zilk::pool::run [list [dict create name $name deck $deck expects $expects kit $sky_context]]]
        lmap figure [::zilk::timing::figures $sky_view $sky_arc $sky_header $layout [dict get $results $name] $name] {
            dict get $figure values}
    }}

    lassign [::zilk::timing::chain $sky_view $sky_arc $sky_header] deck expects layout
    set path [::zilk::timing::chain_figures $sky_view $layout \
        [dict get [::zilk::pool::run [list [dict create name chain deck $deck expects $expects kit $sky_context]]] chain] chain]

    set slew [::zilk::spec::get chain_slew_s]
    set load [::zilk::spec::get chain_load_f]
    set inner 16.44e-15
    set first [lindex [apply $run first [list [list $slew $inner]]] 0]
    lassign [apply $run second [list [list [dict get $first fall_transition] $load] \
        [list [dict get $first rise_transition] $load]]] after_fall after_rise
    set hand [dict create rise [expr {[dict get $first cell_fall] + [dict get $after_fall cell_rise]}] \
        fall [expr {[dict get $first cell_rise] + [dict get $after_rise cell_fall]}]]
    set results [list [dict get $path rise edge] [dict get $path fall edge]]
    foreach edge {rise fall} other {fall rise} {
        set chained [dict get $path $edge seconds]
        lappend results [expr {abs($chained - [dict get $hand $edge]) <= 0.05 * $chained}] \
            [expr {abs($chained - [dict get $hand $other]) > 0.05 * $chained}]
    }
    set results
} {rise fall 1 1 1 1}

# The gates of a left-out arc, in a copy whose unseen-points bound is
# tightened until every table misses. The decks are those of the other
# tests, so the runs come from the shared cache.
set copy [file join [temporaryDirectory] zilk-tight-copy]
file delete -force $copy
file mkdir [file join $copy tests cases]
foreach item {zilk lib decks signoff yosys sta} {
    file copy [file join $project $item] $copy
}
file copy [file join $here cases mapping] [file join $copy tests cases]
set spec_path [file join $copy lib spec.tcl]
set channel [open $spec_path]
set text [read $channel]
close $channel
set channel [open $spec_path w]
puts -nonewline $channel [string map {"variable unseen_pct 5.0" "variable unseen_pct 0.01"
    "variable unseen_floor_s 2e-12" "variable unseen_floor_s 1e-16"} $text]
close $channel
set tight_timing [catch {exec tclsh [file join $copy zilk] timing -kit ihp-sg13g2 -jobs 2 2>@1} tight_timing_output]
set tight_audit [catch {exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -jobs 2 2>@1} tight_audit_output]
set tight_wires [catch {exec tclsh [file join $copy zilk] wires -kit ihp-sg13g2 -jobs 2 2>@1} tight_wires_output]
set tight_check [catch {exec tclsh [file join $copy zilk] check -kit ihp-sg13g2 2>@1} tight_check_output]

test timingrun-8 {an arc whose tables miss the unseen points is left out, and its other gates say why} {
    list $tight_timing [regexp -all -line {^unseen points missed: sg13g2_inv_8 A-Y \S+$} $tight_timing_output] \
        $tight_audit $tight_check \
        [regexp -all -line {unseen-points sg13g2_inv_8 A-Y \S+: left out \(worst} $tight_check_output] \
        [regexp -all -line {readback sg13g2_inv_8 A-Y( in \S+)?: pass \(no timing group, as the arc is left out\)} $tight_check_output] \
        [regexp -line {timed-paths sg13g2_inv_8 A-Y: n/a \(not timed: the arc is left out of the written Liberty\)} $tight_check_output]
} {0 4 0 0 4 2 1}

test timingrun-9 {the left-out arc needs its row in the pending list, with its worst error} {
    set here_now [pwd]
    cd $copy
    try {
        set leftout [::zilk::timing::leftout [::zilk::kits::get ihp-sg13g2]]
    } finally {
        cd $here_now
    }
    set part sg13g2_inv_8/typ_1p20V_25C/A-Y
    set worst [dict get $leftout $part]
    set listed [file join [temporaryDirectory] pending-listed]
    set channel [open $listed w]
    puts $channel "zilk:timing:$part  unseen points missed, worst [format %.1f $worst] %"
    close $channel
    set problems [::zilk::report::pending_check [file join $project signoff pending] {} typ_1p20V_25C $leftout]
    set fixed [::zilk::report::pending_check $listed {} typ_1p20V_25C $leftout]
    file delete $listed
    list [dict keys $leftout] [llength $problems] [string match "*has no row zilk:timing:$part" [lindex $problems 0]] $fixed
} {sg13g2_inv_8/typ_1p20V_25C/A-Y 1 1 {}}

# Tables measured on one netlist are not written for another
test timingrun-10 {an audit of another netlist leaves the timing group out, and the read-back fails on it} {
    set text [dict get [::zilk::netlist::read [dict get $kit netlist] sg13g2_inv_8] text]
    if {![regsub {(XP0 [^\n]* w=)([0-9.]+)u} $text {\1\2001u} altered]} { error "no XP0 width to alter" }
    set path [file join [temporaryDirectory] inv_8_altered.spice]
    set channel [open $path w]
    puts $channel $altered
    close $channel
    file copy -force [file join $project lib spec.tcl] $spec_path
    exec tclsh [file join $copy zilk] timing -kit ihp-sg13g2 -jobs 2 2>@1
    set status [catch {exec tclsh [file join $copy zilk] audit -kit ihp-sg13g2 -cells sg13g2_inv_8 -netlist $path 2>@1} output]
    set check_status [catch {exec tclsh [file join $copy zilk] check -kit ihp-sg13g2 2>@1} check]
    file delete $path
    list $status [regexp {the timing tables of sg13g2_inv_8 were measured on another netlist, so they are left out} $output] \
        $check_status [regexp -line {readback sg13g2_inv_8 A-Y: FAIL \(0 timing groups from A, the arc is written\)} $check]
} {0 1 1 1}

cleanupTests
