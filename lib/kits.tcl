package provide zilk::kits 1.0

namespace eval ::zilk::kits {
    variable records [dict create]
}

proc ::zilk::kits::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set" {} {ZILK KIT}
    }
    return $::env(PDK_ROOT)
}

# sky130_fd_sc_hd at tt_025C_1v80
dict set ::zilk::kits::records sky130 {
    library sky130_fd_sc_hd
    corner tt_025C_1v80
    signoff_kit sky130hd
    liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    netlist sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    techlef sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    rcxrules {PDK_ROOT sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre}
    models {file sky130A/libs.tech/combined/sky130.lib.spice section tt}
    spiceinit sky130A/libs.tech/combined/spinit
    env {}
    sourcepath {}
    supplies {}
    cells {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__o2bb2ai_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_4
        sky130_fd_sc_hd__sdfxtp_1}
    basis {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1}
    timed {sky130_fd_sc_hd__inv_8}
}

# sg13g2_stdcell at typ_1p20V_25C. Its Liberty has no pg_pin groups, so the
# supplies come from here: VDD at the corner's voltage and VSS at 0.
dict set ::zilk::kits::records ihp-sg13g2 {
    library sg13g2_stdcell
    corner typ_1p20V_25C
    signoff_kit ihp-sg13g2
    liberty ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    netlist ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    lef ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    techlef ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    rcxrules {FLOW_HOME platforms/ihp-sg13g2/IHP_rcx_patterns.rules}
    models {file ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib section mos_tt}
    spiceinit ihp-sg13g2/libs.tech/ngspice/.spiceinit
    env {PDK ihp-sg13g2}
    sourcepath {ihp-sg13g2/libs.tech/ngspice/models}
    supplies {VDD {pg_type primary_power level vdd} VSS {pg_type primary_ground level 0}}
    cells {sg13g2_inv_8 sg13g2_xnor2_1 sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_ebufn_2 sg13g2_sdfbbp_1}
    basis {sg13g2_buf_1 sg13g2_nand2_1}
    timed {sg13g2_inv_8}
}

proc ::zilk::kits::names {} {
    variable records
    return [dict keys $records]
}

# A kit record with every path made absolute and checked
proc ::zilk::kits::get {name} {
    variable records
    if {![dict exists $records $name]} {
        error "unknown kit \"$name\" (known: [join [names] {, }])" {} {ZILK KIT}
    }
    set root [pdk_root]
    set record [dict get $records $name]
    dict set record name $name
    foreach key {liberty netlist lef techlef spiceinit} {
        dict set record $key [file join $root [dict get $record $key]]
    }
    dict set record models file [file join $root [dict get $record models file]]
    set folders {}
    foreach folder [dict get $record sourcepath] {
        lappend folders [file join $root $folder]
    }
    dict set record sourcepath $folders

    # The OpenRCX rules may sit outside the PDK. Without their variable the
    # record keeps the path unresolved, and only rcx_rules fails on it.
    lassign [dict get $record rcxrules] home path
    if {[info exists ::env($home)] && $::env($home) ne ""} {
        dict set record rcxrules [file join $::env($home) $path]
    } else {
        dict set record rcxrules "\$$home/$path"
    }

    foreach key {liberty netlist lef techlef spiceinit} {
        set path [dict get $record $key]
        if {![file readable $path]} {
            error "kit $name: $key file $path is not readable" {} {ZILK KIT}
        }
    }
    if {![file readable [dict get $record models file]]} {
        error "kit $name: model file [dict get $record models file] is not readable" {} {ZILK KIT}
    }
    return $record
}

# The checked path of the kit's OpenRCX rules
proc ::zilk::kits::rcx_rules {record} {
    set path [dict get $record rcxrules]
    if {[regexp {^\$([A-Za-z_][A-Za-z0-9_]*)/} $path -> home]} {
        error "kit [dict get $record name]: $home is not set, so its OpenRCX rules $path cannot be found" {} {ZILK KIT}
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "kit [dict get $record name]: OpenRCX rules $path are not readable" {} {ZILK KIT}
    }
    return $path
}

# What the job pool needs to run and hash a deck of this kit
proc ::zilk::kits::run_context {record} {
    return [dict create \
        spiceinit [dict get $record spiceinit] \
        env [dict get $record env] \
        sourcepath [dict get $record sourcepath]]
}

proc ::zilk::kits::build_dir {record} {
    return [file join build "[dict get $record name]-[dict get $record corner]"]
}
