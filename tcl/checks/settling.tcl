namespace eval tecapa::settling {
    variable bound_pct 0.5
    variable factor 10
}

# the steps per transient are stretched with the waits, so that the largest time step stays as
# it was and only the waits differ between the two runs
proc tecapa::settling::measure {cells corner options factor tag} {
    set names {deck::start_time deck::settle_time deck::settle_per_pf deck::pull_tail deck::steps_per_stop
        sequential::steps_after_start}
    set saved [lmap name $names {set tecapa::$name}]
    try {
        foreach name $names value $saved {
            set tecapa::$name [expr {$value * $factor}]
        }
        set build [file join [dict get $options build] settling $tag]
        set run [tecapa::refine::begin $cells $corner $build]
        dict set run state [corners [dict get $run state]]
        set run [tecapa::refine::advance $run]
        set state [dict get [tecapa::refine::pool_round $run [dict get $options jobs]] state]
    } finally {
        foreach name $names value $saved {
            set tecapa::$name $value
        }
    }
    return $state
}

# every table at the kit's third slew and load, where the specify delays lie, and at its last
# slew and load, where the output settles slowest
proc tecapa::settling::corners {state} {
    dict for {cell entry} $state {
        if {[dict get $entry error] ne ""} {
            continue
        }
        set slews [dict get $entry kit_slews]
        set loads [dict get $entry kit_loads]
        dict for {group grid} [dict get $entry grids] {
            dict set grid slews [list [lindex $slews 2] [lindex $slews end]]
            dict set grid loads [list [lindex $loads 2] [lindex $loads end]]
            dict set entry grids $group $grid
        }
        dict set state $cell $entry
    }
    return $state
}

# worst of {label base longer}
proc tecapa::settling::judge {triples bound_pct} {
    if {[llength $triples] == 0} {
        error "no value to compare"
    }
    set worst -1
    set where ""
    foreach triple $triples {
        lassign $triple label base longer
        if {![tecapa::measure::finite $base] || ![tecapa::measure::finite $longer] || $base == 0} {
            error "can't compare $label: '$base' against '$longer'"
        }
        set change [expr {100.0 * abs($longer - $base) / abs($base)}]
        if {$change > $worst} {
            set worst $change
            set where $label
        }
    }
    return [dict create worst $worst where $where pass [expr {$worst <= $bound_pct}] count [llength $triples]]
}

# every measured figure that a table of the library is made from. The charge split outside the
# window (tecapa::measure::charge_split) is a figure of the report, and the charge after the
# source's last point runs on for as long as the wait
proc tecapa::settling::triples {base longer} {
    set skipped [concat {*}[lmap figure $tecapa::model::charge_figures {list rise_$figure fall_$figure}]]
    set triples {}
    dict for {name points} [dict get $base data] {
        dict for {point values} $points {
            dict for {key value} $values {
                if {$key in $skipped} {
                    continue
                }
                lappend triples [list "$name $key at $point" $value [dict get $longer data $name $point $key]]
            }
        }
    }
    return $triples
}

proc tecapa::settling::run {options} {
    variable bound_pct
    variable factor
    set pass 1
    foreach corner [dict get $options corners] {
        set cells [dict get $options cells]
        set base [measure $cells $corner $options 1 base]
        set longer [measure $cells $corner $options $factor longer]
        set lines {}
        set verdicts {}
        foreach cell $cells {
            foreach state [list $base $longer] {
                if {[dict get $state $cell error] ne ""} {
                    error "$cell: [dict get $state $cell error]"
                }
            }
            set result [judge [triples [dict get $base $cell] [dict get $longer $cell]] $bound_pct]
            lappend lines [format "settling %s %s: %d values, waits %d times longer move them by at most %.4f %% (bound %.1f %%) at %s: %s" \
                $corner $cell [dict get $result count] $factor [dict get $result worst] $bound_pct [dict get $result where] \
                [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]
            lappend verdicts [list $cell [dict get $result pass] \
                [format "largest change %.4f %% over %d values (bound %.1f %%)" [dict get $result worst] [dict get $result count] $bound_pct] \
                [dict get $result where]]
            if {![dict get $result pass]} {
                set pass 0
            }
        }
        puts [join $lines \n]
        tecapa::checks::record [dict get $options build] $corner settling $lines
        tecapa::checks::verdicts [dict get $options build] $corner settling $verdicts
    }
    return $pass
}
