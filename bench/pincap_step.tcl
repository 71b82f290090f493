#!/usr/bin/env tclsh
# Capacitance decks at a fixed 2 ps step against a 2 ps grid through each ramp and a step count in each settling window.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
foreach stage {spec kits liberty netlist deck pool logic leakage capacitance storage sequential} {
    package require zilk::$stage
}

namespace eval ::study {
    variable options [dict create -root [file join [file dirname [file dirname [file normalize [info script]]]] build study-pincap] -jobs 4 -steps 400 \
        -kits {sky130 ihp-sg13g2} -cells {} -settle {1 2} -fresh 0 -doc "" -bound 0.2 \
        -probe {ihp-sg13g2 sg13g2_inv_8} -sweep {ihp-sg13g2 sg13g2_a221oi_1 {100 200 400}} -from ""]
    variable spec_settle [::zilk::spec::get pincap_settle_s]
}

# Deck text of each scheme

proc ::study::step {} {
    return [::zilk::spec::get pincap_step_s]
}

proc ::study::ramp_count {ramp} {
    return [expr {int(ceil($ramp / [step] - 1e-9))}]
}

# Corners of the grid scheme's ramp source: today's corners and a point
# every step through each ramp
proc ::study::grid_wave {times high} {
    dict with times {}
    set count [ramp_count $ramp]
    set points [list 0 0 $rise_at 0]
    for {set k 1} {$k < $count} {incr k} {
        lappend points [expr {$rise_at + $ramp * $k / $count}] [expr {$high * $k / $count}]
    }
    lappend points $rise_end $high $fall_at $high
    for {set k 1} {$k < $count} {incr k} {
        lappend points [expr {$fall_at + $ramp * $k / $count}] [expr {$high * ($count - $k) / $count}]
    }
    lappend points $fall_end 0
    return $points
}

proc ::study::plain_wave {times high} {
    dict with times {}
    return [list 0 0 $rise_at 0 $rise_end $high $fall_at $high $fall_end 0]
}

# The deck of SCHEME (today or grid) made from a deck that pincap or zcap
# wrote with SETTLE, whichever scheme that deck follows. Only the ramp
# sources and the tran line differ between the two.
proc ::study::rewrite {deck scheme settle high steps} {
    set times [::zilk::deck::ramp_times $settle]
    set wave [expr {$scheme eq "grid" ? [grid_wave $times $high] : [plain_wave $times $high]}]
    set pwl "PWL([join [lmap value $wave {::zilk::deck::number $value}]])"
    set tran "tran [::zilk::deck::number [step]] [::zilk::deck::number [dict get $times stop]]"
    if {$scheme eq "grid"} {
        append tran " 0 [::zilk::deck::number [expr {$settle / $steps}]]"
    }
    set lines {}
    set ramps 0
    set trans 0
    foreach line [split $deck \n] {
        if {[regexp {^(V(?:IN|OUT)_[cz]\d+ \S+ 0) PWL\(.*\)$} $line -> head]} {
            set line "$head $pwl"
            incr ramps
        } elseif {[regexp {^tran } $line]} {
            set line $tran
            incr trans
        }
        lappend lines $line
    }
    if {!$ramps || $trans != 1} {
        error "deck has $ramps ramp sources and $trans tran lines" {} {STUDY}
    }
    return [join $lines \n]
}

# The scheme the product's own decks follow, text for text
proc ::study::product_scheme {jobs settle high steps} {
    set found {}
    foreach scheme {today grid} {
        set same 1
        foreach job $jobs {
            if {[dict get $job deck] ne [rewrite [dict get $job deck] $scheme $settle $high $steps]} {
                set same 0
                break
            }
        }
        if {$same} { lappend found $scheme }
    }
    return [expr {[llength $found] == 1 ? [lindex $found 0] : "neither"}]
}

# Views and jobs

proc ::study::views {kitname cells} {
    set kit [::zilk::kits::get $kitname]
    if {![llength $cells]} { set cells [concat [dict get $kit cells] [dict get $kit basis]] }
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header $cells]
    set views [dict create]
    foreach cell $cells {
        set netlist [::zilk::netlist::read [dict get $kit netlist] $cell]
        set view [::zilk::leakage::view $kit $header [dict get $shipped $cell] $netlist]
        if {[llength [::zilk::storage::loops $view]]} {
            dict set view storage [::zilk::storage::analyse $view]
        }
        dict set views $cell $view
    }
    return [list $kit $views]
}

# The cell's decks as the audit builds them
proc ::study::cell_jobs {view context} {
    if {[dict exists $view storage]} {
        return [::zilk::sequential::jobs $view $context]
    }
    return [::zilk::leakage::jobs $view $context]
}

# State table from form A, for the vectors that leave an output in Z
proc ::study::form_a_table {view context} {
    set cell [dict get $view cell]
    lassign [cell_jobs $view $context] jobs layout
    set job [lindex [lmap job $jobs {expr {[dict get $job name] eq "$cell.form_a" ? $job : [continue]}}] 0]
    set results [::zilk::pool::run [list $job]]
    if {[dict exists $view storage]} {
        return [::zilk::sequential::table $view [dict get $layout states] [dict get $results $cell.form_a] $cell.form_a]
    }
    return [::zilk::leakage::table $view [dict get $results $cell.form_a] $cell.form_a]
}

# Capacitance jobs of a cell and their copies, at FACTOR times the settling time
proc ::study::cap_jobs {view context table factor} {
    variable spec_settle
    set ::zilk::spec::pincap_settle_s [expr {$factor * $spec_settle}]
    try {
        lassign [cell_jobs $view $context] jobs layout
        set caps [lmap job $jobs {expr {[regexp {\.pincap\d+$} [dict get $job name]] ? $job : [continue]}}]
        set copies [dict get $layout pincap]
        if {$table ne ""} {
            lassign [::zilk::capacitance::zcap_jobs $view $table $context] zcap_jobs zcap_copies
            lappend caps {*}$zcap_jobs
            lappend copies {*}$zcap_copies
        }
    } finally {
        set ::zilk::spec::pincap_settle_s $spec_settle
    }
    return [list $caps $copies]
}

# Runs

# Results, wall time in ms and the count of jobs the cache answered
proc ::study::run_scheme {jobs scheme settle high steps} {
    set variant [lmap job $jobs {
        dict set job deck [rewrite [dict get $job deck] $scheme $settle $high $steps]
    }]
    set before [dict get [::zilk::pool::counters] cached]
    set start [clock milliseconds]
    set results [::zilk::pool::run $variant]
    set elapsed [expr {[clock milliseconds] - $start}]
    return [list $results $elapsed [expr {[dict get [::zilk::pool::counters] cached] - $before}]]
}

proc ::study::pct {a b} {
    return [expr {100.0 * ($b - $a) / $a}]
}

# Rows of pin figures (the mean over the vectors, as pincaps gives them) and of single vectors
proc ::study::compare {view copies today grid} {
    set pins {}
    set a [::zilk::capacitance::pincaps $view $copies $today]
    set b [::zilk::capacitance::pincaps $view $copies $grid]
    dict for {pin edges} $a {
        foreach edge {rise fall} {
            lappend pins [list $pin $edge [dict get $edges $edge] [dict get $b $pin $edge] \
                [pct [dict get $edges $edge] [dict get $b $pin $edge]]]
        }
    }
    set vectors {}
    foreach x [::zilk::capacitance::vector_caps $view $copies $today] y [::zilk::capacitance::vector_caps $view $copies $grid] {
        foreach edge {rise fall} {
            lappend vectors [list [dict get $x pin] [dict get $x side] $edge [pct [dict get $x $edge] [dict get $y $edge]]]
        }
    }
    return [list $pins $vectors]
}

# Time points of one deck under SCHEME, from the ramp voltage of its first
# copy, which the deck writes out beside its results
proc ::study::probe {job scheme settle high steps folder} {
    set deck [rewrite [dict get $job deck] $scheme $settle $high $steps]
    if {![regexp -line {^V(?:IN|OUT)_[cz]\d+ (\S+) 0 PWL} $deck -> node]} {
        error "[dict get $job name]: no ramp source" {} {STUDY}
    }
    file mkdir $folder
    set path [file join $folder [dict get $job name].$scheme.txt]
    set deck [regsub -line {^(tran .*)$} $deck "\\1\nwrdata $path v($node)"]
    ::zilk::pool::run [list [dict replace $job name [dict get $job name].$scheme deck $deck]]

    set channel [open $path]
    set points [lmap line [split [string trim [read $channel]] \n] {lindex $line 0}]
    close $channel
    set times [::zilk::deck::ramp_times $settle]
    set marks [ramp_marks $times]
    dict with times {}
    set windows [list ramp $rise_at $rise_end ramp $fall_at $fall_end \
        settle $rise_end $fall_at settle $fall_end $stop]
    set largest [dict create ramp 0.0 settle 0.0]
    set crossed 0
    foreach t0 [lrange $points 0 end-1] t1 [lrange $points 1 end] {
        foreach {kind start end} $windows {
            if {$t0 >= $start - 1e-18 && $t1 <= $end + 1e-18} {
                dict set largest $kind [expr {max([dict get $largest $kind], $t1 - $t0)}]
            }
        }
        foreach mark $marks {
            if {$t0 < $mark - 1e-18 && $t1 > $mark + 1e-18} { incr crossed }
        }
    }
    set hit 0
    foreach mark $marks {
        foreach t $points {
            if {abs($t - $mark) < 1e-18} { incr hit; break }
        }
    }
    return [dict create points [llength $points] ramp [dict get $largest ramp] settle [dict get $largest settle] \
        marks [llength $marks] hit $hit crossed $crossed]
}

# Every step mark through both ramps, their ends included
proc ::study::ramp_marks {times} {
    dict with times {}
    set count [ramp_count $ramp]
    set marks {}
    foreach start [list $rise_at $fall_at] {
        for {set k 0} {$k <= $count} {incr k} { lappend marks [expr {$start + $ramp * $k / $count}] }
    }
    return $marks
}

# Several step counts on one cell at the normal settling time, in a cache of their own
proc ::study::sweep {kitname cell counts folder} {
    variable options
    variable spec_settle
    ::zilk::pool::configure -jobs [dict get $options -jobs] -root [file join $folder sweep] \
        -cache [file join $folder sweep cache] -progress 0
    lassign [views $kitname [list $cell]] kit views
    set view [dict get $views $cell]
    set context [::zilk::kits::run_context $kit]
    set high [dict get $view high]
    set table [expr {[llength [::zilk::deck::held_outputs $view]] ? [form_a_table $view $context] : ""}]
    lassign [cap_jobs $view $context $table 1] jobs copies
    lassign [run_scheme $jobs today $spec_settle $high 1] today elapsed
    set sweep [dict create today [dict create ms $elapsed]]
    foreach count $counts {
        lassign [run_scheme $jobs grid $spec_settle $high $count] grid elapsed
        lassign [compare $view $copies $today $grid] pins vectors
        dict set sweep $count [dict create ms $elapsed pin [worst $pins 4] vector [worst $vectors 3]]
        puts stderr [format "sweep %s %d steps %.1f s" $cell $count [expr {$elapsed / 1000.0}]]
    }
    return [dict create kit $kitname cell $cell decks [llength $jobs] runs $sweep]
}

proc ::study::main {arguments} {
    variable options
    variable spec_settle
    foreach {flag value} $arguments {
        if {![dict exists $options $flag]} {
            error "unknown option $flag (known: [join [dict keys $options]])" {} {STUDY}
        }
        dict set options $flag $value
    }
    # Tables and document again from a saved run, with no ngspice
    if {[dict get $options -from] ne ""} {
        set channel [open [dict get $options -from]]
        set saved [read $channel]
        close $channel
        set doc [dict get $options -doc]
        dict with saved {}
        dict set options -doc $doc
        report $rows $vector_rows $times $follows $probes $sweep
        if {$doc ne ""} {
            write_doc $doc $rows $vector_rows $times $follows [dict get $options -steps] $probes $sweep $date
        }
        return
    }

    set steps [dict get $options -steps]
    set folder [file normalize [dict get $options -root]]
    if {[dict get $options -fresh]} {
        file delete -force [file join $folder cache] [file join $folder sweep cache]
    }

    # Step counts on one cell
    set sweep {}
    if {[llength [dict get $options -sweep]]} {
        set sweep [sweep {*}[dict get $options -sweep] $folder]
    }

    # Every cell of each kit, both schemes at each settling time
    ::zilk::pool::configure -jobs [dict get $options -jobs] -root $folder \
        -cache [file join $folder cache] -progress 0
    set rows {}
    set vector_rows {}
    set times [dict create]
    set follows {}
    foreach kitname [dict get $options -kits] {
        lassign [views $kitname [dict get $options -cells]] kit views
        set context [::zilk::kits::run_context $kit]
        set turn 0
        dict for {cell view} $views {
            set high [dict get $view high]
            set table [expr {[llength [::zilk::deck::held_outputs $view]] ? [form_a_table $view $context] : ""}]
            foreach factor [dict get $options -settle] {
                set settle [expr {$factor * $spec_settle}]
                lassign [cap_jobs $view $context $table $factor] jobs copies
                lappend follows [product_scheme $jobs $settle $high $steps]

                # The schemes take turns at going first, to spread any drift in load
                set order [expr {$turn % 2 ? {grid today} : {today grid}}]
                incr turn
                set got [dict create]
                foreach scheme $order {
                    lassign [run_scheme $jobs $scheme $settle $high $steps] results elapsed cached
                    dict set got $scheme $results
                    foreach {field amount} [list ms $elapsed cached $cached decks [llength $jobs]] {
                        set sum [expr {[dict exists $times $kitname $factor $scheme $field]
                            ? [dict get $times $kitname $factor $scheme $field] : 0}]
                        dict set times $kitname $factor $scheme $field [expr {$sum + $amount}]
                    }
                    puts stderr [format "%-10s %-28s settle x%s %-5s %2d decks %8.1f s%s" $kitname $cell \
                        $factor $scheme [llength $jobs] [expr {$elapsed / 1000.0}] \
                        [expr {$cached ? " ($cached cached)" : ""}]]
                }

                lassign [compare $view $copies [dict get $got today] [dict get $got grid]] pins vectors
                foreach row $pins { lappend rows [list $kitname $cell $factor {*}$row] }
                foreach row $vectors { lappend vector_rows [list $kitname $cell $factor {*}$row] }
            }
        }
    }

    # Time points of one small deck each way
    set probes [dict create]
    if {[llength [dict get $options -probe]]} {
        lassign [dict get $options -probe] kitname cell
        lassign [views $kitname [list $cell]] kit views
        set view [dict get $views $cell]
        lassign [cap_jobs $view [::zilk::kits::run_context $kit] "" 1] jobs
        dict set probes deck [dict get [lindex $jobs 0] name]
        foreach scheme {today grid} {
            dict set probes $scheme [probe [lindex $jobs 0] $scheme $spec_settle [dict get $view high] $steps \
                [file join $folder probe]]
        }
    }

    set follows [lsort -unique $follows]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set channel [open [file join $folder results.tcl] w]
    puts $channel [dict create options $options date $date rows $rows vector_rows $vector_rows \
        times $times follows $follows probes $probes sweep $sweep]
    close $channel

    report $rows $vector_rows $times $follows $probes $sweep
    if {[dict get $options -doc] ne ""} {
        write_doc [dict get $options -doc] $rows $vector_rows $times $follows $steps $probes $sweep $date
    }
}

# Tables

# The row whose column INDEX is largest in size
proc ::study::worst {rows index} {
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row $index]) > abs([lindex $worst $index])} { set worst $row }
    }
    return $worst
}

proc ::study::at_settle {rows factor} {
    return [lsearch -all -inline -index 2 -exact $rows $factor]
}

# Move of each pin figure from the normal to FACTOR times the settling time, each scheme
proc ::study::settle_moves {rows factor} {
    set by [dict create]
    foreach row $rows {
        lassign $row kit cell f pin edge a b
        dict set by [list $kit $cell $pin $edge] $f [list $a $b]
    }
    set moves {}
    dict for {key figures} $by {
        if {![dict exists $figures 1] || ![dict exists $figures $factor]} continue
        lassign [dict get $figures 1] today_short grid_short
        lassign [dict get $figures $factor] today_long grid_long
        lappend moves [list {*}$key [pct $today_long $today_short] [pct $grid_long $grid_short]]
    }
    return $moves
}

# The old scheme is the fixed step in the document
proc ::study::label {scheme} {
    return [expr {$scheme eq "today" ? "fixed" : $scheme}]
}

proc ::study::seconds {ms} {
    return [format %.1f [expr {$ms / 1000.0}]]
}

proc ::study::report {rows vector_rows times follows probes sweep} {
    variable options
    puts [format "%-10s %-28s %-8s %-4s %6s %10s %10s %9s" kit cell pin edge settle "today fF" "grid fF" "diff %"]
    foreach row $rows {
        lassign $row kit cell factor pin edge a b diff
        puts [format "%-10s %-28s %-8s %-4s %6s %10.4f %10.4f %+9.4f" $kit $cell $pin $edge x$factor \
            [expr {$a * 1e15}] [expr {$b * 1e15}] $diff]
    }
    puts ""
    dict for {kit by} $times {
        dict for {factor schemes} $by {
            puts [format "%-10s settle x%s  today %8s s  grid %8s s  (%d decks each way, %d and %d cached)" \
                $kit $factor [seconds [dict get $schemes today ms]] [seconds [dict get $schemes grid ms]] \
                [dict get $schemes today decks] [dict get $schemes today cached] [dict get $schemes grid cached]]
        }
    }
    foreach factor [dict get $options -settle] {
        set mine [at_settle $rows $factor]
        if {![llength $mine]} continue
        lassign [worst $mine 7] kit cell f pin edge a b diff
        puts [format "worst pin figure at settle x%s: %s %s %s %s %+.4f %%" $factor $kit $cell $pin $edge $diff]
        lassign [worst [at_settle $vector_rows $factor] 6] kit cell f pin side edge diff
        puts [format "worst single vector at settle x%s: %s %s %s {%s} %s %+.4f %%" $factor $kit $cell $pin $side $edge $diff]
    }
    foreach factor [lsearch -all -inline -not -exact [dict get $options -settle] 1] {
        set moves [settle_moves $rows $factor]
        if {![llength $moves]} continue
        lassign [worst $moves 4] kit cell pin edge move
        puts [format "largest settle move x%s today: %s %s %s %s %+.4f %%" $factor $kit $cell $pin $edge $move]
        lassign [worst $moves 5] kit cell pin edge - move
        puts [format "largest settle move x%s grid:  %s %s %s %s %+.4f %%" $factor $kit $cell $pin $edge $move]
    }
    puts "product decks follow: [join $follows {, }]"
    foreach scheme {today grid} {
        if {![dict exists $probes $scheme]} continue
        dict with probes $scheme {}
        puts [format "%s %s: %d time points, largest step %.3g ps in the ramps and %.3g ps settling, %d of %d ramp marks hit, %d crossed" \
            [dict get $probes deck] $scheme $points [expr {$ramp * 1e12}] [expr {$settle * 1e12}] $hit $marks $crossed]
    }
    if {[dict size $sweep]} {
        puts "sweep [dict get $sweep cell]: today [seconds [dict get $sweep runs today ms]] s"
        dict for {count run} [dict remove [dict get $sweep runs] today] {
            lassign [dict get $run pin] pin edge - - diff
            lassign [dict get $run vector] vpin side vedge vdiff
            puts [format "sweep %s: %s steps %s s, worst pin %s %s %+.4f %%, worst vector %s {%s} %s %+.4f %%" \
                [dict get $sweep cell] $count [seconds [dict get $run ms]] $pin $edge $diff $vpin $side $vedge $vdiff]
        }
    }
}

proc ::study::write_doc {path rows vector_rows times follows steps probes sweep date} {
    variable options
    variable spec_settle
    set bound [dict get $options -bound]
    set step [::zilk::deck::number [expr {[step] * 1e12}]]
    set settle_ns [::zilk::deck::number [expr {$spec_settle * 1e9}]]
    set ramp_ps [::zilk::deck::number [expr {[::zilk::spec::get pincap_ramp_s] * 1e12}]]
    set tmax_ps [::zilk::deck::number [expr {$spec_settle / $steps * 1e12}]]
    set factors [dict get $options -settle]

    set lines {}
    lappend lines "Written by bench/pincap_step.tcl on $date\
        with a $step ps grid through each $ramp_ps ps ramp, a largest settling step of the window over $steps\
        ($tmax_ps ps at $settle_ns ns), settling times of x[join $factors { and x}] and\
        [dict get $options -jobs] ngspice workers."
    lappend lines "" "# Time step of the capacitance transients" ""
    lappend lines "Each input-capacitance and three-state output-capacitance transient ramps the pin up, lets\
        the cell settle, ramps it down and lets it settle again. The charge of each edge is the integral of the\
        ramp source's current. The old decks ran with a largest step of $step ps from start to end (the\
        fixed scheme below). In the grid scheme the ramp source carries a collinear corner every $step ps\
        through each ramp, and tran gets a fourth argument, the largest step, which is the settling window\
        over $steps. ngspice ends a step on every corner of a PWL source, so the pin still moves in steps\
        of $step ps or less, while the step is free to grow to $tmax_ps ps once the pin is at its rail."
    lappend lines "" "The largest step is described in the ngspice User's Manual, section \".TRAN: Transient\
        Analysis\" (tmax, which otherwise defaults to the smaller of tstep and a fiftieth of the run). That\
        every PWL corner becomes a breakpoint is not in the manual. It is in the PWL case of the voltage\
        source's accept routine (VSRCaccept) in the ngspice source, which sets the next corner as a\
        breakpoint once the current one is reached, and the transient loop (DCtran) cuts any step that\
        would pass the next breakpoint. It also drops to first order with a step of a tenth of the corner\
        spacing after each breakpoint, which is why the ramps take more points than before."

    if {[dict exists $probes grid]} {
        lappend lines "" "## Time points" ""
        lappend lines "We wrote out the ramp voltage of the first copy of [dict get $probes deck] at every time\
            point, each way. A mark is a multiple of $step ps from the start of a ramp, its two ends included."
        lappend lines "" "| Scheme | Time points | Largest step in a ramp (ps) | Ramp marks hit | Steps across a mark | Largest step settling (ps) |"
        lappend lines "|---|---|---|---|---|---|"
        foreach scheme {today grid} {
            dict with probes $scheme {}
            lappend lines [format "| %s | %d | %.3g | %d of %d | %d | %.3g |" [label $scheme] $points [expr {$ramp * 1e12}] \
                $hit $marks $crossed [expr {$settle * 1e12}]]
        }
    }

    if {[dict size $sweep]} {
        lappend lines "" "## Step count" ""
        lappend lines "The count was chosen on the [dict get $sweep decks] decks of [dict get $sweep cell]\
            at the normal settling time. With few steps the trapezoidal rule leaves the pin current\
            alternating in sign from one long step to the next while the cell settles. The charge over such a\
            pair of steps is right, but meas integ applies Simpson's rules wherever neighbouring steps are\
            equal, and those weigh the two steps of a pair unequally."
        lappend lines "" "| Steps | Largest settling step (ps) | Run time (s) | Worst pin figure | Diff (%) | Worst single vector | Diff (%) |"
        lappend lines "|---|---|---|---|---|---|---|"
        lappend lines [format "| fixed | %s | %s | | | | |" $step [seconds [dict get $sweep runs today ms]]]
        dict for {count run} [dict remove [dict get $sweep runs] today] {
            lassign [dict get $run pin] pin edge - - diff
            lassign [dict get $run vector] vpin side vedge vdiff
            lappend lines [format "| %s | %s | %s | %s %s | %+.4f | %s %s (%s) | %+.4f |" $count \
                [::zilk::deck::number [expr {$spec_settle / $count * 1e12}]] [seconds [dict get $run ms]] \
                $pin $edge $diff $vpin $vedge [::zilk::deck::label $side] $vdiff]
        }
    }

    lappend lines "" "## Pin figures" ""
    lappend lines "Both schemes were run on the decks that the audit builds for every cell of both kits, through\
        the job pool with a cache of its own. A pin figure is the mean over the side vectors, as the audit\
        writes it, and the figure of a three-state output (Z) is the mean over its Z vectors. The table\
        gives the normal settling time of $settle_ns ns."
    lappend lines "" "| Kit | Cell | Pin | Rise fixed (fF) | Rise grid (fF) | Diff (%) | Fall fixed (fF) | Fall grid (fF) | Diff (%) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach {rise fall} [at_settle $rows 1] {
        lassign $rise kit cell factor pin edge a b diff
        lassign $fall - - - - - c d fall_diff
        lappend lines [format "| %s | %s | %s | %.4f | %.4f | %+.4f | %.4f | %.4f | %+.4f |" $kit $cell $pin \
            [expr {$a * 1e15}] [expr {$b * 1e15}] $diff [expr {$c * 1e15}] [expr {$d * 1e15}] $fall_diff]
    }

    lappend lines "" "| Settling | Worst pin figure | Diff (%) | Worst single vector | Diff (%) |" "|---|---|---|---|---|"
    foreach factor $factors {
        set mine [at_settle $rows $factor]
        if {![llength $mine]} continue
        lassign [worst $mine 7] kit cell f pin edge a b diff
        lassign [worst [at_settle $vector_rows $factor] 6] - vcell - vpin side vedge vdiff
        lappend lines [format "| x%s | %s %s %s | %+.4f | %s %s %s (%s) | %+.4f |" $factor $cell $pin $edge $diff \
            $vcell $vpin $vedge [::zilk::deck::label $side] $vdiff]
    }
    set normal [at_settle $rows 1]
    if {[llength $normal]} {
        set worst_normal [expr {abs([lindex [worst $normal 7] 7])}]
        lappend lines "" [expr {$worst_normal <= $bound
            ? "At the normal settling time every pin figure of both kits is within $bound % of the old deck's."
            : "At the normal settling time some pin figure is more than $bound % from the old deck's."}]
    }

    lappend lines "" "## Run time" ""
    lappend lines "| Kit | Settling | Decks | Fixed (s) | Grid (s) | Saved |" "|---|---|---|---|---|---|"
    dict for {kit by} $times {
        dict for {factor schemes} $by {
            set a [dict get $schemes today ms]
            set b [dict get $schemes grid ms]
            lappend lines [format "| %s | x%s | %d | %s | %s | %.0f %% |" $kit $factor \
                [dict get $schemes today decks] [seconds $a] [seconds $b] [expr {100.0 * ($a - $b) / $a}]]
        }
    }
    set cached 0
    dict for {kit by} $times {
        dict for {factor schemes} $by {
            incr cached [expr {[dict get $schemes today cached] + [dict get $schemes grid cached]}]
        }
    }
    lappend lines "" [expr {$cached
        ? "Each time is the wall time of a cell's pool runs, summed over the cells of the kit. The cache\
            answered $cached of the decks, so the times are not a fair comparison."
        : "Each time is the wall time of a cell's pool runs, summed over the cells of the kit. Every deck\
            ran in ngspice, and none came from the cache."}]

    foreach factor [lsearch -all -inline -not -exact $factors 1] {
        set moves [settle_moves $rows $factor]
        if {![llength $moves]} continue
        lassign [worst $moves 4] - cell pin edge today_move
        lassign [worst $moves 5] - grid_cell grid_pin grid_edge - grid_move
        lassign [worst [at_settle $rows $factor] 7] - long_cell - long_pin long_edge - - long_diff
        lappend lines "" "## Longer settling" ""
        lappend lines [format "The audit checks the settling time by running the deck again with x%s the settling\
            window. The step count stays, so the largest settling step grows by the same factor (%s ps). There\
            the grid differs from the old deck by up to %+.3f %% (%s %s %s). The move of a pin figure from the\
            normal to the longer settling time was at most %.3f %% with the old decks (%s %s %s) and %.3f %% on\
            the grid (%s %s %s), against the %s %% that the audit allows." \
            $factor [::zilk::deck::number [expr {$factor * $spec_settle / $steps * 1e12}]] \
            $long_diff $long_cell $long_pin $long_edge \
            [expr {abs($today_move)}] $cell $pin $edge [expr {abs($grid_move)}] $grid_cell $grid_pin $grid_edge \
            [::zilk::spec::get pincap_settle_pct]]
    }

    lappend lines "" "When the table was written, the decks that the product builds were those of the\
        [join [lmap scheme $follows {label $scheme}] { and }] scheme, text for text."

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::study::main $argv} message details]} {
        puts stderr "pincap_step: $message"
        if {[lindex [dict get $details -errorcode] 0] ne "STUDY"} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
