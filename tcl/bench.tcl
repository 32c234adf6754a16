namespace eval tecapa::bench {}

# cell at a corner
proc tecapa::bench::make {cell corner} {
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
    return [dict create \
        cell $cell corner $corner \
        function [dict get $info function] inputs $inputs output [dict get $info output] \
        ports $ports netlist [dict get $subckt text] \
        section [dict get $conditions section] temp [dict get $conditions temp] vdd [dict get $conditions vdd] \
        thresholds [dict get $library thresholds] derate [dict get $library derate]]
}

# tables of a cell
proc tecapa::bench::tables {bench} {
    set tables {}
    foreach pin [dict get $bench inputs] {
        set states [tecapa::logic::side_states [dict get $bench function] [dict get $bench inputs] $pin]
        foreach entry [dict get $states sensitizing] {
            set state [dict get $entry state]
            lappend tables [dict create kind switching pin $pin state $state]
            foreach edge {rise fall} {
                lappend tables [dict create kind held pin $pin state $state edge $edge]
            }
        }
        foreach entry [dict get $states quiet] {
            lappend tables [dict create kind quiet pin $pin state [dict get $entry state]]
        }
    }
    return $tables
}

proc tecapa::bench::table_name {table} {
    set name "[dict get $table kind]_[dict get $table pin]_[tecapa::logic::state_label [dict get $table state]]"
    if {[dict exists $table edge]} {
        append name _[dict get $table edge]
    }
    return $name
}

proc tecapa::bench::edges {table} {
    if {[dict exists $table edge]} {
        return [list [dict get $table edge]]
    }
    return {fall rise}
}

# output levels around an edge
proc tecapa::bench::output_before {bench table edge} {
    return [tecapa::logic::output_level [dict get $bench function] [dict get $bench inputs] \
        [dict get $table pin] [dict get $table state] [expr {$edge eq "rise" ? 0 : 1}]]
}

proc tecapa::bench::output_after {bench table edge} {
    return [tecapa::logic::output_level [dict get $bench function] [dict get $bench inputs] \
        [dict get $table pin] [dict get $table state] [expr {$edge eq "rise" ? 1 : 0}]]
}
