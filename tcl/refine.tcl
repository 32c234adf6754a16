namespace eval tecapa::refine {
    variable transient_limit 4000
    variable added_limit 12
    variable margin_fraction 0.025
    variable margin_ff 0.05
    variable margin_ns 0.001

    # the receiver segments are probed against the bound of direct-receiver itself: with half of
    # it, as for the whole window, sg13g2_a21oi_1 needed 4,620 transients at tt
    variable segment_fraction 0.05
    variable segment_ff 0.1
    variable chunk_size 24
}

# every added line costs a probe round and a fill round, so 4 * 8 + 4 rounds hold both axes full
# and the last probes
proc tecapa::refine::round_limit {} {
    variable added_limit
    return [expr {4 * $added_limit + 4}]
}

# characterise a corner with the pool
proc tecapa::refine::characterise {cells corner options} {
    set run [advance [begin $cells $corner [dict get $options build]]]
    while {![dict get $run done]} {
        set run [advance [pool_round $run [dict get $options jobs]]]
    }
    return [dict get $run state]
}

# the round's decks through the pool, collected from their folders as tecapa collect does
proc tecapa::refine::pool_round {run jobs} {
    set dirs [lmap w [dict get $run work] {lindex $w 2}]
    set pooled [tecapa::pool::run $dirs $jobs "[dict get $run corner] round [dict get $run round] "]
    dict set run reused [lmap dir $dirs {
        if {![dict get $pooled $dir reused]} continue
        set dir
    }]
    return [collect $run [tecapa::jobs::read_runs $run]]
}

# a refinement in rounds: the pool and tecapa jobs and collect both step through it
proc tecapa::refine::begin {cells corner build} {
    return [dict create cells $cells corner $corner build $build state [start $cells $corner] \
        round 0 work {} done 0]
}

# plan rounds until one has work; a probe round without work, or the last round, ends it
proc tecapa::refine::advance {run} {
    set rounds [round_limit]
    while {[dict get $run round] < $rounds} {
        lassign [plan_round [dict get $run state] [dict get $run round] [dict get $run corner] \
            [dict get $run build]] state work
        dict set run state $state
        dict set run work $work
        if {[llength $work] > 0} {
            return $run
        }
        # a fill round can be empty while new lines wait for probes
        if {[dict get $run round] % 2 == 1} {
            break
        }
        dict incr run round
    }
    dict set run work {}
    dict set run done 1
    dict set run state [finish [dict get $run state] $rounds]
    return $run
}

# results of the round's run folders
proc tecapa::refine::collect {run runs} {
    dict set run state [read_round [dict get $run state] [dict get $run work] $runs]
    dict set run work {}
    dict incr run round
    return $run
}

proc tecapa::refine::start {cells corner} {
    set state [dict create]
    foreach cell $cells {
        if {[catch {
            set bench [tecapa::bench::make $cell $corner]
            lassign [tecapa::kit::index $cell $corner] slews loads
            set tables [tecapa::bench::tables $bench]
            set data [dict create]
            set grids [dict create]
            foreach table $tables {
                dict set data [tecapa::bench::table_name $table] [dict create]
                dict set grids [tecapa::bench::group $table] [dict create slews $slews loads $loads \
                    probed_slews {} probed_loads {} added_slews 0 added_loads 0]
            }
            dict set state $cell [dict create bench $bench kit_slews $slews kit_loads $loads \
                tables $tables data $data grids $grids reasons {} planned 0 points 0 seconds 0.0 \
                decks 0 reused 0 run_points 0 error ""]
        } message]} {
            dict set state $cell [dict create error $message]
        }
    }
    return $state
}

# unfinished grids
proc tecapa::refine::finish {state rounds} {
    dict for {cell entry} $state {
        if {[dict get $entry error] ne ""} {
            continue
        }
        if {[llength [round_plan $entry 0]] > 0 || [llength [round_plan $entry 1]] > 0} {
            dict set state $cell error "refinement of $cell did not end within $rounds rounds"
        }
    }
    return $state
}

proc tecapa::refine::transients {item} {
    return [expr {[llength [dict get $item points]] * [llength [tecapa::bench::edges [dict get $item table]]]}]
}

# transients of a round's plan, one for each edge of each point
proc tecapa::refine::plan_transients {plan} {
    set count 0
    foreach item $plan {
        incr count [transients $item]
    }
    return $count
}

# transients per cell and corner, so that a cell's tables do not depend on the cells run with it
proc tecapa::refine::reserve {cell corner planned count} {
    variable transient_limit
    if {$planned + $count > $transient_limit} {
        error "transient limit: $cell would need [expr {$planned + $count}] transients at $corner, more than $transient_limit"
    }
    return [expr {$planned + $count}]
}

# decks of a few dozen transients keep the cores busy and still load the models rarely
proc tecapa::refine::plan_round {state round corner build} {
    variable chunk_size
    set work {}
    dict for {cell entry} $state {
        if {[dict get $entry error] ne ""} {
            continue
        }
        set plan [round_plan $entry $round]
        if {[catch {reserve $cell $corner [dict get $entry planned] [plan_transients $plan]} planned]} {
            dict set state $cell error $planned
            continue
        }
        dict set state $cell planned $planned
        foreach item $plan {
            set table [dict get $item table]
            set points [dict get $item points]
            if {[dict get $table kind] eq "switching" && ![tecapa::sequential::bench_is [dict get $entry bench]]} {
                set data [dict get $entry data [tecapa::bench::table_name $table]]
                set points [lmap point $points {
                    list {*}$point [expected [dict get $entry bench] $data $point [tecapa::bench::edges $table]]
                }]
                dict set item points $points
            }
            set size [expr {max(1, $chunk_size / [llength [tecapa::bench::edges $table]])}]
            for {set first 0; set chunk 0} {$first < [llength $points]} {incr first $size; incr chunk} {
                set part [dict replace $item points [lrange $points $first [expr {$first + $size - 1}]]]
                set dir [tecapa::layout::path $build run $corner $cell \
                    "[tecapa::bench::table_name $table]_r$round[dict get $item tag]_$chunk"]
                if {[catch {tecapa::deck::write_deck [dict get $entry bench] $table [dict get $part points] $dir} message]} {
                    dict set state $cell error "deck $dir: $message"
                    break
                }
                lappend work [list $cell $part $dir]
            }
        }
    }
    return [list $state $work]
}

# the time each edge's output needs at a point, expected from the nearest measured point at a
# slew and a load at least as large, so that the transient ends soon after the output settles.
# Without such a point the transient takes the plain settling time
proc tecapa::refine::expected {bench data point edges} {
    lassign $point slew load
    set best ""
    dict for {key values} $data {
        lassign $key other_slew other_load
        if {$other_slew < $slew || $other_load < $load} {
            continue
        }
        if {$best eq "" || $other_slew < [lindex $best 0]
                || ($other_slew == [lindex $best 0] && $other_load < [lindex $best 1])} {
            set best $key
        }
    }
    set result [dict create]
    if {$best eq ""} {
        return $result
    }
    set values [dict get $data $best]
    foreach edge $edges {
        if {[dict exists $values delay_$edge] && [dict exists $values slew_$edge]} {
            dict set result $edge [tecapa::deck::finish $bench [lindex $best 0] $edge \
                [dict get $values delay_$edge] [dict get $values slew_$edge]]
        }
    }
    return $result
}

proc tecapa::refine::read_round {state work runs} {
    set probes [dict create]
    foreach w $work {
        lassign $w cell item dir
        set entry [dict get $state $cell]
        if {[dict get $entry error] ne ""} {
            continue
        }
        if {![dict exists $runs $dir]} {
            dict set entry error "$dir: no result"
            dict set state $cell $entry
            continue
        }
        set run [dict get $runs $dir]
        dict incr entry points [transients $item]
        dict incr entry decks
        if {[dict get $run reused]} {
            dict incr entry reused
        } else {
            dict set entry seconds [expr {[dict get $entry seconds] + [dict get $run seconds]}]
            dict incr entry run_points [transients $item]
        }
        if {[catch {
            if {[dict get $run status] ne "ok"} {
                error "$dir: [dict get $run status]"
            }
            set values [tecapa::measure::read_deck [dict get $entry bench] [dict get $item table] [dict get $item points] $dir]
        } message]} {
            dict set entry error $message
            dict set state $cell $entry
            continue
        }
        set name [tecapa::bench::table_name [dict get $item table]]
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
        if {[catch {set entry [judge_groups $entry $tables]} message]} {
            dict set entry error $message
        }
        dict set state $cell $entry
    }
    return $state
}

# each group of tables grows its own grid
proc tecapa::refine::judge_groups {entry probes} {
    set by_group [dict create]
    foreach table [dict get $entry tables] {
        set name [tecapa::bench::table_name $table]
        if {[dict exists $probes $name]} {
            dict set by_group [tecapa::bench::group $table] $name [dict get $probes $name]
        }
    }
    dict for {group tables} $by_group {
        set part [dict merge [dict get $entry grids $group] [dict create reasons {} data [dict create]]]
        foreach table [dict get $entry tables] {
            if {[tecapa::bench::group $table] eq $group} {
                set name [tecapa::bench::table_name $table]
                dict set part data $name [dict get $entry data $name]
            }
        }
        if {[catch {set part [judge_probes $part $tables]} message]} {
            error "grid $group: $message"
        }
        dict set entry grids $group [dict filter $part key slews loads probed_slews probed_loads added_slews added_loads]
        dict for {name values} [dict get $part data] {
            dict set entry data $name $values
        }
        dict lappend entry reasons {*}[dict get $part reasons]
    }
    return $entry
}

# fill and probe rounds
proc tecapa::refine::round_plan {entry round} {
    if {$round % 2 == 0} {
        return [fill_plan $entry]
    }
    return [probe_plan $entry]
}

proc tecapa::refine::table_loads {table loads} {
    switch -- [dict get $table kind] {
        switching - disable { return $loads }
        quiet { return [list [lindex $loads 0]] }
        default { return {0} }
    }
}

proc tecapa::refine::grid_of {entry table} {
    return [dict get $entry grids [tecapa::bench::group $table]]
}

proc tecapa::refine::fill_plan {entry} {
    set plan {}
    foreach table [dict get $entry tables] {
        set grid [grid_of $entry $table]
        set data [dict get $entry data [tecapa::bench::table_name $table]]
        set points {}
        foreach slew [dict get $grid slews] {
            foreach load [table_loads $table [dict get $grid loads]] {
                if {![dict exists $data [list $slew $load]]} {
                    lappend points [list $slew $load]
                }
            }
        }
        if {[llength $points] > 0} {
            lappend plan [dict create table $table points $points tag ""]
        }
    }
    return $plan
}

# probes of an axis's intervals along one line of the other axis; an interval is probed once on
# every line, also on a line added after it was first probed, because a feature that runs across
# both axes shows only on some lines
proc tecapa::refine::new_probes {axis line probed} {
    set result {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] probe [tecapa::grid::probe_points $axis] {
        if {[list $a $b $line] ni $probed} {
            lappend result $probe
        }
    }
    return $result
}

proc tecapa::refine::probe_plan {entry} {
    set plan {}
    foreach table [dict get $entry tables] {
        set grid [grid_of $entry $table]
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
        set points {}
        foreach load [table_loads $table $loads] {
            foreach slew [new_probes $slews $load [dict get $grid probed_slews]] {
                lappend points [list $slew $load]
            }
        }
        if {[dict get $table kind] in {switching disable}} {
            foreach slew $slews {
                foreach load [new_probes $loads $slew [dict get $grid probed_loads]] {
                    lappend points [list $slew $load]
                }
            }
        }
        if {[llength $points] > 0} {
            lappend plan [dict create table $table points $points tag _probe]
        }
    }
    return $plan
}

# capacitance in fF, delays and slews in ns
proc tecapa::refine::margin {figure value} {
    variable margin_fraction
    variable margin_ff
    variable margin_ns
    variable segment_fraction
    variable segment_ff
    if {$figure in {rise_1 rise_2 fall_1 fall_2}} {
        return [expr {max($segment_fraction * abs($value), $segment_ff)}]
    }
    if {$figure in {rise fall}} {
        return [expr {max($margin_fraction * abs($value), $margin_ff)}]
    }
    return [expr {max($margin_fraction * abs($value), $margin_ns)}]
}

# probes off the margin become lines
proc tecapa::refine::judge_probes {entry probes} {
    lassign [probe_misses $entry $probes] add_slews add_loads probed_slews probed_loads reasons
    set entry [grow_axes $entry $add_slews $add_loads]
    dict set entry probed_slews [lsort -unique [concat [dict get $entry probed_slews] $probed_slews]]
    dict set entry probed_loads [lsort -unique [concat [dict get $entry probed_loads] $probed_loads]]
    dict lappend entry reasons {*}$reasons
    return [keep_probes $entry $probes]
}

# each added line keeps the largest miss that asked for it, as
# {axis position table figure measured interpolated}
proc tecapa::refine::probe_misses {entry probes} {
    set slews [dict get $entry slews]
    set loads [dict get $entry loads]
    set misses [dict create]
    set probed [dict create slews {} loads {}]
    dict for {name values} $probes {
        set data [dict get $entry data $name]
        dict for {point measured} $values {
            lassign $point slew load
            if {$slew ni $slews} {
                set axis slews
                set pair [bracket $slews $slew]
                set position $slew
                set line $load
                set ends [list [dict get $data [list [lindex $pair 0] $load]] [dict get $data [list [lindex $pair 1] $load]]]
            } else {
                set axis loads
                set pair [bracket $loads $load]
                set position $load
                set line $slew
                set ends [list [dict get $data [list $slew [lindex $pair 0]]] [dict get $data [list $slew [lindex $pair 1]]]]
            }
            dict lappend probed $axis [concat $pair $line]
            foreach figure {rise fall rise_1 rise_2 fall_1 fall_2 delay_rise delay_fall slew_rise slew_fall} {
                if {![dict exists $measured $figure]} {
                    continue
                }
                set value [dict get $measured $figure]
                set interpolated [tecapa::grid::lerp {*}$pair [dict get [lindex $ends 0] $figure] [dict get [lindex $ends 1] $figure] $position]
                set miss [expr {abs($interpolated - $value) / [margin $figure $value]}]
                if {$miss <= 1.0} {
                    continue
                }
                set key [list $axis $position]
                if {![dict exists $misses $key] || $miss > [lindex [dict get $misses $key] 0]} {
                    dict set misses $key [list $miss $name $figure $value $interpolated]
                }
            }
        }
    }
    set add [dict create slews {} loads {}]
    set reasons {}
    foreach key [lsort -index 1 -real [dict keys $misses]] {
        lassign $key axis position
        dict lappend add $axis $position
        lassign [dict get $misses $key] miss name figure value interpolated
        lappend reasons [list $axis $position $name $figure $value $interpolated]
    }
    return [list [dict get $add slews] [dict get $add loads] [dict get $probed slews] [dict get $probed loads] $reasons]
}

proc tecapa::refine::grow_axes {entry add_slews add_loads} {
    variable added_limit
    if {[dict get $entry added_slews] + [llength $add_slews] > $added_limit} {
        error "slew axis would gain more than $added_limit points"
    }
    if {[dict get $entry added_loads] + [llength $add_loads] > $added_limit} {
        error "load axis would gain more than $added_limit points"
    }
    dict set entry slews [lsort -real [concat [dict get $entry slews] $add_slews]]
    dict set entry loads [lsort -real [concat [dict get $entry loads] $add_loads]]
    dict incr entry added_slews [llength $add_slews]
    dict incr entry added_loads [llength $add_loads]
    return $entry
}

# probes on the new grid
proc tecapa::refine::keep_probes {entry probes} {
    set slews [dict get $entry slews]
    set loads [dict get $entry loads]
    dict for {name values} $probes {
        set loaded [expr {[string match switching_* $name] || [string match disable_* $name]}]
        set data [dict get $entry data $name]
        dict for {point measured} $values {
            lassign $point slew load
            if {$slew in $slews && (!$loaded || $load in $loads)} {
                dict set data $point $measured
            }
        }
        dict set entry data $name $data
    }
    return $entry
}

proc tecapa::refine::bracket {axis value} {
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        if {$value > $a && $value < $b} {
            return [list $a $b]
        }
    }
    error "probe $value lies in no interval of {$axis}"
}
