package require tcltest
set scratch [file join /tmp tecapa-hysteresis-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv -tmpdir $scratch
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa
set tecapa::pool::quiet 1

# ramp limit
test ramp-at-limit {1.2 V in 6000 ns moves exactly 0.2 mV/ns and is taken} -body {
    format %.6f [dict get [tecapa::hysteresis::plan 1.2 6000e-9 rise] rate]
} -result 0.200000

test ramp-one-step-fast {1.2 V in 5999 ns is refused} -body {
    tecapa::hysteresis::plan 1.2 5999e-9 rise
} -returnCodes error -match glob -result {*0.20003 mV/ns, faster than 0.2 mV/ns}

test ramp-one-step-fast-fall {so is the falling ramp} -body {
    tecapa::hysteresis::plan 1.2 5999e-9 fall
} -returnCodes error -match glob -result {*faster than 0.2 mV/ns}

test ramp-garbled {a ramp without a number fails} -body {
    tecapa::hysteresis::plan 1.2 abc rise
} -returnCodes error -match glob -result {no ramp of*}

test ramp-edges {the falling ramp runs from VDD to 0 within the same window} -body {
    set rise [tecapa::hysteresis::plan 1.2 20e-6 rise]
    set fall [tecapa::hysteresis::plan 1.2 20e-6 fall]
    lmap ramp [list [dict get $rise ramp] [dict get $fall ramp]] {lmap value $ramp {format %.6g $value}}
} -result {{0 0 1e-06 0 2.1e-05 1.2 2.2e-05 1.2} {0 1.2 1e-06 1.2 2.1e-05 0 2.2e-05 0}}

test ramp-every-corner {the product's ramp stays below the limit at every corner} -body {
    lmap corner {tt ss ff} {
        expr {[dict get [tecapa::hysteresis::plan [dict get [tecapa::kit::corner $corner] vdd] $tecapa::hysteresis::ramp_time rise] rate] <= 0.2}
    }
} -result {1 1 1}

# one threshold from measure results
set plan [tecapa::hysteresis::plan 1.2 20e-6 rise]
proc results {args} {
    return [dict merge [dict create crossing 15e-6 threshold 0.78 before 1.2 after 1e-5 steps 11000] $args]
}

test extract-good {the input at the crossing is the threshold} -body {
    tecapa::hysteresis::extract [results] $plan 1 good
} -result 0.78

test extract-outside-window {a crossing after the ramp fails} -body {
    tecapa::hysteresis::extract [results crossing 21.001e-6] $plan 1 late
} -returnCodes error -match glob -result {late: the output crosses at 21.001 us, outside the ramp from 1 to 21 us}

test extract-before-window {and one before it} -body {
    tecapa::hysteresis::extract [results crossing 0.999e-6] $plan 1 early
} -returnCodes error -match glob -result {*outside the ramp*}

test extract-not-at-rail {an output that does not start at its rail fails} -body {
    tecapa::hysteresis::extract [results before 1.1] $plan 1 start
} -returnCodes error -match glob -result {start: output at the start of the ramp is 1.1 V*}

test extract-not-settled {an output that has not reached the other rail fails} -body {
    tecapa::hysteresis::extract [results after 0.2] $plan 1 end
} -returnCodes error -match glob -result {end: output after the ramp is 0.2 V*}

test extract-too-many-steps {a transient past the step limit fails} -body {
    tecapa::hysteresis::extract [results steps 20001] $plan 1 steps
} -returnCodes error -match glob -result {*more than 20000}

test extract-missing-measure {a missing measure result fails} -body {
    tecapa::measure::parse "crossing = 1.5e-05\nbefore = 1.2\nafter = 0\nsteps = 11000\n" \
        {crossing threshold before after steps} missing.log
} -returnCodes error -result {missing.log: no result for threshold}

test extract-garbled-measure {a garbled measure result fails} -body {
    tecapa::measure::parse "crossing = 1.5e-05\nthreshold = 7.8e-01x\nbefore = 1.2\nafter = 0\nsteps = 11000\n" \
        {crossing threshold before after steps} garbled.log
} -returnCodes error -result {garbled.log: threshold is '7.8e-01x', not a number}

test extract-failed-measure {a measure that ngspice could not make fails} -body {
    tecapa::measure::parse "Error: measure  crossing  (WHEN) : out of interval\nthreshold = 0.78\n" \
        {crossing threshold before after steps} failed.log
} -returnCodes error -match glob -result {failed.log: ngspice reports*}

test pair-good {V_H above V_L} -body {
    tecapa::hysteresis::judge_pair 0.78 0.42 good
} -result {0.78 0.42}

test pair-swapped {V_H and V_L swapped fail} -body {
    tecapa::hysteresis::judge_pair 0.42 0.78 swapped
} -returnCodes error -result {swapped: V_H 0.4200 V is not above V_L 0.7800 V}

test pair-equal {no hysteresis fails} -body {
    tecapa::hysteresis::judge_pair 0.6 0.6 equal
} -returnCodes error -match glob -result {*not above*}

# the recorded trace of tecapa_schmitt_1 at tt played back through the product's deck, with its
# crossing just inside and just outside the ramp
proc trace_points {} {
    global root
    set points {}
    foreach line [split [string trim [tecapa::kit::read_file [file join $root tests cases schmitt_1_tt_rise.trace]]] \n] {
        if {[string index $line 0] ne "#"} {
            lappend points [lindex $line 0] [lindex $line 1]
        }
    }
    return $points
}

proc playback {name crossing} {
    global plan
    set pwl {}
    foreach {time value} [trace_points] {
        lappend pwl [format %.9e [expr {$time + $crossing}]] $value
    }
    set netlist ".subckt tecapa_schmitt_1 Y A VDD VSS\nvrecorded Y VSS pwl([join $pwl])\n.ends tecapa_schmitt_1\n"
    set dir [tcltest::makeDirectory $name]
    tecapa::hysteresis::write_deck tecapa_schmitt_1 tt $plan $dir $netlist
    set runs [tecapa::pool::run [list $dir] 1]
    if {[dict get $runs $dir status] ne "ok"} {
        error "$dir: [dict get $runs $dir status]"
    }
    set results [tecapa::measure::read_results [file join $dir ngspice.log] {crossing threshold before after steps}]
    return [tecapa::hysteresis::extract $results $plan 1 $name]
}

test trace-inside {a crossing 1 ns before the ramp ends gives the input there} -body {
    set threshold [playback inside [expr {[dict get $plan to] - 1e-9}]]
    expr {abs($threshold - 1.2 * (1.0 - 1e-9 / 20e-6)) < 1e-4}
} -result 1

test trace-outside {a crossing 1 ns after the ramp ends fails} -body {
    playback outside [expr {[dict get $plan to] + 1e-9}]
} -returnCodes error -match glob -result {*ngspice reports 'Error: measure  crossing*out of interval'}

test trace-before {a crossing 1 ns before the ramp starts fails} -body {
    playback before [expr {[dict get $plan from] - 1e-9}]
} -returnCodes error -match glob -result {*ngspice reports 'Error: measure  crossing*out of interval'}

# thresholds file
proc thresholds_file {name text} {
    return [tcltest::makeFile [string trimright $text \n] $name.csv]
}
set header "cell,corner,vdd,ramp_ns,rate_mv_per_ns,vh,vl\n"

test file-good {one row is read by name} -body {
    set row [tecapa::hysteresis::read [thresholds_file good "${header}tecapa_schmitt_1,tt,1.2,20000,0.06,0.781700,0.420400\n"] tecapa_schmitt_1 tt]
    list [dict get $row vh] [dict get $row vl] [dict get $row rate_mv_per_ns]
} -result {0.781700 0.420400 0.06}

test file-missing {a missing file fails} -body {
    tecapa::hysteresis::read [file join [tcltest::temporaryDirectory] none.csv] tecapa_schmitt_1 tt
} -returnCodes error -match glob -result {no thresholds: *none.csv}

test file-garbled {a value that is no number fails} -body {
    tecapa::hysteresis::read [thresholds_file garbled "${header}tecapa_schmitt_1,tt,1.2,20000,0.06,0.78x,0.42\n"] tecapa_schmitt_1 tt
} -returnCodes error -match glob -result {*vh is '0.78x', not a number}

test file-short {a short row fails} -body {
    tecapa::hysteresis::read [thresholds_file short "${header}tecapa_schmitt_1,tt,1.2,20000,0.06,0.78\n"] tecapa_schmitt_1 tt
} -returnCodes error -match glob -result {*6 values for 7 columns}

test file-other-cell {a row of another cell or corner fails} -body {
    tecapa::hysteresis::read [thresholds_file other "${header}tecapa_schmitt_1,ss,1.08,20000,0.054,0.70,0.39\n"] tecapa_schmitt_1 tt
} -returnCodes error -match glob -result {*holds tecapa_schmitt_1 at ss, not tecapa_schmitt_1 at tt}

test file-two-rows {two rows fail} -body {
    tecapa::hysteresis::read [thresholds_file two "${header}tecapa_schmitt_1,tt,1.2,20000,0.06,0.78,0.42\ntecapa_schmitt_1,tt,1.2,20000,0.06,0.78,0.42\n"] tecapa_schmitt_1 tt
} -returnCodes error -match glob -result {*not one row*}

# loop thinning
test loop-thin-step {a step of the output keeps each of its points, a flat run and small moves are dropped} -body {
    tecapa::hysteresis::thin {
        {0 1.2} {0.001 1.2} {0.002 1.2} {0.6 1.2} {0.6 1.2} {0.6 1.2}
        {0.6 0.9} {0.6 0.3} {0.6 0.0} {0.601 0.0} {1.2 0.0}
    } 1.2
} -result {{0 1.2} {0.6 1.2} {0.6 0.9} {0.6 0.3} {0.6 0.0} {1.2 0.0}}

test loop-thin-flat {a flat waveform keeps its first and last sample} -body {
    tecapa::hysteresis::thin {{0 1.2} {0 1.2} {0 1.2} {0 1.2}} 1.2
} -result {{0 1.2} {0 1.2}}

proc kept_between {vdd input output} {
    llength [tecapa::hysteresis::thin [list {0 0} [list $input $output] {0 0}] $vdd]
}
set loop_step [expr {1.2 / 400}]

test loop-thin-at-step {an input or output move of exactly VDD/400 is kept} -body {
    list [kept_between 1.2 $loop_step 0] [kept_between 1.2 0 $loop_step] [kept_between 1.2 -$loop_step 0]
} -result {3 3 3}

test loop-thin-past-step {a move just past VDD/400 is kept} -body {
    list [kept_between 1.2 [expr {$loop_step * 1.001}] 0] [kept_between 1.2 0 [expr {$loop_step * 1.001}]]
} -result {3 3}

test loop-thin-short-of-step {a move just short of VDD/400 is dropped} -body {
    list [kept_between 1.2 [expr {$loop_step * 0.999}] 0] [kept_between 1.2 0 [expr {$loop_step * 0.999}]]
} -result {2 2}

# waveform files
proc waveform {name} {
    global root
    tecapa::hysteresis::read_waveform [file join $root tests cases loop_wave_$name.txt] A Y
}

test waveform-good {each sample gives its input and output, without the time} -body {
    waveform good
} -result {{0.00000000e+00 1.19999969e+00} {0.00000000e+00 1.19999969e+00} {7.78620000e-01 1.18359473e+00} {1.20000000e+00 1.02550147e-07}}

test waveform-other-names {a header of other nodes fails} -body {
    tecapa::hysteresis::read_waveform [file join $root tests cases loop_wave_good.txt] A X
} -returnCodes error -match glob -result {*loop_wave_good.txt: header 'time v(A) v(Y)' is not 'time v(A) v(X)'}

test waveform-missing {a missing file fails} -body {
    waveform none
} -returnCodes error -match glob -result {no waveform: *loop_wave_none.txt}

test waveform-garbled {a value that is no number fails} -body {
    waveform value
} -returnCodes error -match glob -result {*loop_wave_value.txt: '0.0000000x-00' is not a number}

test waveform-nan {a value that is not finite fails} -body {
    waveform nan
} -returnCodes error -match glob -result {*loop_wave_nan.txt: 'nan' is not a number}

test waveform-columns {a row of two columns fails} -body {
    waveform columns
} -returnCodes error -match glob -result {*loop_wave_columns.txt: 2 columns in '8.00000000e-11  0.00000000e+00', not 3}

test waveform-no-header {samples without the header fail} -body {
    waveform header
} -returnCodes error -match glob -result {*loop_wave_header.txt: header '0.00000000e+00 0.00000000e+00 1.19999969e+00' is not*}

test waveform-empty {an empty file fails} -body {
    waveform empty
} -returnCodes error -match glob -result {*loop_wave_empty.txt: header '' is not*}

test waveform-no-samples {a header alone fails} -body {
    waveform no_samples
} -returnCodes error -match glob -result {*loop_wave_no_samples.txt holds no samples}

# loop files
proc loop_file {name} {
    global root
    tecapa::hysteresis::read_loop [file join $root tests cases loop_$name.csv] tecapa_schmitt_1 tt
}

test loop-file-good {each edge keeps its own points in file order} -body {
    set loop [loop_file good]
    lmap edge {rise fall} {
        set points [dict get $loop $edge]
        list [llength $points] [lindex $points 0] [lindex $points end]
    }
} -result {{5 {0 1.2} {1.2 1.02e-07}} {5 {1.2 1.31e-07} {0 1.2}}}

test loop-file-written {a written loop reads back with the rise rows first} -body {
    set path [tcltest::makeFile {} written_loop.csv]
    tecapa::hysteresis::write_loop $path [dict create loop_rise {{0 1.2} {0.78168234 0.6} {1.2 1.0255e-07}} \
        loop_fall {{1.2 1.3e-07} {0.4204 0.6} {0 1.2}}]
    list [split [string trim [tecapa::kit::read_file $path]] \n] [tecapa::hysteresis::read_loop $path tecapa_schmitt_1 tt]
} -result {{edge,input_v,output_v rise,0,1.2 rise,0.781682,0.6 rise,1.2,1.0255e-07 fall,1.2,1.3e-07 fall,0.4204,0.6 fall,0,1.2} {rise {{0 1.2} {0.781682 0.6} {1.2 1.0255e-07}} fall {{1.2 1.3e-07} {0.4204 0.6} {0 1.2}}}}

test loop-file-missing {a missing file fails} -body {
    loop_file none
} -returnCodes error -match glob -result {no loop of tecapa_schmitt_1 at tt: *loop_none.csv}

test loop-file-header {another header fails} -body {
    loop_file header
} -returnCodes error -match glob -result {*loop_header.csv: unexpected header 'edge,input,output'}

test loop-file-garbled {a value that is no number, one that is not finite, a short row and an unknown edge fail} -body {
    lmap name {value infinite fields edge} {
        catch {loop_file $name} message
        set message
    }
} -match glob -result {{*loop_value.csv: garbled row 'rise,0.78x,0.6'} {*loop_infinite.csv: garbled row 'rise,0.78,inf'} {*loop_fields.csv: garbled row 'rise,0.78'} {*loop_edge.csv: garbled row 'up,0.78,0.6'}}

test loop-file-empty {a header alone fails} -body {
    loop_file empty
} -returnCodes error -match glob -result {*loop_empty.csv holds no rows}

test loop-file-no-fall {an edge without rows fails} -body {
    loop_file no_fall
} -returnCodes error -match glob -result {*loop_no_fall.csv: no fall rows}

# the rising deck of tecapa_schmitt_1 at tt, run for its waveform
test loop-deck {the product's deck writes a waveform that thins to a few hundred points from rail to rail} -body {
    set vdd [dict get [tecapa::kit::corner tt] vdd]
    set dir [tcltest::makeDirectory loop_deck]
    tecapa::hysteresis::write_deck tecapa_schmitt_1 tt [tecapa::hysteresis::plan $vdd $tecapa::hysteresis::ramp_time rise] $dir
    set runs [tecapa::pool::run [list $dir] 1]
    if {[dict get $runs $dir status] ne "ok"} {
        error "$dir: [dict get $runs $dir status]"
    }
    set points [tecapa::hysteresis::thin [tecapa::hysteresis::read_waveform [file join $dir loop.txt] A Y] $vdd]
    lassign [lindex $points 0] first_input first_output
    lassign [lindex $points end] last_input last_output
    list [expr {[llength $points] >= 400 && [llength $points] <= 2000}] [format %.3f $first_input] [format %.3f $first_output] \
        [format %.3f $last_input] [format %.3f $last_output]
} -result {1 0.000 1.200 1.200 0.000}

test loop-lost-waveform {a kept run whose waveform was deleted runs again and gives its loop back} -body {
    set build [tcltest::makeDirectory lost_waveform]
    set first [tecapa::hysteresis::measure tecapa_schmitt_1 tt $build 2]
    set dir [tecapa::layout::path $build run tt tecapa_schmitt_1 hysteresis_rise]
    file delete [file join $dir loop.txt]
    set second [tecapa::hysteresis::measure tecapa_schmitt_1 tt $build 2]
    list [dict get $second tecapa_schmitt_1 error] [file exists [file join $dir loop.txt]] \
        [expr {[dict get $first tecapa_schmitt_1 loop_rise] eq [dict get $second tecapa_schmitt_1 loop_rise]}]
} -result {{} 1 1}

# own netlists
test netlist-cascade {the cascade's file is read with the stage it includes} -body {
    set text [tecapa::kit::own_netlist tecapa_schmitt_cascade_1]
    list [regexp -all -line {^\.subckt } $text] [regexp -all -line {^\.include} $text]
} -result {2 0}

test netlist-load {a deck of the cascade holds the load cell once} -body {
    regexp -all -line {^\.subckt tecapa_schmitt_1 } [tecapa::hysteresis::netlist tecapa_schmitt_cascade_1]
} -result 1

test netlist-missing {a missing include fails} -body {
    tecapa::kit::expand [tcltest::makeFile ".include nothing_here.sp" broken.sp] {}
} -returnCodes error -match glob -result {netlist missing: *nothing_here.sp}

test netlist-self {a file that includes itself fails} -body {
    tecapa::kit::expand [tcltest::makeFile ".include loop.sp" loop.sp] {}
} -returnCodes error -match glob -result {*includes itself}

# the devices of the cell and of the ordering study's second stage
proc devices {text subckt} {
    set found [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt $subckt " $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(XM\d) (.*)$} $line -> name rest]} {
            regexp {\mw=(\S+)} $rest -> width
            regsub {\mw=\S+ } $rest {} rest
            regsub -all {\m(ad|as|pd|ps)=\S+ } $rest {} rest
            dict set found $name [list $width $rest]
        }
    }
    return $found
}

proc microns {word} {
    if {[regexp {^([0-9.]+)n$} $word -> value]} { return [expr {$value / 1000.0}] }
    if {[regexp {^([0-9.]+)u$} $word -> value]} { return $value }
    error "no width in '$word'"
}

test study-variant {the bench's second stage has M3 and M6 scaled by one factor and every other device equal} -body {
    set cell [devices [tecapa::kit::read_file [file join $root cells tecapa_schmitt_1.sp]] tecapa_schmitt_1]
    set variant [devices [tecapa::kit::read_file [file join $root benches hysteresis.sp]] schmitt_narrow]
    set result {}
    foreach name {XM1 XM2 XM3 XM4 XM5 XM6} {
        lassign [dict get $cell $name] width connections
        lassign [dict get $variant $name] other other_connections
        if {$connections ne $other_connections} {
            lappend result "$name connected otherwise"
        }
        lappend result [format %.3f [expr {[microns $other] / [microns $width]}]]
    }
    set result
} -result {1.000 1.000 0.250 1.000 1.000 0.250}

test bench-ramp {the bench's ramp stays below the limit at the highest VDD of the lock} -body {
    set text [tecapa::kit::read_file [file join $root benches hysteresis.sp]]
    regexp -line {^\.param ramp=(\d+)u$} $text -> ramp
    set vdd [tcl::mathfunc::max {*}[lmap corner {tt ss ff} {dict get [tecapa::kit::corner $corner] vdd}]]
    list $ramp [expr {[tecapa::hysteresis::rate $vdd [expr {$ramp * 1e-6}]] <= $tecapa::hysteresis::rate_limit}]
} -result {20 1}

cleanupTests
file delete -force $scratch
