namespace eval tecapa::specify {
    # both views print six significant digits of the same number
    variable tolerance 2e-6
}

# specify paths of a Verilog module: {input output condition delays form values}, where delays
# maps each output transition (01 10 0z z1 1z z0) to ns as IEEE 1364 reads a list of one, two,
# three or six delays, form is {edge polarity source} of an edge-sensitive path or three empty
# fields, and values is the list in ns
proc tecapa::specify::verilog_paths {text origin} {
    if {![regexp {`timescale\s+(\d+)\s*(ps|ns)\s*/} $text -> count unit]} {
        error "$origin: no `timescale"
    }
    set scale [expr {$count * ($unit eq "ns" ? 1.0 : 1e-3)}]
    if {![regexp -lineanchor {^[ \t]*specify[ \t]*$(.*?)^[ \t]*endspecify[ \t]*$} $text -> block]} {
        error "$origin: no specify block"
    }
    set paths {}
    foreach line [split $block \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        if {![regexp {^(?:if\s*\((.*)\)\s*)?\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*(?:(\w+)|\(\s*(\w+)\s*([-+]?):\s*([^():]+)\))\s*\)\s*=\s*\(([^()]*)\)\s*;$} \
                $line -> condition edge input output edge_output polarity source list]} {
            error "$origin: unread specify line '$line'"
        }
        if {$edge_output ne ""} {
            set output $edge_output
        }
        set values [lmap value [split $list ,] {string trim $value}]
        foreach value $values {
            if {![tecapa::measure::finite $value]} {
                error "$origin: '$value' is not a delay in '$line'"
            }
        }
        set values [lmap value $values {expr {$value * $scale}}]
        lappend paths [list $input $output [normal $condition] [transitions $values "$origin: '$line'"] \
            [list $edge $polarity [normal $source]] $values]
    }
    if {[llength $paths] == 0} {
        error "$origin: the specify block holds no path"
    }
    return $paths
}

# the delay of each output transition, as IEEE 1364 (Verilog) assigns a list of path delays
proc tecapa::specify::transitions {values what} {
    switch -- [llength $values] {
        1 { lassign [lrepeat 6 [lindex $values 0]] 01 10 0z z1 1z z0 }
        2 { lassign $values r f; lassign [list $r $f $r $r $f $f] 01 10 0z z1 1z z0 }
        3 { lassign $values r f z; lassign [list $r $f $z $r $z $f] 01 10 0z z1 1z z0 }
        6 { lassign $values 01 10 0z z1 1z z0 }
        default { error "$what holds [llength $values] delays, not 1, 2, 3 or 6" }
    }
    return [dict create 01 $01 10 $10 0z $0z z1 $z1 1z $1z z0 $z0]
}

# the transitions whose delays a timing group gives, as cell_rise and cell_fall
proc tecapa::specify::group_transitions {type} {
    switch -- $type {
        three_state_enable { return {z1 z0} }
        three_state_disable { return {0z 1z} }
        default { return {01 10} }
    }
}

proc tecapa::specify::normal {condition} {
    return [regsub -all {\s+} [string trim $condition] ""]
}

# timing groups of one cell: {input output condition tables when timing_type form}, each table
# {slews_ns loads_pf rows_ns} (a scalar with both indexes empty), form as verilog_paths gives it. cell_rise and cell_fall must be
# there, the transitions may; a clear group has cell_fall alone and a preset group cell_rise alone
proc tecapa::specify::liberty_arcs {text cell origin} {
    set units [tecapa::kit::parse_units [tecapa::kit::header_text $text $origin] $origin]
    set time_ns [dict get $units time_ns]
    set cap_pf [dict get $units cap_pf]
    set cells [dict create {*}[tecapa::kit::groups $text cell]]
    if {![dict exists $cells $cell]} {
        error "$origin: no cell $cell"
    }
    set flip_flop [flip_flop [dict get $cells $cell] $origin]
    set arcs {}
    foreach {pin body} [tecapa::kit::groups [dict get $cells $cell] pin] {
        foreach {unused group} [tecapa::kit::groups $body timing] {
            if {![regexp {related_pin\s*:\s*"(\w+)"\s*;} $group -> input]} {
                error "$origin: a timing group of pin $pin has no related_pin"
            }
            set condition ""
            if {[regexp {sdf_cond\s*:\s*"([^"]*)"\s*;} $group -> found]} {
                set condition [normal $found]
            }
            set when ""
            regexp {\mwhen\s*:\s*"([^"]*)"\s*;} $group -> when
            set type combinational
            regexp {\mtiming_type\s*:\s*"?(\w+)"?\s*;} $group -> type
            set wanted {cell_rise cell_fall}
            if {$type in {clear preset}} {
                set wanted [list [delay_table $type]]
            }
            set tables [dict create]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set found [tecapa::kit::groups $group $kind]
                set count [expr {[llength $found] / 2}]
                if {$count > 1 || ($count == 0 && $kind in $wanted)
                        || ($count == 1 && [string match cell_* $kind] && $kind ni $wanted)} {
                    error "$origin: the $type arc from $input to $pin has $count $kind tables"
                }
                if {$count == 1 && [lindex $found 0] eq "scalar"} {
                    dict set tables $kind [scalar [lindex $found 1] $time_ns "$origin $pin from $input"]
                } elseif {$count == 1} {
                    dict set tables $kind [table [lindex $found 1] $time_ns $cap_pf "$origin $pin from $input"]
                }
            }
            lappend arcs [list $input $pin $condition $tables $when $type \
                [form $type $group $input $pin [tecapa::kit::own_attributes $body] $flip_flop $origin]]
        }
    }
    return $arcs
}

# the one table of a clear or preset group
proc tecapa::specify::delay_table {type} {
    return [dict get {clear cell_fall preset cell_rise} $type]
}

# the states and next_state of the cell's ff group, or nothing
proc tecapa::specify::flip_flop {body origin} {
    set found [regexp -all -inline {\mff\s*\(\s*(\w+)\s*,\s*(\w+)\s*\)\s*\{([^{}]*)\}} $body]
    if {[llength $found] == 0} {
        return {}
    }
    if {[llength $found] > 4} {
        error "$origin: the cell has [expr {[llength $found] / 4}] ff groups"
    }
    lassign $found whole state inverted group
    if {![regexp {\mnext_state\s*:\s*"([^"]+)"\s*;} $group -> next_state]} {
        error "$origin: the ff group has no next_state"
    }
    return [dict create polarity [dict create $state + $inverted -] next_state [normal $next_state]]
}

# the specify path that a timing group asks for, {edge polarity source}: three empty fields for a
# path without an edge. An edge group's data source is the ff's next_state; a clear or preset group
# stores 0 or 1 on the edge of its pin that moves the output, as its timing_sense gives it. The
# polarity is + on the ff's state and - on its inverse
proc tecapa::specify::form {type group input output attributes flip_flop origin} {
    if {$type ni {rising_edge falling_edge clear preset}} {
        return {{} {} {}}
    }
    set what "$origin: the $type group of $output from $input"
    if {[dict size $flip_flop] == 0} {
        error "$what is in a cell without an ff group"
    }
    if {![regexp {\mfunction\s*:\s*"\s*(\w+)\s*"\s*;} $attributes -> function]
            || ![dict exists $flip_flop polarity $function]} {
        error "$what is on a pin whose function is no state of the ff group"
    }
    set polarity [dict get $flip_flop polarity $function]
    if {$type in {rising_edge falling_edge}} {
        return [list [expr {$type eq "rising_edge" ? "posedge" : "negedge"}] $polarity [dict get $flip_flop next_state]]
    }
    if {![regexp {\mtiming_sense\s*:\s*"?(\w+)"?\s*;} $group -> sense] || $sense ni {positive_unate negative_unate}} {
        error "$what has no positive_unate or negative_unate timing_sense"
    }
    set rises [expr {$type eq "preset"}]
    set stored [expr {$polarity eq "+" ? $rises : !$rises}]
    set edge [expr {($sense eq "positive_unate") == $rises ? "posedge" : "negedge"}]
    return [list $edge $polarity "1'b$stored"]
}

proc tecapa::specify::table {body time_ns cap_pf what} {
    foreach axis {1 2} {
        if {![regexp "index_$axis\\s*\\(\\s*\"(\[^\"\]+)\"\\s*\\)" $body -> values]} {
            error "$what: a table has no index_$axis"
        }
        set index_$axis [tecapa::kit::split_numbers $values]
    }
    if {![regexp {values\s*\((.*)\)\s*;} $body -> values]} {
        error "$what: a table has no values"
    }
    set rows {}
    foreach {quoted row} [regexp -all -inline {"([^"]*)"} $values] {
        lappend rows [lmap value [tecapa::kit::split_numbers $row] {expr {$value * $time_ns}}]
    }
    if {[llength $rows] != [llength $index_1] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != [llength $index_2]} {
        error "$what: a table's values do not fit its index"
    }
    return [list [lmap s $index_1 {expr {$s * $time_ns}}] [lmap l $index_2 {expr {$l * $cap_pf}}] $rows]
}

# a table of the predefined template scalar: one value and no index, {{} {} {{value_ns}}}
proc tecapa::specify::scalar {body time_ns what} {
    if {[regexp {index_[12]} $body] || ![regexp {^\s*values\s*\(\s*"([^"]*)"\s*\)\s*;\s*$} $body -> value]} {
        error "$what: a scalar table is not one value"
    }
    set numbers [tecapa::kit::split_numbers $value]
    if {[llength $numbers] != 1} {
        error "$what: a scalar table holds [llength $numbers] values"
    }
    return [list {} {} [list [list [expr {[lindex $numbers 0] * $time_ns}]]]]
}

# position of a value in an index, which must hold it
proc tecapa::specify::position {axis value what} {
    set i 0
    foreach entry $axis {
        if {abs($entry - $value) <= 1e-9 * max(abs($value), 1e-12)} {
            return $i
        }
        incr i
    }
    error "$what index does not hold $value"
}

# problems of a cell's Verilog against its Liberty at the kit's third slew and third load: each
# path must belong to at least one timing group, each group must have one path, and the path's
# delays of the group's transitions must equal its cell_rise and cell_fall entries
proc tecapa::specify::judge {lib_text verilog_text cell slew load origin} {
    variable tolerance
    set arcs [liberty_arcs $lib_text $cell $origin]
    set paths [verilog_paths $verilog_text $origin]
    set problems {}
    foreach path $paths {
        lassign $path input output condition
        set found [lsearch -all -inline -index 0 -exact [lsearch -all -inline -index 2 -exact $arcs $condition] $input]
        set found [lsearch -all -inline -index 1 -exact $found $output]
        if {[llength $found] == 0} {
            lappend problems "($input => $output) if '$condition' matches no timing group"
        }
    }
    foreach arc $arcs {
        lassign $arc input output condition tables when type
        set found [lsearch -all -inline -index 0 -exact [lsearch -all -inline -index 2 -exact $paths $condition] $input]
        set found [lsearch -all -inline -index 1 -exact $found $output]
        if {[llength $found] == 0} {
            lappend problems "the timing group from $input to $output when '$condition' has no specify path"
            continue
        }
        if {[llength $found] > 1} {
            lappend problems "the timing group from $input to $output when '$condition' has [llength $found] specify paths"
            continue
        }
        lassign [lindex $found 0] - - - delays written values
        set form [lindex $arc 6]
        if {$written ne $form} {
            lappend problems "the $type group from $input to $output when '$condition' asks for\
                [path_text $input $output $form], the Verilog has [path_text $input $output $written]"
        }

        # a clear or preset path carries its one entry in every position
        if {$type in {clear preset}} {
            set kind [delay_table $type]
            set entry [entry $tables $kind $slew $load $input]
            set position 0
            foreach value $values {
                incr position
                if {abs($value - $entry) > $tolerance * abs($entry)} {
                    lappend problems [format "(%s => %s) if '%s' delay %d of %d (%s) is %.6g ns, the %s entry at slew %s ns, load %s pF is %.6g ns" \
                        $input $output $condition $position [llength $values] $type $value $kind $slew $load $entry]
                }
            }
            continue
        }
        foreach kind {cell_rise cell_fall} transition [group_transitions $type] {
            set entry [entry $tables $kind $slew $load $input]
            set value [dict get $delays $transition]
            if {abs($value - $entry) > $tolerance * abs($entry)} {
                lappend problems [format "(%s => %s) if '%s' %s (%s) is %.6g ns, the %s entry at slew %s ns, load %s pF is %.6g ns" \
                    $input $output $condition $transition $type $value $kind $slew $load $entry]
            }
        }
    }
    return [list [llength $paths] $problems]
}

proc tecapa::specify::entry {tables kind slew load input} {
    lassign [dict get $tables $kind] slews loads rows
    set i [position $slews $slew "$kind of $input"]
    set j [position $loads $load "$kind of $input"]
    return [lindex $rows $i $j]
}

proc tecapa::specify::path_text {input output form} {
    lassign $form edge polarity source
    set from [string trim "$edge $input"]
    if {$source eq ""} {
        return "($from => $output)"
    }
    return "($from => ($output $polarity: $source))"
}

# the Verilog carries the delays of the typical corner
proc tecapa::specify::run {options} {
    set build [dict get $options build]
    set corner $tecapa::kit::typical_corner
    set pass 1
    set lines {}
    set verdicts {}
    foreach cell [tecapa::checks::written_cells [dict replace $options corners $corner] $corner] {
        lassign [tecapa::kit::index $cell $corner] kit_slews kit_loads
        set slew [lindex $kit_slews 2]
        set load [lindex $kit_loads 2]
        set lib [tecapa::layout::path $build lib $corner $cell]
        set verilog [tecapa::layout::path $build verilog $cell]
        if {![file exists $verilog]} {
            error "no Verilog: $verilog"
        }
        lassign [judge [tecapa::kit::read_file $lib] [tecapa::kit::read_file $verilog] $cell $slew $load $verilog] count problems
        if {[llength $problems] > 0} {
            set pass 0
            lappend lines "specify $cell: FAIL, $count paths, [llength $problems] disagreements with $lib"
            foreach problem $problems {
                lappend lines "  $problem"
            }
            lappend verdicts [list $cell 0 "[llength $problems] of $count paths disagree with their entries" [lindex $problems 0]]
        } else {
            lappend lines "specify $cell: $count paths equal the cell_rise and cell_fall entries at slew $slew ns, load $load pF of $lib: PASS"
            lappend verdicts [list $cell 1 "$count paths equal their entries" "slew $slew ns, load $load pF"]
        }
    }
    puts [join $lines \n]
    tecapa::checks::record $build $corner specify $lines
    tecapa::checks::verdicts $build $corner specify $verdicts
    return $pass
}
