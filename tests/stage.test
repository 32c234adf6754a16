package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

tecapa::kit::use ihp-sg13g2

proc netlist {cell} {
    return [dict get [tecapa::kit::subckt $cell] text]
}

proc pin_outputs {cell} {
    set result {}
    foreach pin [dict get [tecapa::kit::cell $cell] inputs] {
        lappend result $pin [tecapa::stage::outputs [netlist $cell] $pin]
    }
    return $result
}

proc picked {levels nets} {
    return [lmap net $nets {expr {[dict exists $levels $net] ? [dict get $levels $net] : "-"}}]
}

# one pull-up against one pull-down, with independent gates
set fight {.subckt fight Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XN0 Y B VSS VSS sg13_lv_nmos w=1u l=130n
.ends}

# devices
test stage-devices-inverter {the two transistors of sg13g2_inv_1} -body {
    tecapa::stage::devices [netlist sg13g2_inv_1]
} -result {{name XN0 drain Y gate A source VSS type n} {name XP0 drain Y gate A source VDD type p}}

test stage-devices-continued {continuation lines join, M devices count, other lines don't} -body {
    tecapa::stage::devices ".subckt cont Y A VDD VSS\n* pull-down\nXN0 Y A\n+ VSS VSS\n+ sg13_lv_nmos w=1u\nMP0 Y A VDD VDD pmos w=1u\n.ends"
} -result {{name XN0 drain Y gate A source VSS type n} {name MP0 drain Y gate A source VDD type p}}

test stage-devices-short-line {a device line with too few words fails and is named} -body {
    tecapa::stage::devices ".subckt bad Y A VDD VSS\nXN0 Y A VSS\n.ends"
} -returnCodes error -match glob -result {device line 'XN0 Y A VSS' has 4 words, too few*}

test stage-devices-no-mos {a device that is no nmos or pmos fails and is named} -body {
    tecapa::stage::devices ".subckt bad Y A VDD VSS\nXR0 Y A VSS VSS rppd w=1u\n.ends"
} -returnCodes error -match glob -result {device line 'XR0 Y A VSS VSS rppd w=1u' is no transistor: model 'rppd'*}

test stage-devices-none {a subcircuit without transistors fails} -body {
    tecapa::stage::devices ".subckt empty Y A VDD VSS\n.ends"
} -returnCodes error -result {subcircuit empty holds no transistor}

# stage outputs
test stage-outputs-inv {sg13g2_inv_1: A drives Y} -body {
    pin_outputs sg13g2_inv_1
} -result {A Y}

test stage-outputs-nand2 {sg13g2_nand2_2: both pins drive Y} -body {
    pin_outputs sg13g2_nand2_2
} -result {A Y B Y}

test stage-outputs-a21oi {sg13g2_a21oi_1: all pins drive Y} -body {
    pin_outputs sg13g2_a21oi_1
} -result {A1 Y A2 Y B1 Y}

test stage-outputs-mux2 {sg13g2_mux2_1: data pins drive net6, S drives Sb and net6} -body {
    pin_outputs sg13g2_mux2_1
} -result {A0 net6 A1 net6 S {Sb net6}}

test stage-outputs-xor2 {sg13g2_xor2_1: both pins drive X and net1} -body {
    pin_outputs sg13g2_xor2_1
} -result {A {X net1} B {X net1}}

test stage-outputs-ebufn {sg13g2_ebufn_2: A drives net1, TE_B drives Z and net3} -body {
    pin_outputs sg13g2_ebufn_2
} -result {A net1 TE_B {Z net3}}

test stage-outputs-no-gate {a pin that gates nothing fails and is named} -body {
    tecapa::stage::outputs [netlist sg13g2_inv_1] Y
} -returnCodes error -result {pin Y gates no transistor of subcircuit sg13g2_inv_1}

# levels
test stage-levels-mux2 {sg13g2_mux2_1 with S=0 passes A0} -body {
    picked [tecapa::stage::levels [netlist sg13g2_mux2_1] {S 0 A0 1 A1 0}] {net6 X Sb}
} -result {0 1 1}

test stage-levels-mux2-select {sg13g2_mux2_1 with S=1 passes A1} -body {
    picked [tecapa::stage::levels [netlist sg13g2_mux2_1] {S 1 A0 1 A1 0}] {net6 X Sb}
} -result {1 0 0}

test stage-levels-xor2 {sg13g2_xor2_1 over its truth table} -body {
    set result {}
    foreach {a b} {0 0 0 1 1 0 1 1} {
        lappend result [picked [tecapa::stage::levels [netlist sg13g2_xor2_1] [list A $a B $b]] {X net1}]
    }
    set result
} -result {{0 1} {1 0} {1 0} {0 0}}

test stage-levels-ebufn-off {sg13g2_ebufn_2 with TE_B=1 leaves Z floating} -body {
    picked [tecapa::stage::levels [netlist sg13g2_ebufn_2] {A 1 TE_B 1}] {Z net1 net3}
} -result {- 0 0}

test stage-levels-ebufn-on {sg13g2_ebufn_2 with TE_B=0 drives A onto Z} -body {
    list [picked [tecapa::stage::levels [netlist sg13g2_ebufn_2] {A 1 TE_B 0}] {Z net3}] \
        [picked [tecapa::stage::levels [netlist sg13g2_ebufn_2] {A 0 TE_B 0}] {Z net3}]
} -result {{1 1} {0 1}}

test stage-levels-nand2 {sg13g2_nand2_2 with A=1 B=0: every settled net} -body {
    tecapa::stage::levels [netlist sg13g2_nand2_2] {A 1 B 0}
} -result {A 1 B 0 VDD 1 VSS 0 Y 1 net1 1}

test stage-levels-short {both halves on fails, naming the net and the inputs} -body {
    tecapa::stage::levels $fight {A 0 B 1}
} -returnCodes error -result {short on Y of subcircuit fight with A=0 B=1: reached from VDD and VSS}

test stage-levels-unknown-input {an assignment naming no net fails and names it} -body {
    tecapa::stage::levels [netlist sg13g2_inv_1] {A 1 C 0}
} -returnCodes error -result {assignment names 'C', which is no net of subcircuit sg13g2_inv_1}

test stage-levels-supply {an assignment of a supply fails} -body {
    tecapa::stage::levels [netlist sg13g2_inv_1] {VDD 0}
} -returnCodes error -match glob -result {assignment sets supply VDD*}

test stage-levels-bad-level {a level other than 0 or 1 fails} -body {
    tecapa::stage::levels [netlist sg13g2_inv_1] {A x}
} -returnCodes error -match glob -result {assignment gives A the level 'x'*}

# inner nets brought out
test stage-brought-out-mux2 {net6 of sg13g2_mux2_1 becomes the last port, the rest is kept} -body {
    set subckt [tecapa::kit::subckt sg13g2_mux2_1]
    set lines [split [tecapa::stage::brought_out $subckt net6 sg13g2_mux2_1_stage] \n]
    set original [split [dict get $subckt text] \n]
    list [lindex $lines 0] [expr {[lrange $lines 1 end] eq [lrange $original 1 end]}]
} -result {{.subckt sg13g2_mux2_1_stage X A0 A1 S VDD VSS net6} 1}

test stage-brought-out-order {nets go on in the given order, a named .ends follows the name} -body {
    set subckt [dict create ports {Y A VDD VSS} \
        text ".subckt pair Y A VDD VSS\nXP0 Y A mid VDD sg13_lv_pmos\nXN0 mid A VSS VSS sg13_lv_nmos\nXN1 Y A mid VSS sg13_lv_nmos\n.ends pair"]
    tecapa::stage::brought_out $subckt {mid} pair_stage
} -result ".subckt pair_stage Y A VDD VSS mid\nXP0 Y A mid VDD sg13_lv_pmos\nXN0 mid A VSS VSS sg13_lv_nmos\nXN1 Y A mid VSS sg13_lv_nmos\n.ends pair_stage"

test stage-brought-out-two {two inner nets of sg13g2_ebufn_2 in the given order} -body {
    lindex [split [tecapa::stage::brought_out [tecapa::kit::subckt sg13g2_ebufn_2] {net3 net1} ebufn_stage] \n] 0
} -result {.subckt ebufn_stage Z A TE_B VDD VSS net3 net1}

test stage-brought-out-missing {a net that is not in the netlist fails and is named} -body {
    tecapa::stage::brought_out [tecapa::kit::subckt sg13g2_mux2_1] net9 sg13g2_mux2_1_stage
} -returnCodes error -result {subcircuit sg13g2_mux2_1 has no net net9}

test stage-brought-out-port {a net that already is a port fails and is named} -body {
    tecapa::stage::brought_out [tecapa::kit::subckt sg13g2_mux2_1] {net6 X} sg13g2_mux2_1_stage
} -returnCodes error -result {X is already a port of subcircuit sg13g2_mux2_1}

cleanupTests
