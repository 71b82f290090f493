package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {spec kits netlist liberty models deck leakage pool} { package require zilk::$stage }

::zilk::pool::configure -jobs 2 -root [file join [temporaryDirectory] build] -cache $::zilk::test::cache -progress 0

# One state of one cell for each device kind of the kit record, with the
# kept model files and with the whole section
proc second_simulation {kitname} {
    set kit [::zilk::kits::get $kitname]
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set cells [concat [dict get $kit cells] [dict get $kit basis]]
    set netlists [dict create]
    foreach cell $cells {
        dict set netlists $cell [::zilk::netlist::read [dict get $kit netlist] $cell]
    }
    set options [::zilk::spec::get leakage_options]
    set context [::zilk::kits::run_context $kit]
    set rows {}
    set misses {}
    set kinds {}
    foreach pick [::zilk::models::kind_cells $cells $netlists] {
        lassign $pick cell new
        lappend kinds {*}$new
        set shipped [dict get [::zilk::liberty::read_cells [dict get $kit liberty] $header [list $cell]] $cell]
        set view [::zilk::leakage::view $kit $header $shipped [dict get $netlists $cell]]
        set state [lindex [::zilk::leakage::states $view] 0]
        lassign [::zilk::deck::leakage_a $view [list $state] $options] kept expects
        lassign [::zilk::deck::leakage_a [dict replace $view models [::zilk::deck::models_line $kit]] \
            [list $state] $options] whole
        if {[string first ".lib \"" $kept] >= 0 || [string first ".lib \"" $whole] < 0} {
            error "$cell: the kept deck must include files and the whole deck the section"
        }
        set results [::zilk::pool::run [list \
            [dict create name $cell.kept deck $kept expects $expects kit $context] \
            [dict create name $cell.whole deck $whole expects $expects kit $context]]]
        set supplies [lmap name $expects {
            expr {[regexp {^s0_i_(.*)$} $name -> pin] && [dict exists $view supplies [string toupper $pin]] ? $name : [continue]}
        }]
        if {![llength $supplies]} {
            error "$cell: no supply current among $expects"
        }
        lassign [::zilk::models::agreement $supplies [dict get $results $cell.kept] [dict get $results $cell.whole]] cell_rows cell_misses
        foreach row $cell_rows { lappend rows [list $cell {*}$row] }
        lappend misses {*}[lmap name $cell_misses {string cat $cell/$name}]
    }
    return [list [lsort $kinds] $rows $misses]
}

test modelsrun-1 {sky130: every device kind gives the same supply currents with the kept files} {
    lassign [second_simulation sky130] kinds rows misses
    foreach row $rows { puts [format "  %-28s %-12s %14.7g %14.7g %+.2g %%" {*}$row] }
    list $kinds [llength $rows] $misses
} {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8} 8 {}}
test modelsrun-2 {ihp-sg13g2: every device kind gives the same supply currents with the kept files} {
    lassign [second_simulation ihp-sg13g2] kinds rows misses
    foreach row $rows { puts [format "  %-28s %-12s %14.7g %14.7g %+.2g %%" {*}$row] }
    list $kinds [llength $rows] $misses
} {{sg13_lv_nmos sg13_lv_pmos} 2 {}}

cleanupTests
