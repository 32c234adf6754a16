namespace eval tecapa::direct {
    variable fraction 0.05
    variable floor_ff 0.1
    variable floor_ns 0.002
    variable rail_fraction 0.01

    # stimulus of its own, apart from the characteriser's
    variable lead 0.2e-9
    variable segments 100
    variable steps_per_stop 500

    # the disable delay as doc/method.rst defines it, written here apart from the characteriser:
    # a 60 kohm resistor to a source that moves from the output's driven rail to the other rail
    # while the input's first segment ramps, and the output a tenth of VDD away from its rail
    variable draw_ohm 60e3
    variable release_share 0.1

    variable points_header {series pin edge side_state slew_ns load_pf direct model allowed}
    variable capacitance_series {switching held stage_held quiet disabled}
    variable timing_series {cell_rise cell_fall rise_transition fall_transition}
}

# ramp and charge window
proc tecapa::direct::stimulus {thresholds derate vdd slew_ns edge} {
    variable lead
    set low [dict get $thresholds slew_lower_threshold_pct_$edge]
    set high [dict get $thresholds slew_upper_threshold_pct_$edge]
    set full [expr {$slew_ns * 1e-9 * $derate * 100.0 / ($high - $low)}]
    set v0 [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set v1 [expr {$vdd - $v0}]
    set at_low [expr {$lead + $full * abs($vdd * $low / 100.0 - $v0) / $vdd}]
    set at_high [expr {$lead + $full * abs($vdd * $high / 100.0 - $v0) / $vdd}]
    if {$at_low < $at_high} {
        set window [list $at_low [expr {$vdd * $low / 100.0}] $at_high [expr {$vdd * $high / 100.0}]]
    } else {
        set window [list $at_high [expr {$vdd * $high / 100.0}] $at_low [expr {$vdd * $low / 100.0}]]
    }
    return [dict create v0 $v0 v1 $v1 full $full window $window]
}

proc tecapa::direct::pwl {stimulus} {
    variable lead
    variable segments
    set v0 [dict get $stimulus v0]
    set v1 [dict get $stimulus v1]
    set points [list 0 $v0]
    for {set k 0} {$k <= $segments} {incr k} {
        lappend points [format %.12g [expr {$lead + [dict get $stimulus full] * $k / double($segments)}]] \
            [format %.12g [expr {$v0 + ($v1 - $v0) * $k / double($segments)}]]
    }
    return $points
}

# charge over swing
proc tecapa::direct::capacitance {charge stimulus} {
    lassign [dict get $stimulus window] t_from v_from t_to v_to
    return [expr {-$charge * 1e15 / ($v_to - $v_from)}]
}

# check points
proc tecapa::direct::points {condition slews loads} {
    lassign [tecapa::grid::check_points $slews] slew_thirds slew_last
    if {$condition ne "switching"} {
        return [lmap slew [concat $slew_thirds [list $slew_last]] {list $slew [lindex $loads 0]}]
    }
    lassign [tecapa::grid::check_points $loads] load_thirds load_last
    set points {}
    foreach slew $slew_thirds {
        foreach load $load_thirds {
            lappend points [list $slew $load]
        }
    }
    lappend points [list $slew_last $load_last]
    return $points
}

proc tecapa::direct::deck {bench pin condition state edge points dir} {
    variable steps_per_stop
    set vdd [dict get $bench vdd]
    set levels [tecapa::logic::label_state $state]
    set sides {}
    dict for {name level} $levels {
        lappend sides "vside_$name $name 0 [expr {$level ? $vdd : 0}]"
    }
    set output [dict get $bench output]
    set ports [dict get $bench ports]
    set cell [dict get $bench cell]
    set netlist [dict get $bench netlist]
    lassign [levels $bench $pin $condition $levels $edge] first last
    set termination {}
    switch -- $condition {
        held { lappend termination "vhold $output 0 [expr {$first ? $vdd : 0}]" }
        stage_held {
            set inner {}
            foreach hold [stage_holds $bench $pin $levels $edge] {
                lassign $hold net level
                if {$net eq $output} {
                    lappend termination "vhold $output 0 [expr {$level ? $vdd : 0}]"
                } else {
                    lappend termination "vstage_$net stage_$net 0 [expr {$level ? $vdd : 0}]"
                    lappend inner $net
                }
            }
            if {[llength $inner] > 0} {
                set cell ${cell}_stage
                set netlist [tecapa::stage::brought_out [dict get $bench subckt] $inner $cell]
                lappend ports {*}[lmap net $inner {string cat stage_ $net}]
            }
        }
        disabled {}
        default {
            lappend termination "cterm $output 0 1f"
            if {![driven $bench $pin $levels [expr {$edge eq "rise" ? 0 : 1}]]} {
                lappend termination ".ic v($output)=[expr {$first ? $vdd : 0}]"
            }
        }
    }
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] vdd $vdd \
        pin $pin sides [join $sides \n] ports [join $ports] cell $cell \
        output $output step_limit $tecapa::deck::step_limit termination [join $termination \n]]
    set blocks {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set stimulus [stimulus [dict get $bench thresholds] [dict get $bench derate] $vdd $slew $edge]
        set tail [expr {$condition in {switching quiet} ? 2e-9 + 30e-9 * $load : 1e-9}]
        set stop [expr {$tecapa::direct::lead + [dict get $stimulus full] + $tail}]
        lassign [dict get $stimulus window] from - to
        set timing ""
        if {$condition eq "switching"} {
            set timing [timing_lines p$index $output [output_levels [dict get $bench thresholds] $vdd \
                [expr {$last ? "rise" : "fall"}]]]
        }
        lappend blocks [dict create key p$index ramp [pwl $stimulus] timing $timing \
            set_load [expr {$condition in {switching quiet} ? "alter cterm = [format %.12g [expr {$load * 1e-12}]]" : ""}] \
            tstep [format %.12g [expr {$stop / $steps_per_stop}]] tmax [format %.12g [expr {$stop / $steps_per_stop}]] \
            tstop [format %.12g $stop] lead [format %.12g $tecapa::direct::lead] end [format %.12g [expr {$stop - $tail / 100.0}]] \
            from [format %.12g $from] to [format %.12g $to]]
        incr index
    }
    tecapa::deck::write $dir [tecapa::deck::fill [tecapa::deck::template direct] $values $blocks] $netlist
}

# whether a driver holds the output with the pin at a level
proc tecapa::direct::driven {bench pin levels level} {
    set three_state [dict get $bench three_state]
    if {$three_state eq "" || $pin eq [dict get $bench output]} {
        return 1
    }
    return [expr {![tecapa::logic::evaluate $three_state [dict get $bench inputs] [dict merge $levels [list $pin $level]]]}]
}

# output levels at the start and the end of a run, the end empty where no driver holds the output.
# An enabled output starts at the other rail, one that no driver holds before the edge at VSS, and
# a disabled output is the driven pin
proc tecapa::direct::levels {bench pin condition levels edge} {
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set to [expr {1 - $from}]
    if {$condition eq "disabled"} {
        return [list $from $to]
    }
    set function [dict get $bench function]
    set inputs [dict get $bench inputs]
    set before [tecapa::logic::output_level $function $inputs $pin $levels $from]
    set after [tecapa::logic::output_level $function $inputs $pin $levels $to]
    set driven_before [driven $bench $pin $levels $from]
    set driven_after [driven $bench $pin $levels $to]
    if {!$driven_before && $driven_after} {
        set before [expr {1 - $after}]
    } elseif {!$driven_before} {
        set before 0
    }
    if {$condition eq "switching"} {
        return [list $before $after]
    }
    if {!$driven_after} {
        return [list $before ""]
    }
    return [list $before $before]
}

# stage nets and their levels, found as the characteriser finds them
proc tecapa::direct::stage_holds {bench pin levels edge} {
    foreach table [tecapa::bench::tables $bench] {
        if {[dict get $table kind] eq "stage_held" && [dict get $table pin] eq $pin
                && [dict get $table state] eq $levels && [dict get $table edge] eq $edge} {
            return [tecapa::bench::holds $bench $table $edge]
        }
    }
    error "[dict get $bench cell] has no stage-held table of $pin, {$levels}, $edge"
}

# output voltages of the delay and slew thresholds of an output edge
proc tecapa::direct::output_levels {thresholds vdd edge} {
    return [dict create \
        mid [expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}] \
        low [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}] \
        high [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]]
}

# the last crossing of each level, which a coupling glitch at the start of the ramp can't be
proc tecapa::direct::timing_lines {key output levels} {
    set lines {}
    foreach name {mid low high} {
        lappend lines "meas tran out_$name when v($output)=[format %.12g [dict get $levels $name]] cross=last"
    }
    foreach name {mid low high} {
        lappend lines "echo \"$key.out_$name = \$&out_$name\""
    }
    return [join $lines \n]
}

# delay and slew in ns from the crossing instants of one run
proc tecapa::direct::timing {stimulus thresholds vdd derate edge out_mid out_low out_high} {
    variable lead
    set level [expr {$vdd * [dict get $thresholds input_threshold_pct_$edge] / 100.0}]
    set input [expr {$lead + [dict get $stimulus full] * abs($level - [dict get $stimulus v0]) / $vdd}]
    return [list [expr {($out_mid - $input) * 1e9}] [expr {abs($out_high - $out_low) / $derate * 1e9}]]
}

# the written tables of a pin in a side state, found by the group's when
proc tecapa::direct::written_arc {arcs pin levels enabling origin} {
    set found {}
    foreach arc $arcs {
        lassign $arc input output condition tables when type
        if {$input ne $pin} {
            continue
        }
        if {$type eq "three_state_disable"} {
            continue
        }
        if {$enabling ? $type eq "three_state_enable" : ($type ne "three_state_enable" && [when_levels $when] eq [lsort -stride 2 $levels])} {
            lappend found $tables
        }
    }
    if {[llength $found] != 1} {
        error "$origin: [llength $found] timing groups of pin $pin fit the side state {$levels}"
    }
    return [lindex $found 0]
}

proc tecapa::direct::when_levels {when} {
    set levels {}
    if {[string trim $when] eq ""} {
        return $levels
    }
    foreach term [split [string map {* &} $when] &] {
        set term [string trim $term]
        if {![regexp {^(!?)\s*([A-Za-z_]\w*)$} $term -> negated name]} {
            error "when '$when' is not a product of pins"
        }
        lappend levels $name [expr {$negated eq "" ? 1 : 0}]
    }
    return [lsort -stride 2 $levels]
}

# a written table at a point, bilinear between its entries
proc tecapa::direct::table_at {table slew load} {
    lassign $table slews loads rows
    set values [dict create]
    foreach s $slews row $rows {
        foreach l $loads value $row {
            dict set values [list $s $l] $value
        }
    }
    return [tecapa::grid::bilinear $slews $loads $values $slew $load]
}

# worst of {label direct model}, delays and slews in ns
proc tecapa::direct::judge_timing {comparisons fraction floor_ns} {
    if {[llength $comparisons] == 0} {
        error "no direct delay or slew to compare"
    }
    lassign [worst $comparisons $fraction $floor_ns] worst ratio
    return [dict create worst $worst ratio $ratio pass [expr {$ratio <= 1.0}]]
}

# worst of {label direct model low high}; a comparison without a range is judged on its error alone
proc tecapa::direct::judge {comparisons fraction floor_ff} {
    if {[llength $comparisons] == 0} {
        error "no direct value to compare"
    }
    lassign [worst $comparisons $fraction $floor_ff] worst ratio
    set range_misses {}
    foreach comparison $comparisons {
        lassign $comparison label direct model low high
        if {$low eq "" && $high eq ""} {
            continue
        }
        foreach value [list $low $high] {
            if {![tecapa::measure::finite $value]} {
                error "can't compare $label: '$value' is not a number"
            }
        }
        set tolerance [expr {max($fraction * abs($direct), $floor_ff)}]
        if {$direct < $low - $tolerance || $direct > $high + $tolerance} {
            lappend range_misses [format "%s: %.4f fF outside %.4f to %.4f" $label $direct $low $high]
        }
    }
    return [dict create worst $worst ratio $ratio range_misses $range_misses \
        pass [expr {$ratio <= 1.0 && [llength $range_misses] == 0}]]
}

# largest error against its tolerance, the larger of a fraction of the direct value and a floor
proc tecapa::direct::worst {comparisons fraction floor} {
    set worst_ratio -1
    set worst ""
    foreach comparison $comparisons {
        lassign $comparison label direct model
        foreach value [list $direct $model] {
            if {![tecapa::measure::finite $value]} {
                error "can't compare $label: '$value' is not a number"
            }
        }
        set tolerance [expr {max($fraction * abs($direct), $floor)}]
        set error [expr {abs($model - $direct)}]
        set ratio [expr {$error / $tolerance}]
        if {$ratio > $worst_ratio} {
            set worst_ratio $ratio
            set worst [dict create label $label direct $direct model $model error $error \
                percent [expr {100.0 * $error / abs($direct)}] tolerance $tolerance]
        }
    }
    return [list $worst $worst_ratio]
}

# settled output
proc tecapa::direct::settled {value level vdd what origin} {
    variable rail_fraction
    set rail [expr {$level ? $vdd : 0.0}]
    if {![tecapa::measure::finite $value] || abs($value - $rail) > $rail_fraction * $vdd} {
        error "$origin: output $what is '$value' V, more than $rail_fraction of VDD from $rail V"
    }
}

proc tecapa::direct::run {options} {
    set build [dict get $options build]
    set pass 1
    foreach corner [dict get $options corners] {
        set work [plan $options $corner]
        set runs [tecapa::pool::run [lmap w $work {dict get $w dir}] [dict get $options jobs] "direct $corner "]
        set comparisons [dict create]
        set timings [dict create]
        foreach w $work {
            set dir [dict get $w dir]
            if {[dict get $runs $dir status] ne "ok"} {
                error "$dir: [dict get $runs $dir status]"
            }
            if {[dict get $w condition] eq "disable"} {
                dict lappend timings [dict get $w cell] {*}[compare_disable $build $corner $w]
                continue
            }
            lassign [compare $build $corner $w] capacitance timing
            dict lappend comparisons [dict get $w cell] {*}$capacitance
            if {[llength $timing] > 0} {
                dict lappend timings [dict get $w cell] {*}$timing
            }
        }
        if {![report $build $corner $comparisons]} {
            set pass 0
        }
        if {![report_timing $build $corner $timings [dict keys $comparisons]]} {
            set pass 0
        }
    }
    return $pass
}

# the disable check of one pin and side state: the output is driven to a rail before the edge
# and drawn to the other one through the resistor
proc tecapa::direct::disable_deck {bench pin state edge points dir} {
    variable steps_per_stop
    variable segments
    variable lead
    variable draw_ohm
    variable release_share
    set vdd [dict get $bench vdd]
    set levels [tecapa::logic::label_state $state]
    set sides {}
    dict for {name level} $levels {
        lappend sides "vside_$name $name 0 [expr {$level ? $vdd : 0}]"
    }
    set driven [driven_level $bench $pin $levels $edge]
    set rail [expr {$driven ? $vdd : 0.0}]
    set far [expr {$vdd - $rail}]
    set crossings [output_levels [dict get $bench thresholds] $vdd [expr {$driven ? "fall" : "rise"}]]
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] vdd $vdd \
        pin $pin sides [join $sides \n] ports [join [dict get $bench ports]] cell [dict get $bench cell] \
        output [dict get $bench output] step_limit $tecapa::deck::step_limit resistance [format %.12g $draw_ohm] \
        level [format %.12g [expr {$rail + $release_share * ($far - $rail)}]] \
        low [format %.12g [dict get $crossings low]] high [format %.12g [dict get $crossings high]]]
    set blocks {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set stimulus [stimulus [dict get $bench thresholds] [dict get $bench derate] $vdd $slew $edge]
        set first_segment [expr {$lead + [dict get $stimulus full] / $segments}]
        set tail [expr {2e-9 + 3.0 * $draw_ohm * $load * 1e-12}]
        set stop [expr {$lead + [dict get $stimulus full] + $tail}]
        lappend blocks [dict create key p$index ramp [pwl $stimulus] load [format %.12g [expr {$load * 1e-12}]] \
            draw [join [lmap value [list 0 $rail $lead $rail $first_segment $far] {format %.12g $value}]] \
            tstep [format %.12g [expr {$stop / $steps_per_stop}]] tmax [format %.12g [expr {$stop / $steps_per_stop}]] \
            tstop [format %.12g $stop] lead [format %.12g $lead] end [format %.12g [expr {$stop - $tail / 100.0}]]]
        incr index
    }
    tecapa::deck::write $dir [tecapa::deck::fill [tecapa::deck::template direct_disable] $values $blocks] \
        [dict get $bench netlist]
}

# the output level that the function gives before a disabling edge, where a driver still holds it
proc tecapa::direct::driven_level {bench pin levels edge} {
    set from [expr {$edge eq "rise" ? 0 : 1}]
    if {![driven $bench $pin $levels $from] || [driven $bench $pin $levels [expr {1 - $from}]]} {
        error "[dict get $bench cell]: the $edge edge of $pin in {$levels} does not turn the output off"
    }
    return [tecapa::logic::output_level [dict get $bench function] [dict get $bench inputs] $pin $levels $from]
}

# one deck per table and edge
proc tecapa::direct::plan {options corner} {
    set build [dict get $options build]
    set work {}
    foreach cell [tecapa::checks::written_cells $options $corner] {
        set bench [tecapa::bench::make $cell $corner]
        set tables [dict create]
        set all [tecapa::model::read [tecapa::layout::path $build model $corner $cell]]
        foreach row $all {
            dict lappend tables [list [dict get $row pin] [dict get $row condition] [dict get $row state]] $row
        }

        # the extremes of each pin and edge over the switching, held and quiet values, as the
        # capacitance report gives them
        lassign [tecapa::kit::index $cell $corner] kit_slews kit_loads
        set ranges [tecapa::model::liberty_figures $all $kit_slews $kit_loads]
        dict for {key rows} $tables {
            lassign $key pin condition state
            set slews [lsort -unique -real [lmap row $rows {dict get $row slew}]]
            set loads [lsort -unique -real [lmap row $rows {expr {[dict get $row load] eq "" ? 0 : [dict get $row load]}}]]
            set points [points $condition $slews $loads]
            foreach edge [lsort -unique [lmap row $rows {dict get $row edge}]] {
                set dir [tecapa::layout::path $build direct $corner $cell "${condition}_${pin}_${state}_$edge"]
                deck $bench $pin $condition $state $edge $points $dir
                lappend work [dict create cell $cell pin $pin condition $condition state $state edge $edge \
                    points $points dir $dir rows $rows bench $bench ranges $ranges]
            }
        }

        # disable delays, between the points of their own grids
        if {[dict get $bench three_state] ne ""} {
            set tables [dict create]
            foreach row [tecapa::timing::read_disable [tecapa::layout::path $build disable $corner $cell]] {
                dict lappend tables [list [dict get $row pin] [dict get $row state] [dict get $row input_edge]] $row
            }
            if {[dict size $tables] == 0} {
                error "$cell has no disable delays to compare"
            }
            dict for {key rows} $tables {
                lassign $key pin state edge
                set slews [lsort -unique -real [lmap row $rows {dict get $row slew}]]
                set loads [lsort -unique -real [lmap row $rows {dict get $row load}]]
                set points [points switching $slews $loads]
                set dir [tecapa::layout::path $build direct $corner $cell "disable_${pin}_${state}_$edge"]
                disable_deck $bench $pin $state $edge $points $dir
                lappend work [dict create cell $cell pin $pin condition disable state $state edge $edge \
                    points $points dir $dir rows $rows bench $bench]
            }
        }
    }
    return $work
}

# disable delays of one deck against the written three_state_disable group
proc tecapa::direct::compare_disable {build corner w} {
    set cell [dict get $w cell]
    set pin [dict get $w pin]
    set edge [dict get $w edge]
    set bench [dict get $w bench]
    set vdd [dict get $bench vdd]
    set dir [dict get $w dir]
    set names {}
    for {set index 0} {$index < [llength [dict get $w points]]} {incr index} {
        lappend names p$index.first p$index.last p$index.released p$index.out_low p$index.out_high p$index.steps
    }
    set results [tecapa::measure::read_results [file join $dir ngspice.log] $names]
    set levels [tecapa::logic::label_state [dict get $w state]]
    set driven [driven_level $bench $pin $levels $edge]
    set lib [tecapa::layout::path $build lib $corner $cell]
    set groups {}
    foreach arc [tecapa::specify::liberty_arcs [tecapa::kit::read_file $lib] $cell $lib] {
        lassign $arc input output condition tables when type
        if {$input eq $pin && $type eq "three_state_disable"} {
            lappend groups $tables
        }
    }
    if {[llength $groups] != 1} {
        error "$lib: [llength $groups] three_state_disable groups of pin $pin"
    }
    set out [expr {$driven ? "fall" : "rise"}]
    foreach name [list cell_$out ${out}_transition] {
        if {![dict exists [lindex $groups 0] $name]} {
            error "$lib: the three_state_disable group of pin $pin has no $name"
        }
    }
    set written [lindex $groups 0]
    set timings {}
    set index 0
    foreach point [dict get $w points] {
        lassign $point slew load
        if {[dict get $results p$index.steps] > $tecapa::deck::step_limit} {
            error "$dir: point $index took more than $tecapa::deck::step_limit time points"
        }
        settled [dict get $results p$index.first] $driven $vdd "before the disabling edge at slew $slew" $dir
        set last [dict get $results p$index.last]
        if {$driven ? $last > 0.5 * $vdd : $last < 0.5 * $vdd} {
            error "$dir: the output ends at $last V at slew $slew, load $load, on the side of its driven rail"
        }
        set stimulus [stimulus [dict get $bench thresholds] [dict get $bench derate] $vdd $slew $edge]
        lassign [timing $stimulus [dict get $bench thresholds] $vdd [dict get $bench derate] $edge \
            [dict get $results p$index.released] [dict get $results p$index.out_low] [dict get $results p$index.out_high]] \
            delay slew_out
        set where "the disable arc of $cell/$pin/[dict get $w state] at slew $slew ns, load $load pF"
        set fields [dict create pin $pin edge $edge state [dict get $w state] slew $slew load $load]
        lappend timings [list "cell_$out of $where" $delay [table_at [dict get $written cell_$out] $slew $load] \
                [dict merge [dict create series disable_cell_$out] $fields]] \
            [list "${out}_transition of $where" $slew_out [table_at [dict get $written ${out}_transition] $slew $load] \
                [dict merge [dict create series disable_${out}_transition] $fields]]
        incr index
    }
    return $timings
}

# comparisons of one deck
proc tecapa::direct::compare {build corner w} {
    set cell [dict get $w cell]
    set pin [dict get $w pin]
    set edge [dict get $w edge]
    set condition [dict get $w condition]
    set bench [dict get $w bench]
    set vdd [dict get $bench vdd]
    set dir [dict get $w dir]
    set count [llength [dict get $w points]]
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names p$index.charge p$index.first p$index.last p$index.steps
        if {$condition eq "switching"} {
            lappend names p$index.out_mid p$index.out_low p$index.out_high
        }
    }
    set results [tecapa::measure::read_results [file join $dir ngspice.log] $names]
    if {![dict exists $w ranges $pin ${edge}_extremes]} {
        error "$cell/$pin has no reported $edge extremes"
    }
    lassign [dict get $w ranges $pin ${edge}_extremes] low high
    set table [dict get [tecapa::model::tables [dict get $w rows] $pin $edge $condition] [dict get $w state]]
    set levels [tecapa::logic::label_state [dict get $w state]]
    lassign [levels $bench $pin $condition $levels $edge] first last

    # stage held is reported only and lies outside the extremes
    if {$condition eq "stage_held"} {
        set low ""
        set high ""
    }
    set lib [tecapa::layout::path $build lib $corner $cell]
    if {$condition eq "switching"} {
        set enabling [expr {![driven $bench $pin $levels [expr {$edge eq "rise" ? 0 : 1}]]}]
        set written [written_arc [tecapa::specify::liberty_arcs [tecapa::kit::read_file $lib] $cell $lib] $pin $levels $enabling $lib]
        set out [expr {$last ? "rise" : "fall"}]
        foreach name [list cell_$out ${out}_transition] {
            if {![dict exists $written $name]} {
                error "$lib: the arc from $pin in state {$levels} has no $name"
            }
        }
    }
    set comparisons {}
    set timings {}
    set index 0
    foreach point [dict get $w points] {
        lassign $point slew load
        if {[dict get $results p$index.steps] > $tecapa::deck::step_limit} {
            error "$dir: point $index took more than $tecapa::deck::step_limit time points"
        }
        settled [dict get $results p$index.first] $first $vdd "before the edge at slew $slew" $dir
        if {$last ne ""} {
            settled [dict get $results p$index.last] $last $vdd "after the edge at slew $slew" $dir
        }
        set stimulus [stimulus [dict get $bench thresholds] [dict get $bench derate] $vdd $slew $edge]
        set direct [capacitance [dict get $results p$index.charge] $stimulus]
        set model [tecapa::model::value_at $table $condition $slew $load]
        set where "$cell/$pin/$edge/$condition/[dict get $w state] at slew $slew ns, load $load pF"
        set fields [dict create pin $pin edge $edge state [dict get $w state] slew $slew load $load]
        lappend comparisons [list $where $direct $model $low $high [dict merge [dict create series $condition] $fields]]
        if {$condition eq "switching"} {
            lassign [timing $stimulus [dict get $bench thresholds] $vdd [dict get $bench derate] $edge \
                [dict get $results p$index.out_mid] [dict get $results p$index.out_low] [dict get $results p$index.out_high]] \
                delay slew_out
            lappend timings [list "cell_$out of $where" $delay [table_at [dict get $written cell_$out] $slew $load] \
                    [dict merge [dict create series cell_$out] $fields]] \
                [list "${out}_transition of $where" $slew_out [table_at [dict get $written ${out}_transition] $slew $load] \
                    [dict merge [dict create series ${out}_transition] $fields]]
        }
        incr index
    }
    return [list $comparisons $timings]
}

proc tecapa::direct::report {build corner comparisons} {
    variable fraction
    variable floor_ff
    set pass 1
    set lines {}
    set verdicts {}
    dict for {cell list} $comparisons {
        set points [tecapa::layout::path $build points $corner direct-capacitance $cell]
        file delete $points
        set result [judge $list $fraction $floor_ff]
        set worst [dict get $result worst]
        lappend lines [format "direct-capacitance %s %s: %d points, worst error %.3f fF (%.2f %%, allowed %.3f fF) at %s, %d outside the reported extremes: %s" \
            $corner $cell [llength $list] [dict get $worst error] [dict get $worst percent] [dict get $worst tolerance] \
            [dict get $worst label] [llength [dict get $result range_misses]] [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]
        foreach miss [dict get $result range_misses] {
            lappend lines "  $miss"
        }
        puts [join [lrange $lines end-[llength [dict get $result range_misses]] end] \n]
        if {![dict get $result pass]} {
            set pass 0
            fail direct-capacitance $build $corner $cell $worst
        }

        # digest taken after a failing cell has left build/lib, as the verdicts take it, so the two agree
        write_points $points [tecapa::checks::library_digest $build $corner $cell] $list $fraction $floor_ff
        lappend verdicts [list $cell [dict get $result pass] \
            [format "worst error %.3f fF (%.2f %%, allowed %.3f fF), %d of %d values outside the reported extremes" \
                [dict get $worst error] [dict get $worst percent] [dict get $worst tolerance] \
                [llength [dict get $result range_misses]] [llength $list]] \
            [dict get $worst label]]
    }
    tecapa::checks::record $build $corner direct-capacitance $lines
    tecapa::checks::verdicts $build $corner direct-capacitance $verdicts
    return $pass
}

# a cell that misses leaves the library
proc tecapa::direct::fail {check build corner cell worst} {
    puts "$check FAIL: $cell at $corner"
    tecapa::checks::leave_out $build $corner $cell [format "%s worst error %.2f %%" $check [dict get $worst percent]]
}

proc tecapa::direct::report_timing {build corner timings cells} {
    variable fraction
    variable floor_ns
    set pass 1
    set lines {}
    set verdicts {}
    foreach cell $cells {
        if {![dict exists $timings $cell]} {
            error "$cell has no switching run to compare its delays and slews with"
        }
        set list [dict get $timings $cell]
        set points [tecapa::layout::path $build points $corner direct-timing $cell]
        file delete $points
        set result [judge_timing $list $fraction $floor_ns]
        set worst [dict get $result worst]
        set figure [format "worst error %.2f ps (%.2f %%, allowed %.2f ps) over %d delays and slews" \
            [expr {1000 * [dict get $worst error]}] [dict get $worst percent] [expr {1000 * [dict get $worst tolerance]}] \
            [llength $list]]
        set line [format "direct-timing %s %s: %d delays and slews, worst error %.2f ps (%.2f %%, allowed %.2f ps) at %s: %s" \
            $corner $cell [llength $list] [expr {1000 * [dict get $worst error]}] [dict get $worst percent] \
            [expr {1000 * [dict get $worst tolerance]}] [dict get $worst label] [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]
        lappend lines $line
        puts $line

        # the disable tables on their own, whose worst the cell's line may hide
        set disable [lmap comparison $list {
            if {![string match "* of the disable arc of *" [lindex $comparison 0]]} continue
            set comparison
        }]
        if {[llength $disable] > 0} {
            set part [dict get [judge_timing $disable $fraction $floor_ns] worst]
            set line [format "  of which three_state_disable: %d delays and slews, worst error %.2f ps (%.2f %%, allowed %.2f ps) at %s" \
                [llength $disable] [expr {1000 * [dict get $part error]}] [dict get $part percent] \
                [expr {1000 * [dict get $part tolerance]}] [dict get $part label]]
            lappend lines $line
            puts $line
        }
        if {![dict get $result pass]} {
            set pass 0
            fail direct-timing $build $corner $cell $worst
        }
        write_points $points [tecapa::checks::library_digest $build $corner $cell] $list $fraction $floor_ns
        lappend verdicts [list $cell [dict get $result pass] $figure [dict get $worst label]]
    }
    tecapa::checks::record $build $corner direct-timing $lines
    tecapa::checks::verdicts $build $corner direct-timing $verdicts
    return $pass
}

# every compared point of a cell and the library it was compared with
proc tecapa::direct::write_points {path digest comparisons fraction floor} {
    variable points_header
    if {![regexp {^[0-9a-f]{64}$} $digest]} {
        error "$path: '$digest' is not the sha256 of a library"
    }
    set lines [list "# library sha256 $digest" [join $points_header ,]]
    foreach comparison $comparisons {
        if {[llength $comparison] ni {4 6}} {
            error "$path: [lindex $comparison 0] carries no point to write"
        }
        lassign $comparison label direct model
        set fields [lindex $comparison end]
        set names {}
        foreach key {series pin edge state} {
            set name [dict get $fields $key]
            if {[regexp {[,\n]} $name] || $name eq ""} {
                error "$path: $key '$name' of $label can't be written"
            }
            lappend names $name
        }
        set numbers [list [dict get $fields slew] [dict get $fields load] $direct $model \
            [expr {max($fraction * abs($direct), $floor)}]]
        lappend lines [join [concat $names [lmap number $numbers {format %.6g $number}]] ,]
    }
    tecapa::model::write_lines $path $lines
}

proc tecapa::direct::read_points {path} {
    variable points_header
    variable capacitance_series
    variable timing_series
    if {![file exists $path]} {
        error "no direct points: $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    if {![regexp {^# library sha256 ([0-9a-f]{64})$} [lindex $lines 0] -> digest]} {
        error "$path: no library digest in '[lindex $lines 0]'"
    }
    if {[split [lindex $lines 1] ,] ne $points_header} {
        error "$path: unexpected header '[lindex $lines 1]'"
    }

    # known series, the disable tables among them
    set known [concat $capacitance_series $timing_series [lmap name $timing_series {string cat disable_ $name}]]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $points_header]} {
            error "$path: garbled row '$line'"
        }
        lassign $fields series pin edge state slew load direct model allowed
        set garbled [expr {$series ni $known || $pin eq "" || $edge ni {rise fall} || $state eq ""}]
        foreach number [list $slew $load $direct $model $allowed] {
            if {![tecapa::measure::finite $number]} {
                set garbled 1
            }
        }
        if {$garbled} {
            error "$path: garbled row '$line'"
        }
        if {$allowed <= 0} {
            error "$path: allowed error '$allowed' is not positive in '$line'"
        }
        set row [dict create]
        foreach name $points_header value $fields {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no points"
    }
    return [dict create digest $digest rows $rows]
}
