package ifneeded tecapa 0.1 [list apply {{dir} {
    foreach file {
        kit logic stage bench reuse shape deck jobs pool measure grid refine model receiver timing layout
        liberty verilog report views hysteresis cv plots datasheet design checks samples provenance check_kit check_direct check_receiver check_ac check_settling
        check_specify check_dc check_cv check_sdf check_paths check_pending check_edge cli
    } {
        source [file join $dir $file.tcl]
    }
    package provide tecapa 0.1
}} $dir]
