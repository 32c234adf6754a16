namespace eval tecapa::deck {
    variable start_time 0.1e-9
    variable settle_time 1e-9
    variable settle_per_pf 25e-9

    # the slow corner's drive is about half the typical one, so its outputs need about twice the
    # wait per load to come within 1 % of their rail
    variable settle_scale {tt 1.0 ss 2.0 ff 1.0}
    variable steps_per_slew 50
    variable steps_per_stop 400
    variable step_limit 20000

    # a switching transient whose end is expected from a measured neighbour
    variable fitted_margin 1.5
    variable fitted_slews 3
    variable fitted_floor 0.1e-9
    variable steps_per_fitted_stop 200

    # the three_state_disable delay (doc/method.rst, "Three-state disable delay"): a resistor
    # from the output to a source that holds the output's driven rail until the input's ramp
    # starts and then steps to the other rail, and the output's crossing of a tenth of VDD
    # from its driven rail. The transient runs on until the pull alone would have moved the
    # load past the upper slew threshold about one and a half times over
    variable pull_ohm 60e3
    variable disable_fraction 0.1
    variable pull_tail 2.5
}

proc tecapa::deck::template {name} {
    set path [file join [tecapa::kit::project_root] decks $name.sp]
    if {![file exists $path]} {
        error "no deck template $name ($path)"
    }
    return [tecapa::kit::read_file $path]
}

# the block between "*> point" and "*< point" is repeated per transient
proc tecapa::deck::fill {text values blocks} {
    set begin [string first "*> point\n" $text]
    set end [string first "*< point\n" $text]
    if {$begin < 0 || $end < $begin} {
        error "deck template has no point block"
    }
    set head [string range $text 0 [expr {$begin - 1}]]
    set block [string range $text [expr {$begin + 9}] [expr {$end - 1}]]
    set tail [string range $text [expr {$end + 9}] end]
    set body ""
    foreach point $blocks {
        append body [substitute $block [dict merge $values $point]]
    }
    return "[substitute $head $values]$body[substitute $tail $values]"
}

proc tecapa::deck::substitute {text values} {
    set map {}
    dict for {key value} $values {
        lappend map "{{$key}}" $value
    }
    set result [string map $map $text]
    if {[regexp {\{\{(\w+)\}\}} $result -> missing]} {
        error "deck value '$missing' is not set"
    }
    return $result
}

# run folder; a finished run of exactly these inputs is kept and not simulated again
proc tecapa::deck::write {dir text netlist} {
    set files [dict create deck.sp $text cell.sp "$netlist\n" \
        .spiceinit [tecapa::kit::read_file [tecapa::kit::path spiceinit]]]
    set key [tecapa::reuse::key {*}[dict values $files]]
    if {[tecapa::reuse::finished $dir $key $files]} {
        tecapa::reuse::keep $dir
        return $dir
    }
    tecapa::reuse::forget $dir
    file delete -force $dir
    file mkdir $dir
    dict for {name content} $files {
        set f [open [file join $dir $name] w]
        fconfigure $f -translation lf
        puts -nonewline $f $content
        close $f
    }
    tecapa::reuse::record $dir $key
    return $dir
}

proc tecapa::deck::si {value} {
    return [format %.12g $value]
}

# slew thresholds as fractions
proc tecapa::deck::span {bench edge} {
    set thresholds [dict get $bench thresholds]
    return [list [expr {[dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}] \
        [expr {[dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]]
}

# seconds per unit of the input edge's table: the table's time between the slew thresholds is the
# slew times the library's derate
proc tecapa::deck::edge_unit {bench slew edge} {
    lassign [span $bench $edge] lower upper
    set points [tecapa::shape::table]
    set first [edge_time $points $lower $edge]
    set second [edge_time $points $upper $edge]
    return [expr {$slew * [dict get $bench derate] / abs($second - $first)}]
}

# table time of a voltage fraction; a falling edge is the rising one mirrored, so it passes a
# fraction where the rising edge passes its complement
proc tecapa::deck::edge_time {points fraction edge} {
    return [tecapa::shape::time_at $points [expr {$edge eq "rise" ? $fraction : 1.0 - $fraction}]]
}

# time from the source's first point to its last
proc tecapa::deck::edge_duration {bench slew edge} {
    set points [tecapa::shape::table]
    return [expr {[edge_unit $bench $slew $edge] * ([lindex $points end-1] - [lindex $points 0])}]
}

# each transient starts from the DC solution with the input at its level before the edge. That
# is the state an arbitrarily long wait would reach, and a preceding edge with a short wait
# leaves the inner node of a series stack still charging
proc tecapa::deck::plan {bench kind slew load edge {expected ""}} {
    variable start_time
    variable settle_time
    variable settle_per_pf
    variable fitted_margin
    variable fitted_floor
    variable pull_ohm
    variable pull_tail
    set duration [edge_duration $bench $slew $edge]
    set unit [edge_unit $bench $slew $edge]
    if {$expected ne ""} {
        return [dict create edge $edge start $start_time duration $duration unit $unit fitted 1 \
            stop [expr {$start_time + max($duration + $fitted_floor, $fitted_margin * $expected)}]]
    }
    variable settle_scale
    set corner [dict get $bench corner]
    if {![dict exists $settle_scale $corner]} {
        error "no settling scale for corner $corner"
    }
    set per_pf [expr {$settle_per_pf * [dict get $settle_scale $corner]}]
    set settle [expr {$kind in {switching quiet} ? $settle_time + $per_pf * $load / 1e-12 : $settle_time}]
    if {$kind eq "disable"} {
        set settle [expr {$settle_time + $pull_tail * $pull_ohm * $load}]
    }
    return [dict create edge $edge start $start_time duration $duration unit $unit fitted 0 \
        stop [expr {$start_time + $duration + $settle}]]
}

# time from the start of the input edge until the output of a switching edge is close to its rail,
# from a point measured at a slew and a load at least as large: the input's delay threshold, the
# delay and a few output slews
proc tecapa::deck::finish {bench slew_ns edge delay_ns output_slew_ns} {
    variable fitted_slews
    set input [expr {[dict get $bench thresholds input_threshold_pct_$edge] / 100.0}]
    set points [tecapa::shape::table]
    set unit [edge_unit $bench [expr {$slew_ns * 1e-9}] $edge]
    set crossing [expr {([edge_time $points $input $edge] - [lindex $points 0]) * $unit}]
    return [expr {max(0.0, $crossing + $delay_ns * 1e-9 + $fitted_slews * $output_slew_ns * [dict get $bench derate] * 1e-9)}]
}

# the instant the input passes a fraction of VDD
proc tecapa::deck::crossing {plan fraction} {
    set points [tecapa::shape::table]
    set time [edge_time $points $fraction [dict get $plan edge]]
    return [expr {[dict get $plan start] + ($time - [lindex $points 0]) * [dict get $plan unit]}]
}

# charge window
proc tecapa::deck::window {bench plan} {
    set edge [dict get $plan edge]
    lassign [span $bench $edge] lower upper
    set a [crossing $plan $lower]
    set b [crossing $plan $upper]
    set swing [expr {($upper - $lower) * [dict get $bench vdd] * ($edge eq "rise" ? 1 : -1)}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}] $swing]
}

# the receiver model's two segments of the window, in time order: the instant the input crosses
# its delay threshold, and the swing of each segment. A falling edge crosses the upper slew
# threshold first, so its first segment runs from there down to the delay threshold
proc tecapa::deck::segments {bench plan} {
    set edge [dict get $plan edge]
    lassign [span $bench $edge] lower upper
    set input [expr {[dict get $bench thresholds input_threshold_pct_$edge] / 100.0}]
    if {$input <= $lower || $input >= $upper} {
        error "the $edge delay threshold [expr {100 * $input}] % is not between the slew thresholds"
    }
    set vdd [dict get $bench vdd]
    if {$edge eq "rise"} {
        set first [expr {($input - $lower) * $vdd}]
        set second [expr {($upper - $input) * $vdd}]
    } else {
        set first [expr {($input - $upper) * $vdd}]
        set second [expr {($lower - $input) * $vdd}]
    }
    return [list [crossing $plan $input] $first $second]
}

# the input edge scaled to the slew, with a breakpoint at least every fiftieth of the slew while
# the input lies between its slew thresholds, so that ngspice does not step over the charge being
# measured
proc tecapa::deck::ramp {bench plan} {
    variable steps_per_slew
    set points [tecapa::shape::table]
    set edge [dict get $plan edge]
    set start [dict get $plan start]
    set unit [dict get $plan unit]
    set vdd [dict get $bench vdd]
    set origin [lindex $points 0]
    set times {}
    foreach {time share} $points {
        lappend times $time
    }
    lassign [span $bench $edge] lower upper
    set from [edge_time $points $lower $edge]
    set to [edge_time $points $upper $edge]
    if {$from > $to} {
        lassign [list $to $from] from to
    }
    for {set k 0} {$k <= $steps_per_slew} {incr k} {
        lappend times [expr {$from + ($to - $from) * $k / double($steps_per_slew)}]
    }
    set source [list 0 [expr {$edge eq "rise" ? 0.0 : $vdd}]]
    set last ""
    foreach time [lsort -real $times] {
        if {$last ne "" && $time - $last < 1e-6} {
            continue
        }
        set at [si [expr {$start + ($time - $origin) * $unit}]]
        set share [share_at $points $time]
        lappend source $at [si [expr {$vdd * ($edge eq "rise" ? $share : 1.0 - $share)}]]
        set last $time
    }

    # ngspice refuses an alter of about a thousand words and runs on with the old source
    if {[llength $source] > 900} {
        error "input edge of [llength $source] numbers is too long for one alter"
    }
    return $source
}

# share of the swing at a table time, by linear interpolation between the table's points
proc tecapa::deck::share_at {points time} {
    foreach {t0 s0} [lrange $points 0 end-2] {t1 s1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$time <= $t1} {
            return [expr {$s0 + ($time - $t0) * ($s1 - $s0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# values of one transient
proc tecapa::deck::transient_values {bench table slew load key edge {expected ""}} {
    variable steps_per_stop
    variable steps_per_fitted_stop
    variable step_limit
    set plan [plan $bench [dict get $table kind] [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $edge $expected]
    lassign [window $bench $plan] from to
    set factor [expr {[dict exists $bench step_factor] ? [dict get $bench step_factor] : 1}]
    set step [expr {[dict get $plan stop] / ([dict get $plan fitted] ? $steps_per_fitted_stop : $steps_per_stop) / $factor}]
    set values [dict create key $key load [si [expr {$load * 1e-12}]] \
        ramp [ramp $bench $plan] start [si [dict get $plan start]] tstop [si [dict get $plan stop]] \
        end [si [expr {[dict get $plan stop] - 1e-3 * ([dict get $plan stop] - [dict get $plan start])}]] \
        tstep [si $step] tmax [si $step] from [si $from] to [si $to] step_limit $step_limit \
        last [si [expr {[dict get $plan start] + [dict get $plan duration]}]]]
    if {[dict get $table kind] ne "disable"} {
        dict set values split [si [lindex [segments $bench $plan] 0]]
    }
    if {[dict get $table kind] eq "switching"} {
        set thresholds [dict get $bench thresholds]
        set vdd [dict get $bench vdd]
        set output [expr {[tecapa::bench::output_after $bench $table $edge] ? "rise" : "fall"}]
        dict set values output_lower [si [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$output] / 100.0}]]
        dict set values output_upper [si [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$output] / 100.0}]]
        dict set values output_mid [si [expr {$vdd * [dict get $thresholds output_threshold_pct_$output] / 100.0}]]
    }
    if {[dict get $table kind] eq "disable"} {
        set values [dict merge $values [disable_values $bench $table $plan]]
    }
    return $values
}

# the pull source and the output level that ends a disable delay. The source steps over a fiftieth
# of the slew from the start of the input's edge, so that the step is resolved like the edge
proc tecapa::deck::disable_values {bench table plan} {
    variable steps_per_slew
    variable disable_fraction
    set edge [dict get $plan edge]
    set vdd [dict get $bench vdd]
    set driven [tecapa::bench::output_before $bench $table $edge]
    set pulled [tecapa::bench::pull_level $bench $table $edge]
    set rail [expr {$driven ? $vdd : 0.0}]
    set other [expr {$pulled ? $vdd : 0.0}]
    lassign [span $bench $edge] lower upper
    set points [tecapa::shape::table]
    set slew_time [expr {abs([edge_time $points $upper $edge] - [edge_time $points $lower $edge]) * [dict get $plan unit]}]
    set start [dict get $plan start]
    set step [expr {$slew_time / $steps_per_slew}]
    set output [expr {$pulled ? "rise" : "fall"}]
    set thresholds [dict get $bench thresholds]
    return [dict create \
        pull_held "0 [si $other] 1 [si $other]" \
        pull "0 [si $rail] [si $start] [si $rail] [si [expr {$start + $step}]] [si $other]" \
        output_off [si [expr {$rail + $disable_fraction * ($other - $rail)}]] \
        output_lower [si [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$output] / 100.0}]] \
        output_upper [si [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$output] / 100.0}]]]
}

# deck of one table; a point is {slew load}, or {slew load expected} where expected maps an
# edge to the time its output needs (tecapa::deck::finish)
proc tecapa::deck::write_deck {bench table points dir} {
    variable pull_ohm
    if {[tecapa::sequential::bench_is $bench]} {
        return [tecapa::sequential::write_deck $bench $table $points $dir]
    }
    set kind [dict get $table kind]
    set vdd [dict get $bench vdd]
    set output [dict get $bench output]
    set sides {}
    dict for {name level} [dict get $table state] {
        lappend sides "vside_$name $name 0 [expr {$level ? $vdd : 0}]"
    }
    set ports [dict get $bench ports]
    set cell [dict get $bench cell]
    set netlist [dict get $bench netlist]
    set template $kind
    set initial ""
    set holds {}
    switch -- $kind {
        held - stage_held {
            set template held
            set inner {}
            foreach hold [tecapa::bench::holds $bench $table [dict get $table edge]] {
                lassign $hold net level
                set node $net
                if {$net ne $output} {
                    lappend inner $net
                    set node hold_$net
                }
                lappend holds "vhold_$net $node 0 [expr {$level ? $vdd : 0}]"
            }

            # inner stage nets are reached through a copy of the subcircuit with them as ports
            if {[llength $inner] > 0} {
                set cell ${cell}_stage
                set netlist [tecapa::stage::brought_out [dict get $bench subckt] $inner $cell]
                lappend ports {*}[lmap net $inner {string cat hold_ $net}]
            }
        }
        disable {}
        switching - quiet {
            # an output that no driver holds before the edge starts from a node set, which ngspice
            # keeps for the DC solution and releases for the transient
            if {[tecapa::bench::enables $table] || [tecapa::bench::floating $table]} {
                set edge [lindex [tecapa::bench::edges $table] 0]
                set initial ".ic v($output)=[expr {[tecapa::bench::output_before $bench $table $edge] ? $vdd : 0}]"
            }
        }
    }
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] pull_ohm [si $pull_ohm] \
        vdd $vdd pin [dict get $table pin] sides [join $sides \n] \
        ports [join $ports] cell $cell output $output holds [join $holds \n] initial $initial]
    set blocks {}
    set index 0
    foreach point $points {
        lassign $point slew load expected
        foreach edge [tecapa::bench::edges $table] {
            set finish [expr {[dict exists $expected $edge] ? [dict get $expected $edge] : ""}]
            lappend blocks [transient_values $bench $table $slew $load p$index.$edge $edge $finish]
        }
        incr index
    }
    write $dir [fill [template $template] $values $blocks] $netlist
    return $dir
}
