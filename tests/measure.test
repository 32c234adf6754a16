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

# the charge of a run over its whole swing and its parts: 10 fF over 1.2 V split 1, 6, 2 and 1
proc split_raw {edge {whole ""}} {
    set sign [expr {$edge eq "rise" ? -1.0 : 1.0}]
    set raw [dict create]
    foreach {name share} {qpre 0.1 q 0.6 qtail 0.2 qpost 0.1} {
        dict set raw p0.$edge.$name [expr {$sign * $share * 1.2e-14}]
    }
    dict set raw p0.$edge.qall [expr {$whole eq "" ? $sign * 1.2e-14 : $whole}]
    return $raw
}

proc rounded {values} {
    lmap value $values {
        if {[string is double -strict $value]} {format %.4f $value} else {set value}
    }
}

test measure-split-rise {a rising run's charge, drawn from the source, gives positive parts in fF that add up to the whole} -body {
    rounded [tecapa::measure::charge_split [split_raw rise] p0.rise 1.2 rise run]
} -result {rise_whole 10.0000 rise_pre 1.0000 rise_inside 6.0000 rise_tail 2.0000 rise_post 1.0000}

test measure-split-fall {and so does a falling run's, pushed into the source} -body {
    rounded [tecapa::measure::charge_split [split_raw fall] p0.fall 1.2 fall run]
} -result {fall_whole 10.0000 fall_pre 1.0000 fall_inside 6.0000 fall_tail 2.0000 fall_post 1.0000}

test measure-split-inside {parts 0.09 % away from the whole run pass, on either side} -body {
    list [llength [tecapa::measure::charge_split [split_raw rise -1.20108e-14] p0.rise 1.2 rise run]] \
        [llength [tecapa::measure::charge_split [split_raw rise -1.19892e-14] p0.rise 1.2 rise run]]
} -result {10 10}

test measure-split-past-above {a whole run 0.11 % above its parts fails} -body {
    tecapa::measure::charge_split [split_raw rise -1.20132e-14] p0.rise 1.2 rise run
} -returnCodes error -match glob -result {run: the parts of the charge add up to -1.2e-14 C, the whole run gives -1.20132e-14 C, more than 0.1 % apart}

test measure-split-past-below {and so does one 0.11 % below them} -body {
    tecapa::measure::charge_split [split_raw fall 1.19868e-14] p0.fall 1.2 fall run
} -returnCodes error -match glob -result {run: the parts of the charge add up to 1.2e-14 C, the whole run gives 1.19868e-14 C*}

test measure-split-nan {a part that is no number fails} -body {
    set raw [split_raw rise]
    dict set raw p0.rise.qtail nan
    tecapa::measure::charge_split $raw p0.rise 1.2 rise run
} -returnCodes error -match glob -result {run: qtail is 'nan', not a number}

test measure-split-missing {a missing part fails} -body {
    set raw [split_raw rise]
    dict unset raw p0.rise.qpost
    tecapa::measure::charge_split $raw p0.rise 1.2 rise run
} -returnCodes error -match glob -result {*p0.rise.qpost*}

test measure-split-names {switching, quiet and disabled decks print the split, held decks do not} -body {
    lmap kind {switching quiet disabled held stage_held} {
        expr {"p0.rise.qall" in [tecapa::measure::names [dict create kind $kind edges {rise fall} edge rise] 1]}
    }
} -result {1 1 1 0 0}

cleanupTests
