namespace eval tecapa::kitcap {
    variable median_pct 25.0
}

# median of {label ours kit}
proc tecapa::kitcap::judge {triples bound_pct} {
    if {[llength $triples] == 0} {
        error "no pin capacitance to compare with the kit"
    }
    set errors {}
    set worst -1
    set where ""
    foreach triple $triples {
        lassign $triple label ours kit
        if {![tecapa::measure::finite $ours] || ![tecapa::measure::finite $kit] || $kit <= 0} {
            error "can't compare $label: ours '$ours', kit '$kit'"
        }
        set error [expr {100.0 * abs($ours - $kit) / $kit}]
        lappend errors $error
        if {$error > $worst} {
            set worst $error
            set where $label
        }
    }
    set median [tecapa::checks::median $errors]
    return [dict create median $median worst $worst where $where pass [expr {$median <= $bound_pct}] count [llength $errors]]
}

proc tecapa::kitcap::triples {build corner cell} {
    set ours [tecapa::liberty::read_pins [tecapa::layout::path $build lib $corner $cell]]
    set kit [tecapa::kit::pin_capacitances $cell $corner]
    set triples {}
    set info [tecapa::kit::cell $cell]
    set pins [dict get $info inputs]
    if {[dict exists $info three_state]} {
        lappend pins [dict get $info output]
    }
    foreach pin $pins {
        foreach name {capacitance rise_capacitance fall_capacitance} {
            if {![dict exists $ours $pin $name]} {
                error "$cell/$pin has no $name in its written library"
            }
            if {![dict exists $kit $pin $name]} {
                error "$cell/$pin has no $name in the kit's library"
            }
            lappend triples [list "$cell/$pin/$name" [dict get $ours $pin $name] [dict get $kit $pin $name]]
        }
    }
    return $triples
}

proc tecapa::kitcap::run {options} {
    variable median_pct
    set build [dict get $options build]
    set pass 1
    foreach corner [dict get $options corners] {
        set all {}
        set per_cell [dict create]
        foreach cell [tecapa::checks::written_cells $options $corner] {
            if {$cell in [tecapa::kit::own_cells]} {
                puts "kit-capacitance $corner: $cell is an own cell, for which the kit's library has no values, so it is not judged here"
                continue
            }
            set triples [triples $build $corner $cell]
            lappend all {*}$triples
            dict set per_cell $cell $triples
        }
        set result [judge $all $median_pct]
        set lines [list [format "kit-capacitance %s: median error %.1f %% over %d figures (bound %.0f %%), worst %.1f %% at %s: %s" \
            $corner [dict get $result median] [dict get $result count] $median_pct \
            [dict get $result worst] [dict get $result where] [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]]
        set verdicts {}
        dict for {cell triples} $per_cell {
            set own [judge $triples $median_pct]
            lappend lines [format "  %s: median %.1f %%, worst %.1f %% at %s" $cell [dict get $own median] \
                [dict get $own worst] [dict get $own where]]
            # the verdict's figure is the cell's own, so that a datasheet rebuilt with fewer judged
            # cells quotes the same line; the median of all judged cells is in the report above
            set cell_pass [expr {[dict get $result pass] || [dict get $own pass]}]
            lappend verdicts [list $cell $cell_pass \
                [format "median error %.1f %% over %d figures (bound %.0f %% on this median or on that of all judged cells)" \
                    [dict get $own median] [dict get $own count] $median_pct] \
                [format "worst %.1f %% at %s" [dict get $own worst] [dict get $own where]]]
            if {!$cell_pass} {
                tecapa::checks::leave_out $build $corner $cell [format "kit-capacitance median %.1f %%" [dict get $own median]]
            }
        }
        puts [join $lines \n]
        tecapa::checks::record $build $corner kit-capacitance $lines
        tecapa::checks::verdicts $build $corner kit-capacitance $verdicts
        if {![dict get $result pass]} {
            set pass 0
        }
    }
    return $pass
}
