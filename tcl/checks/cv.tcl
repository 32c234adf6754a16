namespace eval tecapa::cvwindow {
    variable cell tecapa_schmitt_1
    variable pin A
    variable fraction 0.9
    variable half_width 0.02
    variable bound_pct 5.0

    # stimulus of its own, apart from the curves'
    variable lead 0.2e-9
    variable segments 1000
    variable settle 0.5e-9
}

# ramp, window instants and the level the output is held at
proc tecapa::cvwindow::stimulus {vdd full edge} {
    variable lead
    variable segments
    variable settle
    variable fraction
    variable half_width
    set first [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set last [expr {$vdd - $first}]
    set points [list 0 $first]
    for {set k 0} {$k <= $segments} {incr k} {
        lappend points [format %.12g [expr {$lead + $full * $k / double($segments)}]] \
            [format %.12g [expr {$first + ($last - $first) * $k / double($segments)}]]
    }
    set stop [expr {$lead + $full + $settle}]
    lappend points [format %.12g $stop] [format %.12g $last]
    set low [expr {$vdd * ($fraction - $half_width)}]
    set high [expr {$vdd * ($fraction + $half_width)}]
    set at_low [expr {$lead + $full * abs($low - $first) / $vdd}]
    set at_high [expr {$lead + $full * abs($high - $first) / $vdd}]
    return [dict create ramp $points stop $stop from [expr {min($at_low, $at_high)}] to [expr {max($at_low, $at_high)}] \
        low $low high $high hold [expr {$edge eq "rise" ? $vdd : 0.0}]]
}

# charge over swing of the window, in fF
proc tecapa::cvwindow::window_value {charge v_from v_to} {
    if {$v_to == $v_from} {
        error "the window holds no swing"
    }
    return [expr {-$charge / ($v_to - $v_from) * 1e15}]
}

# the written curve {volts values} of one condition, edge and slew, by the check's own reader
proc tecapa::cvwindow::read_curve {path condition edge slew} {
    if {![file exists $path]} {
        error "no curves: $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    if {[lindex $lines 0] ne "pin,condition,edge,slew,load,volt,capacitance"} {
        error "$path: no header of a curve file"
    }
    set volts {}
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            error "$path: garbled line '$line'"
        }
        lassign $fields -> row_condition row_edge row_slew -> volt value
        if {![tecapa::measure::finite $volt] || ![tecapa::measure::finite $value]} {
            error "$path: garbled line '$line'"
        }
        if {$row_condition eq $condition && $row_edge eq $edge && $row_slew == $slew} {
            lappend volts $volt
            lappend values $value
        }
    }
    if {[llength $volts] < 2} {
        error "$path: no curve of $condition $edge at slew $slew"
    }
    return [list $volts $values]
}

# mean of a curve between low and high, by the trapezoid rule over 41 points
proc tecapa::cvwindow::mean {curve low high} {
    lassign $curve volts values
    if {$low < [lindex $volts 0] || $high > [lindex $volts end] || $high <= $low} {
        error "window $low to $high V lies outside the curve"
    }
    set samples {}
    for {set k 0} {$k <= 40} {incr k} {
        set v [expr {$low + ($high - $low) * $k / 40.0}]
        set index 0
        while {$index < [llength $volts] - 2 && [lindex $volts [expr {$index + 1}]] < $v} {
            incr index
        }
        set v0 [lindex $volts $index]
        set v1 [lindex $volts [expr {$index + 1}]]
        set c0 [lindex $values $index]
        set c1 [lindex $values [expr {$index + 1}]]
        lappend samples [expr {$c0 + ($c1 - $c0) * ($v - $v0) / ($v1 - $v0)}]
    }
    set sum 0.0
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        set sum [expr {$sum + ($a + $b) / 2.0}]
    }
    return [expr {$sum / 40.0}]
}

# each edge's curve against its window, and each window against the other edge's curve, so that
# a swapped edge shows
proc tecapa::cvwindow::judge {windows curves} {
    variable bound_pct
    set result [dict create pass 1 lines {}]
    foreach edge {rise fall} other {fall rise} {
        set window [dict get $windows $edge]
        if {![tecapa::measure::finite $window] || $window <= 0} {
            error "the $edge window gives '$window' fF"
        }
        set error [expr {100.0 * abs([dict get $curves $edge] - $window) / $window}]
        set apart [expr {100.0 * abs([dict get $curves $other] - $window) / $window}]
        dict set result $edge [list $error $apart]
        if {$error > $bound_pct} {
            dict set result pass 0
        }
        if {$apart <= $bound_pct} {
            dict set result pass 0
            dict lappend result lines "the $other curve lies within the bound of the $edge window, so a swapped edge would pass"
        }
    }
    return $result
}

proc tecapa::cvwindow::run {options} {
    variable cell
    variable pin
    variable fraction
    variable half_width
    variable bound_pct
    if {[dict get $options cells_given] && [dict get $options cells] ne [list $cell]} {
        error "cv-window is defined on $cell alone, and --cells names [join [dict get $options cells] {, }]"
    }
    set build [dict get $options build]
    set pass 1
    foreach corner [dict get $options corners] {
        set conditions [tecapa::kit::corner $corner]
        set library [tecapa::kit::library $corner]
        set thresholds [dict get $library thresholds]
        set vdd [dict get $conditions vdd]
        set slew [lindex [lindex [tecapa::kit::index $cell $corner] 0] 0]
        set subckt [tecapa::kit::subckt $cell]
        set info [tecapa::kit::cell $cell]
        set dirs {}
        set stimuli [dict create]
        foreach edge {rise fall} {
            set low [dict get $thresholds slew_lower_threshold_pct_$edge]
            set high [dict get $thresholds slew_upper_threshold_pct_$edge]
            set full [expr {$slew * 1e-9 * [dict get $library derate] * 100.0 / ($high - $low)}]
            set stimulus [stimulus $vdd $full $edge]
            dict set stimuli $edge $stimulus
            set values [dict create section [dict get $conditions section] temp [dict get $conditions temp] vdd $vdd \
                pin $pin output [dict get $info output] cell $cell ports [join [dict get $subckt ports]] \
                ramp [join [dict get $stimulus ramp]] hold [dict get $stimulus hold] \
                tstep [format %.12g [expr {$full / 1000.0}]] tmax [format %.12g [expr {$full / 1000.0}]] \
                tstop [format %.12g [dict get $stimulus stop]] from [format %.12g [dict get $stimulus from]] \
                to [format %.12g [dict get $stimulus to]]]
            set dir [tecapa::layout::path $build direct $corner $cell cv_window_$edge]
            tecapa::deck::write $dir [tecapa::deck::substitute [tecapa::deck::template cv_window] $values] [dict get $subckt text]
            lappend dirs $dir
        }
        set runs [tecapa::pool::run $dirs [dict get $options jobs] "cv-window $corner "]
        set windows [dict create]
        set curves [dict create]
        foreach edge {rise fall} dir $dirs {
            if {[dict get $runs $dir status] ne "ok"} {
                error "$dir: [dict get $runs $dir status]"
            }
            set results [tecapa::measure::read_results [file join $dir ngspice.log] {q v_from v_to}]
            dict set windows $edge [window_value [dict get $results q] [dict get $results v_from] [dict get $results v_to]]
            set stimulus [dict get $stimuli $edge]
            dict set curves $edge [mean [read_curve [tecapa::layout::path $build cv $corner $cell] held $edge $slew] \
                [dict get $stimulus low] [dict get $stimulus high]]
        }
        set result [judge $windows $curves]
        set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
        set line [format "cv-window %s %s/%s held, slew %s ns, %.4f to %.4f V: rise window %.4f fF, curve %.4f fF (%.2f %%, the fall curve %.1f %% away); fall window %.4f fF, curve %.4f fF (%.2f %%, the rise curve %.1f %% away); bound %.0f %%: %s" \
            $corner $cell $pin $slew [expr {$vdd * ($fraction - $half_width)}] [expr {$vdd * ($fraction + $half_width)}] \
            [dict get $windows rise] [dict get $curves rise] {*}[dict get $result rise] \
            [dict get $windows fall] [dict get $curves fall] {*}[dict get $result fall] $bound_pct $verdict]
        puts $line
        foreach note [dict get $result lines] {
            puts "cv-window $corner: $note"
        }
        if {![dict get $result pass]} {
            puts "cv-window FAIL: $cell at $corner"
            set pass 0
        }
        tecapa::checks::record $build $corner cv-window [concat [list $line] [dict get $result lines]]
    }
    return $pass
}
