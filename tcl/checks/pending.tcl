namespace eval tecapa::pending {
    variable accuracy_checks {reference direct-capacitance direct-timing direct-receiver kit-capacitance paths}

    # a committed file that the fresh build does not reproduce is stale, not pending
    variable barred_checks {rebuilt}
}

# rows and refusals
proc tecapa::pending::judge {text} {
    variable accuracy_checks
    variable barred_checks
    set rows {}
    set refused {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending line $number has no reason: '$line'"
        }
        set parts [split $key :]
        if {[llength $parts] < 2 || [lsearch -exact $parts ""] >= 0} {
            error "pending line $number has a garbled key '$key'"
        }
        set check [lindex $parts 1]
        set item [join [lrange $parts 2 end] :]
        # a wildcard item of arcs covers the delays and slews too, unless it names capacitance
        if {$check in $accuracy_checks
                || ($check eq "arcs" && ($item eq "" || ([string first * $item] >= 0 && ![regexp -nocase {capacitance} $item])
                    || [regexp -nocase {delay|slew|cell_rise|cell_fall|transition} $item]))} {
            lappend refused "line $number: $key names an accuracy check"
        } elseif {$check in $barred_checks} {
            lappend refused "line $number: $key names $check, which may not stand on the list"
        } elseif {$check eq "arcs" && [regexp -nocase {capacitance} $item]
                && (![string match "tool:*" $reason] || ![string match "*direct-capacitance*" $reason])} {
            # signoff's whole-swing comparison may stand only where it can't serve a cell, with the
            # project's own re-simulation of the window in its place
            lappend refused "line $number: $key is an arcs capacitance row whose reason does not begin with 'tool:' and name direct-capacitance"
        }
        lappend rows [list $key $reason]
    }
    return [dict create rows $rows refused $refused]
}

proc tecapa::pending::run {options} {
    set path [file join [tecapa::kit::project_root] signoff pending]
    if {![file exists $path]} {
        error "no pending list: $path"
    }
    set result [judge [tecapa::kit::read_file $path]]
    puts "signoff/pending holds [llength [dict get $result rows]] rows:"
    foreach row [dict get $result rows] {
        puts "  [lindex $row 0]  [lindex $row 1]"
    }
    foreach refusal [dict get $result refused] {
        puts "pending FAIL: $refusal"
    }
    return [expr {[llength [dict get $result refused]] == 0}]
}
