namespace eval tecapa::model {
    variable header {pin edge condition side_state slew_ns load_pf capacitance_ff}
    variable receiver_header {pin edge condition side_state slew_ns load_pf segment1_ff segment2_ff}

    # the charge of a switching, quiet or disabled run over its whole swing, VDD, and the parts of it
    # before the window, in it, after it while the input still moves and after the source's last
    # point, each as a capacitance in fF (tecapa::measure::charge_split)
    variable charge_header {pin edge condition side_state slew_ns load_pf whole_ff before_ff window_ff tail_ff after_ff}
    variable charge_figures {whole pre inside tail post}
}

proc tecapa::model::write_lines {path lines} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# model files
proc tecapa::model::write {entry build corner cell} {
    variable header
    variable receiver_header
    variable charge_header
    variable charge_figures
    set rows [list [join $header ,]]
    set receiver [list [join $receiver_header ,]]
    set charge [list [join $charge_header ,]]
    set timing [list [join $tecapa::timing::header ,]]
    set disable [list [join $tecapa::timing::disable_header ,]]
    set sequential [list [join $tecapa::sequential::header ,]]
    set ff [tecapa::sequential::bench_is [dict get $entry bench]]
    foreach table [dict get $entry tables] {
        set grid [tecapa::refine::grid_of $entry $table]
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
        set data [dict get $entry data [tecapa::bench::table_name $table]]
        set kind [dict get $table kind]
        set label [tecapa::logic::state_label [dict get $table state]]
        foreach point [lsort -index 0 -real [lsort -index 1 -real [dict keys $data]]] {
            lassign $point slew load
            if {$slew ni $slews || ($kind in {switching disable} && $load ni $loads)} {
                continue
            }
            set values [dict get $data $point]
            if {$kind eq "disable"} {
                foreach edge [tecapa::bench::edges $table] {
                    lappend disable [join [list [dict get $table pin] $edge \
                        [tecapa::bench::output_before [dict get $entry bench] $table $edge] $label $slew $load \
                        [format %.6g [dict get $values delay_$edge]] [format %.6g [dict get $values slew_$edge]]] ,]
                }
                continue
            }
            if {$ff && $kind eq "switching"} {
                lappend sequential {*}[tecapa::sequential::timing_rows [dict get $entry bench] $table $slew $load $values]

                # the capacitance of a sequential switching edge comes from the runs that load the first
                # output, so that each side state has one value
                if {[dict get $table output] ne [dict get $entry bench output]} {
                    continue
                }
            }
            foreach edge {rise fall} {
                if {![dict exists $values $edge]} {
                    continue
                }
                set load_text [expr {$kind in {held stage_held disabled} ? "" : $load}]
                lappend rows [join [list [dict get $table pin] $edge $kind $label $slew $load_text [format %.6g [dict get $values $edge]]] ,]
                lappend receiver [join [list [dict get $table pin] $edge $kind $label $slew $load_text \
                    [format %.6g [dict get $values ${edge}_1]] [format %.6g [dict get $values ${edge}_2]]] ,]
                if {$kind in $tecapa::measure::split_kinds} {
                    lappend charge [join [concat [list [dict get $table pin] $edge $kind $label $slew $load_text] \
                        [lmap figure $charge_figures {format %.6g [dict get $values ${edge}_$figure]}]] ,]
                }
                if {$kind eq "switching" && !$ff} {
                    set output [expr {[tecapa::bench::output_after [dict get $entry bench] $table $edge] ? "rise" : "fall"}]
                    lappend timing [join [list [dict get $table pin] $edge $output $label $slew $load \
                        [format %.6g [dict get $values delay_$edge]] [format %.6g [dict get $values slew_$edge]]] ,]
                }
            }
        }
    }
    set lines [list "kit_slews_ns [dict get $entry kit_slews]" "kit_loads_pf [dict get $entry kit_loads]" \
        "transients [dict get $entry points]" "decks [dict get $entry decks]" "reused_decks [dict get $entry reused]" \
        "ngspice_seconds_of_decks_run [format %.1f [dict get $entry seconds]]" "cost [cost $entry]"]
    dict for {group grid} [dict get $entry grids] {
        lappend lines "grid $group: [llength [dict get $grid slews]] slews (+[dict get $grid added_slews]),\
            [llength [dict get $grid loads]] loads (+[dict get $grid added_loads]), slews_ns [dict get $grid slews],\
            loads_pf [dict get $grid loads]"
    }
    write_lines [tecapa::layout::path $build model $corner $cell] $rows
    write_lines [tecapa::layout::path $build receiver $corner $cell] $receiver
    write_lines [tecapa::layout::path $build charge $corner $cell] $charge
    if {$ff} {
        write_lines [tecapa::layout::path $build sequential $corner $cell] $sequential
    } else {
        write_lines [tecapa::layout::path $build timing $corner $cell] $timing
    }
    set path [tecapa::layout::path $build disable $corner $cell]
    file delete -force $path
    if {[llength $disable] > 1} {
        write_lines $path $disable
    }
    write_lines [tecapa::layout::path $build grid $corner $cell] \
        [concat $lines [lmap reason [dict get $entry reasons] {reason_line $reason}]]
}

# ngspice seconds per transient over the decks simulated in this run
proc tecapa::model::cost {entry} {
    if {[dict get $entry run_points] == 0} {
        return "no transient simulated"
    }
    return [format "%.3f s per simulated transient" [expr {[dict get $entry seconds] / [dict get $entry run_points]}]]
}

# lines added over all grids of a cell
proc tecapa::model::added {entry} {
    set slews 0
    set loads 0
    dict for {group grid} [dict get $entry grids] {
        incr slews [dict get $grid added_slews]
        incr loads [dict get $grid added_loads]
    }
    return [list $slews $loads]
}

# why a line was added: the largest miss of its probes, in fF or ns
proc tecapa::model::reason_line {reason} {
    lassign $reason axis position table figure value interpolated
    return [format "added %s %s: %s %s measured %.6g, interpolated %.6g (%+.2f %%)" \
        [string range $axis 0 end-1] $position $table $figure $value $interpolated \
        [expr {100.0 * ($interpolated - $value) / $value}]]
}

# rows of a measured table, as lists of fields under the expected header
proc tecapa::model::read_rows {path header what} {
    if {![file exists $path]} {
        error "no $what: $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path: garbled row '$line'"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# model rows
proc tecapa::model::read {path} {
    variable header
    set rows {}
    foreach fields [read_rows $path $header "capacitance model"] {
        lassign $fields pin edge condition state slew load value
        if {[garbled $edge $condition $state $slew $load $value]} {
            error "$path: garbled row '[join $fields ,]'"
        }
        lappend rows [dict create pin $pin edge $edge condition $condition state $state slew $slew load $load value $value]
    }
    return $rows
}

# a measured row whose edge, condition or side state is unknown, or whose slew, load (empty for
# the runs without one) or values are no finite numbers
proc tecapa::model::garbled {edge condition state slew load args} {
    if {$edge ni {rise fall} || $condition ni {switching held stage_held quiet disabled}
            || [catch {tecapa::logic::label_state $state}] || ($load ne "" && ![tecapa::measure::finite $load])} {
        return 1
    }
    foreach number [concat [list $slew] $args] {
        if {![tecapa::measure::finite $number]} {
            return 1
        }
    }
    return 0
}

# receiver rows: the charge of each run split at the delay threshold, segment 1 first in time
proc tecapa::model::read_receiver {path} {
    variable receiver_header
    set rows {}
    foreach fields [read_rows $path $receiver_header "receiver model"] {
        lassign $fields pin edge condition state slew load first second
        if {[garbled $edge $condition $state $slew $load $first $second]} {
            error "$path: garbled row '[join $fields ,]'"
        }
        lappend rows [dict create pin $pin edge $edge condition $condition state $state slew $slew load $load \
            segment1 $first segment2 $second]
    }
    return $rows
}

# charge rows: the whole swing's charge of each switching, quiet or disabled run and its parts
proc tecapa::model::read_charge {path} {
    variable charge_header
    variable charge_figures
    set rows {}
    foreach fields [read_rows $path $charge_header "charge split"] {
        set numbers [lrange $fields 6 end]
        lassign $fields pin edge condition state slew load
        if {[garbled $edge $condition $state $slew $load {*}$numbers] || $condition ni $tecapa::measure::split_kinds} {
            error "$path: garbled row '[join $fields ,]'"
        }
        set row [dict create pin $pin edge $edge condition $condition state $state slew $slew load $load]
        foreach figure $charge_figures number $numbers {
            dict set row $figure $number
        }
        lappend rows $row
    }
    return $rows
}

# tables by side state
proc tecapa::model::tables {rows pin edge condition} {
    set tables [dict create]
    foreach row $rows {
        if {[dict get $row pin] eq $pin && [dict get $row edge] eq $edge && [dict get $row condition] eq $condition} {
            set load [expr {[dict get $row load] eq "" ? 0 : [dict get $row load]}]
            dict set tables [dict get $row state] [list [dict get $row slew] $load] [dict get $row value]
        }
    }
    return $tables
}

proc tecapa::model::axes {table} {
    set keys [dict keys $table]
    return [list [lsort -unique -real [lmap key $keys {lindex $key 0}]] [lsort -unique -real [lmap key $keys {lindex $key 1}]]]
}

# model value at a point, over slew and load for switching, over slew for the others
proc tecapa::model::value_at {table condition slew load} {
    lassign [axes $table] slews loads
    if {$condition eq "switching"} {
        return [tecapa::grid::bilinear $slews $loads $table $slew $load]
    }
    set line [dict create]
    dict for {key value} $table {
        dict set line [lindex $key 0] $value
    }
    return [tecapa::grid::linear $slews $line $slew]
}

# the slews of the kit's index up to its median, in the index's order. A net of a few receivers
# moves at tens of picoseconds, where the Miller part is a fraction of its value at the index's
# slowest slews
proc tecapa::model::mean_slews {kit_slews} {
    if {[llength $kit_slews] == 0} {
        error "a kit index without slews"
    }
    set median [tecapa::checks::median $kit_slews]
    return [lmap slew $kit_slews {expr {$slew <= $median ? $slew : [continue]}}]
}

# the slews at which a cell's capacitance means are taken: by the key capacitance_slews of its
# entry in tecapa::kit::cells, "median" (the default) for the slews up to the index's median and
# "all" for every slew of the index
proc tecapa::model::cell_slews {info kit_slews} {
    set span [expr {[dict exists $info capacitance_slews] ? [dict get $info capacitance_slews] : "median"}]
    switch -- $span {
        median { return [mean_slews $kit_slews] }
        all {
            if {[llength $kit_slews] == 0} {
                error "a kit index without slews"
            }
            foreach slew $kit_slews {
                if {![string is double -strict $slew]} {
                    error "a kit slew '$slew' that is no number"
                }
            }
            return $kit_slews
        }
        default { error "capacitance_slews '$span' is neither median nor all" }
    }
}

# the slews of the upper end of a switching range: the mean slews and every slew of the kit's index
# but its slowest, in rising order. A net of many receivers on a weak driver moves at hundreds of
# picoseconds once they switch, and each receiver takes more charge there than at the mean slews
# (doc/method.rst, Capacitance model)
proc tecapa::model::range_slews {mean_slews kit_slews} {
    foreach slew [concat $mean_slews $kit_slews] {
        if {![string is double -strict $slew]} {
            error "a slew '$slew' that is no number"
        }
    }
    if {[llength $kit_slews] < 2} {
        error "a kit index of [llength $kit_slews] slews has no slews below its slowest"
    }
    set below [lrange [lsort -real $kit_slews] 0 end-1]
    return [lsort -real -unique [concat $mean_slews $below]]
}

# the slews and loads of a cell's capacitance means at a corner, and the slews of its ranges' upper
# ends
proc tecapa::model::mean_index {cell corner} {
    lassign [tecapa::kit::index $cell $corner] kit_slews kit_loads
    set mean_slews [cell_slews [tecapa::kit::cell $cell] $kit_slews]
    return [list $mean_slews $kit_loads [range_slews $mean_slews $kit_slews]]
}

# values at the given slews and loads of the kit's index, each load for a switching table and the
# first load for the others
proc tecapa::model::kit_values {tables kit_slews kit_loads condition} {
    set values {}
    dict for {state table} $tables {
        foreach slew $kit_slews {
            foreach load [expr {$condition eq "switching" ? $kit_loads : [list [lindex $kit_loads 0]]}] {
                lappend values [value_at $table $condition $slew $load]
            }
        }
    }
    return $values
}

proc tecapa::model::mean {values} {
    return [expr {double([tcl::mathop::+ {*}$values]) / [llength $values]}]
}

# liberty figures, with the extremes of each edge for the report beside the written range;
# range_slews: the slews of a switching range's upper end (range_slews), the mean slews if none
proc tecapa::model::liberty_figures {rows kit_slews kit_loads {range_slews ""}} {
    if {[llength $range_slews] == 0} {
        set range_slews $kit_slews
    }
    set figures [dict create]
    foreach pin [lsort -unique [lmap row $rows {dict get $row pin}]] {
        foreach edge {rise fall} {
            set origin ""
            foreach condition {switching quiet disabled} {
                set tables [tables $rows $pin $edge $condition]
                if {[dict size $tables] > 0} {
                    set origin $condition
                    break
                }
            }
            if {$origin eq ""} {
                error "pin $pin has no $edge value"
            }
            set all [lmap row $rows {
                if {[dict get $row pin] ne $pin || [dict get $row edge] ne $edge
                    || [dict get $row condition] eq "stage_held"} continue
                dict get $row value
            }]
            set value [mean [kit_values $tables $kit_slews $kit_loads $origin]]
            dict set figures $pin $edge $value
            dict set figures $pin ${edge}_origin $origin
            dict set figures $pin ${edge}_range [range $rows $pin $edge $origin $value $kit_slews $kit_loads $range_slews]
            dict set figures $pin ${edge}_extremes [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        }
        dict set figures $pin capacitance [expr {([dict get $figures $pin rise] + [dict get $figures $pin fall]) / 2.0}]
    }
    return $figures
}

# the written range of a pin and edge: the held mean, the switching mean and the switching mean
# at range_slews, or without a sensitizing state the means at each of the mean slews; stage-held
# and quiet values stay out, because OpenSTA's minimum paths came out up to 11.3 % fast with them
# (doc/design_review.rst, R20)
proc tecapa::model::range {rows pin edge origin value kit_slews kit_loads range_slews} {
    if {$origin eq "switching"} {
        set held [tables $rows $pin $edge held]
        if {[dict size $held] == 0} {
            error "pin $pin has switching $edge values but no held table for its range"
        }
        set switching [tables $rows $pin $edge switching]
        set ends [list [mean [kit_values $held $kit_slews $kit_loads held]] $value \
            [mean [kit_values $switching $range_slews $kit_loads switching]]]
    } else {
        set tables [tables $rows $pin $edge $origin]
        set ends [lmap slew $kit_slews {
            mean [kit_values $tables [list $slew] $kit_loads $origin]
        }]
    }
    return [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
}

# miller parts against the held output and against the held stage outputs; a pin whose only
# stage output is the cell output has no stage-held table, and both parts are the same
proc tecapa::model::miller_rows {rows} {
    set held [dict create]
    set stage_held [dict create]
    set staged [dict create]
    foreach row $rows {
        set key [list [dict get $row pin] [dict get $row edge] [dict get $row state] [dict get $row slew]]
        switch -- [dict get $row condition] {
            held { dict set held $key [dict get $row value] }
            stage_held {
                dict set stage_held $key [dict get $row value]
                dict set staged [dict get $row pin] 1
            }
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
        set miller [expr {[dict get $row value] - [dict get $held $key]}]
        set stage $miller
        if {[dict exists $staged [dict get $row pin]]} {
            if {![dict exists $stage_held $key]} {
                error "no stage-held value for [join $key { }]"
            }
            set stage [expr {[dict get $row value] - [dict get $stage_held $key]}]
        }
        lappend result [dict merge $row [dict create miller $miller stage_miller $stage]]
    }
    return $result
}

proc tecapa::model::write_miller {path rows} {
    set lines [list "pin,edge,side_state,slew_ns,load_pf,switching_ff,miller_ff,stage_miller_ff"]
    foreach row $rows {
        lappend lines [join [list [dict get $row pin] [dict get $row edge] [dict get $row state] \
            [dict get $row slew] [dict get $row load] [dict get $row value] [format %.4g [dict get $row miller]] \
            [format %.4g [dict get $row stage_miller]]] ,]
    }
    write_lines $path $lines
}
