package provide zilk::audit 1.0
package require zilk::spec
package require zilk::kits
package require zilk::liberty
package require zilk::lef
package require zilk::netlist
package require zilk::pool
package require zilk::leakage
package require zilk::capacitance
package require zilk::comparison
package require zilk::selfcheck
package require zilk::statistics
package require zilk::storage
package require zilk::sequential
package require zilk::report
package require zilk::mapping
package require zilk::timing
package require zilk::wires

namespace eval ::zilk::audit {}

# Audit some cells of one kit: run, compare, write, gate. Returns the gate
# failures and the parts left out of the written Liberty. NETLIST_FILE and
# LIBERTY_FILE, where given, stand in for the kit's own files.
proc ::zilk::audit::run {kitname cells netlist_file {liberty_file ""}} {
    set kit [::zilk::kits::get $kitname]
    if {![llength $cells]} { set cells [concat [dict get $kit cells] [dict get $kit basis]] }
    set folder [::zilk::kits::build_dir $kit]
    set named [dict get $kit cells]
    set audit_folder [file join $folder audit.new]
    set liberty_folder [file join $folder liberty.new]

    # The run writes into new folders, which take the place of the last
    # run's only once it has finished, so a failed audit leaves those as they were
    file delete -force $audit_folder $liberty_folder
    file mkdir $audit_folder [file join $liberty_folder cells]

    if {$liberty_file ne ""} {
        dict set kit liberty [file normalize $liberty_file]
    }
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header $cells]
    set sizes [::zilk::lef::sizes [dict get $kit lef] $cells]
    set source [expr {$netlist_file eq "" ? [dict get $kit netlist] : [file normalize $netlist_file]}]
    set context [::zilk::kits::run_context $kit]

    # Decks of every cell go to the pool together
    set jobs {}
    set views [dict create]
    set layouts [dict create]
    foreach cell $cells {
        set netlist [::zilk::netlist::read $source $cell]
        set view [::zilk::leakage::view $kit $header [dict get $shipped $cell] $netlist]

        # A netlist with a storage loop is audited as sequential, whatever
        # the shipped Liberty says, and its loops must then give a capture
        if {[llength [::zilk::storage::loops $view]]} {
            dict set view storage [::zilk::storage::analyse $view]
            lassign [::zilk::sequential::jobs $view $context] cell_jobs layout
        } else {
            lassign [::zilk::leakage::jobs $view $context] cell_jobs layout
        }
        dict set views $cell $view
        lappend jobs {*}$cell_jobs
        dict set layouts $cell $layout
    }
    set results [::zilk::pool::run $jobs]

    # A three-state output's capacitance is measured where form A found it Z,
    # so these decks follow the first ones
    set tables [dict create]
    set zcap_jobs {}
    foreach cell $cells {
        set view [dict get $views $cell]
        if {[dict exists $view storage]} {
            set table [::zilk::sequential::table $view [dict get $layouts $cell states] \
                [dict get $results $cell.form_a] $cell.form_a]
        } else {
            set table [::zilk::leakage::table $view [dict get $results $cell.form_a] $cell.form_a]
        }
        dict set tables $cell $table
        lassign [::zilk::capacitance::zcap_jobs $view $table $context] cell_jobs layout
        lappend zcap_jobs {*}$cell_jobs
        dict set layouts $cell zcap $layout
    }
    if {[llength $zcap_jobs]} {
        set results [dict merge $results [::zilk::pool::run $zcap_jobs]]
    }

    # Tables and findings
    set state_rows {}
    set copy_rows {}
    set cap_rows {}
    set agreement_rows {}
    set findings {}
    set disabled_rows {}
    set zcap_rows {}
    set ff_rows {}
    set groups [dict create]
    set comparisons [dict create]
    set caps_of [dict create]
    set copies_of [dict create]
    foreach cell $cells {
        set view [dict get $views $cell]
        set table [dict get $tables $cell]
        if {[dict exists $view storage]} {
            set copies [::zilk::sequential::copies $view [dict get $layouts $cell form_b] $results]
            set group [::zilk::sequential::ff $view $table [dict get $layouts $cell capture] $results]
            dict set groups $cell $group
            lassign [::zilk::sequential::compare_ff $view $group [dict get $shipped $cell]] rows ff_findings
            lappend ff_rows {*}$rows
            lappend findings {*}$ff_findings
        } else {
            set copies [::zilk::leakage::copies $view [dict get $layouts $cell form_b] $results]
            dict set groups $cell ""
        }
        set zcap_layout [dict get $layouts $cell zcap]
        set caps [::zilk::capacitance::pincaps $view [concat [dict get $layouts $cell pincap] $zcap_layout] $results]
        foreach figure [expr {[llength $zcap_layout] ? [::zilk::capacitance::vector_caps $view $zcap_layout $results] : {}}] {
            lappend zcap_rows [list $cell [dict get $figure pin] [::zilk::report::pairs [dict get $figure side]] \
                {*}[lmap kind $::zilk::capacitance::kinds {format %.6g [dict get $figure $kind]}]]
        }
        set comparison [::zilk::comparison::compare $view $table $header [dict get $shipped $cell]]
        set pin_comparison [::zilk::comparison::compare_pincaps $view $header [dict get $shipped $cell] $caps]
        dict set comparisons $cell $comparison
        dict set caps_of $cell $caps
        dict set copies_of $cell $copies
        lappend findings {*}[::zilk::comparison::kind $view [dict get $shipped $cell]] \
            {*}[dict get $comparison findings] {*}[dict get $pin_comparison findings]

        set byindex [dict create]
        foreach item [dict get $comparison compared] {
            dict set byindex [dict get $item index] $item
        }
        foreach row $table {
            set shipped_when ""
            set shipped_power ""
            set error ""
            if {[dict exists $byindex [dict get $row index]]} {
                set item [dict get $byindex [dict get $row index]]
                set shipped_when [dict get $item shipped_when]
                set shipped_power [dict get $item shipped]
                set error [::zilk::report::pct [dict get $item error]]
            }
            set held [expr {[dict exists $row held] ? [dict get $row held] : {}}]
            lappend state_rows [list $cell [dict get $row index] [dict get $row when] \
                [::zilk::report::pairs [dict get $row inputs]] [dict get $view high] \
                [::zilk::report::pairs [dict get $row outputs]] [::zilk::report::pairs [dict get $row volts]] \
                [format %.10g [dict get $row power]] $shipped_when \
                [expr {$shipped_power eq "" ? "" : [format %.10g $shipped_power]}] $error \
                [::zilk::report::pairs [dict get $row levels]] [::zilk::report::pairs [dict get $row currents]] \
                [dict get $row hold] {*}[lmap hold {open high low} {
                    expr {[dict exists $held $hold] ? [format %.10g [dict get $held $hold]] : ""}}] \
                [expr {[dict exists $row stored] ? [dict get $row stored] : ""}]]

            # Disabled states: the output open, held at the supply and at ground
            if {[dict get $row hold] eq "high"} {
                set fields [list $cell [dict get $row when] {*}[lmap hold {open high low} {format %.6g [dict get $held $hold]}] \
                    $shipped_when [expr {$shipped_power eq "" ? "" : [format %.6g $shipped_power]}]]
                foreach hold {open high low} {
                    if {$shipped_power eq ""} {
                        lappend fields ""
                    } else {
                        lappend fields [::zilk::report::pct [::zilk::statistics::error_pct $shipped_power [dict get $held $hold]]]
                    }
                }
                lappend disabled_rows $fields
            }
        }
        foreach copy $copies {
            lappend copy_rows [list $cell [::zilk::report::pairs [dict get $copy inputs]] [dict get $copy hold] \
                [format %.10g [dict get $copy power]] [::zilk::report::pairs [dict get $copy currents]] \
                [::zilk::report::pairs [dict get $copy volts]] \
                [expr {[dict exists $copy stored] ? [dict get $copy stored] : ""}] \
                [expr {[dict exists $copy expect] ? [::zilk::report::pairs [dict get $copy expect]] : ""}]]
        }
        foreach row [dict get $pin_comparison rows] {
            set fields [list $cell [dict get $row pin]]
            foreach edge {rise fall} {
                lappend fields [format %.6g [dict get $row $edge measured]]
            }
            foreach kind [lrange $::zilk::capacitance::kinds 2 end] {
                lappend fields [format %.6g [dict get $caps [dict get $row pin] $kind]]
            }
            foreach edge {rise fall} {
                set figure [dict get $row $edge shipped]
                lappend fields [expr {$figure eq "" ? "" : [format %.6g $figure]}]
            }
            foreach edge {rise fall} {
                lappend fields [dict get $row $edge from]
            }
            foreach edge {rise fall} {
                lappend fields [::zilk::report::pct [dict get $row $edge error]]
            }
            lappend cap_rows $fields
        }
    }
    ::zilk::report::write_csv [file join $audit_folder states.csv] \
        {cell state when inputs supply_v outputs output_volts power_w shipped_when shipped_w error_pct pin_volts pin_currents_a output_hold open_w held_high_w held_low_w stored} $state_rows
    ::zilk::report::write_csv [file join $audit_folder form_b.csv] \
        {cell inputs hold power_w pin_currents_a output_volts stored stored_outputs} $copy_rows
    ::zilk::report::write_csv [file join $audit_folder ff.csv] \
        {cell item derived shipped verdict} $ff_rows
    ::zilk::report::write_csv [file join $audit_folder disabled.csv] \
        {cell when open_w held_high_w held_low_w shipped_when shipped_w open_error_pct held_high_error_pct held_low_error_pct} $disabled_rows
    ::zilk::report::write_csv [file join $audit_folder zcap.csv] \
        [list cell pin inputs {*}[lmap kind $::zilk::capacitance::kinds {string cat $kind _f}]] $zcap_rows
    ::zilk::report::write_csv [file join $audit_folder pincap.csv] \
        [list cell pin {*}[lmap kind $::zilk::capacitance::kinds {string cat $kind _f}] shipped_rise_f shipped_fall_f shipped_rise_from shipped_fall_from rise_error_pct fall_error_pct] $cap_rows
    set made "zilk audit -kit $kitname -cells [join $cells], from [file tail [dict get $kit liberty]] and [file tail $source]"

    # Kit agreement decides which cells keep their leakage groups
    set leftout [dict create]
    foreach cell $cells {
        set comparison [dict get $comparisons $cell]
        set errors [lmap item [dict get $comparison compared] {expr {abs([dict get $item error])}}]
        set agrees [::zilk::comparison::agrees $comparison]
        if {!$agrees} {
            dict set leftout $cell/[dict get $kit corner] [expr {[dict get $comparison median] eq "" ? Inf : [dict get $comparison median]}]
        }
        lappend agreement_rows [list $cell [expr {$cell in $named ? "specification" : "mapping basis"}] \
            [llength $errors] [::zilk::audit::median_text [dict get $comparison median]] \
            [::zilk::spec::get agreement_pct] [expr {$agrees ? "written" : "left out"}]]
    }
    ::zilk::report::write_csv [file join $audit_folder agreement.csv] \
        {cell role states_compared median_error_pct bound_pct leakage} $agreement_rows
    ::zilk::report::findings $audit_folder $kitname [dict get $kit corner] $made $findings $agreement_rows \
        $disabled_rows $zcap_rows $ff_rows

    # Histogram of every compared state
    set errors {}
    foreach cell $cells {
        foreach item [dict get $comparisons $cell compared] {
            lappend errors [list $cell [dict get $item when] [::zilk::report::pct [dict get $item error]]]
        }
    }
    set omitted [lmap cell $cells {expr {[dict exists $leftout $cell/[dict get $kit corner]] ? $cell : [continue]}}]
    ::zilk::report::histogram $audit_folder $kitname [dict get $kit corner] \
        [::zilk::spec::get histogram_edges_pct] $errors $omitted

    # Written Liberty: one library a cell, and all of them in one library
    set comment "Written by zilk from its own ngspice runs ($made). It holds no shipped value."
    set records {}
    set timed [::zilk::timing::measured $kit]
    foreach cell $cells {
        set view [dict get $views $cell]
        set written [expr {![dict exists $leftout $cell/[dict get $kit corner]]}]
        set record [::zilk::audit::liberty_cell $view [dict get $shipped $cell] [dict get $tables $cell] \
            [dict get $comparisons $cell functions] [dict get $caps_of $cell] \
            [::zilk::lef::area [dict get $sizes $cell]] $written [dict get $comparisons $cell three_states] \
            [dict get $groups $cell]]

        # Timing groups of the arcs that the last timing run wrote
        set record [::zilk::timing::attach $record $view $timed [dict get $comparisons $cell functions]]
        dict set record comment $comment
        ::zilk::liberty::write [file join $liberty_folder cells $cell.lib] $header \
            "zilk_${cell}_[dict get $kit corner]" $record
        lappend records $record
    }
    ::zilk::liberty::write_library [file join $liberty_folder [library_name $kit].lib] $header \
        [library_name $kit] $records $comment

    ::zilk::report::install $folder {audit liberty}
    return [list $leftout [dict get $kit corner]]
}

# The dict the Liberty writer takes
proc ::zilk::audit::liberty_cell {view shipped table functions caps area written {conditions {}} {ff ""}} {
    set shipped_pg [dict get $shipped pg_pins]
    set power_pin ""
    set ground_pin ""
    foreach pg $shipped_pg {
        switch -- [dict get $pg pg_type] {
            primary_power { set power_pin [dict get $pg name] }
            primary_ground { set ground_pin [dict get $pg name] }
        }
    }
    set pins {}
    foreach pin [dict get $view inputs] {
        set cap [dict get $caps $pin]
        lappend pins [dict create name $pin direction input capacitance [dict get $cap mean] \
            rise_capacitance [dict get $cap rise] fall_capacitance [dict get $cap fall] \
            function "" three_state "" related_power_pin $power_pin related_ground_pin $ground_pin]
    }
    foreach pin [dict get $view outputs] {
        set entry [dict create name $pin direction output capacitance "" rise_capacitance "" \
            fall_capacitance "" function [dict get $functions $pin] three_state "" \
            related_power_pin $power_pin related_ground_pin $ground_pin]
        if {[dict exists $conditions $pin] && [dict get $conditions $pin] ne ""} {
            set cap [dict get $caps $pin]
            dict set entry three_state [dict get $conditions $pin]
            dict set entry capacitance [dict get $cap mean]
            dict set entry rise_capacitance [dict get $cap rise]
            dict set entry fall_capacitance [dict get $cap fall]
        }
        lappend pins $entry
    }
    set leakage {}
    set total ""
    if {$written} {
        foreach row $table {
            lappend leakage [dict create when [dict get $row when] power [dict get $row power]]
        }
        set total [::zilk::statistics::mean [lmap row $table {dict get $row power}]]
    }
    return [dict create name [dict get $view cell] area $area pg_pins $shipped_pg pins $pins \
        leakage $leakage cell_leakage_power $total ff $ff]
}

proc ::zilk::audit::library_name {kit} {
    return "zilk_[dict get $kit name]_[dict get $kit corner]"
}

# The gates, from what the audit wrote: its tables and the written Liberty
proc ::zilk::audit::check {kitname} {
    set kit [::zilk::kits::get $kitname]
    set folder [::zilk::kits::build_dir $kit]
    set audit_folder [file join $folder audit]
    set liberty_folder [file join $folder liberty]
    set corner [dict get $kit corner]

    set agreement [::zilk::report::read_csv [file join $audit_folder agreement.csv]]
    set states [::zilk::report::read_csv [file join $audit_folder states.csv]]
    set fresh [::zilk::report::read_csv [file join $audit_folder form_b.csv]]
    set ff_rows [::zilk::report::read_csv [file join $audit_folder ff.csv]]
    set cells [lmap row $agreement {dict get $row cell}]
    if {![llength $cells]} {
        error "[file join $audit_folder agreement.csv]: no audited cell" {} {ZILK CHECK}
    }
    set sizes [::zilk::lef::sizes [dict get $kit lef] $cells]
    set library [file join $liberty_folder [library_name $kit].lib]

    set gates {}
    set leftout [dict create]
    set derived [dict create]
    set written_errors {}
    set all_errors {}
    foreach row $agreement {
        set cell [dict get $row cell]
        set rows [lmap state $states {expr {[dict get $state cell] eq $cell ? $state : [continue]}}]
        set copies [lmap copy $fresh {expr {[dict get $copy cell] eq $cell ? [dict create \
            inputs [::zilk::report::unpairs [dict get $copy inputs]] hold [dict get $copy hold] \
            power [dict get $copy power_w] currents [::zilk::report::unpairs [dict get $copy pin_currents_a]] \
            volts [::zilk::report::unpairs [dict get $copy output_volts]] stored [dict get $copy stored] \
            expect [::zilk::report::unpairs [dict get $copy stored_outputs]]] : [continue]}}]
        if {![llength $rows] || ![llength $copies]} {
            error "$audit_folder: $cell has no rows in states.csv or form_b.csv" {} {ZILK CHECK}
        }
        set inputs [dict keys [dict get [lindex $copies 0] inputs]]
        set outputs [dict keys [::zilk::report::unpairs [dict get [lindex $rows 0] outputs]]]
        set high [dict get [lindex $rows 0] supply_v]

        # Form B's own three-state outputs: those its held copies meter
        set tristate {}
        foreach copy $copies {
            if {[dict get $copy hold] eq "open"} continue
            foreach pin $outputs {
                if {[dict exists $copy currents $pin] && $pin ni $tristate} { lappend tristate $pin }
            }
        }
        set view [dict create cell $cell inputs $inputs outputs $outputs tristate $tristate high $high]

        # A storage cell: its rows carry the stored bit, and its derived
        # ff group stands in ff.csv
        set sequential [expr {[lsearch -exact [lmap state $rows {dict get $state stored}] ""] < 0}]
        set group ""
        if {$sequential} {
            set group [::zilk::audit::ff_group $cell $ff_rows]
            dict set view ff $group
            dict set view when_names [concat $inputs $outputs]
        }

        # Fresh runs: every label parsed on its own, against form B
        set labelled [lmap state $rows {
            set label [dict create when [dict get $state when] power [dict get $state power_w] \
                outputs [::zilk::report::unpairs [dict get $state outputs]]]
            if {[dict get $state output_hold] eq "high"} {
                dict set label held [dict create open [dict get $state open_w] low [dict get $state held_low_w]]
            }
            set label
        }]
        set gate [expr {$sequential ? "::zilk::sequential::fresh_run_gate" : "::zilk::selfcheck::fresh_run_gate"}]
        foreach result [$gate $view $labelled $copies] {
            lappend gates [list fresh-runs "$cell [dict get $result when]" [dict get $result pass] \
                "audit [::zilk::report::pw [dict get $result audit]] pW, form B [::zilk::report::pw [dict get $result fresh]] pW, bound [::zilk::report::pw [dict get $result bound]] pW[expr {[dict get $result note] eq "" ? "" : "; [dict get $result note]"}]"]
        }

        # Kit agreement, again from the table
        set errors {}
        foreach state $rows {
            # from the full figures, not the rounded error column
            if {[dict get $state shipped_w] ne ""} {
                lappend errors [expr {abs([::zilk::statistics::error_pct [dict get $state shipped_w] [dict get $state power_w]])}]
            }
        }
        set median [expr {[llength $errors] ? [::zilk::statistics::median $errors] : ""}]
        set agrees [::zilk::comparison::agrees [dict create median $median]]
        lappend all_errors {*}$errors
        if {$agrees} {
            lappend written_errors {*}$errors
        } else {
            dict set leftout $cell/$corner [expr {$median eq "" ? Inf : $median}]
        }
        set decided [expr {[dict get $row leakage] eq "written"}]
        if {$decided != $agrees} {
            lappend gates [list kit-agreement $cell 0 "agreement.csv says [dict get $row leakage], the states give median [::zilk::audit::median_text $median] %"]
        } else {
            lappend gates [list kit-agreement $cell [expr {$agrees ? 1 : "leftout"}] \
                "median error [::zilk::audit::median_text $median] % of [llength $errors] states, bound [::zilk::spec::get agreement_pct] %"]
        }

        # Read-back of the written Liberty
        set table [lmap state $rows {dict create inputs [::zilk::report::unpairs [dict get $state inputs]] \
            outputs [::zilk::report::unpairs [dict get $state outputs]]}]
        if {$sequential} {
            set functions [dict get $group functions]
            set conditions {}
        } else {
            set functions [::zilk::leakage::functions $view $table]
            set conditions [::zilk::leakage::three_states $view $table]
        }
        dict set derived $cell [dict create inputs $inputs functions $functions]
        foreach path [list [file join $liberty_folder cells $cell.lib] $library] \
                subject [list $cell "$cell in [file tail $library]"] {
            set problems [::zilk::selfcheck::readback $path $view \
                [file join $audit_folder states.csv] [file join $audit_folder pincap.csv] \
                $functions [::zilk::lef::area [dict get $sizes $cell]] $decided $conditions]
            foreach problem $problems {
                lappend gates [list readback $subject 0 $problem]
            }
            if {![llength $problems]} {
                lappend gates [list readback $subject 1 "every written value equals the audit table"]
            }
        }
    }

    # The whole library holds each audited cell once, and no other
    set held [::zilk::liberty::cell_names $library]
    set problems [::zilk::selfcheck::library_cells $held $cells]
    foreach problem $problems {
        lappend gates [list readback [file tail $library] 0 $problem]
    }
    if {![llength $problems]} {
        lappend gates [list readback [file tail $library] 1 "[llength $held] cells, each audited and given once"]
    }

    # The test design mapped onto the whole library, and proved
    set runs [file join [file dirname $folder] runs mapping-[file tail $folder]]
    lassign [::zilk::mapping::gate $library [::zilk::mapping::kit $kitname] $runs \
        [file join $audit_folder mapping.csv]] verdict detail
    lappend gates [list mapping $kitname $verdict $detail]

    # Timing tables, their written groups and the timed path
    lassign [::zilk::timing::check $kitname $derived] timing_gates arcs_leftout
    lappend gates {*}$timing_gates

    # Lone wires: slew-bounded lengths and the ladder
    lassign [::zilk::wires::check $kitname] wire_gates wires_missed
    lappend gates {*}$wire_gates

    set kit_median [::zilk::comparison::kit_median $written_errors]
    if {[dict get $kit_median pass] eq "na"} {
        lappend gates [list kit-median "$kitname written states" na "not judged: no written states, every audited cell was left out"]
    } else {
        lappend gates [list kit-median "$kitname written states" [dict get $kit_median pass] \
            "median error [format %.1f [dict get $kit_median median]] % of [llength $written_errors] states, bound [::zilk::spec::get agreement_pct] %"]
    }
    if {[llength $all_errors]} {
        lappend gates [list all-states "$kitname" na \
            "median error [format %.1f [::zilk::statistics::median $all_errors]] % over all [llength $all_errors] compared states (reported, not gated)"]
    }

    set failures {}
    set gate_rows {}
    foreach gate $gates {
        lassign $gate name subject verdict detail
        set word [dict get {1 pass 0 FAIL na n/a leftout {left out}} $verdict]
        lappend gate_rows [list $name $subject $word $detail]
        puts "$kitname $corner $name $subject: $word ($detail)"
        if {$verdict eq "0"} { lappend failures "$name $subject" }
    }
    ::zilk::report::write_csv [file join $audit_folder gates.csv] {gate subject verdict detail} $gate_rows
    return [list $failures $leftout $corner $arcs_leftout $wires_missed]
}

# The derived ff group of CELL and its output functions from ff.csv
proc ::zilk::audit::ff_group {cell rows} {
    set group [dict create variables {IQ IQN} functions {}]
    foreach row $rows {
        if {[dict get $row cell] ne $cell} continue
        set item [dict get $row item]
        if {[regexp {^(\S+) function$} $item -> pin]} {
            dict set group functions $pin [dict get $row derived]
        } else {
            dict set group $item [dict get $row derived]
        }
    }
    foreach item {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
        if {![dict exists $group $item]} {
            error "ff.csv has no $item for $cell" {} {ZILK CHECK}
        }
    }
    if {![dict size [dict get $group functions]]} {
        error "ff.csv has no output function for $cell" {} {ZILK CHECK}
    }
    return $group
}

proc ::zilk::audit::median_text {median} {
    return [expr {$median eq "" ? "" : [format %.1f $median]}]
}

