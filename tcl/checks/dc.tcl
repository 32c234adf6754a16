namespace eval tecapa::dcthresholds {
    variable bound_mv 5.0
    variable step 0.2e-3
    variable rail_fraction 0.05

    # a transient ramp faster than this lags by more than the bound allows
    variable rate_limit 0.2
}

# the sweep leaves a branch at its fold, where ngspice reports the convergence aids it tried
# before one succeeded; any other complaint still fails
proc tecapa::dcthresholds::read_log {path} {
    if {![file exists $path]} {
        error "no ngspice output: $path"
    }
    set kept {}
    foreach line [split [tecapa::kit::read_file $path] \n] {
        if {![regexp {^Warning: (Dynamic|True) gmin stepping failed\s*$} $line]} {
            lappend kept $line
        }
    }
    return [tecapa::measure::parse [join $kept \n] \
        {up up_first up_last up_points down down_first down_last down_points} $path]
}

# one sweep direction: its crossing, and the output at both ends on opposite rails
proc tecapa::dcthresholds::sweep_result {results direction vdd origin} {
    variable rail_fraction
    variable step
    set expected [expr {round($vdd / $step) + 1}]
    if {[dict get $results ${direction}_points] != $expected} {
        error "$origin: the $direction sweep holds [dict get $results ${direction}_points] points, not $expected"
    }
    set first [dict get $results ${direction}_first]
    set last [dict get $results ${direction}_last]
    set near_first [expr {abs($first) < $rail_fraction * $vdd ? 0 : (abs($first - $vdd) < $rail_fraction * $vdd ? 1 : "")}]
    set near_last [expr {abs($last) < $rail_fraction * $vdd ? 0 : (abs($last - $vdd) < $rail_fraction * $vdd ? 1 : "")}]
    if {$near_first eq "" || $near_last eq "" || $near_first == $near_last} {
        error [format "%s: the %s sweep takes the output from %.4g V to %.4g V, not from one rail to the other" \
            $origin $direction $first $last]
    }
    set value [dict get $results $direction]
    if {$value <= 0 || $value >= $vdd} {
        error "$origin: the $direction sweep crosses at $value V, outside the rails"
    }
    return $value
}

# worst distance of the transient thresholds from the DC ones
proc tecapa::dcthresholds::judge {transient dc} {
    variable bound_mv
    variable rate_limit
    foreach name {vh vl rate} {
        if {![dict exists $transient $name] || ![tecapa::measure::finite [dict get $transient $name]]} {
            error "transient thresholds lack a number for $name"
        }
    }
    foreach name {vh vl} {
        if {![dict exists $dc $name] || ![tecapa::measure::finite [dict get $dc $name]]} {
            error "DC thresholds lack a number for $name"
        }
    }
    if {[dict get $transient rate] > $rate_limit} {
        error [format "the transient ramp moved %.5f mV/ns, too fast for a %.0f mV comparison (at most %.1f mV/ns)" \
            [dict get $transient rate] $bound_mv $rate_limit]
    }
    set worst -1
    set where ""
    foreach name {vh vl} label {V_H V_L} {
        set distance [expr {1000.0 * abs([dict get $transient $name] - [dict get $dc $name])}]
        dict set distances $name $distance
        if {$distance > $worst} {
            set worst $distance
            set where $label
        }
    }
    return [dict create worst $worst where $where pass [expr {$worst <= $bound_mv}] distances $distances]
}

proc tecapa::dcthresholds::write_deck {cell corner dir} {
    variable step
    set conditions [tecapa::kit::corner $corner]
    set info [tecapa::kit::cell $cell]
    set vdd [dict get $conditions vdd]
    set values [dict create section [dict get $conditions section] temp [dict get $conditions temp] vdd $vdd \
        pin [lindex [dict get $info inputs] 0] output [dict get $info output] cell $cell \
        ports [join [dict get [tecapa::kit::subckt $cell] ports]] step [format %.12g $step] \
        middle [format %.12g [expr {0.5 * $vdd}]]]
    tecapa::deck::write $dir [tecapa::deck::substitute [tecapa::deck::template dc_thresholds] $values] \
        [tecapa::hysteresis::netlist $cell]
}

proc tecapa::dcthresholds::thresholds {runs dir vdd} {
    if {[dict get $runs $dir status] ne "ok"} {
        error "$dir: [dict get $runs $dir status]"
    }
    set results [read_log [file join $dir ngspice.log]]
    return [dict create vh [sweep_result $results up $vdd $dir] vl [sweep_result $results down $vdd $dir]]
}

proc tecapa::dcthresholds::check_cells {cells} {
    foreach cell $cells {
        if {$cell ni [tecapa::kit::own_cells]} {
            error "dc-thresholds judges own cells only, and $cell is a kit cell"
        }
    }
}

proc tecapa::dcthresholds::run {options} {
    variable bound_mv
    set build [dict get $options build]
    set cells [dict get $options cells]
    check_cells $cells
    set dirs {}
    foreach corner [dict get $options corners] {
        foreach cell $cells {
            set dir [tecapa::layout::path $build dc $corner $cell]
            write_deck $cell $corner $dir
            lappend dirs $dir
        }
    }
    set runs [tecapa::pool::run $dirs [dict get $options jobs] "dc-thresholds "]

    set pass 1
    foreach corner [dict get $options corners] {
        set vdd [dict get [tecapa::kit::corner $corner] vdd]
        set lines {}
        set entries {}
        foreach cell $cells {
            set row [tecapa::hysteresis::read [tecapa::layout::path $build thresholds $corner $cell] $cell $corner]
            set transient [dict create vh [dict get $row vh] vl [dict get $row vl] rate [dict get $row rate_mv_per_ns]]
            set dc [thresholds $runs [tecapa::layout::path $build dc $corner $cell] $vdd]
            set result [judge $transient $dc]
            set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
            lappend lines [format "dc-thresholds %s %s: V_H %.4f V in the transient, %.4f V in DC, V_L %.4f V and %.4f V, worst %.2f mV at %s (bound %.0f mV): %s" \
                $corner $cell [dict get $transient vh] [dict get $dc vh] [dict get $transient vl] [dict get $dc vl] \
                [dict get $result worst] [dict get $result where] $bound_mv $verdict]
            puts [lindex $lines end]
            lappend entries [list $cell [dict get $result pass] \
                [format "worst %.2f mV between transient and DC thresholds (bound %.0f mV)" [dict get $result worst] $bound_mv] \
                [dict get $result where]]
            if {![dict get $result pass]} {
                puts "dc-thresholds FAIL: $cell at $corner"
                set pass 0
            }
        }
        tecapa::checks::record $build $corner dc-thresholds $lines
        tecapa::checks::verdicts $build $corner dc-thresholds $entries
    }
    return $pass
}
