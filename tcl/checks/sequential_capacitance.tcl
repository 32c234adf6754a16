namespace eval tecapa::seqcap {
    # the state preamble: straight ramps from rail to rail, the release of the clear and the time
    # from one preamble edge to the next
    variable ramp 0.05e-9
    variable release 0.1e-9
    variable gap 0.5e-9
    variable earliest 0.5e-9

    # the measured edge starts a settling time after the last preamble edge, after the capture also
    # the wait for the output's load, and over 2 ns after the end of a data edge
    variable settle 1e-9
    variable settle_per_pf {tt 25e-9 ff 25e-9 ss 50e-9}
    variable data_wait 2.1e-9

    # held runs: the outputs are judged at their rails, the switches to their sources close this
    # long after, and the measured edge starts as long again after that
    variable hold_lead 0.2e-9

    variable steps_after_start 200
    variable steps_per_slew 50
    variable step_limit 20000
    variable points_per_deck 20
    variable rail_fraction 0.01

    # the two halves of the window against ngspice's charge over the whole window
    variable agreement 0.005

    # ngspice refuses an alter of about a thousand words and runs on with the old source
    variable alter_limit 900

    variable header {pin edge condition side_state slew_ns load_pf capacitance_ff}
    variable receiver_header {pin edge condition side_state slew_ns load_pf segment1_ff segment2_ff}
    variable conditions {switching held quiet}
    variable results {q q1 q2 before_first before_second after_first after_second steps}

    # the report lines of the last judge, by check, for the caller's record
    variable report [dict create]
}

# pins by role, from the kit's list of cells
proc tecapa::seqcap::roles {cell} {
    set info [tecapa::kit::cell $cell]
    foreach name {clocked_on next_state clear outputs inputs output} {
        if {![dict exists $info $name]} {
            error "$cell is no flip-flop with $name"
        }
    }
    set outputs [dict get $info outputs]
    if {[lsort [lmap pair $outputs {lindex $pair 1}]] ne {IQ IQN}} {
        error "$cell: the outputs {$outputs} are not one IQ and one IQN"
    }
    return [dict create clock [dict get $info clocked_on] data [dict get $info next_state] \
        clear [dict get $info clear] outputs $outputs inputs [dict get $info inputs] loaded [dict get $info output]]
}

# a side state as levels of the other inputs and the stored value IQ
proc tecapa::seqcap::side_state {label roles pin what} {
    set state [dict create]
    foreach part [split $label .] {
        if {![regexp {^([A-Za-z_]\w*)=([01])$} $part -> name level] || [dict exists $state $name]} {
            error "$what: garbled side state '$label'"
        }
        dict set state $name $level
    }
    set wanted [lsort [concat [lsearch -all -inline -not -exact [dict get $roles inputs] $pin] IQ]]
    if {[lsort [dict keys $state]] ne $wanted} {
        error "$what: the side state '$label' of $pin does not name [join $wanted {, }]"
    }
    return $state
}

# rows of a written model of the flip-flop; held rows have no load and are taken at load 0
proc tecapa::seqcap::read_table {path header what roles} {
    variable conditions
    if {![file exists $path]} {
        error "no $what: $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        error "$path: the header is '[lindex $lines 0]', not '[join $header ,]'"
    }
    set figures [lrange $header 6 end]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path: garbled row '$line'"
        }
        lassign $fields pin edge condition state slew load
        set values [lrange $fields 6 end]
        set garbled [expr {$pin ni [dict get $roles inputs] || $edge ni {rise fall} || $condition ni $conditions
            || ![tecapa::measure::finite $slew] || $slew <= 0 || ($condition eq "held" ? $load ne "" : !([tecapa::measure::finite $load] && $load > 0))}]
        foreach value $values {
            if {![tecapa::measure::finite $value]} {
                set garbled 1
            }
        }
        if {$garbled} {
            error "$path: garbled row '$line'"
        }
        side_state $state $roles $pin $path
        set row [dict create pin $pin edge $edge condition $condition state $state slew $slew \
            load [expr {$load eq "" ? 0 : $load}]]
        foreach name $figures value $values {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# one figure of the rows as tables by {pin edge condition side_state}, each {slew load} to value
proc tecapa::seqcap::tables {rows figure origin} {
    set tables [dict create]
    foreach row $rows {
        set key [list [dict get $row pin] [dict get $row edge] [dict get $row condition] [dict get $row state]]
        set point [list [dict get $row slew] [dict get $row load]]
        if {[dict exists $tables $key] && [dict exists [dict get $tables $key] $point]} {
            error "$origin: two rows of [join $key /] at slew [lindex $point 0] ns, load [lindex $point 1] pF"
        }
        dict set tables $key $point [dict get $row $figure]
    }
    return $tables
}

proc tecapa::seqcap::axes {table} {
    set keys [dict keys $table]
    return [list [lsort -real -unique [lmap key $keys {lindex $key 0}]] [lsort -real -unique [lmap key $keys {lindex $key 1}]]]
}

# interval of an axis that holds a value, the last one for the axis' end
proc tecapa::seqcap::interval {axis value what} {
    if {[llength $axis] < 2} {
        error "$what: the axis {$axis} has fewer than two points"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$what: $value lies outside [lindex $axis 0] to [lindex $axis end]"
    }
    set last [expr {[llength $axis] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$value < [lindex $axis $i+1]} {
            break
        }
    }
    return $i
}

proc tecapa::seqcap::entry {table slew load what} {
    if {![dict exists $table [list $slew $load]]} {
        error "$what has no value at slew $slew ns, load $load pF"
    }
    return [dict get $table [list $slew $load]]
}

# the model at a point: bilinear over slew and load for a switching table, linear over slew for
# the others
proc tecapa::seqcap::value_at {table condition slew load what} {
    lassign [axes $table] slews loads
    set i [interval $slews $slew "slew of $what"]
    lassign [lrange $slews $i $i+1] s0 s1
    set u [expr {($slew - $s0) / double($s1 - $s0)}]
    if {$condition ne "switching"} {
        if {[llength $loads] != 1} {
            error "$what runs over [llength $loads] loads, not one"
        }
        set l [lindex $loads 0]
        return [expr {(1 - $u) * [entry $table $s0 $l $what] + $u * [entry $table $s1 $l $what]}]
    }
    set j [interval $loads $load "load of $what"]
    lassign [lrange $loads $j $j+1] l0 l1
    set v [expr {($load - $l0) / double($l1 - $l0)}]
    set low [expr {(1 - $v) * [entry $table $s0 $l0 $what] + $v * [entry $table $s0 $l1 $what]}]
    set high [expr {(1 - $v) * [entry $table $s1 $l0 $what] + $v * [entry $table $s1 $l1 $what]}]
    return [expr {(1 - $u) * $low + $u * $high}]
}

# one third into every interval, and two thirds into the last one
proc tecapa::seqcap::axis_points {axis} {
    if {[llength $axis] < 2} {
        error "the axis {$axis} has fewer than two points"
    }
    set thirds {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend thirds [format %.6g [expr {$a + ($b - $a) / 3.0}]]
    }
    lassign [lrange $axis end-1 end] a b
    return [list $thirds [format %.6g [expr {$a + 2.0 * ($b - $a) / 3.0}]]]
}

# the points of direct-capacitance: for a switching table every slew third with every load third
# and the last points of both axes together, for the others the slew points at the first load
proc tecapa::seqcap::points {condition slews loads} {
    lassign [axis_points $slews] slew_thirds slew_last
    if {$condition ne "switching"} {
        return [lmap slew [concat $slew_thirds [list $slew_last]] {list $slew [lindex $loads 0]}]
    }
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

# the largest error against its tolerance, the larger of a fraction of the direct value and a
# floor; of {label direct model ...}
proc tecapa::seqcap::worst {comparisons fraction floor} {
    if {[llength $comparisons] == 0} {
        error "no direct value to compare"
    }
    set worst_ratio -1
    set worst ""
    foreach comparison $comparisons {
        lassign $comparison label direct model
        foreach value [list $direct $model] {
            if {![tecapa::measure::finite $value]} {
                error "can't compare $label: '$value' is not a number"
            }
        }
        set tolerance [expr {max($fraction * abs($direct), $floor)}]
        set error [expr {abs($model - $direct)}]
        set ratio [expr {$error / $tolerance}]
        if {$ratio > $worst_ratio} {
            set worst_ratio $ratio
            set worst [dict create label $label direct $direct model $model error $error \
                percent [expr {$direct == 0 ? Inf : 100.0 * $error / abs($direct)}] tolerance $tolerance]
        }
    }
    return [dict create worst $worst ratio $worst_ratio pass [expr {$worst_ratio <= 1.0}]]
}

# the worst, and the values outside the extremes of their pin and edge by more than their
# tolerance; of {label direct model low high ...}
proc tecapa::seqcap::judge_values {comparisons fraction floor} {
    set result [worst $comparisons $fraction $floor]
    set misses {}
    foreach comparison $comparisons {
        lassign $comparison label direct model low high
        foreach value [list $low $high] {
            if {![tecapa::measure::finite $value]} {
                error "can't compare $label: the extreme '$value' is not a number"
            }
        }
        set tolerance [expr {max($fraction * abs($direct), $floor)}]
        if {$direct < $low - $tolerance || $direct > $high + $tolerance} {
            lappend misses [format "%s: %.4f fF outside %.4f to %.4f" $label $direct $low $high]
        }
    }
    dict set result range_misses $misses
    dict set result pass [expr {[dict get $result pass] && [llength $misses] == 0}]
    return $result
}

# the stored value after an edge of a pin; the levels hold every input and IQ before it
proc tecapa::seqcap::stored_after {roles pin edge levels} {
    dict set levels $pin [expr {$edge eq "rise" ? 1 : 0}]
    if {![dict get $levels [dict get $roles clear]]} {
        return 0
    }
    if {$pin eq [dict get $roles clock] && $edge eq "rise"} {
        return [dict get $levels [dict get $roles data]]
    }
    return [dict get $levels IQ]
}

proc tecapa::seqcap::level {roles output stored} {
    foreach pair [dict get $roles outputs] {
        lassign $pair pin state
        if {$pin eq $output} {
            return [expr {$state eq "IQ" ? $stored : 1 - $stored}]
        }
    }
    error "no output $output"
}

# the wait for an output on a load in pF
proc tecapa::seqcap::wait {load corner} {
    variable settle
    variable settle_per_pf
    if {![dict exists $settle_per_pf $corner]} {
        error "no settling time per pF at corner $corner"
    }
    return [expr {$settle + [dict get $settle_per_pf $corner] * $load}]
}

# the preamble of a transient: the inputs' levels at the DC solution, the edges {pin time edge}
# after it and the time the cell is ready for the measured edge. A stored 0 comes from the DC
# solution with the clear low, a stored 1 from the data high and one clock edge; the clock and
# then the data move to their levels before the measured edge. The load in pF is the larger one
# of the outputs
proc tecapa::seqcap::preamble {roles before load corner} {
    variable ramp
    variable release
    variable gap
    variable earliest
    variable settle
    variable data_wait
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set stored [dict get $before IQ]
    if {![dict get $before $clear]} {
        if {$stored} {
            error "a stored 1 with $clear low"
        }
        return [dict create dc [dict remove $before IQ] items {} ready $earliest]
    }
    set dc [dict create $clock [dict get $before $clock] $data [dict get $before $data] $clear 0]
    set items [list [list $clear $release rise]]
    set at $release
    set ready [expr {$at + $ramp + $settle}]
    if {$stored} {
        dict set dc $clock 0
        dict set dc $data 1
        set at [expr {$at + $gap}]
        lappend items [list $clock $at rise]
        set ready [expr {max($ready, $at + $ramp + [wait $load $corner])}]
        if {![dict get $before $clock]} {
            set at [expr {$at + $gap}]
            lappend items [list $clock $at fall]
            set ready [expr {max($ready, $at + $ramp + $settle)}]
        }
        if {![dict get $before $data]} {
            set at [expr {$at + $gap}]
            lappend items [list $data $at fall]
            set ready [expr {max($ready, $at + $ramp + $data_wait)}]
        }
    }
    return [dict create dc $dc items $items ready [expr {max($ready, $earliest)}]]
}

# the levels and the stored value that a preamble leaves, by the flip-flop's function
proc tecapa::seqcap::walk {roles preamble} {
    set levels [dict get $preamble dc]
    set stored [expr {[dict get $levels [dict get $roles clear]] ? "unknown" : 0}]
    foreach item [dict get $preamble items] {
        lassign $item pin time edge
        if {$stored eq "unknown"} {
            error "the preamble moves $pin before the stored value is known"
        }
        set stored [stored_after $roles $pin $edge [dict merge $levels [list IQ $stored]]]
        dict set levels $pin [expr {$edge eq "rise" ? 1 : 0}]
    }
    if {$stored eq "unknown"} {
        error "the preamble leaves the stored value unknown"
    }
    return [dict merge $levels [list IQ $stored]]
}

proc tecapa::seqcap::share {edge fraction} {
    return [expr {$edge eq "rise" ? $fraction : 1.0 - $fraction}]
}

# table time of a share, on the straight line between the rows around it
proc tecapa::seqcap::table_time {points share} {
    foreach {t0 s0} [lrange $points 0 end-2] {t1 s1} [lrange $points 2 end] {
        if {$share >= $s0 && $share <= $s1} {
            return [expr {$t0 + ($t1 - $t0) * ($share - $s0) / ($s1 - $s0)}]
        }
    }
    error "share $share lies outside the input edge"
}

# the measured edge from start: the committed table stretched so that the input passes the slew
# thresholds slew times derate apart, a falling edge the rising one mirrored; with the charge
# window in time order, the input's voltage at both of its ends, and the split at the delay
# threshold
proc tecapa::seqcap::stimulus {bench slew_ns edge start} {
    variable steps_per_slew
    set points [tecapa::direct::edge_table]
    set thresholds [dict get $bench thresholds]
    set derate [dict get $bench derate]
    set vdd [dict get $bench vdd]
    set fractions [lmap name {lower upper} {
        expr {[dict get $thresholds slew_${name}_threshold_pct_$edge] / 100.0}
    }]
    set span [lsort -real [lmap fraction $fractions {table_time $points [share $edge $fraction]}]]
    set slew [expr {$slew_ns * 1e-9}]
    set unit [expr {$slew * $derate / ([lindex $span 1] - [lindex $span 0])}]
    set stimulus [dict create edge $edge vdd $vdd points $points unit $unit start $start span $span \
        step [expr {$slew * min(1.0, $derate) / $steps_per_slew}] \
        duration [expr {([lindex $points end-1] - [lindex $points 0]) * $unit}]]
    set ends [lsort -real -index 0 [lmap fraction $fractions {
        list [instant $stimulus $fraction] [expr {$vdd * $fraction}]
    }]]
    set split [expr {[dict get $thresholds input_threshold_pct_$edge] / 100.0}]
    set at [instant $stimulus $split]
    if {!($at > [lindex $ends 0 0] && $at < [lindex $ends 1 0])} {
        error "the $edge delay threshold [expr {100 * $split}] % is not between the slew thresholds"
    }
    dict set stimulus window [concat {*}$ends]
    dict set stimulus split [list $at [expr {$vdd * $split}]]
    return $stimulus
}

# the instant that the edge passes a fraction of VDD
proc tecapa::seqcap::instant {stimulus fraction} {
    set points [dict get $stimulus points]
    set time [table_time $points [share [dict get $stimulus edge] $fraction]]
    return [expr {[dict get $stimulus start] + ($time - [lindex $points 0]) * [dict get $stimulus unit]}]
}

# breakpoints of the edge from its start. A table segment that reaches between the slew
# thresholds is cut evenly into pieces no longer than the step
proc tecapa::seqcap::edge_source {stimulus} {
    set points [dict get $stimulus points]
    set unit [dict get $stimulus unit]
    set origin [lindex $points 0]
    set start [dict get $stimulus start]
    set vdd [dict get $stimulus vdd]
    set rise [expr {[dict get $stimulus edge] eq "rise"}]
    lassign [dict get $stimulus span] from to
    set source {}
    foreach {t0 s0} [lrange $points 0 end-2] {t1 s1} [lrange $points 2 end] {
        set pieces 1
        if {$t1 > $from && $t0 < $to} {
            set pieces [expr {max(1, int(ceil(($t1 - $t0) * $unit / [dict get $stimulus step])))}]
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

# the source of one input: its DC level, its preamble ramps, and for the measured pin the edge
proc tecapa::seqcap::source {pin preamble vdd measured} {
    variable ramp
    variable alter_limit
    set source [list 0 [expr {[dict get $preamble dc $pin] * $vdd}]]
    foreach item [dict get $preamble items] {
        lassign $item name time edge
        if {$name eq $pin} {
            set low [expr {$edge eq "rise" ? 0.0 : $vdd}]
            lappend source $time $low [expr {$time + $ramp}] [expr {$vdd - $low}]
        }
    }
    lappend source {*}$measured
    foreach {t0 v0} [lrange $source 0 end-2] {t1 v1} [lrange $source 2 end] {
        if {$t1 <= $t0} {
            error "the source of $pin does not move forward at [format %.6g $t1] s"
        }
    }
    if {[llength $source] > $alter_limit} {
        error "the source of $pin holds [llength $source] numbers, too many for one alter"
    }
    return [join [lmap value $source {format %.12g $value}]]
}

# the flip-flop at a corner from the kit
proc tecapa::seqcap::bench {corner cell} {
    set roles [roles $cell]
    set conditions [tecapa::kit::corner $corner]
    set library [tecapa::kit::library $corner]
    set subckt [tecapa::kit::subckt $cell]
    foreach pin [concat [dict get $roles inputs] [lmap pair [dict get $roles outputs] {lindex $pair 0}]] {
        if {$pin ni [dict get $subckt ports]} {
            error "$cell: pin $pin is not a port of the netlist ([dict get $subckt ports])"
        }
    }
    lassign [tecapa::kit::index $cell $corner] slews loads
    return [dict create cell $cell corner $corner roles $roles vdd [dict get $conditions vdd] \
        section [dict get $conditions section] temp [dict get $conditions temp] \
        thresholds [dict get $library thresholds] derate [dict get $library derate] \
        ports [dict get $subckt ports] netlist [dict get $subckt text] smallest [lindex $loads 0]]
}

# what one table's runs are: the measured pin and edge, the levels before it and the stored
# value after it
proc tecapa::seqcap::series {roles pin edge condition state} {
    set before [side_state $state $roles $pin "$pin $edge $condition"]
    dict set before $pin [expr {$edge eq "rise" ? 0 : 1}]
    set after [stored_after $roles $pin $edge $before]
    if {$condition eq "quiet" && $after != [dict get $before IQ]} {
        error "the quiet $edge edge of $pin in $state moves the outputs"
    }
    if {$condition ne "quiet" && $after == [dict get $before IQ]} {
        error "the $condition $edge edge of $pin in $state moves no output"
    }
    return [dict create pin $pin edge $edge condition $condition state $state before $before after $after]
}

# the deck values of one transient
proc tecapa::seqcap::transient {bench series slew load key} {
    variable hold_lead
    variable ramp
    variable settle
    variable steps_after_start
    set roles [dict get $bench roles]
    set vdd [dict get $bench vdd]
    set corner [dict get $bench corner]
    set condition [dict get $series condition]
    set smallest [dict get $bench smallest]
    set loaded [expr {$condition eq "switching" ? $load : $smallest}]
    set preamble [preamble $roles [dict get $series before] $loaded $corner]
    set reached [walk $roles $preamble]
    dict for {name level} [dict get $series before] {
        if {[dict get $reached $name] != $level} {
            error "the preamble of [dict get $series pin] [dict get $series edge] in [dict get $series state] leaves $name at [dict get $reached $name]"
        }
    }
    set judge [dict get $preamble ready]
    set start $judge
    set close "* no switch in this run"
    if {$condition eq "held"} {
        set shut [expr {$judge + $hold_lead}]
        set close "alter @vclose\[pwl\] = \[ 0 0 [format %.12g $shut] 0 [format %.12g [expr {$shut + $ramp}]] 1 \]"
        set start [expr {$judge + 2.0 * $hold_lead}]
    }
    set stimulus [stimulus $bench $slew [dict get $series edge] $start]
    set wait [expr {$condition eq "held" ? $settle : [wait $loaded $corner]}]
    set stop [expr {$start + [dict get $stimulus duration] + $wait}]
    lassign [dict get $stimulus window] from - to
    set values [dict create key $key close $close tstop [format %.12g $stop] judge [format %.12g $judge] \
        end [format %.12g [expr {$stop - ($stop - $start) / 1000.0}]] \
        tmax [format %.12g [expr {($stop - $start) / $steps_after_start}]] \
        from [format %.12g $from] to [format %.12g $to] split [format %.12g [lindex [dict get $stimulus split] 0]]]
    foreach role {clock data clear} {
        set pin [dict get $roles $role]
        set measured [expr {$pin eq [dict get $series pin] ? [edge_source $stimulus] : {}}]
        dict set values ${role}_source [source $pin $preamble $vdd $measured]
    }
    foreach pair [dict get $roles outputs] position {first second} {
        set value [expr {$condition eq "switching" && [lindex $pair 0] eq [dict get $roles loaded] ? $load : $smallest}]
        dict set values ${position}_load [format %.12g [expr {$value * 1e-12}]]
    }
    return [list $values $stimulus]
}

# the deck text of some points of one table's edge, and the stimulus of each point
proc tecapa::seqcap::deck_text {bench series points} {
    variable step_limit
    set roles [dict get $bench roles]
    set vdd [dict get $bench vdd]
    set sources [dict create [dict get $roles clock] vclock [dict get $roles data] vdata [dict get $roles clear] vclear]
    set holds {}
    if {[dict get $series condition] eq "held"} {
        foreach pair [dict get $roles outputs] {
            set output [lindex $pair 0]
            set level [level $roles $output [dict get $series before IQ]]
            lappend holds "vhold_$output hold_$output 0 [expr {$level ? $vdd : 0}]" \
                "shold_$output $output hold_$output close 0 seqcap_switch"
        }
        lappend holds "vclose close 0 pwl(0 0 1 0)" ".model seqcap_switch sw vt=0.5 vh=0 ron=0.01 roff=1e12"
    }
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] vdd $vdd \
        clock [dict get $roles clock] data [dict get $roles data] clear [dict get $roles clear] \
        ports [join [dict get $bench ports]] cell [dict get $bench cell] step_limit $step_limit \
        first [lindex [dict get $roles outputs] 0 0] second [lindex [dict get $roles outputs] 1 0] \
        source [dict get $sources [dict get $series pin]] holds [join $holds \n]]
    set blocks {}
    set stimuli {}
    set index 0
    foreach point $points {
        lassign $point slew load
        lassign [transient $bench $series $slew $load p$index] block stimulus
        lappend blocks $block
        lappend stimuli $stimulus
        incr index
    }
    set path [file join [tecapa::kit::project_root] decks direct_sequential_capacitance.sp]
    if {![file exists $path]} {
        error "no deck template $path"
    }
    return [list [tecapa::deck::fill [tecapa::kit::read_file $path] $values $blocks] $stimuli]
}

# the capacitance model and the two receiver halves as tables, the rows, and the extremes of each
# pin and edge over all of its values
proc tecapa::seqcap::read_models {path receiver_path roles} {
    variable header
    variable receiver_header
    set rows [read_table $path $header "capacitance model" $roles]
    set model [tables $rows capacitance_ff $path]
    set receiver_rows [read_table $receiver_path $receiver_header "receiver model" $roles]
    set first [tables $receiver_rows segment1_ff $receiver_path]
    set second [tables $receiver_rows segment2_ff $receiver_path]
    dict for {key table} $model {
        if {![dict exists $first $key] || [lsort [dict keys [dict get $first $key]]] ne [lsort [dict keys $table]]} {
            error "$receiver_path does not hold the points of [join $key /] that $path holds"
        }
    }
    if {[dict size $first] != [dict size $model]} {
        error "$receiver_path holds tables that $path does not"
    }
    set extremes [dict create]
    foreach row $rows {
        set key [list [dict get $row pin] [dict get $row edge]]
        set value [dict get $row capacitance_ff]
        if {[dict exists $extremes $key]} {
            lassign [dict get $extremes $key] low high
            dict set extremes $key [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
        } else {
            dict set extremes $key [list $value $value]
        }
    }
    return [dict create rows $rows model $model first $first second $second extremes $extremes]
}

# the runs of each table's edge in decks of a few points
proc tecapa::seqcap::plan {build corner cell} {
    variable points_per_deck
    set bench [bench $corner $cell]
    set roles [dict get $bench roles]
    set models [read_models [tecapa::layout::path $build model $corner $cell] \
        [tecapa::layout::path $build receiver $corner $cell] $roles]
    dict with models {}

    # the points of a pin, condition and side state from the grid of both of its edges, as
    # direct-capacitance takes them
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [list [dict get $row pin] [dict get $row condition] [dict get $row state]] $row
    }
    set work {}
    dict for {group list} $groups {
        lassign $group pin condition state
        set slews [lsort -unique -real [lmap row $list {dict get $row slew}]]
        set loads [lsort -unique -real [lmap row $list {dict get $row load}]]
        set points [points $condition $slews $loads]
        foreach edge [lsort -unique [lmap row $list {dict get $row edge}]] {
            set key [list $pin $edge $condition $state]
            set series [series $roles $pin $edge $condition $state]
            for {set begin 0} {$begin < [llength $points]} {incr begin $points_per_deck} {
                set part [lrange $points $begin [expr {$begin + $points_per_deck - 1}]]
                set dir [tecapa::layout::path $build direct $corner $cell \
                    "seqcap_${condition}_${pin}_${state}_${edge}_[expr {$begin / $points_per_deck}]"]
                lassign [deck_text $bench $series $part] text stimuli
                tecapa::deck::write $dir $text [dict get $bench netlist]
                lappend work [dict create series $series points $part stimuli $stimuli dir $dir \
                    model [dict get $model $key] first [dict get $first $key] second [dict get $second $key] \
                    extremes [dict get $extremes [list $pin $edge]]]
            }
        }
    }
    return [list $bench $work]
}

proc tecapa::seqcap::settled {value level vdd what origin} {
    variable rail_fraction
    set rail [expr {$level ? $vdd : 0.0}]
    if {abs($value - $rail) > $rail_fraction * $vdd} {
        error "$origin: $what is $value V, more than $rail_fraction of VDD from $rail V"
    }
}

# capacitance in fF of a charge over an input swing
proc tecapa::seqcap::farad {charge from to} {
    return [expr {-$charge * 1e15 / ($to - $from)}]
}

# one deck's values against the models: {capacitance receiver}, each a list of
# {label direct model low high fields}, the receiver's without the extremes
proc tecapa::seqcap::compare {bench w} {
    variable results
    variable step_limit
    variable agreement
    set roles [dict get $bench roles]
    set vdd [dict get $bench vdd]
    set cell [dict get $bench cell]
    set series [dict get $w series]
    set dir [dict get $w dir]
    dict with series {}
    set names {}
    for {set index 0} {$index < [llength [dict get $w points]]} {incr index} {
        foreach name $results {
            lappend names p$index.$name
        }
    }
    set found [tecapa::measure::read_results [file join $dir ngspice.log] $names]
    lassign [dict get $w extremes] low high
    set stored [dict get $before IQ]
    set final [expr {$condition eq "held" ? $stored : $after}]
    set capacitance {}
    set receiver {}
    set index 0
    foreach point [dict get $w points] stimulus [dict get $w stimuli] {
        lassign $point slew load
        set key p$index
        incr index
        set where "$cell/$pin/$edge/$condition/$state at slew $slew ns, load $load pF"
        if {[dict get $found $key.steps] >= $step_limit} {
            error "$dir: the transient of $where took [dict get $found $key.steps] time points, the limit"
        }
        foreach pair [dict get $roles outputs] position {first second} {
            set output [lindex $pair 0]
            settled [dict get $found $key.before_$position] [level $roles $output $stored] $vdd \
                "$output before the measured edge of $where" $dir
            settled [dict get $found $key.after_$position] [level $roles $output $final] $vdd \
                "$output at the end of $where" $dir
        }
        set q [dict get $found $key.q]
        set q1 [dict get $found $key.q1]
        set q2 [dict get $found $key.q2]
        if {abs($q1 + $q2 - $q) > $agreement * abs($q)} {
            error [format "%s: the halves of the window's charge at %s add up to %.6g C, not to its %.6g C" $dir $where \
                [expr {$q1 + $q2}] $q]
        }
        lassign [dict get $stimulus window] - v_from - v_to
        set v_split [lindex [dict get $stimulus split] 1]
        set fields [dict create pin $pin edge $edge state $state slew $slew load $load]
        set what "the $condition table of $pin $edge in $state"
        lappend capacitance [list $where [farad $q $v_from $v_to] \
            [value_at [dict get $w model] $condition $slew $load "$what"] $low $high \
            [dict merge $fields [dict create series $condition]]]
        foreach segment {1 2} charge [list $q1 $q2] ends [list [list $v_from $v_split] [list $v_split $v_to]] \
                table [list [dict get $w first] [dict get $w second]] {
            lappend receiver [list "segment $segment of $where" [farad $charge {*}$ends] \
                [value_at $table $condition $slew $load "segment $segment of $what"] \
                [dict merge $fields [dict create series ${condition}_segment$segment]]]
        }
    }
    return [list $capacitance $receiver]
}

# the worst of each condition, as report lines
proc tecapa::seqcap::condition_lines {comparisons fraction floor} {
    set parts [dict create]
    foreach comparison $comparisons {
        dict lappend parts [dict get [lindex $comparison end] series] $comparison
    }
    set lines {}
    foreach name [lsort [dict keys $parts]] {
        set list [dict get $parts $name]
        set worst [dict get [worst $list $fraction $floor] worst]
        lappend lines [format "  %s: %d values, worst error %.3f fF (%.2f %%, allowed %.3f fF) at %s" $name [llength $list] \
            [dict get $worst error] [dict get $worst percent] [dict get $worst tolerance] [dict get $worst label]]
    }
    return $lines
}

# direct-capacitance and direct-receiver of a flip-flop at one corner, as
# {direct-capacitance {pass figure where} direct-receiver {pass figure where}}; the point files are
# written here and the report lines kept in the report variable, the verdicts are the caller's
proc tecapa::seqcap::judge {options corner cell} {
    variable report
    set build [dict get $options build]
    set capacitance_fraction $tecapa::direct::fraction
    set capacitance_floor $tecapa::direct::floor_ff
    set receiver_fraction $tecapa::receivers::fraction
    set receiver_floor $tecapa::receivers::floor_ff
    foreach check {direct-capacitance direct-receiver} {
        file delete [tecapa::layout::path $build points $corner $check $cell]
    }
    lassign [plan $build $corner $cell] bench work
    set started [clock milliseconds]
    set runs [tecapa::pool::run [lmap w $work {dict get $w dir}] [dict get $options jobs] "seqcap $corner "]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set capacitance {}
    set receiver {}
    set seconds 0.0
    set reused 0
    set transients 0
    foreach w $work {
        set run [dict get $runs [dict get $w dir]]
        if {[dict get $run status] ne "ok"} {
            error "[dict get $w dir]: [dict get $run status]"
        }
        set seconds [expr {$seconds + [dict get $run seconds]}]
        incr reused [dict get $run reused]
        incr transients [llength [dict get $w points]]
        lassign [compare $bench $w] values halves
        lappend capacitance {*}$values
        lappend receiver {*}$halves
    }
    set cost [format "  %d transients in %d decks, %d decks reused, %.1f s in the others, %.1f s of wall time" \
        $transients [llength $work] $reused $seconds $wall]
    set digest [tecapa::checks::library_digest $build $corner $cell]

    set result [judge_values $capacitance $capacitance_fraction $capacitance_floor]
    set worst [dict get $result worst]
    set misses [dict get $result range_misses]
    set figure [format "worst error %.3f fF (%.2f %%, allowed %.3f fF), %d of %d values outside the reported extremes" \
        [dict get $worst error] [dict get $worst percent] [dict get $worst tolerance] [llength $misses] [llength $capacitance]]
    set lines [list [format "direct-capacitance %s %s: %d points, worst error %.3f fF (%.2f %%, allowed %.3f fF) at %s, %d outside the reported extremes: %s" \
        $corner $cell [llength $capacitance] [dict get $worst error] [dict get $worst percent] [dict get $worst tolerance] \
        [dict get $worst label] [llength $misses] [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]]
    lappend lines {*}[lmap miss $misses {string cat "  " $miss}] \
        {*}[condition_lines $capacitance $capacitance_fraction $capacitance_floor] $cost
    puts [join $lines \n]
    dict set report direct-capacitance $lines
    tecapa::direct::write_points [tecapa::layout::path $build points $corner direct-capacitance $cell] $digest \
        $capacitance $capacitance_fraction $capacitance_floor
    set verdicts [dict create direct-capacitance [list [dict get $result pass] $figure [dict get $worst label]]]

    set result [worst $receiver $receiver_fraction $receiver_floor]
    set worst [dict get $result worst]
    set figure [format "worst error %.3f fF (%.2f %%, allowed %.3f fF) over %d receiver values" \
        [dict get $worst error] [dict get $worst percent] [dict get $worst tolerance] [llength $receiver]]
    set lines [list [format "direct-receiver %s %s: %s at %s: %s" $corner $cell $figure [dict get $worst label] \
        [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]]
    lappend lines {*}[condition_lines $receiver $receiver_fraction $receiver_floor] $cost
    puts [join $lines \n]
    dict set report direct-receiver $lines
    tecapa::direct::write_points [tecapa::layout::path $build points $corner direct-receiver $cell] $digest \
        $receiver $receiver_fraction $receiver_floor
    dict set verdicts direct-receiver [list [dict get $result pass] $figure [dict get $worst label]]
    return $verdicts
}
