namespace eval tecapa::cv {
    variable cells {tecapa_schmitt_1 tecapa_schmitt_cascade_1 sg13g2_inv_1}
    variable pin A
    variable conditions {held switching}
    variable start 0.1e-9
    variable settle 2e-9
    variable steps_per_ramp 400

    # voltages at which the curve is written, as fractions of VDD
    variable grid_steps 120
    variable grid_low 0.02
    variable grid_high 0.98
}

# the kit's fastest and slowest slew of the cell's index, and its smallest load
proc tecapa::cv::points {cell corner} {
    lassign [tecapa::kit::index $cell $corner] slews loads
    return [list [list [lindex $slews 0] [lindex $slews end]] [lindex $loads 0]]
}

proc tecapa::cv::plan {vdd slew_ns derate lower upper edge} {
    variable start
    variable settle
    variable steps_per_ramp
    set duration [expr {$slew_ns * 1e-9 * $derate / ($upper - $lower)}]
    set v0 [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set v1 [expr {$vdd - $v0}]
    set stop [expr {$start + $duration + $settle}]

    # a breakpoint at every step of the ramp keeps the time step small while the input moves,
    # and the settling after it takes larger steps
    set ramp [list 0 $v0]
    for {set k 0} {$k <= $steps_per_ramp} {incr k} {
        set fraction [expr {double($k) / $steps_per_ramp}]
        lappend ramp [expr {$start + $fraction * $duration}] [expr {$v0 + ($v1 - $v0) * $fraction}]
    }
    lappend ramp $stop $v1
    return [dict create edge $edge vdd $vdd start $start duration $duration stop $stop \
        slope [expr {($v1 - $v0) / $duration}] step [expr {$stop / $steps_per_ramp}] ramp $ramp]
}

# output levels {before after} of a run; a held output keeps its level before the edge
proc tecapa::cv::levels {bench edge condition} {
    set function [dict get $bench function]
    set inputs [dict get $bench inputs]
    set pin [lindex $inputs 0]
    set before [tecapa::logic::output_level $function $inputs $pin {} [expr {$edge eq "rise" ? 0 : 1}]]
    if {$condition eq "held"} {
        return [list $before $before]
    }
    return [list $before [tecapa::logic::output_level $function $inputs $pin {} [expr {$edge eq "rise" ? 1 : 0}]]]
}

proc tecapa::cv::write_deck {bench plan condition load_pf dir} {
    set si tecapa::deck::si
    set output [dict get $bench output]
    lassign [levels $bench [dict get $plan edge] $condition] before
    if {$condition eq "held"} {
        set line "vhold $output 0 [expr {$before ? [dict get $plan vdd] : 0}]"
    } else {
        set line "cload $output 0 [$si [expr {$load_pf * 1e-12}]]"
    }
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] vdd [dict get $plan vdd] \
        pin [lindex [dict get $bench inputs] 0] output $output cell [dict get $bench cell] \
        ports [join [dict get $bench ports]] output_line $line \
        ramp [join [lmap value [dict get $plan ramp] {$si $value}]] step_limit $tecapa::deck::step_limit \
        tstep [$si [dict get $plan step]] tmax [$si [dict get $plan step]] tstop [$si [dict get $plan stop]] \
        start [$si [dict get $plan start]] end [$si [expr {0.999 * [dict get $plan stop]}]]]
    return [tecapa::deck::write $dir [tecapa::deck::substitute [tecapa::deck::template cv] $values] [dict get $bench netlist]]
}

# the trace {time input current} of a run, in the order ngspice wrote it
proc tecapa::cv::read_trace {path} {
    if {![file exists $path]} {
        error "no trace: $path"
    }
    set points {}
    foreach line [split [string trim [tecapa::kit::read_file $path]] \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != 4} {
            error "$path: a trace line holds [llength $words] words, not 4: '$line'"
        }
        lassign $words time input other_time current
        foreach value [list $time $input $current] {
            if {![tecapa::measure::finite $value]} {
                error "$path: '$value' is not a number"
            }
        }
        if {$other_time != $time} {
            error "$path: the two columns of time differ at $time"
        }
        lappend points [list $time $input $current]
    }
    if {[llength $points] < 2} {
        error "$path: a trace of [llength $points] points"
    }
    return $points
}

# capacitance in fF at each voltage of volts, from the points of the trace inside the ramp; the
# current of a source counts positive into its positive terminal, so a pin that takes charge
# draws a current of the sign opposite to the slope
proc tecapa::cv::curve {points plan volts} {
    set begin [dict get $plan start]
    set end [expr {$begin + [dict get $plan duration]}]
    set slope [dict get $plan slope]
    set inside {}
    foreach point $points {
        lassign $point time input current
        if {$time >= $begin && $time <= $end} {
            lappend inside [list $input [expr {-$current / $slope * 1e15}]]
        }
    }
    if {[llength $inside] < 2} {
        error "the trace holds [llength $inside] points within the ramp"
    }
    if {$slope < 0} {
        set inside [lreverse $inside]
    }
    set result {}
    foreach volt $volts {
        lappend result [interpolate $inside $volt]
    }
    return $result
}

# linear between the two samples around v, on samples sorted by rising voltage
proc tecapa::cv::interpolate {samples v} {
    set previous ""
    foreach sample $samples {
        lassign $sample x y
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {$x < $x0} {
                error "the input voltage of the trace does not rise monotonically at $x V"
            }
            if {$v >= $x0 && $v <= $x} {
                if {$x == $x0} {
                    return $y0
                }
                return [expr {$y0 + ($y - $y0) * ($v - $x0) / ($x - $x0)}]
            }
        }
        set previous $sample
    }
    error "$v V lies outside the ramp's samples"
}

proc tecapa::cv::volts {vdd} {
    variable grid_steps
    variable grid_low
    variable grid_high
    set result {}
    for {set k 0} {$k <= $grid_steps} {incr k} {
        lappend result [expr {$vdd * ($grid_low + ($grid_high - $grid_low) * $k / double($grid_steps))}]
    }
    return $result
}

proc tecapa::cv::dir {build corner cell condition edge slew} {
    return [tecapa::layout::path $build run $corner $cell cv_${condition}_${edge}_$slew]
}

# every curve of the cells at one corner: {cell {condition {edge {slew {volts values}}}}}
proc tecapa::cv::measure {build corner cells jobs} {
    variable conditions
    set plans [dict create]
    set dirs {}
    foreach cell $cells {
        set bench [tecapa::bench::make $cell $corner]
        set thresholds [dict get $bench thresholds]
        lassign [points $cell $corner] slews load
        foreach condition $conditions {
            foreach edge {rise fall} {
                foreach slew $slews {
                    set plan [plan [dict get $bench vdd] $slew [dict get $bench derate] \
                        [expr {[dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}] \
                        [expr {[dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}] $edge]
                    set dir [dir $build $corner $cell $condition $edge $slew]
                    write_deck $bench $plan $condition $load $dir
                    dict set plans $dir [dict create plan $plan bench $bench condition $condition]
                    lappend dirs $dir
                }
            }
        }
    }
    set runs [tecapa::pool::run $dirs $jobs "cv $corner "]
    set curves [dict create]
    foreach cell $cells {
        lassign [points $cell $corner] slews load
        foreach condition $conditions {
            foreach edge {rise fall} {
                foreach slew $slews {
                    set dir [dir $build $corner $cell $condition $edge $slew]
                    set entry [dict get $plans $dir]
                    set plan [dict get $entry plan]
                    if {[dict get $runs $dir status] ne "ok"} {
                        error "$dir: [dict get $runs $dir status]"
                    }
                    set results [tecapa::measure::read_results [file join $dir ngspice.log] {before after steps}]
                    check_run $results [dict get $entry bench] $plan $condition $dir
                    set volts [volts [dict get $plan vdd]]
                    set values [curve [read_trace [file join $dir cv.txt]] $plan $volts]
                    dict set curves $cell $condition $edge $slew [list $volts $values]
                }
            }
        }
    }
    return $curves
}

# settled output before the ramp and, when it is free, at the other rail after it
proc tecapa::cv::check_run {results bench plan condition origin} {
    lassign [levels $bench [dict get $plan edge] $condition] before after
    tecapa::measure::check_steps [dict get $results steps] $origin
    tecapa::measure::check_rail [dict get $results before] $before [dict get $plan vdd] "at the start" $origin
    tecapa::measure::check_rail [dict get $results after] $after [dict get $plan vdd] "at the end" $origin
}

proc tecapa::cv::write_curves {path cell curves load} {
    variable pin
    set lines [list "pin,condition,edge,slew,load,volt,capacitance"]
    dict for {condition edges} $curves {
        dict for {edge slews} $edges {
            dict for {slew curve} $slews {
                lassign $curve volts values
                foreach volt $volts value $values {
                    lappend lines [join [list $pin $condition $edge $slew $load [format %.6g $volt] [format %.6g $value]] ,]
                }
            }
        }
    }
    tecapa::model::write_lines $path $lines
}

# the value of a curve at v, linear between its voltages
proc tecapa::cv::at {curve v} {
    lassign $curve volts values
    return [interpolate [lmap volt $volts value $values {list $volt $value}] $v]
}

# the voltage where two curves on the same voltages differ most: {volt first second}
proc tecapa::cv::widest {first second} {
    lassign $first volts values
    lassign $second other_volts other_values
    if {$volts ne $other_volts} {
        error "the two curves are not on the same voltages"
    }
    set best ""
    foreach volt $volts a $values b $other_values {
        if {$best eq "" || abs($a - $b) > abs([lindex $best 1] - [lindex $best 2])} {
            set best [list $volt $a $b]
        }
    }
    return $best
}

# report rows of one corner: per cell, condition and slew, the value of both edges at V_L, V_H and
# the kit's delay threshold, and where they differ most
proc tecapa::cv::report {corner curves marks} {
    set lines [list "# Input capacitance against input voltage at $corner" "" \
        "Generated by bin/tecapa cv. The capacitance of pin A along a straight ramp (the source current over the ramp's slope), in fF, for a rising and a falling input." \
        "Switching runs drive the kit's smallest load of the grid, held runs force the output at its level before the edge." ""]
    dict for {cell conditions} $curves {
        lappend lines "## $cell" ""
        set cell_marks [dict get $marks $cell]
        set header "| condition | slew (ns) |"
        set rule "| --- | --- |"
        dict for {name volt} $cell_marks {
            append header " $name ([format %.4f $volt] V) rise / fall |"
            append rule " --- |"
        }
        append header " largest difference (V: rise / fall) |"
        append rule " --- |"
        lappend lines $header $rule
        dict for {condition edges} $conditions {
            dict for {slew rise} [dict get $edges rise] {
                set fall [dict get $edges fall $slew]
                set row "| $condition | $slew |"
                dict for {name volt} $cell_marks {
                    append row [format " %.3f / %.3f |" [at $rise $volt] [at $fall $volt]]
                }
                lassign [widest $rise $fall] volt a b
                append row [format " %.4f: %.3f / %.3f |" $volt $a $b]
                lappend lines $row
            }
        }
        lappend lines ""
    }
    return $lines
}

# the curves of the cells at each corner, with V_L and V_H of an own cell from its thresholds
proc tecapa::cv::run {options} {
    variable pin
    set build [dict get $options build]
    foreach cell [dict get $options cells] {
        if {[dict get [tecapa::kit::cell $cell] inputs] ne [list $pin]} {
            error "cv drives pin $pin of cells with that one input, and $cell has [join [dict get [tecapa::kit::cell $cell] inputs] {, }]"
        }
    }
    foreach corner [dict get $options corners] {
        set curves [measure $build $corner [dict get $options cells] [dict get $options jobs]]
        set marks [dict create]
        dict for {cell conditions} $curves {
            lassign [points $cell $corner] slews load
            write_curves [tecapa::layout::path $build cv $corner $cell] $cell $conditions $load
            set bench [tecapa::bench::make $cell $corner]
            set cell_marks [dict create]
            if {$cell in [tecapa::kit::own_cells]} {
                set row [tecapa::hysteresis::read [tecapa::layout::path $build thresholds $corner $cell] $cell $corner]
                dict set cell_marks V_L [dict get $row vl]
                dict set cell_marks V_H [dict get $row vh]
            }
            dict set cell_marks "kit 50 %" [expr {[dict get $bench vdd] * [dict get $bench thresholds input_threshold_pct_rise] / 100.0}]
            dict set marks $cell $cell_marks
        }
        set lines [report $corner $curves $marks]
        tecapa::model::write_lines [tecapa::layout::path $build cv_report $corner] $lines
        puts "$corner: wrote [tecapa::layout::path $build cv_report $corner]"
    }
    return 0
}
