package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * max(1.0, abs($e))} {return 0}
    }
    return 1
}
tcltest::customMatch close close_to

# f = 1 + 2x + 5y + 3xy on a non-uniform grid; bilinear interpolation gives f exactly
set xs {0 1 3}
set ys {0 2 7}
set table [dict create]
foreach x $xs {
    foreach y $ys {
        dict set table [list $x $y] [expr {1 + 2 * $x + 5 * $y + 3 * $x * $y}]
    }
}

test grid-bilinear-inside {off the grid in both axes} -body {
    tecapa::grid::bilinear $xs $ys $table 0.4 1.1
} -match close -result [expr {1 + 0.8 + 5.5 + 3 * 0.44}]

test grid-bilinear-last {inside the last interval of both axes} -body {
    tecapa::grid::bilinear $xs $ys $table 2.2 5.5
} -match close -result [expr {1 + 4.4 + 27.5 + 3 * 12.1}]

test grid-bilinear-corner {at the upper corner} -body {
    tecapa::grid::bilinear $xs $ys $table 3 7
} -match close -result 105

test grid-bilinear-own-cell {only the corners of the cell that holds the point count} -body {
    tecapa::grid::bilinear $xs $ys [dict replace $table {0 0} 1000 {1 0} -1000] 2.2 5.5
} -match close -result [expr {1 + 4.4 + 27.5 + 3 * 12.1}]

test grid-bilinear-outside {outside the table fails} -body {
    tecapa::grid::bilinear $xs $ys $table 1.5 7.01
} -returnCodes error -match glob -result {7.01 lies outside the axis 0 to 7}

test grid-bilinear-missing {a missing table entry fails and is named} -body {
    tecapa::grid::bilinear $xs $ys [dict remove $table {3 7}] 2.2 5.5
} -returnCodes error -match glob -result {table has no value at 3 7}

set line {0 1.0 1 4.0 3 5.0}

test grid-linear {within, in the last interval and at the upper end} -body {
    lmap x {0.5 2 3} {tecapa::grid::linear {0 1 3} $line $x}
} -match close -result {2.5 4.5 5.0}

test grid-linear-outside {outside the table fails} -body {
    tecapa::grid::linear {0 1 3} $line -0.1
} -returnCodes error -match glob -result {*outside the axis*}

test grid-linear-missing {a missing table entry fails} -body {
    tecapa::grid::linear {0 1 3} [dict remove $line 3] 2
} -returnCodes error -match glob -result {*3*}

# R12: refinement, direct check and signoff look at different points
test grid-points-apart {probes, check points and midpoints share no point on the kit's grid} -body {
    set shared {}
    foreach axis [tecapa::kit::index sg13g2_inv_1 tt] {
        set probes [lmap p [tecapa::grid::probe_points $axis] {format %.6g $p}]
        set checks [lmap p [concat {*}[tecapa::grid::check_points $axis]] {format %.6g $p}]
        set middles [lmap p [tecapa::grid::midpoints $axis] {format %.6g $p}]
        foreach {one other} [list $probes $checks $probes $middles $checks $middles] {
            foreach p $one {
                if {$p in $other} {
                    lappend shared $p
                }
            }
        }
    }
    set shared
} -result {}

test grid-limit-last {the 8000th point passes} -body {
    tecapa::refine::reserve_points 7999 1 tt
} -result 8000

test grid-limit-past {the 8001st point fails} -body {
    tecapa::refine::reserve_points 8000 1 tt
} -returnCodes error -match glob -result {point limit: tt would need 8001 *more than 8000}

test grid-limit-one-table {one table past the limit fails} -body {
    tecapa::refine::reserve_points 0 8001 tt
} -returnCodes error -match glob -result {point limit*8001*}

# a 2x2 switching table with distinct corners, and probes at slew 0.2 or load 0.03
proc entry {added_slews added_loads} {
    dict create slews {0.1 0.3} loads {0.01 0.05} probed_slews {} probed_loads {} \
        added_slews $added_slews added_loads $added_loads data [dict create switching_A_none {
            {0.1 0.01} {rise 2.0 fall 2.2} {0.1 0.05} {rise 2.4 fall 2.6}
            {0.3 0.01} {rise 3.0 fall 3.2} {0.3 0.05} {rise 3.4 fall 3.6}}]
}

proc slew_probes {offset} {
    dict create switching_A_none [dict create \
        {0.2 0.01} [dict create rise [expr {2.5 + $offset}] fall 2.7] {0.2 0.05} {rise 2.9 fall 3.1}]
}

proc load_probes {offset} {
    dict create switching_A_none [dict create \
        {0.1 0.03} [dict create rise [expr {2.2 + $offset}] fall 2.4] {0.3 0.03} {rise 3.2 fall 3.4}]
}

proc grid_of {entry} {
    list [dict get $entry slews] [dict get $entry loads] [dict get $entry added_slews] [dict get $entry added_loads] \
        [lsort [dict keys [dict get $entry data switching_A_none]]]
}

set plain {{0.1 0.3} {0.01 0.05} 0 0 {{0.1 0.01} {0.1 0.05} {0.3 0.01} {0.3 0.05}}}

test grid-probe-within {a probe within 2.5 % adds no point} -body {
    set result [tecapa::refine::judge_probes [entry 0 0] [slew_probes 0.06]]
    list [grid_of $result] [dict get $result probed_slews]
} -result [list $plain {{0.1 0.3}}]

# below 2 fF the 0.05 fF floor is the larger margin
proc small_entry {} {
    set low [entry 0 0]
    dict set low data switching_A_none [dict create {0.1 0.01} {rise 1.0} {0.1 0.05} {rise 0.92} \
        {0.3 0.01} {rise 1.0} {0.3 0.05} {rise 0.92}]
    return $low
}

test grid-probe-floor-within {a small probe 0.04 fF off adds no point} -body {
    set probes [dict create switching_A_none {{0.1 0.03} {rise 1.0} {0.3 0.03} {rise 0.96}}]
    dict get [tecapa::refine::judge_probes [small_entry] $probes] loads
} -result {0.01 0.05}

test grid-probe-floor-past {a small probe 0.06 fF off adds its load} -body {
    set probes [dict create switching_A_none {{0.1 0.03} {rise 1.02} {0.3 0.03} {rise 0.96}}]
    dict get [tecapa::refine::judge_probes [small_entry] $probes] loads
} -result {0.01 0.03 0.05}

test grid-probe-past {a probe just past 2.5 % adds its slew} -body {
    grid_of [tecapa::refine::judge_probes [entry 0 0] [slew_probes 0.066]]
} -result {{0.1 0.2 0.3} {0.01 0.05} 1 0 {{0.1 0.01} {0.1 0.05} {0.2 0.01} {0.2 0.05} {0.3 0.01} {0.3 0.05}}}

test grid-probe-slew-limit {a ninth added slew fails} -body {
    tecapa::refine::judge_probes [entry 8 0] [slew_probes 0.066]
} -returnCodes error -match glob -result {slew axis would gain more than 8 points}

test grid-probe-load-limit {a ninth added load fails} -body {
    tecapa::refine::judge_probes [entry 0 8] [load_probes 0.2]
} -returnCodes error -match glob -result {load axis would gain more than 8 points}

test grid-probe-eighth {the eighth added slew passes} -body {
    lrange [grid_of [tecapa::refine::judge_probes [entry 7 0] [slew_probes 0.066]]] 0 2
} -result {{0.1 0.2 0.3} {0.01 0.05} 8}

# delays and slews: a margin of 2.5 % or 1 ps, whichever is larger, on either side of the probe.
# A 2 x 2 switching table whose corners all differ; the probe sits at slew 0.2, where the
# interpolation gives 0.2 ns at load 0.01 and 0.3 ns at load 0.05
proc timed_entry {} {
    dict create slews {0.1 0.3} loads {0.01 0.05} probed_slews {} probed_loads {} added_slews 0 added_loads 0 \
        data [dict create switching_A_none {
            {0.1 0.01} {delay_fall 0.1 slew_rise 0.012} {0.1 0.05} {delay_fall 0.2 slew_rise 0.016}
            {0.3 0.01} {delay_fall 0.3 slew_rise 0.028} {0.3 0.05} {delay_fall 0.4 slew_rise 0.032}}]
}

proc timed_probe {delay {slew 0.02}} {
    dict create switching_A_none [dict create \
        {0.2 0.01} [dict create delay_fall $delay slew_rise $slew] {0.2 0.05} {delay_fall 0.3 slew_rise 0.024}]
}

test grid-delay-within-above {a delay 0.005 ns below the interpolation of 0.2, within 2.5 % of 0.205, adds nothing} -body {
    dict get [tecapa::refine::judge_probes [timed_entry] [timed_probe 0.205]] slews
} -result {0.1 0.3}

test grid-delay-past-above {a delay 0.0053 ns off, past 2.5 % of 0.2053, adds its slew} -body {
    dict get [tecapa::refine::judge_probes [timed_entry] [timed_probe 0.2053]] slews
} -result {0.1 0.2 0.3}

test grid-delay-within-below {a delay 0.0048 ns above the measured 0.1952, within its 2.5 %, adds nothing} -body {
    dict get [tecapa::refine::judge_probes [timed_entry] [timed_probe 0.1952]] slews
} -result {0.1 0.3}

test grid-delay-past-below {a delay 0.0049 ns above the measured 0.1951, past its 2.5 %, adds its slew} -body {
    dict get [tecapa::refine::judge_probes [timed_entry] [timed_probe 0.1951]] slews
} -result {0.1 0.2 0.3}

test grid-slew-floor-within {a slew 0.9 ps off, under the 1 ps floor, adds nothing} -body {
    dict get [tecapa::refine::judge_probes [timed_entry] [timed_probe 0.2 0.0209]] slews
} -result {0.1 0.3}

test grid-slew-floor-past {a slew 1.1 ps off, past the 1 ps floor, adds its slew} -body {
    dict get [tecapa::refine::judge_probes [timed_entry] [timed_probe 0.2 0.0189]] slews
} -result {0.1 0.2 0.3}

test grid-reason {an added line keeps the largest of its misses, with the table and the figure} -body {
    lindex [dict get [tecapa::refine::judge_probes [timed_entry] [timed_probe 0.22 0.0189]] reasons] 0
} -result {slews 0.2 switching_A_none delay_fall 0.22 0.2}

test grid-reason-order {the same largest miss is kept when the figures come in the other order} -body {
    set probes [dict create switching_A_none [dict create \
        {0.2 0.01} {slew_rise 0.0189 delay_fall 0.22} {0.2 0.05} {slew_rise 0.024 delay_fall 0.3}]]
    lrange [lindex [dict get [tecapa::refine::judge_probes [timed_entry] $probes] reasons] 0] 2 3
} -result {switching_A_none delay_fall}

cleanupTests
