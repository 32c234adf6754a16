namespace eval tecapa::plots {
    # Debian's python3-matplotlib serves the system interpreter only
    variable python /usr/bin/python3
    variable script [file join [file dirname [file normalize [info script]]] plot.py]
    variable version ""

    variable cv_header {pin condition edge slew load volt capacitance}
    variable cv_reference sg13g2_inv_1
    variable palette_size 10

    # pictures copied to doc/plots by make samples: corner, cell, figure
    variable examples {
        tt tecapa_schmitt_1 hysteresis
        tt tecapa_schmitt_1 capacitance_voltage
        tt sg13g2_nand2_2 capacitance_slew_A
        tt sg13g2_nand2_2 direct_timing
    }
}

# matplotlib of the plot step, which the method digest names because equal PNG bytes hold for
# one version only
proc tecapa::plots::matplotlib_version {} {
    variable python
    variable version
    if {$version eq ""} {
        if {[catch {exec $python -c "import matplotlib; print(matplotlib.__version__)" 2>@1} found]} {
            error "the plot step's $python cannot import matplotlib: $found"
        }
        set version [string trim $found]
    }
    return $version
}

# spec lines
proc tecapa::plots::number {value} {
    return [format %.6g $value]
}

proc tecapa::plots::figure_line {title columns} {
    return [join [list figure $title $columns] \t]
}

proc tecapa::plots::panel_line {id title xlabel xscale ylabel yscale} {
    return [join [list panel $id $title $xlabel $xscale $ylabel $yscale] \t]
}

proc tecapa::plots::series_lines {panel name style colour points} {
    variable palette_size
    if {[llength $points] == 0} {
        error "series '$name' has no points"
    }
    set lines [list [join [list series $panel $name $style [expr {$colour % $palette_size}]] \t]]
    foreach point $points {
        lassign $point x y
        lappend lines "[number $x]\t[number $y]"
    }
    return $lines
}

proc tecapa::plots::mark_line {kind panel name value colour} {
    variable palette_size
    return [join [list $kind $panel $name [number $value] [expr {$colour % $palette_size}]] \t]
}

proc tecapa::plots::band_line {panel name low high colour} {
    variable palette_size
    return [join [list band $panel $name [number $low] [number $high] [expr {$colour % $palette_size}]] \t]
}

proc tecapa::plots::figure {name about lines} {
    return [dict create name $name about $about lines $lines]
}

# per slew, the mean over the side states at the points that every state has
proc tecapa::plots::state_means {tables fixed axis} {
    set sums [dict create]
    set counts [dict create]
    dict for {state table} $tables {
        dict for {key value} $table {
            lassign $key slew load
            if {$axis eq "slew"} {
                if {$fixed ne "" && $load != $fixed} continue
                set x $slew
            } else {
                if {$slew != $fixed} continue
                set x $load
            }
            dict incr counts $x
            if {![dict exists $sums $x]} {
                dict set sums $x 0.0
            }
            dict set sums $x [expr {[dict get $sums $x] + $value}]
        }
    }
    set states [dict size $tables]
    set points {}
    foreach x [lsort -real [dict keys $sums]] {
        if {[dict get $counts $x] == $states} {
            lappend points [list $x [expr {[dict get $sums $x] / $states}]]
        }
    }
    return $points
}

# kit index points that series are drawn at: smallest, middle and largest
proc tecapa::plots::three {values} {
    return [list [lindex $values 0] [lindex $values [expr {[llength $values] / 2}]] [lindex $values end]]
}

proc tecapa::plots::middle {values} {
    return [lindex $values [expr {[llength $values] / 2}]]
}

# switching series along one axis, one for each of the other axis's values
proc tecapa::plots::switching_lines {id what switching values axis} {
    set lines {}
    set colour 0
    foreach value $values {
        set points [state_means $switching $value $axis]
        set name [expr {$axis eq "slew" ? "switching, load $value pF" : "slew $value ns"}]
        if {[llength $points] == 0} {
            error "$what: no switching value at [expr {$axis eq "slew" ? "load $value pF" : "slew $value ns"}]"
        }
        lappend lines {*}[series_lines $id $name line $colour $points]
        incr colour
    }
    return $lines
}

proc tecapa::plots::capacitance_slew {cell corner pin rows pins kit_loads} {
    set title "$cell $pin at $corner: input capacitance against input slew"
    set lines [list [figure_line $title 2]]
    foreach edge {rise fall} id {1 2} {
        lappend lines [panel_line $id "$pin $edge" "input slew (ns)" log "capacitance (fF)" linear]
        set drawn 0
        set switching [tecapa::model::tables $rows $pin $edge switching]
        if {[dict size $switching] > 0} {
            lappend lines {*}[switching_lines $id "$cell $pin $edge" $switching [three $kit_loads] slew]
            incr drawn 3
        }
        foreach condition {held stage_held quiet} colour {3 4 7} {
            set tables [tecapa::model::tables $rows $pin $edge $condition]
            if {[dict size $tables] == 0} {
                continue
            }
            set points [state_means $tables "" slew]
            if {[llength $points] == 0} {
                error "$cell $pin $edge: its $condition side states share no slew"
            }
            lappend lines {*}[series_lines $id [string map {_ { }} $condition] dashed $colour $points]
            incr drawn
        }
        if {$drawn == 0} {
            error "$cell $pin has no $edge capacitance"
        }
        foreach name [list ${edge}_capacitance ${edge}_range] {
            if {![dict exists $pins $pin $name]} {
                error "the written Liberty of $cell has no $name on pin $pin"
            }
        }
        lappend lines [band_line $id "Liberty range" {*}[dict get $pins $pin ${edge}_range] 9] \
            [mark_line hline $id "Liberty ${edge}_capacitance" [dict get $pins $pin ${edge}_capacitance] 9]
    }
    return [figure capacitance_slew_$pin \
        "capacitance of $pin against input slew: switching at three loads, held, stage-held and quiet, with the Liberty value and range" \
        $lines]
}

proc tecapa::plots::capacitance_load {cell corner pin rows kit_slews} {
    set lines [list [figure_line "$cell $pin at $corner: switching capacitance against load" 2]]
    set id 0
    foreach edge {rise fall} {
        set switching [tecapa::model::tables $rows $pin $edge switching]
        if {[dict size $switching] == 0} {
            continue
        }
        incr id
        lappend lines [panel_line $id "$pin $edge, switching" "load (pF)" log "capacitance (fF)" linear]
        lappend lines {*}[switching_lines $id "$cell $pin $edge" $switching [three $kit_slews] load]
    }
    if {$id == 0} {
        return {}
    }
    return [list [figure capacitance_load_$pin "switching capacitance of $pin against load at three slews" $lines]]
}

# capacitance of a flip-flop's pin against input slew, a line for each condition and side state,
# so that the clock level and the stored value show; switching lines at the kit's middle load
proc tecapa::plots::state_slew {cell corner pin rows pins kit_loads} {
    set load [middle $kit_loads]
    set lines [list [figure_line "$cell $pin at $corner: input capacitance against input slew per side state" 2]]
    foreach edge {rise fall} id {1 2} {
        lappend lines [panel_line $id "$pin $edge" "input slew (ns)" log "capacitance (fF)" linear]
        set colour 0
        foreach condition {switching held stage_held quiet} style {line dashed dashed plain} {
            dict for {state table} [tecapa::model::tables $rows $pin $edge $condition] {
                set name "[string map {_ { }} $condition] $state"
                if {$condition eq "switching"} {
                    set points [state_means [dict create $state $table] $load slew]
                    if {[llength $points] == 0} {
                        error "$cell $pin $edge: the switching side state $state has no point at load $load pF"
                    }
                    append name ", load $load pF"
                } else {
                    set points [state_means [dict create $state $table] "" slew]
                }
                lappend lines {*}[series_lines $id $name $style $colour $points]
                incr colour
            }
        }
        if {$colour == 0} {
            error "$cell $pin has no $edge capacitance"
        }
        foreach name [list ${edge}_capacitance ${edge}_range] {
            if {![dict exists $pins $pin $name]} {
                error "the written Liberty of $cell has no $name on pin $pin"
            }
        }
        lappend lines [band_line $id "Liberty range" {*}[dict get $pins $pin ${edge}_range] 9] \
            [mark_line hline $id "Liberty ${edge}_capacitance" [dict get $pins $pin ${edge}_capacitance] 9]
    }
    return [figure capacitance_slew_$pin \
        "capacitance of $pin against input slew, a line per condition and side state, switching at the kit's middle load, with the Liberty value and range" \
        $lines]
}

# switching capacitance of a flip-flop's pin against load, a line for each side state at three slews
proc tecapa::plots::state_load {cell corner pin rows kit_slews} {
    set lines [list [figure_line "$cell $pin at $corner: switching capacitance against load per side state" 2]]
    set id 0
    foreach edge {rise fall} {
        set switching [tecapa::model::tables $rows $pin $edge switching]
        if {[dict size $switching] == 0} {
            continue
        }
        incr id
        lappend lines [panel_line $id "$pin $edge, switching" "load (pF)" log "capacitance (fF)" linear]
        set colour 0
        dict for {state table} $switching {
            foreach slew [three $kit_slews] {
                set points [state_means [dict create $state $table] $slew load]
                if {[llength $points] == 0} {
                    error "$cell $pin $edge: the switching side state $state has no point at slew $slew ns"
                }
                lappend lines {*}[series_lines $id "$state, slew $slew ns" line $colour $points]
                incr colour
            }
        }
    }
    if {$id == 0} {
        return {}
    }
    return [list [figure capacitance_load_$pin "switching capacitance of $pin against load, a line per side state at three slews" $lines]]
}

proc tecapa::plots::file_state {state} {
    return [string map {= "" . _} $state]
}

# delay and output slew of one arc against load, a line per kit slew over every load of its grid
proc tecapa::plots::arc_figure {name title about rows kit_slews} {
    set lines [list [figure_line $title 2] \
        [panel_line 1 delay "load (pF)" log "delay (ns)" linear] \
        [panel_line 2 "output slew" "load (pF)" log "output slew (ns)" linear]]
    foreach id {1 2} key {delay output_slew} {
        set colour 0
        foreach slew $kit_slews {
            set points {}
            foreach row $rows {
                if {[dict get $row slew] == $slew} {
                    lappend points [list [dict get $row load] [dict get $row $key]]
                }
            }
            if {[llength $points] == 0} {
                error "$title: no point at the kit's slew $slew ns"
            }
            lappend lines {*}[series_lines $id "slew $slew ns" line $colour [lsort -real -index 0 $points]]
            incr colour
        }
    }
    return [figure $name $about $lines]
}

proc tecapa::plots::timing_figures {cell corner timing disable kit_slews} {
    set arcs [dict create]
    foreach row $timing {
        dict lappend arcs [list [dict get $row pin] [dict get $row state] [dict get $row input_edge] [dict get $row output_edge]] $row
    }
    set figures {}
    dict for {key rows} $arcs {
        lassign $key pin state input output
        lappend figures [arc_figure timing_${pin}_[file_state $state]_$input \
            "$cell at $corner: $pin $input to output $output, side state $state" \
            "delay and output slew of $pin $input (side state $state) against load, a line per kit slew, markers on the refined grid" \
            $rows $kit_slews]
    }
    set arcs [dict create]
    foreach row $disable {
        dict lappend arcs [list [dict get $row pin] [dict get $row state] [dict get $row input_edge] [dict get $row driven]] $row
    }
    dict for {key rows} $arcs {
        lassign $key pin state input driven
        lappend figures [arc_figure disable_${pin}_[file_state $state]_${input}_from_$driven \
            "$cell at $corner: $pin $input disables the output from $driven, side state $state" \
            "disable delay of $pin $input from a driven $driven (side state $state), and the slew of the output under the pull, which the Liberty does not hold, against load" \
            $rows $kit_slews]
    }
    return $figures
}

# delay and output slew of each measured arc of a flip-flop, with the Liberty timing type it feeds
proc tecapa::plots::sequential_figures {cell corner rows kit_slews} {
    set roles [tecapa::sequential::roles [tecapa::kit::cell $cell]]
    set states [dict create {*}[concat {*}[dict get $roles outputs]]]
    set arcs [dict create]
    foreach row $rows {
        dict lappend arcs [list [dict get $row pin] [dict get $row state] [dict get $row input_edge] \
            [dict get $row output] [dict get $row output_edge]] $row
    }
    set figures {}
    dict for {key rows} $arcs {
        lassign $key pin state input output output_edge
        if {![dict exists $states $output]} {
            error "$cell has no output $output"
        }
        if {$pin eq [dict get $roles clock] && $input eq "rise"} {
            set type rising_edge
        } elseif {$pin eq [dict get $roles clear] && $input eq "fall"} {
            set type [expr {[dict get $states $output] eq "IQ" ? "clear" : "preset"}]
        } else {
            error "$cell: the $input edge of $pin is no arc of a Liberty timing group"
        }
        lappend figures [arc_figure timing_${pin}_[file_state $state]_${input}_$output \
            "$cell at $corner: $pin $input to $output $output_edge ($type), side state $state" \
            "delay and output slew of $output $output_edge after $pin $input ($type, side state $state) against load, a line per kit slew, markers on the refined grid" \
            $rows $kit_slews]
    }
    return $figures
}

# error of every point of an own direct check against its bound
proc tecapa::plots::direct_figure {build corner cell check digest verdict} {
    set path [tecapa::layout::path $build points $corner $check $cell]
    set points [tecapa::direct::read_points $path]
    if {[dict get $points digest] ne $digest} {
        error "$path judged another library than build/lib holds: run bin/tecapa check direct-capacitance again"
    }
    if {$check eq "direct-capacitance"} {
        set scale 1.0
        set unit fF
        set bound [format "bound: %g %% or %g fF" [expr {100 * $tecapa::direct::fraction}] $tecapa::direct::floor_ff]
    } else {
        set scale 1000.0
        set unit ps
        set bound [format "bound: %g %% or %g ps" [expr {100 * $tecapa::direct::fraction}] [expr {1000 * $tecapa::direct::floor_ns}]]
    }
    set series [dict create]
    set limits {}
    foreach row [dict get $points rows] {
        set direct [expr {[dict get $row direct] * $scale}]
        dict lappend series [dict get $row series] [list $direct [expr {abs([dict get $row model] * $scale - $direct)}]]
        lappend limits [list $direct [expr {[dict get $row allowed] * $scale}]]
    }
    set lines [list [figure_line "$cell at $corner: $check against [llength $limits] fresh ngspice runs, [dict get $verdict verdict]" 1] \
        [panel_line 1 [dict get $verdict figure] "direct value ($unit)" log "error ($unit)" linear]]
    set colour 0
    foreach name [lsort [dict keys $series]] {
        lappend lines {*}[series_lines 1 $name points $colour [dict get $series $name]]
        incr colour
    }
    lappend lines {*}[series_lines 1 $bound plain 7 [lsort -real -unique -index 0 $limits]]
    return [figure [string map {- _} $check] "error of every $check point against its bound" $lines]
}

proc tecapa::plots::loop_lines {id build corner cell} {
    set loop [tecapa::hysteresis::read_loop [tecapa::layout::path $build loop $corner $cell] $cell $corner]
    set row [tecapa::hysteresis::read [tecapa::layout::path $build thresholds $corner $cell] $cell $corner]
    return [list {*}[series_lines $id "rising input" plain 0 [dict get $loop rise]] \
        {*}[series_lines $id "falling input" plain 1 [dict get $loop fall]] \
        [mark_line vline $id [format "V_H %.4f V" [dict get $row vh]] [dict get $row vh] 0] \
        [mark_line vline $id [format "V_L %.4f V" [dict get $row vl]] [dict get $row vl] 1]]
}

proc tecapa::plots::hysteresis_figure {build corner cell} {
    set first [lindex [tecapa::kit::own_cells] 0]
    set cells [list $cell]
    if {$cell ne $first} {
        lappend cells $first
    }
    set lines [list [figure_line "hysteresis loop at $corner, slow ramps" [llength $cells]]]
    set id 0
    foreach shown $cells {
        incr id
        lappend lines [panel_line $id $shown "input (V)" linear "output (V)" linear] {*}[loop_lines $id $build $corner $shown]
    }
    set beside [expr {$cell eq $first ? "" : ", beside its first stage $first"}]
    return [figure hysteresis "output against input for the rising and the falling ramp with V_H and V_L$beside" $lines]
}

proc tecapa::plots::read_cv {path} {
    variable cv_header
    set rows {}
    foreach fields [tecapa::model::read_rows $path $cv_header "capacitance curve"] {
        lassign $fields pin condition edge slew load volt value
        if {$edge ni {rise fall} || $condition ni {held switching}
                || [llength [lmap n [list $slew $load $volt $value] {if {[tecapa::measure::finite $n]} continue; set n}]] > 0} {
            error "$path: garbled row '[join $fields ,]'"
        }
        dict lappend rows [list $condition $edge $slew] [list $volt $value]
    }
    return $rows
}

proc tecapa::plots::cv_figure {build corner cell} {
    variable cv_reference
    set reference $cv_reference
    set lines [list [figure_line "input capacitance against input voltage at $corner" 2]]
    foreach shown [list $cell $reference] id {1 2} {
        lappend lines [panel_line $id $shown "input (V)" linear "capacitance (fF)" linear]
        set curves [read_cv [tecapa::layout::path $build cv $corner $shown]]
        set colour 0
        foreach key [lsort [dict keys $curves]] {
            lassign $key condition edge slew
            set style [expr {$slew == [lindex [lsort -real [lmap k [dict keys $curves] {lindex $k 2}]] end] ? "plain" : "dashed"}]
            lappend lines {*}[series_lines $id "$condition $edge, slew $slew ns" $style $colour [dict get $curves $key]]
            incr colour
        }
        set bench [tecapa::bench::make $shown $corner]
        set half [expr {[dict get $bench vdd] * [dict get $bench thresholds input_threshold_pct_rise] / 100.0}]
        if {$shown in [tecapa::kit::own_cells]} {
            set row [tecapa::hysteresis::read [tecapa::layout::path $build thresholds $corner $shown] $shown $corner]
            lappend lines [mark_line vline $id [format "V_H %.4f V" [dict get $row vh]] [dict get $row vh] 0] \
                [mark_line vline $id [format "V_L %.4f V" [dict get $row vl]] [dict get $row vl] 1]
        }
        lappend lines [mark_line vline $id [format "kit 50 %% %.4f V" $half] $half 7]
    }
    return [figure capacitance_voltage "capacitance against input voltage for both edges, held and switching, with V_L, V_H and the kit's 50 %, beside $reference" $lines]
}

# verdicts of this build's own checks, tied to the written library by its sha256
proc tecapa::plots::verdicts {build corner cell} {
    set digest [tecapa::checks::library_digest $build $corner $cell]
    set result [dict create]
    foreach name [tecapa::samples::required $corner $cell] {
        set path [tecapa::layout::path $build verdicts $corner $name]
        set found [tecapa::samples::read_verdicts $build $corner $name]
        if {![dict exists $found $cell]} {
            error "$path has no $name verdict of $cell: run bin/tecapa check $name first"
        }
        if {[dict get $found $cell digest] ne $digest} {
            error "the $name verdict of $cell in $path judged another library than build/lib holds: run bin/tecapa check $name again"
        }
        dict set result $name [dict get $found $cell]
    }
    return $result
}

# the state of a cell at a built corner: written, or the reason it is not
proc tecapa::plots::state {build corner cell} {
    if {[file exists [tecapa::layout::path $build lib $corner $cell]]} {
        return written
    }
    set failed [tecapa::layout::path $build error $corner $cell]
    if {[file exists $failed]} {
        return "not characterised: [string trim [tecapa::kit::read_file $failed]]"
    }
    if {[file exists [tecapa::layout::path $build rejected $corner $cell]]} {
        foreach name [tecapa::samples::required $corner $cell] {
            set found [tecapa::samples::read_verdicts $build $corner $name]
            if {[dict exists $found $cell] && [dict get $found $cell verdict] eq "FAIL"} {
                return "left out by $name: [dict get $found $cell figure]"
            }
        }
    }
    error "$cell has no written library at $corner in $build: run bin/tecapa write and the own checks first"
}

# every figure of a cell at a corner; a corner that is not built has the loops of the own cells only
proc tecapa::plots::figures {build corner cell} {
    set figures {}
    set own [expr {$cell in [tecapa::kit::own_cells]}]
    if {$corner in $tecapa::kit::built_corners && [state $build $corner $cell] eq "written"} {
        set info [tecapa::kit::cell $cell]
        lassign [tecapa::kit::index $cell $corner] kit_slews kit_loads
        set rows [tecapa::model::read [tecapa::layout::path $build model $corner $cell]]
        set pins [tecapa::liberty::read_pins [tecapa::layout::path $build lib $corner $cell]]

        # a flip-flop's side states carry the clock level and the stored value, so its capacitance is drawn
        # per side state instead of as a mean over states, and it gets no disable figures, having no
        # three-state output
        if {[tecapa::sequential::is $cell]} {
            foreach pin [dict get $info inputs] {
                lappend figures [state_slew $cell $corner $pin $rows $pins $kit_loads]
                lappend figures {*}[state_load $cell $corner $pin $rows $kit_slews]
            }
            lappend figures {*}[sequential_figures $cell $corner \
                [tecapa::sequential::read [tecapa::layout::path $build sequential $corner $cell]] $kit_slews]
        } else {
            foreach pin [dict get $info inputs] {
                lappend figures [capacitance_slew $cell $corner $pin $rows $pins $kit_loads]
                lappend figures {*}[capacitance_load $cell $corner $pin $rows $kit_slews]
            }
            set disable {}
            if {[tecapa::kit::three_state $cell] ne ""} {
                set disable [tecapa::timing::read_disable [tecapa::layout::path $build disable $corner $cell]]
            }
            lappend figures {*}[timing_figures $cell $corner \
                [tecapa::timing::read [tecapa::layout::path $build timing $corner $cell]] $disable $kit_slews]
        }

        # a figure for each direct check that the cell needs, as its verdicts list them
        set verdicts [verdicts $build $corner $cell]
        set digest [tecapa::checks::library_digest $build $corner $cell]
        foreach check {direct-capacitance direct-timing} {
            if {[dict exists $verdicts $check]} {
                lappend figures [direct_figure $build $corner $cell $check $digest [dict get $verdicts $check]]
            }
        }
        if {$own && $corner eq $tecapa::kit::typical_corner} {
            lappend figures [cv_figure $build $corner $cell]
        }
    }
    if {$own} {
        lappend figures [hysteresis_figure $build $corner $cell]
    }
    return $figures
}

# draws the figures of the cells at the corners, then their datasheets
proc tecapa::plots::run {options} {
    variable python
    variable script
    set build [dict get $options build]
    set corners [dict get $options corners]
    if {![dict get $options corners_given]} {
        set corners [dict keys $tecapa::kit::corners]
    }
    set specs {}
    set counts [dict create]
    foreach corner $corners {
        foreach cell [dict get $options cells] {
            set dir [tecapa::layout::path $build plots $corner $cell]
            file delete -force $dir
            set figures [figures $build $corner $cell]
            if {[llength $figures] == 0} {
                continue
            }
            file mkdir $dir
            foreach figure $figures {
                set path [file join $dir [dict get $figure name].series]
                tecapa::model::write_lines $path [dict get $figure lines]
                lappend specs $path
            }
            dict set counts "$corner $cell" [llength $figures]
        }
    }
    if {[llength $specs] > 0} {
        matplotlib_version
        if {[catch {exec $python $script {*}$specs 2>@1} message]} {
            error "the plot script failed: $message"
        }
        foreach spec $specs {
            foreach extension {png txt} {
                set drawn "[file rootname $spec].$extension"
                if {![file exists $drawn] || [file size $drawn] == 0} {
                    error "the plot script wrote no $drawn"
                }
            }
        }
    }
    dict for {key count} $counts {
        lassign $key corner cell
        puts "$corner $cell: drew $count plots in [tecapa::layout::path $build plots $corner $cell]"
    }

    # a datasheet covers every built corner
    set left [lmap corner $tecapa::kit::built_corners {if {$corner in $corners} continue; set corner}]
    if {[llength $left] == 0} {
        datasheets $build [dict get $options cells]
    } else {
        puts "no datasheets written, because the plots left out [join $left {, }]"
    }
    return 0
}

proc tecapa::plots::datasheets {build cells} {
    foreach cell $cells {
        set path [tecapa::layout::path $build datasheet $cell]
        file delete $path
        tecapa::model::write_lines $path [tecapa::datasheet::lines $build $cell]
        puts "$cell: wrote $path"
    }
}
