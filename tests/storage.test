package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty netlist leakage storage} { package require zilk::$stage }

set cases [file join $here cases storage]

proc kit_view {kitname cell} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
    return [::zilk::leakage::view $kit $header $shipped [::zilk::netlist::read [dict get $kit netlist] $cell]]
}
proc hand_view {file cell inputs outputs} {
    return [dict create cell $cell netlist [::zilk::netlist::read [file join $::cases $file] $cell] \
        supplies {VDD 1.2 VSS 0} high 1.2 inputs $inputs outputs $outputs]
}
proc sorted {pairs} { lsort -stride 2 $pairs }
proc roles {analysis} {
    list [sorted [dict get $analysis master]] [sorted [dict get $analysis slave]] [dict get $analysis outputs] \
        [dict get $analysis clock] [dict get $analysis holds] [dict get $analysis async]
}

set sky130 [kit_view sky130 sky130_fd_sc_hd__sdfxtp_1]
set sky130_analysis [::zilk::storage::analyse $sky130]
set sg13 [kit_view ihp-sg13g2 sg13g2_sdfbbp_1]
set sg13_analysis [::zilk::storage::analyse $sg13]
set dff [hand_view dff.spice demo_dff {CLK D} Q]
set dff_analysis [::zilk::storage::analyse $dff]

# Rails by level
test storage-rails-1 {a supply at exactly half the power level is a power rail} {
    ::zilk::storage::rails {supplies {VDD 0.6 VSS 0} high 1.2}
} {VDD 1 VSS 0}
test storage-rails-2 {just under half it is ground} {
    ::zilk::storage::rails {supplies {VDD 0.5999 VSS 0} high 1.2}
} {VDD 0 VSS 0}

# Transistor kinds
test storage-kind-1 {kinds from the model name} {
    lmap {name model} {X1 sky130_fd_pr__special_nfet_01v8 X2 sky130_fd_pr__pfet_01v8_hvt X3 sg13_lv_nmos M4 sg13_lv_pmos R5 rppd} {
        ::zilk::storage::kind demo [dict create name $name model $model nodes {a b c d} line 1]
    }
} {n p n p {}}
test storage-kind-2 {a transistor with three nodes fails} -body {
    ::zilk::storage::kind demo {name X1 model sg13_lv_nmos nodes {a b c} line 7}
} -returnCodes error -result {demo: transistor X1 at line 7 has 3 nodes, not 4}
test storage-kind-3 {a subcircuit of no known kind fails with its cell, name and line} -body {
    ::zilk::storage::analyse [hand_view combinational.spice demo_block_buf A Y]
} -returnCodes error -result {demo_block_buf: device X1 at line 21 is no transistor (model demo_block)}

# Kit flip-flops
test storage-kit-1 {sky130_fd_sc_hd__sdfxtp_1 loops, clock, no asynchronous pin} {
    roles $sky130_analysis
} {{a_1092_183# 1 a_933_413# 0} {a_1349_413# 1 a_1520_315# 0} {Q 1} CLK {0 slave 1 master} {}}
test storage-kit-2 {sg13g2_sdfbbp_1 loops, clock, set and reset} {
    roles $sg13_analysis
} {{DbLatchM 1 DbbTG 0} {DbbLatch2 0 pre_q 1} {Q 1 Q_N 0} CLK {0 slave 1 master} {RESET_B 0 SET_B 0}}
test storage-kit-3 {sky130_fd_sc_hd__sdfxtp_1 stores in all 16 vectors} {
    set counts {}
    foreach vector [::zilk::logic::vectors [dict get $sky130 inputs]] {
        dict incr counts [::zilk::storage::classify $sky130 $sky130_analysis $vector]
    }
    set counts
} {stored 16}
test storage-kit-4 {sg13g2_sdfbbp_1 stores with RESET_B and SET_B high, else is forced} {
    set counts {}
    foreach vector [::zilk::logic::vectors [dict get $sg13 inputs]] {
        set kind [::zilk::storage::classify $sg13 $sg13_analysis $vector]
        set key [list $kind RESET_B [dict get $vector RESET_B] SET_B [dict get $vector SET_B]]
        if {$kind eq "forced"} {
            lappend key {*}[dict get [::zilk::storage::levels $sg13 $sg13_analysis $vector {master 0 slave 0}] outputs]
        }
        dict incr counts $key
    }
    lsort -stride 2 $counts
} [list {forced RESET_B 0 SET_B 0 Q 1 Q_N 0} 16 {forced RESET_B 0 SET_B 1 Q 0 Q_N 1} 16 \
    {forced RESET_B 1 SET_B 0 Q 1 Q_N 0} 16 {stored RESET_B 1 SET_B 1} 16]

# With SCE low the scan mux inverts D onto Db, and while CLK is low the pass
# gate into the master is open, so DbbTG = Db = 0 and DbLatchM = 1. The
# slave keeps its seed.
test storage-kit-5 {sg13g2_sdfbbp_1 with CLK low: master follows D, slave holds} {
    set result [::zilk::storage::levels $sg13 $sg13_analysis {CLK 0 D 1 RESET_B 1 SCD 0 SCE 0 SET_B 1} {master 0 slave 1}]
    list [dict get $result outputs] [lmap node {Db DbbTG DbLatchM pre_q DbbLatch2} {dict get $result nodes $node}]
} {{Q 1 Q_N 0} {0 0 1 1 0}}
test storage-kit-6 {sg13g2_sdfbbp_1 with CLK high: master holds its seed 0, slave takes it} {
    set result [::zilk::storage::levels $sg13 $sg13_analysis {CLK 1 D 1 RESET_B 1 SCD 0 SCE 0 SET_B 1} {master 0 slave 1}]
    list [dict get $result outputs] [lmap node {Db DbbTG DbLatchM pre_q DbbLatch2} {dict get $result nodes $node}]
} {{Q 0 Q_N 1} {0 1 0 0 1}}
test storage-kit-7 {sky130_fd_sc_hd__sdfxtp_1 with CLK high: slave takes the master's 1 through X2/X11} {
    set result [::zilk::storage::levels $sky130 $sky130_analysis {CLK 1 D 0 SCD 0 SCE 0} {master 1 slave 0}]
    list [dict get $result outputs] [lmap node {a_27_47# a_193_47# a_933_413# a_1092_183# a_1349_413# a_1520_315#} {dict get $result nodes $node}]
} {{Q 1} {0 1 0 1 1 0}}

# Hand flip-flop. Q is the inverse of s1, s1 is taken from m2 through the
# slave pass gate, and m2 is the inverse of m1, so Q follows m1 and the
# polarities are m1 1, m2 0, s1 0, s2 1.
test storage-hand-1 {loops, polarities and clock} {
    roles $dff_analysis
} {{m1 1 m2 0} {s1 0 s2 1} {Q 1} CLK {0 slave 1 master} {}}
test storage-hand-2 {the same with the devices in reverse order} {
    set view $dff
    dict set view netlist devices [lreverse [dict get $dff netlist devices]]
    roles [::zilk::storage::analyse $view]
} {{m1 1 m2 0} {s1 0 s2 1} {Q 1} CLK {0 slave 1 master} {}}
test storage-hand-3 {every vector stores} {
    lmap vector [::zilk::logic::vectors {CLK D}] { ::zilk::storage::classify $dff $dff_analysis $vector }
} {stored stored stored stored}

# CLK low, D high, master seeded 0, slave 1. Pass 1 settles clkb, Q and the
# stacks mn and sn, pass 2 clkbb and m1 (through XN2 from D), pass 3 m2 and
# sp (through XP8), pass 4 mp, and pass 5 changes nothing.
test storage-hand-4 {CLK low: master takes D, slave holds} {
    ::zilk::storage::levels $dff $dff_analysis {CLK 0 D 1} {master 0 slave 1}
} {nodes {clkb 1 clkbb 0 m1 1 m2 0 mp 1 mn 0 s1 0 s2 1 sp 0 sn 0} outputs {Q 1}}

# CLK high, D low, master seeded 1, slave 0. The master feedback is on, so mn
# joins m1 at 1. The slave pass gate pulls s1 to m2 = 0, s2 rises, and sp
# keeps the 1 it took while s2 was still at its seed 0.
test storage-hand-5 {CLK high: master holds, slave takes it} {
    ::zilk::storage::levels $dff $dff_analysis {CLK 1 D 0} {master 1 slave 0}
} {nodes {clkb 0 clkbb 1 m1 1 m2 0 mp 1 mn 1 s1 0 s2 1 sp 1 sn 0} outputs {Q 1}}
test storage-hand-6 {one pass short of what storage-hand-4 needs fails} -setup {
    set ::zilk::storage::limit 4
} -body {
    ::zilk::storage::levels $dff $dff_analysis {CLK 0 D 1} {master 0 slave 1}
} -cleanup {
    set ::zilk::storage::limit 100
} -returnCodes error -result {demo_dff: CLK=0 D=1 with seeds {master 0 slave 1} does not settle in 4 passes}
test storage-hand-7 {exactly the passes it needs settle} -setup {
    set ::zilk::storage::limit 5
} -body {
    dict get [::zilk::storage::levels $dff $dff_analysis {CLK 0 D 1} {master 0 slave 1}] outputs
} -cleanup {
    set ::zilk::storage::limit 100
} -result {Q 1}

# Cells that are no flip-flop
test storage-fail-1 {a slave feedback transistor removed} -body {
    ::zilk::storage::analyse [hand_view dff.spice demo_dff_open {CLK D} Q]
} -returnCodes error -result {demo_dff_open: no master storage loop behind the slave loop m1 m2}
test storage-fail-2 {an inverter} -body {
    ::zilk::storage::analyse [hand_view combinational.spice demo_inv A Y]
} -returnCodes error -result {demo_inv: no storage loop pair behind output Y}
test storage-fail-3 {a ring of three inverters is no latch} -body {
    ::zilk::storage::analyse [hand_view combinational.spice demo_ring {} Q]
} -returnCodes error -result {demo_ring: no storage loop pair behind output Q}
test storage-fail-4 {outputs that reach different loops} -body {
    ::zilk::storage::analyse [hand_view dff.spice demo_dff_split {CLK D} {Q QM}]
} -returnCodes error -result {demo_dff_split: output QM reaches loop m1 m2, output Q reaches s1 s2}
test storage-fail-5 {no output Q} -body {
    ::zilk::storage::analyse [hand_view dff.spice demo_dff_split {CLK D} QM]
} -returnCodes error -result {demo_dff_split: no output Q to give the stored bit its polarity}
test storage-fail-6 {two latches open on the same clock level have no clock} -body {
    ::zilk::storage::analyse [hand_view dff.spice demo_latch2 {CLK D} Q]
} -returnCodes error -result {demo_latch2: 0 inputs decide which loop holds (), not exactly one}

# Storage loops decide a cell's kind
test storage-loops-1 {every combinational cell of both kits has no loop pair} {
    set found {}
    foreach kitname {sky130 ihp-sg13g2} {
        set kit [::zilk::kits::get $kitname]
        foreach cell [concat [dict get $kit cells] [dict get $kit basis]] {
            if {[string match *sdf* $cell]} continue
            if {[llength [::zilk::storage::loops [kit_view $kitname $cell]]]} { lappend found $cell }
        }
    }
    set found
} {}
test storage-loops-2 {both kit flip-flops have exactly their master and slave pairs} {
    lmap {view analysis} [list $sky130 $sky130_analysis $sg13 $sg13_analysis] {
        set expected [lsort [lmap role {master slave} {lsort [dict keys [dict get $analysis $role]]}]]
        expr {[::zilk::storage::loops $view] eq $expected}
    }
} {1 1}
test storage-loops-3 {an inverter and a ring of three inverters have none} {
    list [::zilk::storage::loops [hand_view combinational.spice demo_inv A Y]] \
        [::zilk::storage::loops [hand_view combinational.spice demo_ring {} Q]]
} {{} {}}
test storage-loops-4 {two latches have loops, although no capture follows from them} {
    ::zilk::storage::loops [hand_view dff.spice demo_latch2 {CLK D} Q]
} {{m1 m2} {s1 s2}}
test storage-loops-5 {a device of no known kind fails} -body {
    ::zilk::storage::loops [hand_view combinational.spice demo_block_buf A Y]
} -returnCodes error -result {demo_block_buf: device X1 at line 21 is no transistor (model demo_block)}

# Garbled vectors and seeds
test storage-vector-1 {a missing input fails} -body {
    ::zilk::storage::levels $dff $dff_analysis {CLK 0} {master 0 slave 0}
} -returnCodes error -result {demo_dff: vector {CLK 0} does not give exactly the inputs CLK D}
test storage-vector-2 {a level of 2 fails} -body {
    ::zilk::storage::classify $dff $dff_analysis {CLK 0 D 2}
} -returnCodes error -result {demo_dff: vector {CLK 0 D 2} gives D the level 2}
test storage-vector-3 {an extra pin fails} -body {
    ::zilk::storage::levels $dff $dff_analysis {CLK 0 D 1 E 0} {master 0 slave 0}
} -returnCodes error -result {demo_dff: vector {CLK 0 D 1 E 0} does not give exactly the inputs CLK D}
test storage-vector-4 {an odd word count fails} -body {
    ::zilk::storage::levels $dff $dff_analysis {CLK 0 D} {master 0 slave 0}
} -returnCodes error -result {demo_dff: vector {CLK 0 D} does not give exactly the inputs CLK D}
test storage-vector-5 {seeds without the slave fail} -body {
    ::zilk::storage::levels $dff $dff_analysis {CLK 0 D 1} {master 0}
} -returnCodes error -result {demo_dff: seeds {master 0} are not {master BIT slave BIT}}
test storage-vector-6 {outputs that neither follow the bit nor are forced fail with the vector} -body {
    set wrong $dff_analysis
    dict set wrong outputs {Q 0}
    ::zilk::storage::classify $dff $wrong {CLK 1 D 0}
} -returnCodes error -result {demo_dff: at CLK=1 D=0 the outputs neither follow the stored bit nor are forced (bit 0 gives Q=0, bit 1 gives Q=1)}

# Asynchronous pins from tables of classified vectors
proc kinds {names rule} {
    set result {}
    foreach vector [::zilk::logic::vectors $names] {
        dict with vector {}
        dict set result $vector [expr $rule]
    }
    return $result
}
test storage-async-1 {a reset that forces at 0} {
    ::zilk::storage::Asynchronous demo {C R} [kinds {C R} {$R ? "stored" : "forced"}]
} {R 0}
test storage-async-2 {set at 0 and reset at 1, in either order of the pins} {
    list [::zilk::storage::Asynchronous demo {S C R} [kinds {S C R} {!$S || $R ? "forced" : "stored"}]] \
        [::zilk::storage::Asynchronous demo {R C S} [kinds {R C S} {!$S || $R ? "forced" : "stored"}]]
} {{S 0 R 1} {R 1 S 0}}
test storage-async-3 {one undecided vector keeps a pin synchronous} {
    ::zilk::storage::Asynchronous demo {C R} [kinds {C R} {$R ? "stored" : $C ? "forced" : ""}]
} {}
# A pin forcing at both levels means every vector is forced, so the first
# input is the one named
test storage-async-4 {a pin that forces at both levels fails} -body {
    ::zilk::storage::Asynchronous demo {E C} [kinds {E C} {"forced"}]
} -returnCodes error -result {demo: input E forces the outputs at both levels}

# Clock from tables of loop bits, the slave seeded apart from the master
proc runs {names open} {
    set result {}
    foreach vector [::zilk::logic::vectors $names] {
        foreach seed {0 1} {
            set clock [dict get $vector CLK]
            set master [expr {$clock == $open ? [dict get $vector D] : $seed}]
            set slave [expr {$clock == $open ? !$seed : $master}]
            dict set result [list $vector $seed] [list $master $slave]
        }
    }
    return $result
}
test storage-clock-1 {master open at CLK low} {
    ::zilk::storage::Clock demo {D CLK} {} [runs {D CLK} 0]
} {CLK {0 slave 1 master}}
test storage-clock-2 {master open at CLK high} {
    ::zilk::storage::Clock demo {D CLK} {} [runs {D CLK} 1]
} {CLK {0 master 1 slave}}
test storage-clock-3 {a master that keeps an unknown bit gives no clock} -body {
    set table [runs {D CLK} 0]
    dict set table {{D 1 CLK 0} 1} {{} 0}
    ::zilk::storage::Clock demo {D CLK} {} $table
} -returnCodes error -result {demo: 0 inputs decide which loop holds (), not exactly one}

cleanupTests
