package require tcltest
set top [file join /tmp tecapa-plots-[pid]-[clock clicks]]
set scratch [file join $top work]
file mkdir [file join $top tcltest] $scratch
tcltest::configure {*}$argv -tmpdir [file join $top tcltest]
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require tecapa
tecapa::kit::use ihp-sg13g2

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

proc read_bytes {path} {
    set f [open $path rb]
    set bytes [read $f]
    close $f
    return $bytes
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

# the expected summary lines that a drawing lacks
proc missing {drawn expected} {
    return [lmap line $expected {
        if {$line in $drawn} continue
        set line
    }]
}

# the tEXt keywords and texts of a PNG file
proc png_texts {path} {
    set bytes [read_bytes $path]
    set at 8
    set texts {}
    while {$at < [string length $bytes]} {
        binary scan [string range $bytes $at [expr {$at + 7}]] Ia4 length kind
        if {$kind eq "tEXt"} {
            lappend texts {*}[split [string range $bytes [expr {$at + 8}] [expr {$at + 7 + $length}]] \x00]
        }
        incr at [expr {12 + $length}]
    }
    return $texts
}

set pins {A {rise_capacitance 5.7 rise_range {3.1 5.7} fall_capacitance 4.7 fall_range {2.6 4.7}}}
set model [tecapa::model::read [file join $cases plots_capacitance.csv]]

# what the capacitance case must give: rise and fall, held and switching all differ, and the
# refined slew 0.2 ns of one switching state is left out of the means
set slew_expected {
    {series 1 switching, load 0.001 pF: 3 points, first 0.1 5.61, last 1.6 7.11}
    {series 1 switching, load 0.01 pF: 3 points, first 0.1 5.7, last 1.6 7.2}
    {series 1 switching, load 0.1 pF: 3 points, first 0.1 6.6, last 1.6 8.1}
    {series 1 held: 3 points, first 0.1 3.1, last 1.6 3.1}
    {series 1 quiet: 3 points, first 0.1 2, last 1.6 2}
    {band 1 Liberty range: 3.1 to 5.7}
    {hline 1 Liberty rise_capacitance: 5.7}
    {series 2 switching, load 0.001 pF: 3 points, first 0.1 4.61, last 1.6 6.11}
    {series 2 held: 3 points, first 0.1 2.6, last 1.6 2.6}
    {series 2 quiet: 3 points, first 0.1 1.8, last 1.6 1.8}
    {band 2 Liberty range: 2.6 to 4.7}
    {hline 2 Liberty fall_capacitance: 4.7}
}

test plots-slew-edges {capacitance against slew draws each edge, condition and load from the case} -body {
    set drawn [draw slew [list [tecapa::plots::capacitance_slew nand tt A $model $pins {0.001 0.01 0.1}]]]
    missing [dict get $drawn capacitance_slew_A] $slew_expected
} -result {}

test plots-slew-swapped-copy {a copy of the case with rise and fall swapped misses the expected series} -body {
    set text [string map {,rise, ,fall, ,fall, ,rise,} [read_text [file join $cases plots_capacitance.csv]]]
    write_text [file join $scratch swapped.csv] $text
    set rows [tecapa::model::read [file join $scratch swapped.csv]]
    set drawn [draw swapped [list [tecapa::plots::capacitance_slew nand tt A $rows $pins {0.001 0.01 0.1}]]]
    llength [missing [dict get $drawn capacitance_slew_A] $slew_expected]
} -result 8

test plots-state-means-order {the mean over states is the same with the states in the other order} -body {
    set lines [split [string trim [read_text [file join $cases plots_capacitance.csv]]] \n]
    set body [lrange $lines 1 end]
    set reversed [concat [list [lindex $lines 0]] [lreverse $body]]
    write_text [file join $scratch reversed.csv] [join $reversed \n]
    set first [tecapa::plots::state_means [tecapa::model::tables $model A rise switching] 0.001 slew]
    set second [tecapa::plots::state_means [tecapa::model::tables [tecapa::model::read [file join $scratch reversed.csv]] A rise switching] 0.001 slew]
    list [expr {$first eq $second}] [lmap point $first {format %.4g [lindex $point 1]}]
} -result {1 {5.61 5.91 7.11}}

test plots-load {capacitance against load draws the switching condition at three kit slews} -body {
    set drawn [draw load [tecapa::plots::capacitance_load nand tt A $model {0.1 0.4 1.6}]]
    missing [dict get $drawn capacitance_load_A] {
        {series 1 slew 0.1 ns: 3 points, first 0.001 5.61, last 0.1 6.6}
        {series 1 slew 1.6 ns: 3 points, first 0.001 7.11, last 0.1 8.1}
        {series 2 slew 0.4 ns: 3 points, first 0.001 4.91, last 0.1 5.9}
    }
} -result {}

test plots-load-none {a pin without a switching condition gets no load figure} -body {
    set quiet [lmap row $model {if {[dict get $row condition] eq "switching"} continue; set row}]
    tecapa::plots::capacitance_load nand tt A $quiet {0.1 0.4 1.6}
} -result {}

test plots-arc {delay and slew against load: a line per kit slew, sorted by load, with the refined load} -body {
    set rows [tecapa::timing::read [file join $cases plots_timing.csv]]
    set drawn [draw arc [tecapa::plots::timing_figures nand tt $rows {} {0.1 0.4 1.6}]]
    missing [dict get $drawn timing_A_B1_rise] {
        {series 1 slew 0.1 ns: 4 points, first 0.001 0.032, last 0.1 0.23}
        {series 1 slew 1.6 ns: 4 points, first 0.001 0.182, last 0.1 0.38}
        {series 2 slew 0.4 ns: 4 points, first 0.001 0.033, last 0.1 0.33}
    }
} -result {}

test plots-arc-missing-slew {an arc without a point at a kit slew fails} -body {
    set rows [tecapa::timing::read [file join $cases plots_timing.csv]]
    tecapa::plots::timing_figures nand tt $rows {} {0.1 0.3294}
} -returnCodes error -match glob -result {*no point at the kit's slew 0.3294 ns}

test plots-missing-file {a missing capacitance table fails and names the file} -body {
    tecapa::model::read [file join $scratch nowhere capacitance.csv]
} -returnCodes error -match glob -result {no capacitance model: */nowhere/capacitance.csv}

test plots-garbled-row {a garbled row fails} -body {
    set text [string map {5.11 five} [read_text [file join $cases plots_capacitance.csv]]]
    write_text [file join $scratch garbled.csv] $text
    tecapa::model::read [file join $scratch garbled.csv]
} -returnCodes error -match glob -result {*garbled.csv: garbled row 'A,rise,switching,B=1,0.1,0.001,five'}

test plots-empty-table {a table with its header only fails} -body {
    write_text [file join $scratch empty.csv] "pin,edge,condition,side_state,slew_ns,load_pf,capacitance_ff\n"
    tecapa::model::read [file join $scratch empty.csv]
} -returnCodes error -match glob -result {*empty.csv holds no rows}

test plots-no-series {a pin and edge with nothing to draw fails} -body {
    set rise [lmap row $model {if {[dict get $row edge] eq "fall"} continue; set row}]
    tecapa::plots::capacitance_slew nand tt A $rise $pins {0.001 0.01 0.1}
} -returnCodes error -result {nand A has no fall capacitance}

test plots-no-range {a Liberty pin without its range fails} -body {
    tecapa::plots::capacitance_slew nand tt A $model {A {rise_capacitance 5.7 rise_range {3.1 5.7} fall_capacitance 4.7}} {0.001 0.01 0.1}
} -returnCodes error -result {the written Liberty of nand has no fall_range on pin A}

# the plot script on its own
proc spec {name text} {
    set path [file join $::scratch script $name.series]
    write_text $path $text
    return $path
}

set good "figure\tone\t1\npanel\t1\tp\tx\tlinear\ty\tlog\nseries\t1\ts\tline\t0\n1\t2\n3\t4\n"

test plots-script-good {the script draws a good spec and names its series} -body {
    set path [spec good $good]
    exec $tecapa::plots::python $tecapa::plots::script $path
    read_text [file join $scratch script good.txt]
} -result "figure one\npanel 1 p\nseries 1 s: 2 points, first 1 2, last 3 4\n"

foreach {name text message} {
    number "figure\tone\t1\npanel\t1\tp\tx\tlinear\ty\tlog\nseries\t1\ts\tline\t0\n1\tabc\n" {*number.series line 4: 'abc' is not a number}
    nan "figure\tone\t1\npanel\t1\tp\tx\tlinear\ty\tlog\nseries\t1\ts\tline\t0\n1\tnan\n" {*nan.series line 4: 'nan' is not a finite number}
    empty "figure\tone\t1\npanel\t1\tp\tx\tlinear\ty\tlog\nseries\t1\ts\tline\t0\n" {*empty.series line 3: series 's' has no points}
    panel "figure\tone\t1\npanel\t1\tp\tx\tlinear\ty\tlog\nseries\t2\ts\tline\t0\n1\t2\n" {*panel.series line 3: no panel 2}
    scale "figure\tone\t1\npanel\t1\tp\tx\tcubic\ty\tlog\nseries\t1\ts\tline\t0\n1\t2\n" {*scale.series line 2: a panel line needs*}
    band "figure\tone\t1\npanel\t1\tp\tx\tlinear\ty\tlog\nseries\t1\ts\tline\t0\n1\t2\nband\t1\tb\t5\t4\t0\n" {*band.series line 5: the band's low end 5.0 lies above its high end 4.0}
    stray "figure\tone\t1\npanel\t1\tp\tx\tlinear\ty\tlog\n1\t2\n" {*stray.series line 3: unreadable line '1	2'}
    nofigure "panel\t1\tp\tx\tlinear\ty\tlog\nseries\t1\ts\tline\t0\n1\t2\n" {*nofigure.series: no figure line}
} {
    test plots-script-$name "the script refuses a spec: $name" -body {
        exec $tecapa::plots::python $tecapa::plots::script [spec $name $text]
    } -returnCodes error -match glob -result $message
}

test plots-script-missing {the script fails on a missing spec and names it} -body {
    exec $tecapa::plots::python $tecapa::plots::script [file join $scratch script nowhere.series]
} -returnCodes error -match glob -result {*nowhere.series: No such file or directory}

test plots-bytes-equal {the same spec gives the same PNG bytes twice} -body {
    set path [spec twice $good]
    exec $tecapa::plots::python $tecapa::plots::script $path
    set first [read_bytes [file join $scratch script twice.png]]
    file delete [file join $scratch script twice.png]
    exec $tecapa::plots::python $tecapa::plots::script $path
    list [string length $first] [expr {$first eq [read_bytes [file join $scratch script twice.png]]}]
} -match glob -result {[1-9]* 1}

test plots-metadata {a PNG names its generator and holds no version or time} -body {
    png_texts [file join $scratch script good.png]
} -result {Software {tecapa: bin/tecapa plots (tcl/plot.py)} Title one}

test plots-version {the method digest names the plot step's matplotlib} -body {
    regexp {^\d+\.\d+} [dict get [tecapa::provenance::method_digest $root] matplotlib]
} -result 1

# loops and curves of the own cells from a scratch build
proc own_build {name} {
    set build [file join $::scratch $name]
    file mkdir [file dirname [tecapa::layout::path $build loop tt tecapa_schmitt_1]]
    file copy -force [file join $::cases plots_loop.csv] [tecapa::layout::path $build loop tt tecapa_schmitt_1]
    file copy -force [file join $::cases plots_thresholds.csv] [tecapa::layout::path $build thresholds tt tecapa_schmitt_1]
    file mkdir [file dirname [tecapa::layout::path $build cv tt tecapa_schmitt_1]]
    file copy -force [file join $::cases plots_cv_own.csv] [tecapa::layout::path $build cv tt tecapa_schmitt_1]
    file copy -force [file join $::cases plots_cv_inv.csv] [tecapa::layout::path $build cv tt sg13g2_inv_1]
    return $build
}

set loop_expected {
    {series 1 rising input: 5 points, first 0 1.2, last 1.2 0}
    {series 1 falling input: 5 points, first 1.2 0, last 0 1.2}
    {vline 1 V_H 0.7800 V: 0.78}
    {vline 1 V_L 0.4200 V: 0.42}
}

test plots-loop {the loop draws both ramps with V_H and V_L} -body {
    set drawn [draw loop [list [tecapa::plots::hysteresis_figure [own_build loop] tt tecapa_schmitt_1]]]
    missing [dict get $drawn hysteresis] $loop_expected
} -result {}

test plots-loop-swapped-copy {a loop file with the two ramps swapped misses the expected series} -body {
    set build [own_build loop_swapped]
    set path [tecapa::layout::path $build loop tt tecapa_schmitt_1]
    write_text $path [string map {rise, fall, fall, rise,} [read_text $path]]
    set drawn [draw loop_swapped [list [tecapa::plots::hysteresis_figure $build tt tecapa_schmitt_1]]]
    missing [dict get $drawn hysteresis] $loop_expected
} -result {{series 1 rising input: 5 points, first 0 1.2, last 1.2 0} {series 1 falling input: 5 points, first 1.2 0, last 0 1.2}}

test plots-loop-missing {a missing loop file fails and names the file} -body {
    set build [own_build loop_missing]
    file delete [tecapa::layout::path $build loop tt tecapa_schmitt_1]
    tecapa::plots::hysteresis_figure $build tt tecapa_schmitt_1
} -returnCodes error -match glob -result {*loop_missing/thresholds/tt/tecapa_schmitt_1_loop.csv*}

test plots-cascade-beside {the cascade's loop is drawn beside its first stage} -body {
    set build [own_build cascade]
    file copy [file join $cases plots_loop.csv] [tecapa::layout::path $build loop tt tecapa_schmitt_cascade_1]
    write_text [tecapa::layout::path $build thresholds tt tecapa_schmitt_cascade_1] \
        "cell,corner,vdd,ramp_ns,rate_mv_per_ns,vh,vl\ntecapa_schmitt_cascade_1,tt,1.20,20000,0.06,0.781000,0.421000\n"
    set drawn [draw cascade [list [tecapa::plots::hysteresis_figure $build tt tecapa_schmitt_cascade_1]]]
    lsearch -all -inline [dict get $drawn hysteresis] {panel *}
} -result {{panel 1 tecapa_schmitt_cascade_1} {panel 2 tecapa_schmitt_1}}

test plots-cv {capacitance against voltage: both edges and conditions of the own cell beside sg13g2_inv_1} -body {
    set drawn [draw cv [list [tecapa::plots::cv_figure [own_build cv] tt tecapa_schmitt_1]]]
    missing [dict get $drawn capacitance_voltage] {
        {panel 1 tecapa_schmitt_1}
        {panel 2 sg13g2_inv_1}
        {series 1 held rise, slew 0.0186 ns: 3 points, first 0.1 4.1, last 1.1 5.1}
        {series 1 held fall, slew 0.0186 ns: 3 points, first 0.1 4.6, last 1.1 5.6}
        {series 1 switching rise, slew 2.5074 ns: 3 points, first 0.1 6.35, last 1.1 7.35}
        {series 2 held rise, slew 0.0186 ns: 3 points, first 0.1 2.05, last 1.1 2.55}
        {vline 1 V_H 0.7800 V: 0.78}
        {vline 1 V_L 0.4200 V: 0.42}
        {vline 1 kit 50 % 0.6000 V: 0.6}
        {vline 2 kit 50 % 0.6000 V: 0.6}
    }
} -result {}

test plots-cv-garbled {a garbled curve row fails} -body {
    set build [own_build cv_garbled]
    set path [tecapa::layout::path $build cv tt sg13g2_inv_1]
    write_text $path [string map {A,held,rise,0.0186,0.001,0.1, A,held,up,0.0186,0.001,0.1,} [read_text $path]]
    tecapa::plots::cv_figure $build tt tecapa_schmitt_1
} -returnCodes error -match glob -result {*sg13g2_inv_1.csv: garbled row 'A,held,up,0.0186,0.001,0.1,2.05'}

# a build of one inverting cell at tt: the committed Liberty, made-up tables on the kit's index and
# verdicts of every own check that the cell needs. A datasheet covers every built corner, and this
# build holds one. The receiver segments of a run lie 0.3 fF plus the slew in ns below and above
# its whole-window value, a symmetric split
set tecapa::kit::built_corners {tt}

proc inv_build {name} {
    return [cell_build $name sg13g2_inv_1]
}

# the charge split of a run in fF: 0.6 of the whole-window value in the window, and the parts
# outside it growing with the slew, the load and, on the falling edge, by 0.2 fF before the window
proc charge_parts {edge slew load value} {
    set before [expr {0.5 + $slew + ($edge eq "fall" ? 0.2 : 0.0)}]
    return [list $before [expr {0.6 * $value}] [expr {0.7 + $load}] [expr {0.05 + 2.0 * $load}]]
}

proc cell_build {name cell} {
    set build [file join $::scratch $name]
    set lib [tecapa::layout::path $build lib tt $cell]
    file mkdir [file dirname $lib]
    file copy [file join $::root liberty tt $cell.lib] $lib
    lassign [tecapa::kit::index $cell tt] slews loads
    set lines {pin,edge,condition,side_state,slew_ns,load_pf,capacitance_ff}
    set halves {pin,edge,condition,side_state,slew_ns,load_pf,segment1_ff,segment2_ff}
    set timing {pin,input_edge,output_edge,side_state,slew_ns,load_pf,delay_ns,output_slew_ns}
    set charge {pin,edge,condition,side_state,slew_ns,load_pf,whole_ff,before_ff,window_ff,tail_ff,after_ff}
    foreach edge {rise fall} held {2.8 2.7} miller {0.5 0.25} output {fall rise} {
        foreach slew $slews {
            set split [expr {0.3 + $slew}]
            lappend lines "A,$edge,held,none,$slew,,$held"
            lappend halves "A,$edge,held,none,$slew,,[expr {$held - $split}],[expr {$held + $split}]"
            foreach load $loads {
                set value [expr {$held + $miller}]
                lappend lines "A,$edge,switching,none,$slew,$load,$value"
                lappend halves "A,$edge,switching,none,$slew,$load,[expr {$value - $split}],[expr {$value + $split}]"
                set parts [charge_parts $edge $slew $load $value]
                lappend charge "A,$edge,switching,none,$slew,$load,[tcl::mathop::+ {*}$parts],[join $parts ,]"
                lappend timing "A,$edge,$output,none,$slew,$load,[expr {0.02 + $slew + $load}],[expr {0.01 + $slew + 2 * $load}]"
            }
        }
    }
    tecapa::model::write_lines [tecapa::layout::path $build model tt $cell] $lines
    tecapa::model::write_lines [tecapa::layout::path $build receiver tt $cell] $halves
    tecapa::model::write_lines [tecapa::layout::path $build timing tt $cell] $timing
    tecapa::model::write_lines [tecapa::layout::path $build charge tt $cell] $charge
    set digest [tecapa::checks::library_digest $build tt $cell]
    set point {series switching pin A edge rise state none slew 0.1 load 0.01}
    tecapa::direct::write_points [tecapa::layout::path $build points tt direct-capacitance $cell] $digest \
        [list [list a 3.0 3.05 2.8 3.3 $point] [list b 4.0 3.9 2.8 3.3 [dict replace $point series held]]] 0.05 0.1
    tecapa::direct::write_points [tecapa::layout::path $build points tt direct-timing $cell] $digest \
        [list [list c 0.1 0.102 [dict replace $point series cell_rise]]] 0.05 0.002
    foreach name [tecapa::samples::required tt $cell] {
        tecapa::checks::verdicts $build tt $name [list [list $cell 1 "a figure of $name" "a place"]]
    }
    return $build
}

test plots-datasheet-pins {the datasheet's pin row holds the written Liberty values, each edge's segment means and the Miller parts} -body {
    set build [inv_build sheet]
    set pins [tecapa::liberty::read_pins [tecapa::layout::path $build lib tt sg13g2_inv_1]]
    # the mean slews: the kit's seven up to their median
    set split [expr {0.3 + [tecapa::model::mean [lrange [lindex [tecapa::kit::index sg13g2_inv_1 tt] 0] 0 3]]}]
    set expected [format "| A | input | %.3f | %.3f | %.3f / %.3f | %.3f to %.3f | %.3f | %.3f / %.3f | %.3f to %.3f | 0.500 / 0.250 |  |" \
        [dict get $pins A capacitance] \
        [dict get $pins A rise_capacitance] [expr {3.3 - $split}] [expr {3.3 + $split}] {*}[dict get $pins A rise_range] \
        [dict get $pins A fall_capacitance] [expr {2.95 - $split}] [expr {2.95 + $split}] {*}[dict get $pins A fall_range]]
    expr {$expected in [tecapa::datasheet::lines $build sg13g2_inv_1]}
} -result 1

test plots-datasheet-segments-kit {a kit cell's datasheet has no table of segments at the fastest and slowest slew} -body {
    set build [inv_build sheet_segments_kit]
    lsearch -all -inline [tecapa::datasheet::lines $build sg13g2_inv_1] "### Receiver segments*"
} -result {}

test plots-datasheet-segments-own {an own cell's datasheet gives the segments at the kit's fastest and slowest slew} -body {
    set build [cell_build sheet_segments_own tecapa_schmitt_1]
    own_build sheet_segments_own
    set lines [tecapa::datasheet::corner_lines $build tt tecapa_schmitt_1]
    set at [lsearch -exact $lines "### Receiver segments at the fastest and the slowest slew"]
    lrange $lines [expr {$at + 4}] [expr {$at + 9}]
} -result {{| pin | edge | kit slew | segment 1 | segment 2 | segment 2 less segment 1 |} {| --- | --- | --- | --- | --- | --- |} {| A | rise | fastest, 0.0186 ns | 2.981 | 3.619 | +0.637 |} {| A | rise | slowest, 2.5074 ns | 0.493 | 6.107 | +5.615 |} {| A | fall | fastest, 0.0186 ns | 2.631 | 3.269 | +0.637 |} {| A | fall | slowest, 2.5074 ns | 0.143 | 5.757 | +5.615 |}}

# the receiver file behind the segments must be there and whole
proc first_row {path line} {
    set lines [split [string trim [read_text $path]] \n]
    write_text $path "[join [lreplace $lines 1 1 $line] \n]\n"
}

foreach {name change message} {
    missing {file delete $path} {no receiver model: *sheet_receiver_missing/char/tt/sg13g2_inv_1/receiver.csv}
    garbled {first_row $path A,rise,held,none,0.0186,,2.48x,3.12}
        {*sheet_receiver_garbled/char/tt/sg13g2_inv_1/receiver.csv: garbled row 'A,rise,held,none,0.0186,,2.48x,3.12'}
    short {first_row $path A,rise,held,none,0.0186,,2.48}
        {*sheet_receiver_short/char/tt/sg13g2_inv_1/receiver.csv: garbled row 'A,rise,held,none,0.0186,,2.48'}
    empty {write_text $path "[lindex [split [read_text $path] \n] 0]\n"} {*sheet_receiver_empty/char/tt/sg13g2_inv_1/receiver.csv holds no rows}
} {
    test plots-datasheet-receiver-$name "a receiver file that is $name fails the datasheet with its path" -body {
        set build [inv_build sheet_receiver_$name]
        set path [tecapa::layout::path $build receiver tt sg13g2_inv_1]
        eval $change
        tecapa::datasheet::lines $build sg13g2_inv_1
    } -returnCodes error -match glob -result $message
}

test plots-datasheet-receiver-states {receiver rows of other side states than the capacitance rows fail} -body {
    set build [inv_build sheet_receiver_states]
    set path [tecapa::layout::path $build receiver tt sg13g2_inv_1]
    write_text $path [string map {A,fall,switching,none, A,fall,switching,B=1,} [read_text $path]]
    tecapa::datasheet::lines $build sg13g2_inv_1
} -returnCodes error -result {pin A: the switching fall receiver rows hold the side states {B=1}, the capacitance rows {none}}

test plots-datasheet-charge {the datasheet gives the whole swing's charge and its parts beside each edge's Liberty value} -body {
    set build [inv_build sheet_charge]
    lassign [tecapa::kit::index sg13g2_inv_1 tt] slews loads
    set slew [tecapa::model::mean [lrange $slews 0 3]]
    set load [tecapa::model::mean $loads]
    set lines [tecapa::datasheet::lines $build sg13g2_inv_1]
    set result {}
    foreach edge {rise fall} value {3.3 2.95} {
        set parts [charge_parts $edge $slew $load $value]
        set whole [tcl::mathop::+ {*}$parts]
        set row [format "| A | %s | switching | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $edge $value $whole {*}$parts \
            [expr {$whole / $value}]]
        lappend result [expr {$row in $lines}]
    }
    set result
} -result {1 1}

foreach {name change message} {
    missing {file delete $path} {no charge split: *sheet_charge_missing/char/tt/sg13g2_inv_1/charge.csv}
    garbled {first_row $path A,rise,switching,none,0.0186,0.001,5,1,2.5x,1.2,0.3}
        {*sheet_charge_garbled/char/tt/sg13g2_inv_1/charge.csv: garbled row 'A,rise,switching,none,0.0186,0.001,5,1,2.5x,1.2,0.3'}
    states {write_text $path [string map {A,fall,switching,none, A,fall,switching,B=1,} [read_text $path]]}
        {pin A: the switching fall charge rows hold the side states {B=1}, the capacitance rows {none}}
} {
    test plots-datasheet-charge-$name "a charge file that is $name fails the datasheet" -body {
        set build [inv_build sheet_charge_$name]
        set path [tecapa::layout::path $build charge tt sg13g2_inv_1]
        eval $change
        tecapa::datasheet::lines $build sg13g2_inv_1
    } -returnCodes error -match glob -result $message
}

test plots-datasheet-timing {the timing row is the table entry at the kit's middle slew and load} -body {
    set build [inv_build sheet_timing]
    set lib [tecapa::layout::path $build lib tt sg13g2_inv_1]
    set tables [lindex [tecapa::specify::liberty_arcs [read_text $lib] sg13g2_inv_1 $lib] 0 3]
    lassign [tecapa::kit::index sg13g2_inv_1 tt] slews loads
    set row "| A to Y | combinational | always |"
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        lassign [dict get $tables $name] axis_slews axis_loads values
        set i [lsearch -real $axis_slews [lindex $slews 3]]
        set j [lsearch -real $axis_loads [lindex $loads 3]]
        append row [format " %.4f |" [lindex $values $i $j]]
    }
    expr {$row in [tecapa::datasheet::lines $build sg13g2_inv_1]}
} -result 1

test plots-datasheet-checks {the datasheet quotes every own check's verdict of this build} -body {
    set build [inv_build sheet_checks]
    lsearch -all -inline [tecapa::datasheet::lines $build sg13g2_inv_1] {| * | PASS | a figure of *}
} -result {{| kit-capacitance | PASS | a figure of kit-capacitance | a place |} {| direct-capacitance | PASS | a figure of direct-capacitance | a place |} {| direct-timing | PASS | a figure of direct-timing | a place |} {| direct-receiver | PASS | a figure of direct-receiver | a place |} {| ac-capacitance | PASS | a figure of ac-capacitance | a place |} {| settling | PASS | a figure of settling | a place |} {| specify | PASS | a figure of specify | a place |}}

test plots-datasheet-plots {the datasheet names its plots and the command that draws them} -body {
    set build [inv_build sheet_plots]
    set lines [tecapa::datasheet::lines $build sg13g2_inv_1]
    list [llength [lsearch -all $lines "| *.png | *"]] [llength [lsearch -all $lines "*`bin/tecapa plots --corner tt --cells sg13g2_inv_1`*"]]
} -result {6 1}

test plots-datasheet-stale {a verdict of another library fails the datasheet} -body {
    set build [inv_build sheet_stale]
    set lib [tecapa::layout::path $build lib tt sg13g2_inv_1]
    write_text $lib "[read_text $lib]\n"
    tecapa::datasheet::lines $build sg13g2_inv_1
} -returnCodes error -match glob -result {the kit-capacitance verdict of sg13g2_inv_1 in * judged another library than build/lib holds*}

test plots-datasheet-no-verdict {a missing verdict fails the datasheet and names the file} -body {
    set build [inv_build sheet_missing]
    file delete [tecapa::layout::path $build verdicts tt settling]
    tecapa::datasheet::lines $build sg13g2_inv_1
} -returnCodes error -match glob -result {*checks/tt/settling.verdicts has no settling verdict of sg13g2_inv_1*}

# the Miller part of a committed datasheet against a hand calculation from its own pin row: the
# range of a switching pin runs from the held mean to the switching mean at the mean slews, so the
# mean of switching less held is the value less the range's low end. Columns are found by their
# heading, so that a datasheet with more columns reads the same
proc committed_miller {cell pin} {
    set lines [split [read_text [file join $::root liberty datasheet $cell.md]] \n]
    set header [lsearch -inline -glob $lines "| pin | direction |*"]
    set row [lsearch -inline -glob $lines "| $pin | input |*"]
    if {$header eq "" || $row eq ""} {
        error "no pin table with a row of $pin in the datasheet of $cell"
    }
    set names [lmap name [lrange [split $header |] 1 end-1] {string trim $name}]
    set values [lmap value [lrange [split $row |] 1 end-1] {string trim $value}]
    foreach {key name} {rise rise rise_range {rise range} fall fall fall_range {fall range} miller {Miller part rise / fall}} {
        set at [lsearch -exact $names $name]
        if {$at < 0} {
            error "the pin table of the datasheet of $cell has no column '$name'"
        }
        set $key [lindex $values $at]
    }
    if {![regexp {^(\S+) to \S+$} $rise_range -> rise_low] || ![regexp {^(\S+) to \S+$} $fall_range -> fall_low]
            || ![regexp {^(\S+) / (\S+)$} $miller -> miller_rise miller_fall]} {
        error "garbled pin row of $pin in the datasheet of $cell: $row"
    }
    return [list [format %.3f [expr {$rise - $rise_low}]] $miller_rise [format %.3f [expr {$fall - $fall_low}]] $miller_fall]
}

test plots-miller-hand {the committed Miller parts of sg13g2_inv_1 A equal value less held, edge by edge} -body {
    lassign [committed_miller sg13g2_inv_1 A] rise_hand rise fall_hand fall
    list [expr {abs($rise - $rise_hand) <= 0.0015}] [expr {abs($fall - $fall_hand) <= 0.0015}] \
        [expr {abs($rise - $fall_hand) > 0.0015}]
} -result {1 1 1}

test plots-direct-stale {error points of another library fail} -body {
    set build [inv_build direct_stale]
    set path [tecapa::layout::path $build points tt direct-timing sg13g2_inv_1]
    write_text $path [string map {"sha256 " "sha256 0"} [string range [read_text $path] 0 end]]
    write_text $path [regsub {sha256 0([0-9a-f]{63})[0-9a-f]} [read_text $path] {sha256 0\1}]
    tecapa::plots::figures $build tt sg13g2_inv_1
} -returnCodes error -match glob -result {*direct-timing/sg13g2_inv_1.csv judged another library than build/lib holds*}

test plots-direct {the direct error plot draws each series against its bound} -body {
    set build [inv_build direct]
    set digest [tecapa::checks::library_digest $build tt sg13g2_inv_1]
    set verdict {verdict PASS figure {worst error 0.1 fF}}
    set drawn [draw direct [list [tecapa::plots::direct_figure $build tt sg13g2_inv_1 direct-capacitance $digest $verdict]]]
    lrange [dict get $drawn direct_capacitance] 2 end
} -result {{series 1 held: 1 points, first 4 0.1, last 4 0.1} {series 1 switching: 1 points, first 3 0.05, last 3 0.05} {series 1 bound: 5 % or 0.1 fF: 2 points, first 3 0.15, last 4 0.2}}

test plots-run {the plot step draws every figure of the cell and writes its datasheet} -body {
    set build [inv_build run]
    set options [tecapa::cli::options [list --corner tt --cells sg13g2_inv_1 --build $build]]
    tecapa::plots::run $options
    set dir [tecapa::layout::path $build plots tt sg13g2_inv_1]
    list [lsort [lmap path [glob -directory $dir *.png] {file tail $path}]] \
        [file exists [tecapa::layout::path $build datasheet sg13g2_inv_1]]
} -result {{capacitance_load_A.png capacitance_slew_A.png direct_capacitance.png direct_timing.png timing_A_none_fall.png timing_A_none_rise.png} 1}

test plots-run-again {drawing the same build again gives the same bytes} -body {
    set build [file join $scratch run]
    set dir [tecapa::layout::path $build plots tt sg13g2_inv_1]
    set before [dict create]
    foreach path [glob -directory $dir *.png] {
        dict set before [file tail $path] [read_bytes $path]
    }
    tecapa::plots::run [tecapa::cli::options [list --corner tt --cells sg13g2_inv_1 --build $build]]
    lmap name [lsort [dict keys $before]] {expr {[dict get $before $name] eq [read_bytes [file join $dir $name]]}}
} -result {1 1 1 1 1 1}

# an exit status, so that a planted fault can be told from a clean copy
set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $top
exit [expr {$failed > 0}]
