namespace eval tecapa::report {}

proc tecapa::report::span {values} {
    if {[llength $values] == 0} {
        return none
    }
    return [format "%.3f to %.3f" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# halves: the receiver rows of the cell, each run's charge split at the delay threshold;
# pins: for each pin, its stage outputs and the edge that enables a three-state output, if any;
# kit: the kit's pin capacitances and ranges of the cell, or nothing for an own cell; mean_slews:
# the slews of the cell's means (tecapa::model::mean_index), kit_slews: the kit's whole index
proc tecapa::report::cell {cell figures miller rows halves mean_slews kit_slews kit_loads pins kit} {
    set lines [list "## $cell" "" \
        "| pin | edge | Liberty value | segment 1 (to the delay threshold) | segment 2 (from the delay threshold) | from | Liberty range | kit range | extremes | held | stage outputs | stage held | Miller part (switching less held) | stage Miller part (switching less stage held) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    dict for {pin pin_figures} $figures {
        foreach edge {rise fall} {
            set parts {}
            set stage_parts {}
            foreach row $miller {
                if {[dict get $row pin] eq $pin && [dict get $row edge] eq $edge} {
                    lappend parts [dict get $row miller]
                    lappend stage_parts [dict get $row stage_miller]
                }
            }
            set held [values $rows $pin $edge held]
            set stage_held [values $rows $pin $edge stage_held]
            lassign [dict get $pin_figures ${edge}_extremes] low high
            set stages [expr {[dict exists $pins $pin stages] ? [join [dict get $pins $pin stages] {, }] : ""}]
            if {[llength $stage_held] == 0 && [llength $held] > 0} {
                set stage_text "same as held"
            } else {
                set stage_text [span $stage_held]
            }
            set origin [dict get $pin_figures ${edge}_origin]
            lassign [segments $rows $halves $pin $edge $origin $mean_slews $kit_loads] first second
            lappend lines [format "| %s | %s | %.3f | %.3f | %.3f | %s | %s | %s | %.3f to %.3f | %s | %s | %s | %s | %s |" $pin $edge \
                [dict get $pin_figures $edge] $first $second [origin $pins $pin $edge $origin] \
                [span [dict get $pin_figures ${edge}_range]] [kit_range $kit $pin $edge] \
                $low $high [span $held] $stages $stage_text [span $parts] [span $stage_parts]]
        }
    }
    lappend lines "" {*}[edges $rows] ""
    if {[dict get [tecapa::kit::cell $cell] source] eq "own"} {
        lappend lines "### Receiver segments at the fastest and the slowest slew" "" \
            {*}[slew_segments $halves [dict keys $figures] $kit_slews $kit_loads] ""
    }
    return $lines
}

# both segment means of a pin and edge at the mean slews and the kit's loads, over the side states whose
# whole-window mean is the Liberty value
proc tecapa::report::segments {rows halves pin edge origin kit_slews kit_loads} {
    set states [lsort [dict keys [tecapa::model::tables $rows $pin $edge $origin]]]
    set split [lsort [dict keys [tecapa::receiver::tables $halves $pin $edge $origin]]]
    if {$split ne $states} {
        error "pin $pin: the $origin $edge receiver rows hold the side states {[join $split {, }]},\
            the capacitance rows {[join $states {, }]}"
    }
    return [tecapa::receiver::kit_means $halves $pin $edge $origin $kit_slews $kit_loads]
}

# the slews of a cell's means in words, from those slews and the kit's whole index
proc tecapa::report::slew_words {mean_slews kit_slews} {
    if {[lsort -real $mean_slews] eq [lsort -real $kit_slews]} {
        return "every slew of the kit's index"
    }
    if {[lsort -real $mean_slews] eq [lsort -real [tecapa::model::mean_slews $kit_slews]]} {
        return "the kit's slews up to the index's median"
    }
    error "mean slews {$mean_slews} are neither the kit's index {$kit_slews} nor its slews up to the median"
}

# switching segment means at the kit's fastest and slowest slew, each over the kit's loads, which
# show in which half of the edge the capacitance arrives
proc tecapa::report::slew_segments {halves pins kit_slews kit_loads} {
    set lines [list "Segment 1 is the input charge from the first slew threshold that the edge crosses to the delay threshold,\
        segment 2 the charge from there to the other slew threshold, each as a capacitance in fF.\
        Both are means of the switching runs over the kit's loads and the sensitizing side states at one slew." "" \
        "| pin | edge | kit slew | segment 1 | segment 2 | segment 2 less segment 1 |" \
        "| --- | --- | --- | --- | --- | --- |"]
    set ends [list fastest [tcl::mathfunc::min {*}$kit_slews] slowest [tcl::mathfunc::max {*}$kit_slews]]
    foreach pin $pins {
        foreach edge {rise fall} {
            foreach {name slew} $ends {
                lassign [tecapa::receiver::kit_means $halves $pin $edge switching [list $slew] $kit_loads] first second
                lappend lines [format "| %s | %s | %s, %s ns | %.3f | %.3f | %+.3f |" $pin $edge $name $slew \
                    $first $second [expr {$second - $first}]]
            }
        }
    }
    return $lines
}

# the charge of the runs behind a pin and edge's Liberty value over the whole run, and its parts,
# each the mean at the mean slews and the kit's loads over the side states whose whole-window mean is that value
proc tecapa::report::charge_means {charge rows pin edge origin kit_slews kit_loads} {
    set states [lsort [dict keys [tecapa::model::tables $rows $pin $edge $origin]]]
    set means [dict create]
    foreach figure $tecapa::model::charge_figures {
        set figure_rows [lmap row $charge {dict merge $row [dict create value [dict get $row $figure]]}]
        set tables [tecapa::model::tables $figure_rows $pin $edge $origin]
        if {[lsort [dict keys $tables]] ne $states} {
            error "pin $pin: the $origin $edge charge rows hold the side states {[join [lsort [dict keys $tables]] {, }]},\
                the capacitance rows {[join $states {, }]}"
        }
        dict set means $figure [tecapa::model::mean [tecapa::model::kit_values $tables $kit_slews $kit_loads $origin]]
    }
    return $means
}

# the charge over the whole swing beside the Liberty value of every pin and edge, with the parts
# that flow outside the window
proc tecapa::report::charge_lines {charge rows figures kit_slews kit_loads} {
    set lines [list "The input charge of the runs behind each edge's Liberty value over the whole run, divided by the whole swing,\
        VDD, as a capacitance in fF, and its parts: before the first slew threshold that the edge crosses, between the slew\
        thresholds, after the last one while the input still moves, and from the source's last point to the end of the run,\
        where the output lies within 1 % of its rail. Each is the mean at the mean slews and the kit's loads over the side states of the\
        Liberty value. The Liberty value divides only the charge between the slew thresholds by the swing between them.\
        signoff's arcs check holds the pin capacitance within a factor of 1.35 of the charge over the whole swing of its own runs." "" \
        "| pin | edge | from | Liberty value | whole swing | before the window | in the window | after it, input moving | after the source | whole swing over Liberty value |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    dict for {pin pin_figures} $figures {
        foreach edge {rise fall} {
            set origin [dict get $pin_figures ${edge}_origin]
            set means [charge_means $charge $rows $pin $edge $origin $kit_slews $kit_loads]
            set value [dict get $pin_figures $edge]
            lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $pin $edge $origin \
                $value {*}[lmap figure $tecapa::model::charge_figures {dict get $means $figure}] \
                [expr {[dict get $means whole] / $value}]]
        }
    }
    return $lines
}

proc tecapa::report::kit_range {kit pin edge} {
    if {[dict size $kit] == 0} {
        return "no kit cell"
    }
    if {![dict exists $kit $pin ${edge}_range]} {
        return "none in the kit"
    }
    return [span [dict get $kit $pin ${edge}_range]]
}

# rise against fall at every point that both edges have, per pin and condition
proc tecapa::report::edges {rows} {
    set points [dict create]
    foreach row $rows {
        set key [list [dict get $row pin] [dict get $row condition] [dict get $row state] [dict get $row slew] [dict get $row load]]
        dict set points $key [dict get $row edge] [dict get $row value]
    }
    set found [dict create]
    dict for {key edges} $points {
        if {![dict exists $edges rise] || ![dict exists $edges fall]} {
            continue
        }
        lassign $key pin condition state slew load
        set rise [dict get $edges rise]
        set fall [dict get $edges fall]
        set difference [expr {$rise - $fall}]
        dict lappend found [list $pin $condition] [list $rise $fall $difference $state $slew $load]
    }
    set lines [list "| pin | condition | points | rise | fall | rise less fall | largest difference | where (side state, slew ns, load pF) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach key [lsort [dict keys $found]] {
        lassign $key pin condition
        set entries [dict get $found $key]
        set worst [worst_difference $entries]
        lassign $worst rise fall difference state slew load
        lappend lines [format "| %s | %s | %d | %s | %s | %s | %+.3f (%+.1f %%) | %s, %s, %s |" $pin $condition [llength $entries] \
            [span [lmap entry $entries {lindex $entry 0}]] [span [lmap entry $entries {lindex $entry 1}]] \
            [span [lmap entry $entries {lindex $entry 2}]] $difference [expr {100.0 * $difference / $fall}] \
            $state $slew [expr {$load eq "" ? "none" : $load}]]
    }
    return $lines
}

# the entry {rise fall difference ...} whose difference is largest in size
proc tecapa::report::worst_difference {entries} {
    if {[llength $entries] == 0} {
        error "no point with both edges"
    }
    set worst [lindex $entries 0]
    foreach entry $entries {
        if {abs([lindex $entry 2]) > abs([lindex $worst 2])} {
            set worst $entry
        }
    }
    return $worst
}

proc tecapa::report::values {rows pin edge condition} {
    return [lmap row $rows {
        if {[dict get $row pin] ne $pin || [dict get $row edge] ne $edge || [dict get $row condition] ne $condition} continue
        dict get $row value
    }]
}

proc tecapa::report::origin {pins pin edge origin} {
    switch -- $origin {
        quiet { return "quiet condition (no sensitizing side state for this edge)" }
        disabled { return "driver off (three-state output), mean at the mean slews" }
    }
    if {[dict exists $pins $pin enable] && [dict get $pins $pin enable] eq $edge} {
        return "switching on the enabling edge, output from the other rail, mean at the mean slews and the kit's loads"
    }
    return "switching, mean at the mean slews and the kit's loads"
}

# the written three_state_disable tables against the kit's at the points of the kit's index that
# lie within the written grid, as ours over the kit's
proc tecapa::report::disable_kit {cell corner arcs} {
    set ours {}
    foreach arc $arcs {
        if {[dict get $arc type] eq "three_state_disable"} {
            lappend ours $arc
        }
    }
    if {[llength $ours] == 0} {
        return {}
    }
    if {[llength $ours] != 1} {
        error "$cell has [llength $ours] disable arcs"
    }
    set ours [lindex $ours 0]
    set library [tecapa::kit::library $corner]
    set text [dict get $library text]
    set origin [dict get $library origin]
    set header [tecapa::kit::header_text $text $origin]
    set group [tecapa::kit::cell_group $text $cell $origin]
    set kit {}
    foreach arc [tecapa::specify::liberty_arcs "[string range $header 0 end-1]$group\n\}" $cell $origin] {
        lassign $arc input output condition tables when type
        if {$input eq [dict get $ours pin] && $type eq "three_state_disable"} {
            lappend kit $tables
        }
    }
    if {[llength $kit] != 1} {
        error "the kit's $cell has [llength $kit] disable groups of pin [dict get $ours pin]"
    }
    set kit [lindex $kit 0]
    set lines [list "### Disable delays of pin [dict get $ours pin] against the kit" "" \
        "Written tables over the kit's, at the points of the kit's index within the written grid (doc/method.rst, \"Three-state disable delay\")." "" \
        "| table | points | median | smallest | largest | at the kit's first slew and load: written, kit (ns) |" \
        "| --- | --- | --- | --- | --- | --- |"]
    foreach name $tecapa::timing::tables {
        if {![dict exists $ours tables $name] || ![dict exists $kit $name]} {
            continue
        }
        set table [dict get $ours tables $name]
        lassign [tecapa::model::axes $table] slews loads
        lassign [dict get $kit $name] kit_slews kit_loads rows
        set ratios {}
        set first ""
        foreach slew $kit_slews row $rows {
            foreach load $kit_loads value $row {
                if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]
                        || $load < [lindex $loads 0] || $load > [lindex $loads end]} {
                    continue
                }
                set written [tecapa::grid::bilinear $slews $loads $table $slew $load]
                if {$value <= 0} {
                    error "the kit's $name of $cell holds $value ns at slew $slew, load $load"
                }
                lappend ratios [expr {$written / $value}]
                if {$first eq ""} {
                    set first [format "%.4f, %.4f at %s ns, %s pF" $written $value $slew $load]
                }
            }
        }
        if {[llength $ratios] == 0} {
            error "no point of the kit's $name index of $cell lies within the written grid"
        }
        lappend lines [format "| %s | %d | %.2f | %.2f | %.2f | %s |" $name [llength $ratios] \
            [tecapa::checks::median $ratios] [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios] $first]
    }
    return [concat $lines [list ""]]
}

# the capacitance of each pin, edge, condition and side state: the mean at the mean slews, with
# the switching runs at every kit load and the others at their one load, and the span over every
# measured point, so that a reader sees what the other pins and the stored value do to it
proc tecapa::report::state_lines {rows kit_slews kit_loads} {
    set lines [list "Means at the mean slews (the kit's slews up to the index's median) and the kit's loads, and spans over every measured point, in fF. A side state names the other pins\
        and the stored value IQ before the edge." "" \
        "| pin | edge | condition | side state | mean at the mean slews | span over the measured points |" \
        "| --- | --- | --- | --- | --- | --- |"]
    set keys {}
    foreach row $rows {
        set key [list [dict get $row pin] [dict get $row edge] [dict get $row condition]]
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    foreach key $keys {
        lassign $key pin edge condition
        dict for {state table} [tecapa::model::tables $rows $pin $edge $condition] {
            set mean [tecapa::model::mean [tecapa::model::kit_values [dict create $state $table] $kit_slews $kit_loads $condition]]
            lappend lines [format "| %s | %s | %s | %s | %.3f | %s |" $pin $edge $condition $state $mean \
                [span [dict values $table]]]
        }
    }
    return $lines
}
