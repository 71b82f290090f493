foreach stage {spec kits liberty lef rcx netlist deck cache models pool logic statistics storage sequential leakage capacitance comparison selfcheck report mapping table sta spef timing wires audit} {
    package ifneeded zilk::$stage 1.0 [list source [file join $dir $stage.tcl]]
}
