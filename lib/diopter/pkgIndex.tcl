package ifneeded diopter 0.1 [list apply {{dir} {
    foreach file {datafile sizes resistor well tia ctle netlist corners spice pool bias crosscheck ctlecheck quantities tables sweep geometry acceptance sizedpoints relations predict prediction wiring optimise prbs eye klvs model datasheet crossing ctleinput} {
        source [file join $dir $file.tcl]
    }
    package provide diopter 0.1
}} $dir]
