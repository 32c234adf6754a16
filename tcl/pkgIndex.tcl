package ifneeded tecapa 0.1 [list apply {{dir} {
    foreach file {kit logic deck pool measure grid capacitance liberty verilog checks} {
        source [file join $dir $file.tcl]
    }
    package provide tecapa 0.1
}} $dir]
