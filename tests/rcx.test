package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits lef cache pool rcx} { package require zilk::$stage }

set cases [file join $here cases rcx]

# Extractions write build/KIT-CORNER/rcx under the working folder, so the
# whole file runs in its scratch, with the pool's root in it
set scratch [temporaryDirectory]
cd $scratch
::zilk::pool::configure -root [file join $scratch build] -jobs 1 -progress 0 -cache $::zilk::test::cache

proc case {name} {
    file join $::cases $name
}

proc failure {script} {
    set status [catch {uplevel 1 $script} message details]
    set code [expr {[dict exists $details -errorcode] ? [dict get $details -errorcode] : ""}]
    return [list $status $message $code]
}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc femto {farads} {
    format %.7g [expr {$farads * 1e15}]
}

# A reading or a figure set in fF/um
proc readout {figures} {
    lmap what {cg cc lone} {femto [dict get $figures ${what}_f_per_um]}
}

# Collected results of a SPEF case copied as extract.spef into a folder of its own
proc collected {spef names} {
    set folder [file join $::scratch collect [file rootname $spef]]
    file delete -force $folder
    file mkdir $folder
    file copy [case $spef] [file join $folder extract.spef]
    ::zilk::rcx::collect $names $folder
}

proc small {index spacing} {
    set rows [::zilk::rcx::rules [case small.rules] $index [expr {$index == 1 ? 0.14 : 0.16}]]
    list [::zilk::rcx::row $rows $spacing] [::zilk::rcx::lone_row $rows]
}

# Figures of layer m1 of the small rules from collected results
proc small_figures {results} {
    lassign [small 1 0.14] near far
    ::zilk::rcx::figures m1 $results 100.0 $near $far 1.0
}

set sky130_rules [::zilk::kits::rcx_rules [::zilk::kits::get sky130]]

# Rules

test rcx-1.1 {sky130 Metal 2 OVER 0, the table of met1, read by hand: its first and last rows in SI} -body {
    set rows [::zilk::rcx::rules $sky130_rules 2 0.14]
    set first [lindex $rows 0]
    set last [lindex $rows end]
    list [llength $rows] \
        [dict get $first dist_um] [femto [dict get $first cc_f_per_um]] [femto [dict get $first fringe_f_per_um]] \
        [format %.6g [dict get $first res_ohm_per_um]] \
        [dict get $last dist_um] [femto [dict get $last cc_f_per_um]] [femto [dict get $last fringe_f_per_um]]
} -result {12 0.14 0.105491 0.00952417 0.618813 1.68 0 0.0466363}

test rcx-1.2 {both readings of sky130 met1 at its spacing of 0.14 um} -body {
    set rows [::zilk::rcx::rules $sky130_rules 2 0.14]
    set readings [::zilk::rcx::readings [::zilk::rcx::row $rows 0.14] [::zilk::rcx::lone_row $rows]]
    list [readout [dict get $readings edge]] [readout [dict get $readings wire]]
} -result {{0.01904834 0.105491 0.0932726} {0.00952417 0.105491 0.0466363}}

test rcx-1.3 {a row is found within 1e-6 um of the spacing on either side and not beyond} -body {
    set rows [::zilk::rcx::rules [case small.rules] 1 0.14]
    set outcome {}
    foreach spacing {0.1399991 0.1400009 0.1399989 0.1400011} {
        lappend outcome [lindex [failure {::zilk::rcx::row $rows $spacing}] 0]
    }
    lappend outcome [lindex [failure {::zilk::rcx::row $rows 0.1400011}] 1]
} -result {0 0 1 1 {no row at 0.1400011 um, only at 0.14, 0.28, 2.8}}

test rcx-1.4 {the no-neighbour row is the last, and one with coupling there fails} -body {
    set rows [::zilk::rcx::rules [case small.rules] 1 0.14]
    list [dict get [::zilk::rcx::lone_row $rows] dist_um] \
        [failure {::zilk::rcx::lone_row [::zilk::rcx::rules [case no_lone.rules] 1 0.14]}]
} -result {2.8 {1 {no row without coupling at the largest distance} {ZILK RCX RULES}}}

test rcx-1.5 {a rules file without the layer's table fails} -body {
    ::zilk::rcx::rules [case no_layer.rules] 2 0.16
} -returnCodes error -errorCode {ZILK RCX RULES} -match glob -result {*no_layer.rules: no table Metal 2 OVER 0}

test rcx-1.6 {a garbled row fails with its line} -body {
    ::zilk::rcx::rules [case garbled_row.rules] 1 0.14
} -returnCodes error -errorCode {ZILK RCX RULES} -match glob -result {*garbled_row.rules:16: garbled row "0.28 5e-05 3e-05" of Metal 1 OVER 0}

test rcx-1.7 {a DIST count above or below the rows fails} -body {
    list [lindex [failure {::zilk::rcx::rules [case short_count.rules] 1 0.14}] 1] \
        [lindex [failure {::zilk::rcx::rules [case long_count.rules] 1 0.14}] 1]
} -match glob -result {{*short_count.rules:18: Metal 1 OVER 0 gives DIST count 4 but holds 3 rows} {*long_count.rules:18: Metal 1 OVER 0 gives DIST count 2 but holds 3 rows}}

test rcx-1.8 {a table for a width 1e-6 um off the layer's passes, and one further off fails} -body {
    list [llength [::zilk::rcx::rules [case small.rules] 1 0.1400009]] \
        [lindex [failure {::zilk::rcx::rules [case small.rules] 1 0.1400011}] 1] \
        [lindex [failure {::zilk::rcx::rules [case small.rules] 1 0.1399989}] 1]
} -match glob -result {3 {*small.rules:14: Metal 1 OVER 0 is for a width of 0.14 um, not the layer's 0.1400011 um} {*small.rules:14: Metal 1 OVER 0 is for a width of 0.14 um, not the layer's 0.1399989 um}}

test rcx-1.9 {a missing rules file fails} -body {
    ::zilk::rcx::rules [case no_such.rules] 1 0.14
} -returnCodes error -errorCode {ZILK RCX RULES} -match glob -result {*no_such.rules: cannot read the OpenRCX rules}

test rcx-1.10 {a table without END DIST, or with a distance that does not rise, fails} -body {
    list [lindex [failure {::zilk::rcx::rules [case no_end.rules] 1 0.14}] 1] \
        [lindex [failure {::zilk::rcx::rules [case falling.rules] 1 0.14}] 1]
} -match glob -result {{*no_end.rules:13: Metal 1 OVER 0 has no END DIST} {*falling.rules:16: distance 0.12 of Metal 1 OVER 0 is not above the row before}}

test rcx-2.1 {the lone wire must stand beyond the largest distance of the table} -body {
    set rows [::zilk::rcx::rules [case small.rules] 1 0.14]
    list [failure {::zilk::rcx::check_lone m1 $rows 2.8}] [failure {::zilk::rcx::check_lone m1 $rows 2.805}]
} -result {{1 {layer m1: a lone wire 2.8 um away is not beyond the rules' largest distance of 2.8 um} {ZILK RCX}} {0 {} {}}}

# DEF

# Nets of a DEF as net {layer x1 y1 x2 y2} and pins as net {layer shape place}
proc routes {text} {
    set found [dict create]
    foreach {-> net layer x1 y1 x2 y2} [regexp -all -inline {\- (\S+) \( PIN \S+ \)\n  \+ ROUTED (\S+) \( (\S+) (\S+) 0 \) \( (\S+) (\S+) 0 \) ;} $text] {
        if {$x2 eq "*"} { set x2 $x1 }
        if {$y2 eq "*"} { set y2 $y1 }
        dict set found $net [list $layer $x1 $y1 $x2 $y2]
    }
    return $found
}

proc pins {text} {
    set found [dict create]
    foreach {-> net layer shape place} [regexp -all -inline {\- (\S+) \+ NET \S+ \+ DIRECTION INPUT \+ USE SIGNAL\n  \+ LAYER (\S+) (\([^)]*\) \([^)]*\))\n  \+ FIXED \( ([^)]*) \) N ;} $text] {
        dict set found $net [list $layer $shape [string trim $place]]
    }
    return $found
}

test rcx-3.1 {DEF of one horizontal layer: nets, width, spacing, lone distance, length and pins} -body {
    set text [::zilk::rcx::def {{layer met1 width_um 0.14 spacing_um 0.14 direction HORIZONTAL}} 1000 100 20]
    set routes [routes $text]
    set centres [lmap net [dict keys $routes] {lindex [dict get $routes $net] 2}]
    set pitches {}
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        lappend pitches [expr {$b - $a}]
    }
    list [dict keys $routes] [lsort -unique [lmap {net route} $routes {lindex $route 0}]] \
        [lsort -unique [lmap {net route} $routes {list [lindex $route 1] [expr {[lindex $route 3] - [lindex $route 1]}]}]] \
        $pitches [expr {[lindex $pitches 0] - 140}] [pins $text] \
        [regexp {UNITS DISTANCE MICRONS 1000 ;} $text] [regexp {DIEAREA \( 0 0 \) \( 100000 20840 \) ;} $text] \
        [regexp {PINS 4 ;} $text] [regexp {NETS 4 ;} $text]
} -result {{met1_lone met1_left met1_victim met1_right} met1 {{0 100000}} {20140 280 280} 20000 {met1_lone {met1 {( 0 -70 ) ( 140 70 )} {0 70}} met1_left {met1 {( 0 -70 ) ( 140 70 )} {0 20210}} met1_victim {met1 {( 0 -70 ) ( 140 70 )} {0 20490}} met1_right {met1 {( 0 -70 ) ( 140 70 )} {0 20770}}} 1 1 1 1}

test rcx-3.2 {a vertical layer runs along y, and each layer has a region of its own} -body {
    set text [::zilk::rcx::def {{layer li1 width_um 0.17 spacing_um 0.17 direction VERTICAL}
        {layer met1 width_um 0.14 spacing_um 0.14 direction HORIZONTAL}} 1000 100 20]
    set routes [routes $text]
    set li1 [lmap role {lone left victim right} {dict get $routes li1_$role}]
    set right_edge [expr {[lindex $li1 end 1] + 85}]
    set met1_start [lindex [dict get $routes met1_lone] 1]
    list [lmap route $li1 {lrange $route 1 end}] [dict get [pins $text] li1_lone] \
        [expr {$met1_start - $right_edge}] [llength [dict keys $routes]]
} -result {{{85 0 85 100000} {20255 0 20255 100000} {20595 0 20595 100000} {20935 0 20935 100000}} {li1 {( -85 0 ) ( 85 170 )} {85 0}} 120000 8}

test rcx-3.3 {off-grid widths, spacings and lengths, and missing spacings and directions fail} -body {
    set good {layer met1 width_um 0.14 spacing_um 0.14 direction HORIZONTAL}
    set outcome {}
    foreach {change length} {
        {width_um 0.145} 100
        {width_um 0.1405} 100
        {spacing_um 0.142} 100
        {spacing_um ""} 100
        {direction ""} 100
        {direction DIAG45} 100
        {} 100.0025
        {} 0
    } {
        lappend outcome [lindex [failure {::zilk::rcx::def [list [dict merge $good $change]] 1000 $length 20}] 1]
    }
    lappend outcome [lindex [failure {::zilk::rcx::def [list $good] 1000.5 100 20}] 1]
} -result {{width of met1 is not an even count of grid steps, so its centre line would be off the grid} {width of met1 of 0.1405 um is no whole number of database units (1000 a um)} {spacing of met1 is off the manufacturing grid} {layer met1 has no spacing_um} {layer met1 has no direction} {layer met1 has direction "DIAG45", not HORIZONTAL or VERTICAL} {wire length of 100.0025 um is no whole number of database units (1000 a um)} {wire length "0" is not above zero} {database units "1000.5" are not a positive whole number}}

# SPEF

test rcx-4.1 {a hand-written SPEF in OpenROAD's form reads back in SI} -body {
    ::zilk::rcx::read_spef [case hand.spef]
} -result {m1_lone {ground 8e-15 resistance 100.0 coupling {}} m1_left {ground 6e-15 resistance 100.0 coupling {m1_victim 1e-14}} m1_victim {ground 2e-15 resistance 100.0 coupling {m1_left 1e-14 m1_right 1e-14}} m1_right {ground 6e-15 resistance 100.0 coupling {m1_victim 1e-14}}}

test rcx-4.2 {femtofarad and kilohm units, and an instance pin of a net} -body {
    set nets [::zilk::rcx::read_spef [case pins.spef]]
    list [format %.6g [dict get $nets a ground]] [dict get $nets a resistance] [dict get $nets a coupling] \
        [dict get $nets b resistance]
} -result {3e-15 500.0 {b 5e-16} 2000.0}

test rcx-4.3 {the results of a hand-written SPEF, net by net} -body {
    set results [collected hand.spef m1]
    list [dict size $results] [dict get $results m1_victim_ground] [dict get $results m1_victim_to_left] \
        [dict get $results m1_victim_to_right] [dict get $results m1_victim_to_lone] \
        [dict get $results m1_left_to_right] [dict get $results m1_victim_resistance] [dict get $results m1_lone_elsewhere]
} -result {24 2e-15 1e-14 1e-14 0.0 0.0 100.0 0.0}

test rcx-4.4 {an empty SPEF and one without nets fail} -body {
    list [lindex [failure {::zilk::rcx::read_spef [case empty.spef]}] 1] \
        [lindex [failure {::zilk::rcx::read_spef [case header_only.spef]}] 1]
} -match glob -result {{*empty.spef: empty SPEF} {*header_only.spef: no *D_NET}}

test rcx-4.5 {no SPEF in the run folder fails} -body {
    set folder [file join $scratch collect none]
    file mkdir $folder
    ::zilk::rcx::collect m1 $folder
} -returnCodes error -errorCode {ZILK RCX SPEF} -result [file join $scratch collect none extract.spef]:\ no\ SPEF

test rcx-4.6 {a SPEF missing a net of the design, or holding one more, fails} -body {
    list [lindex [failure {collected missing_net.spef m1}] 1] [lindex [failure {collected hand.spef m2}] 1]
} -match glob -result {{*extract.spef: no net m1_right} {*extract.spef: net m1_lone is not in the design}}

test rcx-4.7 {a line the reader cannot place fails with its line} -body {
    list [lindex [failure {::zilk::rcx::read_spef [case unplaceable.spef]}] 1] \
        [lindex [failure {::zilk::rcx::read_spef [case foreign.spef]}] 1]
} -match glob -result {{*unplaceable.spef:44: cannot place "m1_left 0.01" in \*CAP of m1_left} {*foreign.spef:33: cannot place the capacitor between m1_left:5 and m1_right:5 in m1_lone}}

test rcx-4.8 {a *D_NET total 1e-4 off its capacitors passes, and one further off fails} -body {
    list [format %.6g [dict get [::zilk::rcx::read_spef [case total_close.spef]] m1_victim ground]] \
        [lindex [failure {::zilk::rcx::read_spef [case total_off.spef]}] 1]
} -match glob -result {2e-15 {*total_off.spef:48: \*D_NET m1_victim gives a total of 2.2003e-14 F but its capacitors add up to 2.2e-14 F}}

test rcx-4.9 {a coupling that differs between its two nets fails} -body {
    ::zilk::rcx::read_spef [case asymmetric.spef]
} -returnCodes error -errorCode {ZILK RCX SPEF} -match glob -result {*asymmetric.spef: coupling of m1_victim to m1_right is 1e-14 F, but 1.00001e-14 F seen from m1_right}

test rcx-4.10 {an unknown capacitance unit fails} -body {
    ::zilk::rcx::read_spef [case unit.spef]
} -returnCodes error -errorCode {ZILK RCX SPEF} -match glob -result {*unit.spef:11: garbled or unknown unit "\*C_UNIT 1 NF"}

# Extraction job

test rcx-5.1 {the extraction script, its inputs, files and patterns} -body {
    set job [::zilk::rcx::job probe /techlef /rules "DEF\n" {met1}]
    set tool [dict get $job tool]
    list [dict get $job deck] [dict get $tool script] [dict get $tool inputs] [dict get $tool files] \
        [dict get $tool patterns] [dict get $tool collect] [llength [dict get $job expects]]
} -result [list "read_lef /techlef\nread_def design.def\nextract_parasitics -ext_model_file /rules -coupling_threshold 0\nwrite_spef extract.spef\n" \
    extract.tcl {design.def {DEF
}} [list /rules /techlef [file join [file dirname $here] lib rcx.tcl]] {{^\[ERROR} {^\[WARNING} {^Error} {^Warning}} {::zilk::rcx::collect met1} 24]

test rcx-5.2 {an error line fails the extraction although OpenROAD exits 0} -setup {
    set saved $::zilk::rcx::command
    set ::zilk::rcx::command [list [case openroad_error.sh] -exit]
} -body {
    set kit [::zilk::kits::get sky130]
    set job [::zilk::rcx::job logged [dict get $kit techlef] $sky130_rules "DEF\n" {met1}]
    lassign [failure {::zilk::pool::run [list $job]}] status message
    list $status [string range $message [string first : $message] end]
} -cleanup {
    set ::zilk::rcx::command $saved
} -result {1 {: error line "[ERROR ODB-0421] DEF parser returns an error!"}}

test rcx-5.3 {an OpenROAD that is not found fails the extraction} -setup {
    set saved $::zilk::rcx::command
    set ::zilk::rcx::command {no_such_openroad -exit -no_init -no_splash}
} -body {
    set kit [::zilk::kits::get sky130]
    lassign [failure {::zilk::rcx::extract $kit [list [::zilk::lef::layer [::zilk::lef::layers [dict get $kit techlef]] met1]]}] \
        status message code
    list $status [string match {cannot read the version with "no_such_openroad -version": *} $message] $code
} -cleanup {
    set ::zilk::rcx::command $saved
} -result {1 1 {ZILK TOOL}}

# Figures from small cases

test rcx-6.1 {the hand-written SPEF matches the edge reading of the small rules} -body {
    set figures [small_figures [collected hand.spef m1]]
    list [readout $figures] [dict get $figures folded] [dict get $figures reading] \
        [lmap what {cg cc lone} {format %.3g [dict get $figures edge ${what}_pct]}] \
        [lmap what {cg cc lone} {format %.3g [dict get $figures wire ${what}_pct]}] \
        [dict get $figures r_ohm_per_um] [femto [dict get $figures left_f_per_um]] [femto [dict get $figures right_f_per_um]]
} -result {{0.02 0.1 0.08} 0 edge {0 0 0} {-50 0 -50} 1.0 0.1 0.1}

test rcx-6.2 {with no coupling Cg is the lone figure and Cc half the victim's rise over it} -body {
    lassign [small 2 0.18] near far
    set figures [::zilk::rcx::figures m2 [collected folded.spef m2] 100.0 $near $far 1.0]
    list [readout $figures] [dict get $figures folded] [femto [dict get $figures left_f_per_um]] \
        [readout [dict get $figures edge]] [dict get $figures reading]
} -result {{0.08 0.09 0.08} 1 0 {0.08 0.09 0.08} edge}

test rcx-6.3 {a lone wire with coupling fails} -body {
    small_figures [collected lone_coupled.spef m1]
} -returnCodes error -errorCode {ZILK RCX} -result {layer m1: the lone wire couples 0.1 fF to other wires}

test rcx-6.4 {unequal left and right couplings fail in both orders} -body {
    list [lindex [failure {small_figures [collected left_heavy.spef m1]}] 1] \
        [lindex [failure {small_figures [collected right_heavy.spef m1]}] 1]
} -result {{layer m1: the victim couples 10.2 fF to its left and 10 fF to its right neighbour, more than 0.1 % apart} {layer m1: the victim couples 10 fF to its left and 10.2 fF to its right neighbour, more than 0.1 % apart}}

test rcx-6.5 {couplings 0.09 % apart pass and 0.11 % apart fail, in both orders} -body {
    set results [collected hand.spef m1]
    set outcome {}
    foreach {left right} {1.0009e-14 1e-14 1e-14 1.0009e-14 1.0011e-14 1e-14 1e-14 1.0011e-14} {
        set changed [dict replace $results m1_victim_to_left $left m1_victim_to_right $right]
        lappend outcome [lindex [failure {small_figures $changed}] 0]
    }
    set outcome
} -result {0 0 1 1}

test rcx-6.6 {a reading is supported within rcx_rules_pct and not beyond, either side} -body {
    set results [collected hand.spef m1]
    set outcome {}
    foreach error {0.99 -0.99 1.01 -1.01} {
        set changed [dict replace $results m1_lone_ground [expr {8e-15 / (1 + $error / 100.0)}]]
        set figures [small_figures $changed]
        lappend outcome [format %.2f [dict get $figures edge lone_pct]] [dict get $figures reading]
    }
    set outcome
} -result {0.99 edge -0.99 edge 1.01 none -1.01 none}

test rcx-6.7 {coupling to another layer's wires fails} -body {
    small_figures [dict replace [collected hand.spef m1] m1_victim_elsewhere 1e-18]
} -returnCodes error -errorCode {ZILK RCX} -result {layer m1: its victim wire couples 0.001 fF to another layer's wires}

test rcx-6.8 {layer names that clash in lower case fail} -body {
    ::zilk::rcx::expects {Metal1 metal1}
} -returnCodes error -errorCode {ZILK RCX} -result {layers Metal1, metal1 are not distinct in lower case}

# Kit rules

test rcx-7.1 {each kit names its rules, and kits::get needs no FLOW_HOME} -setup {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
} -body {
    set ihp [::zilk::kits::get ihp-sg13g2]
    list [file tail $sky130_rules] [dict get $ihp rcxrules] [failure {::zilk::kits::rcx_rules $ihp}]
} -cleanup {
    array set ::env $saved
} -result {rules.openrcx.sky130A.nom.calibre {$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules} {1 {kit ihp-sg13g2: FLOW_HOME is not set, so its OpenRCX rules $FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules cannot be found} {ZILK KIT}}}

test rcx-7.2 {with FLOW_HOME the ihp-sg13g2 rules resolve, and missing rules fail} -body {
    set ihp [::zilk::kits::get ihp-sg13g2]
    list [expr {[::zilk::kits::rcx_rules $ihp] eq [file join $::env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules]}] \
        [failure {::zilk::kits::rcx_rules [dict replace $ihp rcxrules /no/such.rules]}]
} -result {1 {1 {kit ihp-sg13g2: OpenRCX rules /no/such.rules are not readable} {ZILK KIT}}}

# Real extractions

proc extracted {kitname names} {
    set kit [::zilk::kits::get $kitname]
    set layers [::zilk::lef::layers [dict get $kit techlef]]
    if {[llength $names]} {
        set layers [lmap name $names {::zilk::lef::layer $layers $name}]
    }
    ::zilk::rcx::extract $kit $layers
}

test rcx-8.1 {sky130 met1: within 1 % of the edge reading and of the figures by hand} -body {
    set figures [dict get [extracted sky130 met1] met1]
    set hand {cg 0.01904834e-15 cc 0.105491e-15 lone 0.0932726e-15}
    list [dict get $figures folded] [dict get $figures reading] \
        [lmap what {cg cc lone} {expr {abs([dict get $figures edge ${what}_pct]) <= 1.0}}] \
        [lmap {what value} $hand {within [dict get $figures ${what}_f_per_um] $value 0.01}] \
        [expr {[dict get $figures left_f_per_um] == [dict get $figures right_f_per_um]}] \
        [format %.6g [dict get $figures r_ohm_per_um]] \
        [file exists [file join $scratch build sky130-tt_025C_1v80 rcx design.def]]
} -result {0 edge {1 1 1} {1 1 1} 1 1.23763 1}

test rcx-8.2 {a second extraction is taken from the cache} -body {
    ::zilk::pool::configure -root [file join $scratch build] -jobs 1 -progress 0 -cache $::zilk::test::cache
    extracted sky130 met1
    ::zilk::pool::counters
} -result {started 0 cached 1 finished 0 failed 0}

test rcx-8.3 {ihp-sg13g2 Metal1 has no coupling in the rules, so its figures fold} -body {
    set figures [dict get [extracted ihp-sg13g2 Metal1] Metal1]
    list [dict get $figures folded] [femto [dict get $figures left_f_per_um]] [femto [dict get $figures right_f_per_um]] \
        [lmap {what value} {cg 0.0856976e-15 cc 0.0904712e-15 lone 0.0856976e-15} {within [dict get $figures ${what}_f_per_um] $value 0.01}] \
        [dict get $figures reading]
} -result {1 0 0 {1 1 1} edge}

test rcx-8.4 {every sky130 layer in one extraction matches the edge reading} -body {
    dict map {name figures} [extracted sky130 {}] {dict get $figures reading}
} -result {li1 edge met1 edge met2 edge met3 edge met4 edge met5 edge}

test rcx-8.5 {every ihp-sg13g2 layer in one extraction matches the edge reading} -body {
    dict map {name figures} [extracted ihp-sg13g2 {}] {dict get $figures reading}
} -result {Metal1 edge Metal2 edge Metal3 edge Metal4 edge Metal5 edge TopMetal1 edge TopMetal2 edge}

cd $here
cleanupTests
