package ifneeded tecapa 0.1 [list apply {{dir} {
    foreach file {
        kit logic stage sequential bench reuse shape deck jobs pool measure grid refine model receiver timing layout
        liberty verilog report views hysteresis cv plots datasheet design checks samples provenance
        checks/kit checks/direct checks/sequential checks/sequential_capacitance checks/receiver checks/ac checks/settling checks/specify checks/dc checks/cv
        checks/sdf checks/paths checks/pending checks/edge cli
    } {
        source [file join $dir $file.tcl]
    }
    package provide tecapa 0.1
}} $dir]
