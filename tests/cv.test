package require tcltest
set scratch [file join /tmp tecapa-cv-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv -tmpdir $scratch
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa
set tecapa::pool::quiet 1

proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * abs($e) + 1e-21} {return 0}
    }
    return 1
}
tcltest::customMatch close close_to

# a linear capacitor of 10 fF on a ramp of 1.2 V in 1 ns draws 12 uA against the slope
proc linear_trace {edge} {
    set plan [tecapa::cv::plan 1.2 0.6 1.0 0.2 0.8 $edge]
    set current [expr {-10e-15 * [dict get $plan slope]}]
    set points {}
    foreach time {0 0.05e-9 0.1e-9 0.35e-9 0.6e-9 0.85e-9 1.1e-9 1.5e-9} {
        set fraction [expr {min(max(($time - 0.1e-9) / 1e-9, 0.0), 1.0)}]
        set input [expr {$edge eq "rise" ? 1.2 * $fraction : 1.2 * (1.0 - $fraction)}]
        lappend points [list $time $input [expr {$fraction > 0 && $fraction < 1 ? $current : 0.0}]]
    }
    return [list $plan $points]
}

test cv-plan {slew 0.6 ns at 20 and 80 % ramps for 1 ns, with a breakpoint at every step} -body {
    set plan [tecapa::cv::plan 1.2 0.6 1.0 0.2 0.8 fall]
    list [format %.4g [dict get $plan duration]] [format %.4g [dict get $plan slope]] \
        [expr {[llength [dict get $plan ramp]] / 2}] [lrange [dict get $plan ramp] 0 3] [lrange [dict get $plan ramp] end-1 end]
} -result {1e-09 -1.2e+09 403 {0 1.2 1e-10 1.2} {3.1e-9 0.0}}

test cv-linear-rise {a linear capacitor gives 10 fF on a rising ramp} -body {
    lassign [linear_trace rise] plan points
    tecapa::cv::curve $points $plan {0.3 0.6 0.9}
} -match close -result {10 10 10}

test cv-linear-fall {and on a falling ramp, with the same sign} -body {
    lassign [linear_trace fall] plan points
    tecapa::cv::curve $points $plan {0.3 0.6 0.9}
} -match close -result {10 10 10}

# interpolation between the samples of a curve whose values all differ
set samples {{0.0 1.0} {0.4 3.0} {0.8 4.0} {1.2 8.0}}

test cv-interpolate-between {off a sample, the value lies on the line between its neighbours} -body {
    list [tecapa::cv::interpolate $samples 0.1] [tecapa::cv::interpolate $samples 0.6]
} -match close -result {1.5 3.5}

test cv-interpolate-last {and in the last interval} -body {
    tecapa::cv::interpolate $samples 1.1
} -match close -result 7.0

test cv-interpolate-outside {a voltage beyond the samples fails} -body {
    tecapa::cv::interpolate $samples 1.3
} -returnCodes error -result {1.3 V lies outside the ramp's samples}

test cv-interpolate-back {an input that turns back fails} -body {
    tecapa::cv::interpolate {{0.0 1.0} {0.4 3.0} {0.3 4.0} {1.2 8.0}} 1.0
} -returnCodes error -match glob -result {*does not rise monotonically*}

test cv-widest-first {the largest difference is found when it comes first} -body {
    tecapa::cv::widest {{0.1 0.2 0.3} {5.0 4.0 4.0}} {{0.1 0.2 0.3} {3.0 3.9 4.1}}
} -result {0.1 5.0 3.0}

test cv-widest-last {and when it comes last, of either sign} -body {
    tecapa::cv::widest {{0.1 0.2 0.3} {4.0 4.0 4.0}} {{0.1 0.2 0.3} {3.9 4.1 7.0}}
} -result {0.3 4.0 7.0}

test cv-widest-grids {curves on other voltages fail} -body {
    tecapa::cv::widest {{0.1 0.2} {1 1}} {{0.1 0.3} {1 1}}
} -returnCodes error -result {the two curves are not on the same voltages}

# traces as ngspice writes them
test cv-trace-good {time, input and current are read} -body {
    tecapa::cv::read_trace [tcltest::makeFile " 0.000000e+00  0.000000e+00  0.000000e+00 -1.0e-06\n 1.0e-10  0.1  1.0e-10 -1.2e-05" good.txt]
} -result {{0.000000e+00 0.000000e+00 -1.0e-06} {1.0e-10 0.1 -1.2e-05}}

test cv-trace-missing {a missing trace fails} -body {
    tecapa::cv::read_trace [file join [tcltest::temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no trace: *none.txt}

test cv-trace-garbled {a garbled value fails} -body {
    tecapa::cv::read_trace [tcltest::makeFile "0 0 0 -1e-6\n1e-10 0.1 1e-10 x" garbled.txt]
} -returnCodes error -match glob -result {*'x' is not a number}

test cv-trace-short-line {a line with a missing column fails} -body {
    tecapa::cv::read_trace [tcltest::makeFile "0 0 0 -1e-6\n1e-10 0.1 1e-10" short.txt]
} -returnCodes error -match glob -result {*holds 3 words, not 4*}

test cv-trace-times {columns of time that differ fail} -body {
    tecapa::cv::read_trace [tcltest::makeFile "0 0 0 -1e-6\n1e-10 0.1 2e-10 -1e-6" times.txt]
} -returnCodes error -match glob -result {*two columns of time differ*}

test cv-cells {a cell with side inputs is refused} -body {
    tecapa::cv::run [tecapa::cli::options {--cells sg13g2_nand2_2}]
} -returnCodes error -result {cv drives pin A of cells with that one input, and sg13g2_nand2_2 has A, B}

# the window check
test window-value-rise {the charge over the swing of a rising window is positive} -body {
    tecapa::cvwindow::window_value -4.8e-16 1.056 1.104
} -match close -result 10.0

test window-value-fall {and so is that of a falling window} -body {
    tecapa::cvwindow::window_value 4.8e-16 1.104 1.056
} -match close -result 10.0

test window-stimulus {the window lies around 0.9 of VDD on both edges} -body {
    set rise [tecapa::cvwindow::stimulus 1.2 1e-9 rise]
    set fall [tecapa::cvwindow::stimulus 1.2 1e-9 fall]
    list [dict get $rise from] [dict get $rise to] [dict get $fall from] [dict get $fall to] [dict get $rise hold] [dict get $fall hold]
} -match close -result {1.08e-9 1.12e-9 0.28e-9 0.32e-9 1.2 0.0}

test window-mean {the mean of a straight curve over a window is its middle value} -body {
    tecapa::cvwindow::mean {{0.0 0.6 1.2} {2.0 4.0 8.0}} 0.9 1.1
} -match close -result 6.666666667

test window-mean-outside {a window past the curve fails} -body {
    tecapa::cvwindow::mean {{0.0 0.6 1.2} {2.0 4.0 8.0}} 1.1 1.3
} -returnCodes error -match glob -result {window 1.1 to 1.3 V lies outside the curve}

test window-judge-pass {curves within the bound of their windows and apart from the other edge pass} -body {
    dict get [tecapa::cvwindow::judge {rise 6.27 fall 4.63} {rise 6.30 fall 4.60}] pass
} -result 1

test window-judge-past {a curve 5.1 % from its window fails} -body {
    dict get [tecapa::cvwindow::judge {rise 6.0 fall 4.63} {rise 6.306 fall 4.63}] pass
} -result 0

test window-judge-swapped {swapped curves fail} -body {
    dict get [tecapa::cvwindow::judge {rise 6.27 fall 4.63} {rise 4.63 fall 6.27}] pass
} -result 0

test window-judge-double {a curve twice its window fails} -body {
    dict get [tecapa::cvwindow::judge {rise 6.27 fall 4.63} {rise 12.54 fall 4.63}] pass
} -result 0

test window-judge-alike {edges too alike to show a swap fail, the rise first} -body {
    set result [tecapa::cvwindow::judge {rise 5.0 fall 5.1} {rise 5.0 fall 5.1}]
    list [dict get $result pass] [llength [dict get $result lines]]
} -result {0 2}

test window-judge-garbled {a window that is no number fails} -body {
    tecapa::cvwindow::judge {rise nan fall 4.63} {rise 6.3 fall 4.6}
} -returnCodes error -result {the rise window gives 'nan' fF}

test window-curve-garbled {a garbled curve file fails} -body {
    tecapa::cvwindow::read_curve [tcltest::makeFile "pin,condition,edge,slew,load,volt,capacitance\nA,held,rise,0.0186,0.001,0.6,x" garbled.csv] held rise 0.0186
} -returnCodes error -match glob -result {*garbled line*}

test window-curve-missing {a curve that the file lacks fails} -body {
    tecapa::cvwindow::read_curve [tcltest::makeFile "pin,condition,edge,slew,load,volt,capacitance\nA,held,rise,0.0186,0.001,0.6,4.9\nA,held,rise,0.0186,0.001,0.7,5.0" partial.csv] held fall 0.0186
} -returnCodes error -match glob -result {*no curve of held fall at slew 0.0186}

# rise against fall in the report
test edges-worst-first {the largest difference is found when it comes first} -body {
    tecapa::report::worst_difference {{5.0 4.0 1.0 none 0.1 0.01} {4.0 3.9 0.1 none 0.2 0.01}}
} -result {5.0 4.0 1.0 none 0.1 0.01}

test edges-worst-last {and when it comes last and is negative} -body {
    tecapa::report::worst_difference {{4.0 3.9 0.1 none 0.1 0.01} {3.0 5.0 -2.0 none 0.2 0.01}}
} -result {3.0 5.0 -2.0 none 0.2 0.01}

test edges-table {a point with one edge only is left out of the table} -body {
    set rows [list \
        [dict create pin A edge rise condition held state none slew 0.1 load "" value 5.0] \
        [dict create pin A edge fall condition held state none slew 0.1 load "" value 4.0] \
        [dict create pin A edge fall condition held state none slew 0.2 load "" value 4.5]]
    lindex [tecapa::report::edges $rows] 2
} -result {| A | held | 1 | 5.000 to 5.000 | 4.000 to 4.000 | 1.000 to 1.000 | +1.000 (+25.0 %) | none, 0.1, none |}

# own cells as the characteriser reads them
test own-flatten {the cascade's stages are written out with their inner nets renamed} -body {
    set text [dict get [tecapa::kit::subckt tecapa_schmitt_cascade_1] text]
    list [regexp -all -line {^XX[12]_M[1-6] } $text] [lindex [split $text \n] 2] [tecapa::stage::outputs $text A]
} -result {12 {XX1_M2 M A X1_nfb VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1} M}

test own-flatten-ports {an instance with too few nets fails} -body {
    tecapa::kit::flatten ".subckt inner Y A VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n.subckt outer Y A VDD VSS\nX1 Y A VDD inner\n.ends\n" outer test
} -returnCodes error -result {test: X1 connects 3 nets to the 4 ports of inner}

test own-area {the area is the sum of W x L of the devices} -body {
    list [tecapa::kit::area tecapa_schmitt_1] [tecapa::kit::area tecapa_schmitt_cascade_1] \
        [tecapa::kit::device_area "XM1 a b c d sg13_lv_nmos w=1u l=130n\nXM2 a b c d sg13_lv_pmos w=0.5e-6 l=0.13e-6" test]
} -result {0.7696 1.5392 0.1950}

test own-area-none {a netlist without a device fails} -body {
    tecapa::kit::device_area ".subckt x A Y VDD VSS\n.ends" empty
} -returnCodes error -result {empty has no device to give it an area}

test own-index {an own cell takes the index of its grid cell} -body {
    expr {[tecapa::kit::index tecapa_schmitt_1 tt] eq [tecapa::kit::index sg13g2_inv_1 tt]}
} -result 1

# hysteresis in Liberty
set figures [dict create A [dict create rise 6.2 fall 6.0 capacitance 6.1 \
    rise_range {4.6 9.8} fall_range {4.4 9.6} rise_origin switching fall_origin switching]]

test liberty-input-voltage {an own cell's pin gets its input_voltage group and hysteresis} -body {
    set lib [file join [tcltest::makeDirectory lib] tecapa_schmitt_1.lib]
    tecapa::liberty::write tecapa_schmitt_1 tt $figures {} $lib "tests/cv.test" {A {0.4204 0.7817}}
    set text [tecapa::kit::read_file $lib]
    list [regexp {input_voltage \(tecapa_schmitt_1_A\) \{\s+vil : 0.4204;\s+vih : 0.7817;\s+vimin : 0;\s+vimax : 1.20;\s+\}} $text] \
        [regexp {pin \(A\) \{\s+direction : input;\s+input_voltage : tecapa_schmitt_1_A;\s+hysteresis : true;} $text]
} -result {1 1}

test liberty-input-voltage-swapped {vil above vih fails} -body {
    tecapa::liberty::write tecapa_schmitt_1 tt $figures {} [file join [tcltest::temporaryDirectory] swapped.lib] "tests/cv.test" {A {0.7817 0.4204}}
} -returnCodes error -match glob -result {tecapa_schmitt_1: pin A has no thresholds between the rails with vil below vih*}

test liberty-input-voltage-rail {vih at VDD fails} -body {
    tecapa::liberty::write tecapa_schmitt_1 tt $figures {} [file join [tcltest::temporaryDirectory] rail.lib] "tests/cv.test" {A {0.42 1.2}}
} -returnCodes error -match glob -result {*between the rails*}

cleanupTests
file delete -force $scratch
