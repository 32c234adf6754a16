namespace eval tecapa::measure {}

# results printed by a deck as "name = value"; every expected name must be there once, numeric
proc tecapa::measure::read_results {log expected} {
    if {![file exists $log]} {
        error "no ngspice output: $log"
    }
    return [parse [tecapa::kit::read_file $log] $expected $log]
}

proc tecapa::measure::parse {text expected origin} {
    set found [dict create]
    foreach line [split $text \n] {
        # ngspice runs on after a refused command, so its complaints are errors of the job
        if {[regexp -nocase {^\s*error\y|\yfailed\y|^\s*fatal\y|out of interval|no such vector|timestep too small|too many args|^\s*alter:|simulation interrupted|^\s*warning: can't} $line]} {
            error "$origin: ngspice reports '[string trim $line]'"
        }
        if {![regexp {^(\S+) = (.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $expected} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$origin: $name is printed twice"
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$origin: $name is '$value', not a number"
        }
        dict set found $name $value
    }
    foreach name $expected {
        if {![dict exists $found $name]} {
            error "$origin: no result for $name"
        }
    }
    return $found
}
