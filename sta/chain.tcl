# Arrival at the output of the chain for each input edge
read_liberty $::env(ZILK_LIBERTY)

# read_liberty resets the command units to those of the first library read,
# so ours are set after it
set_cmd_units -time ns -capacitance pF

read_verilog $::env(ZILK_NETLIST)
link_design $::env(ZILK_TOP)
set_delay_calculator dmp_ceff_elmore

set_input_transition $::env(ZILK_SLEW_NS) [get_ports in]
set_load $::env(ZILK_LOAD_PF) [get_ports out]

foreach edge {rise fall} {
    foreach path_end [find_timing_paths -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -path_delay max] {
        puts "from_${edge}_ns = [format %.7g [sta::time_sta_ui [$path_end data_arrival_time]]]"
        puts "from_${edge}_edge = [dict get {^ rise v fall} [$path_end end_transition]]"
    }
}
