namespace eval tecapa::bench {}

# cell at a corner
proc tecapa::bench::make {cell corner} {
    if {[tecapa::sequential::is $cell]} {
        return [tecapa::sequential::bench $cell $corner]
    }
    set info [tecapa::kit::cell $cell]
    set conditions [tecapa::kit::corner $corner]
    set subckt [tecapa::kit::subckt $cell]
    set inputs [dict get $info inputs]
    set ports [dict get $subckt ports]
    foreach pin [concat $inputs [list [dict get $info output]]] {
        if {$pin ni $ports} {
            error "$cell: pin $pin is not a port of the netlist ($ports)"
        }
    }
    tecapa::kit::check_function $cell $corner
    set library [tecapa::kit::library $corner]
    set stages [dict create]
    foreach pin $inputs {
        dict set stages $pin [tecapa::stage::outputs [dict get $subckt text] $pin]
    }
    return [dict create \
        kind comb cell $cell corner $corner \
        function [dict get $info function] inputs $inputs output [dict get $info output] \
        three_state [tecapa::kit::three_state $cell] \
        ports $ports netlist [dict get $subckt text] subckt $subckt stages $stages \
        section [dict get $conditions section] temp [dict get $conditions temp] vdd [dict get $conditions vdd] \
        thresholds [dict get $library thresholds] derate [dict get $library derate] \
        step_factor [expr {[dict exists $info step_factor] ? [dict get $info step_factor] : 1}]]
}

# tables of a cell
proc tecapa::bench::tables {bench} {
    if {[tecapa::sequential::bench_is $bench]} {
        return [tecapa::sequential::tables $bench]
    }
    set tables {}
    set output [dict get $bench output]
    foreach pin [dict get $bench inputs] {
        set states [tecapa::logic::side_states [dict get $bench function] [dict get $bench inputs] $pin \
            [dict get $bench three_state]]
        set stages [dict get $bench stages $pin]
        foreach entry [dict get $states sensitizing] {
            set state [dict get $entry state]
            set enable [expr {[dict get $entry type] eq "three_state_enable"}]
            lappend tables [dict create kind switching pin $pin state $state edges [dict get $entry edges] enable $enable]
            foreach edge [dict get $entry edges] {
                lappend tables [dict create kind held pin $pin state $state edge $edge enable $enable]
                if {$stages ne [list $output]} {
                    lappend tables [dict create kind stage_held pin $pin state $state edge $edge enable $enable stages $stages]
                }
            }
        }
        foreach entry [dict get $states quiet] {
            lappend tables [dict create kind quiet pin $pin state [dict get $entry state] edges [dict get $entry edges] \
                floating [expr {[dict get $entry level] eq "z"}] disables [dict exists $entry disables]]
        }

        # the disabling edge again, with the output pulled towards the other rail, for its delay
        foreach entry [dict get $states quiet] {
            if {[dict exists $entry disables]} {
                lappend tables [dict create kind disable pin $pin state [dict get $entry state] edges [dict get $entry edges]]
            }
        }
    }

    # a three-state output as a pin of its own, driver off
    if {[dict get $bench three_state] ne ""} {
        foreach state [tecapa::logic::disabled_states [dict get $bench three_state] [dict get $bench inputs]] {
            lappend tables [dict create kind disabled pin $output state $state edges {rise fall}]
        }
    }
    return $tables
}

proc tecapa::bench::table_name {table} {
    set name "[dict get $table kind]_[dict get $table pin]_[tecapa::logic::state_label [dict get $table state]]"
    if {[dict exists $table edge]} {
        append name _[dict get $table edge]
    }
    if {[dict exists $table output]} {
        append name _[dict get $table output]
    }
    return $name
}

# tables that share a grid: the switching table of a pin and side state with its held tables
proc tecapa::bench::group {table} {
    set name "[dict get $table pin]_[tecapa::logic::state_label [dict get $table state]]"

    # a sequential table names the grid it grows with
    if {[dict exists $table grid]} {
        return [dict get $table grid]
    }
    if {[dict get $table kind] in {switching held stage_held}} {
        return $name
    }
    return "[dict get $table kind]_$name"
}

proc tecapa::bench::edges {table} {
    if {[dict exists $table edge]} {
        return [list [dict get $table edge]]
    }
    return [dict get $table edges]
}

proc tecapa::bench::enables {table} {
    return [expr {[dict exists $table enable] && [dict get $table enable]}]
}

# an output that no driver holds for the whole transient
proc tecapa::bench::floating {table} {
    return [expr {[dict exists $table floating] && [dict get $table floating]}]
}

# an output that no driver holds at the end of the transient
proc tecapa::bench::undriven_after {table} {
    return [expr {[floating $table] || [dict get $table kind] eq "disable"
        || ([dict exists $table disables] && [dict get $table disables])}]
}

# the level that the pull of a disable table draws the output towards: the rail opposite the
# one the output was driven to before the edge
proc tecapa::bench::pull_level {bench table edge} {
    if {[dict get $table kind] ne "disable"} {
        error "[table_name $table] is no disable table"
    }
    return [expr {1 - [output_before $bench $table $edge]}]
}

# output levels around an edge. An enabled output starts at the other rail, a floating one at
# VSS for both edges, because one node set serves the whole deck, and a disabled output is the
# driven pin itself
proc tecapa::bench::output_before {bench table edge} {
    if {[dict get $table kind] eq "disabled"} {
        return [expr {$edge eq "rise" ? 0 : 1}]
    }
    if {[floating $table]} {
        return 0
    }
    if {[enables $table]} {
        return [expr {![output_after $bench $table $edge]}]
    }
    return [level $bench $table [expr {$edge eq "rise" ? 0 : 1}]]
}

proc tecapa::bench::output_after {bench table edge} {
    if {[dict get $table kind] eq "disabled"} {
        return [expr {$edge eq "rise" ? 1 : 0}]
    }
    return [level $bench $table [expr {$edge eq "rise" ? 1 : 0}]]
}

proc tecapa::bench::level {bench table pin_level} {
    return [tecapa::logic::output_level [dict get $bench function] [dict get $bench inputs] \
        [dict get $table pin] [dict get $table state] $pin_level]
}

# nets forced by the held and stage-held decks, each {net level}
proc tecapa::bench::holds {bench table edge} {
    set output [dict get $bench output]
    set before [output_before $bench $table $edge]
    if {[dict get $table kind] eq "held"} {
        return [list [list $output $before]]
    }
    set assignment [dict merge [dict get $table state] [list [dict get $table pin] [expr {$edge eq "rise" ? 0 : 1}]]]
    set levels [tecapa::stage::levels [dict get $bench netlist] $assignment]
    set holds {}
    foreach net [dict get $table stages] {
        if {$net eq $output} {
            lappend holds [list $net $before]
        } elseif {[dict exists $levels $net]} {
            lappend holds [list $net [dict get $levels $net]]
        } else {
            error "[dict get $bench cell]: stage net $net floats with [tecapa::logic::state_label $assignment]"
        }
    }
    return $holds
}
