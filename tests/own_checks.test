package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

# pending list
test pending-good {rows with a key and a reason pass} -body {
    set result [tecapa::checks::judge_pending "# cells\ntecapa:liberty:sg13g2_a21oi_1/tt/present  not built yet\n\nrelease1:corner:ss  comes later\n"]
    list [llength [dict get $result rows]] [dict get $result refused]
} -result {2 {}}

test pending-accuracy {rows naming an accuracy check are refused} -body {
    set text [join {
        "tecapa:reference  kit median"
        "tecapa:arcs:sg13g2_inv_1/tt/cell_rise/A  delay"
        "tecapa:arcs:*/tt/*slew*  slews"
        "release1:direct-capacitance:sg13g2_inv_1  worst error"
        "release1:kit-capacitance:tt  median"
        "release1:paths:adder  playback"
        "tecapa:arcs:sg13g2_inv_1/tt/capacitance/A  capacitance only"
    } \n]
    llength [dict get [tecapa::checks::judge_pending $text] refused]
} -result 6

test pending-no-reason {a row without a reason fails} -body {
    tecapa::checks::judge_pending "release1:corner:ss"
} -returnCodes error -match glob -result {*has no reason*}

test pending-garbled-key {a key without a check fails} -body {
    tecapa::checks::judge_pending "release1::ss  reason"
} -returnCodes error -match glob -result {*garbled key*}

# ac-capacitance
test ac-worst-last {the worst held value is found when it comes last} -body {
    lindex [tecapa::checks::judge_ac 2.0 {{0.1 2.01} {0.2 2.02} {0.3 2.2}}] 1
} -match glob -result {slew 0.3 ns*}

test ac-worst-first {and when it comes first} -body {
    lindex [tecapa::checks::judge_ac 2.0 {{0.3 2.2} {0.1 2.01} {0.2 2.02}}] 1
} -match glob -result {slew 0.3 ns*}

test ac-error {the error is relative to the AC value, in percent} -body {
    format %.3f [lindex [tecapa::checks::judge_ac 2.0 {{0.1 2.1}}] 0]
} -result 5.000

test ac-empty {no held value fails} -body {
    tecapa::checks::judge_ac 2.0 {}
} -returnCodes error -match glob -result {no held value*}

test ac-garbled {a non-numeric AC value fails} -body {
    tecapa::checks::judge_ac nan {{0.1 2.0}}
} -returnCodes error -match glob -result {*not a positive number*}

test kit-nan {a NaN from the kit or from the model fails} -body {
    list [catch {tecapa::checks::judge_kit {{A/capacitance 2.0 nan}} 25}] [catch {tecapa::checks::judge_kit {{A/capacitance nan 2.0}} 25}]
} -result {1 1}

test direct-nan {a NaN direct or model value fails} -body {
    list [catch {tecapa::checks::judge_direct {{p nan 2.0 1.0 3.0}} 0.05 0.1}] [catch {tecapa::checks::judge_direct {{p 2.0 inf 1.0 3.0}} 0.05 0.1}]
} -result {1 1}

test model-nan {a model row holding nan fails} -body {
    tecapa::capacitance::read_model [file join [file dirname [file normalize [info script]]] cases model_nan.csv]
} -returnCodes error -match glob -result {*garbled row*}

# time points of one transient
test steps-at-limit {20,000 time points pass} -body {
    tecapa::capacitance::check_steps 20000 deck
} -result {}

test steps-past-limit {20,001 time points fail} -body {
    tecapa::capacitance::check_steps 20001 deck
} -returnCodes error -match glob -result {*20001 time points, more than 20000}

cleanupTests
