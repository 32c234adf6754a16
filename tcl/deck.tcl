namespace eval tecapa::deck {
    variable steps_per_slew 50
    variable steps_per_stop 400
}

proc tecapa::deck::template {name} {
    set path [file join [tecapa::kit::project_root] decks $name.sp]
    if {![file exists $path]} {
        error "no deck template $name ($path)"
    }
    return [tecapa::kit::read_file $path]
}

# a template holds one block between "*> point" and "*< point", written once per grid point
proc tecapa::deck::fill {text values points} {
    set begin [string first "*> point\n" $text]
    set end [string first "*< point\n" $text]
    if {$begin < 0 || $end < $begin} {
        error "deck template has no point block"
    }
    set head [string range $text 0 [expr {$begin - 1}]]
    set block [string range $text [expr {$begin + 9}] [expr {$end - 1}]]
    set tail [string range $text [expr {$end + 9}] end]
    set body ""
    foreach point $points {
        append body [substitute $block [dict merge $values $point]]
    }
    return "[substitute $head $values]$body[substitute $tail $values]"
}

proc tecapa::deck::substitute {text values} {
    set map {}
    dict for {key value} $values {
        lappend map "{{$key}}" $value
    }
    set result [string map $map $text]
    if {[regexp {\{\{(\w+)\}\}} $result -> missing]} {
        error "deck value '$missing' is not set"
    }
    return $result
}

# a run folder holds the deck, the cell's subcircuit and the kit's .spiceinit
proc tecapa::deck::write {dir text netlist} {
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $text
    close $f
    set f [open [file join $dir cell.sp] w]
    puts $f $netlist
    close $f
    file copy -force [tecapa::kit::path spiceinit] [file join $dir .spiceinit]
    return $dir
}

# piecewise-linear ramp through the given edges; every edge after the first, which only
# preconditions the cell, gets a breakpoint every fiftieth of the slew so that ngspice
# can't step over the charge being measured
proc tecapa::deck::ramp {start edges slew vdd} {
    variable steps_per_slew
    set duration [expr {$slew / 0.6}]
    set dense [expr {int(ceil($steps_per_slew / 0.6))}]
    set level $start
    set points [list 0 [expr {$level * $vdd}]]
    set index 0
    foreach time $edges {
        set target [expr {1 - $level}]
        set segments [expr {$index == 0 ? 1 : $dense}]
        for {set k 0} {$k <= $segments} {incr k} {
            set fraction [expr {double($k) / $segments}]
            set value [expr {$vdd * ($level + ($target - $level) * $fraction)}]
            lappend points [format %.12g [expr {$time + $duration * $fraction}]] [format %.12g $value]
        }
        set level $target
        incr index
    }

    # ngspice refuses an alter of about a thousand words and runs on with the old source
    if {[llength $points] > 900} {
        error "ramp of [llength $points] numbers is too long for one alter"
    }
    return $points
}

proc tecapa::deck::si {value} {
    return [format %.12g $value]
}
