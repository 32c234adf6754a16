namespace eval tecapa::datasheet {
    variable generator "bin/tecapa plots from build/, copied to liberty/datasheet by make samples"
}

proc tecapa::datasheet::fixed {value} {
    return [format %.3f $value]
}

proc tecapa::datasheet::span {ends} {
    lassign $ends low high
    return "[fixed $low] to [fixed $high]"
}

# the mean of the Miller part at the given slews and loads of the kit's index, by pin and edge
proc tecapa::datasheet::miller_parts {rows kit_slews kit_loads} {
    set sums [dict create]
    foreach row [tecapa::model::miller_rows $rows] {
        set slew [dict get $row slew]
        set load [dict get $row load]
        if {[lsearch -real $kit_slews $slew] < 0 || [lsearch -real $kit_loads $load] < 0} {
            continue
        }
        dict lappend sums [list [dict get $row pin] [dict get $row edge]] [dict get $row miller]
    }
    set result [dict create]
    dict for {key values} $sums {
        dict set result $key [tecapa::model::mean $values]
    }
    return $result
}

# pin attributes of the written Liberty beyond the capacitances
proc tecapa::datasheet::attributes {text cell body} {
    set own [tecapa::kit::own_attributes $body]
    set found {}
    if {[regexp -line {^\s*function\s*:\s*"([^"]*)"\s*;} $own -> function]} {
        lappend found "function $function"
    }
    if {[regexp -line {^\s*three_state\s*:\s*"([^"]*)"\s*;} $own -> condition]} {
        lappend found "three_state $condition"
    }
    if {[regexp -line {^\s*hysteresis\s*:\s*true\s*;} $own]} {
        lappend found "hysteresis"
    }
    if {[regexp -line {^\s*clock\s*:\s*true\s*;} $own]} {
        lappend found "clock"
    }
    if {[regexp -line {^\s*input_voltage\s*:\s*(\w+)\s*;} $own -> name]} {
        set groups [dict create {*}[tecapa::kit::groups $text input_voltage]]
        if {![dict exists $groups $name]} {
            error "the Liberty of $cell names input_voltage $name, which it does not define"
        }
        foreach key {vil vih} {
            if {![regexp -line "^\\s*$key\\s*:\\s*(\\S+)\\s*;" [dict get $groups $name] -> $key]} {
                error "the input_voltage $name of $cell has no $key"
            }
        }
        lappend found "vil $vil V, vih $vih V"
    }
    return [join $found {, }]
}

# halves: the receiver rows of the cell, whose segment means stand beside each edge's value
proc tecapa::datasheet::pin_lines {build corner cell rows halves kit_slews kit_loads} {
    set lib [tecapa::layout::path $build lib $corner $cell]
    set text [tecapa::kit::read_file $lib]
    set pins [tecapa::liberty::read_pins $lib]
    set miller [miller_parts $rows $kit_slews $kit_loads]
    set figures [tecapa::model::liberty_figures $rows $kit_slews $kit_loads]
    set bodies [tecapa::kit::groups [tecapa::kit::cell_group $text $cell $lib] pin]
    set lines [list "| pin | direction | capacitance | rise | rise segment 1 / 2 | rise range | fall | fall segment 1 / 2 | fall range | Miller part rise / fall | attributes |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach {pin body} $bodies {
        if {![regexp -line {^\s*direction\s*:\s*(\w+)\s*;} $body -> direction]} {
            error "$lib: pin $pin has no direction"
        }
        set cells [list $pin $direction]
        if {[dict exists $pins $pin capacitance]} {
            lappend cells [fixed [dict get $pins $pin capacitance]]
            foreach edge {rise fall} {
                foreach name [list ${edge}_capacitance ${edge}_range] {
                    if {![dict exists $pins $pin $name]} {
                        error "$lib: pin $pin has capacitance but no $name"
                    }
                }
                if {![dict exists $figures $pin]} {
                    error "$lib: pin $pin has capacitance but the measured tables of $cell at $corner have no rows of it"
                }
                set segments [tecapa::report::segments $rows $halves $pin $edge [dict get $figures $pin ${edge}_origin] $kit_slews $kit_loads]
                lappend cells [fixed [dict get $pins $pin ${edge}_capacitance]] [join [lmap value $segments {fixed $value}] " / "] \
                    [span [dict get $pins $pin ${edge}_range]]
            }
            set parts {}
            foreach edge {rise fall} {
                if {[dict exists $miller [list $pin $edge]]} {
                    lappend parts [fixed [dict get $miller [list $pin $edge]]]
                } else {
                    lappend parts none
                }
            }
            lappend cells [join $parts " / "]
        } else {
            lappend cells "" "" "" "" "" "" "" ""
        }
        lappend cells [attributes $text $cell $body]
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# the table entry at a point of its index, or the value of a scalar table
proc tecapa::datasheet::entry {table slew load what} {
    lassign $table slews loads values
    if {[llength $slews] == 0 && [llength $loads] == 0} {
        return [lindex $values 0 0]
    }
    set row [lsearch -exact [lmap s $slews {expr {abs($s - $slew) <= 1e-9 * $slew}}] 1]
    set column [lsearch -exact [lmap l $loads {expr {abs($l - $load) <= 1e-9 * $load}}] 1]
    if {$row < 0 || $column < 0} {
        error "$what has no entry at slew $slew ns, load $load pF"
    }
    return [lindex $values $row $column]
}

proc tecapa::datasheet::timing_lines {build corner cell slew load} {
    set lib [tecapa::layout::path $build lib $corner $cell]
    set lines [list "| arc | timing type | when | cell_rise | rise_transition | cell_fall | fall_transition |" \
        "| --- | --- | --- | --- | --- | --- | --- |"]
    foreach arc [tecapa::specify::liberty_arcs [tecapa::kit::read_file $lib] $cell $lib] {
        lassign $arc input output condition tables when type
        set cells [list "$input to $output" $type [expr {$when eq "" ? "always" : $when}]]
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $tables $name]} {
                lappend cells [format %.4f [entry [dict get $tables $name] $slew $load "$lib $name of $input to $output"]]
            } else {
                lappend cells none
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc tecapa::datasheet::check_lines {build corner cell} {
    set lines [list "| check | verdict | worst figure | where |" "| --- | --- | --- | --- |"]
    dict for {name verdict} [tecapa::plots::verdicts $build $corner $cell] {
        lappend lines "| $name | [dict get $verdict verdict] | [dict get $verdict figure] | [dict get $verdict where] |"
    }
    return $lines
}

proc tecapa::datasheet::plot_lines {build corner cell} {
    set figures [tecapa::plots::figures $build $corner $cell]
    set lines [list "The plots are not committed. \`bin/tecapa plots --corner $corner --cells $cell\` draws them into\
        \`build/plots/$corner/$cell/\`, from the measured tables and the own checks of the same build." "" \
        "| file | shows |" "| --- | --- |"]
    foreach figure $figures {
        lappend lines "| [dict get $figure name].png | [dict get $figure about] |"
    }
    return $lines
}

proc tecapa::datasheet::corner_lines {build corner cell} {
    set conditions [tecapa::kit::corner $corner]
    set lines [list "## Corner $corner" "" \
        "[dict get $conditions section] of cornerMOSlv, [dict get $conditions vdd] V, [dict get $conditions temp] °C." ""]
    set state [tecapa::plots::state $build $corner $cell]
    if {$state ne "written"} {
        return [concat $lines [list "Not in the library at $corner: $state" ""]]
    }
    lassign [tecapa::kit::index $cell $corner] kit_slews kit_loads
    set rows [tecapa::model::read [tecapa::layout::path $build model $corner $cell]]
    set halves [tecapa::model::read_receiver [tecapa::layout::path $build receiver $corner $cell]]
    set mean_slews [lindex [tecapa::model::mean_index $cell $corner] 0]
    set slew [tecapa::plots::middle $kit_slews]
    set load [tecapa::plots::middle $kit_loads]
    lappend lines "### Pins" "" \
        "Capacitances in fF from the written Liberty. Segments 1 and 2 split the charge of the runs behind each edge's value\
        at the delay threshold, segment 1 being the earlier. They and the Miller part, the switching less the held capacitance,\
        are means at [tecapa::report::slew_words $mean_slews $kit_slews] and at its loads." "" \
        {*}[pin_lines $build $corner $cell $rows $halves $mean_slews $kit_loads] ""
    if {[tecapa::sequential::is $cell]} {
        lappend lines "### Capacitance per state" "" {*}[tecapa::report::state_lines $rows $mean_slews $kit_loads] ""
    }
    set charge [tecapa::model::read_charge [tecapa::layout::path $build charge $corner $cell]]
    lappend lines "### Charge over the whole swing" "" \
        {*}[tecapa::report::charge_lines $charge $rows [tecapa::model::liberty_figures $rows $mean_slews $kit_loads] \
            $mean_slews $kit_loads] ""
    set info [tecapa::kit::cell $cell]
    if {[dict get $info source] eq "own"} {
        lappend lines "### Receiver segments at the fastest and the slowest slew" "" \
            {*}[tecapa::report::slew_segments $halves [dict get $info inputs] $kit_slews $kit_loads] ""
    }
    lappend lines \
        "### Timing" "" \
        "Delays and output slews in ns at the kit's middle slew ($slew ns) and load ($load pF)." "" \
        {*}[timing_lines $build $corner $cell $slew $load] "" \
        "### Own checks" "" \
        "Verdicts of the own checks that judged this library." "" \
        {*}[check_lines $build $corner $cell] "" \
        "### Plots" "" \
        {*}[plot_lines $build $corner $cell] ""
    return $lines
}

# V_H and V_L of an own cell at every corner of the kit
proc tecapa::datasheet::threshold_lines {build cell} {
    set lines [list "## Thresholds" "" "V_H and V_L of input A, from slow ramps (\`bin/tecapa thresholds\`).\
        \`bin/tecapa plots --cells $cell\` draws the loop of every corner." "" \
        "| corner | V_H (V) | V_L (V) | width (mV) | loop |" "| --- | --- | --- | --- | --- |"]
    foreach corner [dict keys $tecapa::kit::corners] {
        set row [tecapa::hysteresis::read [tecapa::layout::path $build thresholds $corner $cell] $cell $corner]
        lappend lines [format "| %s | %.4f | %.4f | %.1f | build/plots/%s/%s/hysteresis.png |" $corner \
            [dict get $row vh] [dict get $row vl] [expr {1000 * ([dict get $row vh] - [dict get $row vl])}] $corner $cell]
    }
    return [concat $lines [list ""]]
}

# the cell's function; a flip-flop's from its ff group
proc tecapa::datasheet::function_text {cell info} {
    set inputs "[expr {[llength [dict get $info inputs]] > 1 ? "inputs" : "input"}] [join [dict get $info inputs] {, }]"
    if {![tecapa::sequential::is $cell]} {
        return "Its function is [dict get $info output] = [dict get $info function], with $inputs."
    }
    set roles [tecapa::sequential::roles $info]
    set outputs [lmap pair [dict get $roles outputs] {join $pair " = "}]
    return "It is a flip-flop with $inputs. Its state IQ stores [dict get $roles data] on the rising edge of\
        [dict get $roles clock] and is cleared to 0 while [dict get $roles clear] is low, and its outputs are [join $outputs { and }]."
}

proc tecapa::datasheet::lines {build cell} {
    variable generator
    set info [tecapa::kit::cell $cell]
    if {[dict get $info source] eq "own"} {
        set source "$cell is an own cell of tecapa, with its netlist in cells/$cell.sp."
    } else {
        set source "$cell is a cell of the ihp-sg13g2 kit."
    }
    set lines [list "<!-- generated by tecapa: $generator -->" "# $cell" "" "$source [function_text $cell $info]" ""]
    foreach corner $tecapa::kit::built_corners {
        lappend lines {*}[corner_lines $build $corner $cell]
    }
    if {[dict get $info source] eq "own"} {
        lappend lines {*}[threshold_lines $build $cell]
    }
    return [lrange $lines 0 end-1]
}
