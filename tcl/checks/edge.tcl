namespace eval tecapa::edgecheck {
    # the input source of signoff's own decks against the characteriser's source at the same slew
    variable cell sg13g2_inv_1
    variable corner tt
    variable bound_fraction 0.001
    variable decks build/signoff/tecapa/models
}

# the PWL lists of the source that drives the node, from its own line (continuation lines joined)
# and from every alter of it in the control block
proc tecapa::edgecheck::sources {text node origin} {
    regsub -all {\n\+} $text " " joined
    set name ""
    set lists {}
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*(v\S*)\s+(\S+)\s+0\s+pwl\s*\((.*)\)\s*$} $line -> source net body]
                && [string tolower $net] eq [string tolower $node]} {
            set name [string tolower $source]
            lappend lists $body
        }
    }
    if {$name eq ""} {
        error "$origin: no PWL source drives $node"
    }
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*alter\s+@(\S+)\[pwl\]\s*=\s*\[(.*)\]\s*$} $line -> source body]
                && [string tolower $source] eq $name} {
            lappend lists $body
        }
    }
    set found {}
    foreach body $lists {
        set words [regexp -inline -all {[^\s,]+} $body]
        if {[llength $words] % 2} {
            error "$origin: the source of $node holds no list of time and value pairs"
        }
        set points {}
        foreach {time value} $words {
            if {![tecapa::measure::finite $time] || ![tecapa::measure::finite $value]} {
                error "$origin: the source of $node holds '$time $value'"
            }
            if {[llength $points] > 0 && $time <= [lindex $points end-1]} {
                error "$origin: the source of $node runs back in time at $time"
            }
            lappend points $time $value
        }
        lappend found $points
    }
    return $found
}

# the edges of a source, each from its last point at one rail to its first point at the other
proc tecapa::edgecheck::edges {points vdd} {
    set rail [expr {1e-6 * $vdd}]
    set edges {}
    set start -1
    set count [expr {[llength $points] / 2}]
    for {set k 0} {$k < $count} {incr k} {
        set value [lindex $points [expr {2 * $k + 1}]]
        set low [expr {abs($value) <= $rail}]
        set high [expr {abs($value - $vdd) <= $rail}]
        if {$start >= 0 && ($low || $high) && $low != $from_low} {
            lappend edges [lrange $points [expr {2 * $start}] [expr {2 * $k + 1}]]
            set start -1
        }
        if {$low || $high} {
            set start $k
            set from_low $low
        }
    }
    return $edges
}

# the first instant a source passes a voltage
proc tecapa::edgecheck::passes {points level} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "the source never passes [format %.6g $level] V"
}

# the largest difference, in slews, between two sources of one edge at every hundredth of the
# swing, each counted from its own crossing of the lower slew threshold
proc tecapa::edgecheck::compare {theirs ours vdd lower upper} {
    set rise [expr {[lindex $theirs 1] < [lindex $theirs end]}]
    if {$rise != ([lindex $ours 1] < [lindex $ours end])} {
        error "the two sources move in opposite directions"
    }
    set low [expr {$vdd * ($rise ? $lower : 1.0 - $lower)}]
    set high [expr {$vdd * ($rise ? $upper : 1.0 - $upper)}]
    set their_origin [passes $theirs $low]
    set our_origin [passes $ours $low]
    set slew [expr {[passes $theirs $high] - $their_origin}]
    if {!($slew > 0)} {
        error "the source has no 20 to 80 % time"
    }
    set worst 0.0
    set where 0
    for {set k 1} {$k < 100} {incr k} {
        set level [expr {$vdd * $k / 100.0}]
        set difference [expr {abs(([passes $theirs $level] - $their_origin) - ([passes $ours $level] - $our_origin)) / $slew}]
        if {$difference > $worst} {
            set worst $difference
            set where $k
        }
    }
    return [list $slew [expr {$rise ? "rise" : "fall"}] $worst $where]
}

# every edge of the cell's input in one deck against the characteriser's at its slew
proc tecapa::edgecheck::judge_deck {path bench} {
    set pin [lindex [dict get $bench inputs] 0]
    set vdd [dict get $bench vdd]
    set thresholds [dict get $bench thresholds]
    set results {}
    foreach source [sources [tecapa::kit::read_file $path] $pin $path] {
        foreach theirs [edges $source $vdd] {
            set edge [expr {[lindex $theirs 1] < [lindex $theirs end] ? "rise" : "fall"}]
            set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
            set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
            set first [passes $theirs [expr {$vdd * ($edge eq "rise" ? $lower : 1.0 - $lower)}]]
            set second [passes $theirs [expr {$vdd * ($edge eq "rise" ? $upper : 1.0 - $upper)}]]
            set slew [expr {($second - $first) / [dict get $bench derate]}]
            set ours [tecapa::deck::ramp $bench [tecapa::deck::plan $bench held $slew 0 $edge]]
            lappend results [compare $theirs $ours $vdd $lower $upper]
        }
    }
    return $results
}

proc tecapa::edgecheck::run {options} {
    variable cell
    variable corner
    variable bound_fraction
    variable decks
    set folder [file join $decks $cell $corner]
    set paths [lsort [glob -nocomplain -directory $folder *.sp]]
    if {[llength $paths] == 0} {
        error "no deck of signoff in $folder: run signoff first"
    }
    set bench [tecapa::bench::make $cell $corner]
    set lines {}
    set edges {}
    set pass 1
    foreach path $paths {
        foreach result [judge_deck $path $bench] {
            lassign $result slew edge worst where
            lappend edges $edge
            set ok [expr {$worst <= $bound_fraction}]
            if {!$ok} {
                set pass 0
            }
            lappend lines [format "signoff-edge %s %s: %s edge at slew %.6g ns, largest difference %.5f %% of the slew at %d %% of VDD, bound %.2f %%: %s" \
                $cell [file tail $path] $edge [expr {$slew * 1e9}] [expr {100 * $worst}] $where [expr {100 * $bound_fraction}] \
                [expr {$ok ? "PASS" : "FAIL"}]]
        }
    }
    foreach edge {rise fall} {
        if {$edge ni $edges} {
            error "the decks in $folder hold no $edge edge of [lindex [dict get $bench inputs] 0]"
        }
    }
    puts [join $lines \n]
    if {!$pass} {
        puts "signoff-edge FAIL: $cell"
    }
    return $pass
}
