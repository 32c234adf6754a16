namespace eval tecapa::logic {}

# function as an expression
proc tecapa::logic::to_expr {function inputs} {
    if {![regexp {^[A-Za-z0-9_ !&|^*+()']+$} $function]} {
        error "function '$function' holds characters outside Liberty's operators"
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^*+()']} $function]
    set out ""
    foreach token $tokens {
        switch -- $token {
            & - * { append out " && " }
            | - + { append out " || " }
            ^ { append out " ^ " }
            ! { append out "!" }
            ( - ) { append out $token }
            ' { error "postfix negation is not supported in '$function'" }
            default {
                if {$token ni $inputs} {
                    error "function '$function' names '$token', which is no input"
                }
                append out "\$v($token)"
            }
        }
    }
    if {[catch {evaluate_expr $out [lmap input $inputs {list $input 0}]} message]} {
        error "function '$function' can't be read: $message"
    }
    return $out
}

proc tecapa::logic::evaluate_expr {expression assignment} {
    array set v {}
    foreach pair $assignment {
        set v([lindex $pair 0]) [lindex $pair 1]
    }
    return [expr "($expression) ? 1 : 0"]
}

proc tecapa::logic::evaluate {function inputs assignment} {
    set expression [to_expr $function $inputs]
    return [evaluate_expr $expression [dict_pairs $assignment]]
}

proc tecapa::logic::dict_pairs {assignment} {
    set pairs {}
    dict for {name value} $assignment {
        lappend pairs [list $name $value]
    }
    return $pairs
}

# equal truth tables
proc tecapa::logic::same {first second inputs} {
    set one [to_expr $first $inputs]
    set other [to_expr $second $inputs]
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set assignment {}
        set position $count
        foreach name $inputs {
            incr position -1
            lappend assignment [list $name [expr {($code >> $position) & 1}]]
        }
        if {[evaluate_expr $one $assignment] != [evaluate_expr $other $assignment]} {
            return 0
        }
    }
    return 1
}

# sensitizing and quiet states of a pin, each with the edges it holds. Where the pin enables a
# three-state output, its enabling edge is sensitizing and its disabling edge quiet
proc tecapa::logic::side_states {function inputs pin {three_state ""}} {
    if {$pin ni $inputs} {
        error "$pin is not an input of '$function'"
    }
    set expression [to_expr $function $inputs]
    set disabled [expr {$three_state eq "" ? "0" : [to_expr $three_state $inputs]}]
    set sensitizing {}
    set quiet {}
    foreach state [states [lsearch -all -inline -exact -not $inputs $pin]] {
        set low [evaluate_expr $expression [dict_pairs [dict merge $state [list $pin 0]]]]
        set high [evaluate_expr $expression [dict_pairs [dict merge $state [list $pin 1]]]]
        set off_low [evaluate_expr $disabled [dict_pairs [dict merge $state [list $pin 0]]]]
        set off_high [evaluate_expr $disabled [dict_pairs [dict merge $state [list $pin 1]]]]
        if {!$off_low && !$off_high} {
            if {$low != $high} {
                lappend sensitizing [dict create state $state sense [expr {$high ? "positive_unate" : "negative_unate"}] \
                    edges {rise fall} type combinational]
            } else {
                lappend quiet [dict create state $state level $low edges {rise fall}]
            }
        } elseif {$off_low && $off_high} {
            lappend quiet [dict create state $state level z edges {rise fall}]
        } else {
            if {$low != $high} {
                error "$pin both enables the output and moves its level in '$function'"
            }
            set enable [expr {$off_low ? "rise" : "fall"}]
            set disable [expr {$off_low ? "fall" : "rise"}]
            lappend sensitizing [dict create state $state sense [expr {$off_low ? "positive_unate" : "negative_unate"}] \
                edges [list $enable] type three_state_enable]
            lappend quiet [dict create state $state level $low edges [list $disable] disables 1]
        }
    }
    return [dict create sensitizing $sensitizing quiet $quiet]
}

# every assignment of the names, first name most significant
proc tecapa::logic::states {names} {
    set result {}
    for {set code 0} {$code < (1 << [llength $names])} {incr code} {
        set state [dict create]
        set position [llength $names]
        foreach name $names {
            incr position -1
            dict set state $name [expr {($code >> $position) & 1}]
        }
        lappend result $state
    }
    return $result
}

# assignments in which a three-state output is off
proc tecapa::logic::disabled_states {three_state inputs} {
    set disabled [to_expr $three_state $inputs]
    set result {}
    foreach state [states $inputs] {
        if {[evaluate_expr $disabled [dict_pairs $state]]} {
            lappend result $state
        }
    }
    return $result
}

# labels and when conditions; a label reads NAME=LEVEL joined by dots, because pin names hold
# underscores (TE_B)
proc tecapa::logic::state_label {state} {
    if {[dict size $state] == 0} {
        return none
    }
    set parts {}
    dict for {name value} $state {
        lappend parts $name=$value
    }
    return [join $parts .]
}

proc tecapa::logic::label_state {label} {
    set state [dict create]
    if {$label eq "none"} {
        return $state
    }
    if {$label eq ""} {
        error "garbled side state ''"
    }
    foreach part [split $label .] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $part -> name value] || [dict exists $state $name]} {
            error "garbled side state '$label'"
        }
        dict set state $name $value
    }
    return $state
}

proc tecapa::logic::state_when {state} {
    set parts {}
    dict for {name value} $state {
        lappend parts [expr {$value ? $name : "!$name"}]
    }
    return [join $parts &]
}

proc tecapa::logic::output_level {function inputs pin state level} {
    return [evaluate $function $inputs [dict merge $state [list $pin $level]]]
}

proc tecapa::logic::to_verilog {function {three_state ""}} {
    set value [string map {! ~ * & + |} $function]
    if {$three_state eq ""} {
        return $value
    }
    return "([string map {! ~ * & + |} $three_state]) ? 1'bz : ($value)"
}
