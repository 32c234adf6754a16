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
} -result {sensitizing {{state {B 1} sense negative_unate edges {rise fall} type combinational}} quiet {{state {B 0} level 1 edges {rise fall}}}}

test logic-nand-b {B switches the output with A at 1, A at 0 holds it high} -body {
    tecapa::logic::side_states [dict get $nand function] [dict get $nand inputs] B
} -result {sensitizing {{state {A 1} sense negative_unate edges {rise fall} type combinational}} quiet {{state {A 0} level 1 edges {rise fall}}}}

test logic-labels {side state as label and as condition} -body {
    list [tecapa::logic::state_label {B 1}] [tecapa::logic::state_when {A 0 B 1}] [tecapa::logic::state_label {}]
} -result {B=1 !A&B none}

test logic-labels-parts {a state of several pins joins its parts with dots, in the order of the state} -body {
    list [tecapa::logic::state_label {A1 0 A2 1}] [tecapa::logic::state_label {TE_B 1}] \
        [tecapa::logic::state_label {A2 1 A1 0}]
} -result {A1=0.A2=1 TE_B=1 A2=1.A1=0}

test logic-label-state {a label reads back as the state it came from} -body {
    set result {}
    foreach state {{} {B 1} {A1 0 A2 1} {A 0 TE_B 1}} {
        lappend result [expr {[tecapa::logic::label_state [tecapa::logic::state_label $state]] eq $state}]
    }
    list [tecapa::logic::label_state A0=1.A1=0] [tecapa::logic::label_state none] $result
} -result {{A0 1 A1 0} {} {1 1 1 1}}

foreach {name label} {
    old A1
    level A=2
    twice A=1.A=0
    empty {}
    empty-part A=1..B=0
    trailing-dot B=1.
    no-name =1
} {
    test logic-label-garbled-$name "the garbled label '$label' fails" -body {
        tecapa::logic::label_state $label
    } -returnCodes error -result "garbled side state '$label'"
}

test logic-states {every assignment, the first name most significant} -body {
    tecapa::logic::states {A0 A1}
} -result {{A0 0 A1 0} {A0 0 A1 1} {A0 1 A1 0} {A0 1 A1 1}}

test logic-states-none {no names give the one empty assignment} -body {
    tecapa::logic::states {}
} -result {{}}

# the release cells from the kit
proc kit_states {cell pin} {
    set info [tecapa::kit::cell $cell]
    set three_state [expr {[dict exists $info three_state] ? [dict get $info three_state] : ""}]
    tecapa::logic::side_states [dict get $info function] [dict get $info inputs] $pin $three_state
}

proc labelled {entries keys} {
    lmap entry $entries {
        concat [list [tecapa::logic::state_label [dict get $entry state]]] [lmap key $keys {dict get $entry $key}]
    }
}

test logic-xor2-a {sg13g2_xor2_1 A: B=0 passes it, B=1 inverts it, no state holds the output} -body {
    set states [kit_states sg13g2_xor2_1 A]
    list [labelled [dict get $states sensitizing] {sense edges type}] [dict get $states quiet]
} -result {{{B=0 positive_unate {rise fall} combinational} {B=1 negative_unate {rise fall} combinational}} {}}

test logic-xor2-b {sg13g2_xor2_1 B: A=0 passes it, A=1 inverts it} -body {
    set states [kit_states sg13g2_xor2_1 B]
    list [labelled [dict get $states sensitizing] {sense edges type}] [dict get $states quiet]
} -result {{{A=0 positive_unate {rise fall} combinational} {A=1 negative_unate {rise fall} combinational}} {}}

test logic-mux2-s {sg13g2_mux2_1 S: unequal data switch the output, equal data hold it at their level} -body {
    set states [kit_states sg13g2_mux2_1 S]
    list [labelled [dict get $states sensitizing] {sense edges type}] [labelled [dict get $states quiet] {level edges}]
} -result {{{A0=0.A1=1 positive_unate {rise fall} combinational} {A0=1.A1=0 negative_unate {rise fall} combinational}} {{A0=0.A1=0 0 {rise fall}} {A0=1.A1=1 1 {rise fall}}}}

test logic-a21oi-b1 {sg13g2_a21oi_1 B1: three states with A1&A2 low switch the output, A1=1.A2=1 holds it low} -body {
    set states [kit_states sg13g2_a21oi_1 B1]
    list [labelled [dict get $states sensitizing] {sense type}] [labelled [dict get $states quiet] level]
} -result {{{A1=0.A2=0 negative_unate combinational} {A1=0.A2=1 negative_unate combinational} {A1=1.A2=0 negative_unate combinational}} {{A1=1.A2=1 0}}}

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
