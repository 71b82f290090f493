# Maps ZILK_DESIGN onto the cells of ZILK_LIBERTY, with the cells that
# ZILK_PLACED instantiates taken from the library as they stand
yosys read_liberty -lib $::env(ZILK_LIBERTY)
yosys read_verilog $::env(ZILK_DESIGN) $::env(ZILK_PLACED)
yosys synth -top $::env(ZILK_TOP) -flatten -noabc

# ABC's default script minus scorr, which only warns that the network is
# combinational: Yosys hands ABC combinational logic alone, so it never works
set avoid {}
foreach cell $::env(ZILK_DONT_USE) {
    lappend avoid -dont_use $cell
}

# ABC through a wrapper. Yosys keeps yosys-abc running and talks to it over
# a pipe, and in one CI run on 2026-12-20 both sat waiting on each other for
# over ten minutes. Given any other executable, Yosys starts ABC afresh with
# its script on the command line, as it used to.
set abc [lindex [auto_execok yosys-abc] 0]
if {$abc eq ""} {
    error "no yosys-abc on PATH"
}
set wrapper [file join $::env(TMPDIR) abc]
set channel [open $wrapper w]
puts $channel "#!/bin/sh\nexec '$abc' \"\$@\""
close $channel
file attributes $wrapper -permissions 0755

yosys abc -exe $wrapper -liberty $::env(ZILK_LIBERTY) {*}$avoid \
    -script "+strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf;&put"
yosys opt_clean

# Scope markers of the flattened kit_instances, which are no cells
yosys delete {t:$scopeinfo}

yosys write_verilog -noattr $::env(ZILK_NETLIST)
yosys write_json $::env(ZILK_JSON)
