package provide zilk::timing 1.0
package require zilk::spec
package require zilk::kits
package require zilk::liberty
package require zilk::netlist
package require zilk::deck
package require zilk::pool
package require zilk::logic
package require zilk::leakage
package require zilk::statistics
package require zilk::report
package require zilk::table
package require sha256

namespace eval ::zilk::timing {
    variable kinds {cell_rise rise_transition cell_fall fall_transition}
}

# Sense of OUTPUT's FUNCTION in INPUT over every vector of INPUTS
proc ::zilk::timing::sense {function input inputs} {
    if {$input ni $inputs} {
        error "$input is not an input ([join $inputs {, }])" {} {ZILK TIMING}
    }
    set tree [::zilk::logic::parse $function]
    set others [lsearch -all -inline -not -exact $inputs $input]
    set seen {}
    foreach vector [::zilk::logic::vectors $others] {
        set low [::zilk::logic::evaluate $tree [dict replace $vector $input 0]]
        set high [::zilk::logic::evaluate $tree [dict replace $vector $input 1]]
        if {$low == $high} continue
        set word [expr {$high ? "positive_unate" : "negative_unate"}]
        if {$word ni $seen} { lappend seen $word }
    }
    if {![llength $seen]} {
        error "\"$function\" does not depend on $input" {} {ZILK TIMING}
    }
    if {[llength $seen] > 1} {
        error "\"$function\" is non_unate in $input, which needs side states" {} {ZILK TIMING}
    }
    return [lindex $seen 0]
}

# The output edge, its delay table and its transition table after each input edge
proc ::zilk::timing::edges {sense} {
    switch -- $sense {
        negative_unate {
            return {rise {output fall delay cell_fall transition fall_transition}
                    fall {output rise delay cell_rise transition rise_transition}}
        }
        positive_unate {
            return {rise {output rise delay cell_rise transition rise_transition}
                    fall {output fall delay cell_fall transition fall_transition}}
        }
    }
    error "timing sense \"$sense\" is not negative_unate or positive_unate" {} {ZILK TIMING}
}

# Thresholds of the header as shares of the swing, and the slew derate,
# each a plain decimal: Tcl would read 0x10 as a number
proc ::zilk::timing::thresholds {header} {
    set decimal {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
    if {![dict exists $header thresholds]} {
        error "[dict get $header file]: the library gives no thresholds" {} {ZILK TIMING}
    }
    set given [dict get $header thresholds]
    set shares [dict create]
    foreach {name key} {
        input_threshold_pct_rise input_rise input_threshold_pct_fall input_fall
        output_threshold_pct_rise output_rise output_threshold_pct_fall output_fall
        slew_lower_threshold_pct_rise lower_rise slew_upper_threshold_pct_rise upper_rise
        slew_lower_threshold_pct_fall lower_fall slew_upper_threshold_pct_fall upper_fall
    } {
        if {![dict exists $given $name] || ![regexp $decimal [dict get $given $name]]} {
            error "[dict get $header file]: no number for $name" {} {ZILK TIMING}
        }
        set value [dict get $given $name]
        if {$value <= 0 || $value >= 100} {
            error "[dict get $header file]: $name $value is not between 0 and 100" {} {ZILK TIMING}
        }
        dict set shares $key [expr {$value / 100.0}]
    }
    foreach edge {rise fall} {
        if {[dict get $shares lower_$edge] >= [dict get $shares upper_$edge]} {
            error "[dict get $header file]: the slew thresholds of $edge do not rise" {} {ZILK TIMING}
        }
    }
    if {![dict exists $given slew_derate_from_library]
            || ![regexp $decimal [dict get $given slew_derate_from_library]]
            || [dict get $given slew_derate_from_library] <= 0} {
        error "[dict get $header file]: no positive slew_derate_from_library" {} {ZILK TIMING}
    }
    dict set shares derate [dict get $given slew_derate_from_library]
    return $shares
}

# Full-swing time of a straight ramp whose threshold-to-threshold time is
# the table's SLEW on an input EDGE
proc ::zilk::timing::ramp {shares edge slew} {
    set span [expr {[dict get $shares upper_$edge] - [dict get $shares lower_$edge]}]
    return [expr {$slew * [dict get $shares derate] / $span}]
}

# Settling window after a ramp into LOAD
proc ::zilk::timing::window {load} {
    return [expr {max([::zilk::spec::get timing_settle_floor_s], [::zilk::spec::get timing_settle_ohm] * $load)}]
}

# Times of one transient for both edges: the ramp up from t1 to t2, the ramp
# down from t3 to t4, a window of SETTLE after each, and the largest step
proc ::zilk::timing::edge_times {shares slew settle} {
    set up [ramp $shares rise $slew]
    set down [ramp $shares fall $slew]
    set t1 [::zilk::spec::get timing_lead_s]
    set t2 [expr {$t1 + $up}]
    set t3 [expr {$t2 + $settle}]
    set t4 [expr {$t3 + $down}]
    return [dict create t1 $t1 t2 $t2 t3 $t3 t4 $t4 stop [expr {$t4 + $settle}] \
        step [expr {(max($up, $down) + $settle) / [::zilk::spec::get timing_steps]}]]
}

# COUNT points from LOW to HIGH, evenly spaced in log, each rounded to four
# significant digits in UNIT (the library's) but for the two ends
proc ::zilk::timing::axis {low high count unit} {
    if {![string is integer -strict $count] || $count < 2} {
        error "an axis needs 2 or more points, not \"$count\"" {} {ZILK TIMING}
    }
    if {!($low > 0) || !($high > $low)} {
        error "axis from $low to $high: the ends must be positive and rise" {} {ZILK TIMING}
    }
    set points [list $low]
    for {set k 1} {$k < $count - 1} {incr k} {
        set value [expr {$low * pow($high / $low, double($k) / ($count - 1))}]
        lappend points [expr {[format %.4g [expr {$value / $unit}]] * $unit}]
    }
    lappend points $high
    return $points
}

# Geometric middles of the intervals of AXIS
proc ::zilk::timing::middles {axis} {
    set result {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend result [expr {sqrt($low * $high)}]
    }
    return $result
}

# The arcs of a cell: one input and every output whose shipped function
# names it, with the range of the shipped tables of that arc in SI
proc ::zilk::timing::arcs {view shipped header} {
    set cell [dict get $view cell]
    set inputs [dict get $view inputs]
    if {[llength $inputs] != 1} {
        error "$cell has [llength $inputs] inputs: arcs with side inputs are not built" {} {ZILK TIMING}
    }
    set input [lindex $inputs 0]
    set arcs {}
    foreach pin [dict get $shipped pins] {
        if {[dict get $pin direction] ne "output"} continue
        set output [dict get $pin name]
        set sense [sense [dict get $pin function] $input $inputs]
        set tables [dict get [shipped_group $shipped $input $output] tables]
        if {![dict exists $tables cell_rise]} {
            error "$cell pin $output: the shipped arc from $input has no cell_rise table" {} {ZILK TIMING}
        }
        set table [::zilk::liberty::table_si $header [dict get $tables cell_rise] cell_rise]
        lappend arcs [dict create input $input output $output sense $sense \
            slews [list [lindex [dict get $table index_1] 0] [lindex [dict get $table index_1] end]] \
            loads [list [lindex [dict get $table index_2] 0] [lindex [dict get $table index_2] end]]]
    }
    if {![llength $arcs]} {
        error "$cell has no output to time" {} {ZILK TIMING}
    }
    return $arcs
}

# The one shipped timing group of OUTPUT from INPUT
proc ::zilk::timing::shipped_group {shipped input output} {
    set groups {}
    foreach pin [dict get $shipped pins] {
        if {[dict get $pin name] ne $output} continue
        foreach group [dict get $pin timing] {
            if {[dict get $group related_pin] eq $input} { lappend groups $group }
        }
    }
    if {[llength $groups] != 1} {
        error "[dict get $shipped name] pin $output: [llength $groups] shipped timing groups from $input, the range needs one" {} {ZILK TIMING}
    }
    return [lindex $groups 0]
}

proc ::zilk::timing::arc_name {arc} {
    return "[dict get $arc input]-[dict get $arc output]"
}

# One sweep deck: every point of POINTS ({slew load} in SI) in one control
# block, each by alterparam and reset and one transient for both edges.
# Returns the deck, the promised names and, for each point, its names.
proc ::zilk::timing::sweep {view arc header points} {
    set cell [dict get $view cell]
    if {![llength $points]} {
        error "$cell: no point to sweep" {} {ZILK TIMING}
    }
    set shares [thresholds $header]
    set edges [edges [dict get $arc sense]]
    set high [dict get $view high]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set in [string tolower $input]
    set out [string tolower $output]
    set number ::zilk::deck::number

    set sources {}
    dict for {pin volts} [dict get $view supplies] {
        lappend sources "V_$pin $pin 0 DC [$number $volts]"
    }
    lappend sources "V_$input $input 0 PWL(0 0 {zilk_t1} 0 {zilk_t2} [$number $high] {zilk_t3} [$number $high] {zilk_t4} 0)"
    set params ".param zilk_t1=1n zilk_t2=2n zilk_t3=3n zilk_t4=4n zilk_load=1p"

    set lines {}
    set expects {}
    set layout {}
    set index 0
    foreach point $points {
        lassign $point slew load
        if {!($slew > 0) || !($load > 0)} {
            error "$cell: point {$point} needs a positive slew and load" {} {ZILK TIMING}
        }
        set settle [window $load]
        set times [edge_times $shares $slew $settle]
        dict with times {}
        foreach name {t1 t2 t3 t4} {
            lappend lines "alterparam zilk_$name = [$number [set $name]]"
        }
        lappend lines "alterparam zilk_load = [$number $load]" reset
        lappend lines "tran [$number $step] [$number $stop] 0 [$number $step]"

        set names [dict create]
        dict for {edge entry} $edges {
            set delay [::zilk::deck::result_name p$index [dict get $entry delay]]
            set transition [::zilk::deck::result_name p$index [dict get $entry transition]]
            set after [expr {$edge eq "rise" ? "" : " td=[$number $t3]"}]
            set outgoing [dict get $entry output]
            set trigger [$number [expr {$high * [dict get $shares input_$edge]}]]
            set target [$number [expr {$high * [dict get $shares output_$outgoing]}]]
            set lower [$number [expr {$high * [dict get $shares lower_$outgoing]}]]
            set upper [$number [expr {$high * [dict get $shares upper_$outgoing]}]]
            lappend lines "meas tran $delay trig v($in) val=$trigger$after $edge=1 targ v($out) val=$target$after $outgoing=1"
            if {$outgoing eq "rise"} {
                lappend lines "meas tran $transition trig v($out) val=$lower$after rise=1 targ v($out) val=$upper$after rise=1"
            } else {
                lappend lines "meas tran $transition trig v($out) val=$upper$after fall=1 targ v($out) val=$lower$after fall=1"
            }
            dict set names [dict get $entry delay] $delay
            dict set names [dict get $entry transition] $transition
        }
        foreach {moment time} [list start [expr {$t1 / 2}] middle $t3 end [expr {$stop - 0.01 * $settle}]] {
            set name [::zilk::deck::result_name p$index $moment]
            lappend lines "meas tran $name find v($out) at=[$number $time]"
            dict set names $moment $name
        }
        lappend lines "print [join [dict values $names]]"
        lappend expects {*}[dict values $names]
        lappend layout [dict create slew $slew load $load names $names]
        incr index
    }

    set options [join [lmap {key value} [::zilk::spec::get timing_options] {string cat $key = $value}]]
    set deck [::zilk::deck::fill [::zilk::deck::template timing] [dict create \
        CELL $cell ARC [arc_name $arc] CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] SUBCKT [dict get $view netlist text] PARAMS $params \
        PORTS [join [dict get $view netlist ports]] SOURCES [join $sources \n] OUTPUT $output \
        OPTIONS $options POINTS [join $lines \n]]]
    return [list $deck $expects $layout]
}

# The rail an output sits at before the first input edge, in the middle
# and at the end
proc ::zilk::timing::rails {sense high} {
    set before [expr {$sense eq "negative_unate" ? $high : 0.0}]
    set after [expr {$high - $before}]
    return [dict create start $before middle $after end $before]
}

# Each point's figures from a sweep's results: delays and transitions in
# seconds (a transition is the measured time over the derate). An output
# that has not settled at its rail, or a transition that is not positive,
# fails the point.
proc ::zilk::timing::figures {view arc header layout results deckname} {
    set cell [dict get $view cell]
    set shares [thresholds $header]
    set high [dict get $view high]
    set margin [expr {[::zilk::spec::get timing_settle_share] * $high}]
    set rails [rails [dict get $arc sense] $high]
    set figures {}
    foreach point $layout {
        set where "$cell [arc_name $arc] slew [format %.4g [dict get $point slew]] s load [format %.4g [dict get $point load]] F"
        set values [dict create]
        dict for {item name} [dict get $point names] {
            if {![dict exists $results $name]} {
                error "$deckname: no value for $name ($where)" {} {ZILK TIMING}
            }
            set value [dict get $results $name]
            if {![::zilk::statistics::finite $value]} {
                error "$deckname: $name is \"$value\" ($where)" {} {ZILK TIMING}
            }
            dict set values $item $value
        }
        dict for {moment rail} $rails {
            if {abs([dict get $values $moment] - $rail) > $margin} {
                error "$deckname: the output is at [format %.4g [dict get $values $moment]] V at the $moment, not within [format %.3g $margin] V of [format %.4g $rail] V ($where)" {} {ZILK TIMING}
            }
            dict unset values $moment
        }
        foreach kind {rise_transition fall_transition} {
            if {![dict exists $values $kind]} continue
            if {[dict get $values $kind] <= 0} {
                error "$deckname: $kind [dict get $values $kind] s is not positive ($where)" {} {ZILK TIMING}
            }
            dict set values $kind [expr {[dict get $values $kind] / [dict get $shares derate]}]
        }
        lappend figures [dict create slew [dict get $point slew] load [dict get $point load] values $values]
    }
    return $figures
}

# Tables of every kind from the figures of a full grid
proc ::zilk::timing::tables {slews loads figures} {
    variable kinds
    if {[llength $figures] != [llength $slews] * [llength $loads]} {
        error "[llength $figures] points for a grid of [llength $slews] by [llength $loads]" {} {ZILK TIMING}
    }
    set tables [dict create]
    foreach kind $kinds {
        set rows {}
        set index 0
        foreach slew $slews {
            set row {}
            foreach load $loads {
                set figure [lindex $figures $index]
                if {[dict get $figure slew] != $slew || [dict get $figure load] != $load} {
                    error "point $index is not at slew $slew and load $load" {} {ZILK TIMING}
                }
                lappend row [dict get $figure values $kind]
                incr index
            }
            lappend rows $row
        }
        dict set tables $kind [::zilk::table::check [dict create index_1 $slews index_2 $loads values $rows]]
    }
    return $tables
}

# Bound of the unseen-points gate at a direct figure
proc ::zilk::timing::bound {direct} {
    return [expr {max([::zilk::spec::get unseen_pct] / 100.0 * abs($direct), [::zilk::spec::get unseen_floor_s])}]
}

# Each unseen point of one table: the interpolation against the direct run
proc ::zilk::timing::unseen_errors {table kind figures} {
    set rows {}
    foreach figure $figures {
        set direct [dict get $figure values $kind]
        set interpolated [::zilk::table::bilinear $table [dict get $figure slew] [dict get $figure load]]
        set error [expr {$interpolated - $direct}]
        lappend rows [dict create slew [dict get $figure slew] load [dict get $figure load] \
            direct $direct interpolated $interpolated error $error bound [bound $direct] \
            pct [expr {$direct == 0 ? Inf : 100.0 * $error / abs($direct)}]]
    }
    return $rows
}

# The row whose error takes the largest share of its bound
proc ::zilk::timing::worst {rows} {
    if {![llength $rows]} {
        error "worst of no points" {} {ZILK TIMING}
    }
    set shares [lmap row $rows {expr {abs([dict get $row error]) / [dict get $row bound]}}]
    set index [lindex [::zilk::statistics::extremes $shares] 0]
    return [dict merge [lindex $rows $index] [dict create share [lindex $shares $index]]]
}

# A table's unseen points against the bound: pass 1 or 0, and the worst
proc ::zilk::timing::unseen_verdict {rows} {
    set worst [worst $rows]
    return [dict create pass [expr {[dict get $worst share] <= 1.0}] worst $worst]
}

# Errors of one of our tables against a shipped one, at the shipped grid
# points, in percent of the shipped figure
proc ::zilk::timing::against_shipped {ours shipped} {
    set errors {}
    foreach slew [dict get $shipped index_1] row [dict get $shipped values] {
        foreach load [dict get $shipped index_2] value $row {
            set measured [::zilk::table::bilinear $ours $slew $load]
            lappend errors [dict create slew $slew load $load shipped $value measured $measured \
                pct [::zilk::statistics::error_pct $value $measured]]
        }
    }
    return $errors
}

# Median and worst of errors in percent, by size, with the worst point
proc ::zilk::timing::summary {errors} {
    if {![llength $errors]} {
        error "summary of no errors" {} {ZILK TIMING}
    }
    set sizes [lmap entry $errors {expr {abs([dict get $entry pct])}}]
    set worst [lindex [::zilk::statistics::extremes $sizes] 0]
    return [dict create median [::zilk::statistics::median $sizes] worst [lindex $errors $worst]]
}

# The timed path: STAGES copies of the cell in a chain from a ramp into a
# capacitor, both edges in one transient. Returns the deck, the promised
# names and the output edge after each input edge.
proc ::zilk::timing::chain {view arc header} {
    set cell [dict get $view cell]
    set stages [::zilk::spec::get chain_stages]
    if {![string is integer -strict $stages] || $stages < 1} {
        error "chain_stages must be a positive integer, not \"$stages\"" {} {ZILK TIMING}
    }
    set slew [::zilk::spec::get chain_slew_s]
    set load [::zilk::spec::get chain_load_f]
    set shares [thresholds $header]
    set high [dict get $view high]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set number ::zilk::deck::number

    # Output edges: each inverting stage turns the edge over
    set flips [expr {[dict get $arc sense] eq "negative_unate" ? $stages % 2 : 0}]
    set outgoing [dict create rise [expr {$flips ? "fall" : "rise"}] fall [expr {$flips ? "rise" : "fall"}]]

    set lines {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set nodes {}
        foreach port [dict get $view netlist ports] {
            if {[dict exists $view supplies $port]} {
                lappend nodes supply_$port
            } elseif {$port eq $input} {
                lappend nodes [expr {$stage == 1 ? "zilk_in" : "zilk_n[expr {$stage - 1}]"}]
            } elseif {$port eq $output} {
                lappend nodes [expr {$stage == $stages ? "zilk_out" : "zilk_n$stage"}]
            } else {
                error "$cell port $port is neither a supply nor the arc's pins" {} {ZILK TIMING}
            }
        }
        lappend lines "X$stage [join $nodes] $cell"
    }
    set supplies {}
    dict for {pin volts} [dict get $view supplies] {
        lappend supplies "V_$pin supply_$pin 0 DC [$number $volts]"
    }

    set settle [expr {[window $load] + ($stages - 1) * [::zilk::spec::get timing_settle_floor_s]}]
    set times [edge_times $shares $slew $settle]
    dict with times {}
    set wave [join [lmap value [list 0 0 $t1 0 $t2 $high $t3 $high $t4 0] {$number $value}]]

    set measures {}
    set names [dict create]
    foreach edge {rise fall} {
        set name [::zilk::deck::result_name chain $edge]
        set after [expr {$edge eq "rise" ? "" : " td=[$number $t3]"}]
        set trigger [$number [expr {$high * [dict get $shares input_$edge]}]]
        set to [dict get $outgoing $edge]
        set target [$number [expr {$high * [dict get $shares output_$to]}]]
        lappend measures "meas tran $name trig v(zilk_in) val=$trigger$after $edge=1 targ v(zilk_out) val=$target$after $to=1"
        dict set names $edge $name
    }
    set before [expr {[dict get $outgoing rise] eq "fall" ? $high : 0.0}]
    set rails [dict create start $before middle [expr {$high - $before}] end $before]
    foreach {moment time} [list start [expr {$t1 / 2}] middle $t3 end [expr {$stop - 0.01 * $settle}]] {
        set name [::zilk::deck::result_name chain $moment]
        lappend measures "meas tran $name find v(zilk_out) at=[$number $time]"
        dict set names $moment $name
    }
    lappend measures "print [join [dict values $names]]"

    set options [join [lmap {key value} [::zilk::spec::get timing_options] {string cat $key = $value}]]
    set deck [::zilk::deck::fill [::zilk::deck::template chain] [dict create \
        CELL $cell STAGES $stages CORNER [dict get $view corner] TEMP [dict get $view temp] \
        MODELS [dict get $view models] SUBCKT [dict get $view netlist text] \
        SUPPLIES [join $supplies \n] CHAIN [join $lines \n] WAVE $wave LOAD [$number $load] \
        OPTIONS $options STEP [$number $step] STOP [$number $stop] MEASURES [join $measures \n]]]
    return [list $deck [dict values $names] [dict create names $names outgoing $outgoing rails $rails \
        stages $stages slew $slew load $load]]
}

# The chain's delay after each input edge, with its output edge
proc ::zilk::timing::chain_figures {view layout results deckname} {
    set margin [expr {[::zilk::spec::get timing_settle_share] * [dict get $view high]}]
    set values [dict create]
    dict for {item name} [dict get $layout names] {
        if {![dict exists $results $name] || ![::zilk::statistics::finite [dict get $results $name]]} {
            error "$deckname: no number for $name" {} {ZILK TIMING}
        }
        dict set values $item [dict get $results $name]
    }
    dict for {moment rail} [dict get $layout rails] {
        if {abs([dict get $values $moment] - $rail) > $margin} {
            error "$deckname: the chain output is at [format %.4g [dict get $values $moment]] V at the $moment, not at [format %.4g $rail] V" {} {ZILK TIMING}
        }
    }
    set figures [dict create]
    foreach edge {rise fall} {
        dict set figures $edge [dict create seconds [dict get $values $edge] edge [dict get $layout outgoing $edge]]
    }
    return $figures
}

proc ::zilk::timing::text_hash {text} {
    return [::sha2::sha256 -hex $text]
}

# Time a cell's arcs: the grid sweep, the unseen points and the chain of
# each arc, one deck each, all to the pool together
proc ::zilk::timing::run {kitname cells} {
    variable kinds
    set kit [::zilk::kits::get $kitname]
    if {![llength $cells]} { set cells [dict get $kit timed] }
    set folder [::zilk::kits::build_dir $kit]
    set timing_folder [file join $folder timing.new]
    file delete -force $timing_folder
    file mkdir $timing_folder

    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header $cells]
    set time_unit [dict get $header scale time]
    set cap_unit [dict get $header scale capacitance]
    set source [dict get $kit netlist]
    set context [::zilk::kits::run_context $kit]
    set count [::zilk::spec::get timing_points]

    set jobs {}
    set studies {}
    foreach cell $cells {
        set netlist [::zilk::netlist::read $source $cell]
        set view [::zilk::leakage::view $kit $header [dict get $shipped $cell] $netlist]
        foreach arc [arcs $view [dict get $shipped $cell] $header] {
            set slews [axis {*}[dict get $arc slews] $count $time_unit]
            set loads [axis {*}[dict get $arc loads] $count $cap_unit]
            set grid {}
            foreach slew $slews {
                foreach load $loads { lappend grid [list $slew $load] }
            }
            set unseen {}
            foreach slew [middles $slews] {
                foreach load [middles $loads] { lappend unseen [list $slew $load] }
            }
            set base $cell.[arc_name $arc]
            set study [dict create cell $cell view $view arc $arc slews $slews loads $loads base $base]
            foreach {part points} [list grid $grid unseen $unseen] {
                lassign [sweep $view $arc $header $points] deck expects layout
                lappend jobs [dict create name $base.$part deck $deck expects $expects kit $context]
                dict set study $part $layout
            }
            lassign [chain $view $arc $header] deck expects layout
            lappend jobs [dict create name $base.chain deck $deck expects $expects kit $context]
            dict set study chain $layout
            lappend studies $study
        }
    }
    set results [::zilk::pool::run $jobs]

    set table_rows {}
    set unseen_rows {}
    set arc_rows {}
    set misses {}
    set chain_rows {}
    set shipped_rows {}
    foreach study $studies {
        dict with study {}
        set name [arc_name $arc]
        set figures [figures $view $arc $header $grid [dict get $results $base.grid] $base.grid]
        set tables [tables $slews $loads $figures]
        set direct [figures $view $arc $header $unseen [dict get $results $base.unseen] $base.unseen]
        set hash [text_hash [dict get $view netlist text]]
        set shipped_arc [shipped_group [dict get $shipped $cell] [dict get $arc input] [dict get $arc output]]

        # The arc is written only when every one of its tables holds the bound
        set verdicts [dict create]
        foreach kind $kinds {
            set errors [unseen_errors [dict get $tables $kind] $kind $direct]
            dict set verdicts $kind [unseen_verdict $errors]
            foreach row [dict get $tables $kind values] slew $slews {
                foreach value $row load $loads {
                    lappend table_rows [list $cell [dict get $arc input] [dict get $arc output] [dict get $arc sense] \
                        $kind [format %.10g $slew] [format %.10g $load] [format %.10g $value]]
                }
            }

            # The shipped table against our grid, and its interpolation
            # against our direct runs
            set theirs ""
            if {[dict exists $shipped_arc tables $kind]} {
                set theirs [::zilk::liberty::table_si $header [dict get $shipped_arc tables $kind] $kind]
            }
            foreach error $errors {
                set shipped_value ""
                set shipped_pct ""
                if {$theirs ne ""} {
                    set shipped_value [::zilk::table::bilinear $theirs [dict get $error slew] [dict get $error load]]
                    set shipped_pct [::zilk::report::pct [::zilk::statistics::error_pct [dict get $error direct] $shipped_value]]
                    set shipped_value [format %.6g $shipped_value]
                }
                lappend unseen_rows [list $cell [dict get $arc input] [dict get $arc output] $kind \
                    [format %.6g [dict get $error slew]] [format %.6g [dict get $error load]] \
                    [format %.10g [dict get $error direct]] [format %.10g [dict get $error interpolated]] \
                    [format %.6g [dict get $error error]] [::zilk::report::pct [dict get $error pct]] \
                    [format %.6g [dict get $error bound]] $shipped_value $shipped_pct]
            }
            if {$theirs ne ""} {
                set against [summary [against_shipped [dict get $tables $kind] $theirs]]
                set seen [summary [lmap error $errors {
                    set value [::zilk::table::bilinear $theirs [dict get $error slew] [dict get $error load]]
                    dict create slew [dict get $error slew] load [dict get $error load] \
                        pct [::zilk::statistics::error_pct [dict get $error direct] $value]}]]
                set worst [dict get $against worst]
                set worst_seen [dict get $seen worst]
                lappend shipped_rows [list $cell [dict get $arc input] [dict get $arc output] $kind \
                    [llength [dict get $theirs values]]x[llength [dict get $theirs index_2]] \
                    [format %.1f [dict get $against median]] [::zilk::report::pct [dict get $worst pct]] \
                    [format %.6g [dict get $worst slew]] [format %.6g [dict get $worst load]] \
                    [format %.1f [dict get $seen median]] [::zilk::report::pct [dict get $worst_seen pct]] \
                    [format %.6g [dict get $worst_seen slew]] [format %.6g [dict get $worst_seen load]]]
            }
        }
        set missed [lmap kind $kinds {expr {[dict get $verdicts $kind pass] ? [continue] : $kind}}]
        set written [expr {![llength $missed]}]
        foreach kind $missed { lappend misses "$cell $name $kind" }
        foreach kind $kinds {
            set worst [dict get $verdicts $kind worst]
            lappend arc_rows [list $cell [dict get $arc input] [dict get $arc output] [dict get $arc sense] $kind \
                [llength $direct] [::zilk::report::pct [dict get $worst pct]] [format %.4g [expr {[dict get $worst error] * 1e12}]] \
                [format %.6g [dict get $worst slew]] [format %.6g [dict get $worst load]] \
                [format %.3f [dict get $worst share]] [expr {[dict get $verdicts $kind pass] ? "pass" : "miss"}] \
                [expr {$written ? "written" : "left out"}] $hash]
        }

        set path [chain_figures $view $chain [dict get $results $base.chain] $base.chain]
        foreach edge {rise fall} {
            lappend chain_rows [list $cell [dict get $arc input] [dict get $arc output] [dict get $chain stages] \
                [format %.6g [dict get $chain slew]] [format %.6g [dict get $chain load]] $edge \
                [dict get $path $edge edge] [format %.10g [dict get $path $edge seconds]]]
        }
    }

    ::zilk::report::write_csv [file join $timing_folder tables.csv] \
        {cell input output sense table slew_s load_f value_s} $table_rows
    ::zilk::report::write_csv [file join $timing_folder unseen.csv] \
        {cell input output table slew_s load_f direct_s interpolated_s error_s error_pct bound_s shipped_interpolated_s shipped_error_pct} $unseen_rows
    ::zilk::report::write_csv [file join $timing_folder arcs.csv] \
        {cell input output sense table unseen_points worst_error_pct worst_error_ps worst_slew_s worst_load_f worst_share verdict arc netlist_sha256} $arc_rows
    ::zilk::report::write_csv [file join $timing_folder chain.csv] \
        {cell input output stages slew_s load_f input_edge output_edge ngspice_s} $chain_rows
    ::zilk::report::write_csv [file join $timing_folder shipped.csv] \
        {cell input output table shipped_grid median_error_pct worst_error_pct worst_slew_s worst_load_f unseen_median_error_pct unseen_worst_error_pct unseen_worst_slew_s unseen_worst_load_f} $shipped_rows
    set made "zilk timing -kit $kitname -cells [join $cells], from [file tail [dict get $kit liberty]] and [file tail $source]"
    report [file join $timing_folder report.md] $kitname [dict get $kit corner] $made $header $arc_rows $shipped_rows $chain_rows
    ::zilk::report::install $folder timing
    return $misses
}

# The study's short report, in the library's time and capacitance units
proc ::zilk::timing::report {path kit corner made header arc_rows shipped_rows chain_rows} {
    set time [dict get $header scale time]
    set cap [dict get $header scale capacitance]
    set time_name [dict get $header units time_unit]
    set cap_name [join [dict get $header units capacitive_load_unit] ""]
    set count [::zilk::spec::get timing_points]
    set at {{slew load} {
        upvar time time cap cap
        return "[format %.4g [expr {$slew / $time}]], [format %.4g [expr {$load / $cap}]]"
    }}

    set lines {}
    lappend lines "# Timing tables, $kit $corner" ""
    lappend lines "Made by `$made`. Each table is $count by $count points, log-spaced over the range of the shipped arc.\
        Errors are in percent of the direct run (unseen points) or of the shipped figure (shipped tables),\
        a median is of their sizes, and times and loads are in units of $time_name and $cap_name." ""
    lappend lines "## Unseen points" ""
    lappend lines "The written table's bilinear interpolation against a direct run at the middle of every grid cell.\
        The bound is [::zilk::spec::get unseen_pct] % or [format %g [expr {[::zilk::spec::get unseen_floor_s] * 1e12}]] ps, whichever is larger." ""
    lappend lines "| Cell | Arc | Table | Points | Worst error (%) | Worst error (ps) | At slew, load | Share of the bound | Verdict | Arc |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $arc_rows {
        lassign $row cell input output sense kind points pct ps slew load share verdict arc
        lappend lines "| $cell | $input to $output | $kind | $points | $pct | $ps | [apply $at $slew $load] | $share | $verdict | $arc |"
    }
    lappend lines "" "## Against the shipped tables" ""
    lappend lines "Our table interpolated at every point of the shipped grid against the shipped figure, and the shipped\
        table interpolated at our unseen points against our direct run." ""
    lappend lines "| Cell | Arc | Table | Shipped grid | Median error (%) | Worst error (%) | At slew, load | Shipped interpolation, median error (%) | Worst error (%) | At slew, load |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $shipped_rows {
        lassign $row cell input output kind grid median worst slew load seen_median seen_worst seen_slew seen_load
        lappend lines "| $cell | $input to $output | $kind | $grid | $median | $worst | [apply $at $slew $load] | $seen_median | $seen_worst | [apply $at $seen_slew $seen_load] |"
    }
    lappend lines "" "## Chain in ngspice" ""
    lappend lines "| Cell | Stages | Input slew | Load | Input edge | Output edge | Path delay |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach row $chain_rows {
        lassign $row cell input output stages slew load edge outgoing seconds
        lappend lines "| $cell | $stages | [format %.4g [expr {$slew / $time}]] | [format %.4g [expr {$load / $cap}]] | $edge | $outgoing | [format %.5g [expr {$seconds / $time}]] |"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The arcs of the last timing run of a kit, each with its tables in SI, and
# whether the unseen points let it be written. Empty when the kit has no
# timing run.
proc ::zilk::timing::measured {kit} {
    variable kinds
    set folder [file join [::zilk::kits::build_dir $kit] timing]
    if {![file isdirectory $folder]} { return {} }
    set arcs [dict create]
    foreach row [::zilk::report::read_csv [file join $folder arcs.csv]] {
        set key [list [dict get $row cell] [dict get $row input] [dict get $row output]]
        if {![dict exists $arcs $key]} {
            dict set arcs $key [dict create cell [dict get $row cell] input [dict get $row input] \
                output [dict get $row output] sense [dict get $row sense] arc [dict get $row arc] \
                hash [dict get $row netlist_sha256] verdicts {} tables {}]
        }
        dict set arcs $key verdicts [dict get $row table] $row
    }
    set points [dict create]
    foreach row [::zilk::report::read_csv [file join $folder tables.csv]] {
        dict lappend points [list [dict get $row cell] [dict get $row input] [dict get $row output] [dict get $row table]] \
            [list [dict get $row slew_s] [dict get $row load_f] [dict get $row value_s]]
    }
    dict for {key arc} $arcs {
        foreach kind $kinds {
            if {![dict exists $arc verdicts $kind]} {
                error "$folder/arcs.csv: [lindex $key 0] has no $kind row" {} {ZILK TIMING}
            }
            set entries [expr {[dict exists $points [list {*}$key $kind]] ? [dict get $points [list {*}$key $kind]] : {}}]
            dict set arcs $key tables $kind [grid_table $entries "$folder/tables.csv: [lindex $key 0] $kind"]
        }
    }
    return [dict values $arcs]
}

# A table from {slew load value} entries in row order
proc ::zilk::timing::grid_table {entries where} {
    if {![llength $entries]} {
        error "$where: no points" {} {ZILK TIMING}
    }
    set slews {}
    set loads {}
    foreach entry $entries {
        lassign $entry slew load
        if {$slew ni $slews} { lappend slews $slew }
        if {$load ni $loads} { lappend loads $load }
    }
    if {[llength $entries] != [llength $slews] * [llength $loads]} {
        error "$where: [llength $entries] points do not fill a grid of [llength $slews] by [llength $loads]" {} {ZILK TIMING}
    }
    set rows {}
    set index 0
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lassign [lindex $entries $index] at_slew at_load value
            if {$at_slew != $slew || $at_load != $load} {
                error "$where: point [expr {$index + 1}] is out of order" {} {ZILK TIMING}
            }
            lappend row $value
            incr index
        }
        lappend rows $row
    }
    if {[catch {::zilk::table::check [dict create index_1 $slews index_2 $loads values $rows]} table]} {
        error "$where: $table" {} {ZILK TIMING}
    }
    return $table
}

proc ::zilk::timing::template {table} {
    return "zilk_delay_[llength [dict get $table index_1]]x[llength [dict get $table index_2]]"
}

# The timing groups of a written cell record from the arcs that passed.
# The sense comes from the derived FUNCTIONS, and must be the one the
# tables were measured with. An arc measured on another netlist is left
# out, and the check's read-back then fails on it.
proc ::zilk::timing::attach {record view arcs functions} {
    variable kinds
    set cell [dict get $view cell]
    set hash [text_hash [dict get $view netlist text]]
    set pins [dict get $record pins]
    foreach arc $arcs {
        if {[dict get $arc cell] ne $cell || [dict get $arc arc] ne "written"} continue
        if {[dict get $arc hash] ne $hash} {
            puts stderr "zilk: the timing tables of $cell were measured on another netlist, so they are left out"
            continue
        }
        set output [dict get $arc output]
        set derived [sense [dict get $functions $output] [dict get $arc input] [dict get $view inputs]]
        if {$derived ne [dict get $arc sense]} {
            error "$cell [arc_name $arc]: the derived function gives $derived, the tables were measured as [dict get $arc sense]" {} {ZILK TIMING}
        }
        set tables [dict create]
        foreach kind $kinds {
            set table [dict get $arc tables $kind]
            dict set tables $kind [dict merge $table [dict create template [template $table] \
                variables {input_net_transition total_output_net_capacitance}]]
        }
        set group [dict create related_pin [dict get $arc input] timing_sense $derived \
            timing_type combinational tables $tables]
        # OpenSTA extrapolates past a table without a word, so the output's
        # max_capacitance is the table's last load
        set found 0
        set index 0
        foreach pin $pins {
            if {[dict get $pin name] eq $output} {
                dict lappend pin timing $group
                dict set pin max_capacitance [lindex [dict get $tables cell_rise index_2] end]
                lset pins $index $pin
                set found 1
            }
            incr index
        }
        if {!$found} {
            error "$cell has no pin $output for its timing" {} {ZILK TIMING}
        }
    }
    dict set record pins $pins
    return $record
}

# The timing gates of a kit from what the timing run and the audit wrote:
# the unseen points, the read-back of every written timing group and the
# timed path. DERIVED gives each audited cell's inputs and functions.
# Returns the gates and the arcs left out, with their worst error.
proc ::zilk::timing::check {kitname derived} {
    variable kinds
    set kit [::zilk::kits::get $kitname]
    set folder [::zilk::kits::build_dir $kit]
    set timing_folder [file join $folder timing]
    set corner [dict get $kit corner]
    set gates {}
    set leftout [dict create]
    if {![file isdirectory $timing_folder]} {
        lappend gates [list unseen-points $kitname 0 "no timing run in $timing_folder: run zilk timing -kit $kitname"]
        return [list $gates $leftout]
    }
    set arcs [measured $kit]
    if {![llength $arcs]} {
        lappend gates [list unseen-points $kitname 0 "$timing_folder/arcs.csv holds no arc"]
        return [list $gates $leftout]
    }
    set unseen [::zilk::report::read_csv [file join $timing_folder unseen.csv]]
    set chains [::zilk::report::read_csv [file join $timing_folder chain.csv]]
    set library [file join $folder liberty zilk_[dict get $kit name]_$corner.lib]

    foreach arc $arcs {
        set cell [dict get $arc cell]
        set name "$cell [arc_name $arc]"

        # Unseen points, from the written tables and the direct runs alone
        set passes 1
        set worst_pct 0.0
        foreach kind $kinds {
            set figures {}
            foreach row $unseen {
                if {[dict get $row cell] ne $cell || [dict get $row input] ne [dict get $arc input]
                        || [dict get $row output] ne [dict get $arc output] || [dict get $row table] ne $kind} continue
                lappend figures [dict create slew [dict get $row slew_s] load [dict get $row load_f] \
                    values [dict create $kind [dict get $row direct_s]]]
            }
            if {![llength $figures]} {
                lappend gates [list unseen-points "$name $kind" 0 "unseen.csv has no point of this table"]
                set passes 0
                continue
            }
            set verdict [unseen_verdict [unseen_errors [dict get $arc tables $kind] $kind $figures]]
            set worst [dict get $verdict worst]
            set recorded [dict get $arc verdicts $kind verdict]
            set pass [dict get $verdict pass]
            set text "worst [::zilk::report::pct [dict get $worst pct]] % ([format %.3g [expr {[dict get $worst error] * 1e12}]] ps) at slew [format %.4g [dict get $worst slew]] s, load [format %.4g [dict get $worst load]] F, [format %.2f [dict get $worst share]] of the bound, [llength $figures] points"
            if {$recorded ne [expr {$pass ? "pass" : "miss"}]} {
                lappend gates [list unseen-points "$name $kind" 0 "arcs.csv says $recorded, the tables give $text"]
                set passes 0
            } else {
                lappend gates [list unseen-points "$name $kind" [expr {$pass ? 1 : "leftout"}] $text]
                if {!$pass} {
                    set passes 0
                    set worst_pct [expr {max($worst_pct, abs([dict get $worst pct]))}]
                }
            }
        }
        set written [expr {[dict get $arc arc] eq "written"}]
        if {$written != $passes} {
            lappend gates [list unseen-points $name 0 "arcs.csv says the arc is [dict get $arc arc], its tables say otherwise"]
        }
        if {!$passes} {
            dict set leftout $cell/$corner/[arc_name $arc] $worst_pct
        }

        # Read-back of the per-cell file and the whole library
        foreach path [list [file join $folder liberty cells $cell.lib] $library] \
                subject [list $name "$name in [file tail $library]"] {
            if {[catch {readback $path $arc $derived} problems]} {
                set problems [list $problems]
            }
            foreach problem $problems {
                lappend gates [list readback $subject 0 $problem]
            }
            if {![llength $problems]} {
                lappend gates [list readback $subject 1 [expr {$written ? "the timing group equals the timing tables" : "no timing group, as the arc is left out"}]]
            }
        }

        # Timed path through OpenSTA against ngspice
        set rows [lmap row $chains {expr {[dict get $row cell] eq $cell && [dict get $row input] eq [dict get $arc input]
            && [dict get $row output] eq [dict get $arc output] ? $row : [continue]}}]
        if {!$written} {
            lappend gates [list timed-paths $name na "not timed: the arc is left out of the written Liberty"]
            continue
        }
        set runs [file join [file dirname $folder] runs sta-[file tail $folder]]
        foreach result [timed_path [file join $folder liberty cells $cell.lib] $arc $rows $runs] {
            lassign $result edge verdict detail
            lappend gates [list timed-paths "$name $edge" $verdict $detail]
        }
    }
    return [list $gates $leftout]
}

# The written timing group of ARC in the Liberty at PATH against its tables
proc ::zilk::timing::readback {path arc derived} {
    variable kinds
    set cell [dict get $arc cell]
    set share [expr {[::zilk::spec::get readback_pct] / 100.0}]
    set problems {}
    set header [::zilk::liberty::read_header $path]
    set record [dict get [::zilk::liberty::read_cells $path $header [list $cell]] $cell]
    set pins [lmap pin [dict get $record pins] {expr {[dict get $pin name] eq [dict get $arc output] ? $pin : [continue]}}]
    if {[llength $pins] != 1} {
        return [list "no single pin [dict get $arc output]"]
    }
    set groups [lmap group [dict get [lindex $pins 0] timing] {
        expr {[dict get $group related_pin] eq [dict get $arc input] ? $group : [continue]}}]
    if {[dict get $arc arc] ne "written"} {
        if {[llength $groups]} {
            lappend problems "a timing group from [dict get $arc input] is written for an arc that is left out"
        }
        return $problems
    }
    set limit [dict get [lindex $pins 0] max_capacitance]
    set last [lindex [dict get $arc tables cell_rise index_2] end]
    if {$limit eq "" || ![Same [list [::zilk::liberty::si $header capacitance $limit]] [list $last] 1e-6 0]} {
        lappend problems "max_capacitance of [dict get $arc output] is \"$limit\", the tables end at $last F"
    }
    if {[llength $groups] != 1} {
        return [list "[llength $groups] timing groups from [dict get $arc input], the arc is written"]
    }
    set group [lindex $groups 0]

    if {![dict exists $derived $cell]} {
        lappend problems "the audit has no derived function of $cell"
    } else {
        set sense [sense [dict get $derived $cell functions [dict get $arc output]] [dict get $arc input] \
            [dict get $derived $cell inputs]]
        if {[dict get $group timing_sense] ne $sense} {
            lappend problems "timing_sense is \"[dict get $group timing_sense]\", the derived function gives $sense"
        }
    }
    if {[dict get $group timing_type] ne "combinational"} {
        lappend problems "timing_type is \"[dict get $group timing_type]\", not combinational"
    }
    foreach kind $kinds {
        if {![dict exists $group tables $kind]} {
            lappend problems "no $kind table"
            continue
        }
        set written [::zilk::liberty::table_si $header [dict get $group tables $kind] $kind]
        set measured [dict get $arc tables $kind]
        foreach axis {index_1 index_2} {
            if {![Same [dict get $written $axis] [dict get $measured $axis] 1e-6 0]} {
                lappend problems "$kind $axis differs from the timing tables"
            }
        }
        if {![Same [concat {*}[dict get $written values]] [concat {*}[dict get $measured values]] $share 1e-17]} {
            lappend problems "$kind values differ from the timing tables by more than [::zilk::spec::get readback_pct] %"
        }
    }
    return $problems
}

# Two lists of numbers equal within SHARE of each, or FLOOR
proc ::zilk::timing::Same {first second share floor} {
    if {[llength $first] != [llength $second]} { return 0 }
    foreach a $first b $second {
        if {abs($a - $b) > max($share * abs($b), $floor)} { return 0 }
    }
    return 1
}

# The timed path through OpenSTA with the written Liberty against the
# ngspice chain, each input edge. Returns {edge verdict detail} a gate.
proc ::zilk::timing::timed_path {liberty arc rows folder} {
    package require zilk::sta
    set bound [::zilk::spec::get timed_path_pct]
    set byedge [dict create]
    foreach row $rows { dict set byedge [dict get $row input_edge] $row }
    foreach edge {rise fall} {
        if {![dict exists $byedge $edge]} {
            return [list [list $edge 0 "chain.csv has no $edge row"]]
        }
    }
    set first [dict get $byedge rise]
    if {[catch {::zilk::sta::chain $liberty [dict get $arc cell] [dict get $arc input] [dict get $arc output] \
            [dict get $first stages] [dict get $first slew_s] [dict get $first load_f] $folder} sta]} {
        return [list [list rise 0 "OpenSTA: $sta"] [list fall 0 "OpenSTA: $sta"]]
    }
    # The same path looked up by hand in the written tables: OpenSTA must
    # give it, and every lookup must lie inside the tables
    set results {}
    if {[catch {hand_path $liberty $arc [dict get $first stages] [dict get $first slew_s] [dict get $first load_f]} hand]} {
        lappend results [list "rise by hand" 0 $hand] [list "fall by hand" 0 $hand]
        set hand ""
    }
    foreach edge [expr {$hand eq "" ? {} : {rise fall}}] {
        set pct [::zilk::statistics::error_pct [dict get $hand $edge seconds] [dict get $sta $edge seconds]]
        set text "OpenSTA [format %.6g [expr {[dict get $sta $edge seconds] * 1e9}]] ns, by hand [format %.6g [expr {[dict get $hand $edge seconds] * 1e9}]] ns to [dict get $hand $edge edge], [::zilk::report::pct $pct] %, bound [::zilk::spec::get path_lookup_pct] %"
        lappend results [list "$edge by hand" [expr {abs($pct) <= [::zilk::spec::get path_lookup_pct]
            && [dict get $hand $edge edge] eq [dict get $sta $edge edge]}] $text]
    }
    foreach edge {rise fall} {
        set row [dict get $byedge $edge]
        set spice [dict get $row ngspice_s]
        set timed [dict get $sta $edge seconds]
        set pct [::zilk::statistics::error_pct $spice $timed]
        set text "OpenSTA [format %.5g [expr {$timed * 1e9}]] ns to [dict get $sta $edge edge], ngspice [format %.5g [expr {$spice * 1e9}]] ns to [dict get $row output_edge], [::zilk::report::pct $pct] %, bound $bound %"
        if {[dict get $sta $edge edge] ne [dict get $row output_edge]} {
            lappend results [list $edge 0 "output edges differ: $text"]
        } else {
            lappend results [list $edge [expr {abs($pct) <= $bound}] $text]
        }
    }
    return $results
}

# A chain's delay after each input edge, looked up stage by stage in the
# tables of the Liberty at PATH: the load of an inner stage is the next
# input's rise or fall capacitance, as its edge gives
proc ::zilk::timing::hand_path {path arc stages slew load} {
    set cell [dict get $arc cell]
    set header [::zilk::liberty::read_header $path]
    set record [dict get [::zilk::liberty::read_cells $path $header [list $cell]] $cell]
    set caps [dict create]
    set group ""
    foreach pin [dict get $record pins] {
        if {[dict get $pin name] eq [dict get $arc input]} {
            foreach edge {rise fall} {
                set value [dict get $pin ${edge}_capacitance]
                if {$value eq ""} {
                    error "$path: pin [dict get $arc input] has no ${edge}_capacitance" {} {ZILK TIMING}
                }
                dict set caps $edge [::zilk::liberty::si $header capacitance $value]
            }
        }
        if {[dict get $pin name] eq [dict get $arc output]} {
            foreach timing [dict get $pin timing] {
                if {[dict get $timing related_pin] eq [dict get $arc input]} { set group $timing }
            }
        }
    }
    if {$group eq "" || [dict size $caps] != 2} {
        error "$path: $cell lacks the arc [arc_name $arc] or the capacitance of its input" {} {ZILK TIMING}
    }
    set edges [edges [dict get $group timing_sense]]
    set figures [dict create]
    foreach start {rise fall} {
        set edge $start
        set now $slew
        set total 0.0
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set entry [dict get $edges $edge]
            set outgoing [dict get $entry output]
            set at [expr {$stage == $stages ? $load : [dict get $caps $outgoing]}]
            set delay [::zilk::liberty::table_si $header [dict get $group tables [dict get $entry delay]] [dict get $entry delay]]
            set transition [::zilk::liberty::table_si $header [dict get $group tables [dict get $entry transition]] [dict get $entry transition]]
            set total [expr {$total + [::zilk::table::bilinear $delay $now $at]}]
            set now [::zilk::table::bilinear $transition $now $at]
            set edge $outgoing
        }
        dict set figures $start [dict create seconds $total edge $edge]
    }
    return $figures
}

# Arcs of the kit's last timing run left out of the written Liberty, with
# the worst error of their tables that missed
proc ::zilk::timing::leftout {kit} {
    set leftout [dict create]
    foreach arc [measured $kit] {
        if {[dict get $arc arc] eq "written"} continue
        set worst 0.0
        dict for {kind row} [dict get $arc verdicts] {
            if {[dict get $row verdict] ne "pass"} {
                set worst [expr {max($worst, abs([dict get $row worst_error_pct]))}]
            }
        }
        dict set leftout [dict get $arc cell]/[dict get $kit corner]/[arc_name $arc] $worst
    }
    return $leftout
}
