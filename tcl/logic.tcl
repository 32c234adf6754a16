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

# sensitizing and quiet states
proc tecapa::logic::side_states {function inputs pin} {
    if {$pin ni $inputs} {
        error "$pin is not an input of '$function'"
    }
    set expression [to_expr $function $inputs]
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set sensitizing {}
    set quiet {}
    set count [expr {1 << [llength $others]}]
    for {set code 0} {$code < $count} {incr code} {
        set state [dict create]
        set position [llength $others]
        foreach name $others {
            incr position -1
            dict set state $name [expr {($code >> $position) & 1}]
        }
        set low [evaluate_expr $expression [dict_pairs [dict merge $state [list $pin 0]]]]
        set high [evaluate_expr $expression [dict_pairs [dict merge $state [list $pin 1]]]]
        if {$low != $high} {
            lappend sensitizing [dict create state $state sense [expr {$high ? "positive_unate" : "negative_unate"}]]
        } else {
            lappend quiet [dict create state $state level $low]
        }
    }
    return [dict create sensitizing $sensitizing quiet $quiet]
}

# labels and when conditions
proc tecapa::logic::state_label {state} {
    if {[dict size $state] == 0} {
        return none
    }
    set parts {}
    dict for {name value} $state {
        lappend parts $name$value
    }
    return [join $parts _]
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

proc tecapa::logic::to_verilog {function} {
    return [string map {! ~ * & + |} $function]
}
