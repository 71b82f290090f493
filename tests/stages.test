package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits netlist lef deck} { package require zilk::$stage }

# Netlist reader
test netlist-1 {sg13g2_inv_8 lists its output first} {
    set cell [::zilk::netlist::read [dict get [::zilk::kits::get ihp-sg13g2] netlist] sg13g2_inv_8]
    list [dict get $cell ports] [llength [dict get $cell devices]]
} {{Y A VDD VSS} 2}
test netlist-2 {sky130 inv_8 has sixteen devices sized in micrometres} {
    set cell [::zilk::netlist::read [dict get [::zilk::kits::get sky130] netlist] sky130_fd_sc_hd__inv_8]
    set device [lindex [dict get $cell devices] 0]
    list [dict get $cell ports] [llength [dict get $cell devices]] [dict get $device model] [dict get $device params]
} {{A VGND VNB VPB VPWR Y} 16 sky130_fd_pr__nfet_01v8 {w=650000u l=150000u}}
test netlist-3 {continuation lines join ports and parameters} {
    set cell [::zilk::netlist::read [file join $here cases netlist continued.spice] demo_nand2]
    list [dict get $cell ports] [dict get [lindex [dict get $cell devices] 0] params]
} {{Y A B VDD VSS} {w=0.74u l=0.13u}}
test netlist-4 {inlining renames internal nodes and devices} {
    set cell [::zilk::netlist::read [file join $here cases netlist continued.spice] demo_nand2]
    lindex [split [::zilk::netlist::inline $cell s3 {Y y_s3 A a_s3 B b_s3 VDD vdd_s3 VSS vss_s3}] \n] 0
} {XN0_s3 y_s3 a_s3 n1_s3 vss_s3 sg13_lv_nmos w=0.74u l=0.13u}
test netlist-5 {a cell the file lacks fails} -body {
    ::zilk::netlist::read [file join $here cases netlist continued.spice] demo_nor2
} -returnCodes error -match glob -result {*continued.spice: no subcircuit demo_nor2}
test netlist-6 {a device kind the audit can't inline fails with its line} -body {
    ::zilk::netlist::read [file join $here cases netlist odd_device.spice] demo_buf
} -returnCodes error -match glob -result {*odd_device.spice:3: device E1 *}
test netlist-7 {a missing file fails} -body {
    ::zilk::netlist::read [file join $here cases netlist no_such.spice] demo_buf
} -returnCodes error -match glob -result {*no_such.spice: cannot read the netlist}

# LEF sizes
test lef-1 {sg13g2_inv_8 area from its SIZE} {
    set sizes [::zilk::lef::sizes [dict get [::zilk::kits::get ihp-sg13g2] lef] sg13g2_inv_8]
    format %.4f [::zilk::lef::area [dict get $sizes sg13g2_inv_8]]
} 18.1440
test lef-2 {a small case} {
    ::zilk::lef::sizes [file join $here cases lef sizes.lef] demo_inv
} {demo_inv {1.38 2.72}}
test lef-3 {a garbled SIZE fails with its line} -body {
    ::zilk::lef::sizes [file join $here cases lef sizes.lef] demo_bad
} -returnCodes error -match glob -result {*sizes.lef:7: garbled SIZE of demo_bad}
test lef-4 {a macro without SIZE fails} -body {
    ::zilk::lef::sizes [file join $here cases lef sizes.lef] demo_nosize
} -returnCodes error -match glob -result {*no MACRO demo_nosize with a SIZE}

# Kit records
test kits-1 {an unknown kit fails} -body {
    ::zilk::kits::get nokit
} -returnCodes error -match glob -result {unknown kit "nokit"*}
test kits-2 {ihp-sg13g2 runs carry PDK and the kit's .spiceinit} {
    set context [::zilk::kits::run_context [::zilk::kits::get ihp-sg13g2]]
    list [dict get $context env] [file tail [dict get $context spiceinit]]
} {{PDK ihp-sg13g2} .spiceinit}

# Deck templates
test deck-1 {every placeholder filled} {
    ::zilk::deck::fill "* t {{CELL}}\n{{MODELS}}" {CELL inv MODELS .lib}
} "* t inv\n.lib"
test deck-2 {an unfilled placeholder fails} -body {
    ::zilk::deck::fill "* t {{CELL}} {{TEMP}}" {CELL inv}
} -returnCodes error -result {deck placeholder {{TEMP}} was not filled}
test deck-3 {a value with no placeholder fails} -body {
    ::zilk::deck::fill "* t {{CELL}}" {CELL inv TEMP 25}
} -returnCodes error -result {deck template has no placeholder {{TEMP}}}
proc demo_view {} {
    set cell [::zilk::netlist::read [file join $::here cases netlist continued.spice] demo_nand2]
    return [dict create cell demo_nand2 corner demo temp 25 models "* models" netlist $cell \
        supplies {VDD 1.2 VSS 0} power VDD high 1.2 inputs {A B} outputs Y \
        thresholds {rise 0.5 fall 0.5 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8}]
}
test deck-4 {form A promises every output and terminal of every state} {
    lassign [::zilk::deck::leakage_a [demo_view] {{A 0 B 0} {A 1 B 1}} [::zilk::spec::get leakage_options]] deck expects
    list [llength $expects] [lrange $expects 0 4] [regexp {gmin=1e-15 abstol=1e-15} $deck] [string range $deck 0 1]
} {10 {s0_v_y s0_i_vdd s0_i_vss s0_i_a s0_i_b} 1 {* }}
test deck-5 {form B gives each state its own sources and ammeters} {
    lassign [::zilk::deck::leakage_b [demo_view] {{A 0 B 0} {A 1 B 1}} [::zilk::spec::get leakage_options]] deck expects
    list [regexp -all -line {^VM_} $deck] [regexp -line {^VS_A_s1 A_s1_src 0 DC 1.2$} $deck] [llength $expects]
} {8 1 10}
test deck-5b {form B copies numbered from a given index} {
    lassign [::zilk::deck::leakage_b [demo_view] {{A 1 B 0}} [::zilk::spec::get leakage_options] 6] deck expects
    list [lindex $expects 0] [regexp -line {^VS_A_s6 A_s6_src 0 DC 1.2$} $deck]
} {s6_i_vdd 1}
test deck-5c {form B is split by the copy limit, each state's deck recorded} -setup {
    package require zilk::leakage
    set saved $::zilk::spec::form_b_copies
    set ::zilk::spec::form_b_copies 3
} -body {
    lassign [::zilk::leakage::jobs [demo_view] {spiceinit "" env {} sourcepath {}}] jobs layout
    list [lmap job $jobs {dict get $job name}] [lmap entry [dict get $layout form_b] {dict get $entry job}] \
        [llength [dict get [lindex $jobs 2] expects]]
} -cleanup {
    set ::zilk::spec::form_b_copies $saved
} -result {{demo_nand2.form_a demo_nand2.form_b0 demo_nand2.form_b1 demo_nand2.pincap0} {demo_nand2.form_b0 demo_nand2.form_b0 demo_nand2.form_b0 demo_nand2.form_b1} 5}
test deck-6 {input capacitance has a copy for each pin and side vector, eight charges a copy} {
    lassign [::zilk::deck::pincap [demo_view]] deck expects layout
    list [llength $layout] [lmap copy $layout {dict get $copy pin}] [llength $expects]
} {4 {A A B B} 32}
test deck-7 {one pin's copies, numbered from a given index} {
    lassign [::zilk::deck::pincap [demo_view] B "" 5] deck expects layout
    list [lmap copy $layout {dict get $copy pin}] [lrange $expects 0 7] [regexp -line {^Xc5 } $deck]
} {{B B} {c5_qrise c5_qrise_th c5_qrise_near c5_qrise_far c5_qfall c5_qfall_th c5_qfall_near c5_qfall_far} 1}
test deck-8 {a pin the cell lacks fails} -body {
    ::zilk::deck::pincap [demo_view] C
} -returnCodes error -result {demo_nand2 has no input C}
proc pincap_decks {limit} {
    package require zilk::capacitance
    lassign [::zilk::capacitance::pincap_jobs [demo_view] {spiceinit "" env {} sourcepath {}} $limit] jobs layout
    list [lmap job $jobs {dict get $job name}] [lmap copy $layout {list [dict get $copy pin] [dict get $copy job]}] \
        [lmap job $jobs {regexp -all -inline -line {^Xc\d+} [dict get $job deck]}]
}
test deck-9 {copies at the limit share one deck} {
    pincap_decks 4
} {demo_nand2.pincap0 {{A demo_nand2.pincap0} {A demo_nand2.pincap0} {B demo_nand2.pincap0} {B demo_nand2.pincap0}} {{Xc0 Xc1 Xc2 Xc3}}}
test deck-9b {one copy past the limit starts a deck, and a pin's vectors fall into two} {
    pincap_decks 3
} {{demo_nand2.pincap0 demo_nand2.pincap1} {{A demo_nand2.pincap0} {A demo_nand2.pincap0} {B demo_nand2.pincap0} {B demo_nand2.pincap1}} {{Xc0 Xc1 Xc2} Xc3}}
test deck-9c {one copy a deck} {
    lindex [pincap_decks 1] 0
} {demo_nand2.pincap0 demo_nand2.pincap1 demo_nand2.pincap2 demo_nand2.pincap3}
test deck-9d {a copy limit below one fails} -body {
    pincap_decks 0
} -returnCodes error -result {input-capacitance copies a deck must be a positive integer, not "0"}
test deck-9e {a garbled copy limit fails} -body {
    pincap_decks 4x
} -returnCodes error -result {input-capacitance copies a deck must be a positive integer, not "4x"}

# Delay and slew thresholds in the ramp and in the charge windows. On a
# 4 ns ramp with a corner every 40 ps, 0.373 and 0.615 fall between corners
# and the kits' 0.5 on the 50th, their slew thresholds of 0.2 and 0.8 on the
# 20th and 80th.
proc threshold_view {rise fall} {
    set view [demo_view]
    dict set view thresholds rise $rise
    dict set view thresholds fall $fall
    return $view
}
proc threshold_deck {rise fall} {
    lindex [::zilk::deck::pincap [threshold_view $rise $fall] A "" 0 {B 1}] 0
}
# Time and level of each corner of the ramp of copy c0
proc ramp_pairs {deck} {
    regexp -line {^VIN_c0 \S+ 0 PWL\((.*)\)$} $deck -> values
    set pairs {}
    foreach {time level} $values { lappend pairs [list $time $level] }
    return $pairs
}
proc windows {deck} {
    regexp -all -inline -line {^meas tran .*$} $deck
}
test deck-10 {a threshold between corners gets a corner exactly at the crossing of each edge, and the times still rise} {
    set pairs [ramp_pairs [threshold_deck 0.373 0.615]]
    set times [lmap pair $pairs {lindex $pair 0}]
    list [llength $pairs] [lrange $pairs 38 40] [lrange $pairs 141 143] [expr {[lsort -real -unique $times] eq $times}]
} {205 {{1.68e-09 0.444} {1.692e-09 0.4476} {1.72e-09 0.456}} {{7.72e-09 0.744} {7.74e-09 0.738} {7.76e-09 0.732}} 1}
test deck-11 {the threshold windows end at those corners, the others at the next edge and the stop, all from half the lead before their edge} {
    windows [threshold_deck 0.373 0.615]
} {{meas tran c0_qrise integ vin_c0#branch from=1e-10 to=6.2e-09} {meas tran c0_qrise_th integ vin_c0#branch from=1e-10 to=1.692e-09} {meas tran c0_qrise_near integ vin_c0#branch from=1e-10 to=1e-09} {meas tran c0_qrise_far integ vin_c0#branch from=1e-10 to=3.4e-09} {meas tran c0_qfall integ vin_c0#branch from=6.1e-09 to=1.22e-08} {meas tran c0_qfall_th integ vin_c0#branch from=6.1e-09 to=7.74e-09} {meas tran c0_qfall_near integ vin_c0#branch from=6.1e-09 to=7e-09} {meas tran c0_qfall_far integ vin_c0#branch from=6.1e-09 to=9.4e-09}}
test deck-12 {the thresholds exchanged move each edge's corner and window with its own share} {
    set deck [threshold_deck 0.615 0.373]
    set pairs [ramp_pairs $deck]
    list [lsearch -inline -exact -index 0 $pairs 2.66e-09] [lsearch -inline -exact -index 0 $pairs 8.708e-09] \
        [lmap line [windows $deck] {lindex $line end}]
} {{2.66e-09 0.738} {8.708e-09 0.4476} {to=6.2e-09 to=2.66e-09 to=1e-09 to=3.4e-09 to=1.22e-08 to=8.708e-09 to=7e-09 to=9.4e-09}}
test deck-13 {a threshold on a corner adds none: 101 corners an edge, the 50th at the crossing, the 20th and 80th at the slew thresholds} {
    set deck [threshold_deck 0.5 0.5]
    set pairs [ramp_pairs $deck]
    list [llength $pairs] [lindex $pairs 51] [lindex $pairs 152] [lindex $pairs 21] [lindex $pairs 81] \
        [lindex $pairs 122] [lindex $pairs 182] [lmap line [windows $deck] {lindex $line end}]
} {203 {2.2e-09 0.6} {8.2e-09 0.6} {1e-09 0.24} {3.4e-09 0.96} {7e-09 0.96} {9.4e-09 0.24} {to=6.2e-09 to=2.2e-09 to=1e-09 to=3.4e-09 to=1.22e-08 to=8.2e-09 to=7e-09 to=9.4e-09}}
test deck-14 {with a lead of 0.4 ns every window opens 0.2 ns before its edge} -setup {
    set saved $::zilk::spec::pincap_lead_s
    set ::zilk::spec::pincap_lead_s 0.4e-9
} -body {
    windows [threshold_deck 0.5 0.5]
} -cleanup {
    set ::zilk::spec::pincap_lead_s $saved
} -result {{meas tran c0_qrise integ vin_c0#branch from=2e-10 to=6.4e-09} {meas tran c0_qrise_th integ vin_c0#branch from=2e-10 to=2.4e-09} {meas tran c0_qrise_near integ vin_c0#branch from=2e-10 to=1.2e-09} {meas tran c0_qrise_far integ vin_c0#branch from=2e-10 to=3.6e-09} {meas tran c0_qfall integ vin_c0#branch from=6.2e-09 to=1.24e-08} {meas tran c0_qfall_th integ vin_c0#branch from=6.2e-09 to=8.4e-09} {meas tran c0_qfall_near integ vin_c0#branch from=6.2e-09 to=7.2e-09} {meas tran c0_qfall_far integ vin_c0#branch from=6.2e-09 to=9.6e-09}}
test deck-15 {a share of 0, 1, below 0, above 1 or garbled fails on either edge, one just inside each end passes} {
    set results {}
    foreach share {0 1 -0.05 1.5 x 0.01 0.99} {
        lappend results [list $share [catch {::zilk::deck::threshold [threshold_view $share 0.5] rise} rise] \
            [catch {::zilk::deck::threshold [threshold_view 0.5 $share] fall} fall] $fall]
    }
    set results
} {{0 1 1 {demo_nand2: input threshold "0" of the fall edge is not a share between 0 and 1}} {1 1 1 {demo_nand2: input threshold "1" of the fall edge is not a share between 0 and 1}} {-0.05 1 1 {demo_nand2: input threshold "-0.05" of the fall edge is not a share between 0 and 1}} {1.5 1 1 {demo_nand2: input threshold "1.5" of the fall edge is not a share between 0 and 1}} {x 1 1 {demo_nand2: input threshold "x" of the fall edge is not a share between 0 and 1}} {0.01 0 0 0.01} {0.99 0 0 0.99}}
test deck-16 {a missing threshold fails, and so does the deck} {
    set view [threshold_view 0.5 0.5]
    dict unset view thresholds fall
    list [catch {::zilk::deck::threshold [dict remove [demo_view] thresholds] rise} message] $message \
        [catch {::zilk::deck::threshold $view fall} message] $message \
        [catch {::zilk::deck::pincap $view} message] $message \
        [catch {::zilk::deck::pincap [threshold_view 0.5 1]} message] $message
} {1 {demo_nand2: no input threshold for the rise edge} 1 {demo_nand2: no input threshold for the fall edge} 1 {demo_nand2: no input threshold for the fall edge} 1 {demo_nand2: input threshold "1" of the fall edge is not a share between 0 and 1}}

# Slew thresholds of each edge: LOWER_RISE UPPER_RISE LOWER_FALL UPPER_FALL
proc slew_view {shares {rise 0.5} {fall 0.5}} {
    set view [threshold_view $rise $fall]
    foreach key {lower_rise upper_rise lower_fall upper_fall} share $shares {
        dict set view thresholds $key $share
    }
    return $view
}
# 10.5 and 89.5 % on the rise, 31.3 and 68.7 % on the fall, all between
# corners. The rise passes 0.126 V at 0.2 + 4 * 0.105 = 0.62 ns and 1.074 V
# at 3.78 ns. The fall passes 0.8244 V first, at 6.2 + 4 * 0.313 = 7.452 ns,
# and 0.3756 V at 8.948 ns.
test deck-17 {slew thresholds between corners get a corner at each crossing and end the near and far windows there} {
    set deck [lindex [::zilk::deck::pincap [slew_view {0.105 0.895 0.313 0.687}] A "" 0 {B 1}] 0]
    set pairs [ramp_pairs $deck]
    set times [lmap pair $pairs {lindex $pair 0}]
    list [llength $pairs] [expr {[lsort -real -unique $times] eq $times}] \
        [lmap time {6.2e-10 3.78e-09 7.452e-09 8.948e-09} {lsearch -inline -exact -index 0 $pairs $time}] \
        [lmap line [windows $deck] {lindex $line end}]
} {207 1 {{6.2e-10 0.126} {3.78e-09 1.074} {7.452e-09 0.8244} {8.948e-09 0.3756}} {to=6.2e-09 to=2.2e-09 to=6.2e-10 to=3.78e-09 to=1.22e-08 to=8.2e-09 to=7.452e-09 to=8.948e-09}}

# Crossings as shares of the ramp's time: a rise passes its lower slew
# threshold first, a fall its upper one, at 1 - upper
proc crossing_shares {view} {
    lmap edge {rise fall} {
        set crossings [::zilk::deck::crossings $view $edge]
        lmap level {threshold near far} {format %.6g [dict get $crossings $level]}
    }
}
test deck-18 {10/90 % on the rise and 30/60 % on the fall, by hand, and exchanged} {
    list [crossing_shares [slew_view {0.1 0.9 0.3 0.6} 0.4 0.55]] [crossing_shares [slew_view {0.3 0.6 0.1 0.9} 0.4 0.55]]
} {{{0.4 0.1 0.9} {0.45 0.4 0.7}} {{0.4 0.3 0.6} {0.45 0.1 0.9}}}
test deck-19 {slew thresholds of 0.01 and 0.99 pass on either edge} {
    list [crossing_shares [slew_view {0.01 0.99 0.01 0.99}]]
} {{{0.5 0.01 0.99} {0.5 0.01 0.99}}}
test deck-20 {a lower slew threshold equal to or above the upper fails on either edge} {
    lmap shares {{0.5 0.5 0.2 0.8} {0.8 0.2 0.2 0.8} {0.2 0.8 0.5 0.5} {0.2 0.8 0.8 0.2}} {
        list [catch {crossing_shares [slew_view $shares]} message] $message
    }
} {{1 {demo_nand2: the lower slew threshold of the rise edge (0.5) is not below the upper (0.5)}} {1 {demo_nand2: the lower slew threshold of the rise edge (0.8) is not below the upper (0.2)}} {1 {demo_nand2: the lower slew threshold of the fall edge (0.5) is not below the upper (0.5)}} {1 {demo_nand2: the lower slew threshold of the fall edge (0.8) is not below the upper (0.2)}}}
test deck-21 {a missing, garbled, 0 or 1 slew threshold fails, each of the four, and so does the deck} {
    set results {}
    foreach key {lower_rise upper_rise lower_fall upper_fall} {
        set view [demo_view]
        dict unset view thresholds $key
        lappend results [list [catch {crossing_shares $view} message] $message \
            [catch {::zilk::deck::pincap $view} deck_message] [expr {$deck_message eq $message}]]
        foreach share {x 0.2.1 0 1} {
            set view [demo_view]
            dict set view thresholds $key $share
            catch {crossing_shares $view} message
            lappend results $message
        }
    }
    set results
} {{1 {demo_nand2: no lower slew threshold for the rise edge} 1 1} {demo_nand2: lower slew threshold "x" of the rise edge is not a share between 0 and 1} {demo_nand2: lower slew threshold "0.2.1" of the rise edge is not a share between 0 and 1} {demo_nand2: lower slew threshold "0" of the rise edge is not a share between 0 and 1} {demo_nand2: lower slew threshold "1" of the rise edge is not a share between 0 and 1} {1 {demo_nand2: no upper slew threshold for the rise edge} 1 1} {demo_nand2: upper slew threshold "x" of the rise edge is not a share between 0 and 1} {demo_nand2: upper slew threshold "0.2.1" of the rise edge is not a share between 0 and 1} {demo_nand2: upper slew threshold "0" of the rise edge is not a share between 0 and 1} {demo_nand2: upper slew threshold "1" of the rise edge is not a share between 0 and 1} {1 {demo_nand2: no lower slew threshold for the fall edge} 1 1} {demo_nand2: lower slew threshold "x" of the fall edge is not a share between 0 and 1} {demo_nand2: lower slew threshold "0.2.1" of the fall edge is not a share between 0 and 1} {demo_nand2: lower slew threshold "0" of the fall edge is not a share between 0 and 1} {demo_nand2: lower slew threshold "1" of the fall edge is not a share between 0 and 1} {1 {demo_nand2: no upper slew threshold for the fall edge} 1 1} {demo_nand2: upper slew threshold "x" of the fall edge is not a share between 0 and 1} {demo_nand2: upper slew threshold "0.2.1" of the fall edge is not a share between 0 and 1} {demo_nand2: upper slew threshold "0" of the fall edge is not a share between 0 and 1} {demo_nand2: upper slew threshold "1" of the fall edge is not a share between 0 and 1}}

cleanupTests
