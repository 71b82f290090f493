package provide zilk::mapping 1.0
package require zilk::spec
package require zilk::liberty
package require zilk::report
package require json

namespace eval ::zilk::mapping {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable command yosys
    variable cases [file join $root tests cases mapping]
    variable design [file join $cases mapping_design.v]
    variable top mapping_design
    variable models [file join $cases models.v]

    # Cells the design instantiates on each kit, and the file that does it
    variable kits [dict create \
        sky130 [dict create verilog [file join $cases instances_sky130.v] \
            cells {sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfxtp_1}] \
        ihp-sg13g2 [dict create verilog [file join $cases instances_ihp-sg13g2.v] \
            cells {sg13g2_ebufn_2 sg13g2_sdfbbp_1}]]

    # Any such word in Yosys's log or output fails the run, ABC's lines included
    variable alarm $::zilk::report::alarm
}

# The instantiated cells of kit NAME, for map and gate
proc ::zilk::mapping::kit {name} {
    variable kits
    if {![dict exists $kits $name]} {
        error "the mapping gate has no instantiated cells for kit $name (it has them for [join [dict keys $kits] { and }])" \
            {} {ZILK MAPPING KIT}
    }
    return [dict get $kits $name]
}

# Maps the design onto LIBRARY in FOLDER, with the cells of KIT instantiated.
# Returns the netlist, the instance count of each cell it uses, and the
# cells kept from ABC with the reason.
proc ::zilk::mapping::map {library kit folder {design ""} {top ""}} {
    if {$design eq ""} { set design $::zilk::mapping::design }
    if {$top eq ""} { set top $::zilk::mapping::top }
    set library [file normalize $library]
    set design [file normalize $design]
    set placed [file normalize [dict get $kit verilog]]
    Readable $library library
    Readable $design design
    Readable $placed "instantiated cells"

    set header [::zilk::liberty::read_header $library]
    set held [::zilk::liberty::cell_names $library]
    foreach name [dict get $kit cells] {
        if {$name ni $held} {
            error "mapping onto $library: the design instantiates $name, which [file tail $library] does not define" \
                {} {ZILK MAPPING CELL}
        }
    }

    # ABC skips a cell with more than one output and warns about it, and it
    # skips a three-state cell or a flip-flop without a word. We keep all
    # three kinds from it and report them.
    set skipped [dict create]
    dict for {name cell} [::zilk::liberty::read_cells $library $header $held] {
        set outputs [lmap pin [dict get $cell pins] {expr {[dict get $pin direction] eq "output" ? $pin : [continue]}}]
        if {[dict get $cell ff] ne ""} {
            dict set skipped $name "flip-flop"
        } elseif {[llength $outputs] > 1} {
            dict set skipped $name "more than one output"
        } elseif {[llength [lmap pin $outputs {expr {[dict get $pin three_state] ne "" ? 1 : [continue]}}]]} {
            dict set skipped $name "three-state output"
        }
    }

    set folder [file normalize $folder]
    set netlist [file join $folder netlist.v]
    set json [file join $folder netlist.json]
    set run [Run map.tcl $folder [dict create ZILK_DESIGN $design ZILK_PLACED $placed ZILK_TOP $top \
        ZILK_LIBERTY $library ZILK_DONT_USE [dict keys $skipped] ZILK_NETLIST $netlist ZILK_JSON $json]]
    set problems [dict get $run problems]
    set cells {}
    set outputs 0
    if {![llength $problems]} {
        lassign [Netlist $json $top] cells outputs
        dict for {type count} $cells {
            if {$type ni $held} {
                lappend problems "the mapped netlist holds $count of $type, which [file tail $library] does not define"
            }
        }
        foreach name [dict get $kit cells] {
            if {![dict exists $cells $name]} {
                lappend problems "the mapped netlist holds no $name, which [file tail $placed] should instantiate"
            }
        }
    }
    if {[llength $problems]} {
        error "mapping onto $library: [join $problems {; }]" {} {ZILK MAPPING MAP}
    }
    return [dict create design $design top $top placed $placed instantiated [dict get $kit cells] \
        netlist $netlist json $json library $library cells $cells outputs $outputs skipped $skipped \
        seconds [dict get $run seconds]]
}

# Proves the netlist of MAPPED equal to its design, with every cell built
# from its function in LIBRARY and every instantiated cell on the design's
# side from its reference model. A floating output is taken as 0 in one
# proof and as 1 in a second, so together they tell it from a driven one.
# Returns the count of proven $equiv cells and the run time of each proof.
proc ::zilk::mapping::prove {mapped library folder} {
    variable models
    set library [file normalize $library]
    Readable $library library
    Readable [dict get $mapped netlist] "mapped netlist"
    Readable $models "reference models"
    set held [::zilk::liberty::cell_names $library]
    set lacking {}
    dict for {type count} [dict get $mapped cells] {
        if {$type ni $held} { lappend lacking $type }
    }
    if {[llength $lacking]} {
        error "proof against $library: the mapped netlist holds [join $lacking {, }], which the library does not define" \
            {} {ZILK MAPPING CELL}
    }

    # One folder a proof, under FOLDER emptied first
    if {$folder eq "" || [file normalize $folder] eq [file normalize .]} {
        error "no run folder for yosys" {} {ZILK MAPPING FOLDER}
    }
    set folder [file normalize $folder]
    file delete -force $folder

    set problems {}
    set proven {}
    set seconds {}
    foreach float {0 1} {
        set run [Run prove.tcl [file join $folder z$float] [dict create \
            ZILK_DESIGN [dict get $mapped design] ZILK_PLACED [dict get $mapped placed] ZILK_MODELS $models \
            ZILK_TOP [dict get $mapped top] ZILK_LIBERTY $library ZILK_NETLIST [dict get $mapped netlist] \
            ZILK_FLOAT $float ZILK_STEPS [::zilk::spec::get mapping_steps]]]
        set text [dict get $run text]
        foreach problem [concat [dict get $run problems] [proof_problems $text [dict get $mapped outputs]]] {
            lappend problems "z taken as $float: $problem"
        }
        set count 0
        regexp {Found (\d+) \$equiv cells in equiv:} $text -> count
        lappend proven $count
        lappend seconds [dict get $run seconds]
    }
    if {[llength $problems]} {
        error "proof against $library: [join $problems {; }]" {} {ZILK MAPPING PROOF}
    }
    return [dict create proven $proven seconds $seconds]
}

# What keeps the log of equiv_status from being a complete proof of every
# output bit
proc ::zilk::mapping::proof_problems {text outputs} {
    if {![regexp {Found (\d+) \$equiv cells in equiv:[ \t]*\n[ \t]*Of those cells (\d+) are proven and (\d+) are unproven\.} \
            $text -> found proven unproven]} {
        return [list "no equiv_status count in the log"]
    }
    set problems {}
    foreach line [regexp -all -inline -line {^\s*Unproven \$equiv .*$} $text] {
        lappend problems "\"[string trim $line]\""
    }
    if {$unproven > 0 || $proven != $found} {
        lappend problems "$unproven of $found \$equiv cells unproven"
    }
    if {$found < $outputs} {
        lappend problems "$found \$equiv cells for $outputs output bits"
    }
    return $problems
}

# The mapping gate of one library, with the instantiated cells of KIT: map,
# prove, and write the instance counts
proc ::zilk::mapping::gate {library kit runs table} {
    file delete -force $table
    try {
        set mapped [map $library $kit [file join $runs map]]
        set cells [dict get $mapped cells]
        set rows [lmap name [::zilk::liberty::cell_names $library] {
            list $name [expr {[dict exists $cells $name] ? [dict get $cells $name] : 0}]
        }]
        ::zilk::report::write_csv $table {cell instances} $rows
        set proof [prove $mapped $library [file join $runs prove]]
    } on error {message} {
        return [list 0 $message]
    }

    set skipped [dict get $mapped skipped]
    set used {}
    foreach {name count} [lsort -stride 2 -index 0 $cells] {
        set notes {}
        if {$name in [dict get $mapped instantiated]} { lappend notes "instantiated by the design" }
        if {[dict exists $skipped $name]} { lappend notes "[dict get $skipped $name], kept from ABC" }
        lappend used [expr {[llength $notes] ? "$name $count ([join $notes {, }])" : "$name $count"}]
    }
    set unused {}
    foreach row $rows {
        lassign $row name count
        if {$count > 0} continue
        lappend unused [expr {[dict exists $skipped $name] ? "$name ([dict get $skipped $name], kept from ABC)" : $name}]
    }
    lassign [dict get $proof proven] low high
    lassign [dict get $proof seconds] low_seconds high_seconds
    set seconds [expr {[dict get $mapped seconds] + $low_seconds + $high_seconds}]
    return [list 1 [format "proof complete, %d of %d \$equiv cells over %d output bits with z taken as 0 and %d of %d with z taken as 1; used: %s; unused: %s; Yosys %.3f s (map %.3f s, proofs %.3f s and %.3f s)" \
        $low $low [dict get $mapped outputs] $high $high [join $used {, }] \
        [expr {[llength $unused] ? [join $unused {, }] : "none"}] \
        $seconds [dict get $mapped seconds] $low_seconds $high_seconds]]
}

proc ::zilk::mapping::Readable {path what} {
    if {![file readable $path]} {
        error "$what $path: no such file" {} {ZILK MAPPING FILE}
    }
}

# One Yosys run of a script from yosys/, in FOLDER emptied first, with the
# given environment. Returns the log text, the problems and the run time.
proc ::zilk::mapping::Run {script folder variables} {
    variable root
    variable command
    variable alarm
    if {[auto_execok $command] eq ""} {
        error "yosys is not found (command \"$command\")" {} {ZILK MAPPING TOOL}
    }
    if {$folder eq "" || [file normalize $folder] eq [file normalize .]} {
        error "no run folder for yosys" {} {ZILK MAPPING FOLDER}
    }

    # Yosys keeps its conversion of a Liberty file under TMPDIR, and a
    # rewritten library at the same path could be mapped from a stale one.
    # Each run gets a TMPDIR of its own, emptied with the folder.
    file delete -force $folder
    file mkdir [file join $folder tmp]
    set log [file join $folder yosys.log]
    set output [file join $folder yosys.out]
    set assignments [list TMPDIR=[file join $folder tmp]]
    dict for {name value} $variables { lappend assignments $name=$value }

    set started [clock milliseconds]
    set status [catch {
        exec env {*}$assignments {*}[auto_execok $command] -q -l $log -c [file join $root yosys $script] \
            < /dev/null >& $output
    } message details]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set problems {}
    if {$status} {
        lappend problems [::zilk::report::exit_problem yosys $message $details]
    }
    set text ""
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    } else {
        lappend problems "yosys wrote no log"
    }
    lappend problems {*}[::zilk::report::alarm_lines $text]

    # With -q Yosys prints only its warnings and errors, which the log holds
    # too, but a crash can leave its last words on the output alone
    set channel [open $output]
    set printed [read $channel]
    close $channel
    set logged [join [lmap line [split $text \n] {expr {[regexp $alarm $line] ? $line : [continue]}}] \n]
    foreach line [split $printed \n] {
        if {[regexp $alarm $line] && [string first [string trim $line] $logged] < 0} {
            lappend problems "output: \"[string trim $line]\""
        }
    }
    if {![regexp -line {^End of script\.} $text]} {
        lappend problems "the log does not reach the end of $script"
    }
    return [dict create text $text problems $problems seconds $seconds]
}

# Instance count of each cell type of the mapped top module, and its output bits
proc ::zilk::mapping::Netlist {path top} {
    Readable $path "netlist JSON"
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} netlist]} {
        error "$path: garbled JSON: $netlist" {} {ZILK MAPPING JSON}
    }
    if {![dict exists $netlist modules $top]} {
        error "$path: no module $top" {} {ZILK MAPPING JSON}
    }
    set module [dict get $netlist modules $top]
    set counts [dict create]
    if {[dict exists $module cells]} {
        dict for {name cell} [dict get $module cells] {
            dict incr counts [dict get $cell type]
        }
    }
    set outputs 0
    dict for {name port} [dict get $module ports] {
        if {[dict get $port direction] eq "output"} {
            incr outputs [llength [dict get $port bits]]
        }
    }
    return [list $counts $outputs]
}
