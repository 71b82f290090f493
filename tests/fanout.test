package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty netlist deck pool leakage statistics report table timing sta audit} {
    package require zilk::$stage
}

set cell sky130_fd_sc_hd__inv_8
set driver_cell sky130_fd_sc_hd__inv_4
# Each case: the fanout of every stage, and where it has them the cell that
# drives the first stage from the step (driver_cell where not) and a
# capacitor in farads on the first stage's input net. Heavy stages hand a
# slow edge to light ones in fanout-5, 16 and 17; fanout-18 is a light
# chain whose first input is slow, about 1.35 ns rising, and fanout-21 and
# 22 are chains of single fanouts from about 0.82 and 1.45 ns rising.
set cases {
    fanout-2 {fanouts {32 32 32 32}}
    fanout-3 {fanouts {16 16 16 16}}
    fanout-4 {fanouts {4 4 4 4}}
    fanout-5 {fanouts {16 1 16 1}}
    fanout-6 {fanouts {1 16 1 16}}
    fanout-16 {fanouts {8 1 8 1}}
    fanout-17 {fanouts {32 1 32 1}}
    fanout-18 {fanouts {1 8 1 2} driver sky130_fd_sc_hd__inv_1 extra 110e-15}
    fanout-21 {fanouts {1 1 1 1} driver sky130_fd_sc_hd__inv_1 extra 60e-15}
    fanout-22 {fanouts {1 1 1 1} driver sky130_fd_sc_hd__inv_1 extra 120e-15}
}
set small {4 4}

# A sky130 inv_8 costs about 14.5 MB in a deck, so a deck holds no more
# cell instances than this
set instance_limit 16

# Rise and fall time of the step, and the largest time step of the transient
set step_s 1e-12

# Settling resistance of the first net where its driver is weaker than the
# timing runs' window allows for. The inv_1 into 120 fF and an inv_8 pin
# rises 20 to 80 % in 1.45 ns, a time constant of about 7.5 kohm, and 45
# kohm gives it six.
set settle_ohms {sky130_fd_sc_hd__inv_1 45e3}

# A copy of the subcircuit NETLIST (lib/netlist.tcl) named after it with
# _mCOUNT, every device line with m=COUNT appended, so that one instance of
# the copy loads its input as COUNT instances of the cell. ngspice 45
# ignores an m= on the instance line of the cell itself without a word,
# which is why the devices carry it.
proc multiplied {netlist count} {
    set cell [dict get $netlist name]
    if {![regexp {^[1-9][0-9]*$} $count] || $count < 2} {
        error "$cell: a multiplied copy needs a count of 2 or more, not \"$count\""
    }
    set name ${cell}_m$count
    set lines {}
    set state before
    foreach entry [::zilk::netlist::logical_lines [dict get $netlist text]] {
        set line [lindex $entry 1]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] in {* $}} {
            lappend lines $line
            continue
        }
        switch -glob -- $state/$first {
            before/.subckt {
                if {[lindex $words 1] ne $cell} {
                    error "$cell: the text opens subcircuit [lindex $words 1]"
                }
                lappend lines [join [lreplace $words 1 1 $name]]
                set state inside
            }
            inside/x* - inside/m* {
                if {[lsearch -glob [string tolower [lrange $words 1 end]] m=*] >= 0} {
                    error "$cell: device line \"$line\" has an m= of its own"
                }
                lappend lines "$line m=$count"
            }
            inside/.ends {
                lappend lines $line
                set state after
            }
            default {
                error "$cell: cannot multiply \"$line\""
            }
        }
    }
    if {$state ne "after"} {
        error "$cell: the subcircuit has no .subckt and .ends around its devices"
    }
    return [list $name [join $lines \n]]
}

# One instance line of the cell of VIEW with the pins of ARC on the nodes
# INPUT and OUTPUT
proc instance {name view arc input output subckt} {
    set nodes {}
    foreach port [dict get $view netlist ports] {
        if {[dict exists $view supplies $port]} {
            lappend nodes supply_$port
        } elseif {$port eq [dict get $arc input]} {
            lappend nodes $input
        } elseif {$port eq [dict get $arc output]} {
            lappend nodes $output
        } else {
            error "[dict get $view cell] port $port is neither a supply nor a pin of the arc"
        }
    }
    return "$name [join $nodes] $subckt"
}

# The fanout chain in ngspice. DRIVER_CELL, one of the drivers of BENCH
# (its first where empty), turns a step into the input of the first stage,
# which also carries EXTRA farads to ground, and every stage drives its
# fanout of FANOUTS (::zilk::sta::loads). FORM puts the loads of a stage in
# one multiplied copy or in separate instances. Both input edges are in one
# transient, each with a settling window of the first net and of every
# stage's load. Returns the deck, the result names and the layout.
proc fanout_deck {bench fanouts form {driver_cell ""} {extra 0}} {
    global instance_limit step_s settle_ohms
    dict with bench {}
    if {$driver_cell eq ""} { set driver_cell [lindex [dict keys $drivers] 0] }
    if {![dict exists $drivers $driver_cell]} {
        error "no driver $driver_cell in the bench"
    }
    set driver [dict get $drivers $driver_cell view]
    set driver_arc [dict get $drivers $driver_cell arc]
    if {![string is double -strict $extra] || !($extra >= 0) || $extra == Inf} {
        error "the capacitance on the first net \"$extra\" is no number of 0 or more"
    }
    set number ::zilk::deck::number
    set stages [llength $fanouts]
    if {!$stages} {
        error "a fanout chain needs 1 or more stages"
    }
    if {$form ni {multiplied separate}} {
        error "loads are multiplied or separate, not \"$form\""
    }
    set loads [::zilk::sta::loads $stages $fanouts]
    set instances [expr {1 + $stages}]
    foreach count $loads {
        incr instances [expr {$form eq "separate" ? $count : $count > 0}]
    }
    if {$instances > $instance_limit} {
        error "fanouts $fanouts with $form loads take $instances instances in one deck, over the limit of $instance_limit"
    }
    set cell [dict get $view cell]
    foreach key {models supplies} {
        if {[dict get $driver $key] ne [dict get $view $key]} {
            error "the driver [dict get $driver cell] and $cell differ in their $key"
        }
    }

    # Instances
    set subckts [list [dict get $view netlist text] [dict get $driver netlist text]]
    set lines [list [instance Xdriver $driver $driver_arc zilk_step zilk_in [dict get $driver cell]]]
    set copies {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set from [expr {$stage == 1 ? "zilk_in" : "zilk_n[expr {$stage - 1}]"}]
        set to [expr {$stage == $stages ? "zilk_out" : "zilk_n$stage"}]
        lappend lines [instance Xstage$stage $view $arc $from $to $cell]
        set count [lindex $loads $stage-1]
        if {$count == 1 || ($count > 1 && $form eq "separate")} {
            for {set load 1} {$load <= $count} {incr load} {
                lappend lines [instance Xload${stage}_$load $view $arc $to zilk_open${stage}_$load $cell]
            }
        } elseif {$count > 1} {
            if {![dict exists $copies $count]} {
                dict set copies $count [multiplied [dict get $view netlist] $count]
                lappend subckts [lindex [dict get $copies $count] 1]
            }
            lappend lines [instance Xload$stage $view $arc $to zilk_open$stage [lindex [dict get $copies $count] 0]]
        }
    }
    if {$extra > 0} {
        lappend lines "C_extra zilk_in 0 [$number $extra]"
    }
    set supplies {}
    dict for {pin volts} [dict get $view supplies] {
        lappend supplies "V_$pin supply_$pin 0 DC [$number $volts]"
    }

    # The step rises at t1 and falls at t3, and the first stage's input
    # takes the driver's edge after each
    set high [dict get $view high]
    set first [expr {[dict get $driver_arc sense] eq "negative_unate" ? "fall" : "rise"}]
    set flips [expr {[dict get $arc sense] eq "negative_unate" ? $stages % 2 : 0}]
    set outgoing [dict create rise [expr {$flips ? "fall" : "rise"}] fall [expr {$flips ? "rise" : "fall"}]]
    set first_net [expr {$extra + max([dict get $caps rise], [dict get $caps fall])}]
    if {[dict exists $settle_ohms $driver_cell]} {
        set settle [expr {max([::zilk::spec::get timing_settle_floor_s], [dict get $settle_ohms $driver_cell] * $first_net)}]
    } else {
        set settle [::zilk::timing::window $first_net]
    }
    foreach fanout $fanouts {
        set load [expr {$fanout * max([dict get $caps rise], [dict get $caps fall])}]
        set settle [expr {$settle + [::zilk::timing::window $load]}]
    }
    set t1 [::zilk::spec::get timing_lead_s]
    set t2 [expr {$t1 + $step_s}]
    set t3 [expr {$t2 + $settle}]
    set t4 [expr {$t3 + $step_s}]
    set stop [expr {$t4 + $settle}]
    set wave [join [lmap value [list 0 0 $t1 0 $t2 $high $t3 $high $t4 0] {$number $value}]]

    # Delay and slew after each input edge
    set measures {}
    set names [dict create]
    foreach edge {rise fall} {
        set after [expr {$edge eq $first ? "" : " td=[$number $t3]"}]
        set to [dict get $outgoing $edge]
        set name [::zilk::deck::result_name fanout delay $edge]
        lappend measures "meas tran $name trig v(zilk_in) val=[$number [expr {$high * [dict get $shares input_$edge]}]]$after $edge=1\
            targ v(zilk_out) val=[$number [expr {$high * [dict get $shares output_$to]}]]$after $to=1"
        dict set names delay $edge $name
        lassign [expr {$edge eq "rise" ? {lower upper} : {upper lower}}] from until
        set name [::zilk::deck::result_name fanout slew $edge]
        lappend measures "meas tran $name trig v(zilk_in) val=[$number [expr {$high * [dict get $shares ${from}_$edge]}]]$after $edge=1\
            targ v(zilk_in) val=[$number [expr {$high * [dict get $shares ${until}_$edge]}]]$after $edge=1"
        dict set names slew $edge $name
    }

    # Both ends at their rails before each edge and at the end
    set before [dict create zilk_in [expr {$first eq "fall" ? $high : 0.0}]]
    dict set before zilk_out [expr {$flips ? $high - [dict get $before zilk_in] : [dict get $before zilk_in]}]
    set rails [dict create]
    foreach node {zilk_in zilk_out} {
        set level [dict get $before $node]
        foreach {moment time rail} [list start [expr {$t1 / 2}] $level middle $t3 [expr {$high - $level}] \
                end [expr {$stop - 0.01 * $settle}] $level] {
            set name [::zilk::deck::result_name fanout $node $moment]
            lappend measures "meas tran $name find v($node) at=[$number $time]"
            dict set rails $name $rail
        }
    }
    set printed [concat [dict values [dict get $names delay]] [dict values [dict get $names slew]] [dict keys $rails]]
    lappend measures "print [join $printed]"

    set options [join [lmap {key value} [::zilk::spec::get timing_options] {string cat $key = $value}]]
    set channel [open [file join $::here cases timing fanout_chain.sp]]
    set template [read $channel]
    close $channel
    set more [expr {$extra > 0 ? ", [format %.4g [expr {$extra * 1e15}]] fF more on its input" : ""}]
    set deck [::zilk::deck::fill $template [dict create \
        STAGES $stages CELL $cell CORNER [dict get $view corner] FANOUTS [join $fanouts] FORM $form \
        DRIVER [dict get $driver cell] MORE $more MODELS [dict get $view models] SUBCKTS [join $subckts \n\n] \
        SUPPLIES [join $supplies \n] CHAIN [join $lines \n] WAVE $wave OPTIONS $options \
        TEMP [dict get $view temp] STEP [$number $step_s] STOP [$number $stop] MEASURES [join $measures \n]]]
    return [list $deck $printed [dict create names $names rails $rails outgoing $outgoing \
        derate [dict get $shares derate] high $high]]
}

# Delay and slew in seconds after each input edge, with the output edge,
# from the results of a fanout deck. The slew is the library's, the time
# between its thresholds over its derate.
proc fanout_figures {layout results deckname} {
    set margin [expr {[::zilk::spec::get timing_settle_share] * [dict get $layout high]}]
    set names [concat [dict values [dict get $layout names delay]] [dict values [dict get $layout names slew]] \
        [dict keys [dict get $layout rails]]]
    foreach name $names {
        if {![dict exists $results $name] || ![::zilk::statistics::finite [dict get $results $name]]} {
            error "$deckname: no number for $name"
        }
    }
    dict for {name rail} [dict get $layout rails] {
        if {abs([dict get $results $name] - $rail) > $margin} {
            error "$deckname: $name is [format %.4g [dict get $results $name]] V, not at its rail of [format %.4g $rail] V"
        }
    }
    set figures [dict create]
    foreach edge {rise fall} {
        dict set figures $edge [dict create \
            delay [dict get $results [dict get $layout names delay $edge]] \
            slew [expr {[dict get $results [dict get $layout names slew $edge]] / [dict get $layout derate]}] \
            edge [dict get $layout outgoing $edge]]
    }
    return $figures
}

# The chain's arrival after each input EDGE of SLEW seconds, looked up stage
# by stage in the written tables as OpenSTA does without parasitics: a
# stage's load is its fanout of input pins at the capacitance of the edge
# they see. With SWAP set, every lookup takes the other edge's tables and
# capacitance.
proc by_hand {liberty arc edge slew fanouts {swap 0}} {
    set header [::zilk::liberty::read_header $liberty]
    set cell [dict get $arc cell]
    set record [dict get [::zilk::liberty::read_cells $liberty $header [list $cell]] $cell]
    set group ""
    foreach pin [dict get $record pins] {
        if {[dict get $pin name] eq [dict get $arc input]} {
            foreach side {rise fall} {
                dict set caps $side [::zilk::liberty::si $header capacitance [dict get $pin ${side}_capacitance]]
            }
        }
        if {[dict get $pin name] eq [dict get $arc output]} {
            foreach timing [dict get $pin timing] {
                if {[dict get $timing related_pin] eq [dict get $arc input]} { set group $timing }
            }
        }
    }
    if {$group eq ""} {
        error "$liberty: $cell has no timing group from [dict get $arc input]"
    }
    set edges [::zilk::timing::edges [dict get $group timing_sense]]
    set total 0.0
    foreach fanout $fanouts {
        set entry [dict get $edges [expr {$swap ? [dict get {rise fall fall rise} $edge] : $edge}]]
        set load [expr {$fanout * [dict get $caps [dict get $entry output]]}]
        set tables {}
        foreach part {delay transition} {
            set kind [dict get $entry $part]
            lappend tables [::zilk::liberty::table_si $header [dict get $group tables $kind] $kind]
        }
        set total [expr {$total + [::zilk::table::bilinear [lindex $tables 0] $slew $load]}]
        set slew [::zilk::table::bilinear [lindex $tables 1] $slew $load]
        set edge [dict get $edges $edge output]
    }
    return $total
}

# The views and arcs of the cell and of each of DRIVER_CELLS from the kit
# (view and arc, and drivers, a view and arc under each driver's name, the
# first also as driver and driver_arc), the kit's header, and from the
# written Liberty its thresholds (shares) and the cell's input capacitance
# of each edge (caps), which sizes the settling windows
proc bench {kit liberty cell driver_cells} {
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header [concat [list $cell] $driver_cells]]
    set bench [dict create header $header drivers {}]
    foreach name [concat [list $cell] $driver_cells] {
        set record [dict get $shipped $name]
        set view [::zilk::leakage::view $kit $header $record [::zilk::netlist::read [dict get $kit netlist] $name]]
        set arc [dict replace [lindex [::zilk::timing::arcs $view $record $header] 0] cell $name]
        if {$name eq $cell} {
            dict set bench view $view
            dict set bench arc $arc
        } else {
            dict set bench drivers $name [dict create view $view arc $arc]
        }
    }
    set first [lindex $driver_cells 0]
    dict set bench driver [dict get $bench drivers $first view]
    dict set bench driver_arc [dict get $bench drivers $first arc]
    set written [::zilk::liberty::read_header $liberty]
    dict set bench shares [::zilk::timing::thresholds $written]
    set record [dict get [::zilk::liberty::read_cells $liberty $written [list $cell]] $cell]
    foreach pin [dict get $record pins] {
        if {[dict get $pin name] eq [dict get $bench arc input]} {
            foreach edge {rise fall} {
                dict set bench caps $edge [::zilk::liberty::si $written capacitance [dict get $pin ${edge}_capacitance]]
            }
        }
    }
    if {![dict exists $bench caps]} {
        error "$liberty: $cell has no pin [dict get $bench arc input]"
    }
    return $bench
}

# Every case, the small chain in both forms and the driver alone into the
# written input capacitance through the pool at once, then OpenSTA on each
# case and edge at the slew that ngspice gave
proc measure {bench kit liberty cases small} {
    global step_s
    set context [::zilk::kits::run_context $kit]
    set shares [dict get $bench shares]
    set points [lmap edge {rise fall} {
        list [expr {$step_s * ([dict get $shares upper_$edge] - [dict get $shares lower_$edge]) / [dict get $shares derate]}] \
            [dict get $bench caps $edge]
    }]
    lassign [::zilk::timing::sweep [dict get $bench driver] [dict get $bench driver_arc] [dict get $bench header] $points] \
        deck expects driver_layout
    set jobs [list [dict create name driver deck $deck expects $expects kit $context]]
    set layouts [dict create]
    set runs [concat $cases [list small-multiplied [list fanouts $small] small-separate [list fanouts $small]]]
    foreach {name case} $runs {
        set form [expr {$name eq "small-separate" ? "separate" : "multiplied"}]
        set driver [expr {[dict exists $case driver] ? [dict get $case driver] : ""}]
        set extra [expr {[dict exists $case extra] ? [dict get $case extra] : 0}]
        lassign [fanout_deck $bench [dict get $case fanouts] $form $driver $extra] deck expects layout
        lappend jobs [dict create name $name deck $deck expects $expects kit $context]
        dict set layouts $name $layout
    }
    set results [::zilk::pool::run $jobs]

    set bound [::zilk::spec::get timed_path_pct]
    set arc [dict get $bench arc]
    set measured [dict create driver [::zilk::timing::figures [dict get $bench driver] [dict get $bench driver_arc] \
        [dict get $bench header] $driver_layout [dict get $results driver] driver]]
    foreach {name case} $runs {
        set fanouts [dict get $case fanouts]
        set figures [fanout_figures [dict get $layouts $name] [dict get $results $name] $name]
        if {[string match small-* $name]} {
            dict set measured $name $figures
            continue
        }
        set rows {}
        foreach edge {rise fall} {
            set spice [dict get $figures $edge delay]
            set slew [dict get $figures $edge slew]
            set sta [::zilk::sta::chain $liberty [dict get $arc cell] [dict get $arc input] [dict get $arc output] \
                [llength $fanouts] $slew 0 [file join [temporaryDirectory] sta $name $edge] $fanouts]
            set timed [dict get $sta $edge seconds]
            set pct [::zilk::statistics::error_pct $spice $timed]
            if {[dict get $sta $edge edge] ne [dict get $figures $edge edge]} {
                set verdict "other-edge"
            } else {
                set verdict [expr {abs($pct) <= $bound ? "pass" : "miss"}]
            }
            lappend rows [dict create edge $edge slew $slew spice $spice sta $timed pct $pct verdict $verdict]
        }
        dict set measured $name [dict create fanouts $fanouts rows $rows]
    }
    return $measured
}

# The written Liberty, from the timing and audit runs of sky130 in a copy
# of the project, with the ngspice cache that every test of this tree shares
set project [file normalize [file join $here ..]]
set copy [file join [temporaryDirectory] zilk-fanout-copy]
file delete -force $copy
file mkdir $copy
foreach item {zilk lib decks signoff yosys sta} {
    file copy [file join $project $item] $copy
}
set timing_status [catch {exec tclsh [file join $copy zilk] timing -kit sky130 -jobs 2 2>@1} timing_output]
set audit_status [catch {exec tclsh [file join $copy zilk] audit -kit sky130 -cells $cell -jobs 2 2>@1} audit_output]
set kit [::zilk::kits::get sky130]
set liberty [file join $copy [::zilk::kits::build_dir $kit] liberty [::zilk::audit::library_name $kit].lib]

::zilk::pool::configure -root [file join [temporaryDirectory] pool] -jobs 3 -progress 0 \
    -cache $::zilk::test::cache

set drivers [list $driver_cell]
foreach {name case} $cases {
    if {[dict exists $case driver] && [dict get $case driver] ni $drivers} { lappend drivers [dict get $case driver] }
}
set bench_status [catch {bench $kit $liberty $cell $drivers} bench]
set measure_status 1
set measured $bench
if {!$bench_status} {
    set measure_status [catch {measure $bench $kit $liberty $cases $small} measured]
}

# The table of figures, for the log
if {!$measure_status} {
    puts [format "fanout: %-9s %-12s %-4s %9s %13s %13s %8s  %s" test fanouts edge "slew (ps)" "ngspice (ns)" \
        "OpenSTA (ns)" "error %" verdict]
    foreach {name case} $cases {
        set fanouts [dict get $case fanouts]
        foreach row [dict get $measured $name rows] {
            dict with row {}
            puts [format "fanout: %-9s %-12s %-4s %9.2f %13.6f %13.6f %8s  %s" $name [join $fanouts /] $edge \
                [expr {$slew * 1e12}] [expr {$spice * 1e9}] [expr {$sta * 1e9}] [::zilk::report::pct $pct] $verdict]
        }
    }
} else {
    puts "fanout: the chains could not be measured: $measured"
}

# The figures of one case, each edge's ngspice and OpenSTA arrivals in ns,
# error in percent and verdict
proc case_result {name} {
    if {$::measure_status} {
        error "the chains could not be measured: $::measured"
    }
    lmap row [dict get $::measured $name rows] {
        list [dict get $row edge] [format %.6g [expr {[dict get $row spice] * 1e9}]] \
            [format %.6g [expr {[dict get $row sta] * 1e9}]] [::zilk::report::pct [dict get $row pct]] \
            [dict get $row verdict]
    }
}

# A case passes when every edge's verdict does, whatever its figures
proc verdicts_match {expected actual} {
    expr {[lmap entry $actual {list [lindex $entry 0] [lindex $entry end]}] eq $expected}
}
customMatch verdicts verdicts_match

test fanout-1 {the timing and audit runs of sky130 write a library whose inv_8 has its timing group from A} {
    foreach {what status output} [list timing $timing_status $timing_output audit $audit_status $audit_output] {
        if {$status} { error "zilk $what failed: $output" }
    }
    set header [::zilk::liberty::read_header $liberty]
    set record [dict get [::zilk::liberty::read_cells $liberty $header [list $cell]] $cell]
    set groups {}
    foreach pin [dict get $record pins] {
        foreach group [dict get $pin timing] {
            lappend groups [dict get $pin name] [dict get $group related_pin] [dict get $group timing_sense] \
                [lsort [dict keys [dict get $group tables]]]
        }
    }
    set groups
} {Y A negative_unate {cell_fall cell_rise fall_transition rise_transition}}

foreach {name case} $cases {
    set fanouts [dict get $case fanouts]
    set from [expr {[dict exists $case driver] ? ", the first driven by [dict get $case driver] with [format %.4g [expr {[dict get $case extra] * 1e15}]] fF more on its input" : ""}]
    test $name "four stages of fanouts [join $fanouts {, }]$from: OpenSTA within timed_path_pct of ngspice on both input edges" \
        -body [list case_result $name] -match verdicts -result {{rise pass} {fall pass}}
}

# The second simulation: each load its own instance against the multiplied
# copies. The two edges differ by far more than the bound, so a swap would
# show.
test fanout-7 {two stages of fanout 4: separate loads and multiplied copies agree within 0.01 % on delay and slew} {
    if {$measure_status} { error $measured }
    set results {}
    foreach edge {rise fall} {
        foreach kind {delay slew} {
            set copied [dict get $measured small-multiplied $edge $kind]
            set separate [dict get $measured small-separate $edge $kind]
            lappend results $edge $kind [expr {abs($copied - $separate) <= 1e-4 * $separate}]
        }
    }
    set rise [dict get $measured small-multiplied rise delay]
    set fall [dict get $measured small-multiplied fall delay]
    lappend results [expr {abs($rise / $fall - 1) > 1e-3}]
} {rise delay 1 rise slew 1 fall delay 1 fall slew 1 1}

# A second simulation of another form for the slew: the driver alone from
# the same step into a capacitor of the written input capacitance of each
# edge. An inv_8 input takes its charge unevenly over the swing, so the two
# agree only roughly, but the edges differ by more than a factor of 2.
test fanout-7b {two stages of fanout 4: the slew at the first input is the driver's transition into the written capacitance within 25 %} {
    if {$measure_status} { error $measured }
    lassign [dict get $measured driver] rising falling
    set transitions [dict create rise [dict get $rising values rise_transition] fall [dict get $falling values fall_transition]]
    set results {}
    foreach edge {rise fall} {
        lappend results $edge [expr {abs([dict get $measured small-multiplied $edge slew] / [dict get $transitions $edge] - 1) <= 0.25}]
    }
    lappend results [expr {[dict get $transitions rise] > 2 * [dict get $transitions fall]}]
} {rise 1 fall 1 1}

# OpenSTA against the lookup by hand in the same tables, and the error
# figure against its formula
test fanout-8 {every case and edge: OpenSTA is the lookup by hand within path_lookup_pct} {
    if {$measure_status} { error $measured }
    set results {}
    foreach {name case} $cases {
        set fanouts [dict get $case fanouts]
        foreach row [dict get $measured $name rows] {
            dict with row {}
            set hand [by_hand $liberty [dict get $bench arc] $edge $slew $fanouts]
            lappend results [expr {abs($sta - $hand) <= [::zilk::spec::get path_lookup_pct] / 100.0 * $hand
                && abs($pct - 100.0 * ($sta - $spice) / $spice) < 1e-9}]
        }
    }
    lsort -unique $results
} 1
test fanout-8b {fanouts of 16: the lookup with the edges swapped is more than 2 % off OpenSTA, so fanout-8 can tell} {
    if {$measure_status} { error $measured }
    lmap row [dict get $measured fanout-3 rows] {
        set swapped [by_hand $liberty [dict get $bench arc] [dict get $row edge] [dict get $row slew] {16 16 16 16} 1]
        expr {abs($swapped - [dict get $row sta]) > 0.02 * [dict get $row sta]}
    }
} {1 1}

# The multiplied copy
set demo [dict create name demo_inv ports {A VGND VPWR Y} text [join {
    {.subckt demo_inv A VGND VPWR Y}
    {* two devices}
    {X0 Y A VGND VGND nfet w=0.65 l=0.15}
    {X1 Y A VPWR VPWR pfet}
    {+ w=1 l=0.15}
    {.ends}
} \n]]
test fanout-9 {the multiplied copy is renamed and every device line takes m, the continuation joined} {
    multiplied $demo 3
} {demo_inv_m3 {.subckt demo_inv_m3 A VGND VPWR Y
* two devices
X0 Y A VGND VGND nfet w=0.65 l=0.15 m=3
X1 Y A VPWR VPWR pfet  w=1 l=0.15 m=3
.ends}}
test fanout-10 {a count under 2 or not a count, a device with its own m, a resistor, or a garbled subcircuit fails} {
    set outcomes {}
    foreach count {1 0 -2 two 2.5} {
        catch {multiplied $demo $count} message
        lappend outcomes $message
    }
    foreach {from to} [list "w=0.65 l=0.15" "w=0.65 l=0.15 m=2" "* two devices" "R1 Y VGND 1k" .ends "" \
            ".subckt demo_inv " ".subckt other_inv " ".subckt demo_inv A VGND VPWR Y" ""] {
        catch {multiplied [dict replace $demo text [string map [list $from $to] [dict get $demo text]]] 2} message
        lappend outcomes $message
    }
    join $outcomes \n
} {demo_inv: a multiplied copy needs a count of 2 or more, not "1"
demo_inv: a multiplied copy needs a count of 2 or more, not "0"
demo_inv: a multiplied copy needs a count of 2 or more, not "-2"
demo_inv: a multiplied copy needs a count of 2 or more, not "two"
demo_inv: a multiplied copy needs a count of 2 or more, not "2.5"
demo_inv: device line "X0 Y A VGND VGND nfet w=0.65 l=0.15 m=2" has an m= of its own
demo_inv: cannot multiply "R1 Y VGND 1k"
demo_inv: the subcircuit has no .subckt and .ends around its devices
demo_inv: the text opens subcircuit other_inv
demo_inv: cannot multiply "X0 Y A VGND VGND nfet w=0.65 l=0.15"}

# The deck
test fanout-11 {fanouts 3 and 2: the chain's instances, the loads of each stage in one multiplied copy} {
    if {$bench_status} { error $bench }
    lassign [fanout_deck $bench {3 2} multiplied] deck
    set found [regexp -all -inline -line {^X\S+ .*$} $deck]
    lsearch -all -inline -not -glob $found {X[0-9]*}
} {{Xdriver zilk_step supply_VGND supply_VNB supply_VPB supply_VPWR zilk_in sky130_fd_sc_hd__inv_4} {Xstage1 zilk_in supply_VGND supply_VNB supply_VPB supply_VPWR zilk_n1 sky130_fd_sc_hd__inv_8} {Xload1 zilk_n1 supply_VGND supply_VNB supply_VPB supply_VPWR zilk_open1 sky130_fd_sc_hd__inv_8_m2} {Xstage2 zilk_n1 supply_VGND supply_VNB supply_VPB supply_VPWR zilk_out sky130_fd_sc_hd__inv_8} {Xload2 zilk_out supply_VGND supply_VNB supply_VPB supply_VPWR zilk_open2 sky130_fd_sc_hd__inv_8_m2}}
test fanout-12 {fanouts 3 and 2 with separate loads: one instance a load; single loads are plain instances in either form} {
    if {$bench_status} { error $bench }
    set results {}
    foreach {fanouts form} {{3 2} separate {2 1} multiplied} {
        lassign [fanout_deck $bench $fanouts $form] deck
        lappend results [lmap line [regexp -all -inline -line {^X(?:stage|load)\S+ .*$} $deck] {
            list [lindex $line 0] [lindex $line 1] [lindex $line end]
        }] [regexp {\.subckt \S+_m\d} $deck]
    }
    set results
} {{{Xstage1 zilk_in sky130_fd_sc_hd__inv_8} {Xload1_1 zilk_n1 sky130_fd_sc_hd__inv_8} {Xload1_2 zilk_n1 sky130_fd_sc_hd__inv_8} {Xstage2 zilk_n1 sky130_fd_sc_hd__inv_8} {Xload2_1 zilk_out sky130_fd_sc_hd__inv_8} {Xload2_2 zilk_out sky130_fd_sc_hd__inv_8}} 0 {{Xstage1 zilk_in sky130_fd_sc_hd__inv_8} {Xload1_1 zilk_n1 sky130_fd_sc_hd__inv_8} {Xstage2 zilk_n1 sky130_fd_sc_hd__inv_8} {Xload2_1 zilk_out sky130_fd_sc_hd__inv_8}} 0}
test fanout-19 {a chain with another driver and a capacitor on its first net: the driver's instance, the capacitor and the title} {
    if {$bench_status} { error $bench }
    lassign [fanout_deck $bench {1 2} multiplied sky130_fd_sc_hd__inv_1 110e-15] deck
    list [lindex [split $deck \n] 0] [regexp -all -inline -line {^(?:Xdriver|C_)\S* .*$} $deck]
} {{* ZILK fanout chain: 2 stages of sky130_fd_sc_hd__inv_8 at tt_025C_1v80, fanouts 1 2, loads multiplied, driven by sky130_fd_sc_hd__inv_1 from a step, 110 fF more on its input} {{Xdriver zilk_step supply_VGND supply_VNB supply_VPB supply_VPWR zilk_in sky130_fd_sc_hd__inv_1} {C_extra zilk_in 0 1.1e-13}}}
test fanout-20 {a driver not in the bench, or a capacitance on the first net below 0, not a number or infinite, fails} {
    if {$bench_status} { error $bench }
    set outcomes {}
    foreach {driver extra} {sky130_fd_sc_hd__buf_2 0 sky130_fd_sc_hd__inv_1 -1e-15 sky130_fd_sc_hd__inv_1 110f
            sky130_fd_sc_hd__inv_1 Inf sky130_fd_sc_hd__inv_1 NaN} {
        catch {fanout_deck $bench {1 2} multiplied $driver $extra} message
        lappend outcomes $message
    }
    join $outcomes \n
} {no driver sky130_fd_sc_hd__buf_2 in the bench
the capacitance on the first net "-1e-15" is no number of 0 or more
the capacitance on the first net "110f" is no number of 0 or more
the capacitance on the first net "Inf" is no number of 0 or more
the capacitance on the first net "NaN" is no number of 0 or more}
test fanout-23 {the first net settles for 45 kohm times its capacitance behind an inv_1, and for the timing runs' window behind the inv_4} {
    if {$bench_status} { error $bench }
    set cap [expr {max([dict get $bench caps rise], [dict get $bench caps fall])}]
    set rest [expr {max(0.3e-9, 10e3 * $cap) + max(0.3e-9, 10e3 * 2 * $cap)}]
    set hand [list [expr {45e3 * (110e-15 + $cap)}] [expr {max(0.3e-9, 10e3 * (110e-15 + $cap))}]]
    set results {}
    foreach driver {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4} expected $hand {
        lassign [fanout_deck $bench {1 2} multiplied $driver 110e-15] deck
        regexp {PWL\(([^)]*)\)} $deck -> wave
        set first [expr {[lindex $wave 6] - [lindex $wave 4] - $rest}]
        lappend results [expr {abs($first - $expected) < 1e-3 * $expected}]
    }
    set results
} {1 1}

test fanout-13 {a deck at the instance limit is made, one past it fails before ngspice, as do separate loads of fanout 32} {
    if {$bench_status} { error $bench }
    set outcomes {}
    foreach {fanouts form} {{2 2 2 2 2 2 1 2} multiplied {2 2 2 2 2 2 2 2} multiplied {3 11} separate {3 12} separate
            {32 32} separate} {
        lappend outcomes [expr {[catch {fanout_deck $bench $fanouts $form} message] ? $message : "made"}]
    }
    join $outcomes \n
} {made
fanouts 2 2 2 2 2 2 2 2 with multiplied loads take 17 instances in one deck, over the limit of 16
made
fanouts 3 12 with separate loads take 17 instances in one deck, over the limit of 16
fanouts 32 32 with separate loads take 66 instances in one deck, over the limit of 16}
test fanout-14 {a fanout of 0, below it or not a count, no stage, or another form fails} {
    if {$bench_status} { error $bench }
    set outcomes {}
    foreach {fanouts form} {{4 0} multiplied {-1 4} multiplied {4 four} multiplied {4 1.5} multiplied {} multiplied {4 4} copied} {
        catch {fanout_deck $bench $fanouts $form} message
        lappend outcomes $message
    }
    join $outcomes \n
} {stage 2: fanout "0" is no count of 1 or more
stage 1: fanout "-1" is no count of 1 or more
stage 2: fanout "four" is no count of 1 or more
stage 2: fanout "1.5" is no count of 1 or more
a fanout chain needs 1 or more stages
loads are multiplied or separate, not "copied"}

# The figures of a deck, from made-up results
test fanout-15 {the figures take the slew over the derate and fail on a missing or garbled result or an output off its rail} {
    if {$bench_status} { error $bench }
    lassign [fanout_deck $bench {4 4} multiplied] deck expects layout
    set high [dict get $layout high]
    set good [dict create]
    foreach name $expects { dict set good $name 1e-10 }
    dict for {name rail} [dict get $layout rails] { dict set good $name $rail }
    set outcomes {}
    set figures [fanout_figures [dict replace $layout derate 0.5] $good demo]
    lappend outcomes [dict get $figures rise slew] [dict get $figures fall edge]
    foreach {name value} [list fanout_delay_rise {} fanout_slew_fall abc fanout_zilk_out_middle [expr {0.02 * $high}] \
            fanout_zilk_in_end [expr {0.98 * $high}]] {
        set results [expr {$value eq "" ? [dict remove $good $name] : [dict replace $good $name $value]}]
        catch {fanout_figures $layout $results demo} message
        lappend outcomes $message
    }
    join $outcomes \n
} {2e-10
fall
demo: no number for fanout_delay_rise
demo: no number for fanout_slew_fall
demo: fanout_zilk_out_middle is 0.036 V, not at its rail of 0 V
demo: fanout_zilk_in_end is 1.764 V, not at its rail of 1.8 V}

cleanupTests
