package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits liberty netlist logic deck leakage storage sequential comparison selfcheck report} {
    package require zilk::$stage
}

# A storage cell as the audit sees it after the netlist analysis, without
# a netlist: a clock, two data inputs and active-low clear and preset
set view [dict create cell demo_dff kit demo corner tt temp 25 high 1.2 \
    supplies {VDD 1.2 VSS 0} power VDD inputs {CLK D SCE RN SN} outputs {Q QN} tristate {} \
    storage [dict create master {m1 1 m0 0} slave {s1 1 s0 0} outputs {Q 1 QN 0} \
        clock CLK holds {0 slave 1 master} async {RN 0 SN 0}]]

# A table row as sequential::table makes it
proc row {index inputs stored outputs power} {
    global view
    dict create index $index inputs $inputs stored $stored outputs $outputs \
        when [::zilk::sequential::label $view $inputs $outputs] power $power hold open \
        volts [dict map {pin bit} $outputs {expr {$bit ? 1.2 : 0.0}}] \
        currents {VDD 1e-12} levels {VDD 1.2}
}

# Rows over every vector: stored where RN and SN are high, else forced with
# clear winning nothing: SN low gives Q=1, RN low alone gives Q=0
proc demo_table {{override {}}} {
    set table {}
    set index 0
    foreach vector [::zilk::logic::vectors {CLK D SCE RN SN}] {
        if {[dict get $vector RN] && [dict get $vector SN]} {
            foreach bit {0 1} {
                lappend table [row $index $vector $bit [dict create Q $bit QN [expr {!$bit}]] 1e-10]
                incr index
            }
            continue
        }
        set q [expr {[dict get $vector SN] ? 0 : 1}]
        set outputs [dict create Q $q QN [expr {!$q}]]
        set key [::zilk::logic::when {CLK D SCE RN SN} $vector]
        if {[dict exists $override $key]} { set outputs [dict get $override $key] }
        lappend table [row $index $vector forced $outputs 1e-10]
        incr index
    }
    return $table
}

test forcing-1 {clear, preset and the pair from the forced states} {
    set group [::zilk::sequential::forcing $view [demo_table]]
    lmap item {clear preset clear_preset_var1 clear_preset_var2} {dict get $group $item}
} {!RN !SN H L}

test forcing-2 {a forced state whose outputs hang on a data input fails} -body {
    ::zilk::sequential::forcing $view [demo_table {CLK&D&!SCE&!RN&SN {Q 1 QN 0}}]
} -returnCodes error -match glob -result {demo_dff: with RN=0 SN=1 the outputs depend on the other inputs}

test forcing-3 {an asynchronous pin alone that forces both outputs low fails} -body {
    set override {}
    foreach vector [::zilk::logic::vectors {CLK D SCE}] {
        dict set override [::zilk::logic::when {CLK D SCE RN SN} [dict merge $vector {RN 0 SN 1}]] {Q 0 QN 0}
    }
    ::zilk::sequential::forcing $view [demo_table $override]
} -returnCodes error -match glob -result {*RN asserted alone gives IQ IQN = 0 0, neither a clear nor a preset}

test forcing-4 {a forced state the derived group does not predict fails} -body {
    # clear and preset swapped against the table
    ::zilk::sequential::check_forced $view \
        {clear !SN preset !RN clear_preset_var1 H clear_preset_var2 L} [demo_table]
} -returnCodes error -match glob -result {demo_dff !CLK&!D&!SCE&!RN&SN&!Q&QN: the derived clear and preset give IQ IQN = 1 0, the run gives 0 1}

test forcing-5 {both asserted giving Q=QN=0 is clear_preset_var L L} {
    set override {}
    foreach vector [::zilk::logic::vectors {CLK D SCE}] {
        dict set override [::zilk::logic::when {CLK D SCE RN SN} [dict merge $vector {RN 0 SN 0}]] {Q 0 QN 0}
    }
    set group [::zilk::sequential::forcing $view [demo_table $override]]
    list [dict get $group clear_preset_var1] [dict get $group clear_preset_var2]
} {L L}

test forcing-6 {a stored state with an asynchronous pin asserted fails} -body {
    set table [demo_table]
    lset table 0 [row 0 {CLK 0 D 0 SCE 0 RN 0 SN 0} 0 {Q 0 QN 1} 1e-10]
    ::zilk::sequential::forcing $view $table
} -returnCodes error -match glob -result {*a stored state with an asynchronous pin asserted}

test predict-1 {predict gives stored, clear, preset and the pair} {
    set group {clear !RN preset !SN clear_preset_var1 H clear_preset_var2 L}
    lmap inputs {{RN 1 SN 1} {RN 0 SN 1} {RN 1 SN 0} {RN 0 SN 0}} {
        ::zilk::sequential::predict $group $inputs
    }
} {stored {0 1} {1 0} {1 0}}

# Capture results: each copy's outputs before the rise, before the fall and
# at the end, as a rising (or falling) edge flip-flop of D&!SCE would give
# them. The data inputs here are D and SCE.
proc capture {edge {broken {}}} {
    global view
    set layout {}
    set results [dict create]
    set index 0
    foreach vector [::zilk::logic::vectors {D SCE}] {
        set next [expr {[dict get $vector SCE] ? 0 : [dict get $vector D]}]
        foreach bit {0 1} {
            set names [dict create]
            set levels [dict create before_rise $bit before_fall [expr {$edge eq "rise" ? $next : $bit}] end $next]
            if {[dict exists $broken $index]} { set levels [dict merge $levels [dict get $broken $index]] }
            foreach pin {Q QN} {
                dict for {moment value} $levels {
                    set name c${index}_[string tolower $pin]_$moment
                    dict set names $pin $moment $name
                    dict set results demo.capture $name [expr {($pin eq "Q" ? $value : !$value) ? 1.2 : 0.001}]
                }
            }
            lappend layout [dict create inputs [dict merge $vector {RN 1 SN 1}] data $vector stored $bit \
                nodes {} names $names job demo.capture]
            incr index
        }
    }
    return [list $layout $results]
}

test capture-1 {a rising-edge capture gives clocked_on and next_state} {
    lassign [capture rise] layout results
    set group [::zilk::sequential::ff $view [demo_table] $layout $results]
    list [dict get $group clocked_on] [dict get $group next_state] [dict get $group clear]
} {CLK D&!SCE !RN}

test capture-2 {a falling-edge capture gives !CLK} {
    lassign [capture fall] layout results
    dict get [::zilk::sequential::ff $view [demo_table] $layout $results] clocked_on
} {!CLK}

test capture-3 {a copy that loses its bit before the first edge fails} -body {
    lassign [capture rise {2 {before_rise 1}}] layout results
    ::zilk::sequential::ff $view [demo_table] $layout $results
} -returnCodes error -match glob -result {*capture D=0 SCE=1 stored 0: the outputs lose the stored bit before the first clock edge}

test capture-4 {a vector whose captured bit hangs on the stored one fails} -body {
    lassign [capture rise {4 {before_fall 0 end 0}}] layout results
    ::zilk::sequential::ff $view [demo_table] $layout $results
} -returnCodes error -match glob -result {*D=1 SCE=0: neither clock edge alone captures*}

test capture-5 {a missing capture result fails} -body {
    lassign [capture rise] layout results
    dict unset results demo.capture c0_q_end
    ::zilk::sequential::ff $view [demo_table] $layout $results
} -returnCodes error -match glob -result {*printed no c0_q_end}

test capture-6 {an output between the rails fails} -body {
    lassign [capture rise] layout results
    dict set results demo.capture c1_q_end 0.6
    ::zilk::sequential::ff $view [demo_table] $layout $results
} -returnCodes error -match glob -result {*output Q is at 0.6 V at end, near neither rail}

test capture-7 {Q and QN that are no stored bit fail} -body {
    lassign [capture rise] layout results
    dict set results demo.capture c1_qn_end 0.001
    ::zilk::sequential::ff $view [demo_table] $layout $results
} -returnCodes error -match glob -result {*outputs Q=0 QN=0 are no stored bit}

# The shipped group as the Liberty reader gives it
set shipped [dict create name demo_dff pins {
    {name CLK direction input} {name D direction input} {name SCE direction input}
    {name RN direction input} {name SN direction input}
    {name Q direction output function IQ} {name QN direction output function IQ_N}
} ff {variables {IQ IQ_N} clocked_on CLK next_state "(!SCE*D)" clear "!RN" preset "!SN" \
    clear_preset_var1 H clear_preset_var2 L}]
set derived {variables {IQ IQN} clocked_on CLK next_state D&!SCE clear !RN preset !SN \
    clear_preset_var1 H clear_preset_var2 L}

test compare-1 {the same group in another form and other variable names agrees} {
    lassign [::zilk::sequential::compare_ff $view $derived $shipped] rows findings
    list [llength $findings] [lsort -unique [lmap row $rows {lindex $row end}]]
} {0 agrees}

test compare-2 {clear and preset swapped in the shipped group are two findings} {
    set other $shipped
    dict set other ff clear "!SN"
    dict set other ff preset "!RN"
    lassign [::zilk::sequential::compare_ff $view $derived $other] rows findings
    lmap finding $findings {dict get $finding state}
} {{ff clear} {ff preset}}

test compare-3 {a shipped next_state that differs names the vectors} {
    set other $shipped
    dict set other ff next_state "(SCE*D)"
    lassign [::zilk::sequential::compare_ff $view $derived $other] rows findings
    list [llength $findings] [string match {shipped "(SCE*D)", netlist "D&!SCE", differ at *} [dict get [lindex $findings 0] note]]
} {1 1}

test compare-4 {a pair that differs and a missing clear are findings} {
    set other $shipped
    dict set other ff clear_preset_var1 L
    dict unset other ff clear
    lassign [::zilk::sequential::compare_ff $view $derived $other] rows findings
    lmap finding $findings {dict get $finding state}
} {{ff clear} {ff clear_preset_var1}}

test compare-5 {an output function inverted against the shipped one is a finding} {
    set other $shipped
    dict set other pins [lreplace [dict get $shipped pins] 5 5 {name Q direction output function IQ_N}]
    lassign [::zilk::sequential::compare_ff $view $derived $other] rows findings
    lmap finding $findings {dict get $finding state}
} {{ff Q function}}

test compare-6 {no shipped ff group is a finding} {
    set other $shipped
    dict set other ff ""
    lassign [::zilk::sequential::compare_ff $view $derived $other] rows findings
    dict get [lindex $findings 0] note
} {no shipped ff group; the netlist gives one clocked on "CLK"}

# Form B copies of the demo table, each at its label
proc copies_of {table} {
    lmap row $table {
        dict create inputs [dict get $row inputs] hold open stored [dict get $row stored] \
            expect [expr {[dict get $row stored] eq "forced" ? {} : [dict get $row outputs]}] \
            volts [dict get $row volts] power [dict get $row power] currents {} levels {}
    }
}

test fresh-1 {every state of the demo table passes against its copies} {
    set table [demo_table]
    set results [::zilk::sequential::fresh_run_gate $view $table [copies_of $table]]
    list [llength $results] [lsort -unique [lmap result $results {dict get $result pass}]]
} {40 1}

# Index of the row of a when
proc find_row {table when} {
    lsearch -exact [lmap row $table {dict get $row when}] $when
}

test fresh-2 {a form B copy that lands on the other bit fails} {
    set table [demo_table]
    set copies [copies_of $table]
    set index [find_row $table !CLK&!D&!SCE&RN&SN&Q&!QN]
    set copy [lindex $copies $index]
    dict set copy volts {Q 0.0 QN 1.2}
    lset copies $index $copy
    set results [::zilk::sequential::fresh_run_gate $view $table $copies]
    set failed [lmap result $results {expr {[dict get $result pass] ? [continue] : [dict get $result note]}}]
} {{form B copy stored 1 gives Q=0, the label Q=1}}

test fresh-3 {a copy whose power is off fails its state only} {
    set table [demo_table]
    set copies [copies_of $table]
    set index [find_row $table !CLK&!D&!SCE&RN&SN&Q&!QN]
    set copy [lindex $copies $index]
    dict set copy power 2e-10
    lset copies $index $copy
    set results [::zilk::sequential::fresh_run_gate $view $table $copies]
    lmap result $results {expr {[dict get $result pass] ? [continue] : [dict get $result when]}}
} {!CLK&!D&!SCE&RN&SN&Q&!QN}

test fresh-4 {the bound: just inside passes and just past fails, in both directions} {
    set table [lrange [demo_table] 6 6]
    set copies [copies_of $table]
    set out {}
    foreach factor {1.0199 1.0201 0.9801 0.9799} {
        set copy [lindex $copies 0]
        dict set copy power [expr {1e-10 / $factor}]
        lappend out [dict get [lindex [::zilk::sequential::fresh_run_gate $view $table [list $copy]] 0] pass]
    }
    set out
} {1 0 1 0}

test fresh-5 {a label naming two vectors fails, and its copy is then unused} {
    set table [lrange [demo_table] 6 6]
    set copies [copies_of $table]
    set row [lindex $table 0]
    dict set row when "!CLK&!D&SCE&!RN&SN&Q"
    lset table 0 $row
    lmap result [::zilk::sequential::fresh_run_gate $view $table $copies] {dict get $result note}
} {{the label names 2 vectors of the inputs and outputs, not one} {no state of the audit table is this copy}}

test fresh-6 {a state without its copy fails} {
    set table [lrange [demo_table] 6 7]
    set copies [lrange [copies_of $table] 0 0]
    lmap result [::zilk::sequential::fresh_run_gate $view $table $copies] {dict get $result note}
} {{stored forced} {form B has no copy of this vector and stored bit}}

# Form A rows from printed results
proc printed {states values} {
    set results [dict create]
    set index 0
    foreach state $states q $values {
        dict set results s${index}_v_q $q
        dict set results s${index}_v_qn [expr {1.2 - $q}]
        foreach pin {vdd vss clk d sce rn sn} { dict set results s${index}_i_$pin 1e-12 }
        incr index
    }
    return $results
}

test table-1 {a stored state that holds its bit gives its when with Q} {
    set states [list [dict create inputs {CLK 1 D 0 SCE 0 RN 1 SN 1} stored 1 expect {Q 1 QN 0} nodes {}]]
    set table [::zilk::sequential::table $view $states [printed $states 1.2] demo.form_a]
    list [dict get [lindex $table 0] when] [dict get [lindex $table 0] stored]
} {CLK&!D&!SCE&RN&SN&Q&!QN 1}

test table-2 {a stored state that loses its bit fails the run} -body {
    set states [list [dict create inputs {CLK 1 D 0 SCE 0 RN 1 SN 1} stored 1 expect {Q 1 QN 0} nodes {}]]
    ::zilk::sequential::table $view $states [printed $states 0.0] demo.form_a
} -returnCodes error -result {demo_dff CLK=1 D=0 SCE=0 RN=1 SN=1 stored 1: output Q is 0, not the stored value (demo.form_a)}

test table-3 {an output between the rails fails the run} -body {
    set states [list [dict create inputs {CLK 1 D 0 SCE 0 RN 0 SN 1} stored forced expect {} nodes {}]]
    ::zilk::sequential::table $view $states [printed $states 0.5] demo.form_a
} -returnCodes error -match glob -result {*output Q settles at 0.5 V*}

test table-4 {a missing current fails the run} -body {
    set states [list [dict create inputs {CLK 1 D 0 SCE 0 RN 0 SN 1} stored forced expect {} nodes {}]]
    set results [printed $states 0.0]
    dict unset results s0_i_vdd
    ::zilk::sequential::table $view $states $results demo.form_a
} -returnCodes error -match glob -result {*s0_i_vdd*}

# Shipped states against sequential rows: a shipped when that names Q high
# under the clear contradicts the netlist, and the worst and best state
proc header {} {
    return {file demo.lib library demo scale {leakage_power 1e-12}}
}
proc shipped_states {groups} {
    set leakage {}
    foreach {when value} $groups {
        lappend leakage [dict create when $when value $value line 3]
    }
    dict create name demo_dff leakage $leakage cell_leakage_power "" ff "" pins {}
}
proc sequential_rows {first second} {
    set rows {}
    lappend rows [row 0 {CLK 0 D 0 SCE 0 RN 1 SN 1} 0 {Q 0 QN 1} [expr {$first * 1e-12}]]
    lappend rows [row 1 {CLK 0 D 0 SCE 0 RN 1 SN 1} 1 {Q 1 QN 0} [expr {$second * 1e-12}]]
    lappend rows [row 2 {CLK 0 D 0 SCE 0 RN 0 SN 1} forced {Q 0 QN 1} 5e-12]
    return $rows
}

test states-1 {a shipped when with Q high under the clear alone contradicts the netlist} {
    set comparison [::zilk::comparison::compare $view [sequential_rows 10 20] [header] [shipped_states {
        !CLK&!D&!SCE&RN&SN&!Q&QN 10 !CLK&!D&!SCE&RN&SN&Q&!QN 20 !CLK&!D&!SCE&!RN&SN&Q&!QN 5}]]
    lmap finding [dict get $comparison findings] {list [dict get $finding kind] [dict get $finding state]}
} {{{state disagrees with netlist} !CLK&!D&!SCE&!RN&SN&Q&!QN} {{missing state} !CLK&!D&!SCE&!RN&SN&!Q&QN}}

test states-2 {worst and best of stored states, unequal values in both orders} {
    set out {}
    foreach {first second} {10 20 20 10} {
        set comparison [::zilk::comparison::compare $view [sequential_rows $first $second] [header] [shipped_states [list \
            !CLK&!D&!SCE&RN&SN&!Q&QN $second !CLK&!D&!SCE&RN&SN&Q&!QN $first !CLK&!D&!SCE&!RN&SN&!Q&QN 15]]]
        lappend out [lmap finding [dict get $comparison findings] {
            expr {[string match "* state differs" [dict get $finding kind]] ? [list [dict get $finding kind] [dict get $finding state]] : [continue]}}]
    }
    set out
} {{{{worst state differs} !CLK&!D&!SCE&RN&SN&!Q&QN} {{best state differs} !CLK&!D&!SCE&RN&SN&Q&!QN}} {{{worst state differs} !CLK&!D&!SCE&RN&SN&Q&!QN} {{best state differs} !CLK&!D&!SCE&RN&SN&!Q&QN}}}

# Decks of sg13g2_sdfbbp_1, built but not run
set kit [::zilk::kits::get ihp-sg13g2]
set kit_header [::zilk::liberty::read_header [dict get $kit liberty]]
set kit_cell [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $kit_header sg13g2_sdfbbp_1] sg13g2_sdfbbp_1]
set flop [::zilk::leakage::view $kit $kit_header $kit_cell [::zilk::netlist::read [dict get $kit netlist] sg13g2_sdfbbp_1]]
dict set flop storage [::zilk::storage::analyse $flop]
set flop_states [::zilk::sequential::states $flop]
lassign [::zilk::sequential::jobs $flop [::zilk::kits::run_context $kit]] flop_jobs flop_layout

test jobs-1 {80 states: 32 stored and 48 forced, in ten form B groups} {
    set kinds [lmap state $flop_states {expr {[dict get $state stored] eq "forced" ? "forced" : "stored"}}]
    list [llength $flop_states] [llength [lsearch -all $kinds stored]] [llength [lsearch -all $kinds forced]] \
        [llength [lsearch -all -glob [lmap job $flop_jobs {dict get $job name}] *.form_b*]]
} {80 32 48 10}

set flop_decks [expr {(64 + [::zilk::spec::get pincap_copies] - 1) / [::zilk::spec::get pincap_copies]}]
test jobs-2 {every deck with nodesets fails on stepping, and the input capacitance decks have none} {
    lmap job $flop_jobs {
        list [dict get $job name] [expr {[dict exists $job forbid] ? [dict get $job forbid] eq [::zilk::spec::get stepping_patterns] : 0}] \
            [regexp {\.nodeset} [dict get $job deck]]
    }
} [list {*}[lmap name {form_a form_b0 form_b1 form_b2 form_b3 form_b4 form_b5 form_b6 form_b7 form_b8 form_b9 capture} {
    list sg13g2_sdfbbp_1.$name 1 1}] {*}[lmap part [lsearch -all [lrepeat $flop_decks x] x] {list sg13g2_sdfbbp_1.pincap$part 0 0}]]

test jobs-3 {form A sets every state by alterparam and reset, and each loop node has a nodeset} {
    set deck [dict get [lindex $flop_jobs 0] deck]
    list [regexp -all -line {^reset$} $deck] [regexp -all -line {^op$} $deck] \
        [lsort -unique [lmap node {pre_q DbbLatch2 DbLatchM DbbTG} {regexp "\\.nodeset v\\(x1\\.$node\\)=\\{zilk_ns\\d+\\}" $deck}]]
} {80 80 1}

test jobs-4 {the first stored 1 state of form B has the stored levels of its loops} {
    set entry [lsearch -inline -index 1 [lmap entry [dict get $flop_layout form_b] {list [dict get $entry copy] [dict get $entry stored] [dict get $entry job]}] 1]
    lassign $entry copy stored name
    set deck [lindex [lsearch -inline -index 1 [lmap job $flop_jobs {list [dict get $job deck] [dict get $job name]}] $name] 0]
    lmap node {pre_q DbbLatch2} {regexp -inline "\\.nodeset v\\(${node}_s$copy\\)=\\S+" $deck}
} {{{.nodeset v(pre_q_s10)=1.2}} {{.nodeset v(DbbLatch2_s10)=0}}}

test jobs-5 {input capacitance leaves the other asynchronous pin inactive: 64 copies} {
    set copies [dict get $flop_layout pincap]
    list [llength $copies] [lsort -unique [lmap copy $copies {
        expr {[dict get $copy pin] eq "RESET_B" ? [dict get $copy side SET_B] : [continue]}}]]
} {64 1}

test deck-1 {a state without a level for a nodeset node fails} -body {
    set state [lindex $flop_states 0]
    dict unset state nodes pre_q
    ::zilk::deck::leakage_seq_a $flop [list $state] [::zilk::spec::get leakage_options] {pre_q}
} -returnCodes error -result {sg13g2_sdfbbp_1 CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 SET_B=0: no nodeset level for node pre_q}

test deck-2 {a nodeset level other than 0 or 1 fails in both forms} -body {
    set state [lindex $flop_states 0]
    dict set state nodes pre_q X
    list [catch {::zilk::deck::leakage_seq_a $flop [list $state] [::zilk::spec::get leakage_options] {pre_q}} message] $message \
        [catch {::zilk::deck::leakage_b $flop [list [dict get $state inputs]] [::zilk::spec::get leakage_options] 0 "" [list [dict get $state nodes]]} message] $message
} -result {1 {sg13g2_sdfbbp_1 node pre_q: nodeset level "X" is not 0 or 1} 1 {sg13g2_sdfbbp_1 node pre_q: nodeset level "X" is not 0 or 1}}

test deck-3 {the capture clocks CLK once and reads each output three times in each copy} {
    set job [lsearch -inline -index 0 [lmap job $flop_jobs {list [dict get $job name] [dict get $job expects] [dict get $job deck]}] sg13g2_sdfbbp_1.capture]
    lassign $job name expects deck
    list [llength [dict get $flop_layout capture]] [llength $expects] \
        [regexp {V_CLOCK zilk_clock 0 PWL\(0 0 2e-09 0 2.1e-09 1.2 4.1e-09 1.2 4.2e-09 0\)} $deck] \
        [regexp {meas tran c0_q_end find v\(Q_c0\) at=6.1e-09} $deck]
} {16 96 1 1}

test deck-4 {a capture of a pin that is no input fails} -body {
    ::zilk::deck::capture $flop Q [dict get $flop_layout capture]
} -returnCodes error -result {sg13g2_sdfbbp_1 has no input Q to clock}

# Read-back of a written ff group against the derived one
test readback-1 {a written group equal to the derived one gives no problem} {
    ::zilk::selfcheck::readback_ff [dict merge $derived {clear_preset_var1 {"H"}}] $derived
} {}

test readback-2 {a written next_state or pair that differs, and a missing group, are problems} {
    list [::zilk::selfcheck::readback_ff [dict merge $derived {next_state D}] $derived] \
        [::zilk::selfcheck::readback_ff [dict remove $derived clear_preset_var2] $derived] \
        [::zilk::selfcheck::readback_ff "" $derived]
} {{{ff next_state is "D", derived "D&!SCE"}} {{ff clear_preset_var2 is "", derived "L"}} {{no ff group is written}}}

test readback-3 {ff.csv gives the derived group, and an item missing from it fails} -body {
    package require zilk::audit
    set rows [lmap {item value} {clocked_on CLK next_state D clear "" preset "" clear_preset_var1 "" clear_preset_var2 "" {Q function} IQ} {
        dict create cell demo item $item derived $value shipped "" verdict agrees}]
    set group [::zilk::audit::ff_group demo $rows]
    list [dict get $group next_state] [dict get $group functions] \
        [catch {::zilk::audit::ff_group demo [lrange $rows 1 end]} message] $message \
        [catch {::zilk::audit::ff_group other $rows} message] $message
} -result {D {Q IQ} 1 {ff.csv has no clocked_on for demo} 1 {ff.csv has no clocked_on for other}}

cleanupTests
