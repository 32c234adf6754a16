package require tcltest
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-hand-[pid]-[clock clicks]]
file mkdir $scratch_root
tcltest::configure {*}$argv -tmpdir $scratch_root
namespace import tcltest::test tcltest::cleanupTests
file delete -force $scratch_root

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa

# the characteriser's and the direct check's decks on a cell whose charges have a closed form
set bench [dict create cell linear_nand corner tt function "!(A&B)" inputs {A B} output Y three_state "" \
    ports {Y A B VDD VSS} netlist [tecapa::kit::read_file [file join $here cases linear_nand.sp]] \
    section mos_tt temp 25 vdd 1.2 thresholds [tecapa::kit::thresholds tt] derate 1.0]

# charge into the A to Y capacitor as v = V(A,Y) moves from v0 to v1, in fC
proc miller_charge {v0 v1} {
    set primitive {{v} {expr {2.0 * $v + 0.2 * log(cosh(($v - 0.6) / 0.2))}}}
    return [expr {[apply $primitive $v1] - [apply $primitive $v0]}]
}

# capacitance in fF over the 20 to 80 % window, with Y at a fixed level or following 1.2 - A
proc hand {edge output} {
    lassign [expr {$edge eq "rise" ? {0.24 0.96} : {0.96 0.24}}] a0 a1
    if {$output eq "follows"} {
        set y0 [expr {1.2 - $a0}]
        set y1 [expr {1.2 - $a1}]
    } else {
        set y0 $output
        set y1 $output
    }
    set charge [expr {2.0 * ($a1 - $a0) + [miller_charge [expr {$a0 - $y0}] [expr {$a1 - $y1}]]}]
    return [expr {$charge / ($a1 - $a0)}]
}

# the same over one receiver segment, from the input level a0 to a1
proc hand_segment {a0 a1 output} {
    if {$output eq "follows"} {
        set y0 [expr {1.2 - $a0}]
        set y1 [expr {1.2 - $a1}]
    } else {
        set y0 $output
        set y1 $output
    }
    set charge [expr {2.0 * ($a1 - $a0) + [miller_charge [expr {$a0 - $y0}] [expr {$a1 - $y1}]]}]
    return [expr {$charge / ($a1 - $a0)}]
}

# rows of the committed input edge: time in slews from the 20 % crossing, against the share of the
# swing, read here apart from the characteriser
proc edge_rows {} {
    set f [open [file join [file dirname $::here] decks input_edge.csv]]
    set lines [lrange [split [string trim [read $f]] \n] 2 end]
    close $f
    return [lmap line $lines {split $line ,}]
}

# the share of the swing at a time in slews, by linear interpolation between rows
proc share_at {time} {
    set rows [edge_rows]
    if {$time <= [lindex $rows 0 0]} {
        return 0.0
    }
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous t0 s0
        lassign $row t1 s1
        if {$time <= $t1} {
            return [expr {$s0 + ($time - $t0) * ($s1 - $s0) / ($t1 - $t0)}]
        }
    }
    return 1.0
}

# the switching value with the output's lag: Y follows 1.2 - A through 100 ohm on the load and the
# cell's 1 fF, which delays it by about tau = 100 ohm times the capacitance. The Miller charge
# depends only on V(A,Y) at the window's ends, where A passes 20 and 80 % of the swing at times 0
# and 1 slew, and Y is 1.2 V less A a time tau earlier
proc hand_lagged {edge slew_ns load_pf {times {0.0 1.0}}} {
    set lag [expr {100 * ($load_pf * 1e-12 + 1e-15) / ($slew_ns * 1e-9)}]
    set ends {}
    foreach time $times {
        set now [share_at $time]
        set before [share_at [expr {$time - $lag}]]
        if {$edge eq "fall"} {
            set now [expr {1.0 - $now}]
            set before [expr {1.0 - $before}]
        }
        lappend ends [expr {1.2 * $now}] [expr {1.2 * $now + 1.2 * $before - 1.2}]
    }
    lassign $ends a0 v0 a1 v1
    return [expr {(2.0 * ($a1 - $a0) + [miller_charge $v0 $v1]) / ($a1 - $a0)}]
}

proc close_to {expected actual} {
    expr {abs($actual - $expected) <= 0.01 * abs($expected)}
}
tcltest::customMatch one_percent close_to

set scratch [tcltest::makeDirectory hand]
set tables [dict create \
    switching [dict create kind switching pin A state {B 1} edges {rise fall} enable 0] \
    held_rise [dict create kind held pin A state {B 1} edge rise enable 0] \
    held_fall [dict create kind held pin A state {B 1} edge fall enable 0] \
    held_b [dict create kind held pin B state {A 1} edge rise enable 0] \
    quiet [dict create kind quiet pin A state {B 0} edges {rise fall} floating 0 disables 0]]
set dirs {}
# the behavioural capacitor makes ngspice's step collapse behind a quiet output on some loads (up to
# 64.8 fF here, and at 0.3 pF on the rising input edge, while 0.2, 0.5 and 1 pF run in about 850
# steps), so the quiet deck takes 0.5 pF; its hand value does not depend on the load
set single {
    switching {{0.174 0.0234} {1.263 0.3}}
    held_rise {{0.174 0}}
    held_fall {{0.174 0}}
    held_b {{0.174 0}}
    quiet {{0.174 0.5}}
}
dict for {name table} $tables {
    set table_points [dict get $single $name]
    dict set dirs $name [tecapa::deck::write_deck $bench $table $table_points [file join $scratch $name]]
}
set direct_dir [file join $scratch direct]
tecapa::direct::deck $bench A switching B=1 fall {{0.5 0.1}} $direct_dir
set tecapa::pool::quiet 1
set runs [tecapa::pool::run [concat [dict values $dirs] [list $direct_dir]] 2]

proc measured {name edge {point {0.174 0.0234}}} {
    global bench tables dirs
    set table [dict get $tables $name]
    if {$name ne "switching"} {
        set point [lindex [dict get $::single $name] 0]
    }
    set result [tecapa::measure::read_deck $bench $table [list $point] [dict get $dirs $name]]
    return [dict get $result $point $edge]
}

test hand-runs {every deck ends well} -body {
    lsort -unique [lmap dir [dict keys $runs] {dict get $runs $dir status}]
} -result ok

test hand-switching {switching doubles the swing on the A to Y capacitor less the output's lag, both edges} -body {
    list [close_to [hand_lagged rise 0.174 0.0234] [measured switching rise]] \
        [close_to [hand_lagged fall 0.174 0.0234] [measured switching fall]] \
        [close_to [hand_lagged rise 1.263 0.3] [measured switching rise {1.263 0.3}]]
} -result {1 1 1}

test hand-lag-matters {the closed form with the lag lies closer to ngspice than the one without it, on both edges} -body {
    lmap edge {rise fall} {
        set measured [measured switching $edge]
        expr {abs([hand_lagged $edge 0.174 0.0234] - $measured) < abs([hand $edge follows] - $measured)}
    }
} -result {1 1}

test hand-held-rise {held rise forces Y at 1.2 V, its level before A rises} -body {
    measured held_rise rise
} -match one_percent -result [hand rise 1.2]

test hand-held-fall {held fall forces Y at 0 V, its level before A falls} -body {
    measured held_fall fall
} -match one_percent -result [hand fall 0.0]

test hand-held-edges-differ {the two held edges differ by more than the test's tolerance} -body {
    expr {abs([hand rise 1.2] - [hand fall 0.0]) > 0.3}
} -result 1

test hand-quiet {with B low, Y stays at 1.2 V on both edges} -body {
    list [close_to [hand rise 1.2] [measured quiet rise]] [close_to [hand fall 1.2] [measured quiet fall]]
} -result {1 1}

# receiver segments: the characteriser splits at the delay threshold, 0.6 V, and numbers the
# segments in time order, so a falling edge's first segment runs from 0.96 V down to 0.6 V
proc segments {name edge {point {0.174 0.0234}}} {
    global bench tables dirs
    set table [dict get $tables $name]
    if {$name ne "switching"} {
        set point [lindex [dict get $::single $name] 0]
    }
    set result [dict get [tecapa::measure::read_deck $bench $table [list $point] [dict get $dirs $name]] $point]
    return [list [dict get $result ${edge}_1] [dict get $result ${edge}_2] [dict get $result $edge]]
}

test hand-segments-held {held segments in time order against the closed form, both edges} -body {
    lassign [segments held_rise rise] rise1 rise2
    lassign [segments held_fall fall] fall1 fall2
    list [close_to [hand_segment 0.24 0.6 1.2] $rise1] [close_to [hand_segment 0.6 0.96 1.2] $rise2] \
        [close_to [hand_segment 0.96 0.6 0.0] $fall1] [close_to [hand_segment 0.6 0.24 0.0] $fall2]
} -result {1 1 1 1}

test hand-segments-differ {the falling held segments differ by more than the test's tolerance, so a swap shows} -body {
    expr {abs([hand_segment 0.96 0.6 0.0] - [hand_segment 0.6 0.24 0.0]) > 0.05 * [hand_segment 0.6 0.24 0.0]}
} -result 1

# the output lags the input by 2.4 ps behind its 100 ohm, which the closed form takes at each end of
# a segment; the segments differ by a fifth
proc within_two_percent {expected actual} {
    expr {abs($actual - $expected) <= 0.02 * abs($expected)}
}

test hand-segments-switching {switching segments against the closed form with the lag within 2 %, both edges} -body {
    lassign [segments switching rise] rise1 rise2
    lassign [segments switching fall] fall1 fall2
    set middle [lindex [lsearch -inline -index 1 -real [edge_rows] 0.5] 0]
    set first [list 0.0 $middle]
    set second [list $middle 1.0]
    list [within_two_percent [hand_lagged rise 0.174 0.0234 $first] $rise1] [within_two_percent [hand_lagged rise 0.174 0.0234 $second] $rise2] \
        [within_two_percent [hand_lagged fall 0.174 0.0234 $first] $fall1] [within_two_percent [hand_lagged fall 0.174 0.0234 $second] $fall2] \
        [expr {[hand_segment 0.6 0.96 follows] - [hand_segment 0.24 0.6 follows] > 0.15 * [hand_segment 0.24 0.6 follows]}]
} -result {1 1 1 1 1}

test hand-segments-mean {with the split midway between symmetric thresholds, the mean of the segments is the whole window within 0.5 %} -body {
    set result {}
    foreach {name edge} {switching rise switching fall held_rise rise held_fall fall} {
        lassign [segments $name $edge] first second whole
        lappend result [expr {abs(($first + $second) / 2.0 - $whole) <= 0.005 * $whole}]
    }
    set result
} -result {1 1 1 1}

test hand-segments-linear {B sees a linear 1 fF capacitor, so its segments are equal} -body {
    lassign [segments held_b rise] first second whole
    list [close_to 1.0 $first] [close_to 1.0 $second] [expr {abs($first - $second) <= 0.002}]
} -result {1 1 1}

test hand-delay-slew {the output lags the ramp by 100 ohm times the load and keeps its slew, both edges} -body {
    set point {0.174 0.0234}
    set lag [expr {100 * (0.0234e-12 + 1e-15) * 1e9}]
    set result [dict get [tecapa::measure::read_deck $bench [dict get $tables switching] [list $point] [dict get $dirs switching]] $point]
    list [expr {abs([dict get $result delay_rise] - $lag) < 0.0005 && abs([dict get $result delay_fall] - $lag) < 0.0005}] \
        [close_to 0.174 [dict get $result slew_rise]] [close_to 0.174 [dict get $result slew_fall]]
} -result {1 1 1}

test hand-direct {the direct check's own deck gives the switching value} -body {
    set charge [dict get [tecapa::measure::read_results [file join $direct_dir ngspice.log] {p0.charge}] p0.charge]
    tecapa::direct::capacitance $charge [tecapa::direct::stimulus [dict get $bench thresholds] 1.0 1.2 0.5 fall]
} -match one_percent -result [hand_lagged fall 0.5 0.1]

# the charge over the whole run and its parts, each over the whole swing of 1.2 V, in fF: the input
# moves from a0 to a1 while Y moves from y0 to y1
proc hand_part {edge a0 a1 y0 y1} {
    set charge [expr {2.0 * ($a1 - $a0) + [miller_charge [expr {$a0 - $y0}] [expr {$a1 - $y1}]]}]
    return [expr {$charge / ($edge eq "rise" ? 1.2 : -1.2)}]
}

# the same between two times of the edge in slews, with Y following 1.2 V less A a lag earlier
proc hand_lagged_part {edge slew_ns load_pf t0 t1} {
    set lag [expr {100 * ($load_pf * 1e-12 + 1e-15) / ($slew_ns * 1e-9)}]
    set ends {}
    foreach time [list $t0 $t1] {
        set now [share_at $time]
        set before [share_at [expr {$time - $lag}]]
        if {$edge eq "fall"} {
            set now [expr {1.0 - $now}]
            set before [expr {1.0 - $before}]
        }
        lappend ends [expr {1.2 * $now}] [expr {1.2 - 1.2 * $before}]
    }
    lassign $ends a0 y0 a1 y1
    return [hand_part $edge $a0 $a1 $y0 $y1]
}

proc split_of {name edge {point {0.174 0.0234}}} {
    global bench tables dirs
    if {$name ne "switching"} {
        set point [lindex [dict get $::single $name] 0]
    }
    set result [dict get [tecapa::measure::read_deck $bench [dict get $tables $name] [list $point] [dict get $dirs $name]] $point]
    return [lmap figure {whole pre inside tail post} {dict get $result ${edge}_$figure}]
}

proc within {bound expected actual} {
    expr {abs($actual - $expected) <= $bound}
}

test hand-charge-quiet {with Y still at 1.2 V, the whole run and its parts against the closed form, both edges} -body {
    set result {}
    foreach {edge levels} {rise {0.0 0.24 0.96 1.2} fall {1.2 0.96 0.24 0.0}} {
        lassign $levels start lower upper end
        lassign [split_of quiet $edge] whole before inside tail after
        lappend result [close_to [hand_part $edge $start $end 1.2 1.2] $whole] \
            [close_to [hand_part $edge $start $lower 1.2 1.2] $before] \
            [close_to [hand_part $edge $lower $upper 1.2 1.2] $inside] \
            [close_to [hand_part $edge $upper $end 1.2 1.2] $tail] [within 0.002 0.0 $after]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test hand-charge-switching {switching: the whole run moves Y over the swing whatever its lag, and the parts follow the lag within 2 %, both edges} -body {
    set rows [edge_rows]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set result {}
    foreach {edge ends} {rise {0.0 1.2 1.2 0.0} fall {1.2 0.0 0.0 1.2}} {
        lassign [split_of switching $edge] whole before inside tail after
        set parts [list [hand_lagged_part $edge 0.174 0.0234 $first 0.0] [hand_lagged_part $edge 0.174 0.0234 0.0 1.0] \
            [hand_lagged_part $edge 0.174 0.0234 1.0 $last]]
        set hand_after [expr {[hand_part $edge {*}$ends] - [tcl::mathop::+ {*}$parts]}]
        puts [format "hand: switching %s, whole %.4f fF (closed form %.4f), before %.4f (%.4f), window %.4f (%.4f), tail %.4f (%.4f), after %.4f (%.4f)" \
            $edge $whole [hand_part $edge {*}$ends] $before [lindex $parts 0] $inside [lindex $parts 1] $tail [lindex $parts 2] $after $hand_after]
        lappend result [close_to [hand_part $edge {*}$ends] $whole] [within_two_percent [lindex $parts 0] $before] \
            [within_two_percent [lindex $parts 1] $inside] [within_two_percent [lindex $parts 2] $tail] [within 0.01 $hand_after $after]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test hand-charge-parts-differ {the part before the window and the tail differ by more than a fifth by hand, so a swap of the two shows} -body {
    set rows [edge_rows]
    set before [hand_lagged_part rise 0.174 0.0234 [lindex $rows 0 0] 0.0]
    set tail [hand_lagged_part rise 0.174 0.0234 1.0 [lindex $rows end 0]]
    expr {abs($tail - $before) > 0.2 * $before}
} -result 1

puts [format "hand: switching with the lag %.4f / %.4f fF (ngspice %.4f / %.4f), held rise %.4f fF, held fall %.4f fF, quiet %.4f fF" \
    [hand_lagged rise 0.174 0.0234] [hand_lagged fall 0.174 0.0234] [measured switching rise] [measured switching fall] \
    [hand rise 1.2] [hand fall 0.0] [hand rise 1.2]]
# an exit status, so that a planted fault can be told from a clean copy
set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch_root
exit [expr {$failed > 0}]
