package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
foreach stage {kits netlist models cache deck} { package require zilk::$stage }

set cases [file join $here cases models]

proc kit {folder {section typical}} {
    return [dict create name nokit models [dict create file [file join $folder section.lib] section $section] \
        env {} sourcepath {} spiceinit ""]
}

proc devices {cell} {
    ::zilk::models::devices [::zilk::netlist::read [file join $::cases cells.spice] $cell]
}

proc kept_files {folder cell {section typical}} {
    set chosen [::zilk::models::select [kit $folder $section] $cell [devices $cell]]
    lmap path [dict get $chosen files] {file tail $path}
}

proc written {folder cell {section typical}} {
    set text [::zilk::models::text [kit $folder $section] $cell [devices $cell]]
    lmap line [split $text \n] {
        expr {[regexp {^\.include "(.*)"$} $line -> path] ? [file tail $path] : [continue]}
    }
}

# A copy of the case folder, so that a test can change one of its files
set scratch [file join [temporaryDirectory] copies]
file delete -force $scratch
proc copy_cases {} {
    set folder [file join $::scratch [incr ::copies]]
    file mkdir $folder
    foreach path [glob -directory $::cases *] {
        file copy -force $path $folder
    }
    return $folder
}

proc append_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

# Selection
test models-1 {an inverter keeps the parameter file and its two device files, in the section's order} {
    written $cases zilk_inv
} {params.spice nmos.spice pmos.spice}
test models-2 {the section's own parameter lines come first} {
    set lines [split [::zilk::models::text [kit $cases] zilk_inv [devices zilk_inv]] \n]
    list [string match "* models: section typical of *section.lib, 3 of 7 files by need" [lindex $lines 0]] [lindex $lines 1]
} {1 {.param zilk_corner_shift=0}}
test models-3 {a device defined only in the last file keeps that file} {
    written $cases zilk_late_inv
} {params.spice pmos.spice late.spice}
test models-4 {a binned model is found under its name without the bin number} {
    set index [::zilk::models::index [kit $cases]]
    list [dict exists $index devices zilk_late_model] [dict exists $index devices zilk_late_model.1]
} {1 1}
test models-5 {a file included inside a subcircuit comes with it and is not written on its own} {
    list [written $cases zilk_wrapped_inv] [kept_files $cases zilk_wrapped_inv]
} {{params.spice pmos.spice wrapped.spice} {params.spice pmos.spice wrapped.spice wrapped_model.spice}}
test models-6 {a file no cell device needs is dropped} {
    expr {"resistor.spice" in [kept_files $cases zilk_inv] || "late.spice" in [kept_files $cases zilk_inv]}
} 0

# Errors
test models-7 {a device that no file defines fails and names the device and the cell} -body {
    written $cases zilk_missing_inv
} -returnCodes error -match glob -result {zilk_missing_inv: device zilk_nosuchfet (netlist line *) is defined by no file of section typical of *section.lib}
test models-8 {a parameter used by a kept file and defined nowhere fails and names it} -body {
    written $cases zilk_undefined_inv undefined
} -returnCodes error -match glob -result {zilk_undefined_inv: parameter zilk_nowhere, used at *undefined.spice line 2, is defined by no kept file of section undefined of *}
test models-9 {the same device without the undefined parameter's file needs nothing undefined} {
    written $cases zilk_inv
} {params.spice nmos.spice pmos.spice}
test models-10 {a missing section fails} -body {
    written $cases zilk_inv nosuch
} -returnCodes error -match glob -result {*section.lib: no section nosuch}
test models-11 {a garbled section name fails} -body {
    written $cases zilk_inv "typ ical"
} -returnCodes error -result {model section name "typ ical" is not a section name}
test models-12 {an empty section name fails} -body {
    written $cases zilk_inv ""
} -returnCodes error -result {model section name "" is not a section name}
test models-13 {a section without .endl fails} -body {
    written $cases zilk_inv open
} -returnCodes error -match glob -result {*section.lib: section open has no .endl}
test models-14 {a dropped file's global option that no kept file holds fails} -body {
    written $cases zilk_inv options
} -returnCodes error -match glob -result {zilk_inv: ".option scale=1.0u" at *option.spice line 2 is in a file that the deck drops, and in no kept file}
test models-15 {the same option in a kept file lets the dropped one go} {
    set folder [copy_cases]
    append_line [file join $folder params.spice] ".option scale=1.0u"
    written $folder zilk_inv options
} {params.spice nmos.spice pmos.spice}
test models-16 {an include that is not there fails with its line} -body {
    set folder [copy_cases]
    file delete [file join $folder late.spice]
    written $folder zilk_inv
} -returnCodes error -match glob -result {*section.lib line 9: file "late.spice" was not found}
test models-17 {an unknown statement in a section file fails} -body {
    set folder [copy_cases]
    append_line [file join $folder late.spice] ".csparam zilk_late=1"
    written $folder zilk_inv
} -returnCodes error -match glob -result {*late.spice line 7: statement .csparam is not read by the model index}
test models-18 {a subcircuit without .ends fails} -body {
    set folder [copy_cases]
    append_line [file join $folder resistor.spice] ".subckt zilk_open a b"
    written $folder zilk_inv
} -returnCodes error -match glob -result {*resistor.spice: .subckt without .ends}

# Cache key
proc key {folder cell} {
    set kit [kit $folder]
    ::zilk::cache::key "* key test\n[::zilk::models::text $kit $cell [devices $cell]]\n.end\n" $kit
}
test models-19 {the key changes when a kept file changes} {
    set folder [copy_cases]
    set before [key $folder zilk_inv]
    append_line [file join $folder nmos.spice] "* changed"
    expr {[key $folder zilk_inv] ne $before}
} 1
test models-20 {the key stays when a dropped file changes} {
    set folder [copy_cases]
    set before [key $folder zilk_inv]
    append_line [file join $folder resistor.spice] "* changed"
    append_line [file join $folder late.spice] "* changed"
    expr {[key $folder zilk_inv] eq $before}
} 1
test models-21 {the key changes when a file included inside a kept subcircuit changes} {
    set folder [copy_cases]
    set before [key $folder zilk_wrapped_inv]
    append_line [file join $folder wrapped_model.spice] "* changed"
    expr {[key $folder zilk_wrapped_inv] ne $before}
} 1
test models-22 {the cache reaches exactly the kept files} {
    set kit [kit $cases]
    set text [::zilk::models::text $kit zilk_wrapped_inv [devices zilk_wrapped_inv]]
    lsort [lmap path [::zilk::cache::files "* reach\n$text\n" $kit] {file tail $path}]
} {params.spice pmos.spice wrapped.spice wrapped_model.spice}

# Parsing
test models-23 {expression names exclude functions, numbers and node voltages} {
    lsort [lmap use [::zilk::models::Uses [list {'sqrt(a*1e-6)+b*v(g,s)+2u*c_d'}] f 1] {lindex $use 0}]
} {a b c_d}
test models-24 {assignments are told from comparisons} {
    lindex [::zilk::models::Values {x = 'a==b ? c : d' y=e<=f}] 0
} {x y}

# Kits
test models-25 {sky130 inv_8 keeps the continuous FET files and no legacy file} {
    set kit [::zilk::kits::get sky130]
    set netlist [::zilk::netlist::read [dict get $kit netlist] sky130_fd_sc_hd__inv_8]
    set files [dict get [::zilk::models::select $kit sky130_fd_sc_hd__inv_8 [::zilk::models::devices $netlist]] files]
    list [expr {[llength [lsearch -all $files */continuous/*]] == [llength $files]}] \
        [expr {[lsearch $files */models_fet.spice] >= 0}]
} {1 1}
test models-26 {sky130 sdfxtp_1 also keeps the file that defines its special nfet} {
    set kit [::zilk::kits::get sky130]
    set netlist [::zilk::netlist::read [dict get $kit netlist] sky130_fd_sc_hd__sdfxtp_1]
    set files [dict get [::zilk::models::select $kit sky130_fd_sc_hd__sdfxtp_1 [::zilk::models::devices $netlist]] files]
    expr {[lsearch $files */sky130_fd_pr__special_nfet_01v8__tt.pm3.spice] >= 0}
} 1
test models-27 {a kit record without a model section fails} -body {
    ::zilk::models::index [dict create models [dict create file [file join $cases section.lib]] env {} sourcepath {}]
} -returnCodes error -result {kit record's models have no section}

# Agreement of the second simulation
test models-28 {a current just inside the bound agrees, in either sense} {
    lassign [::zilk::models::agreement {i_vdd i_vss} {i_vdd 1.00009e-9 i_vss -0.99991e-9} {i_vdd 1e-9 i_vss -1e-9}] rows misses
    set misses
} {}
test models-29 {a current just past the bound misses, kept above or below the whole section} {
    lassign [::zilk::models::agreement {i_vdd i_vss} {i_vdd 1.00011e-9 i_vss -1e-9} {i_vdd 1e-9 i_vss -1.00011e-9}] rows misses
    list $misses [format %.4f [lindex $rows 0 3]] [format %.4f [lindex $rows 1 3]]
} {{i_vdd i_vss} 0.0110 0.0110}
test models-30 {a current where the whole section gives zero misses} {
    lindex [::zilk::models::agreement {i_vdd} {i_vdd 1e-15} {i_vdd 0}] 1
} {i_vdd}
test models-31 {a missing result fails} -body {
    ::zilk::models::agreement {i_vdd i_vss} {i_vdd 1e-9} {i_vdd 1e-9 i_vss 1e-9}
} -returnCodes error -result {no kept result for i_vss}
test models-32 {a garbled result fails} -body {
    ::zilk::models::agreement {i_vdd} {i_vdd 1e-9} {i_vdd 1e-9x}
} -returnCodes error -result {whole result i_vdd is "1e-9x", not a number}
test models-33 {one cell for each device kind, the first that uses it} {
    set netlists [dict create]
    foreach cell {zilk_inv zilk_late_inv zilk_wrapped_inv} {
        dict set netlists $cell [::zilk::netlist::read [file join $cases cells.spice] $cell]
    }
    ::zilk::models::kind_cells {zilk_inv zilk_late_inv zilk_wrapped_inv} $netlists
} {{zilk_inv {zilk_nfet zilk_pfet}} {zilk_late_inv zilk_late_nfet} {zilk_wrapped_inv zilk_wrapped_nfet}}

test models-34 {one reference statement: quoted, with a section, with a comment, and a section opener} {
    list [::zilk::cache::reference {.include "a b.spice"}] \
        [::zilk::cache::reference {.LIB 'models.lib' mos_tt}] \
        [::zilk::cache::reference {.inc nmos.spice $ the n-channel device}] \
        [::zilk::cache::reference {.lib typical}] \
        [::zilk::cache::reference {.param x=1}]
} {{.include {a b.spice} {}} {.lib models.lib mos_tt} {.include nmos.spice {}} {} {}}
test models-35 {an include with words after the file name fails} -body {
    set folder [copy_cases]
    set channel [open [file join $folder section.lib] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder section.lib] w]
    puts -nonewline $channel [string map {".include late.spice" ".include late.spice extra"} $text]
    close $channel
    written $folder zilk_inv
} -returnCodes error -match glob -result {*section.lib line 9: ".include late.spice extra" has words after the file name}

file delete -force $scratch
cleanupTests
