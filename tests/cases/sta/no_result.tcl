# The chain script with report_checks in place of the result lines
read_liberty $::env(ZILK_LIBERTY)
set_cmd_units -time ns -capacitance pF
read_verilog $::env(ZILK_NETLIST)
link_design $::env(ZILK_TOP)
set_delay_calculator dmp_ceff_elmore

set_input_transition $::env(ZILK_SLEW_NS) [get_ports in]
set_load $::env(ZILK_LOAD_PF) [get_ports out]

report_checks -unconstrained -rise_from [get_ports in] -format full
report_checks -unconstrained -fall_from [get_ports in] -format full
