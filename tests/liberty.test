package require tcltest; namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]

package require zilk::liberty

set cases [file join [file dirname [file normalize [info script]]] cases liberty]
set sky130 [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__tt_025C_1v80.lib]
set ihp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]

close [file tempfile scratch zilk-liberty]
file delete $scratch
file mkdir $scratch

proc near {a b {tolerance 1e-7}} {
    if {$a == $b} {
        return 1
    }
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc caseFile {name} {
    return [file join $::cases $name]
}

set skyHeader [zilk::liberty::read_header $sky130]
set ihpHeader [zilk::liberty::read_header $ihp]

# Units

test liberty-1.1 {unit text to SI} -body {
    lmap {quantity text} {
        leakage_power 1pW leakage_power 1nW leakage_power 10nW leakage_power 100fW
        current 1mA current 1uA time 1ns voltage 1V resistance 1kohm
    } {zilk::liberty::unit_scale $quantity $text}
} -result {1e-12 1e-9 1e-8 1e-13 0.001 1e-6 1e-9 1.0 1000.0}

test liberty-1.2 {capacitive load unit to SI} -body {
    lmap text {{1 pf} {1.0000000000 pf} {10 ff} {1 PF}} {
        zilk::liberty::unit_scale capacitance $text
    }
} -result {1e-12 1e-12 1e-14 1e-12}

test liberty-1.3 {garbled power units fail with a message} -body {
    lmap text {1xW W {} {1 nW;} 1000nW 1nA 1.0nW} {
        regexp {^bad leakage_power_unit ".*": expected} \
            [failure {zilk::liberty::unit_scale leakage_power $text}]
    }
} -result {1 1 1 1 1 1 1}

test liberty-1.4 {garbled units of other quantities fail} -body {
    list \
        [failure {zilk::liberty::unit_scale time {1 parsec}}] \
        [failure {zilk::liberty::unit_scale resistance 1pohm}] \
        [failure {zilk::liberty::unit_scale capacitance {2 pf}}] \
        [failure {zilk::liberty::unit_scale capacitance {1 nf}}] \
        [failure {zilk::liberty::unit_scale capacitance 1}] \
        [failure {zilk::liberty::unit_scale energy 1pJ}]
} -match regexp -result {^\{bad time_unit "1 parsec".*\} \{bad resistance_unit "1pohm".*\}\
    \{bad capacitive_load_unit "2 pf": the multiplier.*\} \{bad capacitive_load_unit "1 nf":\
    the unit.*\} \{bad capacitive_load_unit "1": .*\} \{unknown quantity "energy"\}$}

test liberty-1.5 {si converts raw values and refuses what it cannot convert} -body {
    set header [zilk::liberty::read_header [caseFile small.lib]]
    list \
        [near [zilk::liberty::si $header leakage_power 15] 1.5e-11] \
        [near [zilk::liberty::si $header capacitance 1.5] 1.5e-15] \
        [failure {zilk::liberty::si $header resistance 1}] \
        [failure {zilk::liberty::si $header time fast}]
} -match glob -result {1 1 {*/small.lib:2: library small gives no resistance unit}\
    {"fast" is not a number}}

test liberty-1.6 {leakage and capacitance in header units} -body {
    list \
        [near [zilk::liberty::leakage_in_unit $ihpHeader 2.5e-12] 2.5] \
        [near [zilk::liberty::leakage_in_unit $skyHeader 2.5e-12] 0.0025] \
        [near [zilk::liberty::cap_in_unit $skyHeader 1.8467e-14] 0.018467] \
        [near [zilk::liberty::cap_in_unit [zilk::liberty::read_header [caseFile small.lib]] \
            1.5e-15] 1.5]
} -result {1 1 1 1}

# Headers of the kit libraries

test liberty-2.1 {sky130 header units, raw and SI} -body {
    set units [dict get $skyHeader units]
    set scale [dict get $skyHeader scale]
    list [dict get $skyHeader library] [dict get $skyHeader line] \
        [dict get $units leakage_power_unit] [dict get $scale leakage_power] \
        [dict get $units current_unit] [dict get $scale current] \
        [dict get $units capacitive_load_unit] [dict get $scale capacitance] \
        [dict get $units time_unit] [dict get $scale time] \
        [dict get $units pulling_resistance_unit] [dict get $scale resistance]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1 1nW 1e-9 1mA 0.001 {1 pf} 1e-12 1ns 1e-9 1kohm 1000.0}

test liberty-2.2 {ihp header units, raw and SI} -body {
    set units [dict get $ihpHeader units]
    set scale [dict get $ihpHeader scale]
    list [dict get $ihpHeader library] [dict get $ihpHeader line] \
        [dict get $units leakage_power_unit] [dict get $scale leakage_power] \
        [dict get $units current_unit] [dict get $scale current] \
        [dict get $units capacitive_load_unit] [dict get $scale capacitance] \
        [dict get $units time_unit] [dict get $scale time]
} -result {sg13g2_stdcell_typ_1p20V_25C 19 1pW 1e-12 1uA 1e-6 {1 pf} 1e-12 1ns 1e-9}

proc headerFigures {header} {
    set thresholds [dict get $header thresholds]
    set condition [dict get $header operating_conditions \
        [dict get $header default_operating_conditions]]
    set figures {}
    foreach name {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
            input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall slew_derate_from_library} {
        lappend figures [expr {double([dict get $thresholds $name])}]
    }
    lappend figures [expr {double([dict get $header nom nom_voltage])}] \
        [expr {double([dict get $header nom nom_temperature])}] \
        [expr {double([dict get $condition voltage])}] \
        [expr {double([dict get $condition temperature])}] \
        [expr {double([dict get $header default_max_transition])}] \
        [dict get $header delay_model]
}

test liberty-2.3 {sky130 header figures} -body {
    list [headerFigures $skyHeader] [dict get $skyHeader default_operating_conditions] \
        [dict get $skyHeader voltage_map VPWR] [dict get $skyHeader voltage_map VGND] \
        [dict size [dict get $skyHeader voltage_map]]
} -result {{20.0 20.0 80.0 80.0 50.0 50.0 50.0 50.0 1.0 1.8 25.0 1.8 25.0 1.5 table_lookup}\
    tt_025C_1v80 1.8000000000 0.0000000000 8}

test liberty-2.4 {ihp header figures, no voltage_map} -body {
    list [headerFigures $ihpHeader] [dict get $ihpHeader default_operating_conditions] \
        [dict get $ihpHeader voltage_map]
} -result {{20.0 20.0 80.0 80.0 50.0 50.0 50.0 50.0 1.0 1.2 25.0 1.2 25.0 2.5074 table_lookup}\
    sg13g2_stdcell_typ_1p20V_25C {}}

test liberty-2.5 {other header attributes stay raw} -body {
    list [dict get $skyHeader other default_cell_leakage_power] \
        [dict get $ihpHeader other default_wire_load] \
        [dict exists $ihpHeader other leakage_power_unit]
} -result {0.0000000000 1k 0}

# Cells of the kit libraries

test liberty-3.1 {sky130 inv_8} -body {
    set cell [dict get [zilk::liberty::read_cells $sky130 $skyHeader sky130_fd_sc_hd__inv_8] \
        sky130_fd_sc_hd__inv_8]
    set leakage [lmap state [dict get $cell leakage] {
        list [dict get $state when] [expr {double([dict get $state value])}]
    }]
    set pins {}
    foreach pin [dict get $cell pins] {
        dict set pins [dict get $pin name] $pin
    }
    list [dict get $cell line] [expr {double([dict get $cell area])}] $leakage \
        [expr {double([dict get $cell cell_leakage_power])}] [dict get $cell cell_footprint] \
        [expr {double([dict get $pins A rise_capacitance])}] \
        [expr {double([dict get $pins A fall_capacitance])}] \
        [dict get $pins A direction] [dict get $pins Y function] [dict get $pins Y direction] \
        [lmap pin [dict get $cell pg_pins] {dict values $pin}] [dict get $cell ff]
} -result {77701 11.2608 {{A 0.0082791} {!A 0.003821}} 0.006050054 sky130_fd_sc_hd__inv\
    0.018467 0.01684 input (!A) output {{VGND primary_ground VGND} {VNB pwell VNB}\
    {VPB nwell VPB} {VPWR primary_power VPWR}} {}}

test liberty-3.2 {ihp inv_8 and xnor2_1 leakage states name the output} -body {
    set cells [zilk::liberty::read_cells $ihp $ihpHeader {sg13g2_inv_8 sg13g2_xnor2_1}]
    list [dict keys $cells] \
        [lmap state [dict get $cells sg13g2_inv_8 leakage] {
            list [dict get $state when] [dict get $state value]
        }] \
        [llength [dict get $cells sg13g2_xnor2_1 leakage]] \
        [lmap state [dict get $cells sg13g2_xnor2_1 leakage] {dict get $state when}] \
        [dict get $cells sg13g2_inv_8 pg_pins] [dict get $cells sg13g2_inv_8 line]
} -result {{sg13g2_inv_8 sg13g2_xnor2_1} {{A&!Y 659.308} {!A&Y 348.298}} 4\
    {A&B&Y !A&B&!Y A&!B&!Y !A&!B&Y} {} 16849}

test liberty-3.3 {sky130 scan flip-flop ff group} -body {
    dict get [zilk::liberty::read_cells $sky130 $skyHeader sky130_fd_sc_hd__sdfxtp_1] \
        sky130_fd_sc_hd__sdfxtp_1 ff
} -result {variables {IQ IQ_N} clocked_on CLK next_state {(D&!SCE) | (SCD&SCE)} clear {}\
    preset {} clear_preset_var1 {} clear_preset_var2 {}}

test liberty-3.4 {ihp flip-flop: the cell's own ff and pins, not the test_cell ones} -body {
    set cell [dict get [zilk::liberty::read_cells $ihp $ihpHeader sg13g2_sdfbbp_1] \
        sg13g2_sdfbbp_1]
    list [dict get $cell ff] [lmap pin [dict get $cell pins] {dict get $pin name}]
} -result {{variables {IQ IQN} clocked_on CLK next_state (SCE*SCD)+(!SCE*D) clear !RESET_B\
    preset !SET_B clear_preset_var1 H clear_preset_var2 L}\
    {Q Q_N CLK D RESET_B SCD SCE SET_B}}

test liberty-3.5 {ihp tri-state buffer} -body {
    set cell [dict get [zilk::liberty::read_cells $ihp $ihpHeader sg13g2_ebufn_2] sg13g2_ebufn_2]
    lmap pin [dict get $cell pins] {
        list [dict get $pin name] [dict get $pin function] [dict get $pin three_state]
    }
} -result {{Z A TE_B} {A {} {}} {TE_B {} {}}}

test liberty-3.6 {every ihp cell parses} -body {
    set names [zilk::liberty::cell_names $ihp]
    set cells [zilk::liberty::read_cells $ihp $ihpHeader $names]
    list [llength $names] [dict size $cells] [lindex $names 0] [lindex $names end]
} -result {84 84 sg13g2_a21o_1 sg13g2_xor2_1}

test liberty-3.7 {sky130 header and three cells tokenize a small part of the file} -body {
    set before $zilk::liberty::Scanned
    set header [zilk::liberty::read_header $sky130]
    zilk::liberty::read_cells $sky130 $header \
        {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__sdfbbn_2}
    set scanned [expr {$zilk::liberty::Scanned - $before}]
    expr {$scanned < [file size $sky130] / 20 ? "small" : "$scanned characters"}
} -result small

# Small cases

test liberty-4.1 {small library header} -body {
    set header [zilk::liberty::read_header [caseFile small.lib]]
    list [dict get $header library] [dict get $header line] [dict get $header units] \
        [dict get $header default_operating_conditions] [dict get $header voltage_map] \
        [dict get $header other]
} -result {small 2 {time_unit 1ns voltage_unit 1V current_unit 1uA leakage_power_unit 1pW\
    pulling_resistance_unit {} capacitive_load_unit {1 ff}} typical {} {}}

test liberty-4.2 {small library cells, comments, continuations and test_cell} -body {
    set header [zilk::liberty::read_header [caseFile small.lib]]
    set cells [zilk::liberty::read_cells [caseFile small.lib] $header {dff buf}]
    list [dict keys $cells] [dict get $cells buf leakage] [dict get $cells dff line] \
        [dict get $cells dff ff] [lmap pin [dict get $cells dff pins] {dict get $pin name}]
} -result {{dff buf} {{when A value 15 related_pg_pin {} line 36}\
    {when {} value 10 related_pg_pin {} line 40}} 61\
    {variables {IQ IQN} clocked_on CK next_state D clear {} preset {} clear_preset_var1 {}\
    clear_preset_var2 {}} {D CK Q}}

proc cellFailure {name cell} {
    set file [caseFile $name]
    set header [zilk::liberty::read_header $file]
    return [failure {zilk::liberty::read_cells $file $header [list $cell]}]
}

proc headerFailure {name} {
    return [failure {zilk::liberty::read_header [caseFile $name]}]
}

test liberty-5.1 {pin left open in the last cell} -body {
    cellFailure unbalanced_brace.lib inv
} -match glob -result "*/unbalanced_brace.lib:33: unbalanced brace: cell (inv)*"

test liberty-5.2 {pin left open before the next cell} -body {
    cellFailure unbalanced_next_cell.lib inv
} -match glob -result "*/unbalanced_next_cell.lib:33: unbalanced brace: cell (inv) is still\
    open at cell (buf) on line 41"

test liberty-5.3 {extra closing brace in a cell} -body {
    cellFailure extra_brace.lib inv
} -match glob -result "*/extra_brace.lib:39: unbalanced brace: cell (inv) is closed*"

test liberty-5.4 {header group left open} -body {
    headerFailure unbalanced_header.lib
} -match glob -result "*/unbalanced_header.lib:24: unbalanced brace:\
    operating_conditions (typical) is not closed before the first cell on line 35"

test liberty-5.5 {unterminated comment} -body {
    cellFailure unterminated_comment.lib inv
} -match glob -result "*/unterminated_comment.lib:35: unterminated comment"

test liberty-5.6 {unterminated string} -body {
    cellFailure unterminated_string.lib inv
} -match glob -result "*/unterminated_string.lib:36: unterminated string"

test liberty-5.7 {statement without a semicolon} -body {
    cellFailure missing_semicolon.lib inv
} -match glob -result "*/missing_semicolon.lib:34: missing ';' after attribute area"

test liberty-5.8 {missing leakage_power_unit} -body {
    headerFailure missing_leakage_unit.lib
} -match glob -result "*/missing_leakage_unit.lib:2: library small has no leakage_power_unit"

test liberty-5.9 {unknown leakage_power_unit} -body {
    headerFailure unknown_unit.lib
} -match glob -result "*/unknown_unit.lib:9: bad leakage_power_unit \"1xW\"*"

test liberty-5.10 {missing nom_voltage} -body {
    headerFailure missing_nom_voltage.lib
} -match glob -result "*/missing_nom_voltage.lib:2: library small has no nom_voltage"

test liberty-5.11 {cell not found names the library line} -body {
    cellFailure small.lib missing_cell
} -match glob -result "*/small.lib:2: cell missing_cell is not in library small"

test liberty-5.12 {missing file} -body {
    headerFailure nofile.lib
} -match glob -result "*/nofile.lib:0: no such Liberty file"

test liberty-5.13 {cell not found in a kit library} -body {
    failure {zilk::liberty::read_cells $ihp $ihpHeader {sg13g2_inv_8 nokit_inv_1}}
} -match glob -result "*/sg13g2_stdcell_typ_1p20V_25C.lib:19: cell nokit_inv_1 is not in\
    library sg13g2_stdcell_typ_1p20V_25C"

# Writer

# A kit cell in SI units as the writer takes it
proc siCell {header cell} {
    set out [dict create name zilk_[dict get $cell name] area [dict get $cell area] \
        comment "zilk liberty test" pg_pins {} pins {} leakage {} cell_leakage_power ""]
    foreach pin [dict get $cell pg_pins] {
        dict lappend out pg_pins [dict filter $pin key name pg_type voltage_name]
    }
    foreach pin [dict get $cell pins] {
        set entry [dict filter $pin key name direction function three_state]
        foreach key {capacitance rise_capacitance fall_capacitance} {
            set value [dict get $pin $key]
            dict set entry $key [expr {$value eq "" ? "" :
                [zilk::liberty::si $header capacitance $value]}]
        }
        dict lappend out pins $entry
    }
    foreach state [dict get $cell leakage] {
        dict lappend out leakage [dict create when [dict get $state when] \
            power [zilk::liberty::si $header leakage_power [dict get $state value]]]
    }
    if {[dict get $cell cell_leakage_power] ne ""} {
        dict set out cell_leakage_power \
            [zilk::liberty::si $header leakage_power [dict get $cell cell_leakage_power]]
    }
    return $out
}

# Differences between a written SI cell and the cell read back
proc compareCell {header written read} {
    set differences {}
    if {"zilk_[dict get $read name]" ne [dict get $written name]
            && [dict get $read name] ne [dict get $written name]} {
        lappend differences name
    }
    if {![near [dict get $read area] [dict get $written area]]} {
        lappend differences area
    }
    set total [dict get $read cell_leakage_power]
    if {[llength [dict get $written leakage]] == 0} {
        if {$total ne "" || [llength [dict get $read leakage]]} {
            lappend differences "leakage written without states"
        }
    } elseif {![near [zilk::liberty::si $header leakage_power $total] \
            [dict get $written cell_leakage_power]]} {
        lappend differences cell_leakage_power
    }
    if {[llength [dict get $read leakage]] != [llength [dict get $written leakage]]} {
        lappend differences "leakage count"
    }
    foreach in [dict get $written leakage] out [dict get $read leakage] {
        if {$out eq ""} break
        if {[dict get $in when] ne [dict get $out when]
                || ![near [dict get $in power] \
                    [zilk::liberty::si $header leakage_power [dict get $out value]]]} {
            lappend differences "leakage [dict get $in when]"
        }
    }
    if {[dict get $read pg_pins] ne [dict get $written pg_pins]} {
        lappend differences pg_pins
    }
    if {[llength [dict get $read pins]] != [llength [dict get $written pins]]} {
        lappend differences "pin count"
    }
    foreach in [dict get $written pins] out [dict get $read pins] {
        if {$out eq ""} break
        foreach key {name direction function three_state} {
            if {[dict get $in $key] ne [dict get $out $key]} {
                lappend differences "pin [dict get $in name] $key"
            }
        }
        foreach key {capacitance rise_capacitance fall_capacitance} {
            set value [dict get $out $key]
            if {[dict get $in $key] eq "" ? $value ne "" :
                    $value eq "" || ![near [dict get $in $key] \
                        [zilk::liberty::si $header capacitance $value]]} {
                lappend differences "pin [dict get $in name] $key"
            }
        }
    }
    return $differences
}

proc compareHeader {shipped read} {
    set differences {}
    foreach key {units scale default_operating_conditions} {
        if {[dict get $shipped $key] ne [dict get $read $key]} {
            lappend differences $key
        }
    }
    foreach key {thresholds nom voltage_map} {
        if {[dict keys [dict get $shipped $key]] ne [dict keys [dict get $read $key]]} {
            lappend differences $key
            continue
        }
        dict for {name value} [dict get $shipped $key] {
            if {![near $value [dict get $read $key $name]]} {
                lappend differences "$key $name"
            }
        }
    }
    dict for {name condition} [dict get $shipped operating_conditions] {
        foreach item {process voltage temperature} {
            if {![dict exists $read operating_conditions $name $item] || ![near \
                    [dict get $condition $item] [dict get $read operating_conditions $name $item]]} {
                lappend differences "operating_conditions $name $item"
            }
        }
    }
    if {![near [dict get $shipped default_max_transition] [dict get $read default_max_transition]]} {
        lappend differences default_max_transition
    }
    if {[dict get $read delay_model] ne "table_lookup"} {
        lappend differences delay_model
    }
    return $differences
}

proc roundTrip {file header libname cell} {
    zilk::liberty::write $file $header $libname $cell
    set readHeader [zilk::liberty::read_header $file]
    set read [dict get [zilk::liberty::read_cells $file $readHeader [dict get $cell name]] \
        [dict get $cell name]]
    return [list [dict get $readHeader library] [compareHeader $header $readHeader] \
        [compareCell $readHeader $cell $read]]
}

set skyCells [zilk::liberty::read_cells $sky130 $skyHeader \
    {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__ebufn_2}]
set ihpCells [zilk::liberty::read_cells $ihp $ihpHeader {sg13g2_inv_8 sg13g2_ebufn_2 sg13g2_fill_1}]
set skyInv [siCell $skyHeader [dict get $skyCells sky130_fd_sc_hd__inv_8]]
dict set skyInv pins [lmap pin [dict get $skyInv pins] {
    dict merge $pin {related_power_pin VPWR related_ground_pin VGND}
}]
set ihpInv [siCell $ihpHeader [dict get $ihpCells sg13g2_inv_8]]

test liberty-6.1 {round trip of sky130 inv_8 with pg_pins and voltage_map} -body {
    roundTrip [file join $scratch sky_inv.lib] $skyHeader zilk_sky $skyInv
} -result {zilk_sky {} {}}

test liberty-6.2 {round trip of sky130 ebufn_2} -body {
    set cell [siCell $skyHeader [dict get $skyCells sky130_fd_sc_hd__ebufn_2]]
    roundTrip [file join $scratch sky_ebufn.lib] $skyHeader zilk_sky $cell
} -result {zilk_sky {} {}}

test liberty-6.3 {round trip of ihp inv_8 without pg_pins} -body {
    roundTrip [file join $scratch ihp_inv.lib] $ihpHeader zilk_ihp $ihpInv
} -result {zilk_ihp {} {}}

test liberty-6.4 {round trip of ihp ebufn_2} -body {
    set cell [siCell $ihpHeader [dict get $ihpCells sg13g2_ebufn_2]]
    roundTrip [file join $scratch ihp_ebufn.lib] $ihpHeader zilk_ihp $cell
} -result {zilk_ihp {} {}}

test liberty-6.5 {a cell without leakage states gets no leakage} -body {
    set cell [siCell $ihpHeader [dict get $ihpCells sg13g2_fill_1]]
    dict set cell cell_leakage_power 0.0
    set file [file join $scratch ihp_fill.lib]
    set result [roundTrip $file $ihpHeader zilk_ihp $cell]
    set channel [open $file]
    set text [read $channel]
    close $channel
    list $result [regexp {leakage_power \(|cell_leakage_power} $text]
} -result {{zilk_ihp {} {}} 0}

test liberty-6.6 {the same SI cell in both kits' units reads back the same} -body {
    # Only the sky130 pg_pins differ; the ihp header has no voltage_map
    set cell $skyInv
    dict set cell pg_pins {}
    set differences {}
    foreach {header name} [list $skyHeader cross_sky $ihpHeader cross_ihp] {
        set file [file join $scratch $name.lib]
        zilk::liberty::write $file $header $name $cell
        set readHeader [zilk::liberty::read_header $file]
        set read [dict get [zilk::liberty::read_cells $file $readHeader zilk_sky130_fd_sc_hd__inv_8] \
            zilk_sky130_fd_sc_hd__inv_8]
        lappend differences [compareCell $readHeader $cell $read]
        lappend raw [dict get [lindex [dict get $read leakage] 0] value]
    }
    list $differences [near [expr {[lindex $raw 1] / [lindex $raw 0]}] 1000.0]
} -result {{{} {}} 1}

test liberty-6.7 {hand figure: 2.5e-12 W is 2.5 in 1pW and 0.0025 in 1nW} -body {
    set cell [dict create name leak_figure area 1.0 pg_pins {} \
        pins {{name A direction input} {name Y direction output function "!A"}} \
        leakage {{when A power 2.5e-12}} cell_leakage_power 2.5e-12]
    set values {}
    foreach {header name} [list $ihpHeader figure_ihp $skyHeader figure_sky] {
        set file [file join $scratch $name.lib]
        zilk::liberty::write $file $header $name $cell
        set channel [open $file]
        set text [read $channel]
        close $channel
        lappend values [regexp -all -inline {value : [^;]*;} $text] \
            [regexp -inline {cell_leakage_power : [^;]*;} $text]
    }
    set values
} -result {{{value : 2.5;}} {{cell_leakage_power : 2.5;}} {{value : 0.0025;}}\
    {{cell_leakage_power : 0.0025;}}}

test liberty-6.8 {written header keeps the shipped units and capacitive_load_unit form} -body {
    set channel [open [file join $scratch sky_inv.lib]]
    set text [read $channel]
    close $channel
    list [string match "/\* zilk liberty test \*/\n*" $text] \
        [regexp -all -inline {(?:leakage_power_unit|current_unit|time_unit) : "[^"]*";} $text] \
        [regexp -inline {capacitive_load_unit \([^)]*\);} $text] \
        [regexp -inline {when : "[^"]*";} $text] [regexp -inline {function : "[^"]*";} $text] \
        [llength [regexp -all -inline {voltage_map} $text]]
} -result {1 {{time_unit : "1ns";} {current_unit : "1mA";} {leakage_power_unit : "1nW";}}\
    {{capacitive_load_unit (1, pf);}} {{when : "A";}} {{function : "(!A)";}} 8}

test liberty-6.9 {ihp library gets no voltage_map} -body {
    set channel [open [file join $scratch ihp_inv.lib]]
    set text [read $channel]
    close $channel
    list [string match *voltage_map* $text] [string match *pg_pin* $text]
} -result {0 0}

test liberty-6.10 {a pg_pin whose voltage is not in the voltage_map is refused} -body {
    set cell $ihpInv
    dict set cell pg_pins {{name VDD pg_type primary_power voltage_name VDD}}
    failure {zilk::liberty::write [file join $scratch refused.lib] $ihpHeader zilk_ihp $cell}
} -result {cell zilk_sg13g2_inv_8: pg_pin VDD uses voltage VDD, which the voltage_map of\
    sg13g2_stdcell_typ_1p20V_25C does not have}

test liberty-6.11 {round trip in a 1pW and ff library} -body {
    set header [zilk::liberty::read_header [caseFile small.lib]]
    set cell $ihpInv
    dict set cell name zilk_small_inv
    roundTrip [file join $scratch small_inv.lib] $header zilk_small $cell
} -result {zilk_small {} {}}

# Written files in OpenSTA and Yosys

proc staRead {file} {
    set script [file join $::scratch read_liberty.sta]
    set channel [open $script w]
    puts $channel "read_liberty {$file}"
    puts $channel {puts "cells read: [llength [get_lib_cells */*]]"}
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    return [list [regexp -all -inline -line {^.*(?:Warning|Error).*$} $output] \
        [regexp -inline {cells read: \d+} $output]]
}

proc yosysRead {file} {
    set output [exec yosys -p "read_liberty -lib $file" 2>@1]
    return [list [regexp -all -inline -nocase -line {^.*(?:warning|error).*$} $output] \
        [regexp -inline {Imported \d+ cell types} $output]]
}

test liberty-7.1 {OpenSTA reads the written sky130 file without a warning} -body {
    staRead [file join $scratch sky_inv.lib]
} -result {{} {{cells read: 1}}}

test liberty-7.2 {OpenSTA reads the written ihp file without a warning} -body {
    staRead [file join $scratch ihp_ebufn.lib]
} -result {{} {{cells read: 1}}}

test liberty-7.3 {OpenSTA reports a broken unit, so the check can fail} -body {
    set channel [open [file join $scratch sky_inv.lib]]
    set text [read $channel]
    close $channel
    set file [file join $scratch broken_unit.lib]
    set channel [open $file w]
    puts -nonewline $channel [string map {"(1, pf)" "(1, qf)"} $text]
    close $channel
    llength [lindex [staRead $file] 0]
} -result 1

test liberty-7.4 {Yosys reads the written files without a warning} -body {
    list [yosysRead [file join $scratch sky_inv.lib]] [yosysRead [file join $scratch ihp_ebufn.lib]]
} -result {{{} {{Imported 1 cell types}}} {{} {{Imported 1 cell types}}}}

file delete -force $scratch
cleanupTests
