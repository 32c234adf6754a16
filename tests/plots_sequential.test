package require tcltest
set top [file join /tmp tecapa-plots-sequential-[pid]-[clock clicks]]
set scratch [file join $top work]
file mkdir [file join $top tcltest] $scratch
tcltest::configure {*}$argv -tmpdir [file join $top tcltest]
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require tecapa
tecapa::kit::use ihp-sg13g2

set cell sg13g2_dfrbp_1

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# the figures through the plot script; each figure's name maps to its summary lines
proc draw {folder figures} {
    set dir [file join $::scratch $folder]
    file delete -force $dir
    file mkdir $dir
    set specs {}
    foreach figure $figures {
        set spec [file join $dir [dict get $figure name].series]
        tecapa::model::write_lines $spec [dict get $figure lines]
        lappend specs $spec
    }
    exec $tecapa::plots::python $tecapa::plots::script {*}$specs
    set result [dict create]
    foreach figure $figures {
        dict set result [dict get $figure name] [split [string trim [read_text [file join $dir [dict get $figure name].txt]]] \n]
    }
    return $result
}

proc missing {drawn expected} {
    return [lmap line $expected {
        if {$line in $drawn} continue
        set line
    }]
}

# a copy of a case with its text changed
proc changed_copy {case name map} {
    set path [file join $::scratch $name]
    write_text $path [string map $map [read_text [file join $::cases $case]]]
    return $path
}

set model [tecapa::model::read [file join $cases plots_ff_capacitance.csv]]
set arcs [tecapa::sequential::read [file join $cases plots_sequential.csv]]
set pins {
    CLK {rise_capacitance 3.7 rise_range {2.65 3.7} fall_capacitance 2.35 fall_range {2.3 2.4}}
    D {rise_capacitance 1.85 rise_range {1.8 1.9} fall_capacitance 1.75 fall_range {1.7 1.8}}
    RESET_B {rise_capacitance 3.1 rise_range {3.1 3.1} fall_capacitance 4.6 fall_range {3.55 4.6}}
}

# D has quiet side states alone, and the clock level moves its capacitance by 0.6 fF
set data_expected {
    {series 1 quiet CLK=0.RESET_B=1.IQ=0: 3 points, first 0.1 1.5, last 1.6 1.58}
    {series 1 quiet CLK=0.RESET_B=1.IQ=1: 3 points, first 0.1 1.55, last 1.6 1.63}
    {series 1 quiet CLK=1.RESET_B=1.IQ=0: 3 points, first 0.1 2.1, last 1.6 2.18}
    {series 1 quiet CLK=1.RESET_B=1.IQ=1: 3 points, first 0.1 2.15, last 1.6 2.23}
    {series 2 quiet CLK=0.RESET_B=1.IQ=0: 3 points, first 0.1 1.4, last 1.6 1.48}
    {series 2 quiet CLK=0.RESET_B=1.IQ=1: 3 points, first 0.1 1.45, last 1.6 1.53}
    {series 2 quiet CLK=1.RESET_B=1.IQ=0: 3 points, first 0.1 2, last 1.6 2.08}
    {series 2 quiet CLK=1.RESET_B=1.IQ=1: 3 points, first 0.1 2.05, last 1.6 2.13}
    {band 1 Liberty range: 1.8 to 1.9}
    {hline 2 Liberty fall_capacitance: 1.75}
}

test seqplots-slew-data {the data pin gets a line per side state on each edge} -body {
    set drawn [draw data [list [tecapa::plots::state_slew $cell tt D $model $pins {0.001 0.01 0.1}]]]
    list [missing [dict get $drawn capacitance_slew_D] $data_expected] [llength [lsearch -all [dict get $drawn capacitance_slew_D] {series *}]]
} -result {{} 8}

test seqplots-slew-clock-swapped {a copy with the clock levels of D swapped misses every expected line} -body {
    set rows [tecapa::model::read [changed_copy plots_ff_capacitance.csv swapped.csv {,CLK=0. ,CLK=1. ,CLK=1. ,CLK=0.}]]
    set drawn [draw data_swapped [list [tecapa::plots::state_slew $cell tt D $rows $pins {0.001 0.01 0.1}]]]
    llength [missing [dict get $drawn capacitance_slew_D] $data_expected]
} -result 8

# the switching lines lie at the middle kit load, the refined slew 0.2 ns included
test seqplots-slew-clock {the clock pin gets switching, held and quiet lines per side state} -body {
    set drawn [draw clock [list [tecapa::plots::state_slew $cell tt CLK $model $pins {0.001 0.01 0.1}]]]
    set lines [dict get $drawn capacitance_slew_CLK]
    list [missing $lines {
        {series 1 switching D=1.RESET_B=1.IQ=0, load 0.01 pF: 4 points, first 0.1 3.15, last 1.6 3.9}
        {series 1 switching D=0.RESET_B=1.IQ=1, load 0.01 pF: 3 points, first 0.1 3.55, last 1.6 4.3}
        {series 1 held D=1.RESET_B=1.IQ=0: 3 points, first 0.1 2.6, last 1.6 2.6}
        {series 1 held D=0.RESET_B=1.IQ=1: 3 points, first 0.1 2.7, last 1.6 2.7}
        {series 1 quiet D=0.RESET_B=1.IQ=0: 3 points, first 0.1 2.3, last 1.6 2.4}
        {series 1 quiet D=1.RESET_B=1.IQ=1: 3 points, first 0.1 2.5, last 1.6 2.6}
        {series 2 quiet D=0.RESET_B=1.IQ=0: 3 points, first 0.1 2.2, last 1.6 2.3}
        {series 2 quiet D=1.RESET_B=1.IQ=1: 3 points, first 0.1 2.4, last 1.6 2.5}
    }] [llength [lsearch -all $lines {series 1 *}]] [llength [lsearch -all $lines {series 2 *}]]
} -result {{} 6 2}

test seqplots-slew-no-load {a switching side state without a point at the middle kit load fails} -body {
    tecapa::plots::state_slew $cell tt CLK $model $pins {0.001 0.02 0.1}
} -returnCodes error -result {sg13g2_dfrbp_1 CLK rise: the switching side state D=1.RESET_B=1.IQ=0 has no point at load 0.02 pF}

test seqplots-slew-no-edge {a pin without rows of an edge fails} -body {
    set rows [lmap row $model {if {[dict get $row pin] eq "D" && [dict get $row edge] eq "fall"} continue; set row}]
    tecapa::plots::state_slew $cell tt D $rows $pins {0.001 0.01 0.1}
} -returnCodes error -result {sg13g2_dfrbp_1 D has no fall capacitance}

test seqplots-slew-no-range {a Liberty pin without its range fails} -body {
    tecapa::plots::state_slew $cell tt D $model {D {rise_capacitance 1.85 rise_range {1.8 1.9} fall_capacitance 1.75}} {0.001 0.01 0.1}
} -returnCodes error -result {the written Liberty of sg13g2_dfrbp_1 has no fall_range on pin D}

test seqplots-load {switching capacitance against load: a line per side state at three kit slews} -body {
    set drawn [draw load [tecapa::plots::state_load $cell tt RESET_B $model {0.1 0.4 1.6}]]
    set lines [dict get $drawn capacitance_load_RESET_B]
    list [missing $lines {
        {panel 1 RESET_B fall, switching}
        {series 1 CLK=0.D=1.IQ=1, slew 0.1 ns: 3 points, first 0.001 4.06, last 0.1 5.05}
        {series 1 CLK=0.D=1.IQ=1, slew 1.6 ns: 3 points, first 0.001 4.81, last 0.1 5.8}
        {series 1 CLK=1.D=1.IQ=1, slew 0.4 ns: 3 points, first 0.001 4.41, last 0.1 5.4}
    }] [llength [lsearch -all $lines {series *}]] [llength [lsearch -all $lines {panel *}]]
} -result {{} 6 1}

test seqplots-load-none {a pin without switching side states gets no load figure} -body {
    tecapa::plots::state_load $cell tt D $model {0.1 0.4 1.6}
} -result {}

test seqplots-load-missing-slew {a switching side state without a point at a kit slew fails} -body {
    tecapa::plots::state_load $cell tt CLK $model {0.1 0.3294 1.6}
} -returnCodes error -result {sg13g2_dfrbp_1 CLK rise: the switching side state D=1.RESET_B=1.IQ=0 has no point at slew 0.3294 ns}

# the title of each arc figure, which names the Liberty timing type
proc titles {figures} {
    return [lmap figure $figures {lindex [split [lindex [dict get $figure lines] 0] \t] 1}]
}

test seqplots-arcs {each measured arc gets a figure named by its timing type: rising_edge, clear on Q, preset on Q_N} -body {
    titles [tecapa::plots::sequential_figures $cell tt $arcs {0.1 1.6}]
} -result {{sg13g2_dfrbp_1 at tt: CLK rise to Q rise (rising_edge), side state D=1.RESET_B=1.IQ=0} {sg13g2_dfrbp_1 at tt: CLK rise to Q_N fall (rising_edge), side state D=1.RESET_B=1.IQ=0} {sg13g2_dfrbp_1 at tt: CLK rise to Q fall (rising_edge), side state D=0.RESET_B=1.IQ=1} {sg13g2_dfrbp_1 at tt: CLK rise to Q_N rise (rising_edge), side state D=0.RESET_B=1.IQ=1} {sg13g2_dfrbp_1 at tt: RESET_B fall to Q fall (clear), side state CLK=0.D=1.IQ=1} {sg13g2_dfrbp_1 at tt: RESET_B fall to Q_N rise (preset), side state CLK=0.D=1.IQ=1} {sg13g2_dfrbp_1 at tt: RESET_B fall to Q fall (clear), side state CLK=1.D=1.IQ=1} {sg13g2_dfrbp_1 at tt: RESET_B fall to Q_N rise (preset), side state CLK=1.D=1.IQ=1}}

test seqplots-arc-lines {delay and slew of an arc against load, sorted by load, with the refined load} -body {
    set drawn [draw arcs [tecapa::plots::sequential_figures $cell tt $arcs {0.1 1.6}]]
    list [lsort [dict keys $drawn]] [missing [dict get $drawn timing_CLK_D1_RESET_B1_IQ0_rise_Q] {
        {series 1 slew 0.1 ns: 3 points, first 0.001 0.184, last 0.1 0.382}
        {series 1 slew 1.6 ns: 3 points, first 0.001 0.214, last 0.1 0.412}
        {series 2 slew 0.1 ns: 3 points, first 0.001 0.023, last 0.1 0.32}
    }] [missing [dict get $drawn timing_RESET_B_CLK1_D1_IQ1_fall_Q_N] {
        {series 1 slew 1.6 ns: 2 points, first 0.001 0.184, last 0.1 0.382}
    }]
} -result {{timing_CLK_D0_RESET_B1_IQ1_rise_Q timing_CLK_D0_RESET_B1_IQ1_rise_Q_N timing_CLK_D1_RESET_B1_IQ0_rise_Q timing_CLK_D1_RESET_B1_IQ0_rise_Q_N timing_RESET_B_CLK0_D1_IQ1_fall_Q timing_RESET_B_CLK0_D1_IQ1_fall_Q_N timing_RESET_B_CLK1_D1_IQ1_fall_Q timing_RESET_B_CLK1_D1_IQ1_fall_Q_N} {} {}}

test seqplots-arc-missing-slew {an arc without a point at a kit slew fails} -body {
    tecapa::plots::sequential_figures $cell tt $arcs {0.1 0.4}
} -returnCodes error -match glob -result {*CLK rise to Q rise (rising_edge)*: no point at the kit's slew 0.4 ns}

test seqplots-arc-unknown {a row of an edge that no Liberty timing group holds fails} -body {
    set rows [tecapa::sequential::read [changed_copy plots_sequential.csv other_edge.csv {RESET_B,fall,Q,fall,CLK=1 RESET_B,rise,Q,fall,CLK=1}]]
    tecapa::plots::sequential_figures $cell tt $rows {0.1 1.6}
} -returnCodes error -result {sg13g2_dfrbp_1: the rise edge of RESET_B is no arc of a Liberty timing group}

test seqplots-arc-output {a row of an output that the cell lacks fails} -body {
    set rows [tecapa::sequential::read [changed_copy plots_sequential.csv other_output.csv {,Q_N, ,QB,}]]
    tecapa::plots::sequential_figures $cell tt $rows {0.1 1.6}
} -returnCodes error -result {sg13g2_dfrbp_1 has no output QB}

test seqplots-garbled {a garbled row of the arcs file fails} -body {
    tecapa::sequential::read [changed_copy plots_sequential.csv garbled.csv {0.184,0.023 0.184,fast}]
} -returnCodes error -match glob -result {*garbled.csv: garbled row 'CLK,rise,Q,rise,D=1.RESET_B=1.IQ=0,0.1,0.001,0.184,fast'}

# a build of the flip-flop at tt on the kit's index: made-up tables, the Liberty that bin/tecapa
# write makes of them, and verdicts of every own check that the cell needs. The capacitance of a
# quiet side state is its own number plus 0.1 fF per ns of slew; a delay is its arc's base plus
# 0.02 ns per ns of slew and 2 ns per pF of load
set tecapa::kit::built_corners {tt}

set ff_quiet {
    D rise CLK=0.RESET_B=1.IQ=0 1.5 D rise CLK=0.RESET_B=1.IQ=1 1.55 D rise CLK=1.RESET_B=1.IQ=0 2.1 D rise CLK=1.RESET_B=1.IQ=1 2.15
    D fall CLK=0.RESET_B=1.IQ=0 1.4 D fall CLK=0.RESET_B=1.IQ=1 1.45 D fall CLK=1.RESET_B=1.IQ=0 2.0 D fall CLK=1.RESET_B=1.IQ=1 2.05
    CLK rise D=0.RESET_B=1.IQ=0 2.3 CLK rise D=1.RESET_B=1.IQ=1 2.5
    CLK fall D=0.RESET_B=1.IQ=0 2.2 CLK fall D=0.RESET_B=1.IQ=1 2.25 CLK fall D=1.RESET_B=1.IQ=0 2.35 CLK fall D=1.RESET_B=1.IQ=1 2.4
    RESET_B fall CLK=0.D=0.IQ=0 3.1 RESET_B fall CLK=0.D=1.IQ=0 3.15 RESET_B fall CLK=1.D=0.IQ=0 3.2 RESET_B fall CLK=1.D=1.IQ=0 3.25
    RESET_B rise CLK=0.D=0.IQ=0 3.0 RESET_B rise CLK=0.D=1.IQ=0 3.05 RESET_B rise CLK=1.D=0.IQ=0 3.1 RESET_B rise CLK=1.D=1.IQ=0 3.15
}
set ff_switching {
    CLK rise D=1.RESET_B=1.IQ=0 3.0 2.6 {Q rise 0.18 Q_N fall 0.22}
    CLK rise D=0.RESET_B=1.IQ=1 3.4 2.7 {Q fall 0.19 Q_N rise 0.23}
    RESET_B fall CLK=0.D=1.IQ=1 4.0 3.5 {Q fall 0.10 Q_N rise 0.14}
    RESET_B fall CLK=1.D=1.IQ=1 4.2 3.6 {Q fall 0.11 Q_N rise 0.15}
}

proc ff_build {name} {
    set cell $::cell
    set build [file join $::scratch $name]
    lassign [tecapa::kit::index $cell tt] slews loads
    set small [lindex $loads 0]
    set lines [list [join $tecapa::model::header ,]]
    set halves {pin,edge,condition,side_state,slew_ns,load_pf,segment1_ff,segment2_ff}
    set charge {pin,edge,condition,side_state,slew_ns,load_pf,whole_ff,before_ff,window_ff,tail_ff,after_ff}
    set timing [list [join $tecapa::sequential::header ,]]
    foreach {pin edge state value} $::ff_quiet {
        foreach slew $slews {
            set capacitance [expr {$value + 0.1 * $slew}]
            lappend lines "$pin,$edge,quiet,$state,$slew,$small,$capacitance"
            lappend halves "$pin,$edge,quiet,$state,$slew,$small,[expr {$capacitance - 0.2}],[expr {$capacitance + 0.2}]"
            lappend charge "$pin,$edge,quiet,$state,$slew,$small,[expr {$capacitance + 1.0}],0.5,[expr {0.6 * $capacitance}],0.3,0.2"
        }
    }
    foreach {pin edge state base held outputs} $::ff_switching {
        foreach slew $slews {
            lappend lines "$pin,$edge,held,$state,$slew,,$held"
            lappend halves "$pin,$edge,held,$state,$slew,,[expr {$held - 0.2}],[expr {$held + 0.2}]"
            foreach load $loads {
                set capacitance [expr {$base + 0.5 * $slew + 10 * $load}]
                lappend lines "$pin,$edge,switching,$state,$slew,$load,$capacitance"
                lappend halves "$pin,$edge,switching,$state,$slew,$load,[expr {$capacitance - 0.2}],[expr {$capacitance + 0.2}]"
                lappend charge "$pin,$edge,switching,$state,$slew,$load,[expr {$capacitance + 1.0}],0.5,[expr {0.6 * $capacitance}],0.3,0.2"
                foreach {output output_edge delay} $outputs {
                    lappend timing "$pin,$edge,$output,$output_edge,$state,$slew,$load,[expr {$delay + 0.02 * $slew + 2 * $load}],[expr {0.02 + 3 * $load}]"
                }
            }
        }
    }
    tecapa::model::write_lines [tecapa::layout::path $build model tt $cell] $lines
    tecapa::model::write_lines [tecapa::layout::path $build receiver tt $cell] $halves
    tecapa::model::write_lines [tecapa::layout::path $build charge tt $cell] $charge
    tecapa::model::write_lines [tecapa::layout::path $build sequential tt $cell] $timing
    tecapa::views::write_cell $build tt $cell
    set digest [tecapa::checks::library_digest $build tt $cell]
    set point {series switching pin CLK edge rise state D=1.RESET_B=1.IQ=0 slew 0.1 load 0.01}
    foreach name [tecapa::samples::required tt $cell] {
        if {$name eq "direct-capacitance"} {
            tecapa::direct::write_points [tecapa::layout::path $build points tt direct-capacitance $cell] $digest \
                [list [list a 3.0 3.05 2.8 3.3 $point]] 0.05 0.1
        }
        if {$name eq "direct-timing"} {
            tecapa::direct::write_points [tecapa::layout::path $build points tt direct-timing $cell] $digest \
                [list [list c 0.2 0.202 [dict replace $point series cell_rise]]] 0.05 0.002
        }
        tecapa::checks::verdicts $build tt $name [list [list $cell 1 "a figure of $name" "a place"]]
    }
    return $build
}

set sheet_build [ff_build sheet]
set sheet [tecapa::datasheet::lines $sheet_build $cell]

test seqsheet-function {the datasheet states the function of the flip-flop} -body {
    lindex $sheet 3
} -result {sg13g2_dfrbp_1 is a cell of the ihp-sg13g2 kit. It is a flip-flop with inputs CLK, D, RESET_B. Its state IQ stores D on the rising edge of CLK and is cleared to 0 while RESET_B is low, and its outputs are Q = IQ and Q_N = IQN.}

test seqsheet-pins {the pin table marks the clock and the outputs' states} -body {
    lmap row [lsearch -all -inline $sheet {| * | *put | *}] {string trim [lindex [split $row |] end-1]}
} -result {clock {} {} {function IQ} {function IQN}}

test seqsheet-states-place {the capacitance per state follows the pin table, before the charge} -body {
    set pins [lsearch -exact $sheet "### Pins"]
    set states [lsearch -exact $sheet "### Capacitance per state"]
    set charge [lsearch -exact $sheet "### Charge over the whole swing"]
    list [expr {$pins < $states && $states < $charge}] \
        [lsearch -all -inline -glob [lrange $sheet $pins $states] "### *"] \
        [lindex $sheet $states+4]
} -result {1 {{### Pins} {### Capacitance per state}} {| pin | edge | condition | side state | mean at the mean slews | span over the measured points |}}

# the state lines are the report's, and a quiet state's mean is its number plus 0.1 fF times the
# mean of the mean slews, the kit's seven up to their median
test seqsheet-states {the table holds every pin, edge, condition and side state, as the report gives them} -body {
    lassign [tecapa::kit::index $cell tt] slews loads
    set at [lsearch -exact $sheet "### Capacitance per state"]
    set rows [tecapa::model::read [tecapa::layout::path $sheet_build model tt $cell]]
    set expected [tecapa::report::state_lines $rows [lindex [tecapa::model::mean_index $cell tt] 0] $loads]
    set mean [expr {2.1 + 0.1 * [tecapa::model::mean [lrange $slews 0 3]]}]
    list [expr {[lrange $sheet $at+2 [expr {$at + 1 + [llength $expected]}]] eq $expected}] [expr {[llength $expected] - 4}] \
        [expr {[format "| D | rise | quiet | CLK=1.RESET_B=1.IQ=0 | %.3f | %.3f to %.3f |" $mean \
            [expr {2.1 + 0.1 * [lindex $slews 0]}] [expr {2.1 + 0.1 * [lindex $slews end]}]] in $sheet}]
} -result {1 30 1}

test seqsheet-timing {the timing table lists each sequential arc with its type and when, at the kit's middle point} -body {
    lassign [tecapa::kit::index $cell tt] slews loads
    set slew [lindex $slews 3]
    set load [lindex $loads 3]
    set at [lsearch -exact $sheet "### Timing"]
    set rise [format %.4f [expr {0.18 + 0.02 * $slew + 2 * $load}]]
    set fall [format %.4f [expr {0.19 + 0.02 * $slew + 2 * $load}]]
    set clear [format %.4f [expr {0.11 + 0.02 * $slew + 2 * $load}]]
    set transition [format %.4f [expr {0.02 + 3 * $load}]]
    set table [lrange $sheet $at+4 $at+11]
    list [expr {"| CLK to Q | rising_edge | always | $rise | $transition | $fall | $transition |" in $table}] \
        [expr {"| RESET_B to Q | clear | CLK | none | none | $clear | $transition |" in $table}] \
        [lmap row [lrange $table 2 end] {join [lrange [split $row |] 1 3] |}]
} -result {1 1 {{ CLK to Q | rising_edge | always } { RESET_B to Q | clear | !CLK } { RESET_B to Q | clear | CLK } { CLK to Q_N | rising_edge | always } { RESET_B to Q_N | preset | !CLK } { RESET_B to Q_N | preset | CLK }}}

test seqsheet-plots {the plot list is the figures of the cell} -body {
    set names [lmap figure [tecapa::plots::figures $sheet_build tt $cell] {dict get $figure name}]
    set listed [lmap row [lsearch -all -inline $sheet "| *.png | *"] {file rootname [string trim [lindex [split $row |] 1]]}]
    list [expr {$names eq $listed}] [llength [lsearch -all $listed capacitance_*]] [llength [lsearch -all $listed timing_*]]
} -result {1 5 8}

test seqsheet-missing-sequential {a missing arcs file fails the plots and the datasheet and names the file} -body {
    set build [ff_build sheet_missing]
    file delete [tecapa::layout::path $build sequential tt $cell]
    list [catch {tecapa::plots::figures $build tt $cell} message] $message \
        [catch {tecapa::datasheet::lines $build $cell}]
} -match glob -result {1 {no sequential timing model: */sheet_missing/char/tt/sg13g2_dfrbp_1/sequential.csv} 1}

test seqsheet-timing-file {a timing.csv in place of the arcs file does not stand in for it} -body {
    set build [ff_build sheet_timing_file]
    set path [tecapa::layout::path $build sequential tt $cell]
    file rename $path [tecapa::layout::path $build timing tt $cell]
    tecapa::plots::figures $build tt $cell
} -returnCodes error -match glob -result {no sequential timing model: *sequential.csv}

test seqsheet-unbuilt-corner {a corner without a build of the cell fails the datasheet} -body {
    set tecapa::kit::built_corners {tt ss}
    try {
        tecapa::datasheet::lines $sheet_build $cell
    } finally {
        set tecapa::kit::built_corners {tt}
    }
} -returnCodes error -match glob -result {sg13g2_dfrbp_1 has no written library at ss in *: run bin/tecapa write and the own checks first}

test seqsheet-run {the plot step draws every figure of the flip-flop and writes its datasheet} -body {
    set build [ff_build run]
    tecapa::plots::run [tecapa::cli::options [list --corner tt --cells $cell --build $build]]
    set dir [tecapa::layout::path $build plots tt $cell]
    set drawn [lsort [lmap path [glob -directory $dir *.png] {file rootname [file tail $path]}]]
    set direct [lmap name [tecapa::samples::required tt $cell] {
        if {![string match direct-* $name] || $name eq "direct-receiver"} continue
        string map {- _} $name
    }]
    list [expr {$drawn eq [lsort [lmap figure [tecapa::plots::figures $build tt $cell] {dict get $figure name}]]}] \
        [lsearch -all -inline $drawn capacitance_*] [expr {[lsearch -all -inline $drawn direct_*] eq [lsort $direct]}] \
        [llength [lsearch -all -inline $drawn timing_*]] [file exists [tecapa::layout::path $build datasheet $cell]]
} -result {1 {capacitance_load_CLK capacitance_load_RESET_B capacitance_slew_CLK capacitance_slew_D capacitance_slew_RESET_B} 1 8 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $top
exit [expr {$failed > 0}]
