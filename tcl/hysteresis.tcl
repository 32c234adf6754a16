namespace eval tecapa::hysteresis {
    # the input moves by at most 0.2 mV/ns, so that a decision lag of 10 ns costs at most 2 mV
    variable rate_limit 0.2
    variable ramp_time 20e-6
    variable wait 1e-6
    variable steps_per_ramp 10000
    variable load_cell tecapa_schmitt_1
    variable waveform_file loop.txt
    variable header {cell corner vdd ramp_ns rate_mv_per_ns vh vl}
    variable loop_header {edge input_v output_v}
    # loop steps per vdd
    variable loop_steps 400
}

# input rate in mV/ns
proc tecapa::hysteresis::rate {vdd ramp_time} {
    return [expr {$vdd / $ramp_time * 1e-6}]
}

proc tecapa::hysteresis::plan {vdd ramp_time edge} {
    variable rate_limit
    variable wait
    variable steps_per_ramp
    if {![tecapa::measure::finite $vdd] || $vdd <= 0 || ![tecapa::measure::finite $ramp_time] || $ramp_time <= 0} {
        error "no ramp of [list $vdd] V in [list $ramp_time] s"
    }
    set rate [rate $vdd $ramp_time]
    if {$rate > $rate_limit} {
        error [format "a ramp of %.4g V in %.6g ns moves %.5f mV/ns, faster than %.1f mV/ns" \
            $vdd [expr {$ramp_time * 1e9}] $rate $rate_limit]
    }
    if {$edge ni {rise fall}} {
        error "no edge called '$edge'"
    }
    set v0 [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set v1 [expr {$vdd - $v0}]
    set from $wait
    set to [expr {$wait + $ramp_time}]
    set stop [expr {$to + $wait}]
    return [dict create edge $edge vdd $vdd rate $rate from $from to $to stop $stop settled [expr {$to + 0.5 * $wait}] \
        step [expr {$ramp_time / $steps_per_ramp}] ramp [list 0 $v0 $from $v0 $to $v1 $stop $v1]]
}

# a cell's netlist with the load cell beside it
proc tecapa::hysteresis::netlist {cell} {
    variable load_cell
    set text [tecapa::kit::own_netlist $cell]
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$load_cell\\s" $text]} {
        append text [tecapa::kit::own_netlist $load_cell]
    }
    return $text
}

proc tecapa::hysteresis::write_deck {cell corner plan dir {netlist ""}} {
    variable waveform_file
    set conditions [tecapa::kit::corner $corner]
    set info [tecapa::kit::cell $cell]
    set ports [dict get [tecapa::kit::subckt $cell] ports]
    if {$netlist eq ""} {
        set netlist [netlist $cell]
    }
    set si tecapa::deck::si
    set values [dict create section [dict get $conditions section] temp [dict get $conditions temp] \
        vdd [dict get $plan vdd] pin [lindex [dict get $info inputs] 0] output [dict get $info output] \
        cell $cell ports [join $ports] ramp [join [lmap value [dict get $plan ramp] {$si $value}]] \
        step_limit $tecapa::deck::step_limit tstep [$si [dict get $plan step]] tmax [$si [dict get $plan step]] \
        tstop [$si [dict get $plan stop]] from [$si [dict get $plan from]] to [$si [dict get $plan to]] \
        settled [$si [dict get $plan settled]] waveform $waveform_file \
        level [$si [expr {[dict get $plan vdd] / 2.0}]]]
    return [tecapa::deck::write $dir [tecapa::deck::substitute [tecapa::deck::template hysteresis] $values] $netlist]
}

# the threshold of one ramp; the output leaves its rail within the ramp and has reached the other
# rail half a wait after it
proc tecapa::hysteresis::extract {results plan before_level origin} {
    set vdd [dict get $plan vdd]
    tecapa::measure::check_steps [dict get $results steps] $origin
    tecapa::measure::check_rail [dict get $results before] $before_level $vdd "at the start of the ramp" $origin
    tecapa::measure::check_rail [dict get $results after] [expr {!$before_level}] $vdd "after the ramp" $origin
    set crossing [dict get $results crossing]
    if {$crossing < [dict get $plan from] || $crossing > [dict get $plan to]} {
        error [format "%s: the output crosses at %.6g us, outside the ramp from %.6g to %.6g us" $origin \
            [expr {$crossing * 1e6}] [expr {[dict get $plan from] * 1e6}] [expr {[dict get $plan to] * 1e6}]]
    }
    set threshold [dict get $results threshold]
    if {$threshold <= 0 || $threshold >= $vdd} {
        error "$origin: threshold $threshold V lies outside the rails"
    }
    return $threshold
}

proc tecapa::hysteresis::judge_pair {vh vl origin} {
    if {$vh <= $vl} {
        error [format "%s: V_H %.4f V is not above V_L %.4f V" $origin $vh $vl]
    }
    return [list $vh $vl]
}

# input and output of one run as wrdata writes them: time, input and output under a line of
# their names
proc tecapa::hysteresis::read_waveform {path pin output} {
    if {![file exists $path]} {
        error "no waveform: $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    set names [list time v($pin) v($output)]
    set first [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $first] ne [string tolower $names]} {
        error "$path: header '$first' is not '$names'"
    }
    set samples {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path: [llength $values] columns in '[string trim $line]', not [llength $names]"
        }
        foreach value $values {
            if {![tecapa::measure::finite $value]} {
                error "$path: '$value' is not a number"
            }
        }
        lappend samples [lrange $values 1 2]
    }
    if {[llength $samples] == 0} {
        error "$path holds no samples"
    }
    return $samples
}

# the first and last sample and each one where the input or the output has moved by a loop
# step from the last one kept
proc tecapa::hysteresis::thin {samples vdd} {
    variable loop_steps
    set step [expr {$vdd / $loop_steps}]
    set kept [list [lindex $samples 0]]
    lassign [lindex $samples 0] last_input last_output
    foreach sample [lrange $samples 1 end-1] {
        lassign $sample input output
        if {abs($input - $last_input) >= $step || abs($output - $last_output) >= $step} {
            lappend kept $sample
            lassign $sample last_input last_output
        }
    }
    if {[llength $samples] > 1} {
        lappend kept [lindex $samples end]
    }
    return $kept
}

# both ramps of each cell at one corner
proc tecapa::hysteresis::measure {cells corner build jobs} {
    variable ramp_time
    variable waveform_file
    set vdd [dict get [tecapa::kit::corner $corner] vdd]
    set dirs {}
    set plans [dict create]
    foreach cell $cells {
        foreach edge {rise fall} {
            set plan [plan $vdd $ramp_time $edge]
            set dir [tecapa::layout::path $build run $corner $cell hysteresis_$edge]
            write_deck $cell $corner $plan $dir
            dict set plans $cell $edge $plan
            lappend dirs $dir
        }
    }
    set runs [tecapa::pool::run $dirs $jobs "hysteresis $corner "]
    set found [dict create]
    foreach cell $cells {
        set info [tecapa::kit::cell $cell]
        if {[catch {
            foreach edge {rise fall} {
                set dir [tecapa::layout::path $build run $corner $cell hysteresis_$edge]
                if {[dict get $runs $dir status] ne "ok"} {
                    error "$dir: [dict get $runs $dir status]"
                }
                set results [tecapa::measure::read_results [file join $dir ngspice.log] {crossing threshold before after steps}]
                set before [tecapa::logic::output_level [dict get $info function] [dict get $info inputs] \
                    [lindex [dict get $info inputs] 0] {} [expr {$edge eq "rise" ? 0 : 1}]]
                set value($edge) [extract $results [dict get $plans $cell $edge] $before $dir]
            }
            judge_pair $value(rise) $value(fall) "$cell at $corner"

            foreach edge {rise fall} {
                set dir [tecapa::layout::path $build run $corner $cell hysteresis_$edge]
                set samples [read_waveform [file join $dir $waveform_file] [lindex [dict get $info inputs] 0] \
                    [dict get $info output]]
                set loop($edge) [thin $samples $vdd]
            }
        } message]} {
            dict set found $cell [dict create error $message]
            continue
        }
        dict set found $cell [dict create error "" vh $value(rise) vl $value(fall) \
            rate [dict get $plans $cell rise rate] ramp_ns [expr {$ramp_time * 1e9}] \
            loop_rise $loop(rise) loop_fall $loop(fall)]
    }
    return $found
}

proc tecapa::hysteresis::write {path cell corner vdd entry} {
    variable header
    set row [list $cell $corner $vdd [format %.6g [dict get $entry ramp_ns]] [format %.6g [dict get $entry rate]] \
        [format %.6f [dict get $entry vh]] [format %.6f [dict get $entry vl]]]
    tecapa::model::write_lines $path [list [join $header ,] [join $row ,]]
}

# the thresholds file of one cell and corner; anything but one whole row fails
proc tecapa::hysteresis::read {path cell corner} {
    variable header
    if {![file exists $path]} {
        error "no thresholds: $path"
    }
    set lines [split [string trim [tecapa::kit::read_file $path]] \n]
    if {[llength $lines] != 2 || [lindex $lines 0] ne [join $header ,]} {
        error "$path: not one row under the header [join $header ,]"
    }
    set values [split [lindex $lines 1] ,]
    if {[llength $values] != [llength $header]} {
        error "$path: [llength $values] values for [llength $header] columns"
    }
    set row [dict create]
    foreach name $header value $values {
        if {$name ni {cell corner} && ![tecapa::measure::finite $value]} {
            error "$path: $name is '$value', not a number"
        }
        dict set row $name $value
    }
    if {[dict get $row cell] ne $cell || [dict get $row corner] ne $corner} {
        error "$path: holds [dict get $row cell] at [dict get $row corner], not $cell at $corner"
    }
    return $row
}

proc tecapa::hysteresis::write_loop {path entry} {
    variable loop_header
    set lines [list [join $loop_header ,]]
    foreach edge {rise fall} {
        foreach point [dict get $entry loop_$edge] {
            lappend lines [format %s,%.6g,%.6g $edge {*}$point]
        }
    }
    tecapa::model::write_lines $path $lines
}

# the loop of one cell and corner as {rise {{input output} ...} fall {...}}
proc tecapa::hysteresis::read_loop {path cell corner} {
    variable loop_header
    set loop [dict create rise {} fall {}]
    foreach fields [tecapa::model::read_rows $path $loop_header "loop of $cell at $corner"] {
        lassign $fields edge input output
        if {$edge ni {rise fall} || ![tecapa::measure::finite $input] || ![tecapa::measure::finite $output]} {
            error "$path: garbled row '[join $fields ,]'"
        }
        dict lappend loop $edge [list $input $output]
    }
    foreach edge {rise fall} {
        if {[llength [dict get $loop $edge]] == 0} {
            error "$path: no $edge rows"
        }
    }
    return $loop
}

proc tecapa::hysteresis::run {options} {
    set build [dict get $options build]
    set status 0
    foreach corner [dict get $options corners] {
        set vdd [dict get [tecapa::kit::corner $corner] vdd]
        set found [measure [dict get $options cells] $corner $build [dict get $options jobs]]
        dict for {cell entry} $found {
            set path [tecapa::layout::path $build thresholds $corner $cell]
            set loop_path [tecapa::layout::path $build loop $corner $cell]
            file delete $path $loop_path
            if {[dict get $entry error] ne ""} {
                puts "$corner $cell: no thresholds: [dict get $entry error]"
                set status 1
                continue
            }
            write $path $cell $corner $vdd $entry
            write_loop $loop_path $entry
            puts [format "%s %s: V_H %.4f V, V_L %.4f V, width %.1f mV, ramp %.4f mV/ns" $corner $cell \
                [dict get $entry vh] [dict get $entry vl] [expr {1000 * ([dict get $entry vh] - [dict get $entry vl])}] \
                [dict get $entry rate]]
        }
    }
    return $status
}
