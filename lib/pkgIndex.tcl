foreach stage {spec kits liberty lef netlist deck cache pool logic leakage report mapping audit storage} {
    package ifneeded zilk::$stage 1.0 [list source [file join $dir $stage.tcl]]
}
