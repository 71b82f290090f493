package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
foreach stage {spec kits liberty netlist deck pool leakage capacitance comparison report} {
    package require zilk::$stage
}

# A two-input cell with measured and shipped pin capacitances in fF
proc view {} {
    return {cell nand inputs {A B} outputs Y supplies {VDD 1.2 VSS 0} high 1.2
        thresholds {rise 0.5 fall 0.5 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8}}
}
proc header {} {
    return {file demo.lib library demo scale {leakage_power 1e-12 capacitance 1e-12}}
}
proc pin {name args} {
    return [dict merge [dict create name $name direction input capacitance "" \
        rise_capacitance "" fall_capacitance "" function "" line 6] $args]
}
proc shipped {pins} {
    return [dict create name nand leakage {} cell_leakage_power "" \
        pins [concat $pins [list [dict create name Y direction output function "!(A&B)" line 2]]]]
}
proc caps {a_rise a_fall {b_rise 2.0} {b_fall 2.0}} {
    return [dict create A [dict create rise [expr {$a_rise * 1e-15}] fall [expr {$a_fall * 1e-15}]] \
        B [dict create rise [expr {$b_rise * 1e-15}] fall [expr {$b_fall * 1e-15}]]]
}
proc kinds {a caps} {
    set result [::zilk::comparison::compare_pincaps [view] [header] \
        [shipped [list $a [pin B capacitance 0.002]]] $caps]
    return [lmap item [dict get $result findings] {string cat [dict get $item kind] ": " [dict get $item state]}]
}

# Bound of 10 %, each side, rise and fall
set a [pin A rise_capacitance 0.002 fall_capacitance 0.004]
test pincmp-1 {rise just past the bound above} {kinds $a [caps 2.2004 4.0]} {{pin capacitance off: A rise}}
test pincmp-2 {rise just inside the bound above} {kinds $a [caps 2.1996 4.0]} {}
test pincmp-3 {rise just past the bound below} {kinds $a [caps 1.7996 4.0]} {{pin capacitance off: A rise}}
test pincmp-4 {rise just inside the bound below} {kinds $a [caps 1.8004 4.0]} {}
test pincmp-5 {fall just past the bound above} {kinds $a [caps 2.0 4.4008]} {{pin capacitance off: A fall}}
test pincmp-6 {fall just inside the bound above} {kinds $a [caps 2.0 4.3992]} {}
test pincmp-7 {fall just past the bound below} {kinds $a [caps 2.0 3.5992]} {{pin capacitance off: A fall}}
test pincmp-8 {fall just inside the bound below} {kinds $a [caps 2.0 3.6008]} {}

# Rise and fall are not exchanged: each edge is compared with its own figure
test pincmp-9 {rise against rise_capacitance and fall against fall_capacitance} {
    kinds $a [caps 4.0 2.0]
} {{pin capacitance off: A rise} {pin capacitance off: A fall}}

test pincmp-10 {figures, errors and the shipped attribute of each edge} {
    set result [::zilk::comparison::compare_pincaps [view] [header] \
        [shipped [list $a [pin B capacitance 0.002]]] [caps 2.1 3.0 1.9 2.0]]
    lmap row [dict get $result rows] {
        list [dict get $row pin] {*}[lmap edge {rise fall} {
            list [dict get $row $edge from] [format %.3g [dict get $row $edge shipped]] \
                [format %.1f [dict get $row $edge error]]}]
    }
} {{A {rise_capacitance 2e-15 5.0} {fall_capacitance 4e-15 -25.0}} {B {capacitance 2e-15 -5.0} {capacitance 2e-15 0.0}}}

test pincmp-11 {the plain capacitance stands in for the edge that has no figure} {
    set result [::zilk::comparison::compare_pincaps [view] [header] \
        [shipped [list [pin A capacitance 0.003 rise_capacitance 0.002] [pin B capacitance 0.002]]] [caps 2.0 3.0]]
    lmap edge {rise fall} {dict get [lindex [dict get $result rows] 0] $edge from}
} {rise_capacitance capacitance}

test pincmp-12 {a shipped pin with no capacitance is a finding on each edge} {
    set result [::zilk::comparison::compare_pincaps [view] [header] \
        [shipped [list [pin A] [pin B capacitance 0.002]]] [caps 2.0 3.0]]
    lmap item [dict get $result findings] {
        list [dict get $item state] [dict get $item shipped] [format %.3g [dict get $item measured]] [dict get $item note]
    }
} {{{A rise} {} 2e-15 {the shipped pin gives no capacitance for this edge}} {{A fall} {} 3e-15 {the shipped pin gives no capacitance for this edge}}}

test pincmp-13 {a garbled shipped figure fails} -body {
    kinds [pin A rise_capacitance 0.002 fall_capacitance 0.00x4] [caps 2.0 4.0]
} -returnCodes error -match glob -result {*pin A fall_capacitance: "0.00x4" is not a number*}
test pincmp-14 {a pin without a measured figure fails} -body {
    kinds $a [dict remove [caps 2.0 4.0] A]
} -returnCodes error -match glob -result {*pin A has no measured capacitance*}
test pincmp-15 {a garbled measured figure fails} -body {
    set measured [caps 2.0 4.0]
    dict set measured A fall nan
    kinds $a $measured
} -returnCodes error -match glob -result {*measured fall capacitance "nan" is not a positive number*}
test pincmp-16 {a measured pin the shipped cell lacks fails} -body {
    kinds $a [dict replace [caps 2.0 4.0] C {rise 1e-15 fall 1e-15}]
} -returnCodes error -match glob -result {*measured pin C is no shipped input*}

# Each finding carries its unit in the report
test pinreport-1 {leakage in pW and capacitance in fF} {
    set folder [file join [temporaryDirectory] report]
    set findings [list \
        [::zilk::comparison::finding nand "state off" "A&B" 4e-12 7e-12 75.0 "shipped as A&B"] \
        [::zilk::comparison::finding nand "pin capacitance off" "A rise" 2e-15 2.5e-15 25.0 "shipped as rise_capacitance" capacitance] \
        [::zilk::comparison::finding nand "function disagrees" Y "" "" "" "differ"]]
    ::zilk::report::findings $folder demo corner "made by hand" $findings {}
    set rows [::zilk::report::read_csv [file join $folder findings.csv]]
    lmap row $rows {list [dict get $row shipped] [dict get $row measured] [dict get $row unit] [dict get $row error_pct]}
} {{4 7 pW +75.0} {2 2.5 fF +25.0} {{} {} {} {}}}
test pinreport-2 {a finding of an unknown quantity fails} -body {
    ::zilk::report::findings [file join [temporaryDirectory] report] demo corner "made by hand" \
        [list [::zilk::comparison::finding nand "state off" "A" 1e-12 2e-12 100.0 "" energy]] {}
} -returnCodes error -match glob -result {*no report unit for quantity "energy"*}

# Figures of each copy by hand, with unequal delay and slew thresholds on
# each edge and unequal charges, so that an exchanged edge, share or slew
# threshold, or a factor of 2, shows. The rise is up to 0.48 V of 1.2 V and
# between the slew thresholds at 0.12 and 1.08 V, a span of 0.96 V. The fall
# is from 1.2 V down to 0.84 V and passes 0.72 V first and 0.24 V last, a
# span of 0.48 V.
proc threshold_view {rise fall {slew {0.2 0.8 0.2 0.8}}} {
    set view [view]
    dict set view thresholds rise $rise
    dict set view thresholds fall $fall
    foreach key {lower_rise upper_rise lower_fall upper_fall} share $slew {
        dict set view thresholds $key $share
    }
    return $view
}
proc copy_view {} { threshold_view 0.4 0.7 {0.1 0.9 0.2 0.6} }
set copy_layout {}
foreach index {0 1} bit {0 1} {
    set copy [dict create pin A side [list B $bit]]
    foreach edge {rise fall} {
        dict set copy threshold_$edge c${index}_q${edge}_th
        dict set copy near_$edge c${index}_q${edge}_near
        dict set copy far_$edge c${index}_q${edge}_far
        dict set copy swing_$edge c${index}_q$edge
    }
    lappend copy_layout [dict merge $copy {job nand.pincap0}]
}
# With B low 5 fF up to the threshold rising and 7 fF falling, between the
# slew thresholds (6.54 - 0.3) / 0.96 = 6.5 fF and (6.6 - 3.0) / 0.48 =
# 7.5 fF, and 6 and 6.5 fF over the swing. Written, 0.75 * 5 + 0.25 * 6.5 =
# 5.375 fF and 0.75 * 7 + 0.25 * 7.5 = 7.125 fF. With B high 3, 4.5, 4, 4.2,
# 3.5 and 3.8 fF, written 3.25 and 4.425 fF.
set copy_results {nand.pincap0 {
    c0_qrise_th -2.4e-15 c0_qrise_near -0.3e-15 c0_qrise_far -6.54e-15 c0_qrise -7.2e-15
    c0_qfall_th 2.52e-15 c0_qfall_near 3.0e-15 c0_qfall_far 6.6e-15 c0_qfall 7.8e-15
    c1_qrise_th -1.44e-15 c1_qrise_near -0.2e-15 c1_qrise_far -4.04e-15 c1_qrise -4.2e-15
    c1_qfall_th 1.62e-15 c1_qfall_near 1.8e-15 c1_qfall_far 3.816e-15 c1_qfall 4.56e-15}}
proc copy_figures {layout results {view ""} {kinds ""}} {
    if {$view eq ""} { set view [copy_view] }
    if {$kinds eq ""} { set kinds $::zilk::capacitance::kinds }
    lmap figure [::zilk::capacitance::vector_caps $view $layout $results] {
        list [dict get $figure side] {*}[lmap kind $kinds {
            format %.6g [expr {[dict get $figure $kind] * 1e15}]}]
    }
}
# Written, up to the threshold, between the slew thresholds and over the
# swing, rise then fall
test vcap-1 {each copy's parts and written figures, by hand} {
    copy_figures $copy_layout $copy_results
} {{{B 0} 5.375 7.125 5 7 6.5 7.5 6 6.5} {{B 1} 3.25 4.425 3 4.5 4 4.2 3.5 3.8}}
test vcap-2 {the means over the copies, by hand} {
    set caps [::zilk::capacitance::pincaps [copy_view] $copy_layout $copy_results]
    lmap kind [concat $::zilk::capacitance::kinds mean] {format %.6g [expr {[dict get $caps A $kind] * 1e15}]}
} {4.3125 5.775 4 5.75 5.25 5.85 4.75 5.15 5.04375}
# The slew thresholds of the edges exchanged: spans of 0.48 V rising and
# 0.96 V falling, so 6.24 / 0.48 = 13 fF and 3.6 / 0.96 = 3.75 fF with B low,
# written 0.75 * 5 + 0.25 * 13 = 7 fF and 0.75 * 7 + 0.25 * 3.75 = 6.1875 fF
test vcap-2b {slew thresholds exchanged between the edges, each edge with its own span} {
    copy_figures $copy_layout $copy_results [threshold_view 0.4 0.7 {0.2 0.6 0.1 0.9}] {rise fall slew_rise slew_fall}
} {{{B 0} 7 6.1875 13 3.75} {{B 1} 4.25 3.9 8 2.1}}
test vcap-3 {a layout that names no charge of one kind fails, each of the eight} {
    lmap key {threshold_rise near_rise far_rise swing_rise threshold_fall near_fall far_fall swing_fall} {
        catch {copy_figures [list [dict remove [lindex $copy_layout 0] $key]] $copy_results} message
        set message
    }
} {{nand pin A: the layout of nand.pincap0 names no threshold_rise charge} {nand pin A: the layout of nand.pincap0 names no near_rise charge} {nand pin A: the layout of nand.pincap0 names no far_rise charge} {nand pin A: the layout of nand.pincap0 names no swing_rise charge} {nand pin A: the layout of nand.pincap0 names no threshold_fall charge} {nand pin A: the layout of nand.pincap0 names no near_fall charge} {nand pin A: the layout of nand.pincap0 names no far_fall charge} {nand pin A: the layout of nand.pincap0 names no swing_fall charge}}
test vcap-4 {results without the job fail} -body {
    copy_figures $copy_layout [dict remove [dict get $copy_results nand.pincap0] c1_qfall_th]
} -returnCodes error -result {nand pin A: no results from nand.pincap0}
test vcap-5 {a charge missing from the job's results fails} -body {
    copy_figures $copy_layout [dict create nand.pincap0 [dict remove [dict get $copy_results nand.pincap0] c1_qfall_far]]
} -returnCodes error -result {nand pin A: nand.pincap0 printed no c1_qfall_far}
test vcap-6 {a garbled charge fails} -body {
    set results $copy_results
    dict set results nand.pincap0 c0_qrise_near -0.3e-1x5
    copy_figures $copy_layout $results
} -returnCodes error -result {nand pin A: rise charge c0_qrise_near "-0.3e-1x5" is not a number}
test vcap-7 {a charge of the wrong sign fails, up to the threshold and over the swing on each edge} {
    lmap name {c1_qrise_th c1_qfall_th c1_qrise c1_qfall} {
        set results $copy_results
        dict set results nand.pincap0 $name [expr {-[dict get $results nand.pincap0 $name]}]
        catch {copy_figures $copy_layout $results} message
        regexp {^(.*) \((\S+) F\)$} $message -> text value
        list $text [format %.4g $value]
    }
} {{{nand pin A B=1: rise charge c1_qrise_th has the wrong sign} -3e-15} {{nand pin A B=1: fall charge c1_qfall_th has the wrong sign} -4.5e-15} {{nand pin A B=1: rise charge c1_qrise has the wrong sign} -3.5e-15} {{nand pin A B=1: fall charge c1_qfall has the wrong sign} -3.8e-15}}
test vcap-8 {a far charge below the near one fails on each edge, and so does an equal one} {
    set results {}
    foreach edge {rise fall} {
        set printed [dict get $copy_results nand.pincap0]
        set near [dict get $printed c1_q${edge}_near]
        set far [dict get $printed c1_q${edge}_far]
        foreach charges [list [list $far $near] [list $near $near]] {
            lassign $charges near_charge far_charge
            set changed [dict replace $printed c1_q${edge}_near $near_charge c1_q${edge}_far $far_charge]
            catch {copy_figures $copy_layout [dict create nand.pincap0 $changed]} message
            regexp {^(.*) \((\S+) F\)$} $message -> text value
            lappend results [list $text [format %.4g $value]]
        }
    }
    set results
} {{{nand pin A B=1: rise charge between the slew thresholds has the wrong sign} -4e-15} {{nand pin A B=1: rise charge between the slew thresholds has the wrong sign} 0} {{nand pin A B=1: fall charge between the slew thresholds has the wrong sign} -4.2e-15} {{nand pin A B=1: fall charge between the slew thresholds has the wrong sign} 0}}

# The written figure from its two parts, 3 and 7 fF in both orders
proc written_femto {threshold slew} {
    format %.6g [expr {[::zilk::capacitance::written [expr {$threshold * 1e-15}] [expr {$slew * 1e-15}]] * 1e15}]
}
test written-1 {at the spec's share of 0.25, 0.75 * 3 + 0.25 * 7 = 4 fF and 0.75 * 7 + 0.25 * 3 = 6 fF} {
    list [::zilk::spec::get pincap_slew_share] [written_femto 3 7] [written_femto 7 3]
} {0.25 4 6}
test written-2 {a share of 0 gives the part up to the threshold and one of 1 the part between the slew thresholds} -setup {
    set saved $::zilk::spec::pincap_slew_share
} -body {
    lmap share {0 1 0.0 1.0} {
        set ::zilk::spec::pincap_slew_share $share
        written_femto 3 7
    }
} -cleanup {
    set ::zilk::spec::pincap_slew_share $saved
} -result {3 7 3 7}
test written-3 {a share just below 0, just above 1, garbled or hexadecimal fails} -setup {
    set saved $::zilk::spec::pincap_slew_share
} -body {
    lmap share {-0.01 1.01 abc {} 0x1} {
        set ::zilk::spec::pincap_slew_share $share
        list [catch {written_femto 3 7} message] $message
    }
} -cleanup {
    set ::zilk::spec::pincap_slew_share $saved
} -result {{1 {pincap_slew_share "-0.01" is not a share between 0 and 1}} {1 {pincap_slew_share "1.01" is not a share between 0 and 1}} {1 {pincap_slew_share "abc" is not a share between 0 and 1}} {1 {pincap_slew_share "" is not a share between 0 and 1}} {1 {pincap_slew_share "0x1" is not a share between 0 and 1}}}

# AC figure, by hand. C(V) in fF at each bias.
proc ac_case {curve} {
    set scale [expr {-2.0 * acos(-1) * 1e6 * 1e-15}]
    set layout {}
    set results {}
    set index 0
    foreach point $curve {
        lassign $point volts farads
        lappend layout [dict create volts $volts name k${index}_im]
        dict set results k${index}_im [expr {$scale * $farads}]
        incr index
    }
    return [list $layout $results]
}
proc ac_femto {view curve {kinds {swing threshold_rise threshold_fall}}} {
    lassign [ac_case $curve] layout results
    set figures [::zilk::capacitance::ac_capacitance $view $layout $results 1e6]
    lmap kind $kinds {format %.10g [expr {[dict get $figures $kind] * 1e15}]}
}
set ac_kinds {swing threshold_rise threshold_fall slew_rise slew_fall rise fall}
proc ac_results {c0 c1 c2} {
    lindex [ac_case [list [list 0.0 $c0] [list 0.6 $c1] [list 1.2 $c2]]] 1
}
set ac_layout {{volts 0.0 name k0_im} {volts 0.6 name k1_im} {volts 1.2 name k2_im}}

# C(V) of 2, 4 and 3 fF at 0, 0.6 and 1.2 V: 1.8 + 2.1 = 3.9 fF V over 1.2 V,
# 1.8 fF V up to the threshold of 0.6 V and 2.1 fF V above it. C is 2.8 fF
# at the lower slew threshold of 0.24 V and 3.4 fF at the upper of 0.96 V,
# so (2.8 + 4) / 2 * 0.36 + (4 + 3.4) / 2 * 0.36 = 2.556 fF V between them,
# 3.55 fF over the 0.72 V. Written, 0.75 * 3 + 0.25 * 3.55 = 3.1375 fF and
# 0.75 * 3.5 + 0.25 * 3.55 = 3.5125 fF.
test ac-1 {charge over the swing, split at the thresholds and between the slew thresholds from C(V), and the written figures, by hand} {
    ac_femto [view] {{0.0 2} {0.6 4} {1.2 3}} $ac_kinds
} {3.25 3 3.5 3.55 3.55 3.1375 3.5125}
test ac-2 {a garbled current fails} -body {
    ::zilk::capacitance::ac_capacitance [view] $ac_layout [dict replace [ac_results 2 4 3] k1_im 1.2.3] 1e6
} -returnCodes error -match glob -result {*AC current k1_im "1.2.3" is not a number*}
test ac-3 {a bias the run did not print fails} -body {
    ::zilk::capacitance::ac_capacitance [view] $ac_layout [dict remove [ac_results 2 4 3] k2_im] 1e6
} -returnCodes error -match glob -result {*the AC run printed no k2_im*}
test ac-4 {a charge that is not positive fails} -body {
    ::zilk::capacitance::ac_capacitance [view] $ac_layout [ac_results -2 -4 -3] 1e6
} -returnCodes error -match glob -result {*not positive*}

# A curve of 2, 5, 3, 4 and 6 fF every 0.3 V. A threshold of 0.37 is at
# 0.444 V, where C is 5 - 2 * 0.144 / 0.3 = 4.04 fF, and one of 0.62 at
# 0.744 V, where C is 3 + 0.144 / 0.3 = 3.48 fF.
set curve {{0.0 2} {0.3 5} {0.6 3} {0.9 4} {1.2 6}}
test ac-5 {clip interpolates an end between points and keeps one on a point once} {
    lmap span {{0.444 1.2} {0.3 0.744} {0.0 1.2}} {
        lmap point [::zilk::capacitance::clip $curve {*}$span] {lmap value $point {format %.6g $value}}
    }
} {{{0.444 4.04} {0.6 3} {0.9 4} {1.2 6}} {{0.3 5} {0.6 3} {0.744 3.48}} {{0 2} {0.3 5} {0.6 3} {0.9 4} {1.2 6}}}
# Over the swing 1.05 + 1.2 + 1.05 + 1.5 = 4.8 fF V. Up to 0.444 V
# 1.05 + (5 + 4.04) / 2 * 0.144 = 1.70088 fF V, and above it
# (4.04 + 3) / 2 * 0.156 + 1.05 + 1.5 = 3.09912 fF V.
test ac-6 {a threshold of 0.37 between points, by hand, and the split adds up to the swing} {
    set figures [ac_femto [threshold_view 0.37 0.37] $curve]
    lassign $figures swing rise fall
    list $figures [expr {abs($swing * 1.2 - ($rise * 0.444 + $fall * 0.756)) < 1e-9 * $swing}]
} {{4 3.830810811 4.099365079} 1}
# Up to 0.744 V 1.05 + 1.2 + (3 + 3.48) / 2 * 0.144 = 2.71656 fF V, and
# above it (3.48 + 4) / 2 * 0.156 + 1.5 = 2.08344 fF V
test ac-7 {unequal thresholds, in both orders, each edge with its own} {
    list [ac_femto [threshold_view 0.37 0.62] $curve] [ac_femto [threshold_view 0.62 0.37] $curve]
} {{4 3.830810811 4.568947368} {4 3.651290323 4.099365079}}
test ac-8 {the biases in any order give the same figures} {
    set view [threshold_view 0.37 0.62 {0.1 0.9 0.35 0.65}]
    expr {[ac_femto $view [lreverse $curve] $ac_kinds] eq [ac_femto $view $curve $ac_kinds]}
} 1

# C steps from 2 to 8 fF between the biases of 0.6 and 0.9 V, with slew
# thresholds off the bias grid: 10 and 90 % on one edge, 0.12 to 1.08 V, and
# 35 and 65 % on the other, 0.42 to 0.78 V. The charge is 2 fF V per volt up
# to 0.6 V, 1.5 fF V from 0.6 to 0.9 V and 8 fF V per volt above, 5.1 fF V
# in all. From 0.12 to 1.08 V 0.96 + 1.5 + 1.44 = 3.9 fF V over 0.96 V,
# 4.0625 fF. At 0.78 V C is 5.6 fF, so from 0.42 to 0.78 V 0.36 +
# (2 + 5.6) / 2 * 0.18 = 1.044 fF V over 0.36 V, 2.9 fF. Up to the threshold
# of 0.6 V 2 fF and above it 3.9 / 0.6 = 6.5 fF, so the written rise is
# 0.75 * 2 + 0.25 * 4.0625 = 2.515625 fF with 10 and 90 % and 2.225 fF with
# 35 and 65 %, and the written fall 0.75 * 6.5 + 0.25 * 2.9 = 5.6 fF or
# 5.890625 fF.
set step_curve {{0.0 2} {0.3 2} {0.6 2} {0.9 8} {1.2 8}}
test ac-9 {a step in C inside the slew span, slew thresholds off the bias grid, each edge with its own, in both orders} {
    list [ac_femto [threshold_view 0.5 0.5 {0.1 0.9 0.35 0.65}] $step_curve $ac_kinds] \
        [ac_femto [threshold_view 0.5 0.5 {0.35 0.65 0.1 0.9}] $step_curve $ac_kinds]
} {{4.25 2 6.5 4.0625 2.9 2.515625 5.6} {4.25 2 6.5 2.9 4.0625 2.225 5.890625}}
test ac-10 {a missing slew threshold, and a lower one not below the upper, fail} {
    set view [view]
    dict unset view thresholds upper_fall
    lmap view [list $view [threshold_view 0.5 0.5 {0.2 0.8 0.6 0.6}] [threshold_view 0.5 0.5 {0.7 0.3 0.2 0.8}]] {
        list [catch {ac_femto $view $step_curve} message] $message
    }
} {{1 {nand: no upper slew threshold for the fall edge}} {1 {nand: the lower slew threshold of the fall edge (0.6) is not below the upper (0.6)}} {1 {nand: the lower slew threshold of the rise edge (0.7) is not below the upper (0.3)}}}

# Both simulations of one pin at one side vector, on each kit
proc kit_view {kitname cell} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
    set view [::zilk::leakage::view $kit $header $shipped [::zilk::netlist::read [dict get $kit netlist] $cell]]
    return [list $view [::zilk::kits::run_context $kit]]
}

test side-1 {one side vector gives one copy a pin} {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] view
    lassign [::zilk::deck::pincap $view A "" 0 {B 1}] deck expects layout
    list [llength $layout] [dict get [lindex $layout 0] side] [regexp -all -line {^Xc\d+ } $deck]
} {1 {B 1} 1}
test side-2 {a side vector without a level for every other input fails} -body {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] view
    ::zilk::deck::pincap $view A "" 0 {C 1}
} -returnCodes error -match glob -result {*gives no level for B*}
test side-3 {a side vector that names the pin itself fails} -body {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] view
    ::zilk::deck::pincap_ac $view A {A 0 B 1}
} -returnCodes error -match glob -result {*names A, which is not another input*}
test side-4 {the AC deck biases the pin at every point from 0 to the supply} {
    lassign [kit_view ihp-sg13g2 sg13g2_nand2_1] view
    lassign [::zilk::deck::pincap_ac $view A {B 1}] deck expects layout
    list [llength $layout] [dict get [lindex $layout 0] volts] [dict get [lindex $layout end] volts] \
        [regexp -all -line {^ac lin 1 } $deck] [regexp -line {^V_B B 0 DC 1.2$} $deck] \
        [regexp -line {^V_A A 0 DC 0 AC 1$} $deck]
} [list [::zilk::spec::get pincap_ac_points] 0.0 1.2 [::zilk::spec::get pincap_ac_points] 1 1]

# Transient and AC figures of one pin at one side vector
proc pin_figures {kitname cell pin side} {
    lassign [kit_view $kitname $cell] view context
    lassign [::zilk::deck::pincap $view [list $pin] "" 0 $side] deck expects layout
    lassign [::zilk::deck::pincap_ac $view $pin $side] ac_deck ac_expects ac_layout
    set results [::zilk::pool::run [list \
        [dict create name $cell.tran deck $deck expects $expects kit $context] \
        [dict create name $cell.ac deck $ac_deck expects $ac_expects kit $context]]]
    set layout [lmap copy $layout {dict merge $copy [list job $cell.tran]}]
    set caps [::zilk::capacitance::pincaps $view $layout $results]
    set ac [::zilk::capacitance::ac_capacitance $view $ac_layout [dict get $results $cell.ac] \
        [::zilk::spec::get pincap_ac_frequency_hz]]
    return [list [dict get $caps $pin] $ac]
}
# Transient charge over the whole swing of each edge against the AC
# figure, as the worst error in percent of the AC figure
proc both_figures {kitname cell pin side} {
    lassign [pin_figures $kitname $cell $pin $side] caps ac
    set worst 0.0
    foreach kind {swing_rise swing_fall} {
        set worst [expr {max($worst, abs([::zilk::statistics::error_pct [dict get $ac swing] [dict get $caps $kind]]))}]
    }
    return $worst
}
::zilk::pool::configure -jobs 2 -root [file join [temporaryDirectory] build] -cache $::zilk::test::cache -progress 0
test second-1 {sg13g2_inv_8 A} {
    expr {[both_figures ihp-sg13g2 sg13g2_inv_8 A {}] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test second-2 {sky130_fd_sc_hd__inv_8 A} {
    expr {[both_figures sky130 sky130_fd_sc_hd__inv_8 A {}] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test second-3 {sg13g2_nand2_1 A with B high} {
    expr {[both_figures ihp-sg13g2 sg13g2_nand2_1 A {B 1}] <= [::zilk::spec::get pincap_ac_pct]}
} 1
test second-4 {sky130_fd_sc_hd__nand2_1 A with B high} {
    expr {[both_figures sky130 sky130_fd_sc_hd__nand2_1 A {B 1}] <= [::zilk::spec::get pincap_ac_pct]}
} 1

# The AC figure split at the thresholds and between the slew thresholds
# against the transient. On a 4 ns ramp the pin of sky130_fd_sc_hd__inv_8 is
# near enough to quasi-static for the two to meet within 1 %, where
# sg13g2_inv_8 still grows with the ramp and is not compared.
test second-5 {sky130_fd_sc_hd__inv_8 A: each part and the written figure of the transient agree with the AC split within 1 %} {
    lassign [pin_figures sky130 sky130_fd_sc_hd__inv_8 A {}] caps ac
    set kinds {threshold_rise threshold_fall slew_rise slew_fall rise fall}
    set femto {{value} {format %.4g [expr {$value * 1e15}]}}
    puts "sky130_fd_sc_hd__inv_8 A in fF, AC against the transient on the\
        [format %.3g [expr {[::zilk::spec::get pincap_ramp_s] * 1e9}]] ns ramp:[join [lmap kind $kinds {
            string cat " $kind " [apply $femto [dict get $ac $kind]] " " [apply $femto [dict get $caps $kind]]}] ,]"
    set results {}
    foreach kind $kinds {
        lappend results $kind [expr {abs([::zilk::statistics::error_pct [dict get $ac $kind] [dict get $caps $kind]]) <= 1.0}]
    }
    # The edges differ by far more than the bound, so an exchange would show
    lappend results {*}[lmap pair {{threshold_rise threshold_fall} {rise fall}} {
        lassign $pair rise fall
        expr {abs([dict get $caps $rise] / [dict get $caps $fall] - 1) > 0.01}
    }]
} {threshold_rise 1 threshold_fall 1 slew_rise 1 slew_fall 1 rise 1 fall 1 1 1}

# A second simulation of each part: a deck of another form, written by hand
# in tests/cases with its ramp's corners at its ends only, where an F source
# copies the pin current into 1 F. The charge is read where the pin crosses
# 50 % of the supply, the delay threshold of both kits, and 20 and 80 %,
# their slew thresholds, so the view must give those.
proc second_figures {kitname cell file} {
    lassign [kit_view $kitname $cell] view context
    set channel [open [file join [file dirname [file normalize [info script]]] cases pincap $file]]
    set deck [string map [list "{{PDK_ROOT}}" [::zilk::kits::pdk_root]] [read $channel]]
    close $channel
    set names {}
    foreach edge {rise fall} {
        foreach point {from th lower upper end} { lappend names second_q_${edge}_$point }
    }
    set charges [dict get [::zilk::pool::run [list [dict create name $cell.second deck $deck expects $names kit $context]]] $cell.second]
    set high [dict get $view high]
    set share [::zilk::spec::get pincap_slew_share]
    set figures [dict create thresholds [dict get $view thresholds]]
    foreach edge {rise fall} sign {1.0 -1.0} {
        set drawn [dict create]
        foreach point {th lower upper end} {
            dict set drawn $point [expr {$sign * ([dict get $charges second_q_${edge}_$point] - [dict get $charges second_q_${edge}_from])}]
        }
        # A fall passes the upper slew threshold first
        set slew [expr {[dict get $drawn upper] - [dict get $drawn lower]}]
        if {$edge eq "fall"} { set slew [expr {-$slew}] }
        dict set figures threshold_$edge [expr {[dict get $drawn th] / (0.5 * $high)}]
        dict set figures slew_$edge [expr {$slew / (0.6 * $high)}]
        dict set figures swing_$edge [expr {[dict get $drawn end] / $high}]
        dict set figures $edge [expr {(1.0 - $share) * [dict get $figures threshold_$edge] + $share * [dict get $figures slew_$edge]}]
    }
    return $figures
}
proc second_errors {kitname cell file} {
    set second [second_figures $kitname $cell $file]
    lassign [pin_figures $kitname $cell A {}] caps
    set femto {{figures kind} {format %.4f [expr {[dict get $figures $kind] * 1e15}]}}
    puts "$cell A in fF, pincap deck against the hand-written one:[join [lmap kind $::zilk::capacitance::kinds {
        string cat " $kind " [apply $femto $caps $kind] " " [apply $femto $second $kind]}] ,]"
    set results [list [dict get $second thresholds]]
    foreach kind $::zilk::capacitance::kinds {
        lappend results $kind [expr {abs([dict get $caps $kind] - [dict get $second $kind]) <= 0.005 * [dict get $second $kind]}]
    }
    # Up to the threshold and written, the edges differ by more than the
    # bound, so an exchange would show. Between the slew thresholds both
    # edges of these kits span the same volts, 20 to 80 %, and a pin near
    # quasi-static draws the same charge on each to within 0.2 %, so an
    # exchange of those parts alone is left to the cases by hand with
    # unequal slew thresholds.
    foreach kind {threshold written} {
        set rise [dict get $second [expr {$kind eq "written" ? "rise" : "${kind}_rise"}]]
        set fall [dict get $second [expr {$kind eq "written" ? "fall" : "${kind}_fall"}]]
        lappend results $kind [expr {abs($rise / $fall - 1) > 0.005}]
    }
    return $results
}
set second_result {{rise 0.5 fall 0.5 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8} rise 1 fall 1 threshold_rise 1 threshold_fall 1 slew_rise 1 slew_fall 1 swing_rise 1 swing_fall 1 threshold 1 written 1}
test second-6 {sky130_fd_sc_hd__inv_8 A: the pincap deck agrees with a hand-written deck within 0.5 %, each part, over the swing and written} {
    second_errors sky130 sky130_fd_sc_hd__inv_8 second_sky130.sp
} $second_result
test second-7 {sg13g2_inv_8 A: the pincap deck agrees with a hand-written deck within 0.5 %, each part, over the swing and written} {
    second_errors ihp-sg13g2 sg13g2_inv_8 second_sg13g2.sp
} $second_result

# Delay and slew thresholds of the view from the Liberty header, in percent:
# a missing, garbled or out-of-range one fails, one just inside each end
# passes, and each edge keeps its own
set ihp_kit [::zilk::kits::get ihp-sg13g2]
set ihp_header [::zilk::liberty::read_header [dict get $ihp_kit liberty]]
set ihp_shipped [dict get [::zilk::liberty::read_cells [dict get $ihp_kit liberty] $ihp_header sg13g2_inv_8] sg13g2_inv_8]
set ihp_netlist [::zilk::netlist::read [dict get $ihp_kit netlist] sg13g2_inv_8]
# The view's thresholds with the header's NAME VALUE ..., a value of
# missing taking the attribute out
proc view_thresholds {args} {
    set header $::ihp_header
    foreach {name value} $args {
        if {$value eq "missing"} {
            dict unset header thresholds $name
        } else {
            dict set header thresholds $name $value
        }
    }
    if {[catch {::zilk::leakage::view $::ihp_kit $header $::ihp_shipped $::ihp_netlist} view]} {
        return [list error [string map [list [dict get $header file] LIBERTY] $view]]
    }
    return [dict get $view thresholds]
}
proc header_thresholds {rise fall} {
    view_thresholds input_threshold_pct_rise $rise input_threshold_pct_fall $fall
}
proc header_slew {lower_rise upper_rise lower_fall upper_fall} {
    view_thresholds slew_lower_threshold_pct_rise $lower_rise slew_upper_threshold_pct_rise $upper_rise \
        slew_lower_threshold_pct_fall $lower_fall slew_upper_threshold_pct_fall $upper_fall
}
set kit_slew {lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8}
test thresholds-1 {the kit's 50 % on each edge and slew thresholds of 20 and 80 %} {
    header_thresholds 50 50
} {rise 0.5 fall 0.5 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8}
test thresholds-2 {unequal thresholds in both orders} {
    list [header_thresholds 40 70] [header_thresholds 70 40]
} [list [list rise 0.4 fall 0.7 {*}$kit_slew] [list rise 0.7 fall 0.4 {*}$kit_slew]]
test thresholds-3 {1 and 99 % pass on either edge} {
    list [header_thresholds 1 99] [header_thresholds 99 1]
} [list [list rise 0.01 fall 0.99 {*}$kit_slew] [list rise 0.99 fall 0.01 {*}$kit_slew]]
test thresholds-4 {a missing threshold, 0, 100, -5, 150 and x fail on the rise} {
    lmap value {missing 0 100 -5 150 x} { header_thresholds $value 50 }
} {{error {LIBERTY: input_threshold_pct_rise "" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_rise "0" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_rise "100" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_rise "-5" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_rise "150" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_rise "x" is not a percentage between 0 and 100}}}
test thresholds-5 {and on the fall} {
    lmap value {missing 0 100 -5 150 x} { header_thresholds 50 $value }
} {{error {LIBERTY: input_threshold_pct_fall "" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_fall "0" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_fall "100" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_fall "-5" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_fall "150" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_fall "x" is not a percentage between 0 and 100}}}
test thresholds-6 {a hexadecimal or padded percentage fails} {
    lmap value [list 0x10 " 50"] { header_thresholds $value 50 }
} {{error {LIBERTY: input_threshold_pct_rise "0x10" is not a percentage between 0 and 100}} {error {LIBERTY: input_threshold_pct_rise " 50" is not a percentage between 0 and 100}}}

test thresholds-7 {slew thresholds of 10 and 90 % on one edge and 30 and 70 % on the other, in both orders} {
    list [header_slew 10 90 30 70] [header_slew 30 70 10 90]
} {{rise 0.5 fall 0.5 lower_rise 0.1 upper_rise 0.9 lower_fall 0.3 upper_fall 0.7} {rise 0.5 fall 0.5 lower_rise 0.3 upper_rise 0.7 lower_fall 0.1 upper_fall 0.9}}
test thresholds-8 {slew thresholds of 1 and 99 % pass on either edge, and a lower one just below the upper} {
    list [header_slew 1 99 1 99] [header_slew 49.9 50 20 80] [header_slew 20 80 49.9 50]
} {{rise 0.5 fall 0.5 lower_rise 0.01 upper_rise 0.99 lower_fall 0.01 upper_fall 0.99} {rise 0.5 fall 0.5 lower_rise 0.499 upper_rise 0.5 lower_fall 0.2 upper_fall 0.8} {rise 0.5 fall 0.5 lower_rise 0.2 upper_rise 0.8 lower_fall 0.499 upper_fall 0.5}}
test thresholds-9 {a missing, 0, 100 or garbled slew threshold fails, each of the four} {
    lmap name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        lmap value {missing 0 100 x 0x10} { view_thresholds $name $value }
    }
} [lmap name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
    lmap value {{} 0 100 x 0x10} { list error "LIBERTY: $name \"$value\" is not a percentage between 0 and 100" }
}]
test thresholds-10 {a lower slew threshold equal to or above the upper fails on each edge} {
    list [header_slew 50 50 20 80] [header_slew 80 20 20 80] [header_slew 20 80 50 50] [header_slew 20 80 80 20]
} {{error {LIBERTY: slew_lower_threshold_pct_rise is not below slew_upper_threshold_pct_rise}} {error {LIBERTY: slew_lower_threshold_pct_rise is not below slew_upper_threshold_pct_rise}} {error {LIBERTY: slew_lower_threshold_pct_fall is not below slew_upper_threshold_pct_fall}} {error {LIBERTY: slew_lower_threshold_pct_fall is not below slew_upper_threshold_pct_fall}}}

cleanupTests
