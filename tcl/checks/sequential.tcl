namespace eval tecapa::seqdirect {
    variable fraction 0.05
    variable floor_ns 0.002
    variable rail_fraction 0.01

    # the preamble's straight ramps from rail to rail, the release of the clear and the time
    # from one preamble edge to the next
    variable ramp 0.04e-9
    variable release 0.2e-9
    variable gap 0.4e-9

    # the measured edge waits this long after a data edge and after any other preamble edge. After
    # an edge that moves the loaded output it also waits for the load, as the tail does
    variable data_wait 2.2e-9
    variable settle 1e-9
    variable settle_per_pf {tt 25e-9 ff 25e-9 ss 50e-9}

    variable steps_after_start 200
    variable steps_per_slew 50
    variable step_limit 20000
    variable points_per_deck 10

    # ngspice refuses an alter of about a thousand words and runs on with the old source
    variable alter_limit 900

    variable table_names {cell_rise cell_fall rise_transition fall_transition}
    variable results {before_first before_second after_first after_second out_mid out_low out_high steps}
}

# pins by role, from the kit's list of cells
proc tecapa::seqdirect::roles {cell} {
    set info [tecapa::kit::cell $cell]
    foreach name {clocked_on next_state clear outputs} {
        if {![dict exists $info $name]} {
            error "$cell is no flip-flop with $name"
        }
    }
    if {[llength [dict get $info outputs]] != 2} {
        error "$cell has not two outputs"
    }
    return [dict create clock [dict get $info clocked_on] data [dict get $info next_state] \
        clear [dict get $info clear] outputs [dict get $info outputs]]
}

# comma separated numbers of a Liberty line
proc tecapa::seqdirect::numbers {text what} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word] || $word != $word || abs($word) >= 1e300} {
            error "$what: '$word' is not a number"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

# one table as {slews loads rows} in ns and pF
proc tecapa::seqdirect::table {body time_ns cap_pf what} {
    foreach axis {1 2} scale [list $time_ns $cap_pf] {
        set found [regexp -all -inline "\\mindex_$axis\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)\\s*;" $body]
        if {[llength $found] != 2} {
            error "$what has [expr {[llength $found] / 2}] index_$axis lines, not one"
        }
        set index [lmap value [numbers [lindex $found 1] "index_$axis of $what"] {expr {$value * $scale}}]
        if {[llength $index] < 2} {
            error "$what: index_$axis holds fewer than two values"
        }
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} {
                error "$what: index_$axis does not rise"
            }
        }
        set index_$axis $index
    }
    set found [regexp -all -inline {\mvalues\s*\(([^()]*)\)\s*;} $body]
    if {[llength $found] != 2} {
        error "$what has [expr {[llength $found] / 2}] values groups, not one"
    }
    set inner [lindex $found 1]
    if {![regexp {^[\s,\\]*$} [regsub -all {"[^"]*"} $inner {}]]} {
        error "$what: values hold more than quoted rows"
    }
    set rows {}
    foreach {quoted row} [regexp -all -inline {"([^"]*)"} $inner] {
        lappend rows [lmap value [numbers $row "values of $what"] {expr {$value * $time_ns}}]
    }
    if {[llength $rows] != [llength $index_1]} {
        error "$what: [llength $rows] rows of values for [llength $index_1] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$what: a row of [llength $row] values for [llength $index_2] loads"
        }
    }
    return [list $index_1 $index_2 $rows]
}

# a simple attribute of a group, empty where it is missing
proc tecapa::seqdirect::attribute {body name what} {
    set found [regexp -all -inline -line "^\\s*$name\\s*:\\s*(\"\[^\"\]*\"|\[^\";\]*?)\\s*;" [tecapa::kit::own_attributes $body]]
    if {[llength $found] > 2} {
        error "$what has [expr {[llength $found] / 2}] $name attributes"
    }
    return [string trim [string trim [lindex $found 1] \"]]
}

# the header and the timing groups of the outputs of a sequential cell
proc tecapa::seqdirect::read_library {text cell roles origin} {
    variable table_names
    set header [tecapa::kit::header_text $text $origin]
    set units [tecapa::kit::parse_units $header $origin]
    set voltage [tecapa::kit::attribute $header nom_voltage $origin]
    if {![string is double -strict $voltage] || $voltage <= 0} {
        error "$origin: nom_voltage '$voltage' is not a voltage"
    }
    set library [dict create origin $origin thresholds [tecapa::kit::parse_thresholds $header $origin] \
        derate [tecapa::kit::parse_derate $header $origin] voltage $voltage groups {}]
    set cells [tecapa::kit::groups $text cell]
    if {[llength [lsearch -all -exact [lmap {name body} $cells {set name}] $cell]] != 1} {
        error "$origin: not one cell $cell"
    }
    set pins [dict create {*}[tecapa::kit::groups [dict get $cells $cell] pin]]
    set groups {}
    foreach pair [dict get $roles outputs] {
        lassign $pair output state
        if {![dict exists $pins $output]} {
            error "$origin: $cell has no pin $output"
        }
        foreach {unused body} [tecapa::kit::groups [dict get $pins $output] timing] {
            set what "$origin: a timing group of pin $output"
            set group [dict create output $output state $state]
            foreach name {related_pin timing_type timing_sense when sdf_cond} {
                dict set group $name [attribute $body $name $what]
            }
            set tables [dict create]
            foreach name $table_names {
                set found [tecapa::kit::groups $body $name]
                if {[llength $found] > 2} {
                    error "$what has [expr {[llength $found] / 2}] $name tables"
                }
                if {[llength $found] == 2} {
                    if {[lindex $found 0] eq ""} {
                        error "$what: $name names no template"
                    }
                    dict set tables $name [table [lindex $found 1] [dict get $units time_ns] [dict get $units cap_pf] \
                        "$origin: $name of $output from [dict get $group related_pin]"]
                }
            }
            dict set group tables $tables
            lappend groups $group
        }
    }
    dict set library groups [expected_groups $groups $roles $origin]
    return $library
}

# the judged groups, each once. Each output has a rising_edge group from the clock, and the clear
# gives a clear group on IQ and a preset group on IQN for each clock level
proc tecapa::seqdirect::expected_groups {groups roles origin} {
    set clock [dict get $roles clock]
    set clear [dict get $roles clear]
    set result {}
    foreach pair [dict get $roles outputs] {
        lassign $pair output state
        set reset [expr {$state eq "IQ" ? "clear" : "preset"}]
        set wanted [list [list rising_edge ""] [list $reset "!$clock"] [list $reset $clock]]
        set found [dict create]
        foreach group $groups {
            if {[dict get $group output] ne $output} {
                continue
            }
            set type [dict get $group timing_type]
            set what "$origin: the $type group of $output"
            set key [list $type [string map {" " ""} [dict get $group when]]]
            if {$key ni $wanted} {
                error "$what[expr {[dict get $group when] eq "" ? "" : " when [dict get $group when]"}] is not one of the judged groups"
            }
            if {[dict exists $found $key]} {
                error "$what when '[lindex $key 1]' comes twice"
            }
            if {$type eq "rising_edge"} {
                set related $clock
                set names {cell_rise cell_fall rise_transition fall_transition}
                if {[dict get $group timing_sense] ne "non_unate"} {
                    error "$what has timing_sense '[dict get $group timing_sense]', not non_unate"
                }
            } else {
                set related $clear
                set names [expr {$reset eq "clear" ? {cell_fall fall_transition} : {cell_rise rise_transition}}]
                if {[dict get $group sdf_cond] eq ""} {
                    error "$what when [lindex $key 1] has no sdf_cond"
                }
            }
            if {[dict get $group related_pin] ne $related} {
                error "$what is related to '[dict get $group related_pin]', not $related"
            }
            if {[lsort [dict keys [dict get $group tables]]] ne [lsort $names]} {
                error "$what holds the tables {[dict keys [dict get $group tables]]}, not {$names}"
            }
            dict set group when [lindex $key 1]
            dict set found $key $group
        }
        foreach key $wanted {
            if {![dict exists $found $key]} {
                error "$origin: $output has no [lindex $key 0] group[expr {[lindex $key 1] eq "" ? "" : " when [lindex $key 1]"}]"
            }
            lappend result [dict get $found $key]
        }
    }
    return $result
}

# interval of an axis that holds a value, the last one for its end
proc tecapa::seqdirect::interval {axis value what} {
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$what: $value lies outside the index from [lindex $axis 0] to [lindex $axis end]"
    }
    set last [expr {[llength $axis] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$value <= [lindex $axis $i+1]} {
            break
        }
    }
    return $i
}

# a table at a point, bilinear between the four entries around it
proc tecapa::seqdirect::table_at {table slew load what} {
    lassign $table slews loads rows
    set i [interval $slews $slew "slew of $what"]
    set j [interval $loads $load "load of $what"]
    lassign [lrange $slews $i $i+1] s0 s1
    lassign [lrange $loads $j $j+1] l0 l1
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $l0) / ($l1 - $l0)}]
    lassign [lrange [lindex $rows $i] $j $j+1] a b
    lassign [lrange [lindex $rows $i+1] $j $j+1] c d
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# one third into every interval, and two thirds into the last one
proc tecapa::seqdirect::axis_points {axis} {
    set thirds {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend thirds [format %.6g [expr {$a + ($b - $a) / 3.0}]]
    }
    lassign [lrange $axis end-1 end] a b
    return [list $thirds [format %.6g [expr {$a + 2.0 * ($b - $a) / 3.0}]]]
}

# the combinational rule, taken on the written table's own index since only the library is read
# here. Every third is crossed with every third, and the last points of both axes go together
proc tecapa::seqdirect::points {slews loads} {
    lassign [axis_points $slews] slew_thirds slew_last
    lassign [axis_points $loads] load_thirds load_last
    set points {}
    foreach slew $slew_thirds {
        foreach load $load_thirds {
            lappend points [list $slew $load]
        }
    }
    lappend points [list $slew_last $load_last]
    return $points
}

# transients of the judged groups, with the stored value and the levels before the edge, the
# measured pin and edge and the output's edge
proc tecapa::seqdirect::series {library roles} {
    set result {}
    foreach group [dict get $library groups] {
        set output [dict get $group output]
        set type [dict get $group timing_type]
        if {$type eq "rising_edge"} {
            foreach stored {0 1} {
                set after [expr {1 - $stored}]
                lappend result [dict create group $group output $output type $type when "" \
                    pin [dict get $roles clock] edge rise stored $stored after $after \
                    levels [dict create [dict get $roles clock] 0 [dict get $roles data] $after [dict get $roles clear] 1]]
            }
        } else {
            # a reset's when names the clock alone, so it is run at both data levels, and the
            # slower of the two at each point is judged (tecapa::seqdirect::slowest)
            set clock_level [expr {[dict get $group when] eq [dict get $roles clock]}]
            foreach data {1 0} {
                lappend result [dict create group $group output $output type $type when [dict get $group when] \
                    pin [dict get $roles clear] edge fall stored 1 after 0 data $data \
                    levels [dict create [dict get $roles clock] $clock_level [dict get $roles data] $data [dict get $roles clear] 1]]
            }
        }
    }
    return [lmap entry $result {
        set state [dict get $entry group state]
        dict set entry output_edge [expr {($state eq "IQ") == [dict get $entry after] ? "rise" : "fall"}]
    }]
}

proc tecapa::seqdirect::series_name {entry} {
    set name "[dict get $entry output] [dict get $entry type]"
    if {[dict exists $entry data]} {
        return "$name when [dict get $entry when] with D=[dict get $entry data]"
    }
    if {[dict get $entry when] ne ""} {
        return "$name when [dict get $entry when]"
    }
    return "$name from IQ=[dict get $entry stored]"
}

proc tecapa::seqdirect::level {roles output stored} {
    foreach pair [dict get $roles outputs] {
        lassign $pair pin state
        if {$pin eq $output} {
            return [expr {$state eq "IQ" ? $stored : 1 - $stored}]
        }
    }
    error "no output $output"
}

# the preamble of a transient as {pin time edge} items, the pins' levels at the DC solution and
# the start of the measured edge. A stored 0 comes from the DC solution with the clear low; a
# stored 1 from the data high and one clock edge. The clock and then the data move to their
# levels before the measured edge one after the other
proc tecapa::seqdirect::preamble {roles entry load corner} {
    variable ramp
    variable release
    variable gap
    variable data_wait
    variable settle
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set levels [dict get $entry levels]
    set stored [dict get $entry stored]
    set dc [dict create $clock 0 $data 1 $clear 0]
    set items [list [list $clear $release rise]]
    set at $release
    set ready [expr {$release + $ramp + $settle}]
    if {$stored} {
        set at [expr {$at + $gap}]
        lappend items [list $clock $at rise]
        set ready [expr {$at + $ramp + [settle_time $load $corner]}]
        if {![dict get $levels $clock]} {
            set at [expr {$at + $gap}]
            lappend items [list $clock $at fall]
        }
        if {![dict get $levels $data]} {
            set at [expr {$at + $gap}]
            lappend items [list $data $at fall]
            set ready [expr {max($ready, $at + $ramp + $data_wait)}]
        }
    } elseif {![dict get $levels $data]} {
        dict set dc $data 0
    }
    set start [expr {max($ready, $at + $ramp + $settle)}]
    return [dict create dc $dc items $items start $start]
}

# the stored value and the pins' levels that a preamble leaves, by the flip-flop's function
proc tecapa::seqdirect::walk {roles preamble} {
    set levels [dict get $preamble dc]
    set clear [dict get $roles clear]
    set stored [expr {[dict get $levels $clear] ? "unknown" : 0}]
    foreach item [dict get $preamble items] {
        lassign $item pin time edge
        dict set levels $pin [expr {$edge eq "rise"}]
        if {![dict get $levels $clear]} {
            set stored 0
        } elseif {$pin eq [dict get $roles clock] && $edge eq "rise"} {
            set stored [dict get $levels [dict get $roles data]]
        }
    }
    return [list $stored $levels]
}

# the wait for a loaded output
proc tecapa::seqdirect::settle_time {load corner} {
    variable settle
    variable settle_per_pf
    if {![dict exists $settle_per_pf $corner]} {
        error "no settling time per pF at corner $corner"
    }
    return [expr {$settle + [dict get $settle_per_pf $corner] * $load}]
}

proc tecapa::seqdirect::share {edge fraction} {
    return [expr {$edge eq "rise" ? $fraction : 1.0 - $fraction}]
}

# table time of a share, on the straight line between the rows around it
proc tecapa::seqdirect::table_time {points share} {
    foreach {t0 s0} [lrange $points 0 end-2] {t1 s1} [lrange $points 2 end] {
        if {$share >= $s0 && $share <= $s1} {
            return [expr {$t0 + ($t1 - $t0) * ($share - $s0) / ($s1 - $s0)}]
        }
    }
    error "share $share lies outside the input edge"
}

# the library's input edge at a slew from start: the table stretched so that the input passes
# the slew thresholds slew times derate apart, a falling edge the rising one mirrored
proc tecapa::seqdirect::input_edge {library slew_ns edge start} {
    variable steps_per_slew
    set points [tecapa::direct::edge_table]
    set thresholds [dict get $library thresholds]
    set derate [dict get $library derate]
    set times [lsort -real [lmap name {lower upper} {
        table_time $points [share $edge [expr {[dict get $thresholds slew_${name}_threshold_pct_$edge] / 100.0}]]
    }]]
    set slew [expr {$slew_ns * 1e-9}]
    set unit [expr {$slew * $derate / ([lindex $times 1] - [lindex $times 0])}]
    return [dict create edge $edge points $points unit $unit start $start span $times \
        step [expr {$slew * min(1.0, $derate) / $steps_per_slew}] \
        duration [expr {([lindex $points end-1] - [lindex $points 0]) * $unit}]]
}

# the instant that the edge passes a fraction of VDD
proc tecapa::seqdirect::instant {edge fraction} {
    set points [dict get $edge points]
    set time [table_time $points [share [dict get $edge edge] $fraction]]
    return [expr {[dict get $edge start] + ($time - [lindex $points 0]) * [dict get $edge unit]}]
}

# breakpoints of the edge from its start. A table segment that reaches between the slew
# thresholds is cut evenly into pieces no longer than the step
proc tecapa::seqdirect::edge_source {edge vdd} {
    set points [dict get $edge points]
    set unit [dict get $edge unit]
    set origin [lindex $points 0]
    set start [dict get $edge start]
    set rise [expr {[dict get $edge edge] eq "rise"}]
    lassign [dict get $edge span] from to
    set source {}
    foreach {t0 s0} [lrange $points 0 end-2] {t1 s1} [lrange $points 2 end] {
        set pieces 1
        if {$t1 > $from && $t0 < $to} {
            set pieces [expr {max(1, int(ceil(($t1 - $t0) * $unit / [dict get $edge step])))}]
        }
        for {set k 0} {$k < $pieces} {incr k} {
            set part [expr {$k / double($pieces)}]
            set level [expr {$s0 + ($s1 - $s0) * $part}]
            lappend source [expr {$start + ($t0 + ($t1 - $t0) * $part - $origin) * $unit}] \
                [expr {$vdd * ($rise ? $level : 1.0 - $level)}]
        }
    }
    lappend source [expr {$start + ([lindex $points end-1] - $origin) * $unit}] [expr {$rise ? $vdd : 0.0}]
    return $source
}

# the source of one pin: its DC level, its preamble ramps and for the measured pin the edge
proc tecapa::seqdirect::pin_source {pin preamble vdd {measured {}}} {
    variable ramp
    set source [list 0 [expr {[dict get $preamble dc $pin] * $vdd}]]
    foreach item [dict get $preamble items] {
        lassign $item name time edge
        if {$name ne $pin} {
            continue
        }
        set low [expr {$edge eq "rise" ? 0.0 : $vdd}]
        lappend source $time $low [expr {$time + $ramp}] [expr {$vdd - $low}]
    }
    lappend source {*}$measured
    foreach {t0 v0} [lrange $source 0 end-2] {t1 v1} [lrange $source 2 end] {
        if {$t1 <= $t0} {
            error "the source of $pin does not move forward at [format %.6g $t1] s"
        }
    }
    return [join [lmap value $source {format %.12g $value}]]
}

# the deck values of one transient
proc tecapa::seqdirect::transient {bench entry slew load key} {
    variable steps_after_start
    variable alter_limit
    set library [dict get $bench library]
    set roles [dict get $bench roles]
    set vdd [dict get $bench vdd]
    set corner [dict get $bench corner]
    set preamble [preamble $roles $entry $load $corner]
    lassign [walk $roles $preamble] stored levels
    if {$stored ne [dict get $entry stored]} {
        error "the preamble of [series_name $entry] leaves $stored stored, not [dict get $entry stored]"
    }
    set pin [dict get $entry pin]
    dict for {name level} [dict get $entry levels] {
        if {$name ne $pin && [dict get $levels $name] != $level} {
            error "the preamble of [series_name $entry] leaves $name at $level"
        }
    }
    set start [dict get $preamble start]
    set edge [input_edge $library $slew [dict get $entry edge] $start]
    set stop [expr {$start + [dict get $edge duration] + [settle_time $load $corner]}]
    set values [dict create key $key start [format %.12g $start] tstop [format %.12g $stop] \
        end [format %.12g [expr {$stop - ($stop - $start) / 1000.0}]] \
        tmax [format %.12g [expr {($stop - $start) / $steps_after_start}]]]
    foreach role {clock data clear} {
        set name [dict get $roles $role]
        set measured {}
        if {$name eq $pin} {
            set measured [edge_source $edge $vdd]
        }
        set text [pin_source $name $preamble $vdd $measured]
        if {[llength $text] > $alter_limit} {
            error "the source of $name holds [llength $text] numbers, too many for one alter"
        }
        dict set values ${role}_source $text
    }
    set output [dict get $entry output]
    foreach pair [dict get $roles outputs] position {first second} {
        set value [expr {[lindex $pair 0] eq $output ? $load : [dict get $bench smallest]}]
        dict set values ${position}_load [format %.12g [expr {$value * 1e-12}]]
    }
    set thresholds [dict get $library thresholds]
    set direction [dict get $entry output_edge]
    foreach {name key} {mid output_threshold_pct low slew_lower_threshold_pct high slew_upper_threshold_pct} {
        dict set values $name [format %.12g [expr {$vdd * [dict get $thresholds ${key}_$direction] / 100.0}]]
    }
    dict set values measured $output
    dict set values direction $direction
    return [list $values $edge]
}

# the deck text of a group of points of one series
proc tecapa::seqdirect::deck_text {bench entry points} {
    variable step_limit
    set roles [dict get $bench roles]
    set path [file join [tecapa::kit::project_root] decks direct_sequential.sp]
    if {![file exists $path]} {
        error "no deck template $path"
    }
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] vdd [dict get $bench vdd] \
        clock [dict get $roles clock] data [dict get $roles data] clear [dict get $roles clear] \
        ports [join [dict get $bench ports]] cell [dict get $bench cell] step_limit $step_limit \
        first [lindex [dict get $roles outputs] 0 0] second [lindex [dict get $roles outputs] 1 0]]
    set blocks {}
    set edges {}
    set index 0
    foreach point $points {
        lassign $point slew load
        lassign [transient $bench $entry $slew $load p$index] block edge
        lappend blocks $block
        lappend edges $edge
        incr index
    }
    return [list [tecapa::deck::fill [tecapa::kit::read_file $path] $values $blocks] $edges]
}

# the bench of a cell at a corner, with its written library
proc tecapa::seqdirect::bench {build corner cell} {
    set path [tecapa::layout::path $build lib $corner $cell]
    if {![file exists $path]} {
        error "no written library $path"
    }
    set roles [roles $cell]
    set library [read_library [tecapa::kit::read_file $path] $cell $roles $path]
    set conditions [tecapa::kit::corner $corner]
    set vdd [dict get $conditions vdd]
    if {abs([dict get $library voltage] - $vdd) > 1e-9} {
        error "$path: nom_voltage is [dict get $library voltage], not the $vdd V of corner $corner"
    }
    set subckt [tecapa::kit::subckt $cell]
    foreach pin [concat [lmap pair [dict get $roles outputs] {lindex $pair 0}] \
            [dict get $roles clock] [dict get $roles data] [dict get $roles clear]] {
        if {$pin ni [dict get $subckt ports]} {
            error "$cell: pin $pin is not a port of the netlist ([dict get $subckt ports])"
        }
    }
    return [dict create cell $cell corner $corner roles $roles library $library vdd $vdd \
        section [dict get $conditions section] temp [dict get $conditions temp] \
        ports [dict get $subckt ports] netlist [dict get $subckt text]]
}

# decks of one cell: each series cut into decks of a few points
proc tecapa::seqdirect::plan {build corner cell} {
    variable points_per_deck
    set bench [bench $build $corner $cell]
    set work {}
    foreach entry [series [dict get $bench library] [dict get $bench roles]] {
        set tables [dict get $entry group tables]
        set direction [dict get $entry output_edge]
        set delay [dict get $tables cell_$direction]
        dict set bench smallest [lindex $delay 1 0]
        set points [points [lindex $delay 0] [lindex $delay 1]]
        set name [string map {" " _ "!" not_ "=" ""} [series_name $entry]]
        for {set first 0} {$first < [llength $points]} {incr first $points_per_deck} {
            set part [lrange $points $first [expr {$first + $points_per_deck - 1}]]
            set dir [tecapa::layout::path $build direct $corner $cell sequential_${name}_[expr {$first / $points_per_deck}]]
            lassign [deck_text $bench $entry $part] text edges
            tecapa::deck::write $dir $text [dict get $bench netlist]
            lappend work [dict create cell $cell entry $entry points $part edges $edges dir $dir bench $bench]
        }
    }
    return $work
}

# the settled output
proc tecapa::seqdirect::settled {value level vdd what origin} {
    variable rail_fraction
    set rail [expr {$level ? $vdd : 0.0}]
    if {abs($value - $rail) > $rail_fraction * $vdd} {
        error "$origin: $what is $value V, more than $rail_fraction of VDD from $rail V"
    }
}

# delays and slews of one deck against the written tables, as {label direct model fields}
proc tecapa::seqdirect::compare {w} {
    variable results
    variable step_limit
    set bench [dict get $w bench]
    set entry [dict get $w entry]
    set roles [dict get $bench roles]
    set library [dict get $bench library]
    set thresholds [dict get $library thresholds]
    set vdd [dict get $bench vdd]
    set dir [dict get $w dir]
    set count [llength [dict get $w points]]
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach name $results {
            lappend names p$index.$name
        }
    }
    set found [tecapa::measure::read_results [file join $dir ngspice.log] $names]
    set direction [dict get $entry output_edge]
    set tables [dict get $entry group tables]
    set pin [dict get $entry pin]
    set state [dict get $entry levels]
    dict unset state $pin
    dict set state IQ [dict get $entry stored]
    set fields [dict create pin $pin edge [dict get $entry edge] \
        state "[dict get $entry output]:[join [lmap {name level} $state {string cat $name = $level}] .]"]
    set comparisons {}
    set index 0
    foreach point [dict get $w points] edge [dict get $w edges] {
        lassign $point slew load
        set where "[series_name $entry] at slew $slew ns, load $load pF"
        set key p$index
        incr index
        if {[dict get $found $key.steps] >= $step_limit} {
            error "$dir: the transient of $where took [dict get $found $key.steps] time points, the limit"
        }
        foreach pair [dict get $roles outputs] position {first second} {
            set output [lindex $pair 0]
            settled [dict get $found $key.before_$position] [level $roles $output [dict get $entry stored]] $vdd \
                "$output before the measured edge of $where" $dir
            settled [dict get $found $key.after_$position] [level $roles $output [dict get $entry after]] $vdd \
                "$output at the end of $where" $dir
        }
        foreach name {out_mid out_low out_high} {
            if {[dict get $found $key.$name] <= [dict get $edge start]} {
                error "$dir: the output crosses its $name level before the measured edge of $where"
            }
        }
        set input [instant $edge [expr {[dict get $thresholds input_threshold_pct_[dict get $entry edge]] / 100.0}]]
        set delay [expr {([dict get $found $key.out_mid] - $input) * 1e9}]
        set transition [expr {abs([dict get $found $key.out_high] - [dict get $found $key.out_low]) / [dict get $library derate] * 1e9}]
        foreach name [list cell_$direction ${direction}_transition] value [list $delay $transition] {
            set model [table_at [dict get $tables $name] $slew $load "$name of [series_name $entry]"]
            set point_fields [dict merge $fields [dict create series $name slew $slew load $load]]
            if {[dict exists $entry data]} {
                dict set point_fields arc "[dict get $entry output] [dict get $entry type] when [dict get $entry when]"
                dict set point_fields data [dict get $entry data]
            }
            lappend comparisons [list "$name of [dict get $bench cell]/$where" $value $model $point_fields]
        }
    }
    return $comparisons
}

# the runs of a reset at both data levels: at each point the delay and the slew of the slower run,
# as the Liberty table must give it under a when that names the clock alone
proc tecapa::seqdirect::slowest {comparisons} {
    set runs [dict create]
    foreach comparison $comparisons {
        set fields [lindex $comparison 3]
        if {![dict exists $fields data] || ![string match cell_* [dict get $fields series]]} {
            continue
        }
        dict set runs [list [dict get $fields arc] [dict get $fields slew] [dict get $fields load]] \
            [dict get $fields data] [lindex $comparison 1]
    }
    set chosen [dict create]
    dict for {key delays} $runs {
        if {[lsort [dict keys $delays]] ne {0 1}} {
            error "[lindex $key 0] at slew [lindex $key 1] ns, load [lindex $key 2] pF was not run at both data levels"
        }
        dict set chosen $key [expr {[dict get $delays 0] > [dict get $delays 1] ? 0 : 1}]
    }
    set result {}
    foreach comparison $comparisons {
        set fields [lindex $comparison 3]
        if {[dict exists $fields data]} {
            set key [list [dict get $fields arc] [dict get $fields slew] [dict get $fields load]]
            if {![dict exists $chosen $key]} {
                error "[lindex $key 0] at slew [lindex $key 1] ns, load [lindex $key 2] pF has no delay"
            }
            if {[dict get $chosen $key] != [dict get $fields data]} {
                continue
            }
        }
        lappend result $comparison
    }
    return $result
}

proc tecapa::seqdirect::one_line {text} {
    return [string map {| /} [lindex [split $text \n] 0]]
}

# the worst of each group's table, as report lines
proc tecapa::seqdirect::table_lines {comparisons} {
    variable fraction
    variable floor_ns
    set parts [dict create]
    foreach comparison $comparisons {
        regexp {^(\S+) of \S+/(.*) at slew } [lindex $comparison 0] -> table name
        dict lappend parts "$name $table" $comparison
    }
    set lines {}
    dict for {name list} $parts {
        set worst [dict get [tecapa::direct::judge_timing $list $fraction $floor_ns] worst]
        lappend lines [format "  %s: %d points, worst error %.2f ps (%.2f %%, allowed %.2f ps) at %s" $name [llength $list] \
            [expr {1000 * [dict get $worst error]}] [dict get $worst percent] [expr {1000 * [dict get $worst tolerance]}] \
            [regsub {^.* at slew } [dict get $worst label] {slew }]]
    }
    return $lines
}

# judge the sequential arcs of the cells; the lines and verdicts go to the caller, which writes
# them beside the combinational cells'
proc tecapa::seqdirect::run {options corner cells} {
    variable fraction
    variable floor_ns
    set build [dict get $options build]
    set work [dict create]
    set failures [dict create]
    foreach cell $cells {
        file delete [tecapa::layout::path $build points $corner direct-timing $cell]
        if {[catch {plan $build $corner $cell} planned]} {
            dict set failures $cell $planned
        } else {
            dict set work $cell $planned
        }
    }
    set dirs {}
    dict for {cell list} $work {
        lappend dirs {*}[lmap w $list {dict get $w dir}]
    }
    set runs [dict create]
    if {[llength $dirs] > 0 && [catch {tecapa::pool::run $dirs [dict get $options jobs] "direct sequential $corner "} runs]} {
        foreach cell [dict keys $work] {
            dict set failures $cell $runs
        }
        set work [dict create]
    }
    set pass 1
    set lines {}
    set verdicts {}
    foreach cell $cells {
        set failed [dict exists $failures $cell]
        if {!$failed} {
            set seconds 0.0
            set transients 0
            set reused 0
            set failed [catch {
                set comparisons {}
                foreach w [dict get $work $cell] {
                    set run [dict get $runs [dict get $w dir]]
                    if {[dict get $run status] ne "ok"} {
                        error "[dict get $w dir]: [dict get $run status]"
                    }
                    set seconds [expr {$seconds + [dict get $run seconds]}]
                    incr reused [dict get $run reused]
                    incr transients [llength [dict get $w points]]
                    lappend comparisons {*}[compare $w]
                }
                set comparisons [slowest $comparisons]
                set result [tecapa::direct::judge_timing $comparisons $fraction $floor_ns]
            } message]
            if {$failed} {
                dict set failures $cell $message
            }
        }
        if {$failed} {
            set reason [one_line [dict get $failures $cell]]
            set line "direct-timing $corner $cell: FAIL (could not run: $reason)"
            puts $line
            lappend lines $line
            set pass 0
            tecapa::checks::leave_out $build $corner $cell "direct-timing could not run"
            lappend verdicts [list $cell 0 "could not run: $reason" "the sequential arcs"]
            continue
        }
        set worst [dict get $result worst]
        set figure [format "worst error %.2f ps (%.2f %%, allowed %.2f ps) over %d delays and slews" \
            [expr {1000 * [dict get $worst error]}] [dict get $worst percent] [expr {1000 * [dict get $worst tolerance]}] \
            [llength $comparisons]]
        set line [format "direct-timing %s %s: %d delays and slews of the sequential arcs, worst error %.2f ps (%.2f %%, allowed %.2f ps) at %s: %s" \
            $corner $cell [llength $comparisons] [expr {1000 * [dict get $worst error]}] [dict get $worst percent] \
            [expr {1000 * [dict get $worst tolerance]}] [dict get $worst label] [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]
        set cost [format "  %d transients in %d decks, %d decks reused, %.1f s of ngspice in the others" \
            $transients [llength [dict get $work $cell]] $reused $seconds]
        set block [list $line {*}[table_lines $comparisons] $cost]
        puts [join $block \n]
        lappend lines {*}$block
        if {![dict get $result pass]} {
            set pass 0
            tecapa::direct::fail direct-timing $build $corner $cell $worst
        }
        tecapa::direct::write_points [tecapa::layout::path $build points $corner direct-timing $cell] \
            [tecapa::checks::library_digest $build $corner $cell] $comparisons $fraction $floor_ns
        lappend verdicts [list $cell [dict get $result pass] $figure [dict get $worst label]]
    }
    return [dict create pass $pass lines $lines verdicts $verdicts]
}
