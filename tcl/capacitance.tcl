namespace eval tecapa::capacitance {
    variable start_time 0.1e-9
    variable point_limit 8000
    variable added_limit 8
    variable margin_fraction 0.025
    variable margin_ff 0.05
    variable chunk_size 24
    variable step_limit 20000
}

# a transient of more time points than the limit is an error, not a result
proc tecapa::capacitance::check_steps {steps origin} {
    variable step_limit
    if {$steps > $step_limit} {
        error "$origin: a transient took $steps time points, more than $step_limit"
    }
}

# conditions of one cell at one corner, shared by every deck of it
proc tecapa::capacitance::bench {cell corner} {
    set info [tecapa::kit::cell $cell]
    set conditions [tecapa::kit::corner $corner]
    set subckt [tecapa::kit::subckt $cell]
    set inputs [dict get $info inputs]
    set ports [dict get $subckt ports]
    foreach pin [concat $inputs [list [dict get $info output]]] {
        if {$pin ni $ports} {
            error "$cell: pin $pin is not a port of the netlist ($ports)"
        }
    }
    return [dict create \
        cell $cell corner $corner \
        function [dict get $info function] inputs $inputs output [dict get $info output] \
        ports $ports netlist [dict get $subckt text] \
        section [dict get $conditions section] temp [dict get $conditions temp] vdd [dict get $conditions vdd] \
        thresholds [tecapa::kit::thresholds $corner]]
}

# every table of a cell: switching per sensitizing state, held per edge and sensitizing state, quiet per quiet state
proc tecapa::capacitance::tables {bench} {
    set tables {}
    foreach pin [dict get $bench inputs] {
        set states [tecapa::logic::side_states [dict get $bench function] [dict get $bench inputs] $pin]
        foreach entry [dict get $states sensitizing] {
            set state [dict get $entry state]
            lappend tables [dict create kind switching pin $pin state $state]
            foreach edge {rise fall} {
                lappend tables [dict create kind held pin $pin state $state edge $edge]
            }
        }
        foreach entry [dict get $states quiet] {
            lappend tables [dict create kind quiet pin $pin state [dict get $entry state]]
        }
    }
    return $tables
}

proc tecapa::capacitance::table_name {table} {
    set name "[dict get $table kind]_[dict get $table pin]_[tecapa::logic::state_label [dict get $table state]]"
    if {[dict exists $table edge]} {
        append name _[dict get $table edge]
    }
    return $name
}

# timing of the input edges of one point: start level, edge start times and the stop time
proc tecapa::capacitance::schedule {kind slew load edge} {
    variable start_time
    set duration [expr {$slew / 0.6}]
    if {$kind eq "held"} {
        set settle 1e-9
        set count 2
        set start [expr {$edge eq "rise" ? 1 : 0}]
    } else {
        set settle [expr {1e-9 + 25e-9 * $load / 1e-12}]
        set count 3
        set start 0
    }
    set gap [expr {$duration + $settle}]
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$start_time + $k * $gap}]
    }
    set stop [expr {$start_time + $count * $gap}]
    return [dict create start $start edges $edges duration $duration stop $stop]
}

# time at which an input edge crosses a fraction of the swing
proc tecapa::capacitance::crossing {edge_start duration direction fraction} {
    if {$direction eq "rise"} {
        return [expr {$edge_start + $fraction * $duration}]
    }
    return [expr {$edge_start + (1.0 - $fraction) * $duration}]
}

proc tecapa::capacitance::window {bench edge_start duration direction} {
    set thresholds [dict get $bench thresholds]
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$direction] / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$direction] / 100.0}]
    set a [crossing $edge_start $duration $direction $lower]
    set b [crossing $edge_start $duration $direction $upper]
    set swing [expr {($upper - $lower) * [dict get $bench vdd] * ($direction eq "rise" ? 1 : -1)}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}] $swing]
}

# the values a template needs for one point
proc tecapa::capacitance::point_values {bench table slew load key} {
    set kind [dict get $table kind]
    set edge [expr {[dict exists $table edge] ? [dict get $table edge] : ""}]
    set plan [schedule $kind [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $edge]
    set vdd [dict get $bench vdd]
    set duration [dict get $plan duration]
    set edges [dict get $plan edges]
    set level [dict get $plan start]
    set values [dict create key $key load [tecapa::deck::si [expr {$load * 1e-12}]] \
        ramp [tecapa::deck::ramp $level $edges [expr {$slew * 1e-9}] $vdd] \
        tstop [tecapa::deck::si [dict get $plan stop]]]
    set step [expr {[dict get $plan stop] / $tecapa::deck::steps_per_stop}]
    dict set values tstep [tecapa::deck::si $step]
    dict set values tmax [tecapa::deck::si $step]
    set k 1
    foreach start $edges {
        set direction [expr {$level ? "fall" : "rise"}]
        set level [expr {1 - $level}]
        lassign [window $bench $start $duration $direction] from to
        dict set values edge$k [tecapa::deck::si $start]
        dict set values window${k}_from [tecapa::deck::si $from]
        dict set values window${k}_to [tecapa::deck::si $to]
        incr k
    }
    if {$kind eq "switching"} {
        set thresholds [dict get $bench thresholds]
        foreach k {2 3} {
            # the output moves against the input for negative unate arcs
            set input_direction [expr {$k == 2 ? "fall" : "rise"}]
            set output_direction [output_direction $bench $table $input_direction]
            dict set values output_lower$k [tecapa::deck::si [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$output_direction] / 100.0}]]
            dict set values output_upper$k [tecapa::deck::si [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$output_direction] / 100.0}]]
            dict set values output_mid$k [tecapa::deck::si [expr {$vdd * [dict get $thresholds output_threshold_pct_$output_direction] / 100.0}]]
        }
    }
    return $values
}

proc tecapa::capacitance::output_direction {bench table input_direction} {
    set before [tecapa::logic::output_level [dict get $bench function] [dict get $bench inputs] \
        [dict get $table pin] [dict get $table state] [expr {$input_direction eq "rise" ? 0 : 1}]]
    return [expr {$before ? "fall" : "rise"}]
}

# write one deck for a table and a list of {slew load} points
proc tecapa::capacitance::write_deck {bench table points dir} {
    set kind [dict get $table kind]
    set sides {}
    dict for {name level} [dict get $table state] {
        lappend sides "vside_$name $name 0 [expr {$level ? [dict get $bench vdd] : 0}]"
    }
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] \
        vdd [dict get $bench vdd] pin [dict get $table pin] sides [join $sides \n] \
        ports [join [dict get $bench ports]] cell [dict get $bench cell] output [dict get $bench output] \
        start 0 step_limit $tecapa::capacitance::step_limit]
    if {$kind eq "held"} {
        set edge [dict get $table edge]
        set level_before [expr {$edge eq "rise" ? 0 : 1}]
        set output [tecapa::logic::output_level [dict get $bench function] [dict get $bench inputs] \
            [dict get $table pin] [dict get $table state] $level_before]
        dict set values hold [expr {$output ? [dict get $bench vdd] : 0}]
        dict set values start [expr {$level_before ? 0 : [dict get $bench vdd]}]
    }
    set blocks {}
    set index 0
    foreach point $points {
        lassign $point slew load
        lappend blocks [point_values $bench $table $slew $load p$index]
        incr index
    }
    set text [tecapa::deck::fill [tecapa::deck::template $kind] $values $blocks]
    tecapa::deck::write $dir $text [dict get $bench netlist]
    return $dir
}

proc tecapa::capacitance::expected_names {kind count} {
    switch -- $kind {
        switching { set names {q2 q3 mid2 lower2 upper2 mid3 lower3 upper3} }
        held { set names {q2} }
        quiet { set names {q2 q3 high low} }
    }
    lappend names steps
    set expected {}
    for {set index 0} {$index < $count} {incr index} {
        foreach name $names {
            lappend expected p$index.$name
        }
    }
    return $expected
}

# capacitances (fF), delays and output slews (ns) of each point, from a finished deck
proc tecapa::capacitance::read_deck {bench table points dir} {
    set kind [dict get $table kind]
    set raw [tecapa::measure::read_results [file join $dir ngspice.log] [expected_names $kind [llength $points]]]
    set results {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set edge [expr {[dict exists $table edge] ? [dict get $table edge] : ""}]
        set plan [schedule $kind [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $edge]
        set duration [dict get $plan duration]
        set edges [dict get $plan edges]
        check_steps [dict get $raw p$index.steps] $dir
        set entry [dict create]
        if {$kind eq "held"} {
            set direction [dict get $table edge]
            lassign [window $bench [lindex $edges 1] $duration $direction] from to swing
            dict set entry $direction [charge_to_ff [dict get $raw p$index.q2] $swing]
        } else {
            foreach k {2 3} direction {fall rise} {
                lassign [window $bench [lindex $edges [expr {$k - 1}]] $duration $direction] from to swing
                dict set entry $direction [charge_to_ff [dict get $raw p$index.q$k] $swing]
            }
        }
        if {$kind eq "switching"} {
            set thresholds [dict get $bench thresholds]
            foreach k {2 3} direction {fall rise} {
                set start [lindex $edges [expr {$k - 1}]]
                set input_mid [crossing $start $duration $direction [expr {[dict get $thresholds input_threshold_pct_$direction] / 100.0}]]
                dict set entry delay_$direction [expr {([dict get $raw p$index.mid$k] - $input_mid) * 1e9}]
                dict set entry slew_$direction [expr {abs([dict get $raw p$index.upper$k] - [dict get $raw p$index.lower$k]) * 1e9}]
            }
        }
        dict set results [list $slew $load] $entry
        incr index
    }
    return $results
}

# the charge drawn from the input source over the window, as a capacitance
proc tecapa::capacitance::charge_to_ff {charge swing} {
    return [expr {-$charge / $swing * 1e15}]
}

proc tecapa::capacitance::margin {value} {
    variable margin_fraction
    variable margin_ff
    return [expr {max($margin_fraction * abs($value), $margin_ff)}]
}

# points a table needs on the axes that it does not have yet
proc tecapa::capacitance::missing_points {table data slews loads} {
    set points {}
    if {[dict get $table kind] eq "switching"} {
        set table_loads $loads
    } else {
        set table_loads [list [expr {[dict get $table kind] eq "quiet" ? [lindex $loads 0] : 0}]]
    }
    foreach slew $slews {
        foreach load $table_loads {
            if {![dict exists $data [list $slew $load]]} {
                lappend points [list $slew $load]
            }
        }
    }
    return $points
}

# transient points are counted per corner, and a cell that would pass the limit is an error
proc tecapa::capacitance::reserve_points {used count corner} {
    variable point_limit
    if {$used + $count > $point_limit} {
        error "point limit: $corner would need [expr {$used + $count}] transient points, more than $point_limit"
    }
    return [expr {$used + $count}]
}

# characterise the capacitance of cells at one corner; returns cell -> model or error
proc tecapa::capacitance::characterise {cells corner options} {
    variable point_limit
    variable added_limit
    variable chunk_size
    set jobs [dict get $options jobs]
    set build [dict get $options build]
    set state [dict create]
    set used 0
    foreach cell $cells {
        if {[catch {
            set bench [bench $cell $corner]
            lassign [tecapa::kit::index $cell $corner] slews loads
            set data [dict create]
            foreach table [tables $bench] {
                dict set data [table_name $table] [dict create]
            }
            dict set state $cell [dict create bench $bench slews $slews loads $loads \
                tables [tables $bench] data $data probed_slews {} probed_loads {} \
                added_slews 0 added_loads 0 points 0 seconds 0.0 error ""]
        } message]} {
            dict set state $cell [dict create error $message]
        }
    }

    # round 0 fills the kit's grid; each later round probes new intervals and fills what they add
    for {set round 0} {$round <= 4 * $added_limit + 3} {incr round} {
        set work {}
        dict for {cell entry} $state {
            if {[dict get $entry error] ne ""} {
                continue
            }
            set plan [round_plan $entry $round]
            if {[llength $plan] == 0} {
                continue
            }
            set count 0
            foreach item $plan {
                incr count [llength [dict get $item points]]
            }
            if {[catch {set used [reserve_points $used $count $corner]} message]} {
                dict set state $cell error $message
                continue
            }
            foreach item $plan {
                set table [dict get $item table]
                set points [dict get $item points]
                # decks of a few dozen points keep the cores busy and still load the models rarely
                for {set first 0; set chunk 0} {$first < [llength $points]} {incr first $chunk_size; incr chunk} {
                    set part [dict replace $item points [lrange $points $first [expr {$first + $chunk_size - 1}]]]
                    set dir [file join $build run $corner $cell "[table_name $table]_r$round[dict get $item tag]_$chunk"]
                    if {[catch {write_deck [dict get $entry bench] $table [dict get $part points] $dir} message]} {
                        dict set state $cell error "deck $dir: $message"
                        break
                    }
                    lappend work [list $cell $part $dir]
                }
            }
        }
        if {[llength $work] == 0} {
            # a fill round may have nothing to do while added lines still wait for probes
            if {$round % 2 == 1} {
                break
            }
            continue
        }
        set runs [tecapa::pool::run [lmap w $work {lindex $w 2}] $jobs "$corner round $round "]
        set probes [dict create]
        foreach w $work {
            lassign $w cell item dir
            set entry [dict get $state $cell]
            if {[dict get $entry error] ne ""} {
                continue
            }
            set run [dict get $runs $dir]
            dict set entry seconds [expr {[dict get $entry seconds] + [dict get $run seconds]}]
            dict incr entry points [llength [dict get $item points]]
            if {[catch {
                if {[dict get $run status] ne "ok"} {
                    error "$dir: [dict get $run status]"
                }
                set values [read_deck [dict get $entry bench] [dict get $item table] [dict get $item points] $dir]
            } message]} {
                dict set entry error $message
                dict set state $cell $entry
                continue
            }
            set name [table_name [dict get $item table]]
            if {[dict get $item tag] eq "_probe"} {
                if {[dict exists $probes $cell $name]} {
                    set values [dict merge [dict get $probes $cell $name] $values]
                }
                dict set probes $cell $name $values
            } else {
                dict set entry data $name [dict merge [dict get $entry data $name] $values]
            }
            dict set state $cell $entry
        }
        dict for {cell tables} $probes {
            set entry [dict get $state $cell]
            if {[dict get $entry error] ne ""} {
                continue
            }
            if {[catch {set entry [judge_probes $entry $tables]} message]} {
                dict set entry error $message
            }
            dict set state $cell $entry
        }
    }
    return $state
}

# probes for the intervals not probed yet, or the points that added grid lines still lack
proc tecapa::capacitance::round_plan {entry round} {
    set plan {}
    set slews [dict get $entry slews]
    set loads [dict get $entry loads]
    if {$round % 2 == 0} {
        foreach table [dict get $entry tables] {
            set points [missing_points $table [dict get $entry data [table_name $table]] $slews $loads]
            if {[llength $points] > 0} {
                lappend plan [dict create table $table points $points tag ""]
            }
        }
        return $plan
    }
    set new_slews {}
    foreach a [lrange $slews 0 end-1] b [lrange $slews 1 end] probe [tecapa::grid::probe_points $slews] {
        if {[list $a $b] ni [dict get $entry probed_slews]} {
            lappend new_slews $probe
        }
    }
    set new_loads {}
    foreach a [lrange $loads 0 end-1] b [lrange $loads 1 end] probe [tecapa::grid::probe_points $loads] {
        if {[list $a $b] ni [dict get $entry probed_loads]} {
            lappend new_loads $probe
        }
    }
    foreach table [dict get $entry tables] {
        set points {}
        if {[dict get $table kind] eq "switching"} {
            foreach slew $new_slews {
                foreach load $loads {
                    lappend points [list $slew $load]
                }
            }
            foreach slew $slews {
                foreach load $new_loads {
                    lappend points [list $slew $load]
                }
            }
        } else {
            set load [expr {[dict get $table kind] eq "quiet" ? [lindex $loads 0] : 0}]
            foreach slew $new_slews {
                lappend points [list $slew $load]
            }
        }
        if {[llength $points] > 0} {
            lappend plan [dict create table $table points $points tag _probe]
        }
    }
    return $plan
}

# a probe that misses the interpolation by more than the margin becomes a grid line
proc tecapa::capacitance::judge_probes {entry probes} {
    variable added_limit
    set slews [dict get $entry slews]
    set loads [dict get $entry loads]
    set add_slews {}
    set add_loads {}
    set probed_slews [dict get $entry probed_slews]
    set probed_loads [dict get $entry probed_loads]
    dict for {name values} $probes {
        set data [dict get $entry data $name]
        dict for {point measured} $values {
            lassign $point slew load
            if {$slew ni $slews} {
                set pair [bracket $slews $slew]
                lappend probed_slews $pair
                set ends [list [dict get $data [list [lindex $pair 0] $load]] [dict get $data [list [lindex $pair 1] $load]]]
                set position $slew
                set target add_slews
            } else {
                set pair [bracket $loads $load]
                lappend probed_loads $pair
                set ends [list [dict get $data [list $slew [lindex $pair 0]]] [dict get $data [list $slew [lindex $pair 1]]]]
                set position $load
                set target add_loads
            }
            foreach edge {rise fall} {
                if {![dict exists $measured $edge]} {
                    continue
                }
                set value [dict get $measured $edge]
                set interpolated [tecapa::grid::lerp {*}$pair [dict get [lindex $ends 0] $edge] [dict get [lindex $ends 1] $edge] $position]
                if {abs($interpolated - $value) > [margin $value] && $position ni [set $target]} {
                    lappend $target $position
                }
            }
        }
    }
    if {[dict get $entry added_slews] + [llength $add_slews] > $added_limit} {
        error "slew axis would gain more than $added_limit points"
    }
    if {[dict get $entry added_loads] + [llength $add_loads] > $added_limit} {
        error "load axis would gain more than $added_limit points"
    }
    set new_slews [lsort -real [concat $slews $add_slews]]
    set new_loads [lsort -real [concat $loads $add_loads]]
    dict set entry probed_slews [lsort -unique $probed_slews]
    dict set entry probed_loads [lsort -unique $probed_loads]
    dict set entry slews $new_slews
    dict set entry loads $new_loads
    dict incr entry added_slews [llength $add_slews]
    dict incr entry added_loads [llength $add_loads]

    # probes that lie on the new grid are grid points
    dict for {name values} $probes {
        set switching [string match switching_* $name]
        set data [dict get $entry data $name]
        dict for {point measured} $values {
            lassign $point slew load
            if {$slew in $new_slews && (!$switching || $load in $new_loads)} {
                dict set data $point $measured
            }
        }
        dict set entry data $name $data
    }
    return $entry
}

proc tecapa::capacitance::bracket {axis value} {
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        if {$value > $a && $value < $b} {
            return [list $a $b]
        }
    }
    error "probe $value lies in no interval of {$axis}"
}

# model files of one characterised cell
proc tecapa::capacitance::write_model {entry dir} {
    file mkdir $dir
    set bench [dict get $entry bench]
    set slews [dict get $entry slews]
    set loads [dict get $entry loads]

    set rows [list "pin,edge,condition,side_state,slew_ns,load_pf,capacitance_ff"]
    set timing [list "pin,input_edge,side_state,slew_ns,load_pf,delay_ns,output_slew_ns"]
    foreach table [dict get $entry tables] {
        set data [dict get $entry data [table_name $table]]
        set kind [dict get $table kind]
        set label [tecapa::logic::state_label [dict get $table state]]
        foreach point [lsort -index 0 -real [lsort -index 1 -real [dict keys $data]]] {
            lassign $point slew load
            set on_grid [expr {$slew in $slews && ($kind ne "switching" || $load in $loads)}]
            if {!$on_grid} {
                continue
            }
            set values [dict get $data $point]
            foreach edge {rise fall} {
                if {![dict exists $values $edge]} {
                    continue
                }
                set load_text [expr {$kind eq "held" ? "" : $load}]
                lappend rows [join [list [dict get $table pin] $edge $kind $label $slew $load_text [format %.6g [dict get $values $edge]]] ,]
                if {$kind eq "switching"} {
                    lappend timing [join [list [dict get $table pin] $edge $label $slew $load \
                        [format %.6g [dict get $values delay_$edge]] [format %.6g [dict get $values slew_$edge]]] ,]
                }
            }
        }
    }
    write_lines [file join $dir capacitance.csv] $rows
    write_lines [file join $dir timing.csv] $timing
    write_lines [file join $dir grid.txt] [list \
        "slews_ns $slews" "loads_pf $loads" \
        "kit_slews_ns [lindex [tecapa::kit::index [dict get $bench cell] [dict get $bench corner]] 0]" \
        "kit_loads_pf [lindex [tecapa::kit::index [dict get $bench cell] [dict get $bench corner]] 1]" \
        "added_slews [dict get $entry added_slews]" "added_loads [dict get $entry added_loads]" \
        "transient_points [dict get $entry points]" "ngspice_seconds [format %.1f [dict get $entry seconds]]"]
}

proc tecapa::capacitance::write_lines {path lines} {
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# rows of a capacitance.csv as dicts
proc tecapa::capacitance::read_model {path} {
    if {![file exists $path]} {
        error "no capacitance model: $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    set header [split [lindex $lines 0] ,]
    if {$header ne {pin edge condition side_state slew_ns load_pf capacitance_ff}} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            error "$path: garbled row '$line'"
        }
        lassign $fields pin edge condition state slew load value
        if {$edge ni {rise fall} || $condition ni {switching held quiet}
                || ![tecapa::checks::finite $slew] || ![tecapa::checks::finite $value]
                || ($load ne "" && ![tecapa::checks::finite $load])} {
            error "$path: garbled row '$line'"
        }
        lappend rows [dict create pin $pin edge $edge condition $condition state $state slew $slew load $load value $value]
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# Liberty figures of each pin from the model rows (fF)
proc tecapa::capacitance::liberty_figures {rows} {
    set figures [dict create]
    foreach pin [lsort -unique [lmap row $rows {dict get $row pin}]] {
        foreach edge {rise fall} {
            set switching {}
            set all {}
            set quiet {}
            foreach row $rows {
                if {[dict get $row pin] ne $pin || [dict get $row edge] ne $edge} {
                    continue
                }
                lappend all [dict get $row value]
                switch -- [dict get $row condition] {
                    switching { lappend switching [dict get $row value] }
                    quiet { lappend quiet [dict get $row value] }
                }
            }
            if {[llength $switching] > 0} {
                set mean [expr {double([tcl::mathop::+ {*}$switching]) / [llength $switching]}]
                set origin switching
            } elseif {[llength $quiet] > 0} {
                set mean [expr {double([tcl::mathop::+ {*}$quiet]) / [llength $quiet]}]
                set origin quiet
            } else {
                error "pin $pin has no $edge value"
            }
            dict set figures $pin $edge $mean
            dict set figures $pin ${edge}_origin $origin
            dict set figures $pin ${edge}_range [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        }
        dict set figures $pin capacitance [expr {([dict get $figures $pin rise] + [dict get $figures $pin fall]) / 2.0}]
    }
    return $figures
}

# Miller part of each switching point: switching less held at the same slew and side state
proc tecapa::capacitance::miller_rows {rows} {
    set held [dict create]
    foreach row $rows {
        if {[dict get $row condition] eq "held"} {
            dict set held [list [dict get $row pin] [dict get $row edge] [dict get $row state] [dict get $row slew]] [dict get $row value]
        }
    }
    set result {}
    foreach row $rows {
        if {[dict get $row condition] ne "switching"} {
            continue
        }
        set key [list [dict get $row pin] [dict get $row edge] [dict get $row state] [dict get $row slew]]
        if {![dict exists $held $key]} {
            error "no held value for [join $key { }]"
        }
        lappend result [dict merge $row [dict create miller [expr {[dict get $row value] - [dict get $held $key]}]]]
    }
    return $result
}
