namespace eval tecapa::stage {
    variable supplies {VDD VSS}
}

# lines with continuations joined
proc tecapa::stage::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc tecapa::stage::words {line} {
    return [regexp -inline -all {\S+} $line]
}

proc tecapa::stage::header_words {text} {
    foreach line [logical_lines $text] {
        set words [words $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            return $words
        }
    }
    return {}
}

proc tecapa::stage::cell_name {text} {
    set words [header_words $text]
    if {[llength $words] < 2} {
        return "the netlist"
    }
    return "subcircuit [lindex $words 1]"
}

# transistors
proc tecapa::stage::devices {text} {
    set result {}
    foreach line [logical_lines $text] {
        set words [words $line]
        if {![string match -nocase {[xm]*} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 6} {
            error "device line '$line' has [llength $words] words, too few for name, drain, gate, source, bulk and model"
        }
        lassign $words name drain gate source bulk model
        if {[string match -nocase *nmos* $model]} {
            set type n
        } elseif {[string match -nocase *pmos* $model]} {
            set type p
        } else {
            error "device line '$line' is no transistor: model '$model' names neither nmos nor pmos"
        }
        lappend result [dict create name $name drain $drain gate $gate source $source type $type]
    }
    if {[llength $result] == 0} {
        error "[cell_name $text] holds no transistor"
    }
    return $result
}

proc tecapa::stage::net_names {text devices} {
    set names [lsearch -all -inline -not -regexp [lrange [header_words $text] 2 end] {=|:}]
    foreach device $devices {
        lappend names [dict get $device drain] [dict get $device gate] [dict get $device source]
    }
    return [lsort -unique $names]
}

# channel graph
proc tecapa::stage::channels {devices types} {
    set adjacency [dict create]
    foreach device $devices {
        if {[dict get $device type] ni $types} {
            continue
        }
        set drain [dict get $device drain]
        set source [dict get $device source]
        dict lappend adjacency $drain $source
        dict lappend adjacency $source $drain
    }
    return $adjacency
}

# breadth first; nets in stops are reached but not passed
proc tecapa::stage::walk {adjacency starts stops} {
    set reached [dict create]
    set queue {}
    foreach net $starts {
        if {![dict exists $reached $net]} {
            dict set reached $net 1
            lappend queue $net
        }
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {$net in $stops || ![dict exists $adjacency $net]} {
            continue
        }
        foreach next [dict get $adjacency $net] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    return [dict keys $reached]
}

# pull-up and pull-down meet
proc tecapa::stage::stage_nets {devices} {
    variable supplies
    set up [walk [channels $devices p] {VDD} {VSS}]
    set down [walk [channels $devices n] {VSS} {VDD}]
    set result {}
    foreach net $up {
        if {$net in $down && $net ni $supplies} {
            lappend result $net
        }
    }
    return $result
}

proc tecapa::stage::outputs {text pin} {
    variable supplies
    set devices [devices $text]
    set starts {}
    foreach device $devices {
        if {[dict get $device gate] eq $pin} {
            lappend starts [dict get $device drain] [dict get $device source]
        }
    }
    if {[llength $starts] == 0} {
        error "pin $pin gates no transistor of [cell_name $text]"
    }
    set starts [lmap net $starts {if {$net in $supplies} continue; set net}]

    set stages [stage_nets $devices]
    set reached [walk [channels $devices {n p}] $starts [concat $supplies $stages]]
    set result {}
    foreach net $reached {
        if {$net in $stages} {
            lappend result $net
        }
    }
    return [lsort $result]
}

# switch-level levels
proc tecapa::stage::levels {text assignment} {
    variable supplies
    set devices [devices $text]
    set known [net_names $text $devices]
    set drivers [dict create VDD 1 VSS 0]
    dict for {net value} $assignment {
        if {$net in $supplies} {
            error "assignment sets supply $net of [cell_name $text]"
        }
        if {$net ni $known} {
            error "assignment names '$net', which is no net of [cell_name $text]"
        }
        if {$value ne "0" && $value ne "1"} {
            error "assignment gives $net the level '$value', which is neither 0 nor 1"
        }
        dict set drivers $net $value
    }
    set names [lsort [dict keys $drivers]]

    set values [sorted $drivers]
    while 1 {
        set adjacency [conducting $devices $values]
        set sources [dict create]
        foreach driver $names {
            set others [lsearch -all -inline -not -exact $names $driver]
            foreach net [walk $adjacency [list $driver] $others] {
                dict lappend sources $net $driver
            }
        }

        # inner nets before drivers, so a short names the contested net
        set next [dict create]
        set inner [lsort [lmap net [dict keys $sources] {if {$net in $names} continue; set net}]]
        foreach net [concat $inner $names] {
            set found [lsort -unique [lmap driver [dict get $sources $net] {dict get $drivers $driver}]]
            if {[llength $found] > 1} {
                error "short on $net of [cell_name $text] with [assignment_text $assignment]:\
                    reached from [join [lsort [dict get $sources $net]] { and }]"
            }
            dict set next $net [lindex $found 0]
        }
        set next [sorted $next]
        if {$next eq $values} {
            return $values
        }
        set values $next
    }
}

proc tecapa::stage::conducting {devices values} {
    set on {}
    foreach device $devices {
        set gate [dict get $device gate]
        if {![dict exists $values $gate]} {
            continue
        }
        set level [dict get $values $gate]
        if {([dict get $device type] eq "n" && $level == 1) || ([dict get $device type] eq "p" && $level == 0)} {
            lappend on $device
        }
    }
    return [channels $on {n p}]
}

proc tecapa::stage::sorted {values} {
    set result [dict create]
    foreach net [lsort [dict keys $values]] {
        dict set result $net [dict get $values $net]
    }
    return $result
}

proc tecapa::stage::assignment_text {assignment} {
    if {[dict size $assignment] == 0} {
        return "no input set"
    }
    set pairs {}
    dict for {net value} $assignment {
        lappend pairs $net=$value
    }
    return [join $pairs " "]
}

# inner nets as ports
proc tecapa::stage::brought_out {subckt nets name} {
    set text [dict get $subckt text]
    set ports [dict get $subckt ports]
    set cell [cell_name $text]
    if {![regexp {^[^\s.]\S*$} $name]} {
        error "'$name' can't name a subcircuit"
    }
    set known [net_names $text [devices $text]]
    set seen {}
    foreach net $nets {
        if {$net in $ports} {
            error "$net is already a port of $cell"
        }
        if {$net ni $known} {
            error "$cell has no net $net"
        }
        if {$net in $seen} {
            error "$net is asked for twice"
        }
        lappend seen $net
    }

    set lines [split $text \n]
    set header [lsearch -regexp -nocase $lines {^\s*\.subckt\s}]
    if {$header < 0} {
        error "$cell has no .subckt line"
    }
    set last $header
    while {$last + 1 < [llength $lines] && [regexp {^\s*\+} [lindex $lines $last+1]]} {
        incr last
    }

    # ports go last on the header, so parameters there would end up among them
    set header_text [join [lrange $lines $header $last] " "]
    if {[regexp -nocase {=|params:} $header_text]} {
        error "$cell has parameters on its .subckt line, after which no port can go"
    }

    set old [lindex [words [lindex $lines $header]] 1]
    lset lines $header [renamed [lindex $lines $header] $name]
    if {[llength $nets] > 0} {
        lset lines $last "[string trimright [lindex $lines $last]] [join $nets { }]"
    }
    for {set i [expr {$last + 1}]} {$i < [llength $lines]} {incr i} {
        set words [words [lindex $lines $i]]
        if {[string tolower [lindex $words 0]] eq ".ends" && [lindex $words 1] eq $old} {
            lset lines $i [renamed [lindex $lines $i] $name]
        }
    }
    return [join $lines \n]
}

# second word replaced
proc tecapa::stage::renamed {line name} {
    regexp -indices {^\s*\S+\s+(\S+)} $line -> range
    return [string replace $line {*}$range $name]
}
