package require tcltest
set scratch [file join /tmp tecapa-checks-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv -tmpdir $scratch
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

proc kit_verdict {pairs} {
    set result [tecapa::kitcap::judge $pairs 25.0]
    list [format %.1f [dict get $result median]] [dict get $result pass] [dict get $result where] [format %.1f [dict get $result worst]]
}

test checks-kit-under {a median just under 25 % passes} -body {
    kit_verdict {{a 1.1 1.0} {b 1.249 1.0} {c 1.4 1.0}}
} -result {24.9 1 c 40.0}

test checks-kit-over {a median just over 25 % fails} -body {
    kit_verdict {{a 1.1 1.0} {b 0.749 1.0} {c 1.4 1.0}}
} -result {25.1 0 c 40.0}

test checks-kit-worst-first {the worst given first is found} -body {
    kit_verdict {{w 1.5 1.0} {x 1.1 1.0} {y 0.8 1.0}}
} -result {20.0 1 w 50.0}

test checks-kit-worst-last {the worst given last is found} -body {
    kit_verdict {{y 0.8 1.0} {x 1.1 1.0} {w 1.5 1.0}}
} -result {20.0 1 w 50.0}

test checks-kit-not-number {a kit value that is no number fails} -body {
    tecapa::kitcap::judge {{a 1.1 1.0} {b 1.2 n/a}} 25.0
} -returnCodes error -match glob -result {can't compare b:*}

test checks-kit-zero {a kit value of zero fails} -body {
    tecapa::kitcap::judge {{a 1.1 1.0} {b 1.2 0}} 25.0
} -returnCodes error -match glob -result {can't compare b:*}

test checks-kit-empty {nothing to compare fails} -body {
    tecapa::kitcap::judge {} 25.0
} -returnCodes error -match glob -result {no pin capacitance*}

proc direct_verdict {comparisons} {
    set result [tecapa::direct::judge $comparisons 0.05 0.1]
    list [dict get $result pass] [dict get $result worst label] [llength [dict get $result range_misses]]
}

test checks-direct-inside {4.9 % passes} -body {
    direct_verdict {{p 10.0 10.49 9 11}}
} -result {1 p 0}

test checks-direct-past {5.1 % fails} -body {
    direct_verdict {{p 10.0 10.51 9 11}}
} -result {0 p 0}

test checks-direct-floor-inside {0.09 fF on 1 fF passes under the 0.1 fF floor} -body {
    direct_verdict {{p 1.0 1.09 0.5 1.5}}
} -result {1 p 0}

test checks-direct-floor-past {0.11 fF on 1 fF fails} -body {
    direct_verdict {{p 1.0 1.11 0.5 1.5}}
} -result {0 p 0}

test checks-direct-worst-first {the worst given first is found} -body {
    direct_verdict {{b 10 10.4 9 11} {a 10 10.1 9 11} {c 1.0 1.05 0.5 1.5}}
} -result {1 b 0}

test checks-direct-worst-last {the worst given last is found} -body {
    direct_verdict {{c 1.0 1.05 0.5 1.5} {a 10 10.1 9 11} {b 10 10.4 9 11}}
} -result {1 b 0}

test checks-direct-range-within {below the range by less than the tolerance passes} -body {
    direct_verdict {{r 10.0 10.0 10.49 11}}
} -result {1 r 0}

test checks-direct-range-past {below the range by more than the tolerance fails and is listed} -body {
    set result [tecapa::direct::judge {{q 10.0 10.0 9 11} {r 10.0 10.0 10.51 11}} 0.05 0.1]
    list [dict get $result pass] [dict get $result range_misses]
} -result {0 {{r: 10.0000 fF outside 10.5100 to 11.0000}}}

# comparisons without a range
test checks-direct-no-range-inside {4.9 % without a range passes} -body {
    direct_verdict {{s 10.0 10.49 {} {}}}
} -result {1 s 0}

test checks-direct-no-range-past {5.1 % without a range fails, and no range miss is listed} -body {
    direct_verdict {{s 10.0 10.51 {} {}}}
} -result {0 s 0}

test checks-direct-no-range-among {a point without a range beside one outside its range: only the latter is listed} -body {
    set result [tecapa::direct::judge {{s 10.0 10.0 {} {}} {r 10.0 10.0 10.51 11}} 0.05 0.1]
    list [dict get $result pass] [dict get $result range_misses]
} -result {0 {{r: 10.0000 fF outside 10.5100 to 11.0000}}}

test checks-direct-half-range {a range with one end missing fails} -body {
    tecapa::direct::judge {{s 10.0 10.0 {} 11}} 0.05 0.1
} -returnCodes error -result {can't compare s: '' is not a number}

test checks-direct-not-number {a value that is no number fails} -body {
    tecapa::direct::judge {{p 10.0 abc 9 11}} 0.05 0.1
} -returnCodes error -match glob -result {can't compare p: 'abc' is not a number}

test checks-direct-empty {nothing to compare fails} -body {
    tecapa::direct::judge {} 0.05 0.1
} -returnCodes error -match glob -result {no direct value*}

test checks-ac-mean {the mean of a straight line over unequal steps} -body {
    tecapa::ac::mean {0 0.5 1.5 2} {1 2 4 5}
} -match close -result 3.0

test checks-ac-mismatch {biases and values of unequal length fail} -body {
    tecapa::ac::mean {0 0.5 1.5} {1 2}
} -returnCodes error -match glob -result {AC sweep has 2 values for 3 biases}

test checks-model-good {a model file reads} -body {
    set rows [tecapa::model::read [file join $here cases model_good.csv]]
    list [llength $rows] [lindex $rows 2]
} -result {6 {pin A edge rise condition held state B=1 slew 0.0186 load {} value 1.98463}}

test checks-model-conditions {stage-held and disabled rows read, without a load} -body {
    set rows [tecapa::model::read [file join $here cases model_conditions.csv]]
    lmap row $rows {list [dict get $row pin] [dict get $row condition] [dict get $row state] [dict get $row load]}
} -result {{TE_B switching A=1 0.0054993} {TE_B held A=1 {}} {TE_B stage_held A=1 {}} {TE_B quiet A=1 0.0054993} {Z disabled A=0.TE_B=1 {}} {Z disabled A=0.TE_B=1 {}}}

test checks-model-missing {a missing model fails} -body {
    tecapa::model::read [file join $here cases model_none.csv]
} -returnCodes error -match glob -result {no capacitance model: *model_none.csv}

foreach {name file message} {
    header model_header.csv {*unexpected header*}
    garbled model_garbled.csv {*garbled row 'A,rise,held,B=1,0.0186,,1.98463,'}
    value model_value.csv {*garbled row 'A,rise,held,B=1,0.0186,,nan fF'}
    condition model_condition.csv {*garbled row 'Z,rise,floating,A=0.TE_B=1,0.0186,,5.93'}
    state model_state.csv {*garbled row 'A,rise,held,B1,0.0186,,1.98463'}
} {
    test checks-model-$name "a model with a bad $name fails" -body {
        tecapa::model::read [file join $here cases $file]
    } -returnCodes error -match glob -result $message
}

proc row {pin edge condition state slew load value} {
    dict create pin $pin edge $edge condition $condition state $state slew $slew load $load value $value
}

# refinement added slew 0.2 to a kit grid of slews 0.1 and 0.3, and the values on that line bulge
set rows [list \
    [row A rise switching B=1 0.1 0.01 3.2] [row A rise switching B=1 0.1 0.05 4.0] \
    [row A rise switching B=1 0.2 0.01 6.0] [row A rise switching B=1 0.2 0.05 6.8] \
    [row A rise switching B=1 0.3 0.01 5.2] [row A rise switching B=1 0.3 0.05 6.0] \
    [row A rise held B=1 0.1 {} 1.5] [row A rise held B=1 0.2 {} 1.6] [row A rise held B=1 0.3 {} 1.7] \
    [row A rise quiet B=0 0.1 0.01 2.75] [row A rise quiet B=0 0.2 0.01 2.8] [row A rise quiet B=0 0.3 0.01 2.9] \
    [row A fall switching B=1 0.1 0.01 2.2] [row A fall switching B=1 0.1 0.05 2.6] \
    [row A fall switching B=1 0.2 0.01 2.3] [row A fall switching B=1 0.2 0.05 2.7] \
    [row A fall switching B=1 0.3 0.01 2.4] [row A fall switching B=1 0.3 0.05 2.9] \
    [row A fall held B=1 0.1 {} 1.7] [row A fall held B=1 0.2 {} 1.8] [row A fall held B=1 0.3 {} 1.9] \
    [row A fall quiet B=0 0.1 0.01 1.2] [row A fall quiet B=0 0.2 0.01 1.25] [row A fall quiet B=0 0.3 0.01 1.3] \
    [row T rise quiet A=0 0.1 0.01 1.1] [row T rise quiet A=0 0.2 0.01 1.9] [row T rise quiet A=0 0.3 0.01 1.3] \
    [row T fall quiet A=0 0.1 0.01 1.0] [row T fall quiet A=0 0.2 0.01 1.0] [row T fall quiet A=0 0.3 0.01 1.0]]
# the mean slews of a kit index {0.1 0.3 0.9}, whose median is 0.3, so the model needs no row at 0.9
set kit_slews {0.1 0.3}
set kit_loads {0.01 0.05}

test checks-figures-kit-index {mean of switching at the mean slews and the kit's loads, not over the refined grid} -body {
    set a [dict get [tecapa::model::liberty_figures $rows $kit_slews $kit_loads] A]
    concat [dict get $a rise] [dict get $a fall] [dict get $a capacitance]
} -match close -result {4.6 2.525 3.5625}

test checks-figures-extremes {the extremes span switching, held and quiet over every measured point} -body {
    set a [dict get [tecapa::model::liberty_figures $rows $kit_slews $kit_loads] A]
    concat [dict get $a rise_extremes] [dict get $a fall_extremes]
} -match close -result {1.5 6.8 1.2 2.9}

test checks-figures-range {the range spans the held and the switching mean at the mean slews} -body {
    set a [dict get [tecapa::model::liberty_figures $rows $kit_slews $kit_loads] A]
    concat [dict get $a rise_range] [dict get $a fall_range]
} -match close -result {1.6 4.6 1.8 2.525}

test checks-figures-range-quiet {without a sensitizing state the range spans the quiet means at the kit's slews} -body {
    set t [dict get [tecapa::model::liberty_figures $rows $kit_slews $kit_loads] T]
    concat [dict get $t rise_range] [dict get $t fall_range]
} -match close -result {1.1 1.3 1.0 1.0}

# held above switching on the rise and below it on the fall
set crossed [list \
    [row A rise switching B=1 0.1 0.01 2.0] [row A rise switching B=1 0.1 0.05 2.2] \
    [row A rise switching B=1 0.3 0.01 2.4] [row A rise switching B=1 0.3 0.05 2.6] \
    [row A rise held B=1 0.1 {} 3.0] [row A rise held B=1 0.3 {} 3.4] \
    [row A fall switching B=1 0.1 0.01 2.0] [row A fall switching B=1 0.1 0.05 2.2] \
    [row A fall switching B=1 0.3 0.01 2.4] [row A fall switching B=1 0.3 0.05 2.6] \
    [row A fall held B=1 0.1 {} 1.0] [row A fall held B=1 0.3 {} 1.4]]

test checks-figures-range-held-above {a held mean above the switching mean is the upper end, and below it the lower} -body {
    set a [dict get [tecapa::model::liberty_figures $crossed $kit_slews $kit_loads] A]
    concat [dict get $a rise] [dict get $a rise_range] [dict get $a fall] [dict get $a fall_range]
} -match close -result {2.3 2.3 3.2 2.3 1.2 2.3}

# two sensitizing states, so a mean over the states at each point
test checks-figures-range-states {every sensitizing state enters both means} -body {
    set two [concat $crossed [list \
        [row A rise switching B=0 0.1 0.01 4.0] [row A rise switching B=0 0.1 0.05 4.2] \
        [row A rise switching B=0 0.3 0.01 4.4] [row A rise switching B=0 0.3 0.05 4.6] \
        [row A rise held B=0 0.1 {} 1.0] [row A rise held B=0 0.3 {} 1.4]]]
    dict get [tecapa::model::liberty_figures $two $kit_slews $kit_loads] A rise_range
} -match close -result {2.2 3.3}

# quiet means at each kit slew over two states, the smallest first in one edge and last in the other
test checks-figures-range-quiet-order {the quiet range takes the smallest and largest mean at the mean slews in either order} -body {
    set quiet [list \
        [row T rise quiet A=0 0.1 0.01 1.0] [row T rise quiet A=1 0.1 0.01 1.4] \
        [row T rise quiet A=0 0.3 0.01 2.0] [row T rise quiet A=1 0.3 0.01 2.2] \
        [row T fall quiet A=0 0.1 0.01 2.0] [row T fall quiet A=1 0.1 0.01 2.2] \
        [row T fall quiet A=0 0.3 0.01 1.0] [row T fall quiet A=1 0.3 0.01 1.4]]
    set t [dict get [tecapa::model::liberty_figures $quiet $kit_slews $kit_loads] T]
    concat [dict get $t rise_range] [dict get $t fall_range] [dict get $t rise] [dict get $t fall]
} -match close -result {1.2 2.1 1.2 2.1 1.65 1.65}

test checks-figures-range-no-held {a switching pin and edge without a held table fails and is named} -body {
    tecapa::model::liberty_figures [lsearch -all -inline -not -regexp $rows {edge fall condition held}] $kit_slews $kit_loads
} -returnCodes error -result {pin A has switching fall values but no held table for its range}

test checks-figures-quiet {a pin without switching rows takes the quiet mean at the mean slews} -body {
    set figures [tecapa::model::liberty_figures $rows $kit_slews $kit_loads]
    list [dict get $figures A rise_origin] [dict get $figures T rise_origin] [dict get $figures T fall_origin] \
        [format %.4f [dict get $figures T rise]] [format %.4f [dict get $figures T capacitance]]
} -result {switching quiet quiet 1.2000 1.1000}

test checks-figures-off-grid {a kit index point between model points is interpolated} -body {
    dict get [tecapa::model::liberty_figures $rows {0.15} {0.03}] A rise
} -match close -result [expr {(3.2 + 4.0 + 6.0 + 6.8) / 4.0}]

test checks-figures-outside {a mean slew outside the model fails} -body {
    tecapa::model::liberty_figures $rows {0.1 0.4} $kit_loads
} -returnCodes error -match glob -result {*outside the axis*}

test checks-mean-slews {the means take the kit's slews up to their median, in the index's order} -body {
    list [tecapa::model::mean_slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}] \
        [tecapa::model::mean_slews {0.4 0.1 0.3 0.2}] [tecapa::model::mean_slews {0.3}]
} -result {{0.0186 0.0966 0.174 0.3294} {0.1 0.2} 0.3}

test checks-mean-slews-limit {a slew at the median is kept and one just above it left out} -body {
    list [tecapa::model::mean_slews {0.1 0.2 0.3 0.3000001 0.5}] [tecapa::model::mean_slews {0.1 0.2 0.2000001 0.5}]
} -result {{0.1 0.2 0.3} {0.1 0.2}}

test checks-mean-slews-garbled {an empty or garbled index fails} -body {
    list [catch {tecapa::model::mean_slews {}} message] $message [catch {tecapa::model::mean_slews {0.1 x 0.3}}]
} -result {1 {a kit index without slews} 1}

test checks-figures-slow-slew {a switching value above the median slew stays out of the value and the range} -body {
    set slow [concat $rows [list [row A rise switching B=1 0.9 0.01 90.0] [row A rise switching B=1 0.9 0.05 90.0] \
        [row A rise held B=1 0.9 {} 80.0]]]
    set a [dict get [tecapa::model::liberty_figures $slow [tecapa::model::cell_slews {} {0.1 0.3 0.9}] $kit_loads] A]
    concat [dict get $a rise] [dict get $a rise_range] [lindex [dict get $a rise_extremes] 1]
} -match close -result {4.6 1.6 4.6 90.0}

test checks-cell-slews {a cell takes the slews up to the median by default or by name, and every slew with all} -body {
    set index {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    list [tecapa::model::cell_slews {function !A} $index] [tecapa::model::cell_slews {capacitance_slews median} $index] \
        [tecapa::model::cell_slews {capacitance_slews all} $index]
} -result {{0.0186 0.0966 0.174 0.3294} {0.0186 0.0966 0.174 0.3294} {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}}

test checks-cell-slews-garbled {an unknown span, an empty index or a garbled slew fails} -body {
    list [catch {tecapa::model::cell_slews {capacitance_slews half} {0.1 0.2}} message] $message \
        [catch {tecapa::model::cell_slews {capacitance_slews all} {}} message] $message \
        [catch {tecapa::model::cell_slews {capacitance_slews all} {0.1 x}} message] $message \
        [catch {tecapa::model::cell_slews {} {0.1 x 0.3}}]
} -result {1 {capacitance_slews 'half' is neither median nor all} 1 {a kit index without slews} 1 {a kit slew 'x' that is no number} 1}

test checks-mean-index {the kit cells of the release take the slews up to the median, the own Schmitt triggers every slew, and all ranges every slew but the slowest or more} -body {
    set counts {}
    foreach cell $tecapa::kit::built_cells {
        lassign [tecapa::kit::index $cell tt] slews loads
        lassign [tecapa::model::mean_index $cell tt] mean_slews mean_loads range_slews
        lappend counts $cell [llength $slews] [llength $mean_slews] [expr {$mean_loads eq $loads}] [llength $range_slews]
    }
    set counts
} -result {sg13g2_inv_1 7 4 1 6 sg13g2_nand2_2 7 4 1 6 sg13g2_a21oi_1 7 4 1 6 sg13g2_mux2_1 7 4 1 6 sg13g2_xor2_1 7 4 1 6 sg13g2_ebufn_2 7 4 1 6 tecapa_schmitt_1 7 7 1 7 tecapa_schmitt_cascade_1 7 7 1 7 sg13g2_dfrbp_1 7 4 1 6}

test checks-range-slews {the range slews are the mean slews and every slew of the index but its slowest, in rising order} -body {
    set index {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    list [tecapa::model::range_slews {0.0186 0.0966 0.174 0.3294} $index] [tecapa::model::range_slews $index $index] \
        [tecapa::model::range_slews {0.1 0.2} {0.4 0.1 0.3 0.2}] [tecapa::model::range_slews {0.1 0.3} {0.1 0.3 0.3000001}]
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263} {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.1 0.2 0.3} {0.1 0.3}}

test checks-range-slews-garbled {an index of one slew or none, or a garbled slew, fails} -body {
    list [catch {tecapa::model::range_slews {0.3} {0.3}} message] $message \
        [catch {tecapa::model::range_slews {} {}} message] $message \
        [catch {tecapa::model::range_slews {0.1} {0.1 x 0.3}} message] $message \
        [catch {tecapa::model::range_slews {y} {0.1 0.3}} message] $message
} -result {1 {a kit index of 1 slews has no slews below its slowest} 1 {a kit index of 0 slews has no slews below its slowest} 1 {a slew 'x' that is no number} 1 {a slew 'y' that is no number}}

# rows at a third slew 0.9 above the mean slews 0.1 and 0.3, of an index {0.1 0.3 0.9 2.7}
proc wide {rise fall} {
    return [concat $::rows [list [row A rise switching B=1 0.9 0.01 [lindex $rise 0]] [row A rise switching B=1 0.9 0.05 [lindex $rise 1]] \
        [row A rise held B=1 0.9 {} 1.8] [row A fall switching B=1 0.9 0.01 [lindex $fall 0]] \
        [row A fall switching B=1 0.9 0.05 [lindex $fall 1]] [row A fall held B=1 0.9 {} 2.0]]]
}

test checks-figures-range-wide {the upper end is the switching mean at the range slews where it lies above the mean slews' one} -body {
    set a [dict get [tecapa::model::liberty_figures [wide {8.0 9.0} {3.0 3.4}] $kit_slews $kit_loads {0.1 0.3 0.9}] A]
    concat [dict get $a rise] [dict get $a rise_range] [dict get $a fall] [dict get $a fall_range]
} -match close -result {4.6 1.6 5.9 2.525 1.8 2.75}

test checks-figures-range-wide-below {and the switching mean at the mean slews where the range slews' one lies below it} -body {
    set a [dict get [tecapa::model::liberty_figures [wide {1.0 1.0} {2.0 2.0}] $kit_slews $kit_loads {0.1 0.3 0.9}] A]
    concat [dict get $a rise_range] [dict get $a fall_range]
} -match close -result {1.6 4.6 1.8 2.525}

test checks-figures-range-wide-outside {a range slew outside the model fails} -body {
    tecapa::model::liberty_figures $rows $kit_slews $kit_loads {0.1 0.3 0.9}
} -returnCodes error -match glob -result {*outside the axis*}

test checks-slew-words {the report names the mean slews in words and refuses any other set} -body {
    set index {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    list [tecapa::report::slew_words $index $index] [tecapa::report::slew_words {0.0186 0.0966 0.174 0.3294} $index] \
        [catch {tecapa::report::slew_words {0.0186 0.0966} $index}]
} -result {{every slew of the kit's index} {the kit's slews up to the index's median} 1}

# the model file is written with %.6g, so a value can come back as a whole number
test checks-figures-whole-numbers {the mean of whole numbers is not rounded} -body {
    set whole [list [row A rise switching B=1 0.1 0.01 1] [row A rise switching B=1 0.1 0.05 2] \
        [row A rise switching B=1 0.3 0.01 1] [row A rise switching B=1 0.3 0.05 2] \
        [row A fall switching B=1 0.1 0.01 2] [row A fall switching B=1 0.1 0.05 2] \
        [row A fall switching B=1 0.3 0.01 2] [row A fall switching B=1 0.3 0.05 2] \
        [row A rise held B=1 0.1 {} 1] [row A rise held B=1 0.3 {} 1] \
        [row A fall held B=1 0.1 {} 1] [row A fall held B=1 0.3 {} 1]]
    dict get [tecapa::model::liberty_figures $whole $kit_slews $kit_loads] A rise
} -match close -result 1.5

test checks-miller {switching less held at the same slew} -body {
    set miller [tecapa::model::miller_rows $rows]
    lmap r $miller {format %.4g [dict get $r miller]}
} -result {1.7 2.5 4.4 5.2 3.5 4.3 0.5 0.9 0.5 0.9 0.5 1}

test checks-miller-no-held {a switching row without its held row fails} -body {
    tecapa::model::miller_rows [concat $rows [list [row A rise switching B=1 0.4 0.01 3.0]]]
} -returnCodes error -match glob -result {no held value for A rise B=1 0.4}

# stage-held rows of mux2 A0
set staged [list \
    [row A0 rise switching A1=0.S=0 0.1 0.01 4.0] [row A0 rise switching A1=0.S=0 0.3 0.01 5.0] \
    [row A0 rise held A1=0.S=0 0.1 {} 3.0] [row A0 rise held A1=0.S=0 0.3 {} 3.5] \
    [row A0 rise stage_held A1=0.S=0 0.1 {} 2.2] [row A0 rise stage_held A1=0.S=0 0.3 {} 2.4] \
    [row T fall switching none 0.1 0.01 3.0] [row T fall held none 0.1 {} 2.5]]

test checks-miller-stage {the stage part is switching less stage held, the other part switching less held} -body {
    lmap r [tecapa::model::miller_rows $staged] {
        list [dict get $r pin] [dict get $r slew] [format %.4g [dict get $r miller]] [format %.4g [dict get $r stage_miller]]
    }
} -result {{A0 0.1 1 1.8} {A0 0.3 1.5 2.6} {T 0.1 0.5 0.5}}

test checks-miller-stage-missing {a staged pin without stage held at one point fails and names it} -body {
    tecapa::model::miller_rows [lsearch -all -inline -not -regexp $staged {stage_held.*slew 0.3}]
} -returnCodes error -result {no stage-held value for A0 rise A1=0.S=0 0.3}

test checks-miller-stage-file {the Miller file carries both parts} -body {
    close [file tempfile path miller.csv]
    try {
        tecapa::model::write_miller $path [tecapa::model::miller_rows $staged]
        lrange [split [string trim [tecapa::kit::read_file $path]] \n] 0 1
    } finally {
        file delete $path
    }
} -result {pin,edge,side_state,slew_ns,load_pf,switching_ff,miller_ff,stage_miller_ff A0,rise,A1=0.S=0,0.1,0.01,4.0,1,1.8}

# stage held below every other value on the rise and above every other on the fall
set ranged [list \
    [row A rise switching B=1 0.1 0.01 3.0] [row A rise switching B=1 0.1 0.05 3.4] \
    [row A rise switching B=1 0.3 0.01 3.2] [row A rise switching B=1 0.3 0.05 3.6] \
    [row A rise held B=1 0.1 {} 2.0] [row A rise held B=1 0.3 {} 2.1] \
    [row A rise quiet B=0 0.1 0.01 2.5] [row A rise quiet B=0 0.3 0.01 2.6] \
    [row A fall switching B=1 0.1 0.01 3.0] [row A fall switching B=1 0.1 0.05 3.4] \
    [row A fall switching B=1 0.3 0.01 3.2] [row A fall switching B=1 0.3 0.05 3.6] \
    [row A fall held B=1 0.1 {} 2.0] [row A fall held B=1 0.3 {} 2.1]]
set stage_rows [list [row A rise stage_held B=1 0.1 {} 0.5] [row A rise stage_held B=1 0.3 {} 0.6] \
    [row A fall stage_held B=1 0.1 {} 9.0] [row A fall stage_held B=1 0.3 {} 9.5]]

test checks-figures-stage-held-last {stage held given last widens neither the ranges nor the extremes} -body {
    set a [dict get [tecapa::model::liberty_figures [concat $ranged $stage_rows] $kit_slews $kit_loads] A]
    concat [dict get $a rise_range] [dict get $a fall_range] [dict get $a rise_extremes] [dict get $a fall_extremes]
} -match close -result {2.05 3.3 2.05 3.3 2.0 3.6 2.0 3.6}

test checks-figures-stage-held-first {and given first} -body {
    set a [dict get [tecapa::model::liberty_figures [concat $stage_rows $ranged] $kit_slews $kit_loads] A]
    concat [dict get $a rise_range] [dict get $a fall_range] [dict get $a rise_extremes] [dict get $a fall_extremes]
} -match close -result {2.05 3.3 2.05 3.3 2.0 3.6 2.0 3.6}

test checks-figures-quiet-outside-range {quiet values of a switching pin stay out of its range} -body {
    set a [dict get [tecapa::model::liberty_figures [concat $ranged [list [row A fall quiet B=0 0.1 0.01 9.0] \
        [row A fall quiet B=0 0.3 0.01 0.5]]] $kit_slews $kit_loads] A]
    concat [dict get $a fall_range] [dict get $a fall_extremes]
} -match close -result {2.05 3.3 0.5 9.0}

test checks-figures-stage-held-value {stage held leaves the Liberty value at the switching mean} -body {
    set a [dict get [tecapa::model::liberty_figures [concat $stage_rows $ranged] $kit_slews $kit_loads] A]
    list [dict get $a rise_origin] [format %.4f [dict get $a rise]] [format %.4f [dict get $a fall]]
} -result {switching 3.3000 3.3000}

# disabled rows of a three-state output
set disabled [list \
    [row Z rise disabled A=0.TE_B=1 0.1 {} 5.0] [row Z rise disabled A=0.TE_B=1 0.2 {} 9.0] \
    [row Z rise disabled A=0.TE_B=1 0.3 {} 5.4] [row Z rise disabled A=1.TE_B=1 0.1 {} 4.6] \
    [row Z rise disabled A=1.TE_B=1 0.3 {} 5.0] \
    [row Z fall disabled A=0.TE_B=1 0.1 {} 7.0] [row Z fall disabled A=0.TE_B=1 0.3 {} 7.4] \
    [row Z fall disabled A=1.TE_B=1 0.1 {} 7.2] [row Z fall disabled A=1.TE_B=1 0.3 {} 7.6]]

test checks-figures-disabled {a pin with disabled rows alone takes them, at the kit's slews} -body {
    set z [dict get [tecapa::model::liberty_figures $disabled $kit_slews $kit_loads] Z]
    list [dict get $z rise_origin] [dict get $z fall_origin] [format %.4f [dict get $z rise]] [format %.4f [dict get $z fall]] \
        [format %.4f [dict get $z capacitance]] [dict get $z rise_extremes] [dict get $z fall_extremes] \
        [lmap end [concat [dict get $z rise_range] [dict get $z fall_range]] {format %.4f $end}]
} -result {disabled disabled 5.0000 7.3000 6.1500 {4.6 9.0} {7.0 7.6} {4.8000 5.2000 7.1000 7.5000}}

test checks-figures-quiet-before-disabled {quiet rows go before disabled ones} -body {
    set both [concat $disabled [list [row Z rise quiet A=0 0.1 0.01 1.0] [row Z rise quiet A=0 0.3 0.01 1.2]]]
    set z [dict get [tecapa::model::liberty_figures $both $kit_slews $kit_loads] Z]
    list [dict get $z rise_origin] [format %.4f [dict get $z rise]] [dict get $z fall_origin]
} -result {quiet 1.1000 disabled}

# an own cell has no kit values, so kit-capacitance names it and judges the kit cells
proc kit_build {cells} {
    set build [file join [tcltest::temporaryDirectory] kit_build_[llength $cells]]
    set figures [dict create A [dict create rise 2.9 fall 2.8 capacitance 2.85 \
        rise_range {2.5 4.3} fall_range {2.4 4.3} rise_origin switching fall_origin switching]]
    foreach cell $cells {
        tecapa::liberty::write $cell tt $figures {} [tecapa::layout::path $build lib tt $cell] "tests/checks.test" \
            [expr {$cell in [tecapa::kit::own_cells] ? {A {0.42 0.78}} : {}}]
    }
    return $build
}

test kitcap-own-cell {an own cell is named and left to the other checks} -body {
    set build [kit_build {sg13g2_inv_1 tecapa_schmitt_1}]
    set options [dict create build $build corners tt cells {sg13g2_inv_1 tecapa_schmitt_1} cells_given 1 jobs 1]
    tecapa::kitcap::run $options
    lmap line [split [string trim [tecapa::kit::read_file [tecapa::layout::path $build verdicts tt kit-capacitance]]] \n] {lindex $line 0}
} -output {*tecapa_schmitt_1 is an own cell*} -match glob -result {sg13g2_inv_1}

test kitcap-own-cell-alone {an own cell alone leaves nothing to judge, which fails} -body {
    set build [kit_build {tecapa_schmitt_1}]
    tecapa::kitcap::run [dict create build $build corners tt cells {tecapa_schmitt_1} cells_given 1 jobs 1]
} -output {*own cell*} -returnCodes error -match glob -result {no pin capacitance to compare with the kit}

# every direct point written for the plots, and read back
set digest 3f2a9c0d5b7e41866a0c2e9f1d4b7a3c5e6f8091a2b3c4d5e6f708192a3b4c5d
set compared {
    {{A/rise/switching/B=1 at slew 0.1} 10.0 10.3 1 11 {series switching pin A edge rise state B=1 slew 0.1 load 0.01}}
    {{A/rise/switching/B=1 at slew 0.3} 4.0 4.1 1 11 {series switching pin A edge rise state B=1 slew 0.3 load 0.05}}
    {{A/fall/held/B=1 at slew 0.3} 1.5 1.52 {} {} {series held pin A edge fall state B=1 slew 0.3 load 0}}
}

proc points_round_trip {comparisons fraction floor} {
    set dir [file join [tcltest::temporaryDirectory] points]
    try {
        tecapa::direct::write_points [file join $dir cell.csv] $::digest $comparisons $fraction $floor
        tecapa::direct::read_points [file join $dir cell.csv]
    } finally {
        file delete -force $dir
    }
}

test checks-points-round-trip {the first and last point come back in their order and series} -body {
    set points [points_round_trip $compared 0.05 0.1]
    list [expr {[dict get $points digest] eq $digest}] [llength [dict get $points rows]] \
        [lindex [dict get $points rows] 0] [lindex [dict get $points rows] end]
} -result {1 3 {series switching pin A edge rise side_state B=1 slew_ns 0.1 load_pf 0.01 direct 10 model 10.3 allowed 0.5} {series held pin A edge fall side_state B=1 slew_ns 0.3 load_pf 0 direct 1.5 model 1.52 allowed 0.1}}

test checks-points-allowed {5 % of 4 fF lies above the 0.1 fF floor, 5 % of 1.5 fF below it} -body {
    lmap row [dict get [points_round_trip $compared 0.05 0.1] rows] {dict get $row allowed}
} -result {0.5 0.2 0.1}

test checks-points-timing {delays and disable slews take 5 % or the 2 ps floor} -body {
    set timings {
        {{cell_rise of A} 0.1 0.102 {series cell_rise pin A edge fall state B=1 slew 0.1 load 0.01}}
        {{pulled rise slew of the disable arc} 0.02 0.0205 {series disable_pulled_rise pin TE_B edge rise state A=0 slew 0.3 load 0.05}}
    }
    lmap row [dict get [points_round_trip $timings 0.05 0.002] rows] {
        list [dict get $row series] [dict get $row direct] [dict get $row allowed]
    }
} -result {{cell_rise 0.1 0.005} {disable_pulled_rise 0.02 0.002}}

test checks-points-judge {the point fields leave the verdict as it was} -body {
    set bare [lmap comparison $compared {lrange $comparison 0 4}]
    set with [tecapa::direct::judge $compared 0.05 0.1]
    set without [tecapa::direct::judge $bare 0.05 0.1]
    list [expr {$with eq $without}] [dict get $with pass] [dict get $with worst label]
} -result {1 1 {A/rise/switching/B=1 at slew 0.1}}

test checks-points-no-fields {a comparison without its point fields is not written} -body {
    points_round_trip {{p 10.0 10.3 9 11}} 0.05 0.1
} -returnCodes error -match glob -result {*p carries no point to write}

test checks-points-no-library {a missing library digest is not written} -body {
    tecapa::direct::write_points [file join [tcltest::temporaryDirectory] none.csv] none $compared 0.05 0.1
} -returnCodes error -match glob -result {*'none' is not the sha256 of a library}

test checks-points-missing {a missing points file fails and is named} -body {
    tecapa::direct::read_points [file join $here cases points_none.csv]
} -returnCodes error -match glob -result {no direct points: *points_none.csv}

foreach {name file message} {
    digest points_digest.csv {*points_digest.csv: no library digest in '# library sha256 none'}
    no-digest points_no_digest.csv {*points_no_digest.csv: no library digest in 'series,pin,*'}
    header points_header.csv {*points_header.csv: unexpected header 'series,pin,edge,side_state,slew_ns,load_pf,direct_ff,*'}
    garbled points_garbled.csv {*points_garbled.csv: garbled row 'held,A,fall,B=1,0.3,0,1,1.05'}
    nan points_nan.csv {*points_nan.csv: garbled row 'held,A,fall,B=1,0.3,0,nan,1.05,0.1'}
    allowed-zero points_allowed.csv {*points_allowed.csv: allowed error '0' is not positive in 'held,*'}
    header-only points_empty.csv {*points_empty.csv holds no points}
    transition-series points_written_transition.csv {*points_written_transition.csv: garbled row 'disable_rise_transition,TE_B,*'}
} {
    test checks-points-$name "a points file with a bad $name fails" -body {
        tecapa::direct::read_points [file join $here cases $file]
    } -returnCodes error -match glob -result $message
}

cleanupTests
file delete -force $scratch
