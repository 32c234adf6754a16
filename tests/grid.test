package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * abs($e) + 1e-21} {return 0}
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

test grid-limit-last {the 4000th transient of a cell passes} -body {
    tecapa::refine::reserve sg13g2_inv_1 tt 3999 1
} -result 4000

test grid-limit-past {the 4001st transient of a cell fails} -body {
    tecapa::refine::reserve sg13g2_inv_1 tt 4000 1
} -returnCodes error -result {transient limit: sg13g2_inv_1 would need 4001 transients at tt, more than 4000}

test grid-limit-one-table {one round past the limit fails} -body {
    tecapa::refine::reserve sg13g2_inv_1 tt 0 4001
} -returnCodes error -match glob -result {transient limit*4001*}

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
} -result [list $plain {{0.1 0.3 0.01} {0.1 0.3 0.05}}]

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

test grid-probe-slew-limit {a thirteenth added slew fails} -body {
    tecapa::refine::judge_probes [entry 12 0] [slew_probes 0.066]
} -returnCodes error -match glob -result {slew axis would gain more than 12 points}

test grid-probe-load-limit {a thirteenth added load fails} -body {
    tecapa::refine::judge_probes [entry 0 12] [load_probes 0.2]
} -returnCodes error -match glob -result {load axis would gain more than 12 points}

test grid-probe-twelfth {the twelfth added slew passes} -body {
    lrange [grid_of [tecapa::refine::judge_probes [entry 11 0] [slew_probes 0.066]]] 0 2
} -result {{0.1 0.2 0.3} {0.01 0.05} 12}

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

# receiver segments: a margin of 5 % or 0.1 fF, the bound of direct-receiver, where the whole
# window has half of it. The probe at slew 0.2 interpolates to 2.5 fF at load 0.01
proc segment_entry {} {
    dict create slews {0.1 0.3} loads {0.01 0.05} probed_slews {} probed_loads {} added_slews 0 added_loads 0 \
        data [dict create switching_A_none {
            {0.1 0.01} {rise 2.0 rise_2 2.0 fall_1 1.0} {0.1 0.05} {rise 2.4 rise_2 2.4 fall_1 0.9}
            {0.3 0.01} {rise 3.0 rise_2 3.0 fall_1 1.0} {0.3 0.05} {rise 3.4 rise_2 3.4 fall_1 0.94}}]
}

proc segment_probe {whole second {first 1.0}} {
    dict create switching_A_none [dict create \
        {0.2 0.01} [dict create rise $whole rise_2 $second fall_1 $first] {0.2 0.05} {rise 2.9 rise_2 2.9 fall_1 0.92}]
}

test grid-segment-within {a segment 0.12 fF off at 2.62 fF, within 5 %, adds nothing} -body {
    dict get [tecapa::refine::judge_probes [segment_entry] [segment_probe 2.5 2.62]] slews
} -result {0.1 0.3}

test grid-segment-past {a segment 0.14 fF off at 2.64 fF, past 5 %, adds its slew} -body {
    dict get [tecapa::refine::judge_probes [segment_entry] [segment_probe 2.5 2.64]] slews
} -result {0.1 0.2 0.3}

test grid-segment-whole-half {the same 0.12 fF on the whole window, past its 2.5 %, adds the slew} -body {
    dict get [tecapa::refine::judge_probes [segment_entry] [segment_probe 2.62 2.5]] slews
} -result {0.1 0.2 0.3}

test grid-segment-floor-within {a segment of 1.09 fF, 0.09 fF off, within the 0.1 fF floor, adds nothing} -body {
    dict get [tecapa::refine::judge_probes [segment_entry] [segment_probe 2.5 2.5 1.09]] slews
} -result {0.1 0.3}

test grid-segment-floor-past {a segment of 1.11 fF, 0.11 fF off, past the floor, adds its slew} -body {
    lindex [dict get [tecapa::refine::judge_probes [segment_entry] [segment_probe 2.5 2.5 1.11]] reasons] 0
} -result {slews 0.2 switching_A_none fall_1 1.11 1.0}

test grid-reason {an added line keeps the largest of its misses, with the table and the figure} -body {
    lindex [dict get [tecapa::refine::judge_probes [timed_entry] [timed_probe 0.22 0.0189]] reasons] 0
} -result {slews 0.2 switching_A_none delay_fall 0.22 0.2}

test grid-reason-order {the same largest miss is kept when the figures come in the other order} -body {
    set probes [dict create switching_A_none [dict create \
        {0.2 0.01} {slew_rise 0.0189 delay_fall 0.22} {0.2 0.05} {slew_rise 0.024 delay_fall 0.3}]]
    lrange [lindex [dict get [tecapa::refine::judge_probes [timed_entry] $probes] reasons] 0] 2 3
} -result {switching_A_none delay_fall}

# a slew interval probed on the first load line only is probed again on a later load line, and a
# load interval on a later slew line; a held table probes its slew intervals once
test grid-probe-new-line {an interval is probed on a line added after its first probe} -body {
    set table [dict create kind switching pin A state {} edges {rise fall} enable 0]
    set grid [dict create slews {0.1 0.3} loads {0.01 0.02 0.05} probed_slews {{0.1 0.3 0.01} {0.1 0.3 0.05}} \
        probed_loads {{0.01 0.02 0.1} {0.01 0.02 0.3} {0.02 0.05 0.1} {0.02 0.05 0.3}} added_slews 0 added_loads 1]
    set plan [tecapa::refine::probe_plan [dict create tables [list $table] grids [dict create A_none $grid]]]
    lmap point [dict get [lindex $plan 0] points] {lmap value $point {format %.4g $value}}
} -result {{0.1732 0.02}}

test grid-probe-every-line {a new slew line gets probes in every load interval} -body {
    set table [dict create kind switching pin A state {} edges {rise fall} enable 0]
    set grid [dict create slews {0.1 0.2 0.3} loads {0.01 0.05} probed_slews {{0.1 0.2 0.01} {0.1 0.2 0.05} {0.2 0.3 0.01} {0.2 0.3 0.05}} \
        probed_loads {{0.01 0.05 0.1} {0.01 0.05 0.3}} added_slews 1 added_loads 0]
    set plan [tecapa::refine::probe_plan [dict create tables [list $table] grids [dict create A_none $grid]]]
    lmap point [dict get [lindex $plan 0] points] {lmap value $point {format %.4g $value}}
} -result {{0.2 0.02236}}

test grid-probe-held-once {a held table probes each slew interval once, on its one line} -body {
    set table [dict create kind held pin A state {} edge rise enable 0]
    set grid [dict create slews {0.1 0.3} loads {0.01 0.02 0.05} probed_slews {{0.1 0.3 0}} probed_loads {} added_slews 0 added_loads 1]
    tecapa::refine::probe_plan [dict create tables [list $table] grids [dict create A_none $grid]]
} -result {}

# grids of two groups
proc grouped_entry {added_slews} {
    set grid [dict create slews {0.1 0.3} loads {0.01 0.05} probed_slews {} probed_loads {} added_slews 0 added_loads 0]
    dict create \
        tables [list [dict create kind switching pin A state {B 1} edges {rise fall} enable 0] \
            [dict create kind held pin A state {B 1} edge rise enable 0] \
            [dict create kind quiet pin A state {B 0} edges {rise fall} floating 0 disables 0]] \
        grids [dict create A_B=1 [dict replace $grid added_slews $added_slews] quiet_A_B=0 $grid] \
        data [dict create switching_A_B=1 [dict get [entry 0 0] data switching_A_none] \
            held_A_B=1_rise {{0.1 0} {rise 1.0} {0.3 0} {rise 1.2}} \
            quiet_A_B=0 {{0.1 0.01} {rise 2.0 fall 2.2} {0.3 0.01} {rise 2.4 fall 2.6}}] \
        reasons {}
}

proc grouped_probes {switching_offset quiet_offset} {
    dict create switching_A_B=1 [dict get [slew_probes $switching_offset] switching_A_none] \
        quiet_A_B=0 [dict create {0.2 0.01} [dict create rise [expr {2.2 + $quiet_offset}] fall 2.4]]
}

proc grids_of {entry} {
    lmap group {A_B=1 quiet_A_B=0} {
        list [dict get $entry grids $group slews] [dict get $entry grids $group added_slews] \
            [dict get $entry grids $group probed_slews]
    }
}

test grid-groups-switching {a switching probe past its margin grows the grid of its group alone} -body {
    set entry [tecapa::refine::judge_groups [grouped_entry 0] [grouped_probes 0.066 0.05]]
    list [grids_of $entry] [lsort [dict keys [dict get $entry data switching_A_B=1]]] \
        [dict keys [dict get $entry data quiet_A_B=0]] [lindex [dict get $entry reasons] 0 2]
} -result {{{{0.1 0.2 0.3} 1 {{0.1 0.3 0.01} {0.1 0.3 0.05}}} {{0.1 0.3} 0 {{0.1 0.3 0.01}}}} {{0.1 0.01} {0.1 0.05} {0.2 0.01} {0.2 0.05} {0.3 0.01} {0.3 0.05}} {{0.1 0.01} {0.3 0.01}} switching_A_B=1}

test grid-groups-quiet {a quiet probe past its margin grows the quiet grid alone} -body {
    set entry [tecapa::refine::judge_groups [grouped_entry 0] [grouped_probes 0.06 0.058]]
    list [grids_of $entry] [dict keys [dict get $entry data quiet_A_B=0]] [lindex [dict get $entry reasons] 0 2]
} -result {{{{0.1 0.3} 0 {{0.1 0.3 0.01} {0.1 0.3 0.05}}} {{0.1 0.2 0.3} 1 {{0.1 0.3 0.01}}}} {{0.1 0.01} {0.3 0.01} {0.2 0.01}} quiet_A_B=0}

test grid-groups-within {probes within their margins leave both grids} -body {
    grids_of [tecapa::refine::judge_groups [grouped_entry 0] [grouped_probes 0.06 0.05]]
} -result {{{0.1 0.3} 0 {{0.1 0.3 0.01} {0.1 0.3 0.05}}} {{0.1 0.3} 0 {{0.1 0.3 0.01}}}}

test grid-groups-limit {a group past the limit fails and is named} -body {
    tecapa::refine::judge_groups [grouped_entry 12] [grouped_probes 0.066 0.05]
} -returnCodes error -result {grid A_B=1: slew axis would gain more than 12 points}

test grid-groups-of-table {a held table takes the grid of its switching table} -body {
    set entry [tecapa::refine::judge_groups [grouped_entry 0] [grouped_probes 0.066 0.05]]
    list [dict get [tecapa::refine::grid_of $entry [lindex [dict get $entry tables] 1]] slews] \
        [dict get [tecapa::refine::grid_of $entry [lindex [dict get $entry tables] 2]] slews]
} -result {{0.1 0.2 0.3} {0.1 0.3}}

# expected end of a switching transient from the nearest measured point at a slew and a load at
# least as large; a 2 x 2 table whose corners all differ
set timed_bench [dict create derate 1 thresholds {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80}]
set corners {
    {0.1 0.01} {delay_rise 0.10 slew_rise 0.020 delay_fall 0.11 slew_fall 0.021}
    {0.1 0.05} {delay_rise 0.20 slew_rise 0.040 delay_fall 0.21 slew_fall 0.041}
    {0.3 0.01} {delay_rise 0.30 slew_rise 0.060 delay_fall 0.31 slew_fall 0.061}
    {0.3 0.05} {delay_rise 0.40 slew_rise 0.080}
}
proc reversed {pairs} {
    set result {}
    foreach {key value} $pairs {
        set result [linsert $result 0 $key $value]
    }
    return $result
}

test grid-expected-slew-probe {a probe between two slews takes the larger slew at its load} -body {
    set expected [tecapa::refine::expected $timed_bench $corners {0.2 0.01} {rise fall}]
    list [dict get $expected rise] [dict get $expected fall]
} -match close -result [list [tecapa::deck::finish $timed_bench 0.3 rise 0.30 0.060] [tecapa::deck::finish $timed_bench 0.3 fall 0.31 0.061]]

test grid-expected-slew-probe-order {the same neighbour is found with the points in the other order} -body {
    dict get [tecapa::refine::expected $timed_bench [reversed $corners] {0.2 0.01} {rise fall}] rise
} -match close -result [tecapa::deck::finish $timed_bench 0.3 rise 0.30 0.060]

test grid-expected-load-probe {a probe between two loads takes the larger load at its slew} -body {
    list [dict get [tecapa::refine::expected $timed_bench $corners {0.1 0.03} {rise}] rise] \
        [dict get [tecapa::refine::expected $timed_bench [reversed $corners] {0.1 0.03} {rise}] rise]
} -match close -result [lrepeat 2 [tecapa::deck::finish $timed_bench 0.1 rise 0.20 0.040]]

test grid-expected-missing-edge {a neighbour without the edge's delay gives that edge nothing} -body {
    dict keys [tecapa::refine::expected $timed_bench $corners {0.3 0.03} {rise fall}]
} -result rise

test grid-expected-none {a point beyond every measured slew has no expectation} -body {
    tecapa::refine::expected $timed_bench $corners {0.31 0.01} {rise fall}
} -result {}

test grid-plan-transients {a round counts one transient per edge of each point} -body {
    tecapa::refine::plan_transients [list \
        [dict create table {kind switching edges {rise fall}} points {{0.1 0.01} {0.1 0.05} {0.3 0.01}}] \
        [dict create table {kind held edge rise} points {{0.1 0} {0.3 0}}]]
} -result 8

cleanupTests
