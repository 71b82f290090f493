# Proves ZILK_NETLIST equal to ZILK_DESIGN, with the cells built from ZILK_LIBERTY

# Design
yosys read_verilog $::env(ZILK_DESIGN)
yosys hierarchy -check -top $::env(ZILK_TOP)
yosys proc
yosys flatten
yosys async2sync
yosys tribuf -formal
yosys rename $::env(ZILK_TOP) gold
yosys design -stash gold

# Mapped netlist, each cell from its Liberty function
yosys read_liberty $::env(ZILK_LIBERTY)
yosys read_verilog $::env(ZILK_NETLIST)
yosys hierarchy -check -top $::env(ZILK_TOP)
yosys proc
yosys flatten
yosys async2sync
yosys tribuf -formal
yosys rename $::env(ZILK_TOP) gate
yosys design -stash gate

# Proof
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -seq $::env(ZILK_STEPS)
yosys equiv_induct -seq $::env(ZILK_STEPS)
yosys equiv_status -assert
