namespace eval tecapa::receivers {
    variable fraction 0.05
    variable floor_ff 0.1

    # the whole window by this check's integration against ngspice's charge of the same run; a
    # larger gap means a garbled or cut waveform, and the run can't be judged
    variable agreement 0.005

    variable names {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall}

    # the runs behind a pin-level group as doc/method.rst defines them, kept apart from the
    # writer's list so that a group written from the wrong runs shows here
    variable pin_origins {held quiet disabled}
}

# split points of the written header in %, in the order each edge crosses them
proc tecapa::receivers::split_points {header origin} {
    set points [dict create]
    foreach edge {rise fall} {
        set name receiver_capacitance_${edge}_threshold_pct
        if {![regexp "\\m$name\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)\\s*;" $header -> text]} {
            error "$origin: header has no $name"
        }
        if {[catch {tecapa::kit::split_numbers $text} values] || [llength $values] != 3} {
            error "$origin: $name is '$text', not three numbers"
        }
        lassign $values first split last
        if {$edge eq "rise" ? !(0 <= $first && $first < $split && $split < $last && $last <= 100)
                : !(100 >= $first && $first > $split && $split > $last && $last >= 0)} {
            error "$origin: $name '$text' is not in the order a $edge edge crosses it"
        }
        dict set points $edge $values
    }
    return $points
}

# a table of the written library: {slews_ns loads_pf values_ff}, loads empty and values one row
# for a table over slew alone
proc tecapa::receivers::table {body axes time_ns cap_pf what} {
    set indexes {}
    for {set axis 1} {$axis <= $axes} {incr axis} {
        if {![regexp "index_$axis\\s*\\(\\s*\"(\[^\"\]+)\"\\s*\\)" $body -> text]} {
            error "$what has no index_$axis"
        }
        if {[catch {tecapa::kit::split_numbers $text} values]} {
            error "$what: index_$axis '$text' is garbled"
        }
        lappend indexes $values
    }
    if {$axes == 1 && [regexp {index_2} $body]} {
        error "$what has a second index, but a pin-level table runs over slew alone"
    }
    if {![regexp {values\s*\((.*)\)\s*;} $body -> text]} {
        error "$what has no values"
    }
    set rows {}
    foreach {quoted row} [regexp -all -inline {"([^"]*)"} $text] {
        if {[catch {tecapa::kit::split_numbers $row} values]} {
            error "$what: the row '$row' is garbled"
        }
        lappend rows [lmap value $values {expr {$value * $cap_pf * 1000.0}}]
    }
    set slews [lindex $indexes 0]
    set loads [expr {$axes == 2 ? [lindex $indexes 1] : {}}]
    set count [expr {$axes == 2 ? [llength $slews] : 1}]
    set width [expr {$axes == 2 ? [llength $loads] : [llength $slews]}]
    if {[llength $rows] != $count || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != $width} {
        error "$what: its values do not fit its index"
    }
    return [list [lmap s $slews {expr {$s * $time_ns}}] [lmap l $loads {expr {$l * $cap_pf}}] $rows]
}

# a written table at a point
proc tecapa::receivers::table_at {table slew load} {
    lassign $table slews loads rows
    if {[llength $loads] == 0} {
        set line [dict create]
        foreach s $slews value [lindex $rows 0] {
            dict set line $s $value
        }
        return [tecapa::grid::linear $slews $line $slew]
    }
    set values [dict create]
    foreach s $slews row $rows {
        foreach l $loads value $row {
            dict set values [list $s $l] $value
        }
    }
    return [tecapa::grid::bilinear $slews $loads $values $slew $load]
}

# receiver tables of one written cell: the split points, the pin-level groups by pin and the
# arc-level tables as {pin when type tables}
proc tecapa::receivers::read_library {path cell} {
    variable names
    if {![file exists $path]} {
        error "no Liberty file: $path"
    }
    set text [tecapa::kit::read_file $path]
    set header [tecapa::kit::header_text $text $path]
    set units [tecapa::kit::parse_units $header $path]
    set time_ns [dict get $units time_ns]
    set cap_pf [dict get $units cap_pf]
    set cells [dict create {*}[tecapa::kit::groups $text cell]]
    if {![dict exists $cells $cell]} {
        error "$path: no cell $cell"
    }
    set pins [dict create]
    set arcs {}
    foreach {pin body} [tecapa::kit::groups [dict get $cells $cell] pin] {
        set groups [tecapa::kit::groups $body receiver_capacitance]
        if {[llength $groups] > 2} {
            error "$path: pin $pin has [expr {[llength $groups] / 2}] receiver_capacitance groups"
        }
        if {[llength $groups] == 2} {
            set tables [dict create]
            foreach name $names {
                set found [tecapa::kit::groups [lindex $groups 1] $name]
                if {[llength $found] != 2} {
                    error "$path: the receiver_capacitance group of pin $pin has [expr {[llength $found] / 2}] $name tables"
                }
                dict set tables $name [table [lindex $found 1] 1 $time_ns $cap_pf "$path: $name of pin $pin"]
            }
            dict set pins $pin $tables
        }
        foreach {unused group} [tecapa::kit::groups $body timing] {
            if {![regexp {related_pin\s*:\s*"(\w+)"\s*;} $group -> input]} {
                error "$path: a timing group of pin $pin has no related_pin"
            }
            set when ""
            regexp {\mwhen\s*:\s*"([^"]*)"\s*;} $group -> when
            set type combinational
            regexp {\mtiming_type\s*:\s*"?(\w+)"?\s*;} $group -> type
            set tables [dict create]
            foreach name $names {
                set found [tecapa::kit::groups $group $name]
                if {[llength $found] > 2} {
                    error "$path: the arc from $input to $pin has [expr {[llength $found] / 2}] $name tables"
                }
                if {[llength $found] == 2} {
                    dict set tables $name [table [lindex $found 1] 2 $time_ns $cap_pf "$path: $name of the arc from $input to $pin"]
                }
            }
            lappend arcs [list $input $when $type $tables]
        }
    }
    return [dict create points [split_points $header $path] pins $pins arcs $arcs]
}

# the pins that carry a pin-level group: every input and a three-state output
proc tecapa::receivers::group_pins {cell} {
    set info [tecapa::kit::cell $cell]
    set pins [dict get $info inputs]
    if {[tecapa::kit::three_state $cell] ne ""} {
        lappend pins [dict get $info output]
    }
    return $pins
}

# input edges of a pin that move the output in a timing group, each with its side states
proc tecapa::receivers::arc_edges {bench pin when type} {
    set info [tecapa::kit::cell [dict get $bench cell]]
    set states [tecapa::logic::side_states [dict get $info function] [dict get $info inputs] $pin \
        [tecapa::kit::three_state [dict get $bench cell]]]
    set edges [dict create]
    foreach entry [dict get $states sensitizing] {
        set label [tecapa::logic::state_label [dict get $entry state]]
        if {$type eq "three_state_enable"} {
            if {[dict get $entry type] ne "three_state_enable"} {
                continue
            }
        } elseif {[dict get $entry type] ne "combinational"
                || [lsort -stride 2 [dict get $entry state]] ne [tecapa::direct::when_levels $when]} {
            continue
        }
        foreach edge [dict get $entry edges] {
            dict lappend edges $edge $label
        }
    }
    if {[dict size $edges] == 0} {
        error "[dict get $bench cell]: no side state of $pin fits the $type group with when '$when'"
    }
    return $edges
}

# the deck of a condition, pin, side state and edge: the direct check's own folder where its
# points are the same, so that its run is taken as it is, else a folder of this check
proc tecapa::receivers::folder {build corner cell rows condition pin state edge points} {
    set slews [lsort -unique -real [lmap row $rows {dict get $row slew}]]
    set loads [lsort -unique -real [lmap row $rows {expr {[dict get $row load] eq "" ? 0 : [dict get $row load]}}]]
    set name "${condition}_${pin}_${state}_$edge"
    if {[llength $rows] > 0 && [tecapa::direct::points $condition $slews $loads] eq $points} {
        return [tecapa::layout::path $build direct $corner $cell $name]
    }
    return [tecapa::layout::path $build direct $corner $cell receiver_$name]
}

# one folder holds one deck, so two tables may share a run only at the same points
proc tecapa::receivers::add_run {work dir run} {
    if {[dict exists $work $dir] && [dict get $work $dir points] ne [dict get $run points]} {
        error "$dir: two receiver tables ask for its runs at different points"
    }
    dict set work $dir $run
    return $work
}

# comparisons to make at one corner: each names a written table, the runs whose mean it must
# equal at each point, and the segment
proc tecapa::receivers::plan {options corner} {
    variable pin_origins
    set build [dict get $options build]
    set work [dict create]
    set comparisons {}
    set points_of [dict create]
    foreach cell [tecapa::checks::written_cells $options $corner] {
        set bench [tecapa::bench::make $cell $corner]
        set library [read_library [tecapa::layout::path $build lib $corner $cell] $cell]
        set model [tecapa::model::read [tecapa::layout::path $build model $corner $cell]]
        set by_key [dict create]
        foreach row $model {
            dict lappend by_key [list [dict get $row pin] [dict get $row edge] [dict get $row condition] [dict get $row state]] $row
        }

        # pin-level groups, from the held, else quiet, else disabled runs of every side state
        foreach pin [group_pins $cell] {
            if {![dict exists $library pins $pin]} {
                error "[tecapa::layout::path $build lib $corner $cell]: pin $pin has no receiver_capacitance group"
            }
            foreach edge {rise fall} {
                set origin ""
                foreach condition $pin_origins {
                    set keys [lmap key [dict keys $by_key] {
                        if {[lrange $key 0 2] ne [list $pin $edge $condition]} continue
                        set key
                    }]
                    if {[llength $keys] > 0} {
                        set origin $condition
                        break
                    }
                }
                if {$origin eq ""} {
                    error "$cell: pin $pin has no held, quiet or disabled $edge run"
                }
                foreach segment {1 2} {
                    set name receiver_capacitance${segment}_$edge
                    set table [dict get $library pins $pin $name]
                    set runs {}
                    foreach key $keys {
                        set rows [dict get $by_key $key]
                        set load [lindex [lsort -real [lmap row $rows {expr {[dict get $row load] eq "" ? 0 : [dict get $row load]}}]] 0]
                        set points [tecapa::direct::points $origin [lindex $table 0] [list $load]]
                        set state [lindex $key 3]
                        set dir [folder $build $corner $cell $rows $origin $pin $state $edge $points]
                        set work [add_run $work $dir [dict create cell $cell bench $bench pin $pin condition $origin \
                            state $state edge $edge points $points]]
                        lappend runs $dir
                    }
                    lappend comparisons [dict create cell $cell pin $pin edge $edge segment $segment name $name \
                        table $table runs $runs where "pin-level $name of $cell/$pin ($origin)"]
                }
            }
        }

        # arc-level tables of the switching arcs, from the switching runs of their side states
        foreach arc [dict get $library arcs] {
            lassign $arc pin when type tables
            if {$type eq "three_state_disable"} {
                continue
            }
            dict for {edge states} [arc_edges $bench $pin $when $type] {
                foreach segment {1 2} {
                    set name receiver_capacitance${segment}_$edge
                    if {![dict exists $tables $name]} {
                        error "$cell: the $type arc from $pin[expr {$when eq "" ? "" : " when $when"}] has no $name table"
                    }
                    set table [dict get $tables $name]
                    set points [tecapa::direct::points switching [lindex $table 0] [lindex $table 1]]
                    set runs {}
                    foreach state $states {
                        set key [list $pin $edge switching $state]
                        set rows [expr {[dict exists $by_key $key] ? [dict get $by_key $key] : {}}]
                        set dir [folder $build $corner $cell $rows switching $pin $state $edge $points]
                        set work [add_run $work $dir [dict create cell $cell bench $bench pin $pin condition switching \
                            state $state edge $edge points $points]]
                        lappend runs $dir
                    }
                    lappend comparisons [dict create cell $cell pin $pin edge $edge segment $segment name $name \
                        table $table runs $runs where "$name of the $type arc of $cell/$pin[expr {$when eq "" ? "" : " when $when"}]"]
                }
            }
        }
        dict set points_of $cell [dict get $library points]
    }
    return [list $work $comparisons $points_of]
}

# samples of one run as wrdata writes them: time and the driving source's current
proc tecapa::receivers::read_wave {path} {
    if {![file exists $path]} {
        error "no waveform: $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    set first [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $first] ne {time i(vdrive)}} {
        error "$path: header '$first' is not 'time i(vdrive)'"
    }
    set samples {}
    set last -1e300
    foreach line [lrange $lines 1 end] {
        # scan takes no nan, and an infinite value fails the range test
        if {[scan $line " %g %g %s" time current extra] != 2
                || !(abs($time) < 1e300 && abs($current) < 1e300)} {
            error "$path: garbled sample '[string trim $line]'"
        }
        if {$time < $last} {
            error "$path: time runs back at '[string trim $line]'"
        }
        set last $time
        lappend samples [list $time $current]
    }
    if {[llength $samples] < 2} {
        error "$path holds fewer than two samples"
    }
    return $samples
}

# charge from the first sample to each of the rising instants, in one pass: trapezoids over the
# samples, the current at an instant taken on the straight line between its neighbours
proc tecapa::receivers::cumulative {samples instants} {
    if {[lsort -real $instants] ne $instants} {
        error "the instants [join $instants {, }] s do not rise"
    }
    if {[lindex $instants 0] < [lindex $samples 0 0] || [lindex $instants end] > [lindex $samples end 0]} {
        error "the waveform from [lindex $samples 0 0] s to [lindex $samples end 0] s does not span\
            [lindex $instants 0] s to [lindex $instants end] s"
    }
    set result {}
    set count [llength $instants]
    set index 0
    set next [lindex $instants 0]
    set total 0.0
    lassign [lindex $samples 0] t0 i0
    foreach sample $samples {
        lassign $sample t1 i1
        while {$index < $count && $next <= $t1} {
            set at [expr {$t1 > $t0 ? $i0 + ($i1 - $i0) * ($next - $t0) / ($t1 - $t0) : $i1}]
            lappend result [expr {$total + 0.5 * ($i0 + $at) * ($next - $t0)}]
            incr index
            set next [lindex $instants $index]
        }
        set total [expr {$total + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        set t0 $t1
        set i0 $i1
    }
    return $result
}

# charge between two instants
proc tecapa::receivers::charge {samples from to} {
    if {!($from < $to)} {
        error "can't integrate from $from s to $to s"
    }
    lassign [cumulative $samples [list $from $to]] start end
    return [expr {$end - $start}]
}

# the instant the direct deck's input edge passes a percentage of VDD
proc tecapa::receivers::instant {stimulus percent} {
    return [tecapa::direct::instant $stimulus [expr {$percent / 100.0}]]
}

# both segments of one run in fF, by the written split points in crossing order, and the charge
# over the direct deck's slew window, from one pass over the samples
proc tecapa::receivers::split_charges {samples stimulus vdd points} {
    lassign [dict get $stimulus window] from - to
    set instants [lmap percent $points {instant $stimulus $percent}]
    if {!([lindex $instants 0] < [lindex $instants 1] && [lindex $instants 1] < [lindex $instants 2])} {
        error "the split points [join $points {, }] % do not follow the input edge"
    }
    set all [lsort -real -unique [concat $instants [list $from $to]]]
    set at [dict create]
    foreach instant $all value [cumulative $samples $all] {
        dict set at $instant $value
    }
    set result {}
    foreach {start end} [list {*}[lrange $points 0 1] {*}[lrange $points 1 2]] \
            {t_start t_end} [list {*}[lrange $instants 0 1] {*}[lrange $instants 1 2]] {
        set swing [expr {$vdd * ($end - $start) / 100.0}]
        lappend result [expr {-([dict get $at $t_end] - [dict get $at $t_start]) * 1e15 / $swing}]
    }
    lappend result [expr {[dict get $at $to] - [dict get $at $from]}]
    return $result
}

proc tecapa::receivers::segments {samples stimulus vdd points} {
    return [lrange [split_charges $samples $stimulus $vdd $points] 0 1]
}

# segments of every point of a run, after its charge over the slew window agrees with ngspice's
proc tecapa::receivers::read_run {dir w points_of} {
    variable agreement
    set bench [dict get $w bench]
    set vdd [dict get $bench vdd]
    set edge [dict get $w edge]
    set count [llength [dict get $w points]]
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names p$index.charge p$index.steps
    }
    set results [tecapa::measure::read_results [file join $dir ngspice.log] $names]
    set values {}
    set index 0
    foreach point [dict get $w points] {
        if {[dict get $results p$index.steps] > $tecapa::deck::step_limit} {
            error "$dir: point $index took more than $tecapa::deck::step_limit time points"
        }
        set stimulus [tecapa::direct::stimulus [dict get $bench thresholds] [dict get $bench derate] $vdd [lindex $point 0] $edge]
        set samples [read_wave [file join $dir p$index.wave]]
        lassign [split_charges $samples $stimulus $vdd [dict get $points_of $edge]] first second own
        set ngspice [dict get $results p$index.charge]
        if {abs($own - $ngspice) > $agreement * abs($ngspice)} {
            error [format "%s: point %d: the waveform's charge %.6g C is not ngspice's %.6g C within %g %%" \
                $dir $index $own $ngspice [expr {100 * $agreement}]]
        }
        lappend values [list $first $second]
        incr index
    }
    return $values
}

# worst of {label direct model} against the larger of a fraction of the direct value and a floor
proc tecapa::receivers::judge {comparisons fraction floor_ff} {
    if {[llength $comparisons] == 0} {
        error "no receiver value to compare"
    }
    lassign [tecapa::direct::worst $comparisons $fraction $floor_ff] worst ratio
    return [dict create worst $worst ratio $ratio pass [expr {$ratio <= 1.0}]]
}

proc tecapa::receivers::run {options} {
    variable fraction
    variable floor_ff
    set build [dict get $options build]
    set pass 1
    foreach corner [dict get $options corners] {
        set sequential {}
        set combinational {}
        foreach cell [tecapa::checks::written_cells $options $corner] {
            if {[tecapa::sequential::is $cell]} {
                lappend sequential $cell
            } else {
                lappend combinational $cell
            }
        }
        set judged [tecapa::direct::sequential_capacitance $options $corner $sequential direct-receiver]
        if {![dict get $judged pass]} {
            set pass 0
        }
        if {[llength $combinational] == 0} {
            tecapa::checks::record $build $corner direct-receiver [dict get $judged lines]
            tecapa::checks::verdicts $build $corner direct-receiver [dict get $judged verdicts]
            continue
        }
        lassign [plan [dict replace $options cells $combinational] $corner] work comparisons points_of
        dict for {dir w} $work {
            tecapa::direct::deck [dict get $w bench] [dict get $w pin] [dict get $w condition] [dict get $w state] \
                [dict get $w edge] [dict get $w points] $dir
        }
        set runs [tecapa::pool::run [dict keys $work] [dict get $options jobs] "receiver $corner "]
        set values [dict create]
        dict for {dir w} $work {
            if {[dict get $runs $dir status] ne "ok"} {
                error "$dir: [dict get $runs $dir status]"
            }
            dict set values $dir [read_run $dir $w [dict get $points_of [dict get $w cell]]]
        }

        # each table at each point against the mean of its runs there
        set by_cell [dict create]
        foreach comparison $comparisons {
            set cell [dict get $comparison cell]
            set segment [dict get $comparison segment]
            set points [dict get $work [lindex [dict get $comparison runs] 0] points]
            set index 0
            foreach point $points {
                lassign $point slew load
                set direct [tecapa::model::mean [lmap dir [dict get $comparison runs] {
                    lindex [dict get $values $dir] $index $segment-1
                }]]
                set model [table_at [dict get $comparison table] $slew $load]
                set at [expr {[llength [lindex [dict get $comparison table] 1]] > 0 ? "slew $slew ns, load $load pF" : "slew $slew ns"}]
                dict lappend by_cell $cell [list "[dict get $comparison where] at $at" $direct $model]
                incr index
            }
        }
        if {![report $build $corner $by_cell [dict get $judged lines] [dict get $judged verdicts]]} {
            set pass 0
        }
    }
    return $pass
}

proc tecapa::receivers::report {build corner by_cell {sequential_lines {}} {sequential_verdicts {}}} {
    variable fraction
    variable floor_ff
    set pass 1
    set lines {}
    set verdicts {}
    dict for {cell list} $by_cell {
        set result [judge $list $fraction $floor_ff]
        set worst [dict get $result worst]
        set figure [format "worst error %.3f fF (%.2f %%, allowed %.3f fF) over %d receiver values" \
            [dict get $worst error] [dict get $worst percent] [dict get $worst tolerance] [llength $list]]
        set line [format "direct-receiver %s %s: %s at %s: %s" $corner $cell $figure [dict get $worst label] \
            [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]
        lappend lines $line
        puts $line
        if {![dict get $result pass]} {
            set pass 0
            tecapa::direct::fail direct-receiver $build $corner $cell $worst
        }
        lappend verdicts [list $cell [dict get $result pass] $figure [dict get $worst label]]
    }
    lappend lines {*}$sequential_lines
    lappend verdicts {*}$sequential_verdicts
    tecapa::checks::record $build $corner direct-receiver $lines
    tecapa::checks::verdicts $build $corner direct-receiver $verdicts
    return $pass
}
