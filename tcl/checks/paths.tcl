namespace eval tecapa::paths {
    # OpenSTA's path delay against the ngspice playback of the mapped design
    variable bound_pct 10.0

    # the input slew in ns and the output load in pF that sta/setup.tcl gives OpenSTA
    variable input_slew 0.0966
    variable output_load 0.0234

    # the playback's own stimulus: the input edge starts at 0.2 ns, the run lasts 3 ns past its
    # last point, and the largest step is 1 ps, below a fiftieth of the input slew
    variable lead 0.2e-9
    variable tail 3e-9
    variable step 1e-12
    variable rail_fraction 0.01
    variable edge_header time,share

    # the paths of the sta step's log that are played back, each timed under both analyses
    variable names {rise fall carry}
    variable analyses {max min}

    # routes through netlists of their own, each played back from both edges of its start input
    # at every corner. The vector holds every other input in the playback, and OpenSTA takes the
    # live ones as free inputs, as a design would drive them. A route is judged under the analyses
    # that it names, and under both without them; fanout20, a sg13g2_inv_1 into twenty switching
    # sg13g2_nand2_2 inputs (designs/fanout_route.tcl), is judged under maximum analysis alone,
    # because OpenSTA gives a pin one range whatever its side state (doc/method.rst, Mapped adder,
    # SDF and timed paths)
    variable routes {
        enabled_buffer {netlist designs/enabled_buffer_route.v from in to y vector {te_b 0 one 1 zero 0} live te_b}
        ripple_a0 {netlist designs/adder4_ripple.v from a_0 to cout
            vector {a_1 0 a_2 0 a_3 0 b_0 1 b_1 1 b_2 1 b_3 1 cin 0} live {}}
        ripple_cin {netlist designs/adder4_ripple.v from cin to cout
            vector {a_0 0 a_1 0 a_2 0 a_3 0 b_0 1 b_1 1 b_2 1 b_3 1} live {}}
        fanout20 {netlist designs/fanout_route.v from in to y vector {one 1 b 1} live b analyses max}
    }
}

# the stages of a reported path: {instance input output input_edge output_edge input_slew
# output_cap delay}, and its ends
proc tecapa::paths::stages {path} {
    set points [dict get $path points]
    set first [lindex $points 0]
    set last [lindex $points end]
    if {[dict get $first kind] ne "in" || [dict get $last kind] ne "out"} {
        error "a path that does not run from an input port to an output port"
    }
    set stages {}
    foreach {in out} [lrange $points 1 end-1] {
        if {![regexp {^(.+)/(\w+)$} [dict get $in pin] -> instance input]
                || ![regexp {^(.+)/(\w+)$} [dict get $out pin] -> other output] || $other ne $instance} {
            error "an unread stage [dict get $in pin] to [dict get $out pin]"
        }
        lappend stages [dict create instance $instance input $input output $output \
            input_edge [dict get $in edge] output_edge [dict get $out edge] input_slew [dict get $in slew] \
            output_cap [dict get $out cap] delay [expr {[dict get $out time] - [dict get $in time]}]]
    }
    if {[llength $stages] == 0} {
        error "a path without a cell"
    }
    return [dict create from [dict get $first pin] from_edge [dict get $first edge] \
        to [dict get $last pin] to_edge [dict get $last edge] stages $stages arrival [dict get $path arrival]]
}

# the first vector of the other primary inputs, in counting order, under which the start's edge
# moves every net of the path in the path's direction and no other input of its cells
proc tecapa::paths::sensitising {netlist route} {
    set from [dict get $route from]
    set others [lsearch -all -inline -exact -not [dict get $netlist inputs] $from]
    set before [expr {[dict get $route from_edge] eq "rise" ? 0 : 1}]
    foreach state [tecapa::logic::states $others] {
        set low [tecapa::design::evaluate $netlist [dict merge $state [list $from $before]]]
        set high [tecapa::design::evaluate $netlist [dict merge $state [list $from [expr {1 - $before}]]]]
        if {[moves $netlist $route $low $high]} {
            return $state
        }
    }
    error "no vector of the other inputs sensitises the path from $from through\
        [join [lmap stage [dict get $route stages] {string cat [dict get $stage instance] / [dict get $stage output]}] {, }]"
}

proc tecapa::paths::moves {netlist route low high} {
    foreach stage [dict get $route stages] {
        set pins [dict get $netlist instances [dict get $stage instance] pins]
        set out [dict get $pins [dict get $stage output]]
        set expected [expr {[dict get $stage output_edge] eq "rise" ? {0 1} : {1 0}}]
        if {[list [dict get $low $out] [dict get $high $out]] ne $expected} {
            return 0
        }
        set in [dict get $pins [dict get $stage input]]
        set expected [expr {[dict get $stage input_edge] eq "rise" ? {0 1} : {1 0}}]
        if {[list [dict get $low $in] [dict get $high $in]] ne $expected} {
            return 0
        }
        dict for {pin net} $pins {
            if {$pin ne [dict get $stage input] && $pin ne [dict get $stage output]
                    && [dict get $low $net] != [dict get $high $net]} {
                return 0
            }
        }
    }
    return 1
}

# the instance input pins that the vector holds still while the start input switches, but for
# those that a live input moves
proc tecapa::paths::still_pins {netlist route state {live {}}} {
    set from [dict get $route from]
    foreach port $live {
        if {![dict exists $state $port]} {
            error "the live input $port has no level in the vector"
        }
    }
    set low [tecapa::design::evaluate $netlist [dict merge $state [list $from 0]]]
    set high [tecapa::design::evaluate $netlist [dict merge $state [list $from 1]]]
    set flipped {}
    foreach port $live {
        lappend flipped [tecapa::design::evaluate $netlist [dict merge $state [list $from 0 $port [expr {1 - [dict get $state $port]}]]]]
    }
    set pins {}
    dict for {instance entry} [dict get $netlist instances] {
        foreach pin [dict get [tecapa::kit::cell [dict get $entry cell]] inputs] {
            set net [dict get $entry pins $pin]
            if {[dict get $low $net] != [dict get $high $net]} {
                continue
            }
            set reached 0
            foreach levels $flipped {
                if {[dict get $levels $net] != [dict get $low $net]} {
                    set reached 1
                }
            }
            if {!$reached} {
                lappend pins $instance/$pin
            }
        }
    }
    return [lsort $pins]
}

# the route of a netlist of its own from its start to its end under a vector, traced back from
# the end: each stage is the cell that drives the next net, entered at its one input that moves
proc tecapa::paths::traced {netlist from from_edge to vector} {
    if {$from ni [dict get $netlist inputs] || $to ni [dict get $netlist outputs]} {
        error "the route from $from to $to does not run from an input to an output of [dict get $netlist module]"
    }
    set before [expr {$from_edge eq "rise" ? 0 : 1}]
    set low [tecapa::design::evaluate $netlist [dict merge $vector [list $from $before]]]
    set high [tecapa::design::evaluate $netlist [dict merge $vector [list $from [expr {1 - $before}]]]]
    set drivers [dict create]
    dict for {instance entry} [dict get $netlist instances] {
        set output [dict get [tecapa::kit::cell [dict get $entry cell]] output]
        dict set drivers [dict get $entry pins $output] [list $instance $output]
    }
    set stages {}
    set net $to
    while {$net ne $from} {
        if {[dict get $low $net] == [dict get $high $net]} {
            error "the $from_edge edge of $from leaves net $net still under {$vector}"
        }
        if {![dict exists $drivers $net]} {
            error "net $net of the route from $from to $to has no cell that drives it"
        }
        if {[llength $stages] >= [dict size [dict get $netlist instances]]} {
            error "the route from $from to $to runs through a loop"
        }
        lassign [dict get $drivers $net] instance output
        set moving {}
        dict for {pin node} [dict get $netlist instances $instance pins] {
            if {$pin ne $output && [dict get $low $node] != [dict get $high $node]} {
                lappend moving $pin $node
            }
        }
        if {[llength $moving] != 2} {
            error "[llength [dict keys $moving]] inputs of $instance move under {$vector}, not one"
        }
        lassign $moving input node
        set stages [linsert $stages 0 [dict create instance $instance input $input output $output \
            input_edge [expr {[dict get $high $node] ? "rise" : "fall"}] output_edge [expr {[dict get $high $net] ? "rise" : "fall"}]]]
        set net $node
    }
    if {[llength $stages] == 0} {
        error "the route from $from to $to holds no cell"
    }
    return [dict create from $from from_edge $from_edge to $to to_edge [expr {[dict get $high $to] ? "rise" : "fall"}] \
        stages $stages]
}

# OpenSTA's timing of the same route with the side inputs set by case analysis, under maximum
# and minimum analysis, as a dict of the two reported paths. A netlist of its own comes with its
# file and its live inputs, which stay free
proc tecapa::paths::sta_delay {corner route state tag netlist {file ""} {live {}}} {
    if {$file eq ""} {
        set file [tecapa::design::path netlist $corner]
    }
    set libs [lmap lib [tecapa::design::corner_libs $corner] {file join [tecapa::design::root] $lib}]
    set dir [tecapa::design::path paths_dir $corner]
    file mkdir $dir
    set through [lmap stage [dict get $route stages] {string cat [dict get $stage instance] / [dict get $stage output]}]
    set still [still_pins $netlist $route $state $live]
    set cases [dict filter $state script {port level} {expr {$port ni $live}}]
    set script [file join $dir $tag.tcl]
    tecapa::model::write_lines $script [list "# generated by tecapa: bin/tecapa check paths, the values for sta/path.tcl" \
        "set libs [list $libs]" "set netlist [list $file]" "set top [list [dict get $netlist module]]" \
        "set cases [list $cases]" "set still [list $still]" "set from [list [dict get $route from]]" \
        "set from_edge [dict get $route from_edge]" "set through [list $through]" \
        "set to [list [dict get $route to]]" "set to_edge [dict get $route to_edge]" \
        "source [list [file join [tecapa::design::root] sta path.tcl]]"]
    return [cased_paths [tecapa::design::run_sta $script [file join $dir $tag.log]] $through "$dir/$tag.log"]
}

# the maximum and minimum paths of one route's log, each through the same output pins
proc tecapa::paths::cased_paths {text through origin} {
    set sections [tecapa::design::sections $text]
    set result [dict create]
    foreach analysis $tecapa::paths::analyses {
        if {![dict exists $sections "path $analysis"]} {
            error "$origin holds no path under $analysis analysis"
        }
        set cased [stages [tecapa::design::path_points [dict get $sections "path $analysis"]]]
        set pins [lmap stage [dict get $cased stages] {string cat [dict get $stage instance] / [dict get $stage output]}]
        if {$pins ne $through} {
            error "under the vector and $analysis analysis OpenSTA timed another route: $pins"
        }
        dict set result $analysis $cased
    }
    return $result
}

proc tecapa::paths::edge_path {} {
    return [file join [tecapa::design::root] decks input_edge.csv]
}

# the library's input edge as a flat list of time and share, read with the check's own code
proc tecapa::paths::read_edge {path} {
    variable edge_header
    if {![file exists $path]} {
        error "no input edge $path"
    }
    set lines [split [string trimright [tecapa::kit::read_file $path] \n] \n]
    if {![string match "# Generated by *" [lindex $lines 0]]} {
        error "$path: the first line is not the generator's line"
    }
    if {[lindex $lines 1] ne $edge_header} {
        error "$path: the second line is not the header $edge_header"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set points {}
    set row 2
    foreach line [lrange $lines 2 end] {
        incr row
        if {![regexp "^($number),($number)\$" $line -> time share]} {
            error "$path:$row: not a time and a share: '$line'"
        }
        if {[llength $points] > 0 && ($time <= [lindex $points end-1] || $share <= [lindex $points end])} {
            error "$path:$row: time and share do not both rise"
        }
        lappend points [expr {double($time)}] [expr {double($share)}]
    }
    if {[llength $points] == 0} {
        error "$path holds no row"
    }
    if {[lindex $points 1] != 0.0 || [lindex $points end] != 1.0} {
        error "$path runs from share [lindex $points 1] to [lindex $points end], not from 0 to 1"
    }
    return $points
}

# the table time at which the edge reaches a share, linear between rows
proc tecapa::paths::edge_time {points share} {
    foreach {t0 s0} [lrange $points 0 end-2] {t1 s1} [lrange $points 2 end] {
        if {$t1 ne "" && $share >= $s0 && $share <= $s1} {
            return [expr {$t0 + ($share - $s0) * ($t1 - $t0) / ($s1 - $s0)}]
        }
    }
    error "share $share lies outside the input edge"
}

# the start input's source as a list of times in s and voltages, and the instant it passes its
# delay threshold. The edge is scaled so that its time between the slew thresholds is the slew times
# the derate. A falling edge is the rising one mirrored, so it passes a fraction of VDD where the
# rising edge passes the rest
proc tecapa::paths::stimulus {points thresholds derate vdd edge slew} {
    variable lead
    set shares [lmap name [list slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge input_threshold_pct_$edge] {
        set fraction [expr {[dict get $thresholds $name] / 100.0}]
        expr {$edge eq "rise" ? $fraction : 1.0 - $fraction}
    }]
    lassign $shares lower upper input
    set unit [expr {$slew * $derate / abs([edge_time $points $upper] - [edge_time $points $lower])}]
    set origin [lindex $points 0]
    set pwl [list 0.0 [expr {$edge eq "rise" ? 0.0 : $vdd}]]
    foreach {time share} $points {
        lappend pwl [expr {$lead + ($time - $origin) * $unit}] [expr {$vdd * ($edge eq "rise" ? $share : 1.0 - $share)}]
    }
    return [dict create pwl $pwl input [expr {$lead + ([edge_time $points $input] - $origin) * $unit}] \
        end [lindex $pwl end-1]]
}

# the playback deck: every instance from the kit's netlist of its cell, the side inputs at their
# levels, the start input the library's input edge, and the output load on every output port
proc tecapa::paths::deck {corner netlist route state dir} {
    variable lead
    variable tail
    variable step
    variable input_slew
    variable output_load
    set conditions [tecapa::kit::corner $corner]
    set vdd [dict get $conditions vdd]
    set thresholds [tecapa::kit::thresholds $corner]
    set from [dict get $route from]
    set stimulus [stimulus [read_edge [edge_path]] $thresholds [dict get [tecapa::kit::library $corner] derate] $vdd \
        [dict get $route from_edge] [expr {$input_slew * 1e-9}]]
    set sources {}
    foreach port [dict get $netlist inputs] {
        if {$port eq $from} {
            set words [lmap value [dict get $stimulus pwl] {format %.12g $value}]
            set lines {}
            for {set k 0} {$k < [llength $words]} {incr k 8} {
                lappend lines "+ [join [lrange $words $k [expr {$k + 7}]]]"
            }
            lappend sources "v_$port $port 0 pwl(\n[join $lines \n])"
        } else {
            lappend sources "v_$port $port 0 [expr {[dict get $state $port] ? $vdd : 0}]"
        }
    }
    set cells {}
    set instances {}
    dict for {instance entry} [dict get $netlist instances] {
        set cell [dict get $entry cell]
        set subckt [tecapa::kit::subckt $cell]
        if {$cell ni $cells} {
            lappend cells $cell
        }
        set nodes {}
        foreach port [dict get $subckt ports] {
            if {$port in {VDD VSS}} {
                lappend nodes $port
            } elseif {[dict exists $entry pins $port]} {
                lappend nodes [dict get $entry pins $port]
            } else {
                error "port $port of $cell has no net in instance $instance"
            }
        }
        lappend instances "x$instance [join $nodes] $cell"
    }
    set loads [lmap port [dict get $netlist outputs] {
        format "c_%s %s 0 %.12g" $port $port [expr {$output_load * 1e-12}]
    }]
    set out [dict get $route to_edge]
    set stop [expr {[dict get $stimulus end] + $tail}]

    # a measurement shadows a net of its name in the measurements after it
    set measured [list first last out steps]
    for {set index 0} {$index < [llength [dict get $route stages]]} {incr index} {
        lappend measured s$index
    }
    set nets [concat [dict get $netlist inputs] [dict get $netlist outputs]]
    dict for {instance entry} [dict get $netlist instances] {
        lappend nets {*}[dict values [dict get $entry pins]]
    }
    foreach net [lsort -unique $nets] {
        if {[string tolower $net] in $measured} {
            error "net $net has the name of a measurement of the playback"
        }
    }

    # each cell output of the path at its threshold, to place an error on a stage
    set stages {}
    set index 0
    foreach stage [dict get $route stages] {
        set net [dict get $netlist instances [dict get $stage instance] pins [dict get $stage output]]
        set level [expr {$vdd * [dict get $thresholds output_threshold_pct_[dict get $stage output_edge]] / 100.0}]
        lappend stages [format "meas tran s%d when v(%s)=%.12g cross=last" $index $net $level] \
            "echo \"path.s$index = \$&s$index\""
        incr index
    }
    set values [dict create section [dict get $conditions section] temp [dict get $conditions temp] vdd $vdd \
        sources [join $sources \n] instances [join $instances \n] loads [join $loads \n] \
        tstep [format %.12g $step] tstop [format %.12g $stop] tmax [format %.12g $step] \
        end [dict get $route to] start [format %.12g $lead] late [format %.12g [expr {$stop - $tail / 100.0}]] \
        stages [join $stages \n] \
        level [format %.12g [expr {$vdd * [dict get $thresholds output_threshold_pct_$out] / 100.0}]]]
    set netlists [join [lmap cell $cells {dict get [tecapa::kit::subckt $cell] text}] \n]
    tecapa::deck::write $dir [tecapa::deck::substitute [tecapa::deck::template path] $values] $netlists
    return [dict create dir $dir vdd $vdd input [dict get $stimulus input]]
}

# the played-back delay in ns and the delay of each stage; the output must start and end at its
# rails and cross its threshold
proc tecapa::paths::played {plan route} {
    variable rail_fraction
    set dir [dict get $plan dir]
    set names {path.first path.last path.out path.steps}
    for {set index 0} {$index < [llength [dict get $route stages]]} {incr index} {
        lappend names path.s$index
    }
    set results [tecapa::measure::read_results [file join $dir ngspice.log] $names]
    set vdd [dict get $plan vdd]
    set after [expr {[dict get $route to_edge] eq "rise" ? $vdd : 0.0}]
    set before [expr {$vdd - $after}]
    foreach {name level} [list first $before last $after] {
        if {abs([dict get $results path.$name] - $level) > $rail_fraction * $vdd} {
            error "$dir: the output is [dict get $results path.$name] V at the [expr {$name eq "first" ? "start" : "end"}], not at $level V"
        }
    }
    set previous [dict get $plan input]
    set stages {}
    for {set index 0} {$index < [llength [dict get $route stages]]} {incr index} {
        lappend stages [expr {([dict get $results path.s$index] - $previous) * 1e9}]
        set previous [dict get $results path.s$index]
    }
    return [list [expr {([dict get $results path.out] - [dict get $plan input]) * 1e9}] $stages]
}

# the stage delays that the written tables give at OpenSTA's slews and loads, each from the arc
# of the state that the vector sets; a stage whose slew or load lies outside its table, which
# OpenSTA extrapolates, gets no value
proc tecapa::paths::table_delays {corner netlist route state} {
    set levels [tecapa::design::evaluate $netlist [dict merge $state [list [dict get $route from] 0]]]
    set delays {}
    foreach stage [dict get $route stages] {
        set entry [dict get $netlist instances [dict get $stage instance]]
        set cell [dict get $entry cell]
        set side {}
        foreach pin [dict get [tecapa::kit::cell $cell] inputs] {
            if {$pin ne [dict get $stage input]} {
                lappend side $pin [dict get $levels [dict get $entry pins $pin]]
            }
        }
        set lib [file join [tecapa::design::root] [lsearch -inline [tecapa::design::corner_libs $corner] */$cell.lib]]
        set found {}
        foreach arc [tecapa::specify::liberty_arcs [tecapa::kit::read_file $lib] $cell $lib] {
            lassign $arc input output condition tables when type
            if {$input eq [dict get $stage input] && $type eq "combinational"
                    && [tecapa::direct::when_levels $when] eq [lsort -stride 2 $side]} {
                lappend found $tables
            }
        }
        if {[llength $found] != 1} {
            error "$lib: [llength $found] arcs of $cell from [dict get $stage input] under {$side}"
        }
        set table [dict get [lindex $found 0] cell_[dict get $stage output_edge]]
        lassign $table slews loads
        set slew [dict get $stage input_slew]
        set load [dict get $stage output_cap]
        if {$slew < [lindex $slews 0] || $slew > [lindex $slews end] || $load < [lindex $loads 0] || $load > [lindex $loads end]} {
            lappend delays ""
            continue
        }
        lappend delays [tecapa::direct::table_at $table $slew $load]
    }
    return $delays
}

# the error in % of each analysis's arrival against the played-back delay, and whether every
# judged one is within the bound; judged: the analyses that the verdict takes, every one if none
proc tecapa::paths::judge {played arrivals bound_pct {judged ""}} {
    if {![tecapa::measure::finite $played] || $played <= 0} {
        error "a played-back delay of '$played' ns"
    }
    if {[llength $judged] == 0} {
        set judged $tecapa::paths::analyses
    }
    foreach analysis $judged {
        if {$analysis ni $tecapa::paths::analyses} {
            error "no analysis '$analysis'"
        }
    }
    set result [dict create pass 1]
    foreach analysis $tecapa::paths::analyses {
        if {![dict exists $arrivals $analysis]} {
            error "no OpenSTA arrival under $analysis analysis"
        }
        set arrival [dict get $arrivals $analysis]
        if {![tecapa::measure::finite $arrival]} {
            error "an OpenSTA arrival of '$arrival' ns under $analysis analysis"
        }
        set error_pct [expr {100.0 * abs($arrival - $played) / $played}]
        dict set result $analysis $error_pct
        if {$analysis in $judged && !($error_pct <= $bound_pct)} {
            dict set result pass 0
        }
    }
    return $result
}

proc tecapa::paths::run {options} {
    variable bound_pct
    variable names
    variable analyses
    variable routes
    set build [dict get $options build]
    set pass 1
    foreach corner [dict get $options corners] {
        set log [tecapa::design::path sta_log $corner]
        if {![file exists $log]} {
            error "no timing of the mapped design at $corner: run bin/tecapa sta first"
        }
        set netlist [tecapa::design::read_netlist [tecapa::design::path netlist $corner]]
        set sections [tecapa::design::sections [tecapa::kit::read_file $log]]
        set work {}
        foreach name $names {
            if {![dict exists $sections "path $name"]} {
                error "$log has no path $name"
            }
            set route [stages [tecapa::design::path_points [dict get $sections "path $name"]]]
            set state [sensitising $netlist $route]
            set cased [sta_delay $corner $route $state $name $netlist]
            set plan [deck $corner $netlist $route $state [file join [tecapa::design::path paths_dir $corner] $name]]
            lappend work [dict create name $name route $route state $state cased $cased plan $plan netlist $netlist live {} \
                judged $analyses]
        }
        set cells [lmap lib [tecapa::design::corner_libs $corner] {file rootname [file tail $lib]}]
        dict for {name spec} $routes {
            set file [file join [tecapa::design::root] [dict get $spec netlist]]
            set own [tecapa::design::read_netlist $file]
            dict for {instance entry} [dict get $own instances] {
                if {[dict get $entry cell] ni $cells} {
                    error "$file: instance $instance is [dict get $entry cell], which has no written library at $corner"
                }
            }
            set state [dict get $spec vector]
            set live [dict get $spec live]
            set judged [expr {[dict exists $spec analyses] ? [dict get $spec analyses] : $analyses}]
            foreach edge {rise fall} {
                set route [traced $own [dict get $spec from] $edge [dict get $spec to] $state]
                set cased [sta_delay $corner $route $state ${name}_$edge $own $file $live]
                set plan [deck $corner $own $route $state [file join [tecapa::design::path paths_dir $corner] ${name}_$edge]]
                lappend work [dict create name ${name}_$edge route $route state $state cased $cased plan $plan \
                    netlist $own live $live judged $judged]
            }
        }
        set runs [tecapa::pool::run [lmap w $work {dict get $w plan dir}] [dict get $options jobs] "paths $corner "]
        set lines {}
        set corner_pass 1
        foreach w $work {
            set dir [dict get $w plan dir]
            if {[dict get $runs $dir status] ne "ok"} {
                error "$dir: [dict get $runs $dir status]"
            }
            lassign [played [dict get $w plan] [dict get $w route]] played stage_delays
            set route [dict get $w route]
            set arrivals [dict map {analysis cased} [dict get $w cased] {dict get $cased arrival}]
            set judged [judge $played $arrivals $bound_pct [dict get $w judged]]
            if {![dict get $judged pass]} {
                set pass 0
                set corner_pass 0
            }
            set figures [lmap analysis $analyses {
                format "%s %.4f ns (error %.2f %%%s)" $analysis [dict get $arrivals $analysis] [dict get $judged $analysis] \
                    [expr {$analysis in [dict get $w judged] ? "" : ", not judged"}]
            }]
            set vector [tecapa::logic::state_label [dict get $w state]]
            if {[llength [dict get $w live]] > 0} {
                append vector " ([join [dict get $w live] {, }] live in OpenSTA)"
            }
            lappend lines [format "paths %s %s: %s %s to %s %s through %d cells under %s, ngspice %.4f ns, OpenSTA %s, bound %.0f %%: %s" \
                $corner [dict get $w name] [dict get $route from] [dict get $route from_edge] [dict get $route to] \
                [dict get $route to_edge] [llength [dict get $route stages]] $vector \
                $played [join $figures {, }] $bound_pct [expr {[dict get $judged pass] ? "PASS" : "FAIL"}]]

            # each stage's table delay at OpenSTA's slew and load beside the playback's, to place an error
            foreach analysis $analyses {
                set cased [dict get $w cased $analysis]
                set tables [table_delays $corner [dict get $w netlist] $cased [dict get $w state]]
                if {"" in $tables} {
                    lappend lines "  $analysis: no sum of the tables, stages outside them: [llength [lsearch -all -exact $tables {}]]"
                } else {
                    lappend lines [format "  %s: sum of the tables at OpenSTA's slews and loads %.4f ns" $analysis [tcl::mathop::+ {*}$tables]]
                }
                foreach stage [dict get $cased stages] table $tables spice $stage_delays {
                    set where [format "%s %s to %s %s" [dict get $stage instance] [dict get $stage input] [dict get $stage output] \
                        [dict get $stage output_edge]]
                    if {$table eq ""} {
                        lappend lines [format "    %s: slew %s ns, load %s pF outside the table, which OpenSTA extrapolates; ngspice %.4f ns" \
                            $where [dict get $stage input_slew] [dict get $stage output_cap] $spice]
                        continue
                    }
                    lappend lines [format "    %s: table %.4f ns at slew %s ns, load %s pF; ngspice %.4f ns (%+.1f %%)" \
                        $where $table [dict get $stage input_slew] [dict get $stage output_cap] $spice [expr {100.0 * ($table - $spice) / $spice}]]
                }
            }
        }
        puts [join $lines \n]
        tecapa::checks::record $build $corner paths $lines
        if {!$corner_pass} {
            puts "paths FAIL: $corner"
        }
    }
    return $pass
}
