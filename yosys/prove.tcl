# Proves ZILK_NETLIST equal to ZILK_DESIGN, with the cells built from ZILK_LIBERTY
# and the design's instantiated cells from the reference models of ZILK_MODELS

# Three-state drivers as multiplexers
# The SAT solver has no model of a three-state driver, and tribuf -formal
# turns a lone driver into a plain wire, so its enable would go unchecked.
# We map every driver to a multiplexer that gives the constant ZILK_FLOAT
# when disabled, and the gate proves once with 0 and once with 1. Two drivers
# on one net then fail check -assert, in place of the assertion tribuf -formal
# would have added.
set float_map [file join $::env(TMPDIR) float.v]
set channel [open $float_map w]
puts $channel {module \$tribuf (A, EN, Y);
    parameter WIDTH = 1;
    input [WIDTH-1:0] A;
    input EN;
    output [WIDTH-1:0] Y;
    localparam [0:0] FLOAT = `FLOAT;
    assign Y = EN ? A : {WIDTH{FLOAT}};
endmodule

module \$_TBUF_ (A, E, Y);
    input A, E;
    output Y;
    localparam [0:0] FLOAT = `FLOAT;
    assign Y = E ? A : FLOAT;
endmodule}
close $channel

# Both sides alike, flattened, with drivers as multiplexers, stashed as SIDE
#
# We use clk2fflogic rather than async2sync. The SAT models that async2sync
# leaves behind step every flip-flop on one implicit clock and ignore the
# clock pin, so a written clocked_on of "!CLK" was proved equal to a rising
# edge in a trial run. clk2fflogic samples the clock itself and builds the
# edge from two samples, and it turns clear and preset into logic too.
proc prepare {side float_map} {
    yosys hierarchy -check -top $::env(ZILK_TOP)
    yosys proc
    yosys flatten
    yosys clk2fflogic
    yosys tribuf
    yosys techmap -map $float_map -D FLOAT=$::env(ZILK_FLOAT)
    yosys check -assert
    yosys rename $::env(ZILK_TOP) $side
    yosys design -stash $side
}

# Design
# The models are read with -icells because the flip-flop with both reset and
# set is built from Yosys's own $_DFFSR_ cell, which an always block with two
# asynchronous controls would only give with a warning.
yosys read_verilog $::env(ZILK_DESIGN) $::env(ZILK_PLACED)
yosys read_verilog -icells $::env(ZILK_MODELS)
prepare gold $float_map

# Mapped netlist, each cell from its Liberty function
yosys read_liberty $::env(ZILK_LIBERTY)
yosys read_verilog $::env(ZILK_NETLIST)
prepare gate $float_map

# Proof
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -seq $::env(ZILK_STEPS)
yosys equiv_induct -seq $::env(ZILK_STEPS)
yosys equiv_status -assert
