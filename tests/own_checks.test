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

# pending list
test pending-good {rows with a key and a reason pass} -body {
    set result [tecapa::pending::judge "# cells\ntecapa:liberty:sg13g2_a21oi_1/tt/present  not built yet\n\nrelease1:corner:ss  comes later\n"]
    list [llength [dict get $result rows]] [dict get $result refused]
} -result {2 {}}

test pending-accuracy {rows naming an accuracy check are refused} -body {
    set text [join {
        "tecapa:reference  kit median"
        "tecapa:arcs:sg13g2_inv_1/tt/cell_rise/A  delay"
        "tecapa:arcs:*/tt/*slew*  slews"
        "release1:direct-capacitance:sg13g2_inv_1  worst error"
        "release1:direct-timing:sg13g2_inv_1  worst error"
        "release1:direct-receiver:sg13g2_inv_1  worst error"
        "release1:kit-capacitance:tt  median"
        "release1:paths:adder  playback"
        "tecapa:arcs:sg13g2_inv_1/tt/capacitance/A  tool: whole-swing ratio 1.40; direct-capacitance stands in"
    } \n]
    llength [dict get [tecapa::pending::judge $text] refused]
} -result 8

# signoff's own item names, as its report gives them
set tool_reason "tool: signoff gives a ratio of 1.40, 7.70 fF over the swing against 5.50 fF, 2.10 fF of it outside the window; direct-capacitance stands in"

test pending-arcs-capacitance-tool {a capacitance item of arcs stands as a tool: row that names direct-capacitance} -body {
    dict get [tecapa::pending::judge "tecapa:arcs:tecapa_schmitt_1/ss/capacitance/A  $tool_reason"] refused
} -result {}

test pending-arcs-capacitance-no-tool {but not with a reason that does not begin with tool:} -body {
    dict get [tecapa::pending::judge "tecapa:arcs:tecapa_schmitt_1/ss/capacitance/A  ratio 1.40; direct-capacitance stands in"] refused
} -match glob -result {{line 1: tecapa:arcs:tecapa_schmitt_1/ss/capacitance/A is an arcs capacitance row*}}

test pending-arcs-capacitance-no-stand-in {nor with one that names no check in its place} -body {
    llength [dict get [tecapa::pending::judge "tecapa:arcs:tecapa_schmitt_1/ss/capacitance/A  tool: ratio 1.40"] refused]
} -result 1

test pending-arcs-capacitance-wildcard {a wildcard item that names capacitance stands like one pin} -body {
    dict get [tecapa::pending::judge "tecapa:arcs:tecapa_schmitt_*/ss/capacitance/*  $tool_reason"] refused
} -result {}

test pending-arcs-delay-slew-tool {a delay or slew item of arcs, or a wildcard that covers one, is refused even with a tool: reason} -body {
    set text [join [list \
        "tecapa:arcs:tecapa_schmitt_1/ss/delay/A-Y/fall  $tool_reason" \
        "tecapa:arcs:tecapa_schmitt_1/ss/slew/A-Y/rise/between  $tool_reason" \
        "tecapa:arcs:tecapa_schmitt_cascade_1/ss/*  $tool_reason"] \n]
    dict get [tecapa::pending::judge $text] refused
} -result {{line 1: tecapa:arcs:tecapa_schmitt_1/ss/delay/A-Y/fall names an accuracy check} {line 2: tecapa:arcs:tecapa_schmitt_1/ss/slew/A-Y/rise/between names an accuracy check} {line 3: tecapa:arcs:tecapa_schmitt_cascade_1/ss/* names an accuracy check}}

test pending-rebuilt {a rebuilt item is refused like an accuracy check} -body {
    dict get [tecapa::pending::judge "tecapa:rebuilt:liberty/tt/sg13g2_a21oi_1.lib  differs by 2 %"] refused
} -result {{line 1: tecapa:rebuilt:liberty/tt/sg13g2_a21oi_1.lib names rebuilt, which may not stand on the list}}

test pending-rebuilt-whole {and so is the whole check} -body {
    llength [dict get [tecapa::pending::judge "tecapa:rebuilt  stale samples"] refused]
} -result 1

test pending-no-reason {a row without a reason fails} -body {
    tecapa::pending::judge "release1:corner:ss"
} -returnCodes error -match glob -result {*has no reason*}

test pending-garbled-key {a key without a check fails} -body {
    tecapa::pending::judge "release1::ss  reason"
} -returnCodes error -match glob -result {*garbled key*}

# ac-capacitance
test ac-worst-last {the worst held value is found when it comes last} -body {
    lindex [tecapa::ac::judge 2.0 {{0.1 2.01} {0.2 2.02} {0.3 2.2}}] 1
} -match glob -result {slew 0.3 ns*}

test ac-worst-first {and when it comes first} -body {
    lindex [tecapa::ac::judge 2.0 {{0.3 2.2} {0.1 2.01} {0.2 2.02}}] 1
} -match glob -result {slew 0.3 ns*}

test ac-error {the error is relative to the AC value, in percent} -body {
    format %.3f [lindex [tecapa::ac::judge 2.0 {{0.1 2.1}}] 0]
} -result 5.000

test ac-empty {no held value fails} -body {
    tecapa::ac::judge 2.0 {}
} -returnCodes error -match glob -result {no held value*}

test ac-garbled {a non-numeric AC value fails} -body {
    tecapa::ac::judge nan {{0.1 2.0}}
} -returnCodes error -match glob -result {*not a positive number*}

test kit-nan {a NaN from the kit or from the model fails} -body {
    list [catch {tecapa::kitcap::judge {{A/capacitance 2.0 nan}} 25}] [catch {tecapa::kitcap::judge {{A/capacitance nan 2.0}} 25}]
} -result {1 1}

test direct-nan {a NaN direct or model value fails} -body {
    list [catch {tecapa::direct::judge {{p nan 2.0 1.0 3.0}} 0.05 0.1}] [catch {tecapa::direct::judge {{p 2.0 inf 1.0 3.0}} 0.05 0.1}]
} -result {1 1}

test model-nan {a model row holding nan fails} -body {
    tecapa::model::read [file join [file dirname [file normalize [info script]]] cases model_nan.csv]
} -returnCodes error -match glob -result {*garbled row*}

# time points of one transient
test steps-at-limit {20,000 time points pass} -body {
    tecapa::measure::check_steps 20000 deck
} -result {}

test steps-past-limit {20,001 time points fail} -body {
    tecapa::measure::check_steps 20001 deck
} -returnCodes error -match glob -result {*20001 time points, more than 20000}

# settling
proc settling_verdict {triples} {
    set result [tecapa::settling::judge $triples 0.5]
    list [dict get $result pass] [dict get $result where] [format %.3f [dict get $result worst]]
}

test settling-inside {a change of 0.49 % passes} -body {
    settling_verdict {{a 1.0 1.0049}}
} -result {1 a 0.490}

test settling-past {a change of 0.51 % fails} -body {
    settling_verdict {{a 1.0 0.9949}}
} -result {0 a 0.510}

test settling-worst-first {the largest change given first is found} -body {
    settling_verdict {{big 2.0 2.02} {small 1.0 1.001} {negative -0.5 -0.501}}
} -result {0 big 1.000}

test settling-worst-last {and given last} -body {
    settling_verdict {{negative -0.5 -0.501} {small 1.0 1.001} {big 2.0 2.02}}
} -result {0 big 1.000}

test settling-garbled {a value that is no number fails} -body {
    tecapa::settling::judge {{a 1.0 x}} 0.5
} -returnCodes error -match glob -result {can't compare a:*}

test settling-empty {nothing to compare fails} -body {
    tecapa::settling::judge {} 0.5
} -returnCodes error -match glob -result {no value*}

# command-line options
test options-missing-value {an option at the end without its value fails} -body {
    tecapa::cli::options {--jobs 2 --cells}
} -returnCodes error -result {option --cells needs a value}

test options-option-as-value {an option followed by another option fails} -body {
    tecapa::cli::options {--corner --cells sg13g2_inv_1}
} -returnCodes error -result {option --corner needs a value}

test options-unknown {an unknown option fails} -body {
    tecapa::cli::options {--cell sg13g2_inv_1}
} -returnCodes error -result {unknown option --cell}

test options-jobs {a job count that is no whole number fails} -body {
    tecapa::cli::options {--jobs two}
} -returnCodes error -result {--jobs takes a whole number}

test options-defaults {without options the built cells and corners are taken} -body {
    set options [tecapa::cli::options {}]
    list [dict get $options cells] [dict get $options corners] [dict get $options cells_given]
} -result {{sg13g2_inv_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_ebufn_2 tecapa_schmitt_1 tecapa_schmitt_cascade_1 sg13g2_dfrbp_1} {tt ss ff} 0}

# ac-capacitance is defined on one cell
test ac-cells-other {--cells naming another cell fails} -body {
    tecapa::ac::check_cells [tecapa::cli::options {--cells sg13g2_nand2_2}]
} -returnCodes error -match glob -result {ac-capacitance is defined on sg13g2_inv_1 alone, and --cells names sg13g2_nand2_2}

test ac-cells-more {--cells naming the cell and another fails} -body {
    tecapa::ac::check_cells [tecapa::cli::options {--cells sg13g2_inv_1,sg13g2_nand2_2}]
} -returnCodes error -match glob -result {*--cells names sg13g2_inv_1, sg13g2_nand2_2}

test ac-cells-own {--cells naming the cell alone passes, and so does no --cells} -body {
    list [tecapa::ac::check_cells [tecapa::cli::options {--cells sg13g2_inv_1}]] [tecapa::ac::check_cells [tecapa::cli::options {}]]
} -result {{} {}}

# refinement rounds
proc refine_entry {probed_slews} {
    dict create error "" \
        grids [dict create A_none [dict create slews {0.1 0.3} loads {0.01 0.05} probed_slews $probed_slews \
            probed_loads {{0.01 0.05}} added_slews 0 added_loads 0]] \
        tables [list [dict create kind held pin A state {} edge rise enable 0]] \
        data [dict create held_A_none_rise {{0.1 0} {rise 1.0} {0.3 0} {rise 1.2}}]
}

test refine-finished {a grid with every interval probed and every point measured ends well} -body {
    dict get [tecapa::refine::finish [dict create c [refine_entry {{0.1 0.3 0}}]] 52] c error
} -result {}

test refine-unfinished {a grid that still waits for probes when the rounds run out fails} -body {
    dict get [tecapa::refine::finish [dict create c [refine_entry {}]] 52] c error
} -result {refinement of c did not end within 52 rounds}

test refine-round-limit {the round limit holds every added line of both axes} -body {
    expr {[tecapa::refine::round_limit] >= 2 * (2 * $tecapa::refine::added_limit + 1)}
} -result 1

# build layout
test layout-path {a run folder of a job} -body {
    tecapa::layout::path build run tt sg13g2_inv_1 held_A_none_rise_r0_0
} -result {build/run/tt/sg13g2_inv_1/held_A_none_rise_r0_0}

test layout-unknown {an unknown kind of path fails} -body {
    tecapa::layout::path build nothing tt
} -returnCodes error -result {no build path called 'nothing'}

test layout-arguments {a path with too few parts fails} -body {
    tecapa::layout::path build lib tt
} -returnCodes error -result {build path lib takes corner, cell}

# times in seconds need a bound relative to their own size
proc relative_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * abs($e)} {return 0}
    }
    return 1
}
tcltest::customMatch relative relative_to

# rows of the committed input edge, read here apart from the parser under test
set root [file dirname [file dirname [file normalize [info script]]]]
set edge_text [tecapa::kit::read_file [file join $root decks input_edge.csv]]
proc row_time {share} {
    foreach line [split $::edge_text \n] {
        lassign [split $line ,] time value
        if {[string is double -strict $value] && $value == $share} {
            return $time
        }
    }
    error "the input edge has no row at share $share"
}

# the direct check's own edge against the table's rows, at 10 and 90 % thresholds and a derate
# of 0.5: a 1 ns slew puts the rows of shares 0.1 and 0.9 0.5 ns apart, and the source starts at
# the first row at 0.2 ns
set thresholds {slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90
    slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90}
set unit [expr {0.5e-9 / ([row_time 0.9] - [row_time 0.1])}]
proc at_row {share} {
    expr {0.2e-9 + ([row_time $share] - [row_time 0]) * $::unit}
}

test direct-stimulus-rise {a rising 1 ns slew lasts from the first row to the last and is measured from 10 to 90 %} -body {
    set stimulus [tecapa::direct::stimulus $thresholds 0.5 1.2 1.0 rise]
    concat [dict get $stimulus duration] [dict get $stimulus window]
} -match relative -result [list [expr {([row_time 1] - [row_time 0]) * $unit}] [at_row 0.1] 0.12 [at_row 0.9] 1.08]

test direct-stimulus-fall {a falling edge passes 90 % first, where the rising one passes 10 %} -body {
    dict get [tecapa::direct::stimulus $thresholds 0.5 1.2 1.0 fall] window
} -match relative -result [list [at_row 0.1] 1.08 [at_row 0.9] 0.12]

test direct-capacitance-sign {2 fF takes -1.92 fC on the rise and gives 1.92 fC back on the fall} -body {
    list [tecapa::direct::capacitance -1.92e-15 [tecapa::direct::stimulus $thresholds 0.5 1.2 1.0 rise]] \
        [tecapa::direct::capacitance 1.92e-15 [tecapa::direct::stimulus $thresholds 0.5 1.2 1.0 fall]]
} -match close -result {2.0 2.0}

# direct-timing: delays and slews at the direct points, bound 5 % or 2 ps
test direct-timing-within {a delay 4.9 % off and a slew 1.9 ps off pass} -body {
    dict get [tecapa::direct::judge_timing {{d 0.1 0.1049} {s 0.02 0.0219}} 0.05 0.002] pass
} -result 1

test direct-timing-past-fraction {a delay 5.1 % off fails} -body {
    dict get [tecapa::direct::judge_timing {{d 0.1 0.1051}} 0.05 0.002] pass
} -result 0

test direct-timing-past-floor {a slew 2.1 ps off fails} -body {
    dict get [tecapa::direct::judge_timing {{s 0.02 0.0221}} 0.05 0.002] pass
} -result 0

test direct-timing-worst-last {the worst is found when it comes last} -body {
    dict get [tecapa::direct::judge_timing {{a 0.1 0.101} {b 0.1 0.104}} 0.05 0.002] worst label
} -result b

test direct-timing-worst-first {and when it comes first} -body {
    dict get [tecapa::direct::judge_timing {{b 0.1 0.104} {a 0.1 0.101}} 0.05 0.002] worst label
} -result b

test direct-timing-nan {a NaN direct or table value fails} -body {
    list [catch {tecapa::direct::judge_timing {{d nan 0.1}} 0.05 0.002}] [catch {tecapa::direct::judge_timing {{d 0.1 inf}} 0.05 0.002}]
} -result {1 1}

test direct-timing-empty {no value fails} -body {
    tecapa::direct::judge_timing {} 0.05 0.002
} -returnCodes error -match glob -result {no direct delay or slew*}

# delay and slew from crossing instants, against the table: a falling input passes 50 % at the
# row of share 0.5, as a rising one does
set timed [dict merge $thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50}]

test direct-timing-instants {delay from the input's 50 % and slew over the derate} -body {
    set stimulus [tecapa::direct::stimulus $timed 0.5 1.2 1.0 fall]
    tecapa::direct::timing $stimulus $timed 0.5 fall [expr {[at_row 0.5] + 0.1e-9}] 0.55e-9 0.65e-9
} -match close -result {0.1 0.2}

test direct-timing-input-rise {a rising input passes 30 % at the row of share 0.3} -body {
    set stimulus [tecapa::direct::stimulus $timed 0.5 1.2 1.0 rise]
    lindex [tecapa::direct::timing $stimulus [dict replace $timed input_threshold_pct_rise 30] 0.5 rise 0.5e-9 0 0] 0
} -match relative -result [expr {(0.5e-9 - [at_row 0.3]) * 1e9}]

test direct-timing-input-fall {a falling input passes 30 % of VDD at the row of share 0.7} -body {
    set stimulus [tecapa::direct::stimulus $timed 0.5 1.2 1.0 fall]
    lindex [tecapa::direct::timing $stimulus [dict replace $timed input_threshold_pct_fall 30] 0.5 fall 1.5e-9 0 0] 0
} -match relative -result [expr {(1.5e-9 - [at_row 0.7]) * 1e9}]

# the input edge at the kit's 20 and 80 % thresholds
set kit_thresholds [tecapa::kit::thresholds tt]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-own-checks-[pid]-[clock clicks]]
file mkdir $scratch
set inv [tecapa::bench::make sg13g2_inv_1 tt]

proc edge_source {slew edge {thresholds ""} {derate 1.0}} {
    if {$thresholds eq ""} {
        set thresholds $::kit_thresholds
    }
    tecapa::direct::pwl [tecapa::direct::stimulus $thresholds $derate 1.2 $slew $edge]
}

# the widest gap between breakpoints that reaches more than a millionth of the slew into the window
proc widest_gap {source window slew} {
    lassign $window from - to
    set margin [expr {1e-6 * $slew * 1e-9}]
    set widest 0.0
    foreach {t0 v0} [lrange $source 0 end-2] {t1 v1} [lrange $source 2 end] {
        if {$t1 > $from + $margin && $t0 < $to - $margin} {
            set widest [expr {max($widest, $t1 - $t0)}]
        }
    }
    return $widest
}

foreach slew {0.0186 0.174 2.5074} {
    test direct-edge-slew-$slew "at $slew ns both edges pass 20 and 80 % one slew apart" -body {
        lmap edge {rise fall} {
            lassign [dict get [tecapa::direct::stimulus $kit_thresholds 1.0 1.2 $slew $edge] window] from - to
            expr {($to - $from) * 1e9}
        }
    } -match relative -result [list $slew $slew]

    test direct-edge-middle-$slew "at $slew ns the rising edge passes 50 % as many slews after 20 % as the row of share 0.5 gives" -body {
        set stimulus [tecapa::direct::stimulus $kit_thresholds 1.0 1.2 $slew rise]
        expr {([tecapa::direct::instant $stimulus 0.5] - [lindex [dict get $stimulus window] 0]) / ($slew * 1e-9)}
    } -match relative -result [expr {([row_time 0.5] - [row_time 0.2]) / ([row_time 0.8] - [row_time 0.2])}]

    test direct-edge-mirror-$slew "at $slew ns the falling source has the rising one's times and VDD minus its voltages" -body {
        set rise [edge_source $slew rise]
        set fall [edge_source $slew fall]
        list [expr {[llength $rise] == [llength $fall]}] \
            [expr {[lmap {time value} $rise {set time}] eq [lmap {time value} $fall {set time}]}] \
            [close_to [lmap {time value} $rise {expr {1.2 - $value}}] [lmap {time value} $fall {set value}]]
    } -result {1 1 1}

    test direct-edge-spacing-$slew "at $slew ns no two breakpoints between the thresholds lie more than a fiftieth of the slew apart" -body {
        lmap edge {rise fall} {
            set stimulus [tecapa::direct::stimulus $kit_thresholds 1.0 1.2 $slew $edge]
            expr {[widest_gap [tecapa::direct::pwl $stimulus] [dict get $stimulus window] $slew] <= $slew * 1e-9 / 50 * (1 + 1e-9)}
        }
    } -result {1 1}
}

test direct-edge-spacing-derate {at 10 and 90 % and a derate of 0.5 the breakpoints lie a fiftieth of the shorter window apart} -body {
    set stimulus [tecapa::direct::stimulus $thresholds 0.5 1.2 0.174 rise]
    expr {[widest_gap [tecapa::direct::pwl $stimulus] [dict get $stimulus window] 0.174] <= 0.174e-9 * 0.5 / 50 * (1 + 1e-9)}
} -result 1

test direct-edge-ends {the source holds its start until 0.2 ns and reaches VDD as long after as the table's rows span, in slews} -body {
    set source [edge_source 0.174 rise]
    concat [lrange $source 0 3] [expr {([lindex $source end-1] - 0.2e-9) / 0.174e-9}] [lindex $source end]
} -match close -result [list 0 0 2e-10 0 [expr {([row_time 1] - [row_time 0]) / ([row_time 0.8] - [row_time 0.2])}] 1.2]

test direct-edge-stop {a written deck stops the tail after the source's last point} -setup {
    set dir [file join $scratch stop]
} -body {
    tecapa::direct::deck $inv A held none rise {{0.174 0}} $dir
    regexp {tran \S+ (\S+) 0} [tecapa::kit::read_file [file join $dir deck.sp]] -> stop
    set stimulus [tecapa::direct::stimulus [dict get $inv thresholds] [dict get $inv derate] 1.2 0.174 rise]
    expr {$stop - 0.2e-9 - [dict get $stimulus duration]}
} -match relative -result 1e-9

test direct-edge-alter {a source finer than ngspice takes in one alter fails} -body {
    set stimulus [tecapa::direct::stimulus $kit_thresholds 1.0 1.2 0.174 rise]
    list [expr {[llength [tecapa::direct::pwl $stimulus]] <= 900}] \
        [catch {tecapa::direct::pwl [dict set stimulus step [expr {[dict get $stimulus step] / 10}]]} message] $message
} -match glob -result {1 1 {input edge of * numbers is too long for one alter}}

test direct-edge-outside {a share past the table's last row fails} -body {
    tecapa::direct::share_time [tecapa::direct::edge_table] 1.01
} -returnCodes error -result {share 1.01 lies outside the input edge}

# the own reader of the table
proc edge_case {name} {
    file join $::root tests cases direct_edge_$name.csv
}

test direct-edge-read {a good table comes back as time and share} -body {
    tecapa::direct::read_edge [edge_case good]
} -match close -result {-0.2 0 0 0.2 0.5 0.5 1 0.8 1.4 1}

test direct-edge-committed {the committed table passes share 0.2 at time 0 and 0.8 at time 1} -body {
    set points [tecapa::direct::edge_table]
    list [tecapa::direct::share_time $points 0.2] [tecapa::direct::share_time $points 0.8]
} -match close -result {0 1}

test direct-edge-missing {a missing table fails} -body {
    tecapa::direct::read_edge [edge_case nowhere]
} -returnCodes error -match glob -result {no input edge: *direct_edge_nowhere.csv}

foreach {name message} {
    no_generator {*direct_edge_no_generator.csv: no generator line at the top}
    no_header {*direct_edge_no_header.csv: the header is '-0.2,0', not 'time,share'}
    number {*direct_edge_number.csv:5: 'half' is not a number}
    fields {*direct_edge_fields.csv:5: '0.5,0.5,0.1' is not a time and a share}
    time {*direct_edge_time.csv:5: time 0 does not rise}
    share {*direct_edge_share.csv:5: share 0.2 does not rise}
    first {*direct_edge_first.csv runs from share 0.01 to 1.0, not from 0 to 1}
    last {*direct_edge_last.csv runs from share 0.0 to 0.99, not from 0 to 1}
    empty {*direct_edge_empty.csv holds fewer than two rows}
} {
    test direct-edge-$name "the garbled table direct_edge_$name.csv fails" -body {
        tecapa::direct::read_edge [edge_case $name]
    } -returnCodes error -match glob -result $message
}

# the charge window of a written deck, as fractions of VDD that the deck's own source has there
proc source_at {source time} {
    foreach {t0 v0} [lrange $source 0 end-2] {t1 v1} [lrange $source 2 end] {
        if {$t0 <= $time && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "the source does not reach $time s"
}

proc deck_window {bench edge dir} {
    tecapa::direct::deck $bench A held none $edge {{0.174 0}} $dir
    set text [tecapa::kit::read_file [file join $dir deck.sp]]
    if {![regexp {alter @vdrive\[pwl\] = \[ ([^\]]*) \]} $text -> source]
            || ![regexp {integ i\(vdrive\) from=(\S+) to=(\S+)} $text -> from to]} {
        error "$dir/deck.sp has no source or no charge window"
    }
    lmap instant [list $from $to] {expr {[source_at $source $instant] / [dict get $bench vdd]}}
}

set case_path [file join $root tests cases thresholds_10_90.lib]
set case_inv [dict replace $inv thresholds \
    [dict get [tecapa::kit::read_library [tecapa::kit::read_file $case_path] thresholds_10_90.lib] thresholds]]

test direct-deck-window {a deck's charge window opens and closes where its source passes 20 and 80 %} -body {
    concat [deck_window $inv rise [file join $scratch kit_rise]] [deck_window $inv fall [file join $scratch kit_fall]]
} -match close -result {0.2 0.8 0.8 0.2}

test direct-deck-window-10-90 {and at 10 and 90 % on the rise of a case library, 20 and 80 % on its fall} -body {
    concat [deck_window $case_inv rise [file join $scratch case_rise]] [deck_window $case_inv fall [file join $scratch case_fall]]
} -match close -result {0.1 0.9 0.8 0.2}

test direct-disable-draw {the pull moves from the driven rail to the other over a hundredth of the slew from 0.2 ns} -body {
    set dir [file join $scratch disable]
    tecapa::direct::disable_deck [tecapa::bench::make sg13g2_ebufn_2 tt] TE_B A=1 rise {{0.174 0.01}} $dir
    regexp {alter @vdraw\[pwl\] = \[ ([^\]]*) \]} [tecapa::kit::read_file [file join $dir deck.sp]] -> draw
    set draw
} -match close -result {0 1.2 2e-10 1.2 2.0174e-10 0}

test direct-output-levels {the output's thresholds in volts} -body {
    dict values [tecapa::direct::output_levels {output_threshold_pct_fall 50 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_fall 80} 1.2 fall]
} -match close -result {0.6 0.24 0.96}

test direct-when {when conditions read as pin levels} -body {
    list [tecapa::direct::when_levels ""] [tecapa::direct::when_levels "B"] [tecapa::direct::when_levels "A2 & !B1"] \
        [tecapa::direct::when_levels "!B*A"]
} -result {{} {B 1} {A2 1 B1 0} {A 1 B 0}}

test direct-when-garbled {a when with an or fails} -body {
    tecapa::direct::when_levels "A|B"
} -returnCodes error -match glob -result {*not a product of pins}

foreach {name when} {
    parenthesis A1&(B
    or A1|B1
    empty-term A1&&B1
    trailing A1&
    double-negation !!A1
} {
    test direct-when-garbled-$name "the garbled when '$when' fails" -body {
        tecapa::direct::when_levels $when
    } -returnCodes error -result "when '$when' is not a product of pins"
}

set arcs {{A Y B==1'b1 {cell_rise r1} B combinational} {B Y A==1'b1 {cell_rise r2} A combinational}
    {A Y B==1'b0 {cell_rise r3} !B combinational}}

test direct-written-arc {the group of a pin is found by its side state} -body {
    list [tecapa::direct::written_arc $arcs A {B 1} 0 lib] [tecapa::direct::written_arc $arcs A {B 0} 0 lib]
} -result {{cell_rise r1} {cell_rise r3}}

test direct-written-arc-missing {a side state without a group fails} -body {
    tecapa::direct::written_arc $arcs B {A 0} 0 lib
} -returnCodes error -match glob -result {lib: 0 timing groups of pin B fit*}

# groups of sg13g2_ebufn_2
set enable_arcs {{A Z TE_B==1'b0 {cell_rise a} !TE_B combinational} {TE_B Z {} {cell_rise t} {} three_state_enable}}

test direct-written-arc-enabling {an enabling edge picks the enable group of its pin, whatever the side state} -body {
    list [tecapa::direct::written_arc $enable_arcs TE_B {A 1} 1 lib] [tecapa::direct::written_arc $enable_arcs TE_B {A 0} 1 lib] \
        [tecapa::direct::written_arc $enable_arcs A {TE_B 0} 0 lib]
} -result {{cell_rise t} {cell_rise t} {cell_rise a}}

test direct-written-arc-not-enabling {the enable group does not serve an edge that enables nothing} -body {
    tecapa::direct::written_arc $enable_arcs TE_B {A 1} 0 lib
} -returnCodes error -match glob -result {lib: 0 timing groups of pin TE_B fit*}

test direct-written-arc-no-enable {a pin without an enable group fails for an enabling edge} -body {
    tecapa::direct::written_arc $enable_arcs A {TE_B 0} 1 lib
} -returnCodes error -match glob -result {lib: 0 timing groups of pin A fit*}

test direct-written-arc-two-enable {two enable groups of one pin fail} -body {
    tecapa::direct::written_arc [concat $enable_arcs [list [lindex $enable_arcs 1]]] TE_B {A 1} 1 lib
} -returnCodes error -match glob -result {lib: 2 timing groups of pin TE_B fit*}

# output levels of a direct run
set ebufn [tecapa::bench::make sg13g2_ebufn_2 tt]

test direct-levels-enabling {the enabling fall of TE_B with A=1 starts Z at the other rail and ends it at A} -body {
    list [tecapa::direct::levels $ebufn TE_B switching {A 1} fall] [tecapa::direct::levels $ebufn TE_B switching {A 0} fall]
} -result {{0 1} {1 0}}

test direct-levels-floating {A with TE_B=1 starts Z at VSS and leaves its end open, both edges} -body {
    list [tecapa::direct::levels $ebufn A quiet {TE_B 1} rise] [tecapa::direct::levels $ebufn A quiet {TE_B 1} fall]
} -result {{0 {}} {0 {}}}

test direct-levels-disabling {the disabling rise of TE_B with A=1 starts Z at A and leaves its end open} -body {
    list [tecapa::direct::levels $ebufn TE_B quiet {A 1} rise] [tecapa::direct::levels $ebufn TE_B quiet {A 0} rise]
} -result {{1 {}} {0 {}}}

test direct-levels-disabled {a disabled Z is the driven pin, both edges} -body {
    list [tecapa::direct::levels $ebufn Z disabled {A 0 TE_B 1} rise] [tecapa::direct::levels $ebufn Z disabled {A 1 TE_B 1} fall]
} -result {{0 1} {1 0}}

test direct-levels-held-enabling {the held enabling edge keeps Z at the rail opposite A} -body {
    list [tecapa::direct::levels $ebufn TE_B held {A 1} fall] [tecapa::direct::levels $ebufn TE_B held {A 0} fall]
} -result {{0 0} {1 1}}

test direct-levels-held {a held inverter output stays where it started, both edges} -body {
    set inv [tecapa::bench::make sg13g2_inv_1 tt]
    list [tecapa::direct::levels $inv A held {} rise] [tecapa::direct::levels $inv A held {} fall]
} -result {{1 1} {0 0}}

test direct-levels-switching {a switching inverter ends at the other rail} -body {
    tecapa::direct::levels [tecapa::bench::make sg13g2_inv_1 tt] A switching {} rise
} -result {1 0}

# a written 3 x 3 table whose entries all differ: f = 1 + 2 s + 5 l + 3 s l is met exactly
set table {{0.1 0.2 0.4} {0.01 0.02 0.05} {{1.253 1.306 1.465} {1.456 1.512 1.68} {1.862 1.924 2.11}}}
proc f {s l} {expr {1 + 2 * $s + 5 * $l + 3 * $s * $l}}

test direct-table-inside {off the grid in both axes} -body {
    tecapa::direct::table_at $table 0.15 0.012
} -match close -result [f 0.15 0.012]

test direct-table-last {in the last interval of both axes} -body {
    tecapa::direct::table_at $table 0.35 0.041
} -match close -result [f 0.35 0.041]

cleanupTests
file delete -force $scratch
