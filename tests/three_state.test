package require tcltest
set scratch [file join /tmp tecapa-three-state-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv -tmpdir $scratch
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

proc lines {dir name} {
    split [tecapa::kit::read_file [file join $dir $name]] \n
}

proc table_of {bench name} {
    foreach table [tecapa::bench::tables $bench] {
        if {[tecapa::bench::table_name $table] eq $name} {
            return $table
        }
    }
    error "[dict get $bench cell] has no table $name"
}

proc deck_of {bench name points} {
    set dir [file join $::decks [dict get $bench cell] $name]
    tecapa::deck::write_deck $bench [table_of $bench $name] $points $dir
}

set decks [tcltest::makeDirectory decks]

set ebufn [tecapa::bench::make sg13g2_ebufn_2 tt]
set mux [tecapa::bench::make sg13g2_mux2_1 tt]
set function [dict get $ebufn function]
set inputs [dict get $ebufn inputs]

# side states
test three-state-te-b {TE_B enables on its fall with A at either level and disables on its rise} -body {
    tecapa::logic::side_states $function $inputs TE_B TE_B
} -result {sensitizing {{state {A 0} sense negative_unate edges fall type three_state_enable} {state {A 1} sense negative_unate edges fall type three_state_enable}} quiet {{state {A 0} level 0 edges rise disables 1} {state {A 1} level 1 edges rise disables 1}}}

test three-state-a {A switches Z with TE_B=0 and moves nothing with TE_B=1, where Z floats} -body {
    tecapa::logic::side_states $function $inputs A TE_B
} -result {sensitizing {{state {TE_B 0} sense positive_unate edges {rise fall} type combinational}} quiet {{state {TE_B 1} level z edges {rise fall}}}}

test three-state-none {read without its three-state condition, TE_B is quiet in both states of A and A passes under both levels of TE_B} -body {
    list [tecapa::logic::side_states $function $inputs TE_B] \
        [llength [dict get [tecapa::logic::side_states $function $inputs A] sensitizing]]
} -result {{sensitizing {} quiet {{state {A 0} level 0 edges {rise fall}} {state {A 1} level 1 edges {rise fall}}}} 2}

test three-state-moves-and-enables {a pin that both enables the output and moves its level fails} -body {
    tecapa::logic::side_states A {A TE_B} A A
} -returnCodes error -result {A both enables the output and moves its level in 'A'}

test three-state-disabled-states {Z is off in both states of A with TE_B=1} -body {
    tecapa::logic::disabled_states TE_B $inputs
} -result {{A 0 TE_B 1} {A 1 TE_B 1}}

test three-state-disabled-states-two {a three-state condition over two pins turns the output off where either is high} -body {
    tecapa::logic::disabled_states "E1|E2" {A E1 E2}
} -result {{A 0 E1 0 E2 1} {A 0 E1 1 E2 0} {A 0 E1 1 E2 1} {A 1 E1 0 E2 1} {A 1 E1 1 E2 0} {A 1 E1 1 E2 1}}

test three-state-disabled-states-garbled {a garbled three-state condition fails} -body {
    tecapa::logic::disabled_states "TE_B&(A" $inputs
} -returnCodes error -match glob -result {function 'TE_B&(A' can't be read*}

# arcs
test three-state-arcs {A under !TE_B, one enable arc of TE_B whose rise comes from A=1 and fall from A=0, and one disable arc whose rise (0 to Z) comes from A=0 and fall (1 to Z) from A=1, both on the rising edge} -body {
    lmap arc [tecapa::timing::arcs $function $inputs TE_B] {
        list [dict get $arc pin] [dict get $arc label] [dict get $arc type] [dict get $arc sense] \
            [dict get $arc when] [dict get $arc sdf_cond] [lsort -stride 2 [dict get $arc sources]]
    }
} -result {{A TE_B=0 combinational positive_unate !TE_B {TE_B == 1'b0} {fall {TE_B=0 fall} rise {TE_B=0 rise}}} {TE_B enable three_state_enable negative_unate {} {} {fall {A=0 fall} rise {A=1 fall}}} {TE_B disable three_state_disable positive_unate {} {} {fall {A=1 rise} rise {A=0 rise}}}}

# tables
test three-state-tables {the tables of sg13g2_ebufn_2} -body {
    lmap table [tecapa::bench::tables $ebufn] {
        list [tecapa::bench::table_name $table] [tecapa::bench::group $table] [tecapa::bench::edges $table]
    }
} -result {{switching_A_TE_B=0 A_TE_B=0 {rise fall}} {held_A_TE_B=0_rise A_TE_B=0 rise} {stage_held_A_TE_B=0_rise A_TE_B=0 rise} {held_A_TE_B=0_fall A_TE_B=0 fall} {stage_held_A_TE_B=0_fall A_TE_B=0 fall} {quiet_A_TE_B=1 quiet_A_TE_B=1 {rise fall}} {switching_TE_B_A=0 TE_B_A=0 fall} {held_TE_B_A=0_fall TE_B_A=0 fall} {stage_held_TE_B_A=0_fall TE_B_A=0 fall} {switching_TE_B_A=1 TE_B_A=1 fall} {held_TE_B_A=1_fall TE_B_A=1 fall} {stage_held_TE_B_A=1_fall TE_B_A=1 fall} {quiet_TE_B_A=0 quiet_TE_B_A=0 rise} {quiet_TE_B_A=1 quiet_TE_B_A=1 rise} {disable_TE_B_A=0 disable_TE_B_A=0 rise} {disable_TE_B_A=1 disable_TE_B_A=1 rise} {disabled_Z_A=0.TE_B=1 disabled_Z_A=0.TE_B=1 {rise fall}} {disabled_Z_A=1.TE_B=1 disabled_Z_A=1.TE_B=1 {rise fall}}}

test three-state-undriven {Z floats with TE_B=1, is left undriven by the disabling rise, and is driven otherwise} -body {
    lmap name {quiet_A_TE_B=1 quiet_TE_B_A=1 switching_TE_B_A=1 disabled_Z_A=0.TE_B=1} {
        set table [table_of $ebufn $name]
        list [tecapa::bench::floating $table] [tecapa::bench::undriven_after $table] [tecapa::bench::enables $table]
    }
} -result {{1 1 0} {0 1 0} {0 0 1} {0 0 0}}

test three-state-output-levels {Z before and after each edge: the other rail on enabling, VSS when floating, the pin when disabled} -body {
    lmap name {switching_TE_B_A=1 switching_TE_B_A=0 quiet_A_TE_B=1 quiet_TE_B_A=1 disabled_Z_A=1.TE_B=1} {
        set table [table_of $ebufn $name]
        lmap edge [tecapa::bench::edges $table] {
            list $edge [tecapa::bench::output_before $ebufn $table $edge] [tecapa::bench::output_after $ebufn $table $edge]
        }
    }
} -result {{{fall 0 1}} {{fall 1 0}} {{rise 0 1} {fall 0 0}} {{rise 1 1}} {{rise 0 1} {fall 1 0}}}

# forced nets
test three-state-holds-enabling {the held enabling edge forces Z at the rail opposite A} -body {
    list [tecapa::bench::holds $ebufn [table_of $ebufn held_TE_B_A=1_fall] fall] \
        [tecapa::bench::holds $ebufn [table_of $ebufn held_TE_B_A=0_fall] fall]
} -result {{{Z 0}} {{Z 1}}}

test three-state-holds-stage-enabling {the stage-held enabling edge forces Z opposite A and net3 at its level before the edge} -body {
    list [tecapa::bench::holds $ebufn [table_of $ebufn stage_held_TE_B_A=1_fall] fall] \
        [tecapa::bench::holds $ebufn [table_of $ebufn stage_held_TE_B_A=0_fall] fall]
} -result {{{Z 0} {net3 0}} {{Z 1} {net3 0}}}

test three-state-holds-mux2 {A0 of sg13g2_mux2_1 forces net6 at its switch-level value before the edge, both edges} -body {
    list [tecapa::bench::holds $mux [table_of $mux stage_held_A0_A1=0.S=0_rise] rise] \
        [tecapa::bench::holds $mux [table_of $mux stage_held_A0_A1=0.S=0_fall] fall] \
        [dict get [tecapa::stage::levels [dict get $mux netlist] {A0 0 A1 0 S 0}] net6] \
        [dict get [tecapa::stage::levels [dict get $mux netlist] {A0 1 A1 0 S 0}] net6]
} -result {{{net6 1}} {{net6 0}} 1 0}

test three-state-holds-floating-stage {a stage net that floats before the edge fails and is named} -body {
    set table [dict create kind stage_held pin A state {TE_B 1} edge rise enable 0 stages {net9}]
    tecapa::bench::holds $ebufn $table rise
} -returnCodes error -result {sg13g2_ebufn_2: stage net net9 floats with TE_B=1.A=0}

# decks
test three-state-deck-disabled {the disabled deck holds TE_B high, drives Z with the ramp and loads Z with nothing} -body {
    set dir [deck_of $ebufn disabled_Z_A=0.TE_B=1 {{0.174 0}}]
    set deck [lines $dir deck.sp]
    list [lsearch -all -inline -regexp $deck {^v(side|in)}] [lsearch -inline -regexp $deck {^xdut }] \
        [lsearch -all -inline -regexp -nocase $deck {^c\S*\s}] [llength [lsearch -all -regexp $deck {^\.ic }]]
} -result {{{vin Z 0 pwl(0 0 1 0)} {vside_A A 0 0} {vside_TE_B TE_B 0 1.2}} {xdut Z A TE_B VDD VSS sg13g2_ebufn_2} {} 0}

test three-state-deck-disabled-edges {the disabled deck measures Z at both edges of every point} -body {
    set dir [deck_of $ebufn disabled_Z_A=1.TE_B=1 {{0.174 0} {1.263 0}}]
    lsearch -all -inline -regexp [lines $dir deck.sp] {^echo ".*\.q = }
} -result {{echo "p0.rise.q = $&q"} {echo "p0.fall.q = $&q"} {echo "p1.rise.q = $&q"} {echo "p1.fall.q = $&q"}}

test three-state-deck-enabling {the enabling deck sets Z at the rail opposite A, for both levels of A} -body {
    lmap name {switching_TE_B_A=1 switching_TE_B_A=0} {
        set deck [lines [deck_of $ebufn $name {{0.174 0.0234}}] deck.sp]
        list [lsearch -inline -regexp $deck {^vside_}] [lsearch -all -inline -regexp $deck {^\.ic }] \
            [lsearch -inline -regexp $deck {^vin }]
    }
} -result {{{vside_A A 0 1.2} {{.ic v(Z)=0}} {vin TE_B 0 pwl(0 0 1 0)}} {{vside_A A 0 0} {{.ic v(Z)=1.2}} {vin TE_B 0 pwl(0 0 1 0)}}}

test three-state-deck-floating {the floating quiet deck starts Z at VSS, the driven decks set no node} -body {
    lmap name {quiet_A_TE_B=1 quiet_TE_B_A=1 switching_A_TE_B=0} {
        lsearch -all -inline -regexp [lines [deck_of $ebufn $name {{0.174 0.0054993}}] deck.sp] {^\.ic }
    }
} -result {{{.ic v(Z)=0}} {} {}}

test three-state-deck-stage-held {the stage-held deck of mux2 A0 forces net6 through a renamed copy of the cell, both edges} -body {
    set result {}
    foreach name {stage_held_A0_A1=0.S=0_rise stage_held_A0_A1=0.S=0_fall} {
        set deck [lines [deck_of $mux $name {{0.174 0}}] deck.sp]
        lappend result [lsearch -inline -regexp $deck {^xdut }] [lsearch -all -inline -regexp $deck {^vhold}]
    }
    set result
} -result {{xdut X A0 A1 S VDD VSS hold_net6 sg13g2_mux2_1_stage} {{vhold_net6 hold_net6 0 1.2}} {xdut X A0 A1 S VDD VSS hold_net6 sg13g2_mux2_1_stage} {{vhold_net6 hold_net6 0 0}}}

test three-state-deck-stage-cell {the cell of the stage-held deck is the renamed subcircuit with net6 as its last port} -body {
    set cell [lines [deck_of $mux stage_held_A0_A1=0.S=0_rise {{0.174 0}}] cell.sp]
    list [lsearch -all -inline -regexp -nocase $cell {^\.subckt}] [llength [lsearch -all -regexp -nocase $cell {^\.ends}]] \
        [llength [lsearch -all -regexp $cell {^X}]] [llength [lsearch -all -regexp [split [dict get $mux netlist] \n] {^X}]]
} -result {{{.subckt sg13g2_mux2_1_stage X A0 A1 S VDD VSS net6}} 1 12 12}

test three-state-deck-held {the plain held deck of mux2 A0 forces X and keeps the kit's cell} -body {
    set deck [lines [deck_of $mux held_A0_A1=0.S=0_rise {{0.174 0}}] deck.sp]
    list [lsearch -inline -regexp $deck {^xdut }] [lsearch -all -inline -regexp $deck {^vhold}]
} -result {{xdut X A0 A1 S VDD VSS sg13g2_mux2_1} {{vhold_X X 0 0}}}

# kit comparison
test three-state-kit-triples {the written Z is compared with the kit's Z} -body {
    set build [tcltest::makeDirectory build]
    set figures [dict create]
    foreach pin {A TE_B Z} base {2.6 6.4 5.9} {
        dict set figures $pin [dict create rise $base fall $base capacitance $base \
            rise_range [list $base $base] fall_range [list $base $base]]
    }
    tecapa::liberty::write sg13g2_ebufn_2 tt $figures {} [tecapa::layout::path $build lib tt sg13g2_ebufn_2] "tests/three_state.test"
    lmap triple [tecapa::kitcap::triples $build tt sg13g2_ebufn_2] {
        list [lindex $triple 0] [format %.4f [lindex $triple 1]] [format %.4f [lindex $triple 2]]
    }
} -result {{sg13g2_ebufn_2/A/capacitance 2.6000 2.6169} {sg13g2_ebufn_2/A/rise_capacitance 2.6000 2.6555} {sg13g2_ebufn_2/A/fall_capacitance 2.6000 2.5784} {sg13g2_ebufn_2/TE_B/capacitance 6.4000 6.3808} {sg13g2_ebufn_2/TE_B/rise_capacitance 6.4000 6.5801} {sg13g2_ebufn_2/TE_B/fall_capacitance 6.4000 6.1814} {sg13g2_ebufn_2/Z/capacitance 5.9000 5.9514} {sg13g2_ebufn_2/Z/rise_capacitance 5.9000 4.4993} {sg13g2_ebufn_2/Z/fall_capacitance 5.9000 7.4036}}

cleanupTests
file delete -force $scratch
