namespace eval tecapa::sequential {
    # the state preamble (doc/method.rst, Sequential cells). Its edges are straight ramps of one
    # fixed time from rail to rail. RESET_B is released at the first edge; a stored 1 is written by one clock
    # edge with D high, and the pins then move to their levels before the measured edge one after
    # another, each edge starting this long after the one before
    variable preamble_slew 0.05e-9
    variable first_edge 0.1e-9
    variable edge_gap 0.5e-9

    # a data edge ends over 2 ns before the measured edge starts; the outputs get the combinational
    # decks' wait after the last edge of the preamble (tecapa::deck::settle_time, and per pF of load
    # after the capture), so that the settling check stretches both
    variable data_wait 2.05e-9

    # held decks: the sources that force the outputs are switched on this long before the measured
    # edge, after the outputs were judged at their rails
    variable hold_lead 0.2e-9

    # the time step limit: this share of the time from the measured edge's start to the stop. In a
    # probe, a breakpoint at every such step from the edge's start on, and no limit before it, took
    # 1.5 times the time points of one limit over the whole run (doc/method.rst, Sequential cells)
    variable steps_after_start 200

    # the measured arcs: the edge of the related pin, the output and its edge, the side state with
    # the stored value IQ before the edge, and the delay and slew of that output on that load
    variable header {pin input_edge output output_edge side_state slew_ns load_pf delay_ns output_slew_ns}
}

proc tecapa::sequential::is {cell} {
    return [expr {[dict exists [tecapa::kit::cell $cell] kind] && [dict get [tecapa::kit::cell $cell] kind] eq "ff"}]
}

# the flip-flop's pins by role; the outputs are {pin state} pairs, IQ or IQN
proc tecapa::sequential::roles {info} {
    foreach name {clocked_on next_state clear outputs inputs} {
        if {![dict exists $info $name]} {
            error "sequential cell without $name"
        }
    }
    return [dict create clock [dict get $info clocked_on] data [dict get $info next_state] \
        clear [dict get $info clear] outputs [dict get $info outputs]]
}

# the flip-flop at a corner, with the fields that the combinational bench carries
proc tecapa::sequential::bench {cell corner} {
    set info [tecapa::kit::cell $cell]
    set roles [roles $info]
    set conditions [tecapa::kit::corner $corner]
    set subckt [tecapa::kit::subckt $cell]
    set ports [dict get $subckt ports]
    set outputs [lmap pair [dict get $roles outputs] {lindex $pair 0}]
    foreach pin [concat [dict get $info inputs] $outputs] {
        if {$pin ni $ports} {
            error "$cell: pin $pin is not a port of the netlist ($ports)"
        }
    }
    check_kit $cell $corner
    set library [tecapa::kit::library $corner]
    lassign [tecapa::kit::index $cell $corner] slews loads
    return [dict create kind ff cell $cell corner $corner inputs [dict get $info inputs] output [lindex $outputs 0] \
        outputs [dict get $roles outputs] roles $roles three_state "" ports $ports netlist [dict get $subckt text] \
        subckt $subckt section [dict get $conditions section] temp [dict get $conditions temp] \
        vdd [dict get $conditions vdd] thresholds [dict get $library thresholds] derate [dict get $library derate] \
        step_factor [expr {[dict exists $info step_factor] ? [dict get $info step_factor] : 1}] \
        smallest_load [lindex $loads 0]]
}

# the kit's ff group and output functions must be the ones that tecapa measures
proc tecapa::sequential::check_kit {cell corner} {
    set info [tecapa::kit::cell $cell]
    set roles [roles $info]
    set library [tecapa::kit::library $corner]
    set origin [dict get $library origin]
    set group [tecapa::kit::cell_group [dict get $library text] $cell $origin]
    if {![regexp {\mff\s*\(\s*IQ\s*,\s*IQN\s*\)\s*\{([^{}]*)\}} $group -> body]} {
        error "$origin: $cell has no ff (IQ, IQN) group"
    }
    foreach {name ours} [list next_state [dict get $roles data] clocked_on [dict get $roles clock] \
            clear "!([dict get $roles clear])"] {
        if {![regexp "\\m$name\\s*:\\s*\"(\[^\"\]*)\"" $body -> theirs]} {
            error "$origin: the ff group of $cell has no $name"
        }
        if {[string map {( "" ) "" " " ""} $theirs] ne [string map {( "" ) "" " " ""} $ours]} {
            error "$origin: $name of $cell is '$theirs' in the kit, and tecapa has '$ours'"
        }
    }
    set pins [tecapa::kit::groups $group pin]
    foreach pair [dict get $roles outputs] {
        lassign $pair pin state
        if {![dict exists $pins $pin]} {
            error "$origin: $cell has no pin $pin"
        }
        if {![regexp {\mfunction\s*:\s*"([^"]*)"} [tecapa::kit::own_attributes [dict get $pins $pin]] -> theirs]
                || [string trim $theirs] ne $state} {
            error "$origin: function of $cell pin $pin is not '$state' in the kit"
        }
    }
}

# the level of an output for a stored value
proc tecapa::sequential::output_level {bench output stored} {
    foreach pair [dict get $bench outputs] {
        lassign $pair pin state
        if {$pin eq $output} {
            return [expr {$state eq "IQ" ? $stored : 1 - $stored}]
        }
    }
    error "[dict get $bench cell] has no output $output"
}

# the stored value after an edge of a pin from a state; the state holds every other input and IQ
proc tecapa::sequential::next {roles pin edge state} {
    set levels [dict merge $state [list $pin [expr {$edge eq "rise" ? 1 : 0}]]]
    set stored [dict get $state IQ]
    if {![dict get $levels [dict get $roles clear]]} {
        return 0
    }
    if {$pin eq [dict get $roles clock] && $edge eq "rise"} {
        return [dict get $levels [dict get $roles data]]
    }
    return $stored
}

# the tables of the flip-flop. Switching tables hold the edges that move the outputs: the clock's
# rising edge with D unlike the stored value (rising_edge), and RESET_B falling on a stored 1 with
# the clock low and high (clear on Q, preset on Q_N). Each has a table for each output, loaded by
# the load index while the other output carries the smallest load, and a held table with both
# outputs forced. Every other edge is quiet
proc tecapa::sequential::tables {bench} {
    set roles [dict get $bench roles]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set outputs [lmap pair [dict get $bench outputs] {lindex $pair 0}]
    set tables {}
    set switching {}
    foreach stored {0 1} {
        lappend switching [list $clock [dict create $data [expr {1 - $stored}] $clear 1 IQ $stored] rise rising_edge]
    }
    foreach level {0 1} {
        foreach value {0 1} {
            lappend switching [list $clear [dict create $clock $level $data $value IQ 1] fall reset]
        }
    }
    foreach entry $switching {
        lassign $entry pin state edge arc

        # both data levels of a reset share a grid, because its arc takes the slower at each point
        set grid "${pin}_[tecapa::logic::state_label $state]"
        if {$arc eq "reset"} {
            set grid "${pin}_[tecapa::logic::state_label [dict remove $state $data]]"
        }
        foreach output $outputs {
            lappend tables [dict create kind switching pin $pin state $state edges [list $edge] output $output arc $arc \
                grid ${grid}_$output]
        }

        # the held table shares the grid of the first output's table, whose runs give the switching
        # capacitance, so that the Miller part has a held value at every switching slew
        lappend tables [dict create kind held pin $pin state $state edge $edge output [lindex $outputs 0] \
            grid ${grid}_[lindex $outputs 0]]
    }
    set quiet [list \
        [list $clock [dict create $data 0 $clear 1 IQ 0] {rise fall}] \
        [list $clock [dict create $data 1 $clear 1 IQ 1] {rise fall}] \
        [list $clock [dict create $data 1 $clear 1 IQ 0] {fall}] \
        [list $clock [dict create $data 0 $clear 1 IQ 1] {fall}]]
    foreach value {0 1} {
        lappend quiet [list $clock [dict create $data $value $clear 0 IQ 0] {rise fall}]
    }
    foreach level {0 1} {
        foreach stored {0 1} {
            lappend quiet [list $data [dict create $clock $level $clear 1 IQ $stored] {rise fall}]
        }
        lappend quiet [list $data [dict create $clock $level $clear 0 IQ 0] {rise fall}]
    }
    foreach level {0 1} {
        foreach value {0 1} {
            lappend quiet [list $clear [dict create $clock $level $data $value IQ 0] {rise fall}]
        }
    }
    foreach entry $quiet {
        lassign $entry pin state edges
        foreach edge $edges {
            if {[next $roles $pin $edge $state] != [dict get $state IQ]} {
                error "[dict get $bench cell]: the quiet $edge edge of $pin in [tecapa::logic::state_label $state] moves the outputs"
            }
        }
        lappend tables [dict create kind quiet pin $pin state $state edges $edges]
    }
    foreach table $tables {
        if {[dict get $table kind] eq "switching"} {
            set state [dict get $table state]
            set edge [lindex [dict get $table edges] 0]
            if {[next $roles [dict get $table pin] $edge $state] == [dict get $state IQ]} {
                error "[dict get $bench cell]: the switching $edge edge of [dict get $table pin] in\
                    [tecapa::logic::state_label $state] moves no output"
            }
        }
    }
    return $tables
}

# the levels of every pin before the measured edge, and the stored value
proc tecapa::sequential::before {table edge} {
    set levels [dict get $table state]
    dict set levels [dict get $table pin] [expr {$edge eq "rise" ? 0 : 1}]
    return $levels
}

# the preamble of one transient: each pin's edges before the measured one, as {pin time edge}, the
# pins' levels at the DC solution, and the time the measured edge may start. A stored 0 comes from
# the DC solution with RESET_B low; a stored 1 from D high and one clock edge. The pins then move
# to their levels before the measured edge, D last, and the measured edge waits for the outputs on
# their loads (pF) as the combinational decks wait after an edge, and over 2 ns for a data edge
proc tecapa::sequential::preamble {bench table edge load} {
    variable first_edge
    variable edge_gap
    variable data_wait
    variable preamble_slew
    set roles [dict get $bench roles]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set levels [before $table $edge]
    set stored [dict get $levels IQ]
    set pin [dict get $table pin]
    if {![dict get $levels $clear]} {
        if {$stored != 0} {
            error "RESET_B low holds a stored 0 only"
        }
        return [dict create dc [dict remove $levels IQ] edges {} start $first_edge]
    }
    set dc [dict create $clear 0 $clock [dict get $levels $clock] $data [dict get $levels $data]]
    set edges [list [list $clear $first_edge rise]]
    set at $first_edge
    set captured ""
    set last_data ""
    if {$stored} {
        dict set dc $clock 0
        dict set dc $data 1
        set at [expr {$at + $edge_gap}]
        lappend edges [list $clock $at rise]
        set captured $at
        if {![dict get $levels $clock]} {
            set at [expr {$at + $edge_gap}]
            lappend edges [list $clock $at fall]
        }
        if {![dict get $levels $data]} {
            set at [expr {$at + $edge_gap}]
            lappend edges [list $data $at fall]
            set last_data $at
        }
    }
    set duration $preamble_slew
    set settle_wait $tecapa::deck::settle_time
    set start [expr {$at + $duration + $settle_wait}]

    # only the capture moves the outputs, and they settle on their loads
    if {$captured ne ""} {
        set loaded [expr {[dict get $table kind] eq "switching" ? $load : [dict get $bench smallest_load]}]
        set scale [dict get $tecapa::deck::settle_scale [dict get $bench corner]]
        set start [expr {max($start, $captured + $duration + $settle_wait + $tecapa::deck::settle_per_pf * $scale * $loaded)}]
    }
    if {$last_data ne ""} {
        set start [expr {max($start, $last_data + $duration + $data_wait)}]
    }
    return [dict create dc $dc edges $edges start $start]
}

# the stored value that a preamble leaves, by the cell's function and not by ngspice, so that a
# preamble that the rules above get wrong fails here before any deck is run
proc tecapa::sequential::check_preamble {bench table edge preamble} {
    set roles [dict get $bench roles]
    set levels [dict get $preamble dc]
    set stored [expr {[dict get $levels [dict get $roles clear]] ? "unknown" : 0}]
    foreach item [dict get $preamble edges] {
        lassign $item pin time direction
        if {$stored eq "unknown"} {
            error "the preamble moves $pin before the stored value is known"
        }
        set stored [next $roles $pin $direction [dict merge [dict remove $levels $pin] [list IQ $stored]]]
        dict set levels $pin [expr {$direction eq "rise" ? 1 : 0}]
    }
    set wanted [before $table $edge]
    if {$stored ne [dict get $wanted IQ]} {
        error "the preamble of [tecapa::bench::table_name $table] leaves $stored stored, not [dict get $wanted IQ]"
    }
    dict for {pin level} [dict remove $wanted IQ] {
        if {[dict get $levels $pin] != $level} {
            error "the preamble of [tecapa::bench::table_name $table] leaves $pin at [dict get $levels $pin], not $level"
        }
    }
}

# a preamble edge: a straight ramp over the preamble's slew, whose two corners are the only
# breakpoints that it adds; the shaped edge's 45 points cost a third of a transient's time points
# in a probe (doc/method.rst, Sequential cells)
proc tecapa::sequential::edge_points {bench start slew edge} {
    set vdd [dict get $bench vdd]
    set from [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0.0}]
    return [list [tecapa::deck::si $start] [tecapa::deck::si $from] [tecapa::deck::si [expr {$start + $slew}]] [tecapa::deck::si $to]]
}

# the measured edge's plan: tecapa::deck::plan moved to the preamble's start
proc tecapa::sequential::plan {bench kind slew load edge start} {
    set plan [tecapa::deck::plan $bench [expr {$kind eq "held" ? "held" : "switching"}] $slew $load $edge]
    set shift [expr {$start - [dict get $plan start]}]
    dict set plan start $start
    dict set plan stop [expr {[dict get $plan stop] + $shift}]
    return $plan
}

# values of one transient of a sequential deck
proc tecapa::sequential::transient_values {bench table slew load key edge} {
    variable preamble_slew
    variable hold_lead
    variable steps_after_start
    set kind [dict get $table kind]
    set preamble [preamble $bench $table $edge $load]
    check_preamble $bench $table $edge $preamble
    set start [dict get $preamble start]
    set plan [plan $bench $kind [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $edge $start]
    set stop [dict get $plan stop]
    set vdd [dict get $bench vdd]
    set pin [dict get $table pin]
    set values [dict create key $key tstop [tecapa::deck::si $stop] \
        start [tecapa::deck::si $start] end [tecapa::deck::si [expr {$stop - 1e-3 * ($stop - $start)}]] \
        last [tecapa::deck::si [expr {$start + [dict get $plan duration]}]]]
    lassign [tecapa::deck::window $bench $plan] from to
    dict set values from [tecapa::deck::si $from]
    dict set values to [tecapa::deck::si $to]
    dict set values split [tecapa::deck::si [lindex [tecapa::deck::segments $bench $plan] 0]]

    # every pin's source: its DC level, its preamble edges, and for the measured pin the edge
    foreach other [dict get $bench inputs] {
        set level [expr {$other eq $pin ? ($edge eq "rise" ? 0 : 1) : [dict get $preamble dc $other]}]
        if {$other eq $pin && [dict exists $preamble dc $pin]} {
            set level [dict get $preamble dc $pin]
        }
        set source [list 0 [tecapa::deck::si [expr {$level * $vdd}]]]
        foreach item [dict get $preamble edges] {
            lassign $item name time direction
            if {$name eq $other} {
                lappend source {*}[edge_points $bench $time $preamble_slew $direction]
            }
        }
        if {$other eq $pin} {
            lappend source {*}[lrange [tecapa::deck::ramp $bench $plan] 2 end]
        }
        dict set values source_$other $source
    }

    # the time step limit: a share of the time from the measured edge's start to the stop
    set factor [dict get $bench step_factor]
    dict set values tmax [tecapa::deck::si [expr {($stop - $start) / ($steps_after_start * $factor)}]]
    dict set values load [tecapa::deck::si [expr {$load * 1e-12}]]
    dict set values close [tecapa::deck::si [expr {$start - $hold_lead}]]
    dict set values judge [tecapa::deck::si [expr {$start - 2.0 * $hold_lead}]]
    if {$kind eq "switching"} {
        set output [dict get $table output]
        set thresholds [dict get $bench thresholds]
        set after [output_level $bench $output [next [dict get $bench roles] $pin $edge [dict get $table state]]]
        set direction [expr {$after ? "rise" : "fall"}]
        dict set values output_lower [tecapa::deck::si [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$direction] / 100.0}]]
        dict set values output_upper [tecapa::deck::si [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$direction] / 100.0}]]
        dict set values output_mid [tecapa::deck::si [expr {$vdd * [dict get $thresholds output_threshold_pct_$direction] / 100.0}]]
    }
    return $values
}

# the deck of one sequential table
proc tecapa::sequential::write_deck {bench table points dir} {
    set kind [dict get $table kind]
    set vdd [dict get $bench vdd]
    set pin [dict get $table pin]
    set outputs [lmap pair [dict get $bench outputs] {lindex $pair 0}]
    set sources {}
    foreach other [dict get $bench inputs] {
        lappend sources "[expr {$other eq $pin ? "vin" : "vside_$other"}] $other 0 pwl(0 0 1 0)"
    }
    set loads {}
    set holds {}
    set smallest [tecapa::deck::si [expr {[dict get $bench smallest_load] * 1e-12}]]
    foreach output $outputs {
        if {$kind eq "switching" && $output eq [dict get $table output]} {
            lappend loads "cload_$output $output 0 1f"
        } else {
            lappend loads "cload_$output $output 0 $smallest"
        }
        if {$kind eq "held"} {
            set edge [dict get $table edge]
            set level [output_level $bench $output [dict get $table state IQ]]
            lappend holds "vhold_$output hold_$output 0 [expr {$level ? $vdd : 0}]" \
                "shold_$output $output hold_$output hold_close 0 tecapa_hold"
        }
    }
    if {$kind eq "held"} {
        lappend holds "vclose hold_close 0 pwl(0 0 1 0)" ".model tecapa_hold sw vt=0.5 vh=0 ron=1e-3 roff=1e12"
    }
    set measured [expr {$kind eq "switching" ? [dict get $table output] : [lindex $outputs 0]}]
    set values [dict create section [dict get $bench section] temp [dict get $bench temp] vdd $vdd \
        sources [join $sources \n] ports [join [dict get $bench ports]] cell [dict get $bench cell] \
        loads [join $loads \n] holds [join $holds \n] measured $measured \
        first [lindex $outputs 0] second [lindex $outputs 1] step_limit $tecapa::deck::step_limit]
    set blocks {}
    set index 0
    foreach point $points {
        lassign $point slew load
        foreach edge [tecapa::bench::edges $table] {
            set block [transient_values $bench $table $slew $load p$index.$edge $edge]
            set alters {}
            foreach other [dict get $bench inputs] {
                set name [expr {$other eq $pin ? "vin" : "vside_$other"}]
                lappend alters "alter @$name\[pwl\] = \[ [dict get $block source_$other] \]"
            }
            dict set block alters [join $alters \n]
            if {$kind eq "switching"} {
                dict set block load_alter "alter cload_$measured = [dict get $block load]"
            } else {
                dict set block load_alter "* no load index in this deck"
            }
            if {$kind eq "held"} {
                dict set block close_alter "alter @vclose\[pwl\] = \[ 0 0 [dict get $block judge] 0 [dict get $block close] 1 \]"
            } else {
                dict set block close_alter "* no held outputs in this deck"
            }
            lappend blocks $block
        }
        incr index
    }
    tecapa::deck::write $dir [tecapa::deck::fill [tecapa::deck::template sequential_$kind] $values $blocks] \
        [dict get $bench netlist]
    return $dir
}

# names that a sequential deck prints for each transient
proc tecapa::sequential::names {table count} {
    set names {q q1 q2 qpre qtail qpost qall before_first before_second after_first after_second steps}
    switch -- [dict get $table kind] {
        switching { lappend names mid lower upper }
        held { set names {q q1 q2 before_first before_second steps} }
    }
    set expected {}
    for {set index 0} {$index < $count} {incr index} {
        foreach edge [tecapa::bench::edges $table] {
            foreach name $names {
                lappend expected p$index.$edge.$name
            }
        }
    }
    return $expected
}

proc tecapa::sequential::read_deck {bench table points dir} {
    set raw [tecapa::measure::read_results [file join $dir ngspice.log] [names $table [llength $points]]]
    set results {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set entry [dict create]
        foreach edge [tecapa::bench::edges $table] {
            set entry [dict merge $entry [read_edge $bench $table $raw p$index.$edge $slew $load $edge $dir]]
        }
        dict set results [list $slew $load] $entry
        incr index
    }
    return $results
}

# one transient: both outputs at the rails of the stored value before the measured edge, and of
# the next stored value at its end; the window's charge, its halves and its parts; the delay and
# slew of the measured output
proc tecapa::sequential::read_edge {bench table raw key slew load edge dir} {
    set kind [dict get $table kind]
    set vdd [dict get $bench vdd]
    tecapa::measure::check_steps [dict get $raw $key.steps] $dir
    set preamble [preamble $bench $table $edge $load]
    set plan [plan $bench $kind [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $edge [dict get $preamble start]]
    set state [dict get $table state]
    set stored [dict get $state IQ]
    set after [next [dict get $bench roles] [dict get $table pin] $edge $state]
    set outputs [lmap pair [dict get $bench outputs] {lindex $pair 0}]
    set where "$edge edge at slew $slew, load $load"
    foreach output $outputs position {first second} {
        tecapa::measure::check_rail [dict get $raw $key.before_$position] [output_level $bench $output $stored] $vdd \
            "$output after the preamble, before the $where" $dir
        if {$kind ne "held"} {
            tecapa::measure::check_rail [dict get $raw $key.after_$position] [output_level $bench $output $after] $vdd \
                "$output at the end of the $where" $dir
        }
    }
    lassign [tecapa::deck::window $bench $plan] from to swing
    set values [list $edge [tecapa::measure::charge_to_ff [dict get $raw $key.q] $swing]]
    lassign [tecapa::deck::segments $bench $plan] - first second
    lappend values ${edge}_1 [tecapa::measure::charge_to_ff [dict get $raw $key.q1] $first] \
        ${edge}_2 [tecapa::measure::charge_to_ff [dict get $raw $key.q2] $second]
    if {$kind ne "held"} {
        lappend values {*}[tecapa::measure::charge_split $raw $key $vdd $edge "$dir: the $where"]
    }
    if {$kind eq "switching"} {
        set threshold [dict get $bench thresholds input_threshold_pct_$edge]
        set input [tecapa::deck::crossing $plan [expr {$threshold / 100.0}]]
        set measured [expr {abs([dict get $raw $key.upper] - [dict get $raw $key.lower])}]
        lappend values delay_$edge [expr {([dict get $raw $key.mid] - $input) * 1e9}] \
            slew_$edge [expr {$measured / [dict get $bench derate] * 1e9}]
    }
    return $values
}

# rows of the arcs file for one point of a switching table
proc tecapa::sequential::timing_rows {bench table slew load values} {
    set rows {}
    set state [dict get $table state]
    foreach edge [tecapa::bench::edges $table] {
        set after [output_level $bench [dict get $table output] [next [dict get $bench roles] [dict get $table pin] $edge $state]]
        lappend rows [join [list [dict get $table pin] $edge [dict get $table output] [expr {$after ? "rise" : "fall"}] \
            [tecapa::logic::state_label $state] $slew $load [format %.6g [dict get $values delay_$edge]] \
            [format %.6g [dict get $values slew_$edge]]] ,]
    }
    return $rows
}

# measured arc rows
proc tecapa::sequential::read {path} {
    variable header
    set rows {}
    foreach fields [tecapa::model::read_rows $path $header "sequential timing model"] {
        lassign $fields pin input output output_edge state slew load delay output_slew
        set numbers [list $slew $load $delay $output_slew]
        if {$input ni {rise fall} || $output_edge ni {rise fall} || [catch {tecapa::logic::label_state $state}]
                || [llength [lmap n $numbers {if {[tecapa::measure::finite $n]} continue; set n}]] > 0
                || $slew <= 0 || $load <= 0 || $output_slew <= 0 || $delay <= 0} {
            error "$path: garbled row '[join $fields ,]'"
        }
        lappend rows [dict create pin $pin input_edge $input output $output output_edge $output_edge state $state \
            slew $slew load $load delay $delay output_slew $output_slew]
    }
    return $rows
}

# the Liberty arcs of the flip-flop: rising_edge of the clock on each output, with cell_rise from the
# stored 0 and cell_fall from the stored 1; clear on the output that falls and preset on the one
# that rises as RESET_B falls, one for each clock level under its when
proc tecapa::sequential::arcs {cell rows} {
    set info [tecapa::kit::cell $cell]
    set roles [roles $info]
    set clock [dict get $roles clock]
    set clear [dict get $roles clear]
    set arcs {}
    foreach pair [dict get $roles outputs] {
        lassign $pair output state
        set selected [lmap row $rows {
            if {[dict get $row pin] ne $clock || [dict get $row output] ne $output} continue
            set row
        }]
        lappend arcs [dict create pin $clock output $output type rising_edge sense non_unate when "" sdf_cond "" \
            tables [arc_tables $selected "rising_edge of $output" {rise fall}]]
        foreach level {0 1} {
            set selected [lmap row $rows {
                if {[dict get $row pin] ne $clear || [dict get $row output] ne $output
                    || [dict get [tecapa::logic::label_state [dict get $row state]] $clock] != $level} continue
                set row
            }]
            set edge [expr {$state eq "IQ" ? "fall" : "rise"}]
            lappend arcs [dict create pin $clear output $output type [expr {$state eq "IQ" ? "clear" : "preset"}] \
                sense [expr {$state eq "IQ" ? "positive_unate" : "negative_unate"}] \
                when [expr {$level ? $clock : "!$clock"}] sdf_cond "$clock == 1'b$level" \
                tables [arc_tables $selected "reset of $output with $clock at $level" [list $edge] slowest]]
        }
    }
    return $arcs
}

# the tables of one arc from its rows. A rising_edge arc has one side state for each output
# edge. A reset arc has one for each data level on a shared grid, and its `when` names the clock
# alone, so at each point it takes the delay of the slower state and that state's slew
proc tecapa::sequential::arc_tables {rows what edges {states one}} {
    set tables [dict create]
    foreach edge $edges {
        set by_state [dict create]
        foreach row $rows {
            if {[dict get $row output_edge] eq $edge} {
                dict set by_state [dict get $row state] [list [dict get $row slew] [dict get $row load]] $row
            }
        }
        set count [dict size $by_state]
        if {$count == 0 || ($states eq "one" && $count != 1)} {
            error "$what: the output $edge comes from $count side states, not one"
        }
        set points [lsort -unique [concat {*}[lmap state [dict keys $by_state] {dict keys [dict get $by_state $state]}]]]
        set delays [dict create]
        set slews [dict create]
        foreach point $points {
            set slowest ""
            dict for {state table} $by_state {
                if {![dict exists $table $point]} {
                    error "$what: side state $state has no run at slew [lindex $point 0], load [lindex $point 1]"
                }
                set row [dict get $table $point]
                if {$slowest eq "" || [dict get $row delay] > [dict get $slowest delay]} {
                    set slowest $row
                }
            }
            dict set delays $point [dict get $slowest delay]
            dict set slews $point [dict get $slowest output_slew]
        }
        foreach {name table} [list cell_$edge $delays ${edge}_transition $slews] {
            tecapa::timing::full_grid $table "$name of $what"
            dict set tables $name $table
        }
    }
    if {[dict size $tables] == 0} {
        error "$what has no rows"
    }
    return $tables
}

# a bench of a sequential cell; benches written by hand for the combinational method have no kind
proc tecapa::sequential::bench_is {bench} {
    return [expr {[dict exists $bench kind] && [dict get $bench kind] eq "ff"}]
}
