namespace eval tecapa::shape {
    # the stage whose output is the library's input edge: a sg13g2_inv_1 driven by a
    # sg13g2_inv_1, at the typical corner. Its load is the input capacitance of four sg13g2_inv_1
    # (3.3 fF each in the project's Liberty at tt) as a capacitor, as the delay tables are loaded.
    # Four real inverters kick the output back near two thirds of its swing as they switch, and
    # an edge with that plateau made every timed path of the adder slow by up to 15.7 % under
    # maximum analysis (doc/design_review.rst, C11)
    variable corner tt
    variable fanout 4
    variable receiver_capacitance 3.3e-15
    variable driver_slew 0.1e-9
    variable lead 0.1e-9
    variable stop 3e-9
    variable step 0.25e-12

    # the output first dips below its start, where the input couples through the stage, and never
    # quite reaches the rail, so the table runs between these shares of the swing and is rescaled
    # to run from 0 to 1
    variable lowest 0.001
    variable highest 0.999

    # shares of the rescaled swing that the table holds; 0.2 and 0.8 set its time unit
    variable shares {
        0 0.002 0.005 0.01 0.02 0.035 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.35 0.4 0.45
        0.5 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.92 0.94
        0.95 0.96 0.97 0.98 0.985 0.99 0.995 0.998 1
    }
    variable header {time share}
    variable table_cache [dict create]
}

proc tecapa::shape::table_path {} {
    return [file join [tecapa::kit::project_root] decks input_edge.csv]
}

# run folder of one corner's stage
proc tecapa::shape::write_deck {corner dir} {
    variable fanout
    variable receiver_capacitance
    variable driver_slew
    variable lead
    variable stop
    variable step
    set conditions [tecapa::kit::corner $corner]
    set vdd [dict get $conditions vdd]
    set subckt [tecapa::kit::subckt sg13g2_inv_1]
    set ports [dict get $subckt ports]
    if {[lsort $ports] ne [lsort {Y A VDD VSS}]} {
        error "sg13g2_inv_1 has the ports {$ports}, not Y, A, VDD and VSS"
    }
    set connect [list VDD VDD VSS VSS]
    set full [expr {$driver_slew / 0.6}]
    set si tecapa::deck::si
    set values [dict create section [dict get $conditions section] temp [dict get $conditions temp] vdd $vdd \
        ramp "0 0 [$si $lead] 0 [$si [expr {$lead + $full}]] $vdd" \
        driver [string map [dict merge $connect {Y drive A in}] $ports] \
        stage [string map [dict merge $connect {Y out A drive}] $ports] \
        load [$si [expr {$fanout * $receiver_capacitance}]] step_limit $tecapa::deck::step_limit step [$si $step] stop [$si $stop]]
    return [tecapa::deck::write $dir [tecapa::deck::substitute [tecapa::deck::template shape] $values] \
        [dict get $subckt text]]
}

# times and voltages as wrdata writes them
proc tecapa::shape::read_wave {path} {
    if {![file exists $path]} {
        error "no waveform $path"
    }
    set times {}
    set values {}
    set number 0
    foreach line [split [tecapa::kit::read_file $path] \n] {
        incr number
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        lassign $words time value
        if {[llength $words] != 2 || ![tecapa::measure::finite $time] || ![tecapa::measure::finite $value]} {
            error "$path:$number: not a time and a voltage: $line"
        }
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "$path:$number: time $time does not follow [lindex $times end]"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "$path holds [llength $times] samples"
    }
    return [list $times $values]
}

# the last instant a rising waveform passes a level, which lies after any dip at its start
proc tecapa::shape::last_crossing {times values level} {
    for {set k [expr {[llength $values] - 1}]} {$k > 0} {incr k -1} {
        set high [lindex $values $k]
        set low [lindex $values [expr {$k - 1}]]
        if {$low < $level && $high >= $level} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            return [expr {$t0 + ($level - $low) * ($t1 - $t0) / ($high - $low)}]
        }
    }
    error "the waveform never rises through [format %.6g $level]"
}

# the normalised edge of a rising output: time in units of the rescaled 20 to 80 % time, from the
# rescaled 20 % crossing, against the rescaled share of the swing
proc tecapa::shape::normalise {times values vdd} {
    variable lowest
    variable highest
    variable shares
    set instants {}
    foreach share $shares {
        set raw [expr {$lowest + $share * ($highest - $lowest)}]
        lappend instants [last_crossing $times $values [expr {$raw * $vdd}]]
    }
    set t20 [lindex $instants [lsearch -exact -real $shares 0.2]]
    set t80 [lindex $instants [lsearch -exact -real $shares 0.8]]
    set points {}
    foreach share $shares instant $instants {
        lappend points [expr {($instant - $t20) / ($t80 - $t20)}] $share
    }
    return [list $points [expr {$t80 - $t20}]]
}

proc tecapa::shape::table_text {points corner unit} {
    variable header
    variable lowest
    variable highest
    set lines [list [format "# Generated by bin/tecapa shape from decks/shape.sp at %s. The output of sg13g2_inv_1\
        loaded by the input capacitance of four sg13g2_inv_1, between %.1f %% and %.1f %% of its swing rescaled to run from 0 to 1; time in units of\
        its 20 to 80 %% time (%.2f ps) from its 20 %% crossing." $corner [expr {100 * $lowest}] [expr {100 * $highest}] \
        [expr {$unit * 1e12}]] [join $header ,]]
    foreach {time share} $points {
        lappend lines [format %.6f,%s $time $share]
    }
    return "[join $lines \n]\n"
}

# the committed table as a flat list of time and share; it rises strictly in both, runs from share
# 0 to share 1 and crosses 0.2 at time 0 and 0.8 at time 1
proc tecapa::shape::read_table {path} {
    variable header
    if {![file exists $path]} {
        error "no input edge table $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    if {![string match "# Generated by *" [lindex $lines 0]] || [lindex $lines 1] ne [join $header ,]} {
        error "$path does not begin with the generator's line and the header [join $header ,]"
    }
    set points {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        lassign $fields time share
        if {[llength $fields] != 2 || ![tecapa::measure::finite $time] || ![tecapa::measure::finite $share]} {
            error "$path:$number: not a time and a share: $line"
        }
        if {[llength $points] > 0 && ($time <= [lindex $points end-1] || $share <= [lindex $points end])} {
            error "$path:$number: time and share must both rise"
        }
        lappend points $time $share
    }
    if {[llength $points] < 6 || [lindex $points 1] != 0 || [lindex $points end] != 1} {
        error "$path does not run from share 0 to share 1"
    }
    foreach {share time} {0.2 0.0 0.8 1.0} {
        if {abs([time_at $points $share] - $time) > 1e-6} {
            error "$path crosses share $share at [time_at $points $share], not at $time"
        }
    }
    return $points
}

# the committed table, read once
proc tecapa::shape::table {} {
    variable table_cache
    set path [table_path]
    if {![dict exists $table_cache $path]} {
        dict set table_cache $path [read_table $path]
    }
    return [dict get $table_cache $path]
}

# the time at which the edge reaches a share of its swing
proc tecapa::shape::time_at {points share} {
    if {$share < [lindex $points 1] || $share > [lindex $points end]} {
        error "share $share lies outside the input edge"
    }
    foreach {t0 s0} [lrange $points 0 end-2] {t1 s1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$share <= $s1} {
            return [expr {$t0 + ($share - $s0) * ($t1 - $t0) / ($s1 - $s0)}]
        }
    }
    return [lindex $points end-1]
}

# the stage at each corner; the table comes from the typical one, the others are compared with it
proc tecapa::shape::run {options} {
    variable corner
    variable shares
    set build [dict get $options build]
    set corners $tecapa::kit::built_corners
    set dirs [dict create]
    foreach name $corners {
        dict set dirs $name [write_deck $name [file join $build run shape $name]]
    }
    set runs [tecapa::pool::run [dict values $dirs] [dict get $options jobs] "shape "]
    set normalised [dict create]
    foreach name $corners {
        set dir [dict get $dirs $name]
        if {[dict get $runs $dir status] ne "ok"} {
            error "$dir: [dict get $runs $dir status]"
        }
        set raw [tecapa::measure::read_results [file join $dir ngspice.log] {shape.steps}]
        tecapa::measure::check_steps [dict get $raw shape.steps] $dir
        lassign [read_wave [file join $dir out.txt]] times values
        dict set normalised $name [normalise $times $values [dict get [tecapa::kit::corner $name] vdd]]
    }
    lassign [dict get $normalised $corner] points unit
    set path [table_path]
    set f [open $path w]
    fconfigure $f -translation lf
    puts -nonewline $f [table_text $points $corner $unit]
    close $f
    puts [format "shape: wrote %s from %s, 20 to 80 %% time %.2f ps" $path $corner [expr {$unit * 1e12}]]
    foreach name $corners {
        if {$name eq $corner} {
            continue
        }
        lassign [dict get $normalised $name] other other_unit
        set worst 0.0
        set where ""
        foreach {time share} $points {other_time -} $other {
            if {abs($other_time - $time) > $worst} {
                set worst [expr {abs($other_time - $time)}]
                set where $share
            }
        }
        puts [format "shape: %s against %s, 20 to 80 %% time %.2f ps, largest difference %.4f units at share %s" \
            $name $corner [expr {$other_unit * 1e12}] $worst $where]
    }
    return 0
}
