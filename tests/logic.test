package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

set nand [tecapa::kit::cell sg13g2_nand2_2]

test logic-nand-function {the kit's function of sg13g2_nand2_2} -body {
    list [dict get $nand function] [dict get $nand inputs]
} -result {!(A&B) {A B}}

test logic-nand-a {A switches the output with B at 1, B at 0 holds it high} -body {
    tecapa::logic::side_states [dict get $nand function] [dict get $nand inputs] A
} -result {sensitizing {{state {B 1} sense negative_unate}} quiet {{state {B 0} level 1}}}

test logic-nand-b {B switches the output with A at 1, A at 0 holds it high} -body {
    tecapa::logic::side_states [dict get $nand function] [dict get $nand inputs] B
} -result {sensitizing {{state {A 1} sense negative_unate}} quiet {{state {A 0} level 1}}}

test logic-labels {side state as label and as condition} -body {
    list [tecapa::logic::state_label {B 1}] [tecapa::logic::state_when {A 0 B 1}] [tecapa::logic::state_label {}]
} -result {B1 !A&B none}

test logic-unknown-input {a function naming an unknown input fails and names it} -body {
    tecapa::logic::side_states "!(A&C)" {A B} A
} -returnCodes error -match glob -result {*names 'C', which is no input}

test logic-unbalanced {an unbalanced parenthesis fails} -body {
    tecapa::logic::side_states "!(A&B" {A B} A
} -returnCodes error -match glob -result {function '!(A&B' can't be read*}

test logic-pin-not-input {a pin that is no input fails} -body {
    tecapa::logic::side_states "!(A&B)" {A B} C
} -returnCodes error -match glob -result {C is not an input*}

cleanupTests
