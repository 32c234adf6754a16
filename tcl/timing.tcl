namespace eval tecapa::timing {
    variable header {pin input_edge output_edge side_state slew_ns load_pf delay_ns output_slew_ns}
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable disable_header {pin input_edge driven_level side_state slew_ns load_pf delay_ns output_slew_ns}

    # the transition of a disable arc in ns: the cell gives the released net no edge of its own,
    # and OpenSTA takes the worst slew of every arc into a pin as the slew of the pin
    variable disable_transition 0.0
}

# one arc for every pin and sensitizing side state, with its sense, conditions and the side state
# and input edge of each output edge. The enabling states of a three-state pin form one
# three_state_enable arc, because each of them moves the output to one rail only, and its
# disabling states one three_state_disable arc, whose cell_rise is the output leaving 0 for high
# impedance and cell_fall the output leaving 1
proc tecapa::timing::arcs {function inputs {three_state ""}} {
    set arcs {}
    foreach pin $inputs {
        set states [tecapa::logic::side_states $function $inputs $pin $three_state]
        set enabling {}
        foreach entry [dict get $states sensitizing] {
            set state [dict get $entry state]
            set label [tecapa::logic::state_label $state]
            if {[dict get $entry type] eq "three_state_enable"} {
                lappend enabling $entry
                continue
            }
            set sources [dict create]
            foreach output {rise fall} {
                dict set sources $output [list $label [input_edge [dict get $entry sense] $output]]
            }
            lappend arcs [dict create pin $pin state $state label $label type combinational \
                sense [dict get $entry sense] when [tecapa::logic::state_when $state] \
                sdf_cond [sdf_cond $state] sources $sources]
        }
        if {[llength $enabling] > 0} {
            set sources [dict create]
            foreach entry $enabling {
                set edge [dict get $entry edges]
                set level [tecapa::logic::output_level $function $inputs $pin [dict get $entry state] \
                    [expr {$edge eq "rise" ? 1 : 0}]]
                set output [expr {$level ? "rise" : "fall"}]
                if {[dict exists $sources $output]} {
                    error "two side states of $pin enable the output to $output"
                }
                dict set sources $output [list [tecapa::logic::state_label [dict get $entry state]] $edge]
            }
            lappend arcs [dict create pin $pin state {} label enable type three_state_enable \
                sense [dict get [lindex $enabling 0] sense] when "" sdf_cond "" sources $sources]
        }
        set disabling [lmap entry [dict get $states quiet] {
            if {![dict exists $entry disables]} continue
            set entry
        }]
        if {[llength $disabling] > 0} {
            lappend arcs [disable_arc $function $inputs $pin $disabling]
        }
    }
    return $arcs
}

# the disabling edge is the same in every state; it rises where a high pin turns the output off
proc tecapa::timing::disable_arc {function inputs pin entries} {
    set sources [dict create]
    set edges {}
    foreach entry $entries {
        set edge [dict get $entry edges]
        lappend edges $edge
        set driven [tecapa::logic::output_level $function $inputs $pin [dict get $entry state] \
            [expr {$edge eq "rise" ? 0 : 1}]]
        set output [expr {$driven ? "fall" : "rise"}]
        if {[dict exists $sources $output]} {
            error "two side states of $pin disable the output from [expr {$driven}]"
        }
        dict set sources $output [list [tecapa::logic::state_label [dict get $entry state]] $edge]
    }
    if {[llength [lsort -unique $edges]] != 1} {
        error "$pin disables the output on both edges"
    }
    return [dict create pin $pin state {} label disable type three_state_disable \
        sense [expr {[lindex $edges 0] eq "rise" ? "positive_unate" : "negative_unate"}] \
        when "" sdf_cond "" sources $sources]
}

# the condition as a Verilog expression, for sdf_cond and the specify block
proc tecapa::timing::sdf_cond {state} {
    set parts {}
    dict for {name value} $state {
        lappend parts "$name == 1'b$value"
    }
    return [join $parts " && "]
}

# the input edge that makes the output rise or fall
proc tecapa::timing::input_edge {sense output_edge} {
    switch -- $sense {
        positive_unate { return $output_edge }
        negative_unate { return [expr {$output_edge eq "rise" ? "fall" : "rise"}] }
    }
    error "no single input edge for timing sense '$sense'"
}

# measured rows
proc tecapa::timing::read {path} {
    variable header
    set rows {}
    foreach fields [tecapa::model::read_rows $path $header "timing model"] {
        lassign $fields pin input output state slew load delay output_slew
        set numbers [list $slew $load $delay $output_slew]
        if {$input ni {rise fall} || $output ni {rise fall} || [catch {tecapa::logic::label_state $state}]
                || [llength [lmap n $numbers {if {[tecapa::measure::finite $n]} continue; set n}]] > 0
                || $slew <= 0 || $load <= 0 || $output_slew <= 0} {
            error "$path: garbled row '[join $fields ,]'"
        }
        lappend rows [dict create pin $pin input_edge $input output_edge $output state $state \
            slew $slew load $load delay $delay output_slew $output_slew]
    }
    return $rows
}

# measured disable delays
proc tecapa::timing::read_disable {path} {
    variable disable_header
    set rows {}
    foreach fields [tecapa::model::read_rows $path $disable_header "disable model"] {
        lassign $fields pin input driven state slew load delay output_slew
        if {$input ni {rise fall} || $driven ni {0 1} || [catch {tecapa::logic::label_state $state}]
                || [llength [lmap n [list $slew $load $delay $output_slew] {if {[tecapa::measure::finite $n]} continue; set n}]] > 0
                || $slew <= 0 || $load <= 0 || $output_slew <= 0} {
            error "$path: garbled row '[join $fields ,]'"
        }
        lappend rows [dict create pin $pin input_edge $input driven $driven state $state \
            slew $slew load $load delay $delay output_slew $output_slew]
    }
    return $rows
}

# cell_rise (from 0) and cell_fall (from 1) of a disable arc. The pulled output's slew stays in the
# measured rows, because once released the net moves as whatever drives it next makes it move
proc tecapa::timing::disable_tables {rows arc} {
    set result [dict create]
    foreach name {cell_rise cell_fall} {
        set output [expr {[string match *rise* $name] ? "rise" : "fall"}]
        set driven [expr {$output eq "rise" ? 0 : 1}]
        set figure delay
        if {![dict exists $arc sources $output]} {
            continue
        }
        lassign [dict get $arc sources $output] label input
        set table [dict create]
        foreach row $rows {
            if {[dict get $row pin] eq [dict get $arc pin] && [dict get $row state] eq $label
                    && [dict get $row input_edge] eq $input} {
                if {[dict get $row driven] != $driven} {
                    error "[dict get $arc pin] $label: the output was driven to [dict get $row driven]\
                        before the disabling edge, but the function says $driven"
                }
                dict set table [list [dict get $row slew] [dict get $row load]] [dict get $row $figure]
            }
        }
        if {[dict size $table] == 0} {
            error "no disable rows for pin [dict get $arc pin], side state $label"
        }
        full_grid $table "$name of the disable arc of [dict get $arc pin] $label"
        dict set result $name $table
    }
    return $result
}

# the tables of an arc, each a dict of {slew load} to ns
proc tecapa::timing::arc_tables {rows arc} {
    variable tables
    set result [dict create]
    foreach name $tables {
        set output [expr {[string match *rise* $name] ? "rise" : "fall"}]
        if {![dict exists $arc sources $output]} {
            continue
        }
        lassign [dict get $arc sources $output] label input
        set figure [expr {[string match cell_* $name] ? "delay" : "output_slew"}]
        set table [dict create]
        foreach row $rows {
            if {[dict get $row pin] eq [dict get $arc pin] && [dict get $row state] eq $label
                    && [dict get $row input_edge] eq $input} {
                if {[dict get $row output_edge] ne $output} {
                    error "[dict get $arc pin] $label: an input $input edge moved the output\
                        [dict get $row output_edge], but the function says $output"
                }
                dict set table [list [dict get $row slew] [dict get $row load]] [dict get $row $figure]
            }
        }
        if {[dict size $table] == 0} {
            error "no $name rows for pin [dict get $arc pin], side state $label"
        }
        full_grid $table "$name of [dict get $arc pin] $label"
        dict set result $name $table
    }
    return $result
}

# every slew with every load
proc tecapa::timing::full_grid {table what} {
    lassign [tecapa::model::axes $table] slews loads
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        error "$what has fewer than two slews or loads"
    }
    foreach slew $slews {
        foreach load $loads {
            if {![dict exists $table [list $slew $load]]} {
                error "$what has no value at slew $slew, load $load"
            }
        }
    }
}

# arcs with their tables, for the views
proc tecapa::timing::model {cell rows {disable_rows {}}} {
    variable disable_transition
    set info [tecapa::kit::cell $cell]
    set result {}
    foreach arc [arcs [dict get $info function] [dict get $info inputs] [tecapa::kit::three_state $cell]] {
        set scalars {}
        if {[dict get $arc type] eq "three_state_disable"} {
            set tables [disable_tables $disable_rows $arc]
            foreach output [dict keys [dict get $arc sources]] {
                dict set scalars ${output}_transition $disable_transition
            }
        } else {
            set tables [arc_tables $rows $arc]
        }
        lappend result [dict merge $arc [dict create tables $tables scalars $scalars]]
    }
    return $result
}

# the entry that a specify delay takes: third slew and third load of the kit's index
proc tecapa::timing::specify_point {kit_slews kit_loads} {
    if {[llength $kit_slews] < 3 || [llength $kit_loads] < 3} {
        error "the kit's index has fewer than three slews or loads"
    }
    return [list [lindex $kit_slews 2] [lindex $kit_loads 2]]
}

proc tecapa::timing::specify_delays {arc point} {
    set delays {}
    foreach name {cell_rise cell_fall} {
        set table [dict get $arc tables $name]
        if {![dict exists $table $point]} {
            error "$name of [dict get $arc pin] has no entry at slew [lindex $point 0], load [lindex $point 1]"
        }
        lappend delays [dict get $table $point]
    }
    return $delays
}
