package require tcltest
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-receiver-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv -tmpdir $scratch
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * abs($e) + 1e-21} {return 0}
    }
    return 1
}
tcltest::customMatch close close_to

# the step of a two-valued capacitor lies inside one trapezoid of the sampled waveform
proc within_half_percent {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 0.005 * abs($e)} {return 0}
    }
    return 1
}
tcltest::customMatch half_percent within_half_percent

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# a written inverter whose receiver tables all differ: pin-level over three slews, arc-level
# over three slews and two loads
set slews {0.0186 0.174 2.5074}
set loads {0.001 0.3}
proc pin_line {base} {
    set line [dict create]
    foreach slew $::slews step {0 0.3 0.7} {
        dict set line $slew [expr {$base + $step}]
    }
    return $line
}
set receivers [dict create A [dict create rise1 [pin_line 2.8] rise2 [pin_line 2.7] fall1 [pin_line 2.73] fall2 [pin_line 2.67]]]
proc arc_table {base} {
    set table [dict create]
    foreach slew $::slews row {0 1 2} {
        foreach load $::loads column {0 1} {
            dict set table [list $slew $load] [expr {$base + 0.5 * $row + 0.11 * $column + 0.03 * $row * $column}]
        }
    }
    return $table
}
set arcs [lmap arc [tecapa::timing::arcs !A A] {
    set tables [dict create]
    foreach name $tecapa::timing::tables {
        dict set tables $name [arc_table 0.05]
    }
    dict set arc tables $tables
    dict set arc receiver [dict create receiver_capacitance1_rise [arc_table 2.75] receiver_capacitance2_rise [arc_table 3.1] \
        receiver_capacitance1_fall [arc_table 2.7] receiver_capacitance2_fall [arc_table 3.3]]
    set arc
}]
set figures [dict create A [dict create rise 3.3 fall 3.2 capacitance 3.25 \
    rise_range {2.75 3.3} fall_range {2.7 3.2} rise_origin switching fall_origin switching]]
set lib [file join [tcltest::makeDirectory lib] sg13g2_inv_1.lib]
set work [tcltest::makeDirectory work]
tecapa::liberty::write sg13g2_inv_1 tt $figures $arcs $lib "tests/receiver.test" {} $receivers

proc library_of {text} {
    tecapa::receivers::read_library [write_text [file join $::work edited.lib] $text] sg13g2_inv_1
}

test receiver-header {the written split points come back in the order each edge crosses them} -body {
    dict get [tecapa::receivers::read_library $lib sg13g2_inv_1] points
} -result {rise {20 50 80} fall {80 50 20}}

test receiver-pin-table {a pin-level table comes back in fF over slew, off the grid in its last interval too} -body {
    set table [dict get [tecapa::receivers::read_library $lib sg13g2_inv_1] pins A receiver_capacitance2_fall]
    list {*}[lindex $table 0] [llength [lindex $table 1]] \
        [tecapa::receivers::table_at $table 0.0963 0] [tecapa::receivers::table_at $table 1.3407 0]
} -match close -result [list {*}$slews 0 [expr {2.67 + 0.3 * (0.0963 - 0.0186) / (0.174 - 0.0186)}] \
    [expr {2.97 + 0.4 * (1.3407 - 0.174) / (2.5074 - 0.174)}]]

test receiver-arc-table {the arc-level tables come back with their arc} -body {
    set arc [lindex [dict get [tecapa::receivers::read_library $lib sg13g2_inv_1] arcs] 0]
    list {*}[lrange $arc 0 2] [lsort [dict keys [lindex $arc 3]]]
} -result {A {} combinational {receiver_capacitance1_fall receiver_capacitance1_rise receiver_capacitance2_fall receiver_capacitance2_rise}}

test receiver-arc-table-value {the bilinear value at an off-grid point of the last interval} -body {
    set arc [lindex [dict get [tecapa::receivers::read_library $lib sg13g2_inv_1] arcs] 0]
    tecapa::receivers::table_at [dict get [lindex $arc 3] receiver_capacitance2_fall] 1.3407 0.2
} -match close -result [apply {{} {
    set s [expr {(1.3407 - 0.174) / (2.5074 - 0.174)}]
    set l [expr {(0.2 - 0.001) / (0.3 - 0.001)}]
    expr {(1 - $s) * (1 - $l) * 3.8 + (1 - $s) * $l * 3.94 + $s * (1 - $l) * 4.3 + $s * $l * 4.47}
}}]

test receiver-header-missing {a library without the fall split points fails} -body {
    library_of [regsub {\s*receiver_capacitance_fall_threshold_pct[^;]*;} [read_text $lib] {}]
} -returnCodes error -match glob -result {*: header has no receiver_capacitance_fall_threshold_pct}

test receiver-header-order {fall split points in rising order fail} -body {
    library_of [string map {{receiver_capacitance_fall_threshold_pct ("80, 50, 20")} {receiver_capacitance_fall_threshold_pct ("20, 50, 80")}} [read_text $lib]]
} -returnCodes error -match glob -result {*: receiver_capacitance_fall_threshold_pct '20, 50, 80' is not in the order a fall edge crosses it}

test receiver-header-garbled {a split point that is no number fails} -body {
    library_of [string map {{("20, 50, 80")} {("20, half, 80")}} [read_text $lib]]
} -returnCodes error -match glob -result {*: receiver_capacitance_rise_threshold_pct is '20, half, 80', not three numbers}

test receiver-missing-table {a pin-level group without one of its four tables fails} -body {
    library_of [regsub {receiver_capacitance2_rise \(tecapa_receiver[^\}]*\}} [read_text $lib] {}]
} -returnCodes error -match glob -result {*: the receiver_capacitance group of pin A has 0 receiver_capacitance2_rise tables}

test receiver-garbled-row {a garbled value row fails} -body {
    library_of [regsub {(receiver_capacitance1_fall \(tecapa_delay[^\}]*values \( \\\s*")[^,]*} [read_text $lib] {\1two}]
} -returnCodes error -match glob -result {*: receiver_capacitance1_fall of the arc from A to Y: the row 'two, *' is garbled}

test receiver-short-row {a row shorter than its index fails} -body {
    library_of [regsub {(receiver_capacitance1_rise \(tecapa_receiver[^\}]*values \("[^,]*),[^,]*,} [read_text $lib] {\1,}]
} -returnCodes error -match glob -result {*: receiver_capacitance1_rise of pin A: its values do not fit its index}

test receiver-no-group {the check refuses an input without a pin-level group} -setup {
    set build [file join $work no_group]
    file mkdir [file join $build lib tt] [file join $build char tt sg13g2_inv_1]
    write_text [file join $build lib tt sg13g2_inv_1.lib] [regsub {receiver_capacitance \(\) \{.*?\n      \}\n} [read_text $lib] {}]
    write_text [file join $build char tt sg13g2_inv_1 capacitance.csv] \
        "pin,edge,condition,side_state,slew_ns,load_pf,capacitance_ff\nA,rise,held,none,0.0186,,2.8\nA,fall,held,none,0.0186,,2.7\n"
} -body {
    tecapa::receivers::plan [dict create build $build cells sg13g2_inv_1] tt
} -returnCodes error -match glob -result {*sg13g2_inv_1.lib: pin A has no receiver_capacitance group}

test receiver-shared-folder {two tables that ask one folder for different points fail} -body {
    set runs [tecapa::receivers::add_run {} run/a [dict create points {{0.1 0}}]]
    set runs [tecapa::receivers::add_run $runs run/a [dict create points {{0.1 0}}]]
    tecapa::receivers::add_run $runs run/a [dict create points {{0.2 0}}]
} -returnCodes error -result {run/a: two receiver tables ask for its runs at different points}

# judging: the larger of 5 % and 0.1 fF
proc verdict {direct model} {
    dict get [tecapa::receivers::judge [list [list point $direct $model]] 0.05 0.1] pass
}

test receiver-judge-fraction {at 10 fF, 5 % decides: just inside passes, just past fails, on both sides} -body {
    list [verdict 10.0 10.499] [verdict 10.0 10.501] [verdict 10.0 9.501] [verdict 10.0 9.499]
} -result {1 0 1 0}

test receiver-judge-floor {at 1 fF, 0.1 fF decides: just inside passes, just past fails} -body {
    list [verdict 1.0 1.099] [verdict 1.0 1.101] [verdict 1.0 0.901] [verdict 1.0 0.899]
} -result {1 0 1 0}

test receiver-judge-worst {the worst point is found in either order} -body {
    set small [list small 3.0 3.05]
    set large [list large 3.0 3.12]
    list [dict get [tecapa::receivers::judge [list $small $large] 0.05 0.1] worst label] \
        [dict get [tecapa::receivers::judge [list $large $small] 0.05 0.1] worst label]
} -result {large large}

test receiver-judge-empty {nothing to compare fails} -body {
    tecapa::receivers::judge {} 0.05 0.1
} -returnCodes error -result {no receiver value to compare}

test receiver-judge-nan {a value that is not a number fails} -body {
    tecapa::receivers::judge [list [list point 3.0 nan]] 0.05 0.1
} -returnCodes error -result {can't compare point: 'nan' is not a number}

# the own integration on waveforms with a closed form
test receiver-charge-constant {a constant current over part of the samples} -body {
    tecapa::receivers::charge {{0 2.0} {0.5 2.0} {1.0 2.0}} 0.25 0.75
} -match close -result 1.0

test receiver-charge-linear {a current rising with time, ends between samples} -body {
    tecapa::receivers::charge {{0 0} {0.3 0.3} {0.7 0.7} {1.0 1.0}} 0.2 0.8
} -match close -result 0.3

test receiver-cumulative {charges up to several instants in one interval and at the first sample} -body {
    tecapa::receivers::cumulative {{0 0} {0.5 0.5} {1.0 1.0}} {0 0.1 0.2 0.7 1.0}
} -match close -result {0 0.005 0.02 0.245 0.5}

test receiver-cumulative-order {instants that do not rise fail} -body {
    tecapa::receivers::cumulative {{0 0} {1.0 1.0}} {0.2 0.1}
} -returnCodes error -result {the instants 0.2, 0.1 s do not rise}

test receiver-charge-span {an interval past the last sample fails} -body {
    tecapa::receivers::charge {{0 0} {1.0 1.0}} 0.5 1.5
} -returnCodes error -result {the waveform from 0 s to 1.0 s does not span 0.5 s to 1.5 s}

test receiver-charge-order {an interval that ends before it starts fails} -body {
    tecapa::receivers::charge {{0 0} {1.0 1.0}} 0.6 0.4
} -returnCodes error -result {can't integrate from 0.6 s to 0.4 s}

# a capacitor of 2 fF below half of VDD and 3 fF above, driven by the direct check's input edge:
# the source current is -C dv/dt on each piece of the edge, cut where it passes half of VDD, so a
# rising edge takes 2 fF in its first segment and a falling edge 3 fF
proc two_step_wave {stimulus vdd} {
    set source [tecapa::direct::pwl $stimulus]
    set half [expr {0.5 * $vdd}]
    set samples {}
    foreach {t0 v0} [lrange $source 0 end-2] {t1 v1} [lrange $source 2 end] {
        set rate [expr {($v1 - $v0) / ($t1 - $t0)}]
        set cuts [list $t0]
        if {($v0 - $half) * ($v1 - $half) < 0} {
            lappend cuts [expr {$t0 + ($half - $v0) / $rate}]
        }
        lappend cuts $t1
        foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
            set middle [expr {$v0 + $rate * (0.5 * ($from + $to) - $t0)}]
            set current [expr {-($middle < $half ? 2e-15 : 3e-15) * $rate}]
            lappend samples [list $from $current] [list $to $current]
        }
    }
    set end [lindex $source end-1]
    lappend samples [list $end 0.0] [list [expr {$end + 1e-9}] 0.0]
    return $samples
}

# the split instants in ns of a 0.5 ns slew at 20 and 80 %: the table's rows of shares 0.2, 0.5
# and 0.8 stretched so that the first and the last lie 0.5 ns apart, from 0.2 ns at the first row
proc row_time {share} {
    foreach line [split [tecapa::kit::read_file [file join [tecapa::kit::project_root] decks input_edge.csv]] \n] {
        lassign [split $line ,] time value
        if {[string is double -strict $value] && $value == $share} {
            return $time
        }
    }
    error "the input edge has no row at share $share"
}

test receiver-instants {the split points follow the input edge, the falling one mirrored} -body {
    set thresholds [tecapa::kit::thresholds tt]
    set result {}
    foreach edge {rise fall} points {{20 50 80} {80 50 20}} {
        set stimulus [tecapa::direct::stimulus $thresholds 1.0 1.2 0.5 $edge]
        lappend result {*}[lmap percent $points {expr {[tecapa::receivers::instant $stimulus $percent] * 1e9}}]
    }
    set result
} -match close -result [apply {{} {
    set unit [expr {0.5 / ([row_time 0.8] - [row_time 0.2])}]
    set instants [lmap share {0.2 0.5 0.8} {expr {0.2 + ([row_time $share] - [row_time 0]) * $unit}}]
    concat $instants $instants
}}]

test receiver-segments-order {segment 1 is the half that the edge crosses first, on both edges} -body {
    set thresholds [tecapa::kit::thresholds tt]
    set result {}
    foreach edge {rise fall} points {{20 50 80} {80 50 20}} {
        set stimulus [tecapa::direct::stimulus $thresholds 1.0 1.2 0.5 $edge]
        lappend result {*}[tecapa::receivers::segments [two_step_wave $stimulus 1.2] $stimulus 1.2 $points]
    }
    set result
} -match half_percent -result {2.0 3.0 3.0 2.0}

# a run folder with one point: a constant current, and ngspice's charge over the slew window
# set to the waveform's own charge times a factor
proc run_folder {name factor {steps 100}} {
    set dir [file join $::work $name]
    file mkdir $dir
    set thresholds [tecapa::kit::thresholds tt]
    set stimulus [tecapa::direct::stimulus $thresholds 1.0 1.2 0.5 rise]
    lassign [dict get $stimulus window] from - to
    set current -2e-6
    write_text [file join $dir p0.wave] " time i(vdrive)\n 0 $current\n 1e-8 $current\n"
    write_text [file join $dir ngspice.log] "p0.charge = [expr {$current * ($to - $from) * $factor}]\np0.steps = $steps\n"
    return [list $dir [dict create bench [dict create vdd 1.2 thresholds $thresholds derate 1.0] edge rise points {{0.5 0.0234}}]]
}
set split_points [dict create rise {20 50 80} fall {80 50 20}]

test receiver-agreement-within {a waveform 0.49 % off ngspice's charge is judged} -body {
    lassign [run_folder within 1.0049] dir w
    llength [tecapa::receivers::read_run $dir $w $split_points]
} -result 1

test receiver-agreement-past {a waveform 0.51 % off ngspice's charge can't be judged} -body {
    lassign [run_folder past 1.0051] dir w
    tecapa::receivers::read_run $dir $w $split_points
} -returnCodes error -match glob -result {*past: point 0: the waveform's charge * C is not ngspice's * C within 0.5 %}

test receiver-step-limit {a run past the step limit can't be judged} -body {
    lassign [run_folder steps 1.0 [expr {$tecapa::deck::step_limit + 1}]] dir w
    tecapa::receivers::read_run $dir $w $split_points
} -returnCodes error -match glob -result {*steps: point 0 took more than * time points}

test receiver-no-log {a run without its log can't be judged} -body {
    lassign [run_folder no_log 1.0] dir w
    file delete [file join $dir ngspice.log]
    tecapa::receivers::read_run $dir $w $split_points
} -returnCodes error -match glob -result {no ngspice output: *no_log/ngspice.log}

# waveform files as wrdata writes them
test receiver-wave-missing {a missing waveform fails} -body {
    tecapa::receivers::read_wave [file join $work nowhere.wave]
} -returnCodes error -match glob -result {no waveform: */nowhere.wave}

test receiver-wave-header {a waveform of another vector fails} -body {
    tecapa::receivers::read_wave [write_text [file join $work header.wave] " time v(a)\n 0 1\n 1 1\n"]
} -returnCodes error -match glob -result {*header.wave: header 'time v(a)' is not 'time i(vdrive)'}

test receiver-wave-garbled {a sample that is no number fails} -body {
    tecapa::receivers::read_wave [write_text [file join $work garbled.wave] " time i(vdrive)\n 0 1\n 1 nan\n"]
} -returnCodes error -match glob -result {*garbled.wave: garbled sample '1 nan'}

test receiver-wave-infinite {an infinite sample fails} -body {
    tecapa::receivers::read_wave [write_text [file join $work infinite.wave] " time i(vdrive)\n 0 1\n 1 inf\n"]
} -returnCodes error -match glob -result {*infinite.wave: garbled sample '1 inf'}

test receiver-wave-columns {a third column fails} -body {
    tecapa::receivers::read_wave [write_text [file join $work columns.wave] " time i(vdrive)\n 0 1\n 1 1 2\n"]
} -returnCodes error -match glob -result {*columns.wave: garbled sample '1 1 2'}

test receiver-wave-backwards {time that runs back fails} -body {
    tecapa::receivers::read_wave [write_text [file join $work back.wave] " time i(vdrive)\n 0 1\n 2 1\n 1 1\n"]
} -returnCodes error -match glob -result {*back.wave: time runs back at '1 1'}

# groups from measured rows
proc row {pin edge condition state slew load first second} {
    dict create pin $pin edge $edge condition $condition state $state slew $slew load $load segment1 $first segment2 $second
}

test receiver-pin-group-mean {a pin-level group is the mean over side states at the slews that all of them have} -body {
    set rows [list [row B rise held A=0 0.1 "" 2.0 3.0] [row B rise held A=0 0.2 "" 2.2 3.2] [row B rise held A=0 0.3 "" 2.4 3.4] \
        [row B rise held A=1 0.1 "" 4.0 5.0] [row B rise held A=1 0.3 "" 4.4 5.4] \
        [row B fall quiet A=0 0.1 0.001 1.0 1.5] [row B fall quiet A=0 0.3 0.001 1.2 1.7]]
    set group [tecapa::receiver::pin_group $rows B]
    list [dict get $group rise_origin] [dict get $group fall_origin] \
        [close_to {0.1 3.0 0.3 3.4 0.1 4.0 0.3 4.4 0.1 1.0 0.3 1.2} \
        [concat [dict get $group rise1] [dict get $group rise2] [dict get $group fall1]]]
} -result {held quiet 1}

test receiver-pin-group-held-first {held runs win over quiet runs of the same edge} -body {
    set rows [list [row B rise quiet A=0 0.1 0.001 9.0 9.0] [row B rise quiet A=0 0.3 0.001 9.0 9.0] \
        [row B rise held A=1 0.1 "" 2.0 3.0] [row B rise held A=1 0.3 "" 2.0 3.0] \
        [row B fall held A=1 0.1 "" 2.0 3.0] [row B fall held A=1 0.3 "" 2.0 3.0]]
    dict get [tecapa::receiver::pin_group $rows B] rise1
} -result {0.1 2.0 0.3 2.0}

test receiver-pin-group-none {an edge without held, quiet or disabled runs fails} -body {
    tecapa::receiver::pin_group [list [row B rise held A=1 0.1 "" 2.0 3.0] [row B rise held A=1 0.3 "" 2.0 3.0]] B
} -returnCodes error -result {pin B has no held, quiet or disabled fall run for its receiver model}

test receiver-pin-group-one-slew {side states with one common slew fail} -body {
    set rows [list [row B rise held A=0 0.1 "" 2.0 3.0] [row B rise held A=0 0.2 "" 2.0 3.0] \
        [row B rise held A=1 0.2 "" 2.0 3.0] [row B rise held A=1 0.3 "" 2.0 3.0]]
    tecapa::receiver::pin_group $rows B
} -returnCodes error -result {pin B: fewer than two slews common to the held rise tables}

proc switching_rows {pin edge state base} {
    set rows {}
    foreach slew {0.1 0.3} {
        foreach load {0.001 0.01} {
            lappend rows [row $pin $edge switching $state $slew $load [expr {$base + $slew}] [expr {$base + 10 * $load}]]
        }
    }
    return $rows
}

test receiver-arc-enable {a three_state_enable group takes the mean over its enabling states of the one edge they share} -body {
    set arc [lsearch -inline -index 0 -exact [lmap arc [tecapa::timing::arcs A {A TE_B} TE_B] {list [dict get $arc type] $arc}] three_state_enable]
    set rows [concat [switching_rows TE_B fall A=0 2.0] [switching_rows TE_B fall A=1 4.0]]
    set tables [tecapa::receiver::arc_tables $rows [lindex $arc 1]]
    list [lsort [dict keys $tables]] [dict get $tables receiver_capacitance1_fall {0.3 0.01}] [dict get $tables fall_states]
} -result {{fall_states receiver_capacitance1_fall receiver_capacitance2_fall} 3.3 {A=0 A=1}}

test receiver-arc-disable {a three_state_disable group gets no receiver tables} -body {
    set arc [lsearch -inline -index 0 -exact [lmap arc [tecapa::timing::arcs A {A TE_B} TE_B] {list [dict get $arc type] $arc}] three_state_disable]
    tecapa::receiver::arc_tables {} [lindex $arc 1]
} -result {}

test receiver-arc-missing-state {a switching arc without its runs fails} -body {
    set arc [lindex [tecapa::timing::arcs !A A] 0]
    tecapa::receiver::arc_tables [switching_rows A rise none 2.0] $arc
} -returnCodes error -result {pin A has no switching fall run in {none} for its receiver tables}

test receiver-writer-thresholds {the writer refuses a delay threshold outside the slew thresholds} -body {
    tecapa::liberty::receiver_thresholds [dict create input_threshold_pct_rise 50 input_threshold_pct_fall 85 \
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80]
} -returnCodes error -result {the fall delay threshold 85 % is not between the slew thresholds 20 % and 80 %}

test receiver-writer-order {the writer lists the fall split points in falling order} -body {
    tecapa::liberty::receiver_thresholds [tecapa::kit::thresholds tt]
} -result {{  receiver_capacitance_rise_threshold_pct ("20, 50, 80");} {  receiver_capacitance_fall_threshold_pct ("80, 50, 20");}}

cleanupTests
file delete -force $scratch
