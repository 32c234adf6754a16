namespace eval tecapa::measure {
    variable rail_fraction 0.01

    # the runs whose charge is also split outside the window, and how far the sum of the parts may
    # lie from ngspice's integral over the whole run, as a share of that integral
    variable split_kinds {switching quiet disabled}
    variable split_agreement 0.001
}

# Tcl reads nan and inf as doubles, and a NaN passes every comparison meant to stop it
proc tecapa::measure::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# results of a deck
proc tecapa::measure::read_results {log expected} {
    if {![file exists $log]} {
        error "no ngspice output: $log"
    }
    return [parse [tecapa::kit::read_file $log] $expected $log]
}

proc tecapa::measure::parse {text expected origin} {
    set found [dict create]
    foreach line [split $text \n] {
        # ngspice runs on after a refused command, so any complaint fails the job
        if {[regexp -nocase {^\s*error\y|\yfailed\y|^\s*fatal\y|out of interval|no such vector|timestep too small|too many args|^\s*alter:|simulation interrupted|^\s*warning: can't} $line]} {
            error "$origin: ngspice reports '[string trim $line]'"
        }
        if {![regexp {^(\S+) = (.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $expected} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$origin: $name is printed twice"
        }
        set value [string trim $value]
        if {![finite $value]} {
            error "$origin: $name is '$value', not a number"
        }
        dict set found $name $value
    }
    foreach name $expected {
        if {![dict exists $found $name]} {
            error "$origin: no result for $name"
        }
    }
    return $found
}

proc tecapa::measure::check_steps {steps origin} {
    set limit $tecapa::deck::step_limit
    if {$steps > $limit} {
        error "$origin: a transient took $steps time points, more than $limit"
    }
}

# settled output
proc tecapa::measure::check_rail {value level vdd what origin} {
    variable rail_fraction
    if {![finite $value] || ![finite $vdd] || $vdd <= 0} {
        error "$origin: can't judge the output $what: '$value' against VDD '$vdd'"
    }
    set rail [expr {$level ? $vdd : 0.0}]
    if {abs($value - $rail) > $rail_fraction * $vdd} {
        error [format "%s: output %s is %.4g V, not within %g %% of its rail at %.4g V" \
            $origin $what $value [expr {100 * $rail_fraction}] $rail]
    }
}

# charge to fF
proc tecapa::measure::charge_to_ff {charge swing} {
    return [expr {-$charge / $swing * 1e15}]
}

proc tecapa::measure::names {table count} {
    variable split_kinds
    set names {q q1 q2 before after steps}
    if {[dict get $table kind] in $split_kinds} {
        lappend names qpre qtail qpost qall
    }
    if {[dict get $table kind] eq "switching"} {
        lappend names mid lower upper
    }
    if {[dict get $table kind] eq "disable"} {
        set names {held before after off lower upper steps}
    }
    set expected {}
    for {set index 0} {$index < $count} {incr index} {
        foreach edge [tecapa::bench::edges $table] {
            foreach name $names {
                lappend expected p$index.$edge.$name
            }
        }
    }
    return $expected
}

# values of each point
proc tecapa::measure::read_deck {bench table points dir} {
    if {[tecapa::sequential::bench_is $bench]} {
        return [tecapa::sequential::read_deck $bench $table $points $dir]
    }
    set raw [read_results [file join $dir ngspice.log] [names $table [llength $points]]]
    set results {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set entry [dict create]
        foreach edge [tecapa::bench::edges $table] {
            set entry [dict merge $entry [read_edge $bench $table $raw p$index.$edge $slew $load $edge $dir]]
        }
        dict set results [list $slew $load] $entry
        incr index
    }
    return $results
}

proc tecapa::measure::read_edge {bench table raw key slew load edge dir} {
    set kind [dict get $table kind]
    set vdd [dict get $bench vdd]
    set plan [tecapa::deck::plan $bench $kind [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $edge]
    check_steps [dict get $raw $key.steps] $dir
    if {$kind eq "disable"} {
        return [read_disable $bench $table $raw $key $slew $load $edge $plan $dir]
    }
    set before [tecapa::bench::output_before $bench $table $edge]
    set after [expr {$kind in {switching disabled} ? [tecapa::bench::output_after $bench $table $edge] : $before}]
    check_rail [dict get $raw $key.before] $before $vdd "before the $edge edge at slew $slew" $dir

    # an output that no driver holds takes whatever the edge couples onto it
    if {![tecapa::bench::undriven_after $table]} {
        check_rail [dict get $raw $key.after] $after $vdd "at the end of the $edge edge at slew $slew, load $load" $dir
    }

    lassign [tecapa::deck::window $bench $plan] from to swing
    set values [list $edge [charge_to_ff [dict get $raw $key.q] $swing]]
    lassign [tecapa::deck::segments $bench $plan] - first second
    lappend values ${edge}_1 [charge_to_ff [dict get $raw $key.q1] $first] \
        ${edge}_2 [charge_to_ff [dict get $raw $key.q2] $second]
    if {$kind in $tecapa::measure::split_kinds} {
        lappend values {*}[charge_split $raw $key $vdd $edge "$dir: the $edge run at slew $slew, load $load"]
    }
    if {$kind eq "switching"} {
        set threshold [dict get $bench thresholds input_threshold_pct_$edge]
        set input [tecapa::deck::crossing $plan [expr {$threshold / 100.0}]]
        set measured [expr {abs([dict get $raw $key.upper] - [dict get $raw $key.lower])}]
        lappend values delay_$edge [expr {([dict get $raw $key.mid] - $input) * 1e9}] \
            slew_$edge [expr {$measured / [dict get $bench derate] * 1e9}]
    }
    return $values
}

# the run's charge over the whole swing, VDD, and its parts before the window, in it, after it while
# the input still moves and after the source's last point, each as a capacitance in fF; the parts
# must add up to ngspice's integral over the whole run
proc tecapa::measure::charge_split {raw key vdd edge origin} {
    variable split_agreement
    set parts {}
    foreach name {qall qpre q qtail qpost} {
        set value [dict get $raw $key.$name]
        if {![finite $value]} {
            error "$origin: $name is '$value', not a number"
        }
        dict set parts $name $value
    }
    set sum [expr {[dict get $parts qpre] + [dict get $parts q] + [dict get $parts qtail] + [dict get $parts qpost]}]
    set whole [dict get $parts qall]
    if {abs($sum - $whole) > $split_agreement * abs($whole)} {
        error [format "%s: the parts of the charge add up to %.6g C, the whole run gives %.6g C, more than %g %% apart" \
            $origin $sum $whole [expr {100 * $split_agreement}]]
    }
    set swing [expr {$edge eq "rise" ? $vdd : -$vdd}]
    set values {}
    foreach {figure name} {whole qall pre qpre inside q tail qtail post qpost} {
        lappend values ${edge}_$figure [charge_to_ff [dict get $parts $name] $swing]
    }
    return $values
}

# a disable delay and the pulled output's slew: the output starts at its driven rail, the enabled
# driver holds it within half the delay's threshold against the pull, and at the end it lies past
# the threshold, towards the pull's rail
proc tecapa::measure::read_disable {bench table raw key slew load edge plan dir} {
    set vdd [dict get $bench vdd]
    set driven [tecapa::bench::output_before $bench $table $edge]
    set fraction $tecapa::deck::disable_fraction
    set where "at slew $slew, load $load"
    check_rail [dict get $raw $key.before] $driven $vdd "before the $edge edge $where" $dir
    set rail [expr {$driven ? $vdd : 0.0}]
    set held [dict get $raw $key.held]
    if {abs($held - $rail) > $fraction / 2.0 * $vdd} {
        error [format "%s: the enabled output holds %.4g V against the pull, more than %g %% of VDD from its rail at %.4g V" \
            $dir $held [expr {50.0 * $fraction}] $rail]
    }
    set off [expr {$rail + $fraction * ([tecapa::bench::pull_level $bench $table $edge] ? $vdd : -$vdd)}]
    set after [dict get $raw $key.after]
    if {($driven && $after >= $off) || (!$driven && $after <= $off)} {
        error [format "%s: the output is %.4g V at the end of the %s edge %s, not past %.4g V" \
            $dir $after $edge $where $off]
    }
    set threshold [dict get $bench thresholds input_threshold_pct_$edge]
    set input [tecapa::deck::crossing $plan [expr {$threshold / 100.0}]]
    set measured [expr {abs([dict get $raw $key.upper] - [dict get $raw $key.lower])}]
    return [list delay_$edge [expr {([dict get $raw $key.off] - $input) * 1e9}] \
        slew_$edge [expr {$measured / [dict get $bench derate] * 1e9}]]
}
