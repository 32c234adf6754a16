namespace eval tecapa::ac {
    variable bound_pct 5.0
    variable frequency 1e6
    variable steps 60
    variable cell sg13g2_inv_1
    variable pin A
}

# trapezoid mean of C(V)
proc tecapa::ac::mean {biases values} {
    if {[llength $biases] < 2 || [llength $biases] != [llength $values]} {
        error "AC sweep has [llength $values] values for [llength $biases] biases"
    }
    set area 0.0
    foreach v0 [lrange $biases 0 end-1] v1 [lrange $biases 1 end] c0 [lrange $values 0 end-1] c1 [lrange $values 1 end] {
        set area [expr {$area + ($v1 - $v0) * ($c0 + $c1) / 2.0}]
    }
    return [expr {$area / ([lindex $biases end] - [lindex $biases 0])}]
}

# worst held value against AC
proc tecapa::ac::judge {ac held} {
    if {![tecapa::measure::finite $ac] || $ac <= 0} {
        error "AC capacitance '$ac' is not a positive number"
    }
    set worst -1
    set where ""
    foreach pair $held {
        lassign $pair slew value
        if {![tecapa::measure::finite $value]} {
            error "held value '$value' at slew $slew is not a number"
        }
        set error [expr {100.0 * abs($value - $ac) / $ac}]
        if {$error > $worst} {
            set worst $error
            set where "slew $slew ns ([format %.4f $value] fF)"
        }
    }
    if {$worst < 0} {
        error "no held value to compare"
    }
    return [list $worst $where]
}

# one cell only
proc tecapa::ac::check_cells {options} {
    variable cell
    if {[dict get $options cells_given] && [dict get $options cells] ne [list $cell]} {
        error "ac-capacitance is defined on $cell alone, and --cells names [join [dict get $options cells] {, }]"
    }
}

# bias sweep of one edge
proc tecapa::ac::sweep {bench edge dir} {
    variable frequency
    variable steps
    variable pin
    set vdd [dict get $bench vdd]
    set thresholds [dict get $bench thresholds]
    set low [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
    set high [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
    set step [expr {($high - $low) / $steps}]
    set before [tecapa::logic::output_level [dict get $bench function] [dict get $bench inputs] $pin {} \
        [expr {$edge eq "rise" ? 0 : 1}]]
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] vdd $vdd \
        pin $pin sides "" ports [join [dict get $bench ports]] cell [dict get $bench cell] output [dict get $bench output] \
        hold [expr {$before ? $vdd : 0}] count [expr {$steps + 1}] low [tecapa::deck::si $low] \
        step [tecapa::deck::si $step] frequency $frequency]
    tecapa::deck::write $dir [tecapa::deck::substitute [tecapa::deck::template ac] $values] [dict get $bench netlist]
    set runs [tecapa::pool::run [list $dir] 1 "ac [dict get $bench corner] "]
    if {[dict get $runs $dir status] ne "ok"} {
        error "$dir: [dict get $runs $dir status]"
    }
    set names {}
    set biases {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend names c$k
        lappend biases [expr {$low + $k * $step}]
    }
    set results [tecapa::measure::read_results [file join $dir ngspice.log] $names]
    return [mean $biases [lmap name $names {expr {[dict get $results $name] * 1e15}}]]
}

proc tecapa::ac::run {options} {
    variable bound_pct
    variable cell
    variable pin
    check_cells $options
    set build [dict get $options build]
    set pass 1
    foreach corner [dict get $options corners] {
        if {![file exists [tecapa::layout::path $build lib $corner $cell]]} {
            error "$cell has no written library at $corner"
        }
        set bench [tecapa::bench::make $cell $corner]
        set rows [tecapa::model::read [tecapa::layout::path $build model $corner $cell]]
        set lines {}
        set figures {}
        set places {}
        set cell_pass 1
        foreach edge {rise fall} {
            set ac [sweep $bench $edge [tecapa::layout::path $build ac $corner $cell $edge]]
            set held [lmap row $rows {
                if {[dict get $row pin] ne $pin || [dict get $row condition] ne "held" || [dict get $row edge] ne $edge} continue
                list [dict get $row slew] [dict get $row value]
            }]
            if {[llength $held] == 0} {
                error "$cell/$pin has no held $edge values"
            }
            lassign [judge $ac $held] worst where
            set verdict [expr {$worst <= $bound_pct ? "PASS" : "FAIL"}]
            lappend lines [format "ac-capacitance %s %s/%s %s: AC %.4f fF, worst held transient error %.2f %% at %s (bound %.0f %%): %s" \
                $corner $cell $pin $edge $ac $worst $where $bound_pct $verdict]
            puts [lindex $lines end]
            lappend figures [format "%s %.2f %%" $edge $worst]
            lappend places "$edge at $where"
            if {$verdict eq "FAIL"} {
                set pass 0
                set cell_pass 0
            }
        }
        tecapa::checks::record $build $corner ac-capacitance $lines
        tecapa::checks::verdicts $build $corner ac-capacitance [list [list $cell $cell_pass \
            [format "worst held error against AC of pin %s: %s (bound %.0f %%)" $pin [join $figures {, }] $bound_pct] \
            [join $places {, }]]]
    }
    return $pass
}
