# Timed paths of wires, one netlist and SPEF after another, then each
# wire's SDF written and read back on the bare netlist
read_liberty $::env(ZILK_LIBERTY)

# read_liberty resets the command units to those of the first library read,
# so ours are set after it
set_cmd_units -time ns -capacitance pF

proc zilk_constraints {} {
    set_input_transition $::env(ZILK_SLEW_NS) [get_ports in]
    set_load 0 [get_ports out]
}

# Pin properties are stale until a search has run, so both paths are found
# first. Each line gives the load pin's edge, the arrival there and at the
# driver pin, and the slew at the load pin.
proc zilk_arrivals {name label} {
    foreach from {rise fall} {
        set ends [find_timing_paths -unconstrained -${from}_from [get_ports in] -to [get_ports out] -path_delay max]
        if {[llength $ends] != 1} {
            error "$name $label: [llength $ends] paths from the input $from"
        }
        puts "zilk_out $name $label $from [dict get {^ rise v fall} [[lindex $ends 0] end_transition]]"
    }
    foreach edge {rise fall} {
        set load [get_property [get_pins load/A] arrival_max_$edge]
        set driver [get_property [get_pins driver/Y] arrival_max_$edge]
        set slew [get_property [get_pins load/A] slew_max_$edge]
        puts "zilk_pin $name $label $edge $load $driver $slew"
    }
}

set channel [open $::env(ZILK_WIRES)]
set entries [split [string trim [read $channel]] \n]
close $channel
foreach entry $entries {
    lassign [split $entry \t] name top netlist spef sdf factor
    read_verilog $netlist
    link_design $top

    # Without -keep_capacitive_coupling, read_spef grounds every coupling
    # capacitor at factor 1 whatever the reduction factor, and says nothing
    if {$factor eq "none"} {
        read_spef $spef
    } else {
        read_spef -keep_capacitive_coupling -coupling_reduction_factor $factor $spef
    }
    zilk_constraints
    foreach calculator {arnoldi dmp_ceff_elmore} {
        set_delay_calculator $calculator
        zilk_arrivals $name $calculator
    }
    write_sdf -digits $::env(ZILK_SDF_DIGITS) $sdf

    # Linking again drops the parasitics, so the arrivals below come from
    # the SDF alone
    read_verilog $netlist
    link_design $top
    zilk_constraints
    read_sdf $sdf
    zilk_arrivals $name sdf
    sta::redirect_string_begin
    report_annotated_delay
    set annotated [sta::redirect_string_end]
    if {![regexp {\n-+\n\s*(\d+)\s+(\d+)\s+(\d+)\s*$} $annotated -> total done left]} {
        error "$name: cannot read the annotated delay report"
    }
    puts "zilk_sdf $name $total $done $left"
}
