package require tcltest
set scratch [file join /tmp tecapa-seqdirect-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa

proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * abs($e) + 1e-21} {return 0}
    }
    return 1
}
tcltest::customMatch close close_to

set cell sg13g2_dfrbp_1
set roles [tecapa::seqdirect::roles $cell]
set units_text [tecapa::kit::read_file [file join $here cases seqdirect_units.lib]]
set kit_text [tecapa::kit::read_file [file join $here fixtures seqdirect_dfrbp.lib]]

proc read_case {text} {
    tecapa::seqdirect::read_library $text $::cell $::roles case
}

proc group_table {library output type when name} {
    foreach group [dict get $library groups] {
        if {[dict get $group output] eq $output && [dict get $group timing_type] eq $type && [dict get $group when] eq $when} {
            return [dict get $group tables $name]
        }
    }
    error "no $type group of $output when '$when'"
}

# a scratch build holding a library text at tt
proc scratch_build {name text} {
    set build [file join $::scratch $name]
    file delete -force $build
    set path [tecapa::layout::path $build lib tt $::cell]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $build
}

# the library reader
test seqdirect-read-groups {six groups, each clock state of the clear and the preset on its own} -body {
    lmap group [dict get [read_case $units_text] groups] {
        list [dict get $group output] [dict get $group timing_type] [dict get $group when] [lsort [dict keys [dict get $group tables]]]
    }
} -result {{Q rising_edge {} {cell_fall cell_rise fall_transition rise_transition}} {Q clear !CLK {cell_fall fall_transition}} {Q clear CLK {cell_fall fall_transition}} {Q_N rising_edge {} {cell_fall cell_rise fall_transition rise_transition}} {Q_N preset !CLK {cell_rise rise_transition}} {Q_N preset CLK {cell_rise rise_transition}}}

test seqdirect-read-units {ps and fF are read as ns and pF, each corner in its place} -body {
    lassign [group_table [read_case $units_text] Q rising_edge "" cell_rise] slews loads rows
    concat $slews $loads [lindex $rows 0 0] [lindex $rows 0 end] [lindex $rows end 0] [lindex $rows end end]
} -match close -result {0.02 0.1 0.4 0.001 0.01 0.1 0.1 0.6 0.22 0.8}

test seqdirect-read-when {the two clear tables keep their own values} -body {
    set library [read_case $units_text]
    list [lindex [group_table $library Q clear !CLK cell_fall] 2 2 2] [lindex [group_table $library Q clear CLK cell_fall] 2 2 2] \
        [lindex [group_table $library Q_N preset CLK rise_transition] 2 0 0]
} -match close -result {0.81 0.82 0.0215}

test seqdirect-read-header {thresholds, derate and voltage from the header} -body {
    set library [read_case $units_text]
    list [dict get $library thresholds slew_upper_threshold_pct_fall] [dict get $library derate] [dict get $library voltage]
} -result {80 1 1.20}

test seqdirect-read-kit-case {the case with the kit's tables} -body {
    lassign [group_table [read_case $kit_text] Q_N preset CLK cell_rise] slews loads rows
    list [llength $slews] [llength $loads] [lindex $rows 0 0] [lindex $rows end end]
} -result {7 7 0.204641 1.57182}

proc read_error {map} {
    set text [string map $map $::units_text]
    if {$text eq $::units_text} {
        error "the variant is the case itself"
    }
    catch {read_case $text} message
    return $message
}

# the case with one text after an anchor replaced
proc read_error_after {anchor old new} {
    set at [string first $old $::units_text [string first $anchor $::units_text]]
    if {$at < 0} {
        error "no '$old' after '$anchor'"
    }
    catch {read_case [string replace $::units_text $at [expr {$at + [string length $old] - 1}] $new]} message
    return $message
}

test seqdirect-read-garbled-number {a value that is no number fails} -body {
    read_error {"130, 190, 650" "130, 1g0, 650"}
} -match glob -result {*values of case: cell_rise of Q from CLK: '1g0' is not a number}

test seqdirect-read-short-row {a row shorter than the load index fails} -body {
    read_error {"130, 190, 650" "130, 190"}
} -match glob -result {*a row of 2 values for 3 loads}

test seqdirect-read-missing-row {a missing row fails} -body {
    read_error {"\"100, 150, 600\", \\" ""}
} -match glob -result {*2 rows of values for 3 slews}

test seqdirect-read-stray-text {text between the rows fails} -body {
    read_error {"\"100, 150, 600\", \\" "\"100, 150, 600\", 7, \\"}
} -match glob -result {*values hold more than quoted rows}

test seqdirect-read-missing-index {a table without index_2 fails} -body {
    read_error_after {cell_fall (delay_3x3)} {index_2 ("1, 10, 100");} ""
} -match glob -result {*has 0 index_2 lines, not one}

test seqdirect-read-falling-index {an index that does not rise fails} -body {
    read_error_after {cell_fall (delay_3x3)} {index_1 ("20, 100, 400");} {index_1 ("20, 400, 100");}
} -match glob -result {*index_1 does not rise}

test seqdirect-read-missing-table {a clear group without its transition table fails} -body {
    set start [string first {fall_transition (delay_3x3)} $::units_text [string first {when : "CLK";} $::units_text]]
    set end [string first "\}\n" $::units_text [string first ");" $::units_text $start]]
    catch {read_case [string replace $::units_text $start [expr {$end + 1}] ""]} message
    set message
} -match glob -result {case: the clear group of Q holds the tables {cell_fall}, not {cell_fall fall_transition}}

test seqdirect-read-missing-group {no preset group when CLK fails} -body {
    read_error {{timing_type : preset;
        when : "CLK";} {timing_type : preset;
        when : "!CLK";}}
} -result {case: the preset group of Q_N when '!CLK' comes twice}

test seqdirect-read-no-group {a library without the clock-high clear fails} -body {
    read_error {{timing_type : clear;
        when : "CLK";} {timing_type : clear;
        when : "!D";}}
} -result {case: the clear group of Q when !D is not one of the judged groups}

test seqdirect-read-sense {a rising_edge group that is not non_unate fails} -body {
    read_error {{timing_sense : non_unate;} {timing_sense : positive_unate;}}
} -result {case: the rising_edge group of Q has timing_sense 'positive_unate', not non_unate}

test seqdirect-read-related {a clear group related to the clock fails} -body {
    read_error {{related_pin : "RESET_B";
        timing_sense : positive_unate;} {related_pin : "CLK";
        timing_sense : positive_unate;}}
} -result {case: the clear group of Q is related to 'CLK', not RESET_B}

test seqdirect-read-no-sdf {a clear group without sdf_cond fails} -body {
    read_error {{sdf_cond : "CLK == 1'b1";
        cell_fall} {cell_fall}}
} -result {case: the clear group of Q when CLK has no sdf_cond}

test seqdirect-read-no-cell {a library without the cell fails} -body {
    read_error {"cell (sg13g2_dfrbp_1)" "cell (sg13g2_dfrbp_2)"}
} -result {case: not one cell sg13g2_dfrbp_1}

test seqdirect-read-units-garbled {a time unit that is none of the known fails} -body {
    read_error {{time_unit : "1ps";} {time_unit : "1fs";}}
} -match glob -result {case: time_unit '1fs' is none of*}

test seqdirect-missing-library {a build without the written library fails} -body {
    set build [file join $::scratch empty_build]
    catch {tecapa::seqdirect::bench $build tt $cell} message
    string map [list $build BUILD] $message
} -result {no written library BUILD/lib/tt/sg13g2_dfrbp_1.lib}

# the interpolation
set corners_table [group_table [read_case $units_text] Q rising_edge "" cell_rise]

test seqdirect-table-thirds {a third into both axes, every corner weighed} -body {
    tecapa::seqdirect::table_at $corners_table [expr {0.02 + 0.08 / 3}] [expr {0.001 + 0.009 / 3}] t
} -match close -result [expr {1150.0 / 9 / 1000}]

test seqdirect-table-last {two thirds into the last interval of both axes} -body {
    tecapa::seqdirect::table_at $corners_table 0.3 0.07 t
} -match close -result [expr {5290.0 / 9 / 1000}]

test seqdirect-table-mixed {the first slew interval with the last load interval} -body {
    tecapa::seqdirect::table_at $corners_table 0.06 0.055 t
} -match close -result 0.3975

test seqdirect-table-corners {the table's own corners} -body {
    list [tecapa::seqdirect::table_at $corners_table 0.02 0.001 t] [tecapa::seqdirect::table_at $corners_table 0.4 0.1 t] \
        [tecapa::seqdirect::table_at $corners_table 0.4 0.001 t] [tecapa::seqdirect::table_at $corners_table 0.02 0.1 t]
} -match close -result {0.1 0.8 0.22 0.6}

test seqdirect-table-outside {a point beyond the index fails} -body {
    list [catch {tecapa::seqdirect::table_at $corners_table 0.41 0.05 t} message] $message \
        [catch {tecapa::seqdirect::table_at $corners_table 0.1 0.0009 t}]
} -result {1 {slew of t: 0.41 lies outside the index from 0.02 to 0.4} 1}

# the points
test seqdirect-points {thirds crossed, and the last points together} -body {
    tecapa::seqdirect::points {0.02 0.1 0.4} {0.001 0.01 0.1}
} -result {{0.0466667 0.004} {0.0466667 0.04} {0.2 0.004} {0.2 0.04} {0.3 0.07}}

test seqdirect-points-kit {37 points on the kit's 7 by 7 index} -body {
    lassign [group_table [read_case $kit_text] Q rising_edge "" cell_rise] slews loads
    set points [tecapa::seqdirect::points $slews $loads]
    list [llength $points] [lindex $points end]
} -result {37 {2.0926 0.26}}

# the bound: 5 % or 2 ps, whichever is larger
proc bound {comparisons} {
    set result [tecapa::direct::judge_timing $comparisons $tecapa::seqdirect::fraction $tecapa::seqdirect::floor_ns]
    list [dict get $result pass] [dict get $result worst label]
}

test seqdirect-bound-fraction {4.9 % passes, 5.1 % fails} -body {
    list [bound {{a 0.2 0.2098}}] [bound {{a 0.2 0.2102}}]
} -result {{1 a} {0 a}}

test seqdirect-bound-floor {1.9 ps passes, 2.1 ps fails on a value whose 5 % is below 2 ps} -body {
    list [bound {{a 0.02 0.0219}}] [bound {{a 0.02 0.0221}}]
} -result {{1 a} {0 a}}

test seqdirect-bound-worst-first {the worst given first is found} -body {
    bound {{floor 0.02 0.0221} {fraction 0.2 0.2098} {small 0.2 0.2}}
} -result {0 floor}

test seqdirect-bound-worst-last {the worst given last is found} -body {
    bound {{small 0.2 0.2} {fraction 0.2 0.2098} {floor 0.02 0.0221}}
} -result {0 floor}

test seqdirect-table-lines {each table's worst in either order} -body {
    set comparisons {
        {{cell_rise of c/Q clear when CLK at slew 0.1 ns, load 0.01 pF} 0.2 0.201}
        {{cell_rise of c/Q clear when CLK at slew 0.3 ns, load 0.01 pF} 0.2 0.208}
        {{rise_transition of c/Q clear when CLK at slew 0.3 ns, load 0.01 pF} 0.05 0.0505}
        {{rise_transition of c/Q clear when CLK at slew 0.1 ns, load 0.01 pF} 0.05 0.0515}
    }
    tecapa::seqdirect::table_lines $comparisons
} -result {{  Q clear when CLK cell_rise: 2 points, worst error 8.00 ps (4.00 %, allowed 10.00 ps) at slew 0.3 ns, load 0.01 pF} {  Q clear when CLK rise_transition: 2 points, worst error 1.50 ps (3.00 %, allowed 2.50 ps) at slew 0.1 ns, load 0.01 pF}}

# the rails
test seqdirect-settled {1 % of VDD from the rail passes, just past it fails} -body {
    tecapa::seqdirect::settled 0.0119 0 1.2 Q here
    tecapa::seqdirect::settled 1.1881 1 1.2 Q here
    list [catch {tecapa::seqdirect::settled 0.0121 0 1.2 Q here}] [catch {tecapa::seqdirect::settled 1.1879 1 1.2 Q here}]
} -result {1 1}

# the input edge, scaled here
proc crossing {source level} {
    foreach {t0 v0} [lrange $source 0 end-2] {t1 v1} [lrange $source 2 end] {
        if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    error "no crossing of $level"
}

test seqdirect-edge-slew {the source passes 20 and 80 % a slew apart and 50 % at the computed instant} -body {
    set library [read_case $units_text]
    set result {}
    foreach direction {rise fall} {
        set edge [tecapa::seqdirect::input_edge $library 0.3 $direction 2e-9]
        set source [tecapa::seqdirect::edge_source $edge 1.2]
        lappend result [expr {abs([crossing $source 0.96] - [crossing $source 0.24]) * 1e9}] \
            [expr {([crossing $source 0.6] - [tecapa::seqdirect::instant $edge 0.5]) * 1e9}] \
            [expr {[lindex $source 0] * 1e9}]
    }
    set result
} -match close -result {0.3 0 2 0.3 0 2}

test seqdirect-edge-steps {breakpoints between the slew thresholds lie a fiftieth of the slew apart at most} -body {
    set edge [tecapa::seqdirect::input_edge [read_case $units_text] 0.5 rise 1e-9]
    set source [tecapa::seqdirect::edge_source $edge 1.2]
    set widest 0
    foreach {t0 v0} [lrange $source 0 end-2] {t1 v1} [lrange $source 2 end] {
        if {$v1 > 0.24 && $v0 < 0.96} {
            set widest [expr {max($widest, $t1 - $t0)}]
        }
    }
    expr {$widest <= 0.5e-9 / 50 * (1 + 1e-9)}
} -result 1

# the preamble and its stored value
set units_build [scratch_build units $units_text]
set units_bench [tecapa::seqdirect::bench $units_build tt $cell]
dict set units_bench smallest 0.001
set all_series [tecapa::seqdirect::series [dict get $units_bench library] $roles]

test seqdirect-series {each output edge of each group, a reset at both data levels} -body {
    lmap entry $all_series {
        list [tecapa::seqdirect::series_name $entry] [dict get $entry output_edge]
    }
} -result {{{Q rising_edge from IQ=0} rise} {{Q rising_edge from IQ=1} fall} {{Q clear when !CLK with D=1} fall} {{Q clear when !CLK with D=0} fall} {{Q clear when CLK with D=1} fall} {{Q clear when CLK with D=0} fall} {{Q_N rising_edge from IQ=0} fall} {{Q_N rising_edge from IQ=1} rise} {{Q_N preset when !CLK with D=1} rise} {{Q_N preset when !CLK with D=0} rise} {{Q_N preset when CLK with D=1} rise} {{Q_N preset when CLK with D=0} rise}}

test seqdirect-preamble-stored {each preamble leaves the stored value and the levels before the edge} -body {
    lmap entry $all_series {
        set preamble [tecapa::seqdirect::preamble $roles $entry 0.05 tt]
        lassign [tecapa::seqdirect::walk $roles $preamble] stored levels
        dict unset levels [dict get $entry pin]
        set wanted [dict remove [dict get $entry levels] [dict get $entry pin]]
        expr {$stored == [dict get $entry stored] && [lsort -stride 2 $levels] eq [lsort -stride 2 $wanted]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test seqdirect-preamble-zero {a stored 0 is the DC solution with RESET_B low, then its release alone} -body {
    set preamble [tecapa::seqdirect::preamble $roles [lindex $all_series 0] 0.05 tt]
    list [dict get $preamble dc] [lmap item [dict get $preamble items] {format "%s %.3g %s" {*}$item}]
} -result {{CLK 0 D 1 RESET_B 0} {{RESET_B 2e-10 rise}}}

test seqdirect-preamble-data {the data edge ends over 2 ns before the clock edge, which waits for the loaded output} -body {
    set entry [lindex $all_series 1]
    set light [tecapa::seqdirect::preamble $roles $entry 0.001 tt]
    set heavy [tecapa::seqdirect::preamble $roles $entry 0.3 ss]
    lassign [lindex [dict get $light items] end] pin time edge
    list $pin $edge [expr {[dict get $light start] - ($time + $tecapa::seqdirect::ramp) > 2e-9}] \
        [expr {[dict get $heavy start] - ([lindex [dict get $heavy items] 1 1] + $tecapa::seqdirect::ramp) >= 1e-9 + 50e-9 * 0.3 - 1e-18}]
} -result {D fall 1 1}

test seqdirect-walk-wrong {a clock edge with the data low stores 0, and no clear at the DC solution stores nothing known} -body {
    list [lindex [tecapa::seqdirect::walk $roles {dc {CLK 0 D 0 RESET_B 0} items {{RESET_B 1e-10 rise} {CLK 5e-10 rise}}}] 0] \
        [lindex [tecapa::seqdirect::walk $roles {dc {CLK 0 D 1 RESET_B 1} items {{CLK 5e-10 rise}}}] 0]
} -result {0 1}

test seqdirect-walk-unknown {without the clear low the stored value is unknown} -body {
    lindex [tecapa::seqdirect::walk $roles {dc {CLK 0 D 1 RESET_B 1} items {}}] 0
} -result unknown

test seqdirect-deck-ports {every deck drives the ports only: no .ic, no .nodeset, no inner net} -body {
    set found {}
    foreach entry $all_series {
        lassign [tecapa::seqdirect::deck_text $units_bench $entry {{0.05 0.004} {0.3 0.07}}] text
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.(ic|nodeset)\M|\muic\M|\mnet\d+\M|\mclk(pos|neg)\M|\mDb\M} $line]} {
                lappend found $line
            }
            if {[regexp -nocase {^\s*[vi]\S*\s+(\S+)\s+(\S+)} $line -> plus minus]
                    && ($plus ni {VDD VSS CLK D RESET_B} || $minus ne "0")} {
                lappend found $line
            }
        }
    }
    set found
} -result {}

test seqdirect-deck-loads {the measured output carries the load and the other the smallest load} -body {
    lassign [tecapa::seqdirect::deck_text $units_bench [lindex $all_series 6] {{0.05 0.04}}] text
    regexp -all -inline -line {^alter c\S+ = \S+$} $text
} -result {{alter cfirst = 1e-15} {alter csecond = 4e-14}}

test seqdirect-deck-clock-high {the clock-high clear leaves the clock high through the measured edge} -body {
    lassign [tecapa::seqdirect::deck_text $units_bench [lindex $all_series 4] {{0.05 0.04}}] text
    regexp -line {^alter @vclock\[pwl\] = \[ (.*) \]$} $text -> clock
    lrange $clock end-1 end
} -result {6.4e-10 1.2}

# the results of a run
proc log_case {text names} {
    set path [file join $::scratch ngspice.log]
    set f [open $path w]
    puts $f $text
    close $f
    catch {tecapa::measure::read_results $path $names} message
    string map [list $path LOG] $message
}

test seqdirect-log-good {printed numbers are read} -body {
    log_case "p0.out_mid = 1.5e-09\np0.steps = 900" {p0.out_mid p0.steps}
} -result {p0.out_mid 1.5e-09 p0.steps 900}

test seqdirect-log-missing {a missing result fails} -body {
    log_case "p0.steps = 900" {p0.out_mid p0.steps}
} -result {LOG: no result for p0.out_mid}

test seqdirect-log-failed {a failed measurement fails} -body {
    log_case "meas out_mid failed!\np0.out_mid = 1.5e-09\np0.steps = 900" {p0.out_mid p0.steps}
} -result {LOG: ngspice reports 'meas out_mid failed!'}

test seqdirect-log-number {a result that is no number fails} -body {
    log_case "p0.out_mid = nan\np0.steps = 900" {p0.out_mid p0.steps}
} -result {LOG: p0.out_mid is 'nan', not a number}

# a check that can't run gives the cell a FAIL verdict and leaves it out
test seqdirect-run-garbled {a garbled library is a FAIL verdict with its reason} -body {
    set build [scratch_build garbled [string map {"130, 190, 650" "130, 1g0, 650"} $units_text]]
    set result [tecapa::direct::run [dict create build $build corners {tt} cells [list $cell] jobs 1]]
    set verdicts [tecapa::samples::read_verdicts $build tt direct-timing]
    list $result [dict get $verdicts $cell verdict] [string match "could not run: *'1g0' is not a number" [dict get $verdicts $cell figure]] \
        [file exists [tecapa::layout::path $build rejected tt $cell]] \
        [file exists [tecapa::layout::path $build verdicts tt direct-capacitance]]
} -output {*FAIL (could not run: *} -match glob -result {0 FAIL 1 1 1}

# one real point of the clock-high clear
test seqdirect-ngspice-point {one transient settles at both ends and gives a delay and a slew} -body {
    set entry [lindex $all_series 3]
    set points {{0.05 0.004}}
    lassign [tecapa::seqdirect::deck_text $units_bench $entry $points] text edges
    set dir [file join $::scratch point]
    tecapa::deck::write $dir $text [dict get $units_bench netlist]
    exec sh -c [tecapa::jobs::command $dir]
    set comparisons [tecapa::seqdirect::compare [dict create entry $entry points $points edges $edges dir $dir bench $units_bench]]
    lmap comparison $comparisons {
        lassign $comparison label direct model
        list [lindex $label 0] [expr {$direct > 0.01 && $direct < 1.0}] [expr {$model > 0.01 && $model < 1.0}]
    }
} -result {{cell_fall 1 1} {fall_transition 1 1}}

# a reset's two data levels: the slower run at each point is judged, with its slew
proc reset_runs {delay_high delay_low} {
    set runs {}
    foreach data {1 0} delay [list $delay_high $delay_low] {
        set fields [dict create series cell_fall slew 0.1 load 0.01 arc "Q clear when !CLK" data $data]
        lappend runs [list "cell_fall D=$data" $delay 0.3 $fields] \
            [list "fall_transition D=$data" [expr {$delay / 10.0}] 0.03 [dict replace $fields series fall_transition]]
    }
    return $runs
}

test seqdirect-slowest-high {the data-high run is slower and judged} -body {
    lmap comparison [tecapa::seqdirect::slowest [reset_runs 0.32 0.31]] {lindex $comparison 0}
} -result {{cell_fall D=1} {fall_transition D=1}}

test seqdirect-slowest-low {the data-low run is slower and judged} -body {
    lmap comparison [tecapa::seqdirect::slowest [reset_runs 0.31 0.32]] {lindex $comparison 0}
} -result {{cell_fall D=0} {fall_transition D=0}}

test seqdirect-slowest-one-level {a point run at one data level fails} -body {
    tecapa::seqdirect::slowest [lrange [reset_runs 0.31 0.32] 0 1]
} -returnCodes error -result {Q clear when !CLK at slew 0.1 ns, load 0.01 pF was not run at both data levels}

test seqdirect-slowest-other-arcs {runs of the other arcs pass through} -body {
    set other [list "cell_rise" 0.2 0.2 [dict create series cell_rise slew 0.1 load 0.01]]
    llength [tecapa::seqdirect::slowest [concat [list $other] [reset_runs 0.31 0.32]]]
} -result 3

cleanupTests
file delete -force $scratch
