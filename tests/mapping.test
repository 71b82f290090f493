package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits lef liberty report mapping} {
    package require zilk::$stage
}
set cases [file join $here cases mapping]
set scratch [file join [temporaryDirectory] work]
file delete -force $scratch
file mkdir $scratch
set small [file join $cases small.lib]
set demo [dict create verilog [file join $cases instances_demo.v] cells {demo_ebufn demo_sdfbbp}]

# Both kits are timed, audited and run over their wires in a copy of the
# project, with the ngspice cache that every test of this tree shares
set project [file normalize [file join $here ..]]
set copy [file join [temporaryDirectory] zilk-mapping-copy]
file delete -force $copy
file mkdir [file join $copy tests cases] [file join $copy build]
foreach item {zilk lib decks signoff yosys sta} {
    file copy [file join $project $item] $copy
}
file copy $cases [file join $copy tests cases]
set audited [dict create]
foreach kit {sky130 ihp-sg13g2} {
    set timing_status [catch {exec tclsh [file join $copy zilk] timing -kit $kit -jobs 2 2>@1} output]
    set status [catch {exec tclsh [file join $copy zilk] audit -kit $kit -jobs 2 2>@1} output]
    set wires_status [catch {exec tclsh [file join $copy zilk] wires -kit $kit -jobs 2 2>@1} output]
    set check_status [catch {exec tclsh [file join $copy zilk] check -kit $kit 2>@1} check_output]
    dict set audited $kit [dict create status [expr {$timing_status || $status || $wires_status}] check_status $check_status check $check_output]
}
set folders {sky130 sky130-tt_025C_1v80 ihp-sg13g2 ihp-sg13g2-typ_1p20V_25C}
proc library_of {kit} {
    global copy folders
    set folder [dict get $folders $kit]
    return [glob [file join $copy build $folder liberty zilk_*.lib]]
}

# A copy of PATH at TARGET with one text replaced, which must occur exactly once
proc altered {path target from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -all ***=$from $text] != 1} {
        error "$path: \"$from\" does not occur exactly once"
    }
    set channel [open $target w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $target
}

# The gate on each kit's library with its placed cells, run once
set kit_gates [dict create]
proc kit_gate {kit} {
    global kit_gates scratch
    if {![dict exists $kit_gates $kit]} {
        lassign [::zilk::mapping::gate [library_of $kit] [::zilk::mapping::kit $kit] [file join $scratch gate-$kit] \
            [file join $scratch gate-$kit.csv]] verdict detail
        set rows [::zilk::report::read_csv [file join $scratch gate-$kit.csv]]
        set used [lmap row $rows {expr {[dict get $row instances] > 0 ? [dict get $row cell] : [continue]}}]
        dict set kit_gates $kit [dict create verdict $verdict detail $detail used $used]
    }
    return [dict get $kit_gates $kit]
}

# Both kits
set equiv_counts {sky130 30 ihp-sg13g2 33}
test mapping-1 {the design maps onto both kits' combined libraries and is proved} {
    set lines {}
    dict for {kit result} $audited {
        set count [dict get $equiv_counts $kit]
        lappend lines [dict get $result status] [dict get $result check_status] \
            [regexp -line "^$kit \\S+ mapping $kit: pass \\(proof complete, $count of $count \\\$equiv cells over 11 output bits with z taken as 0 and $count of $count with z taken as 1;" \
                [dict get $result check]]
    }
    set lines
} {0 0 1 0 0 1}
test mapping-1b {the design with each kit's ebufn and scan flip-flop placed is proved on the kit's library} {
    lmap kit {sky130 ihp-sg13g2} {
        set count [dict get $equiv_counts $kit]
        regexp "^proof complete, $count of $count \\\$equiv cells over 11 output bits with z taken as 0 and $count of $count with z taken as 1;" \
            [dict get [kit_gate $kit] detail]
    }
} {1 1}
test mapping-2 {ABC uses every specification cell but the multi-output sky130 fa_1, and the design places the ebufn and the flip-flop} {
    list [lsort [dict get [kit_gate sky130] used]] [lsort [dict get [kit_gate ihp-sg13g2] used]] \
        [regexp {unused: sky130_fd_sc_hd__fa_1 \(more than one output, kept from ABC\)} [dict get [kit_gate sky130] detail]] \
        [regexp {used: [^;]*sky130_fd_sc_hd__ebufn_4 1 \(instantiated by the design, three-state output, kept from ABC\)} \
            [dict get [kit_gate sky130] detail]] \
        [regexp {used: [^;]*sg13g2_ebufn_2 1 \(instantiated by the design, three-state output, kept from ABC\)} \
            [dict get [kit_gate ihp-sg13g2] detail]] \
        [regexp {used: [^;]*sky130_fd_sc_hd__sdfxtp_1 1 \(instantiated by the design, flip-flop, kept from ABC\)} \
            [dict get [kit_gate sky130] detail]] \
        [regexp {used: [^;]*sg13g2_sdfbbp_1 1 \(instantiated by the design, flip-flop, kept from ABC\)} \
            [dict get [kit_gate ihp-sg13g2] detail]]
} {{sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__o2bb2ai_2 sky130_fd_sc_hd__sdfxtp_1} {sg13g2_a221oi_1 sg13g2_ebufn_2 sg13g2_inv_8 sg13g2_mux4_1 sg13g2_nand2_1 sg13g2_sdfbbp_1 sg13g2_xnor2_1} 1 1 1 1 1}
test mapping-3 {the gate line stands in gates.csv and the logs in the run folder} {
    set row [lsearch -inline -index 0 [lmap row [::zilk::report::read_csv \
        [file join $copy build sky130-tt_025C_1v80 audit gates.csv]] {list [dict get $row gate] [dict get $row verdict]}] mapping]
    set runs [file join $copy build runs mapping-sky130-tt_025C_1v80]
    list $row [file exists [file join $runs map yosys.log]] [file exists [file join $runs prove z0 yosys.log]] \
        [file exists [file join $runs prove z1 yosys.log]] \
        [llength [glob -nocomplain [file join $runs map tmp yosys-liberty-scl-cache-* *.scl]]]
} {{mapping pass} 1 1 1 1}
test mapping-3b {ABC runs afresh from its script, not as the process that Yosys keeps over a pipe} {
    set log [file join $copy build runs mapping-sky130-tt_025C_1v80 map yosys.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    list [regexp {ABC: =+ ABC command line "source <abc-temp-dir>/abc.script"} $text] [regexp {ABC: abc \d+>} $text]
} {1 0}

test mapping-4 {sky130: a copy with the function of the used mux2i_1 changed fails the proof} -body {
    set mapped [::zilk::mapping::map [library_of sky130] [::zilk::mapping::kit sky130] [file join $scratch kit map]]
    set wrong [altered [library_of sky130] [file join $scratch sky130_wrong.lib] \
        {function : "(!A0&!S) | (!A1&S)";} {function : "(!A0&!S) | (A1&S)";}]
    ::zilk::mapping::prove $mapped $wrong [file join $scratch kit prove]
} -returnCodes error -match glob -result {proof against *sky130_wrong.lib: z taken as 0: *"Unproven $equiv *\\mux_gold \\mux_gate"*2 of 30 $equiv cells unproven; z taken as 1: *2 of 30 $equiv cells unproven}
test mapping-5 {ihp-sg13g2: a copy with the function of the used xnor2_1 changed fails the proof} -body {
    set mapped [::zilk::mapping::map [library_of ihp-sg13g2] [::zilk::mapping::kit ihp-sg13g2] [file join $scratch kit map]]
    set wrong [altered [library_of ihp-sg13g2] [file join $scratch sg13g2_wrong.lib] \
        {function : "(!A&!B) | (A&B)";} {function : "(!A&B) | (A&!B)";}]
    ::zilk::mapping::prove $mapped $wrong [file join $scratch kit prove]
} -returnCodes error -match glob -result {proof against *sg13g2_wrong.lib: z taken as 0: *"Unproven $equiv *unproven; z taken as 1: *unproven}
foreach kit {sky130 ihp-sg13g2} {
    test mapping-5b-$kit "$kit: a copy with the ebufn enabled by a high TE_B, or inverting, fails the proof" {
        set mapped [::zilk::mapping::map [library_of $kit] [::zilk::mapping::kit $kit] [file join $scratch kit map]]
        set changes [list enable {three_state : "TE_B";} {three_state : "!TE_B";} \
            data "function : \"A\";\n      three_state" "function : \"!A\";\n      three_state"]
        lmap {name from to} $changes {
            set wrong [altered [library_of $kit] [file join $scratch ${kit}_ebufn_$name.lib] $from $to]
            catch {::zilk::mapping::prove $mapped $wrong [file join $scratch kit prove]} message
            list [string match "*z taken as 0: *\"Unproven \$equiv *\\\\bus_gold \\\\bus_gate\"*z taken as 1: *\"Unproven \$equiv *\\\\bus_gold \\\\bus_gate\"*" $message] \
                [regexp -all {Unproven \$equiv [^"]*\\(?!bus_|kit\.)} $message]
        }
    } {{1 0} {1 0}}
}
test mapping-5c {a library without the kit's ebufn fails the gate, naming the cell} {
    set library [altered [library_of sky130] [file join $scratch sky130_no_ebufn.lib] \
        {cell ("sky130_fd_sc_hd__ebufn_4")} {cell ("sky130_fd_sc_hd__ebufn_4_other")}]
    set table [file join $scratch no_ebufn.csv]
    lassign [::zilk::mapping::gate $library [::zilk::mapping::kit sky130] [file join $scratch no_ebufn] $table] verdict detail
    list $verdict $detail [file exists $table]
} [list 0 "mapping onto [file join $scratch sky130_no_ebufn.lib]: the design instantiates sky130_fd_sc_hd__ebufn_4, which sky130_no_ebufn.lib does not define" 0]
test mapping-5d {each kit's instantiated cells, and a made-up kit that fails} -body {
    list [dict get [::zilk::mapping::kit sky130] cells] [dict get [::zilk::mapping::kit ihp-sg13g2] cells] \
        [file exists [dict get [::zilk::mapping::kit sky130] verilog]] [file exists [dict get [::zilk::mapping::kit ihp-sg13g2] verilog]] \
        [catch {::zilk::mapping::kit nokit} message] $message
} -result {{sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfxtp_1} {sg13g2_ebufn_2 sg13g2_sdfbbp_1} 1 1 1 {the mapping gate has no instantiated cells for kit nokit (it has them for sky130 and ihp-sg13g2)}}

# The project's own small libraries
test mapping-6 {the small library maps and proves, with the multi-output cell kept from ABC} {
    lassign [::zilk::mapping::gate $small $demo [file join $scratch small] [file join $scratch small.csv]] verdict detail
    list $verdict [regexp {unused: demo_buf, demo_fa \(more than one output, kept from ABC\);} $detail] \
        [regexp {used: [^;]*demo_ebufn 1 \(instantiated by the design, three-state output, kept from ABC\),} $detail] \
        [lmap row [::zilk::report::read_csv [file join $scratch small.csv]] {list [dict get $row cell] [dict get $row instances]}]
} {1 1 1 {{demo_inv 10} {demo_buf 0} {demo_nand2 9} {demo_xnor2 6} {demo_aoi21 2} {demo_mux2 4} {demo_fa 0} {demo_ebufn 1} {demo_sdfbbp 1}}}
test mapping-6b {the three-state library of an inverter, a buffer, a NAND, an ebufn and a flip-flop maps and proves} {
    lassign [::zilk::mapping::gate [file join $cases tribuf.lib] $demo [file join $scratch tribuf] [file join $scratch tribuf.csv]] verdict detail
    list $verdict [regexp {^proof complete, 33 of 33 \$equiv cells over 11 output bits with z taken as 0 and 33 of 33 with z taken as 1; used: demo_ebufn 1 \(instantiated by the design, three-state output, kept from ABC\), demo_inv \d+, demo_nand2 \d+, demo_sdfbbp 1 \(instantiated by the design, flip-flop, kept from ABC\); unused: demo_buf;} $detail]
} {1 1}
test mapping-6c {each wrong ebufn of the three-state library fails the proof, with z taken as 0, as 1 or both} {
    set mapped [::zilk::mapping::map [file join $cases tribuf.lib] $demo [file join $scratch tribuf map]]
    lmap name {high_enable inverted_data float_low float_high} {
        set status [catch {::zilk::mapping::prove $mapped [file join $cases tribuf_$name.lib] [file join $scratch tribuf prove]} message]
        list $name $status [regexp {z taken as 0: [^;]*"Unproven \$equiv [^"]*\\bus_gold \\bus_gate"} $message] \
            [regexp {z taken as 1: [^;]*"Unproven \$equiv [^"]*\\bus_gold \\bus_gate"} $message]
    }
} {{high_enable 1 1 1} {inverted_data 1 1 1} {float_low 1 0 1} {float_high 1 1 0}}
test mapping-6d {the three-state library without its ebufn fails the gate, naming the cell} {
    set table [file join $scratch tribuf.csv]
    lassign [::zilk::mapping::gate [file join $cases tribuf_no_ebufn.lib] $demo [file join $scratch tribuf] $table] verdict detail
    list $verdict [string match {mapping onto *tribuf_no_ebufn.lib: the design instantiates demo_ebufn, which tribuf_no_ebufn.lib does not define} $detail] \
        [file exists $table]
} {0 1 0}
test mapping-6e {a cell listed as instantiated that the design does not instantiate fails} -body {
    ::zilk::mapping::map $small [dict create verilog [file join $cases instances_demo.v] cells {demo_ebufn demo_buf}] \
        [file join $scratch small map]
} -returnCodes error -match glob -result {mapping onto *small.lib: the mapped netlist holds no demo_buf, which instances_demo.v should instantiate}
test mapping-6f {a missing or garbled file of instantiated cells fails the mapping} {
    list [catch {::zilk::mapping::map $small [dict create verilog [file join $cases no_such.v] cells demo_ebufn] \
            [file join $scratch small map]} message] [string match {instantiated cells *no_such.v: no such file} $message] \
        [catch {::zilk::mapping::map $small [dict create verilog [file join $cases instances_garbled.v] cells demo_ebufn] \
            [file join $scratch small map]} message] [string match {*log line *: "*instances_garbled.v:4: ERROR: syntax error*} $message]
} {1 1 1 1}
test mapping-6g {missing reference models fail the proof} -body {
    set mapped [::zilk::mapping::map $small $demo [file join $scratch small map]]
    set ::zilk::mapping::models [file join $cases no_such.v]
    ::zilk::mapping::prove $mapped $small [file join $scratch small prove]
} -cleanup {
    set ::zilk::mapping::models [file join $cases models.v]
} -returnCodes error -match glob -result {reference models *no_such.v: no such file}
test mapping-7 {a copy with one used function changed fails the proof} -body {
    set mapped [::zilk::mapping::map $small $demo [file join $scratch small map]]
    set wrong [altered $small [file join $scratch small_wrong.lib] {function : "!((A1&A2)|B1)";} {function : "!((A1|A2)&B1)";}]
    ::zilk::mapping::prove $mapped $wrong [file join $scratch small prove]
} -returnCodes error -match glob -result {*"Unproven $equiv *\\and_or_invert_gold \\and_or_invert_gate"*unproven*}
test mapping-8 {a missing library fails the mapping} -body {
    ::zilk::mapping::map [file join $cases no_such.lib] $demo [file join $scratch small map]
} -returnCodes error -match glob -result {library *no_such.lib: no such file}
test mapping-9 {a missing library fails the proof} -body {
    set mapped [::zilk::mapping::map $small $demo [file join $scratch small map]]
    ::zilk::mapping::prove $mapped [file join $cases no_such.lib] [file join $scratch small prove]
} -returnCodes error -match glob -result {library *no_such.lib: no such file}
test mapping-9b {a garbled library or a missing design fails the mapping} {
    list [catch {::zilk::mapping::map [file join $here cases liberty unbalanced_brace.lib] $demo [file join $scratch small map]}] \
        [catch {::zilk::mapping::map $small $demo [file join $scratch small map] [file join $cases no_such.v] no_such} message] \
        [string match {design *no_such.v: no such file} $message]
} {1 1 1}
test mapping-10 {a missing library fails the gate and leaves no table} {
    set table [file join $scratch stale.csv]
    ::zilk::report::write_csv $table {cell instances} {{demo_inv 1}}
    lassign [::zilk::mapping::gate [file join $cases no_such.lib] $demo [file join $scratch small] $table] verdict detail
    list $verdict [string match {library *no_such.lib: no such file} $detail] [file exists $table]
} {0 1 0}
test mapping-11 {a mapped netlist with a cell the library lacks fails} -body {
    set mapped [::zilk::mapping::map $small $demo [file join $scratch small map]]
    set lacking [altered $small [file join $scratch small_lacking.lib] {cell (demo_aoi21)} {cell (demo_aoi21_other)}]
    ::zilk::mapping::prove $mapped $lacking [file join $scratch small prove]
} -returnCodes error -match glob -result {*the mapped netlist holds demo_aoi21, which the library does not define}
test mapping-12 {a generic gate left in the netlist is a cell the library lacks} -body {
    set mapped [::zilk::mapping::map $small $demo [file join $scratch small map]]
    dict set mapped cells {$_XOR_} 1
    ::zilk::mapping::prove $mapped $small [file join $scratch small prove]
} -returnCodes error -match glob -result {*holds $_XOR_, which the library does not define}
test mapping-13 {a Yosys warning on the design fails, quoted} -body {
    ::zilk::mapping::map $small $demo [file join $scratch small map] [file join $cases implicit_wire.v] implicit_wire
} -returnCodes error -match glob -result {*log line *: "*implicit_wire.v:3: Warning: Identifier `\\partial' is implicitly declared."*}
proc offered {library} {
    global scratch
    set folder [file join $scratch offered]
    return [::zilk::mapping::Run map.tcl $folder [dict create ZILK_DESIGN $::zilk::mapping::design \
        ZILK_PLACED [file join $::cases instances_demo.v] ZILK_TOP $::zilk::mapping::top ZILK_LIBERTY $library \
        ZILK_DONT_USE {} ZILK_NETLIST [file join $folder netlist.v] ZILK_JSON [file join $folder netlist.json]]]
}
test mapping-14 {ABC's warning on a multi-output cell offered to it fails the run} -body {
    dict get [offered $small] problems
} -match glob -result {{log line *: "ABC: Warning: Detected 1 multi-output cells (for example, "demo_fa")."}}
test mapping-14b {ABC offered the three-state cell says nothing about it} {
    set run [offered [file join $cases tribuf.lib]]
    list [dict get $run problems] [regexp -nocase -line {^ABC:.*(ebufn|tri-?state|three-state)} [dict get $run text]]
} {{} 0}
test mapping-15 {a missing yosys fails} -body {
    set ::zilk::mapping::command [file join $scratch no_yosys]
    ::zilk::mapping::map $small $demo [file join $scratch small map]
} -cleanup {
    set ::zilk::mapping::command yosys
} -returnCodes error -match glob -result {yosys is not found (command "*no_yosys")}
test mapping-16 {a yosys that crashes fails} -body {
    set ::zilk::mapping::command [file join $cases crash.sh]
    ::zilk::mapping::map $small $demo [file join $scratch small map]
} -cleanup {
    set ::zilk::mapping::command yosys
} -returnCodes error -match glob -result {*yosys was killed by SIGSEGV; yosys wrote no log; the log does not reach the end of map.tcl}
test mapping-17 {a yosys that exits 0 with no log fails} -body {
    set ::zilk::mapping::command [file join $cases silent.sh]
    ::zilk::mapping::map $small $demo [file join $scratch small map]
} -cleanup {
    set ::zilk::mapping::command yosys
} -returnCodes error -match glob -result {*: yosys wrote no log; the log does not reach the end of map.tcl}
test mapping-18 {a library rewritten at the same path is mapped from its new text} {
    set path [file join $scratch rewritten.lib]
    file copy -force $small $path
    set first [dict get [::zilk::mapping::map $path $demo [file join $scratch rewritten map]] cells]
    altered $small $path {function : "!(A^B)";} {function : "A^B";}
    set mapped [::zilk::mapping::map $path $demo [file join $scratch rewritten map]]
    set proof [::zilk::mapping::prove $mapped $path [file join $scratch rewritten prove]]
    list [dict get $first demo_xnor2] [dict get $proof proven]
} {6 {33 33}}

# Scan flip-flops, on the scan test library that holds the placed cells of
# both kits
set scan [file join $cases scan.lib]
set flops {sky130 sky130_fd_sc_hd__sdfxtp_1 ihp-sg13g2 sg13g2_sdfbbp_1}

# The wires of the unproven $equiv cells in a failed proof, with z taken as FLOAT
proc unproven {message float} {
    set wires {}
    set pattern [string map [list FLOAT $float] {z taken as FLOAT: "Unproven \$equiv \S+ \\(\S+)_gold }]
    foreach {-> wire} [regexp -all -inline $pattern $message] {
        lappend wires $wire
    }
    return [lsort -unique $wires]
}
set flop_wires {
    sky130 {kit.flop.Q kit.q q}
    ihp-sg13g2 {kit.flop.Q kit.flop.Q_N kit.q kit.q_n q q_n}
}

# Gate on a scan library with KIT's placed cells: the verdict, the line of
# equiv_status -assert and the flip-flop wires left unproven with z as 0 and 1
proc scan_gate {library kit} {
    global scratch flop_wires
    lassign [::zilk::mapping::gate $library [::zilk::mapping::kit $kit] [file join $scratch scan] \
        [file join $scratch scan.csv]] verdict detail
    set status [regexp -inline {ERROR: Found \d+ unproven \$equiv cells in 'equiv_status -assert'\.} $detail]
    set low [unproven $detail 0]
    set high [unproven $detail 1]
    return [list $verdict $status [expr {$low eq [dict get $flop_wires $kit]}] [expr {$high eq [dict get $flop_wires $kit]}]]
}

foreach {kit flop} $flops {
    test mapping-30-$kit "$kit: the scan test library with correct ff groups passes, the flip-flop placed" {
        lassign [::zilk::mapping::gate $scan [::zilk::mapping::kit $kit] [file join $scratch scan] \
            [file join $scratch scan.csv]] verdict detail
        list $verdict [regexp {^proof complete, (\d+) of \1 \$equiv cells over 11 output bits with z taken as 0 and \1 of \1 with z taken as 1;} $detail] \
            [regexp "used: \[^;\]*$flop 1 \\(instantiated by the design, flip-flop, kept from ABC\\)" $detail]
    } {1 1 1}
}
test mapping-31 {a next_state with SCE the wrong way round fails on both kits, at the flip-flop only} {
    lmap kit {sky130 ihp-sg13g2} {
        scan_gate [file join $cases scan_next_state.lib] $kit
    }
} [list [list 0 {{ERROR: Found 3 unproven $equiv cells in 'equiv_status -assert'.}} 1 1] \
    [list 0 {{ERROR: Found 6 unproven $equiv cells in 'equiv_status -assert'.}} 1 1]]
test mapping-32 {clear and preset swapped fail on sg13g2, and sky130, whose flip-flop has neither, passes} {
    lmap kit {sky130 ihp-sg13g2} {
        scan_gate [file join $cases scan_swapped.lib] $kit
    }
} [list {1 {} 0 0} [list 0 {{ERROR: Found 6 unproven $equiv cells in 'equiv_status -assert'.}} 1 1]]
test mapping-33 {a flip-flop clocked on the falling edge fails on both kits} {
    lmap kit {sky130 ihp-sg13g2} {
        scan_gate [file join $cases scan_falling_edge.lib] $kit
    }
} [list [list 0 {{ERROR: Found 3 unproven $equiv cells in 'equiv_status -assert'.}} 1 1] \
    [list 0 {{ERROR: Found 6 unproven $equiv cells in 'equiv_status -assert'.}} 1 1]]
test mapping-34 {reset winning over set fails on sg13g2} {
    scan_gate [file join $cases scan_reset_wins.lib] ihp-sg13g2
} {0 {{ERROR: Found 6 unproven $equiv cells in 'equiv_status -assert'.}} 1 1}
test mapping-35 {a library without the flip-flops fails the gate naming the cell, and Yosys can't read the instance} {
    set library [file join $cases scan_no_flop.lib]
    lmap {kit flop} $flops {
        set table [file join $scratch no_flop.csv]
        lassign [::zilk::mapping::gate $library [::zilk::mapping::kit $kit] [file join $scratch no_flop] $table] verdict detail
        set ebufn_only [dict replace [::zilk::mapping::kit $kit] cells [lindex [dict get [::zilk::mapping::kit $kit] cells] 0]]
        catch {::zilk::mapping::map $library $ebufn_only [file join $scratch no_flop map]} message
        list $verdict [expr {$detail eq "mapping onto $library: the design instantiates $flop, which scan_no_flop.lib does not define"}] \
            [file exists $table] \
            [string match "*log line *: \"ERROR: Module `\\\\$flop' referenced in module `\\\\kit_instances' in cell `\\\\flop' is not part of the design.\"*" $message]
    }
} {{0 1 0 1} {0 1 0 1}}
test mapping-35b {a netlist with the flip-flop proved against a library without it fails} {
    lmap {kit flop} $flops {
        set mapped [::zilk::mapping::map $scan [::zilk::mapping::kit $kit] [file join $scratch scan map]]
        catch {::zilk::mapping::prove $mapped [file join $cases scan_no_flop.lib] [file join $scratch scan prove]} message
        string match "*the mapped netlist holds $flop, which the library does not define" $message
    }
} {1 1}
test mapping-36 {an ff group without next_state fails the proof with read_liberty's error} {
    lassign [::zilk::mapping::gate [file join $cases scan_no_next_state.lib] [::zilk::mapping::kit ihp-sg13g2] \
        [file join $scratch scan] [file join $scratch scan.csv]] verdict detail
    list $verdict [string match {proof against *scan_no_next_state.lib: z taken as 0: yosys exited with status 1; z taken as 0: log line *: "ERROR: FF cell sky130_fd_sc_hd__sdfxtp_1 has no next_state and/or clocked_on attribute."*} $detail]
} {0 1}
test mapping-37 {a reference model with two asynchronous controls in one always block fails on Yosys's warning} -body {
    set mapped [::zilk::mapping::map $small $demo [file join $scratch small map]]
    set ::zilk::mapping::models [file join $cases models_complex_reset.v]
    ::zilk::mapping::prove $mapped $small [file join $scratch small prove]
} -cleanup {
    set ::zilk::mapping::models [file join $cases models.v]
} -returnCodes error -match glob -result {proof against *small.lib: z taken as 0: log line *: "Warning: Complex async reset for dff `\\Q'."*}

# Reading the logs
test mapping-19 {warning and error lines are quoted with their numbers, other lines are not} {
    ::zilk::report::alarm_lines "Found and reported 0 problems.\nABC: Warning: Templates are not defined.\nerror_count_wire\nERROR: Module `\\x' is not part of the design.\nWarnings: 1 unique messages, 1 total"
} {{log line 2: "ABC: Warning: Templates are not defined."} {log line 4: "ERROR: Module `\x' is not part of the design."} {log line 5: "Warnings: 1 unique messages, 1 total"}}
proc status_text {found proven unproven} {
    return "18. Executing EQUIV_STATUS pass.\nFound $found \$equiv cells in equiv:\n  Of those cells $proven are proven and $unproven are unproven.\n"
}
test mapping-20 {a complete proof of every output bit has no problem} {
    ::zilk::mapping::proof_problems [status_text 8 8 0] 8
} {}
test mapping-21 {one unproven $equiv cell fails} {
    ::zilk::mapping::proof_problems "[status_text 8 7 1]  Unproven \$equiv \$auto\$1: \\mux_gold \\mux_gate\n" 8
} {{"Unproven $equiv $auto$1: \mux_gold \mux_gate"} {1 of 8 $equiv cells unproven}}
test mapping-22 {one $equiv cell fewer than the output bits fails, as many passes} {
    list [::zilk::mapping::proof_problems [status_text 7 7 0] 8] [::zilk::mapping::proof_problems [status_text 8 8 0] 8]
} {{{7 $equiv cells for 8 output bits}} {}}
test mapping-23 {no $equiv cell at all fails} {
    ::zilk::mapping::proof_problems [status_text 0 0 0] 8
} {{0 $equiv cells for 8 output bits}}
test mapping-24 {a log without the equiv_status count, or a garbled one, fails} {
    list [::zilk::mapping::proof_problems "End of script.\n" 8] \
        [::zilk::mapping::proof_problems [string map {"8 are proven" "some are proven"} [status_text 8 8 0]] 8]
} {{{no equiv_status count in the log}} {{no equiv_status count in the log}}}
test mapping-25 {a garbled netlist JSON fails} -body {
    set path [file join $scratch garbled.json]
    set channel [open $path w]
    puts $channel "\{\"modules\": \{\"mapping_design\": "
    close $channel
    ::zilk::mapping::Netlist $path mapping_design
} -returnCodes error -match glob -result {*garbled.json: garbled JSON*}

# The pending list
test mapping-26 {the mapping gate may not stand on signoff/pending} {
    set path [file join $scratch pending]
    set channel [open $path w]
    puts $channel "zilk:mapping:sky130 not proved yet"
    close $channel
    ::zilk::report::pending_check $path {} tt_025C_1v80
} [list "[file join $scratch pending]:1: the accuracy gate mapping may not stand on the pending list"]

cleanupTests
