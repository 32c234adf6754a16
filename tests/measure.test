package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

set good {Circuit: tecapa held bench
No. of Data Rows : 808
q2                  =  -1.98463e-15 from=  2.03300e-09 to=  2.20700e-09
p0.q2 = -1.98463E-15
p0.q3 = 2.14701E-15
p1.q2 = 7
ngspice-45 done
}

test measure-good {every expected name once, numeric} -body {
    tecapa::measure::parse $good {p0.q2 p0.q3} good.log
} -result {p0.q2 -1.98463E-15 p0.q3 2.14701E-15}

test measure-failed-error {an ngspice error line fails} -body {
    tecapa::measure::parse "Error: measure q2 failed\n$good" {p0.q2 p0.q3} failed.log
} -returnCodes error -match glob -result {failed.log: ngspice reports 'Error: measure q2 failed'}

test measure-failed-word {a measure that ngspice reports as failed fails} -body {
    tecapa::measure::parse " meas tran q2 integ i(vin) from=2.033e-09 to=2.207e-09 failed!\n$good" {p0.q2} word.log
} -returnCodes error -match glob -result {*failed!'}

test measure-out-of-interval {a measure out of its interval fails} -body {
    tecapa::measure::parse " meas tran mid2 when v(y)=0.6 td=1.975e-09 cross=1 out of interval\n$good" {p0.q2} interval.log
} -returnCodes error -match glob -result {*out of interval*}

test measure-missing {an expected name that is not printed fails and is named} -body {
    tecapa::measure::parse $good {p0.q2 p0.q3 p0.q4} missing.log
} -returnCodes error -match glob -result {missing.log: no result for p0.q4}

test measure-not-number {a value that is no number fails} -body {
    tecapa::measure::parse "p0.q2 = q2\np0.q3 = 1e-15\n" {p0.q2 p0.q3} word.log
} -returnCodes error -match glob -result {word.log: p0.q2 is 'q2', not a number}

test measure-empty {an empty value fails} -body {
    tecapa::measure::parse "p0.q2 = \np0.q3 = 1e-15\n" {p0.q2 p0.q3} empty.log
} -returnCodes error -match glob -result {*p0.q2*not a number}

test measure-nan {nan fails} -body {
    tecapa::measure::parse "p0.q2 = nan\np0.q3 = 1e-15\n" {p0.q2 p0.q3} nan.log
} -returnCodes error -match glob -result {*p0.q2*not a number}

test measure-twice {a name printed twice fails} -body {
    tecapa::measure::parse "$good\np0.q3 = 2.2E-15\n" {p0.q2 p0.q3} twice.log
} -returnCodes error -match glob -result {twice.log: p0.q3 is printed twice}

# ngspice refuses an alter of about a thousand words, goes on with the old source and exits 0
test measure-alter-refused {a refused alter fails the run} -body {
    tecapa::measure::parse "alter: too many args.\n$good" {p0.q2 p0.q3} alter.log
} -returnCodes error -match glob -result {*too many args*}

test measure-no-file {a missing log fails} -body {
    tecapa::measure::read_results [file join [file dirname [info script]] cases no_run ngspice.log] {p0.q2}
} -returnCodes error -match glob -result {no ngspice output: *ngspice.log}

# settled output before and after an edge
test measure-rail-low-inside {0.0119 V above the low rail passes at 1.2 V} -body {
    tecapa::measure::check_rail 0.0119 0 1.2 "before the edge" deck
} -result {}

test measure-rail-low-past {0.0121 V above the low rail fails} -body {
    tecapa::measure::check_rail 0.0121 0 1.2 "before the edge" deck
} -returnCodes error -match glob -result {deck: output before the edge is 0.0121 V, not within 1 % of its rail at 0 V}

test measure-rail-high-inside {1.1881 V passes below the high rail} -body {
    tecapa::measure::check_rail 1.1881 1 1.2 "at the end" deck
} -result {}

test measure-rail-high-past {1.1879 V fails below the high rail} -body {
    tecapa::measure::check_rail 1.1879 1 1.2 "at the end" deck
} -returnCodes error -match glob -result {*1.188 V, not within 1 % of its rail at 1.2 V}

test measure-rail-garbled {a level that is no number fails} -body {
    tecapa::measure::check_rail nan 1 1.2 "at the end" deck
} -returnCodes error -match glob -result {deck: can't judge the output at the end*}

test measure-interrupted {a transient broken off at its step limit fails} -body {
    tecapa::measure::parse "1 : condition met: stop  after 20000\ndoAnalyses: pause requested\ntran simulation interrupted\n$good" {p0.q2 p0.q3} stop.log
} -returnCodes error -match glob -result {stop.log: ngspice reports 'tran simulation interrupted'}

cleanupTests
