package require tcltest
set scratch [file join /tmp tecapa-timing-[pid]-[clock clicks]]
file mkdir [file join $scratch tcltest] [file join $scratch work]
tcltest::configure {*}$argv -tmpdir [file join $scratch tcltest]
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa

proc case {name} {
    tecapa::kit::read_file [file join $::root tests cases $name]
}

proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * abs($e) + 1e-21} {return 0}
    }
    return 1
}
tcltest::customMatch close close_to

# arcs and conditions
test timing-arcs-nand2 {sg13g2_nand2_2: one negative-unate arc per pin, each with its when and sdf_cond} -body {
    lmap arc [tecapa::timing::arcs "!(A&B)" {A B}] {
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc when] [dict get $arc sdf_cond]
    }
} -result {{A negative_unate B {B == 1'b1}} {B negative_unate A {A == 1'b1}}}

test timing-arcs-inv {sg13g2_inv_1: one arc with no condition} -body {
    lmap arc [tecapa::timing::arcs "!A" {A}] {
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc when] [dict get $arc sdf_cond]
    }
} -result {{A negative_unate {} {}}}

test timing-arcs-xor {an exclusive or: each pin has a positive and a negative arc, each under its state} -body {
    lmap arc [tecapa::timing::arcs "A^B" {A B}] {
        list [dict get $arc pin] [dict get $arc sense] [dict get $arc when]
    }
} -result {{A positive_unate !B} {A negative_unate B} {B positive_unate !A} {B negative_unate A}}

proc kit_arcs {cell} {
    set info [tecapa::kit::cell $cell]
    set three_state [expr {[dict exists $info three_state] ? [dict get $info three_state] : ""}]
    tecapa::timing::arcs [dict get $info function] [dict get $info inputs] $three_state
}

test timing-arcs-xor2 {sg13g2_xor2_1: each pin is positive unate with the other at 0, negative with it at 1} -body {
    lmap arc [kit_arcs sg13g2_xor2_1] {
        list [dict get $arc pin] [dict get $arc label] [dict get $arc type] [dict get $arc sense] [dict get $arc sources]
    }
} -result {{A B=0 combinational positive_unate {rise {B=0 rise} fall {B=0 fall}}} {A B=1 combinational negative_unate {rise {B=1 fall} fall {B=1 rise}}} {B A=0 combinational positive_unate {rise {A=0 rise} fall {A=0 fall}}} {B A=1 combinational negative_unate {rise {A=1 fall} fall {A=1 rise}}}}

test timing-arcs-mux2-s {sg13g2_mux2_1 S: one arc per unequal data pair, none for the equal ones} -body {
    lmap arc [kit_arcs sg13g2_mux2_1] {
        if {[dict get $arc pin] ne "S"} continue
        list [dict get $arc label] [dict get $arc sense] [dict get $arc when] [dict get $arc sdf_cond]
    }
} -result {{A0=0.A1=1 positive_unate !A0&A1 {A0 == 1'b0 && A1 == 1'b1}} {A0=1.A1=0 negative_unate A0&!A1 {A0 == 1'b1 && A1 == 1'b0}}}

test timing-arcs-a21oi-b1 {sg13g2_a21oi_1 B1: one negative arc for each of its three sensitizing states} -body {
    lmap arc [kit_arcs sg13g2_a21oi_1] {
        if {[dict get $arc pin] ne "B1"} continue
        list [dict get $arc label] [dict get $arc sense] [dict get $arc when]
    }
} -result {{A1=0.A2=0 negative_unate !A1&!A2} {A1=0.A2=1 negative_unate !A1&A2} {A1=1.A2=0 negative_unate A1&!A2}}

test timing-input-edge {the input edge behind each output edge, for both senses} -body {
    list [tecapa::timing::input_edge negative_unate rise] [tecapa::timing::input_edge negative_unate fall] \
        [tecapa::timing::input_edge positive_unate rise] [tecapa::timing::input_edge positive_unate fall]
} -result {fall rise rise fall}

test timing-input-edge-non-unate {a non-unate sense has no single input edge and fails} -body {
    tecapa::timing::input_edge non_unate rise
} -returnCodes error -result {no single input edge for timing sense 'non_unate'}

# measured rows: a 2 x 3 grid of sg13g2_nand2_2, every entry different
set slews {0.0186 0.0966}
set loads {0.001 0.0468 0.078}
proc rows_text {{change {}}} {
    set lines [list [join $tecapa::timing::header ,]]
    foreach {pin state} {A B=1 B A=1} {
        set k 0
        foreach {input output} {rise fall fall rise} {
            incr k
            foreach slew $::slews {
                foreach load $::loads {
                    set i [lsearch $::slews $slew]
                    set j [lsearch $::loads $load]
                    set delay [format %.6g [expr {($pin eq "A" ? 0.1 : 0.3) + 0.01 * $k + 0.001 * (3 * $i + $j)}]]
                    set slew_out [format %.6g [expr {$delay + 0.5}]]
                    lappend lines "$pin,$input,$output,$state,$slew,$load,$delay,$slew_out"
                }
            }
        }
    }
    return [string map $change [join $lines \n]]
}

proc rows_file {text} {
    set path [file join $::scratch work timing-[incr ::files].csv]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}

test timing-tables {cell_rise of A comes from its falling input, on the full grid} -body {
    set model [tecapa::timing::model sg13g2_nand2_2 [tecapa::timing::read [rows_file [rows_text]]]]
    set a [lindex $model 0]
    set rise [dict get $a tables cell_rise]
    list [dict get $a pin] [dict get $rise {0.0186 0.001}] [dict get $rise {0.0966 0.078}] \
        [dict get $a tables fall_transition {0.0966 0.0468}]
} -result {A 0.12 0.125 0.614}

test timing-tables-wrong-edge {an output that moved against the function fails and is named} -body {
    set text [string map {A,fall,rise,B=1 A,fall,fall,B=1} [rows_text]]
    tecapa::timing::model sg13g2_nand2_2 [tecapa::timing::read [rows_file $text]]
} -returnCodes error -match glob -result {A B=1: an input fall edge moved the output fall, but the function says rise}

test timing-tables-hole {a grid point missing from one table fails and is named} -body {
    set text [regsub -line {^B,rise,fall,A=1,0.0966,0.0468,.*$} [rows_text] ""]
    set text [regsub -all {\n+} $text \n]
    tecapa::timing::model sg13g2_nand2_2 [tecapa::timing::read [rows_file $text]]
} -returnCodes error -match glob -result {cell_fall of B A=1 has no value at slew 0.0966, load 0.0468}

# rows of sg13g2_ebufn_2
proc ebufn_text {{change {}}} {
    set lines [list [join $tecapa::timing::header ,]]
    foreach {pin input output state base} {
        A rise rise TE_B=0 0.1 A fall fall TE_B=0 0.2 TE_B fall fall A=0 0.3 TE_B fall rise A=1 0.4
    } {
        foreach slew $::slews {
            foreach load $::loads {
                set delay [format %.6g [expr {$base + 0.001 * (3 * [lsearch $::slews $slew] + [lsearch $::loads $load])}]]
                lappend lines "$pin,$input,$output,$state,$slew,$load,$delay,[format %.6g [expr {$delay + 0.5}]]"
            }
        }
    }
    return [string map $change [join $lines \n]]
}

# disable rows of sg13g2_ebufn_2, in the order of tecapa::timing::disable_header
proc disable_text {{change {}}} {
    set lines [list [join $tecapa::timing::disable_header ,]]
    foreach {state driven base} {A=0 0 0.6 A=1 1 0.7} {
        foreach slew $::slews {
            foreach load $::loads {
                set delay [format %.6g [expr {$base + 0.001 * (3 * [lsearch $::slews $slew] + [lsearch $::loads $load])}]]
                lappend lines "TE_B,rise,$driven,$state,$slew,$load,$delay,[format %.6g [expr {$delay + 2.5}]]"
            }
        }
    }
    return [string map $change [join $lines \n]]
}

proc ebufn_model {{change {}} {disable_change {}}} {
    tecapa::timing::model sg13g2_ebufn_2 [tecapa::timing::read [rows_file [ebufn_text $change]]] \
        [tecapa::timing::read_disable [rows_file [disable_text $disable_change]]]
}

test timing-tables-enable {the enable arc of TE_B takes cell_rise from A=1 and cell_fall from A=0, both on the falling edge} -body {
    set model [ebufn_model]
    set enable [lindex $model 1]
    list [dict get $enable pin] [dict get $enable type] [dict get $enable when] [lsort [dict keys [dict get $enable tables]]] \
        [dict get $enable tables cell_rise {0.0186 0.001}] [dict get $enable tables cell_fall {0.0966 0.078}] \
        [dict get $enable tables rise_transition {0.0186 0.0468}]
} -result {TE_B three_state_enable {} {cell_fall cell_rise fall_transition rise_transition} 0.4 0.305 0.901}

test timing-tables-enable-wrong-edge {an enabling edge that moved the output against A fails and is named} -body {
    ebufn_model {TE_B,fall,rise,A=1 TE_B,fall,fall,A=1}
} -returnCodes error -match glob -result {TE_B A=1: an input fall edge moved the output fall, but the function says rise}

test timing-tables-enable-missing {an enable arc without its rows of A=0 fails and is named} -body {
    set text [regsub -all -line {^TE_B,fall,fall,A=0,.*\n} [ebufn_text] ""]
    tecapa::timing::model sg13g2_ebufn_2 [tecapa::timing::read [rows_file $text]] \
        [tecapa::timing::read_disable [rows_file [disable_text]]]
} -returnCodes error -result {no cell_fall rows for pin TE_B, side state A=0}

test timing-tables-disable {the disable arc of TE_B takes cell_rise from A=0 (Z driven to 0) and cell_fall from A=1, and both transitions are the constant 0, not the pulled slews} -body {
    set disable [lindex [ebufn_model] 2]
    list [dict get $disable type] [dict get $disable sense] [lsort [dict keys [dict get $disable tables]]] \
        [dict get $disable tables cell_rise {0.0186 0.001}] [dict get $disable tables cell_fall {0.0966 0.078}] \
        [dict get $disable scalars]
} -result {three_state_disable positive_unate {cell_fall cell_rise} 0.6 0.705 {rise_transition 0.0 fall_transition 0.0}}

test timing-tables-scalars-other {combinational and enable arcs carry no constant table} -body {
    lmap arc [lrange [ebufn_model] 0 1] {dict get $arc scalars}
} -result {{} {}}

test timing-tables-disable-driven {a disable row whose driven level goes against the function fails and is named} -body {
    ebufn_model {} {TE_B,rise,1,A=1 TE_B,rise,0,A=1}
} -returnCodes error -match glob -result {TE_B A=1: the output was driven to 0 before the disabling edge, but the function says 1}

test timing-tables-disable-missing {a disable arc without its rows of A=1 fails and is named} -body {
    set text [regsub -all -line {^TE_B,rise,1,A=1,.*\n?} [disable_text] ""]
    tecapa::timing::model sg13g2_ebufn_2 [tecapa::timing::read [rows_file [ebufn_text]]] \
        [tecapa::timing::read_disable [rows_file $text]]
} -returnCodes error -result {no disable rows for pin TE_B, side state A=1}

test timing-tables-disable-none {a three-state cell read without disable rows fails} -body {
    tecapa::timing::model sg13g2_ebufn_2 [tecapa::timing::read [rows_file [ebufn_text]]]
} -returnCodes error -result {no disable rows for pin TE_B, side state A=0}

test timing-tables-disable-hole {a disable table missing one grid point fails and is named} -body {
    set text [regsub -line {^TE_B,rise,0,A=0,0.0966,0.078,.*\n} [disable_text] ""]
    tecapa::timing::model sg13g2_ebufn_2 [tecapa::timing::read [rows_file [ebufn_text]]] \
        [tecapa::timing::read_disable [rows_file $text]]
} -returnCodes error -result {cell_rise of the disable arc of TE_B A=0 has no value at slew 0.0966, load 0.078}

test timing-read-disable-garbled {a disable row with a driven level other than 0 or 1, a nan, a missing slew or a slew of zero fails} -body {
    lmap change {{TE_B,rise,0,A=0,0.0186,0.001, TE_B,rise,z,A=0,0.0186,0.001,} {,0.0186,0.001,0.6, ,0.0186,0.001,nan,}
            {,0.0186,0.001,0.6,3.1 ,0.0186,0.001,0.6,} {,0.0186,0.001,0.6,3.1 ,0.0186,0.001,0.6,0}} {
        list [catch {tecapa::timing::read_disable [rows_file [disable_text $change]]} message] [string match *garbled* $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test timing-read-disable-missing {a missing disable model fails} -body {
    tecapa::timing::read_disable [file join $::scratch work none.csv]
} -returnCodes error -match glob -result {no disable model: *}

test timing-disable-arc-both-edges {a pin that disables the output on both edges fails} -body {
    tecapa::timing::disable_arc A {A TE_B} TE_B [list \
        [dict create state {A 0} edges rise disables 1] [dict create state {A 1} edges fall disables 1]]
} -returnCodes error -result {TE_B disables the output on both edges}

test timing-disable-arc-fall {a pin that disables on its falling edge gives a negative-unate arc} -body {
    set arc [tecapa::timing::disable_arc A {A EN} EN [list \
        [dict create state {A 0} edges fall disables 1] [dict create state {A 1} edges fall disables 1]]]
    list [dict get $arc sense] [lsort -stride 2 [dict get $arc sources]]
} -result {negative_unate {fall {A=1 fall} rise {A=0 fall}}}

test timing-tables-sources {an arc builds only the tables of the output edges it has a source for} -body {
    set arc [dict create pin TE_B sources [dict create rise {A=1 fall}]]
    lsort [dict keys [tecapa::timing::arc_tables [tecapa::timing::read [rows_file [ebufn_text]]] $arc]]
} -result {cell_rise rise_transition}

test timing-read-missing {a missing timing model fails} -body {
    tecapa::timing::read [file join $::scratch work none.csv]
} -returnCodes error -match glob -result {no timing model: *}

test timing-read-nan {a row with nan fails} -body {
    tecapa::timing::read [rows_file [string map {,0.0186,0.001,0.12, ,0.0186,0.001,nan,} [rows_text]]]
} -returnCodes error -match glob -result {*garbled row 'A,fall,rise,B=1,0.0186,0.001,nan,*}

test timing-read-header {an older header without output_edge fails} -body {
    tecapa::timing::read [rows_file "pin,input_edge,side_state,slew_ns,load_pf,delay_ns,output_slew_ns\nA,rise,B=1,0.1,0.01,0.1,0.1"]
} -returnCodes error -match glob -result {*unexpected header*}

test timing-read-slew {an output slew of zero fails} -body {
    tecapa::timing::read [rows_file "[join $tecapa::timing::header ,]\nA,rise,fall,B=1,0.1,0.01,0.1,0"]
} -returnCodes error -match glob -result {*garbled row*}

# the written views, read back with the own check's reader
set model [tecapa::timing::model sg13g2_nand2_2 [tecapa::timing::read [rows_file [rows_text]]]]
set figures [dict create]
foreach pin {A B} {
    dict set figures $pin [dict create rise 5.0 fall 5.2 capacitance 5.1 rise_range {4 6} fall_range {4 6}]
}
set lib [file join $scratch work nand2.lib]
tecapa::liberty::write sg13g2_nand2_2 tt $figures $model $lib "tests/timing.test"

test timing-liberty-groups {the written Liberty holds one group per arc, each with its condition} -body {
    set arcs [tecapa::specify::liberty_arcs [tecapa::kit::read_file $lib] sg13g2_nand2_2 $lib]
    lmap arc $arcs {lrange $arc 0 2}
} -result {{A Y B==1'b1} {B Y A==1'b1}}

test timing-liberty-types {each group read back carries its timing type, combinational here} -body {
    set arcs [tecapa::specify::liberty_arcs [tecapa::kit::read_file $lib] sg13g2_nand2_2 $lib]
    lmap arc $arcs {list [lindex $arc 0] [lindex $arc 4] [lindex $arc 5]}
} -result {{A B combinational} {B A combinational}}

test timing-liberty-type-default {a group without timing_type reads as combinational} -body {
    set text [case specify_nand2.lib]
    if {[string first timing_type $text] >= 0} {
        error "the case holds a timing_type"
    }
    lmap arc [tecapa::specify::liberty_arcs $text sg13g2_nand2_2 case] {lindex $arc 5}
} -result {combinational combinational}

test timing-liberty-table {cell_fall of B reads back from its rising input, with its index and every entry in place} -body {
    set arcs [tecapa::specify::liberty_arcs [tecapa::kit::read_file $lib] sg13g2_nand2_2 $lib]
    lassign [dict get [lindex $arcs 1 3] cell_fall] slews loads rows
    concat $slews $loads [lindex $rows 0 2] [lindex $rows 1 1]
} -match close -result {0.0186 0.0966 0.001 0.0468 0.078 0.312 0.314}

test timing-liberty-sense {each group states its sense and a combinational type} -body {
    regexp -all -inline {timing_sense : \w+;|timing_type : \w+;} [tecapa::kit::read_file $lib]
} -result {{timing_sense : negative_unate;} {timing_type : combinational;} {timing_sense : negative_unate;} {timing_type : combinational;}}

test timing-liberty-max-capacitance {the output's max_capacitance is the largest load of the grid} -body {
    regexp -inline {max_capacitance : \S+;} [tecapa::kit::read_file $lib]
} -result {{max_capacitance : 0.078;}}

test timing-liberty-units {ns and pF go into a library in ps and fF} -body {
    set library [dict create time_ns 0.001 cap_pf 0.001]
    list [tecapa::liberty::in_time 0.0966 $library] [tecapa::liberty::in_load 0.0468 $library]
} -result {96.6 46.8}

test timing-specify-point {the specify point is the third slew and third load of the kit's index} -body {
    tecapa::timing::specify_point {0.0186 0.0966 0.174 0.3294} {0.001 0.0468 0.078 0.1296}
} -result {0.174 0.078}

test timing-specify-point-short {an index of two points fails} -body {
    tecapa::timing::specify_point {0.0186 0.0966} {0.001 0.0468 0.078}
} -returnCodes error -result {the kit's index has fewer than three slews or loads}

set verilog [file join $scratch work nand2.v]
tecapa::verilog::write sg13g2_nand2_2 $model {0.0966 0.078} $verilog

test timing-verilog-specify {each path carries cell_rise and cell_fall at its point, under the when of its group} -body {
    lsearch -all -inline [lmap line [split [tecapa::kit::read_file $verilog] \n] {string trim $line}] *=>*
} -result {{if (B == 1'b1) (A => Y) = (0.125, 0.115);} {if (A == 1'b1) (B => Y) = (0.325, 0.315);}}

test timing-verilog-judged {the written pair passes the specify check at the same point} -body {
    tecapa::specify::judge [tecapa::kit::read_file $lib] [tecapa::kit::read_file $verilog] sg13g2_nand2_2 0.0966 0.078 $verilog
} -result {2 {}}

# the specify check on the cases written here
proc judge {verilog {change {}}} {
    tecapa::specify::judge [case specify_nand2.lib] [string map $change [case $verilog]] sg13g2_nand2_2 0.174 0.078 $verilog
}

test specify-good {every path equal to its entry passes} -body {
    judge specify_nand2.v
} -result {2 {}}

test specify-shifted {one entry taken one slew index too early fails and is named} -body {
    judge specify_nand2_shifted.v
} -result {2 {{(B => Y) if 'A==1'b1' 10 (combinational) is 0.423 ns, the cell_fall entry at slew 0.174 ns, load 0.078 pF is 0.433 ns}}}

test specify-within {a value 1.5e-6 off its entry passes} -body {
    lindex [judge specify_nand2.v {0.133, 0.1330002,}] 1
} -result {}

test specify-past {a value 2.3e-6 off its entry fails} -body {
    llength [lindex [judge specify_nand2.v {0.133, 0.1330003,}] 1]
} -result 1

test specify-missing-path {a timing group with no path fails} -body {
    lindex [judge specify_nand2.v [list "    if (A == 1'b1) (B => Y) = (0.333, 0.433);\n" ""]] 1
} -result {{the timing group from B to Y when 'A==1'b1' has no specify path}}

test specify-wrong-condition {a path whose condition names no group fails} -body {
    lindex [judge specify_nand2.v {"if (B == 1'b1)" "if (B == 1'b0)"}] 1
} -match glob -result {{(A => Y) if 'B==1'b0' matches no timing group} {the timing group from A to Y *}}

test specify-two-paths {a timing group with two paths fails} -body {
    lindex [judge specify_nand2.v [list "    if (A == 1'b1) (B => Y) = (0.333, 0.433);\n" \
        "    if (A == 1'b1) (B => Y) = (0.333, 0.433);\n    if (A == 1'b1) (B => Y) = (0.333, 0.433);\n"]] 1
} -result {{the timing group from B to Y when 'A==1'b1' has 2 specify paths}}

test specify-no-block {a Verilog without a specify block fails} -body {
    judge specify_nand2.v {specify "" endspecify ""}
} -returnCodes error -match glob -result {*no specify block}

test specify-garbled {an unread line in the block fails} -body {
    judge specify_nand2.v {"(0.333, 0.433)" "0.333, 0.433)"}
} -returnCodes error -match glob -result {*unread specify line*}

test specify-count {a list of four delays, which IEEE 1364 does not define, fails} -body {
    judge specify_nand2.v {"(0.333, 0.433)" "(0.333, 0.433, 0.1, 0.2)"}
} -returnCodes error -match glob -result {*holds 4 delays, not 1, 2, 3 or 6}

test specify-one-delay {one delay stands for every transition, so a pair of unequal entries fails on its fall} -body {
    judge specify_nand2.v {"(0.333, 0.433)" "(0.333)"}
} -result {2 {{(B => Y) if 'A==1'b1' 10 (combinational) is 0.333 ns, the cell_fall entry at slew 0.174 ns, load 0.078 pF is 0.433 ns}}}

test specify-transitions {one, two, three and six delays read as IEEE 1364 assigns them to 01 10 0z z1 1z z0} -body {
    lmap values {{1} {1 2} {1 2 3} {1 2 3 4 5 6}} {
        set delays [tecapa::specify::transitions $values case]
        lmap transition {01 10 0z z1 1z z0} {dict get $delays $transition}
    }
} -result {{1 1 1 1 1 1} {1 2 1 1 2 2} {1 2 3 1 3 2} {1 2 3 4 5 6}}

test specify-group-transitions {a combinational group gives 01 and 10, an enable group z1 and z0, a disable group 0z and 1z} -body {
    lmap type {combinational three_state_enable three_state_disable} {tecapa::specify::group_transitions $type}
} -result {{01 10} {z1 z0} {0z 1z}}

test specify-not-a-number {a delay that is no number fails} -body {
    judge specify_nand2.v {0.233 nan}
} -returnCodes error -match glob -result {*'nan' is not a delay*}

test specify-point-off-index {a point that the Liberty index does not hold fails} -body {
    tecapa::specify::judge [case specify_nand2.lib] [case specify_nand2.v] sg13g2_nand2_2 0.2 0.078 case
} -returnCodes error -match glob -result {*index does not hold 0.2}

test specify-timescale-ps {delays in ps are compared in ns} -body {
    judge specify_nand2.v {1ns/1ps 1ps/1ps 0.133, 133, 0.233) 233) 0.333, 333, 0.433) 433)}
} -result {2 {}}

cleanupTests
file delete -force $scratch
