package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty lef netlist deck pool leakage timing wires} {
    package require zilk::$stage
}

# Every run of this file shares the ngspice cache of the tests
set project [file normalize [file join $here ..]]
::zilk::pool::configure -root [file join [temporaryDirectory] pool] -jobs 2 -progress 0 \
    -cache $::zilk::test::cache

# The load pin and leakage of each inv_8 as the audit gave them on
# 2026-12-20, so that these tests need no audit run
set audited {
    sky130 {cpin_rise 16.4461e-15 cpin_fall 16.4409e-15 leakage_a 6.56133e-12 vdd 1.8}
    ihp-sg13g2 {cpin_rise 24.54e-15 cpin_fall 24.54e-15 leakage_a 400.9e-12 vdd 1.2}
}

foreach kitname {sky130 ihp-sg13g2} {
    set kit [::zilk::kits::get $kitname]
    set cell [lindex [dict get $kit timed] 0]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header $cell]
    set netlist [::zilk::netlist::read [dict get $kit netlist] $cell]
    dict set kits $kitname [dict create kit $kit cell $cell header $header shipped [dict get $shipped $cell] \
        view [::zilk::leakage::view $kit $header [dict get $shipped $cell] $netlist] \
        context [::zilk::kits::run_context $kit] layers [::zilk::lef::layers [dict get $kit techlef]]]
}

proc part {kitname key} {
    return [dict get $::kits $kitname $key]
}

proc cpin {kitname} {
    return [expr {max([dict get $::audited $kitname cpin_rise], [dict get $::audited $kitname cpin_fall])}]
}

# The most resistive layer of a kit
proc resistive {kitname} {
    set best ""
    foreach layer [part $kitname layers] {
        if {$best eq "" || [dict get $layer r_ohm_per_um] > [dict get $best r_ohm_per_um]} { set best $layer }
    }
    return $best
}

proc sweep {kitname name layer lengths {segments ""} {header ""}} {
    if {$header eq ""} { set header [part $kitname header] }
    lassign [::zilk::wires::sweep [part $kitname view] $header $layer [cpin $kitname] $lengths $segments] deck expects layout
    set results [::zilk::pool::run [list [dict create name $name deck $deck expects $expects kit [part $kitname context]]]]
    return [::zilk::wires::figures [part $kitname view] $header $layout [dict get $results $name] $name]
}

proc search {kitname name layer {header ""}} {
    if {$header eq ""} { set header [part $kitname header] }
    lassign [::zilk::wires::search [part $kitname view] $header $layer [cpin $kitname]] deck expects layout
    set results [::zilk::pool::run [list [dict create name $name deck $deck expects $expects kit [part $kitname context]]]]
    return [::zilk::wires::found [part $kitname view] $layout [dict get $results $name] $name]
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

# The slower edge's far-end slew of a figure, in seconds
proc slowest {figure} {
    set slews [dict create rise [dict get $figure edges rise far_slew] fall [dict get $figure edges fall far_slew]]
    return [dict get $slews [::zilk::wires::slower $slews]]
}

# The search and its second figure, on the most resistive layer of each kit

foreach kitname {sky130 ihp-sg13g2} {
    set layer [resistive $kitname]
    set bound [search $kitname $kitname.search [resistive $kitname]]
    dict set found $kitname $bound

    test wiresrun-1.$kitname "$kitname [dict get $layer layer]: a direct run at the slew-bounded length with the search's window and quantum is within the bound, one [::zilk::spec::get wire_over_factor] times longer is over it" {
        set length [dict get $bound length]
        set window [dict get $bound window]
        lassign [sweep $kitname $kitname.bound $layer [list [list $length $window [dict get $bound quantum]] \
            [list [expr {[::zilk::spec::get wire_over_factor] * $length}] $window]]] at over
        set limit [::zilk::wires::limit [part $kitname header]]
        list [expr {[slowest $at] <= $limit}] [expr {[slowest $over] > $limit}]
    } {1 1}

    test wiresrun-2.$kitname "$kitname [dict get $layer layer]: doubling the segments moves no delay by more than wire_segments_pct at the slew-bounded length" {
        set segments [::zilk::spec::get wire_segments]
        set length [dict get $bound length]
        lassign [sweep $kitname $kitname.single $layer [list $length]] single
        lassign [sweep $kitname $kitname.double $layer [list $length] [expr {2 * $segments}]] double
        set verdicts {}
        foreach edge {rise fall} {
            foreach item {path wire} {
                set verdict [::zilk::wires::within [dict get $single edges $edge $item] [dict get $double edges $edge $item] \
                    [::zilk::spec::get wire_segments_pct]]
                lappend verdicts [dict get $verdict pass]
            }
        }
        set verdicts
    } {1 1 1 1}
}

# The energy formula against the driver's integrated supply energy on one
# met1 wire of each kit, near its slew-bounded length

foreach {kitname name length} {sky130 met1 5000 ihp-sg13g2 Metal1 8000} {
    test wiresrun-3.$kitname "$kitname $name at $length um: the energy formula is within wire_energy_pct of the energy integrated over one cycle" {
        set layer [::zilk::lef::layer [part $kitname layers] $name]
        lassign [sweep $kitname $kitname.energy $layer [list $length]] figure
        set delay [expr {([dict get $figure edges rise path] + [dict get $figure edges fall path]) / 2.0}]
        set figures [dict get $audited $kitname]
        set power [::zilk::wires::power [dict get $figures cpin_rise] [expr {[dict get $layer c_f_per_um] * $length}] \
            [dict get $figures vdd] [dict get $figures leakage_a] $delay]
        dict get [::zilk::wires::within [dict get $power energy] [dict get $figure energy] [::zilk::spec::get wire_energy_pct]] pass
    } 1
}

# A second simulation of R0 and of the path delay: a wire with no
# resistance, two lengths whose capacitances are the two loads of R0, in the
# wire deck, against the timing deck's capacitors

foreach kitname {sky130 ihp-sg13g2} {
    test wiresrun-4.$kitname "$kitname: R0 of each edge from a wire of no resistance agrees with R0 from the timing deck within 2 %, and the edges differ by more than that" {
        set loads [::zilk::spec::get wire_r0_loads_f]
        set ideal [dict create layer ideal r_ohm_per_um 0 c_f_per_um 1e-16]
        set figures [sweep $kitname $kitname.ideal $ideal [lmap load $loads {expr {$load / 1e-16}}]]
        set arc [lindex [::zilk::timing::arcs [part $kitname view] [part $kitname shipped] [part $kitname header]] 0]
        set points [lmap load $loads {list [::zilk::spec::get wire_slew_s] $load}]
        lassign [::zilk::timing::sweep [part $kitname view] $arc [part $kitname header] $points] deck expects layout
        set results [::zilk::pool::run [list [dict create name $kitname.r0 deck $deck expects $expects kit [part $kitname context]]]]
        set resistance [::zilk::wires::driver_resistance [::zilk::timing::figures [part $kitname view] $arc \
            [part $kitname header] $layout [dict get $results $kitname.r0] $kitname.r0]]
        set outcome {}
        foreach edge {rise fall} {
            set change [expr {[dict get [lindex $figures 1] edges $edge path] - [dict get [lindex $figures 0] edges $edge path]}]
            set second [expr {$change / (log(2.0) * ([lindex $loads 1] - [lindex $loads 0]))}]
            lappend outcome [dict get [::zilk::wires::within $second [dict get $resistance $edge] 2.0] pass]
        }
        lappend outcome [expr {abs([dict get $resistance rise] - [dict get $resistance fall]) > 0.02 * [dict get $resistance fall]}]
    } {1 1 1}

    test wiresrun-5.$kitname "$kitname: the path delay into a wire of no resistance agrees with the timing deck at the same capacitance plus the load pin within 5 %" {
        set load [lindex [::zilk::spec::get wire_r0_loads_f] 1]
        set ideal [dict create layer ideal r_ohm_per_um 0 c_f_per_um 1e-16]
        lassign [sweep $kitname $kitname.ideal $ideal [list [expr {$load / 1e-16}]]] figure
        set arc [lindex [::zilk::timing::arcs [part $kitname view] [part $kitname shipped] [part $kitname header]] 0]
        set outcome {}
        foreach edge {rise fall} {
            set total [expr {$load + [dict get $audited $kitname cpin_$edge]}]
            lassign [::zilk::timing::sweep [part $kitname view] $arc [part $kitname header] \
                [list [list [::zilk::spec::get wire_slew_s] $total]]] deck expects layout
            set results [::zilk::pool::run [list [dict create name $kitname.lumped.$edge deck $deck expects $expects kit [part $kitname context]]]]
            set lumped [lindex [::zilk::timing::figures [part $kitname view] $arc [part $kitname header] $layout \
                [dict get $results $kitname.lumped.$edge] $kitname.lumped.$edge] 0]
            lappend outcome [dict get [::zilk::wires::within [dict get $figure edges $edge path] [dict get $lumped values cell_$edge] 5.0] pass]
        }
        set outcome
    } {1 1}
}

# A second simulation of every figure of one wire: a deck of another form,
# written by hand in tests/cases with 8 segments, crossings found by when and
# the driver on one supply source, against the sweep

test wiresrun-9 {sky130 met1 at 1000 um: path and wire delays, far-end slews and energy agree with a hand-written deck within 1 %, and the edges differ by more than that} {
    set channel [open [file join $here cases wires second_sky130.sp]]
    set deck [string map [list "{{PDK_ROOT}}" $::env(PDK_ROOT)] [read $channel]]
    close $channel
    set names {second_path_fall second_path_rise second_wire_fall second_wire_rise second_slew_fall second_slew_rise second_energy}
    set second [dict get [::zilk::pool::run [list [dict create name second deck $deck expects $names kit [part sky130 context]]]] second]
    lassign [sweep sky130 second.sweep [::zilk::lef::layer [part sky130 layers] met1] {1000}] figure
    set results {}
    foreach edge {rise fall} {
        foreach {item name} {path path wire wire far_slew slew} {
            lappend results $item.$edge [dict get [::zilk::wires::within [dict get $figure edges $edge $item] \
                [dict get $second second_${name}_$edge] 1.0] pass]
        }
    }
    lappend results energy [dict get [::zilk::wires::within [dict get $figure energy] [dict get $second second_energy] 1.0] pass]
    lappend results swapped [expr {abs([dict get $second second_path_rise] / [dict get $second second_path_fall] - 1) > 0.02}]
} {path.rise 1 wire.rise 1 far_slew.rise 1 path.fall 1 wire.fall 1 far_slew.fall 1 energy 1 swapped 1}


# A second simulation of the Miller form: the same wire with explicit
# coupling capacitors to neighbours that follow the victim at a gain of
# 1 - F, against the Miller-form sweep of Cg + 2 F Cc, and against the
# grounded form, which lies far enough off for the test to tell a factor
test wiresrun-10 {sky130 met1 at 1000 um in Miller form: path delays agree with a deck of explicit coupling to following neighbours within 1 %, and the grounded form lies more than 5 % off} {
    set channel [open [file join $here cases wires second_miller_sky130.sp]]
    set deck [string map [list "{{PDK_ROOT}}" $::env(PDK_ROOT)] [read $channel]]
    close $channel
    set names {miller_path_fall miller_path_rise}
    set second [dict get [::zilk::pool::run [list [dict create name miller deck $deck expects $names kit [part sky130 context]]]] miller]
    set met1 [::zilk::lef::layer [part sky130 layers] met1]
    set coupling {cg_f_per_um 0.0190483e-15 cc_f_per_um 0.105491e-15}
    set results {}
    foreach form {miller grounded} {
        lassign [sweep sky130 second.$form [::zilk::wires::form_layer $met1 $form $coupling] {1000}] figure
        foreach edge {rise fall} {
            set error [dict get [::zilk::wires::within [dict get $figure edges $edge path] [dict get $second miller_path_$edge] 1.0] error]
            lappend results $form.$edge [expr {$form eq "miller" ? abs($error) <= 1.0 : abs($error) > 5.0}]
        }
    }
    set results
} {miller.rise 1 miller.fall 1 grounded.rise 1 grounded.fall 1}

# Failures

test wiresrun-6 {a bracket whose long end is within the bound fails, naming the layer} -body {
    with_spec {wire_bracket_factor 0.2 wire_halvings 2} {
        search ihp-sg13g2 short.bracket [resistive ihp-sg13g2]
    }
} -returnCodes error -match glob -result {layer Metal1: the search bracket does not hold,*within the bound*}

test wiresrun-7 {a driver that misses the bound with no wire at all fails, naming the layer} -body {
    set header [part ihp-sg13g2 header]
    dict set header default_max_transition 0.001
    with_spec {wire_halvings 2} {
        search ihp-sg13g2 no.wire [resistive ihp-sg13g2] $header
    }
} -returnCodes error -match glob -result {layer Metal1: the driver misses the slew bound with no wire at all*}

test wiresrun-8 {a measure that fails, because the window ends before the far end crosses, fails the run} -body {
    with_spec {wire_settle_elmores 0.001 timing_settle_floor_s 1e-12} {
        sweep ihp-sg13g2 short.window [resistive ihp-sg13g2] {8000}
    }
} -returnCodes error -match glob -result {job short.window failed*measure*p0_path_fall*}

cleanupTests
