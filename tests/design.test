package require tcltest
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-design-[pid]-[clock clicks]]
file mkdir $scratch_root
tcltest::configure {*}$argv -tmpdir $scratch_root
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require tecapa

# the mapped adder on the committed Liberty files of tt, in a scratch build folder
set scratch [tcltest::makeDirectory design]
set tecapa::design::build $scratch
set tecapa::design::config [file join $here cases committed_libs.toml]
set tecapa::pool::quiet 1
set netlist [tecapa::design::synth tt]
set written {sg13g2_inv_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_ebufn_2 tecapa_schmitt_1 tecapa_schmitt_cascade_1}

proc cells_of {netlist} {
    lsort -unique [lmap {instance entry} [dict get $netlist instances] {dict get $entry cell}]
}

# mapping
test design-map-cells {the mapped adder holds no own cell and no three-state cell, and only cells of the written library} -body {
    set cells [cells_of $netlist]
    list [llength [lsearch -all $cells tecapa_*]] [lsearch $cells sg13g2_ebufn_2] \
        [llength [lmap cell $cells {if {$cell in $::written} continue; set cell}]] [expr {[llength $cells] > 0}]
} -result {0 -1 0 1}

test design-map-ports {the ports are split to single bits} -body {
    list [dict get $netlist inputs] [dict get $netlist outputs]
} -result {{a_0 a_1 a_2 a_3 b_0 b_1 b_2 b_3 cin} {sum_0 sum_1 sum_2 sum_3 cout}}

test design-map-own-cell {a netlist with an own cell fails and names it} -body {
    set bad $netlist
    dict set bad instances extra [dict create cell tecapa_schmitt_1 pins {A a_0 Y x}]
    tecapa::design::check_netlist $bad $written
} -returnCodes error -result {instance extra is the own cell tecapa_schmitt_1, which the mapping may not use}

test design-map-foreign-cell {a netlist with a cell outside the written library fails} -body {
    set bad $netlist
    dict set bad instances extra [dict create cell sg13g2_inv_1 pins {A a_0 Y x}]
    tecapa::design::check_netlist $bad {sg13g2_nand2_2 sg13g2_xor2_1}
} -returnCodes error -match glob -result {instance * is sg13g2_*, which is not a cell of the written library}

test design-map-pins {an instance with a pin its cell lacks fails} -body {
    set bad $netlist
    dict set bad instances extra [dict create cell sg13g2_inv_1 pins {A a_0 Z x}]
    tecapa::design::check_netlist $bad $written
} -returnCodes error -result {instance extra of sg13g2_inv_1 connects A Z, not A Y}

test design-corner-libs {the corner's files come from the configuration's corner, in its order} -body {
    lrange [tecapa::design::corner_libs tt] 0 1
} -result {liberty/tt/sg13g2_inv_1.lib liberty/tt/sg13g2_nand2_2.lib}

test design-corner-libs-missing-file {a named file that does not exist fails} -body {
    tecapa::design::corner_libs ss
} -returnCodes error -match glob -result {*liberty/ss/sg13g2_nor2_1.lib of corner ss does not exist}

test design-corner-libs-missing-corner {a corner the configuration does not name fails} -body {
    tecapa::design::corner_libs ff
} -returnCodes error -match glob -result {* has no corner ff}

test design-evaluate {the logic of the mapped netlist adds 5, 3 and 1} -body {
    set levels [tecapa::design::evaluate $netlist {a_0 1 a_1 0 a_2 1 a_3 0 b_0 1 b_1 1 b_2 0 b_3 0 cin 1}]
    lmap port [dict get $netlist outputs] {dict get $levels $port}
} -result {1 0 0 1 0}

# the 512 vectors with Icarus and the cells' Verilog models
test design-vectors {the mapped netlist with the committed Verilog models adds every one of the 512 vectors} -body {
    set sim [file join $scratch vectors.vvp]
    exec iverilog -o $sim [file join $here cases adder4_bench.v] [tecapa::design::path netlist tt] \
        {*}[lmap cell [cells_of $netlist] {file join $root liberty verilog $cell.v}] 2>@1
    set output [exec vvp -n $sim 2>@1]
    lsearch -inline [split $output \n] adder4:*
} -result {adder4: 512 vectors, 0 wrong}

# timing and SDF
tecapa::design::sta tt
set sdf [tecapa::design::path sdf tt]

proc copy_sdf {name map} {
    set text [tecapa::kit::read_file $::sdf]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the copy $name changes nothing"
    }
    set path [file join $::scratch $name.sdf]
    tecapa::model::write_lines $path [list $changed]
    return $path
}

test design-sdf-fields {every IOPATH has minimum, typical and maximum values} -body {
    set entries [tecapa::sdf::entries [tecapa::kit::read_file $sdf]]
    list [expr {[llength $entries] > 0}] [lsort -unique [lmap entry $entries {
        expr {[llength [lindex $entry 5]] == 3 && [lindex $entry 5 1] ne "" && [lindex $entry 6 1] ne ""}
    }]]
} -result {1 1}

test design-sdf-pass {the SDF as written passes: Icarus applies its typical values, and the entry's maximum is the own interpolation} -body {
    lindex [tecapa::sdf::judge tt $sdf] 0
} -result 1

test design-sdf-typical-empty {a copy with every typical field emptied fails} -body {
    set text [tecapa::kit::read_file $sdf]
    if {[regsub -all {\(([-0-9.]+):([-0-9.]+):([-0-9.]+)\)} $text {(\1::\3)} text] == 0} {
        error "no field to empty"
    }
    set path [file join $scratch typical_empty.sdf]
    tecapa::model::write_lines $path [list $text]
    set failed [catch {tecapa::sdf::judge tt $path} result]
    puts "design-sdf-typical-empty: [expr {$failed ? $result : [join [lsearch -all -inline [lindex $result 1] *Icarus*] { / }]}]"
    expr {$failed || [lindex $result 0] == 0}
} -result 1

test design-sdf-swapped {a copy with the rise and fall values of the measured entry swapped fails} -body {
    set entry [lindex [tecapa::sdf::measured_entry $netlist [tecapa::sdf::entries [tecapa::kit::read_file $sdf]]] 0]
    lassign $entry instance celltype cond from to rise fall
    set old "(IOPATH $from $to ([join $rise :]) ([join $fall :]))"
    set new "(IOPATH $from $to ([join $fall :]) ([join $rise :]))"
    set path [copy_sdf swapped [list $old $new]]
    lassign [tecapa::sdf::judge tt $path] pass lines
    list $pass [llength [lsearch -all $lines *FAIL]]
} -result {0 2}

test design-sdf-messages-header {the empty typical field of the header's VOLTAGE is accepted, and named} -body {
    tecapa::sdf::messages "SDF ERROR: x.sdf:2: Chosen value not defined." "(DELAYFILE\n (VOLTAGE 1.200::1.200)\n" case
} -result {{SDF ERROR: x.sdf:2: Chosen value not defined.}}

test design-sdf-messages-negative {the header's TEMPERATURE of the fast corner, below zero, is accepted too} -body {
    tecapa::sdf::messages "SDF ERROR: x.sdf:2: Chosen value not defined." "(DELAYFILE\n (TEMPERATURE -40.000::-40.000)\n" case
} -result {{SDF ERROR: x.sdf:2: Chosen value not defined.}}

test design-sdf-messages-garbled-header {a header value that is no number fails} -body {
    tecapa::sdf::messages "SDF ERROR: x.sdf:2: Chosen value not defined." "(DELAYFILE\n (TEMPERATURE -a::-40.000)\n" case
} -returnCodes error -result {case: Icarus reports 'SDF ERROR: x.sdf:2: Chosen value not defined.'}

test design-sdf-messages-iopath {the same message on an IOPATH line fails} -body {
    tecapa::sdf::messages "SDF ERROR: x.sdf:2: Chosen value not defined." "(DELAYFILE\n (IOPATH A Y (0.1::0.2) (0.1::0.2))\n" case
} -returnCodes error -result {case: Icarus reports 'SDF ERROR: x.sdf:2: Chosen value not defined.'}

test design-sdf-messages-warning {any other SDF warning fails} -body {
    tecapa::sdf::messages "SDF WARNING: x.sdf:5: Unable to match ModPath A -> Y" "" case
} -returnCodes error -match glob -result {case: Icarus reports 'SDF WARNING*}

test design-sdf-measured-missing {a run without a rise of the output after the start fails; the values that the start settles count for nothing} -body {
    tecapa::sdf::measured "edge A 0 at 0.000000\nedge Y 1 at 0.050000\nedge A 1 at 10.0\nedge Y 0 at 10.06\nedge A 0 at 20.0" A Y case
} -returnCodes error -result {case: no rise of Y after a change of A in the Icarus run}

test design-sdf-measured {each output edge is timed from the latest input change, not from the start} -body {
    lmap delay [tecapa::sdf::measured "edge A 0 at 0.000000\nedge Y 1 at 0.050000\nedge A 1 at 10.0\nedge Y 0 at 10.063\nedge A 0 at 20.0\nedge Y 1 at 20.052" A Y case] {
        format %.3f $delay
    }
} -result {0.052 0.063}

# the interpolation of a table whose corners all differ, off the grid in both axes and in the
# last interval of both
set table [list {0.1 0.2 0.4} {0.01 0.02 0.05} {{1.0 2.0 4.0} {3.0 5.0 11.0} {7.0 13.0 29.0}}]
proc by_hand {s l} {
    # bilinear on the cell that holds the point, written out
    foreach {s0 s1} {0.1 0.2 0.2 0.4} {
        if {$s >= $s0 && $s <= $s1} break
    }
    foreach {l0 l1} {0.01 0.02 0.02 0.05} {
        if {$l >= $l0 && $l <= $l1} break
    }
    set v [dict create 0.1,0.01 1.0 0.1,0.02 2.0 0.1,0.05 4.0 0.2,0.01 3.0 0.2,0.02 5.0 0.2,0.05 11.0 \
        0.4,0.01 7.0 0.4,0.02 13.0 0.4,0.05 29.0]
    set a [expr {($s - $s0) / ($s1 - $s0)}]
    set b [expr {($l - $l0) / ($l1 - $l0)}]
    return [expr {(1 - $a) * (1 - $b) * [dict get $v $s0,$l0] + $a * (1 - $b) * [dict get $v $s1,$l0]
        + (1 - $a) * $b * [dict get $v $s0,$l1] + $a * $b * [dict get $v $s1,$l1]}]
}

test design-interpolation {the table value off the grid in both axes, in the first and in the last interval} -body {
    lmap point {{0.13 0.014} {0.33 0.041}} {
        lassign $point s l
        expr {abs([tecapa::direct::table_at $table $s $l] - [by_hand $s $l]) < 1e-12}
    }
} -result {1 1}

# paths
test design-path-points {a path report reads into its points and arrival} -body {
    set sections [tecapa::design::sections [tecapa::kit::read_file [tecapa::design::path sta_log tt]]]
    set route [tecapa::paths::stages [tecapa::design::path_points [dict get $sections "path carry"]]]
    list [dict get $route from] [dict get $route to] [expr {[llength [dict get $route stages]] > 1}]
} -result {a_0 cout 1}

test design-path-garbled {a report without an arrival fails} -body {
    tecapa::design::path_points {{   0.01 0.09 0.0 0.0 v a_0 (in)} {   x}}
} -returnCodes error -match glob -result {an unread path report*}

test design-path-sensitised {the carry path has a vector under which every stage moves and no side input does} -body {
    set sections [tecapa::design::sections [tecapa::kit::read_file [tecapa::design::path sta_log tt]]]
    set route [tecapa::paths::stages [tecapa::design::path_points [dict get $sections "path carry"]]]
    set state [tecapa::paths::sensitising $netlist $route]
    set before [expr {[dict get $route from_edge] eq "rise" ? 0 : 1}]
    set low [tecapa::design::evaluate $netlist [dict merge $state [list [dict get $route from] $before]]]
    set high [tecapa::design::evaluate $netlist [dict merge $state [list [dict get $route from] [expr {1 - $before}]]]]
    list [tecapa::paths::moves $netlist $route $low $high] [dict get $route to] \
        [expr {[list [dict get $low cout] [dict get $high cout]] eq ([dict get $route to_edge] eq "rise" ? {0 1} : {1 0})}]
} -result {1 cout 1}

# a NAND whose inputs both come from a: a moves both, so no vector holds the side input still
set tied [dict create module tied inputs {a b} outputs y instances [dict create u1 \
    [dict create cell sg13g2_nand2_2 pins {A a B a Y y}]]]
set tied_route [dict create from a from_edge rise to y to_edge fall stages [list \
    [dict create instance u1 input A output Y input_edge rise output_edge fall input_slew 0.1 output_cap 0.01 delay 0.05]]]

test design-path-unsensitised {a path that no vector sensitises fails} -body {
    tecapa::paths::sensitising $tied $tied_route
} -returnCodes error -result {no vector of the other inputs sensitises the path from a through u1/Y}

test design-path-wrong-direction {a stage that moves against the path's edge does not count as moved} -body {
    set route [dict replace $tied_route stages [list [dict replace [lindex [dict get $tied_route stages] 0] output_edge rise]]]
    set single [dict replace $tied instances [dict create u1 [dict create cell sg13g2_nand2_2 pins {A a B b Y y}]]]
    tecapa::paths::moves $single $route [tecapa::design::evaluate $single {a 0 b 1}] [tecapa::design::evaluate $single {a 1 b 1}]
} -result 0

# a route of its own: an inverter, the enabled buffer and an inverter, with te_b live
set buffered [dict create module buffered inputs {a te_b one} outputs y instances [dict create \
    u1 [dict create cell sg13g2_inv_1 pins {A a Y n1}] \
    u2 [dict create cell sg13g2_ebufn_2 pins {A n1 TE_B te_b Z z}] \
    u3 [dict create cell sg13g2_nand2_2 pins {A z B one Y y}]]]

test design-traced {a route of its own is traced back from its end, each stage entered at its moving input} -body {
    set route [tecapa::paths::traced $buffered a rise y {te_b 0 one 1}]
    list [dict get $route to_edge] [lmap stage [dict get $route stages] {
        list [dict get $stage instance] [dict get $stage input] [dict get $stage input_edge] [dict get $stage output_edge]
    }]
} -result {rise {{u1 A rise fall} {u2 A fall fall} {u3 A fall rise}}}

test design-traced-falling {the falling edge reverses every stage} -body {
    set route [tecapa::paths::traced $buffered a fall y {te_b 0 one 1}]
    list [dict get $route to_edge] [lmap stage [dict get $route stages] {dict get $stage output_edge}]
} -result {fall {rise rise fall}}

test design-traced-blocked {a vector under which the end does not move fails} -body {
    tecapa::paths::traced $buffered a rise y {te_b 0 one 0}
} -returnCodes error -result {the rise edge of a leaves net y still under {te_b 0 one 0}}

test design-traced-two-inputs {a cell that the start reaches at two inputs fails} -body {
    tecapa::paths::traced $tied a rise y {b 0}
} -returnCodes error -result {2 inputs of u1 move under {b 0}, not one}

test design-traced-ports {a route that does not run from an input to an output fails} -body {
    tecapa::paths::traced $buffered y rise a {te_b 0 one 1}
} -returnCodes error -result {the route from y to a does not run from an input to an output of buffered}

test design-still-live {a pin on a live input stays timed, the pins on held inputs are disabled} -body {
    set route [tecapa::paths::traced $buffered a rise y {te_b 0 one 1}]
    list [tecapa::paths::still_pins $buffered $route {te_b 0 one 1}] [tecapa::paths::still_pins $buffered $route {te_b 0 one 1} te_b]
} -result {{u2/TE_B u3/B} u3/B}

test design-still-live-missing {a live input without a level in the vector fails} -body {
    set route [tecapa::paths::traced $buffered a rise y {te_b 0 one 1}]
    tecapa::paths::still_pins $buffered $route {one 1} te_b
} -returnCodes error -result {the live input te_b has no level in the vector}

test design-deck-shadowed-net {a net with the name of a playback measurement fails} -body {
    set shadowed [dict replace $buffered outputs out instances [dict replace [dict get $buffered instances] \
        u3 [dict create cell sg13g2_nand2_2 pins {A z B one Y out}]]]
    set route [tecapa::paths::traced $shadowed a rise out {te_b 0 one 1}]
    tecapa::paths::deck tt $shadowed $route {te_b 0 one 1} [file join $scratch shadowed]
} -returnCodes error -result {net out has the name of a measurement of the playback}

test design-route-netlist {the committed route reads back through eleven cells with its three loads, and its cells have their Liberty files} -body {
    set own [tecapa::design::read_netlist [file join $root designs enabled_buffer_route.v]]
    set spec [dict get $tecapa::paths::routes enabled_buffer]
    set route [tecapa::paths::traced $own [dict get $spec from] rise [dict get $spec to] [dict get $spec vector]]
    list [dict size [dict get $own instances]] [lmap stage [dict get $route stages] {dict get $stage instance}] \
        [llength [lmap cell [cells_of $own] {if {$cell in $::written} continue; set cell}]]
} -result {14 {u1 u2 u3 u4 u5 u6 u7 u8 u11 u12 u13} 0}

test design-ripple-netlist {the committed ripple netlist holds 29 cells of the written library, and the carry runs from a_0 through ten of them and from cin through eight} -body {
    set own [tecapa::design::read_netlist [file join $root designs adder4_ripple.v]]
    set stages {}
    foreach name {ripple_a0 ripple_cin} {
        set spec [dict get $tecapa::paths::routes $name]
        foreach edge {rise fall} {
            set route [tecapa::paths::traced $own [dict get $spec from] $edge [dict get $spec to] [dict get $spec vector]]
            lappend stages [llength [dict get $route stages]] [dict get $route to_edge]
        }
    }
    list [dict size [dict get $own instances]] [llength [lmap cell [cells_of $own] {if {$cell in $::written} continue; set cell}]] $stages
} -result {29 0 {10 rise 10 fall 8 rise 8 fall}}

proc played_log {text} {
    set dir [file join $::scratch played_[incr ::logs]]
    file mkdir $dir
    tecapa::model::write_lines [file join $dir ngspice.log] [list $text]
    return [dict create dir $dir vdd 1.2 input 2.8e-10]
}

test design-stimulus {the playback's slew and load are those that sta/setup.tcl gives OpenSTA} -body {
    set text [tecapa::kit::read_file [file join $root sta setup.tcl]]
    list [regexp -line "^set_input_transition $tecapa::paths::input_slew \\\[all_inputs\\\]\$" $text] \
        [regexp -line "^set_load $tecapa::paths::output_load \\\[all_outputs\\\]\$" $text]
} -result {1 1}

test design-played {the played delay runs from the input's threshold to the output's, each stage from the one before} -body {
    set plan [played_log "path.first = 0.0\npath.last = 1.2\npath.out = 6.8e-10\npath.steps = 100\npath.s0 = 6.8e-10"]
    lassign [tecapa::paths::played $plan [dict replace $tied_route to_edge rise]] delay stages
    list [format %.4f $delay] [format %.4f [lindex $stages 0]]
} -result {0.4000 0.4000}

test design-played-no-crossing {a playback whose output never crosses its threshold fails} -body {
    set plan [played_log "Error: measure  out  when(WHEN) : out of interval\npath.first = 0.0\npath.last = 0.0\npath.steps = 100\npath.s0 = 1e-10"]
    tecapa::paths::played $plan [dict replace $tied_route to_edge rise]
} -returnCodes error -match glob -result {*ngspice reports 'Error: measure  out *}

test design-played-not-settled {a playback whose output ends 2 % of VDD from its rail fails} -body {
    set plan [played_log "path.first = 0.0\npath.last = 1.176\npath.out = 6.8e-10\npath.steps = 100\npath.s0 = 6.8e-10"]
    tecapa::paths::played $plan [dict replace $tied_route to_edge rise]
} -returnCodes error -match glob -result {*the output is 1.176 V at the end, not at 1.2 V}

# the playback's input edge, from decks of one NAND whose input a switches with b held high
set edge_netlist [dict create module single inputs {a b} outputs y instances [dict create u1 \
    [dict create cell sg13g2_nand2_2 pins {A a B b Y y}]]]
set edge_plans [dict create]
foreach {from_edge to_edge} {rise fall fall rise} {
    dict set edge_plans $from_edge [tecapa::paths::deck tt $edge_netlist [dict replace $tied_route from_edge $from_edge \
        to_edge $to_edge stages [list [dict replace [lindex [dict get $tied_route stages] 0] input_edge $from_edge \
        output_edge $to_edge]]] {b 1} [file join $scratch edge_$from_edge]]
}

proc deck_source {edge} {
    set text [tecapa::kit::read_file [file join [dict get $::edge_plans $edge dir] deck.sp]]
    if {![regexp {\nv_a a 0 pwl\(([^)]*)\)} $text -> body]} {
        error "no source of a in the $edge deck"
    }
    string map {+ " "} $body
}

# the first instant a source passes a level, linear between its points
proc source_crossing {source level} {
    for {set k 2} {$k < [llength $source]} {incr k 2} {
        lassign [lrange $source [expr {$k - 2}] [expr {$k + 1}]] t0 v0 t1 v1
        if {$v0 != $v1 && ($v0 - $level) * ($v1 - $level) <= 0} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "the source never passes $level V"
}

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference) < 1e-9}
}

set half_row [lindex [split [lsearch -inline -regexp [split [tecapa::kit::read_file [file join $root decks input_edge.csv]] \n] {,0\.5$}] ,] 0]
set edge_slew [expr {$tecapa::paths::input_slew * 1e-9}]

test design-edge-rise {a rising start input takes the slew from 20 to 80 %, crosses 50 % at the table's time for share 0.5, and the delay counts from there} -body {
    set source [deck_source rise]
    set t20 [source_crossing $source 0.24]
    set t50 [source_crossing $source 0.6]
    list [relative [expr {[source_crossing $source 0.96] - $t20}] $edge_slew] \
        [relative [expr {$t50 - $t20}] [expr {$half_row * $edge_slew}]] [relative [dict get $edge_plans rise input] $t50]
} -result {1 1 1}

test design-edge-fall {a falling start input takes the slew from 80 to 20 %, and crosses 50 % the same time after its 80 % crossing} -body {
    set source [deck_source fall]
    set t80 [source_crossing $source 0.96]
    set t50 [source_crossing $source 0.6]
    list [relative [expr {[source_crossing $source 0.24] - $t80}] $edge_slew] \
        [relative [expr {$t50 - $t80}] [expr {$half_row * $edge_slew}]] [relative [dict get $edge_plans fall input] $t50]
} -result {1 1 1}

test design-edge-mirror {the falling source is the rising one mirrored, point by point} -body {
    set mirrored {}
    foreach {t0 v0} [deck_source rise] {t1 v1} [deck_source fall] {
        lappend mirrored [expr {$t0 == $t1 && abs($v0 + $v1 - 1.2) < 1e-12}]
    }
    list [expr {[llength [deck_source rise]] == 2 + [llength [tecapa::paths::read_edge [tecapa::paths::edge_path]]]}] \
        [lsort -unique $mirrored]
} -result {1 1}

test design-edge-tail {the run lasts the tail past the source's last point, which starts at the lead} -body {
    set text [tecapa::kit::read_file [file join [dict get $edge_plans rise dir] deck.sp]]
    regexp -line {^tran \S+ (\S+) } $text -> stop
    set source [deck_source rise]
    list [relative [expr {$stop - [lindex $source end-1]}] $tecapa::paths::tail] \
        [relative [lindex $source 2] $tecapa::paths::lead] [lindex $source 3]
} -result {1 1 0}

test design-edge-thresholds {under 10/90 thresholds and a derate of one half the source takes half the slew from 10 to 90 %} -body {
    set thresholds [dict create slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90 input_threshold_pct_rise 50]
    set stimulus [tecapa::paths::stimulus [tecapa::paths::read_edge [tecapa::paths::edge_path]] $thresholds 0.5 1.2 rise $edge_slew]
    set source [dict get $stimulus pwl]
    list [relative [expr {[source_crossing $source 1.08] - [source_crossing $source 0.12]}] [expr {0.5 * $edge_slew}]] \
        [relative [dict get $stimulus input] [source_crossing $source 0.6]]
} -result {1 1}

test design-edge-run {ngspice runs the rising deck, and its NAND output falls after the input's 50 % crossing} -body {
    set dir [dict get $edge_plans rise dir]
    set runs [tecapa::pool::run [list $dir] 1 "edge "]
    set route [dict replace $tied_route stages [list [dict replace [lindex [dict get $tied_route stages] 0] output_edge fall]]]
    lassign [tecapa::paths::played [dict get $edge_plans rise] $route] delay
    list [dict get $runs $dir status] [expr {$delay > 0.0 && $delay < 0.2}]
} -result {ok 1}

# the reader of the input edge
test design-edge-read {a table of five rows reads into its times and shares} -body {
    tecapa::paths::read_edge [file join $here cases paths_edge_good.csv]
} -result {-0.2 0.0 0.0 0.2 0.3 0.5 1.0 0.8 2.4 1.0}

foreach {name case result} {
    missing missing {no input edge *paths_edge_missing.csv}
    generator generator {*paths_edge_generator.csv: the first line is not the generator's line}
    header header {*paths_edge_header.csv: the second line is not the header time,share}
    text text {*paths_edge_text.csv:5: not a time and a share: '0.3,half'}
    fields fields {*paths_edge_fields.csv:5: not a time and a share: '0.3,0.5,0.1'}
    time time {*paths_edge_time.csv:5: time and share do not both rise}
    share share {*paths_edge_share.csv:5: time and share do not both rise}
    first first {*paths_edge_first.csv runs from share 0.0001 to 1.0, not from 0 to 1}
    last last {*paths_edge_last.csv runs from share 0.0 to 0.9999, not from 0 to 1}
    empty empty {*paths_edge_empty.csv holds no row}
} {
    test design-edge-read-$name "a table that fails: $name" -body {
        tecapa::paths::read_edge [file join $here cases paths_edge_$case.csv]
    } -returnCodes error -match glob -result $result
}

# both analyses judged against one playback
test design-judge-both {errors within the bound under both analyses pass, and each is given} -body {
    set judged [tecapa::paths::judge 0.5 {max 0.5495 min 0.4505} 10.0]
    list [dict get $judged pass] [format %.2f [dict get $judged max]] [format %.2f [dict get $judged min]]
} -result {1 9.90 9.90}

test design-judge-min-past {a minimum path just past the bound fails while the maximum passes} -body {
    dict get [tecapa::paths::judge 0.5 {max 0.52 min 0.44995} 10.0] pass
} -result 0

test design-judge-max-past {a maximum path just past the bound fails while the minimum passes} -body {
    dict get [tecapa::paths::judge 0.5 {max 0.55005 min 0.48} 10.0] pass
} -result 0

test design-judge-order {the arrivals given the other way round give the same verdicts} -body {
    list [dict get [tecapa::paths::judge 0.5 {min 0.44995 max 0.52} 10.0] pass] \
        [dict get [tecapa::paths::judge 0.5 {min 0.48 max 0.55005} 10.0] pass]
} -result {0 0}

test design-judge-missing {a route without its minimum arrival fails} -body {
    tecapa::paths::judge 0.5 {max 0.52} 10.0
} -returnCodes error -result {no OpenSTA arrival under min analysis}

test design-judge-garbled {a garbled arrival fails} -body {
    tecapa::paths::judge 0.5 {max 0.52 min 0.4x} 10.0
} -returnCodes error -result {an OpenSTA arrival of '0.4x' ns under min analysis}

test design-judge-no-playback {a played-back delay of zero fails} -body {
    tecapa::paths::judge 0 {max 0.52 min 0.48} 10.0
} -returnCodes error -result {a played-back delay of '0' ns}

test design-judge-max-only {a route judged under maximum analysis alone passes with its minimum error past the bound, and gives it} -body {
    set judged [tecapa::paths::judge 0.5 {max 0.52 min 0.3} 10.0 max]
    list [dict get $judged pass] [format %.2f [dict get $judged max]] [format %.2f [dict get $judged min]]
} -result {1 4.00 40.00}

test design-judge-max-only-past {and fails with its maximum error just past the bound, in either order of the arrivals} -body {
    list [dict get [tecapa::paths::judge 0.5 {max 0.55005 min 0.5} 10.0 max] pass] \
        [dict get [tecapa::paths::judge 0.5 {min 0.5 max 0.44995} 10.0 max] pass]
} -result {0 0}

test design-judge-unknown-analysis {an analysis that the check does not run fails} -body {
    tecapa::paths::judge 0.5 {max 0.52 min 0.48} 10.0 {max typ}
} -returnCodes error -result {no analysis 'typ'}

test design-judge-max-only-missing {a route judged under maximum analysis alone still needs its minimum arrival} -body {
    tecapa::paths::judge 0.5 {max 0.52} 10.0 max
} -returnCodes error -result {no OpenSTA arrival under min analysis}

proc fanout_receivers {own} {
    set count 0
    dict for {instance entry} [dict get $own instances] {
        if {[dict get $entry cell] eq "sg13g2_nand2_2" && [dict get $entry pins A] eq "n1"} {
            incr count
        }
    }
    return $count
}

test design-fanout-netlist {the committed fanout route is what its generator writes, twenty sg13g2_nand2_2 inputs on one sg13g2_inv_1, timed through three cells under maximum analysis} -body {
    set copy [file join $scratch fanout_route.v]
    exec tclsh [file join $root designs fanout_route.tcl] 20 $copy
    set own [tecapa::design::read_netlist [file join $root designs fanout_route.v]]
    set spec [dict get $tecapa::paths::routes fanout20]
    set route [tecapa::paths::traced $own [dict get $spec from] fall [dict get $spec to] [dict get $spec vector]]
    list [expr {[tecapa::kit::read_file $copy] eq [tecapa::kit::read_file [file join $root designs fanout_route.v]]}] \
        [dict size [dict get $own instances]] [fanout_receivers $own] [lmap stage [dict get $route stages] {dict get $stage instance}] \
        [llength [lmap cell [cells_of $own] {if {$cell in $::written} continue; set cell}]] [dict get $spec analyses]
} -result {1 41 20 {u1 u2 u3} 0 max}

test design-fanout-count {the generator writes the count that it is given, and refuses a count that is no whole number of at least 1} -body {
    set copy [file join $scratch fanout_route_3.v]
    exec tclsh [file join $root designs fanout_route.tcl] 3 $copy
    set own [tecapa::design::read_netlist $copy]
    list [dict size [dict get $own instances]] [fanout_receivers $own] \
        [catch {exec tclsh [file join $root designs fanout_route.tcl] 0 $copy}] \
        [catch {exec tclsh [file join $root designs fanout_route.tcl] 2x $copy}]
} -result {7 3 1 1}

# the carry route under its vector in OpenSTA, on the committed files with their ranges
set carry_sections [tecapa::design::sections [tecapa::kit::read_file [tecapa::design::path sta_log tt]]]
set carry_route [tecapa::paths::stages [tecapa::design::path_points [dict get $carry_sections "path carry"]]]
set carry_state [tecapa::paths::sensitising $netlist $carry_route]
set carry_through [lmap stage [dict get $carry_route stages] {string cat [dict get $stage instance] / [dict get $stage output]}]
set carry [tecapa::paths::sta_delay tt $carry_route $carry_state carry_test $netlist]

# the pins whose arcs the cased timing disables: still under the vector, none on the route
test design-still-pins {the side pins of the carry route are still, its own input pins switch} -body {
    set still [tecapa::paths::still_pins $netlist $carry_route $carry_state]
    set route_inputs [lmap stage [dict get $carry_route stages] {string cat [dict get $stage instance] / [dict get $stage input]}]
    list [expr {[llength $still] > 0}] [llength [lmap pin $route_inputs {if {$pin ni $still} continue; set pin}]] \
        [expr {[lsort $still] eq $still}]
} -result {1 0 1}

test design-still-pins-every-side {every other input pin of a route's cell is still under its vector} -body {
    set still [tecapa::paths::still_pins $netlist $carry_route $carry_state]
    set moving {}
    foreach stage [dict get $carry_route stages] {
        dict for {pin net} [dict get $netlist instances [dict get $stage instance] pins] {
            set name [dict get $stage instance]/$pin
            if {$pin ne [dict get $stage input] && $pin ne [dict get $stage output] && $name ni $still} {
                lappend moving $name
            }
        }
    }
    set moving
} -result {}

test design-still-pins-in-script {the cased script hands the still pins to OpenSTA} -body {
    set text [tecapa::kit::read_file [file join [tecapa::design::path paths_dir tt] carry_test.tcl]]
    regexp {set still \{[^\}]+\}} $text
} -result 1

test design-cased-analyses {the route is timed through the same pins under both analyses, the minimum faster} -body {
    set max [dict get $carry max]
    set min [dict get $carry min]
    list [dict keys $carry] [expr {[dict get $min arrival] < [dict get $max arrival]}] \
        [llength [dict get $min stages]] [llength [dict get $max stages]]
} -result [list {max min} 1 [llength $carry_through] [llength $carry_through]]

test design-cased-lower-load {every stage but the last sees a smaller load under minimum analysis} -body {
    set smaller {}
    foreach max [lrange [dict get $carry max stages] 0 end-1] min [lrange [dict get $carry min stages] 0 end-1] {
        lappend smaller [expr {[dict get $min output_cap] < [dict get $max output_cap]}]
    }
    lsort -unique $smaller
} -result 1

test design-table-outside {a stage whose slew lies below its table gets no table delay, the others theirs} -body {
    set cased [dict get $carry max]
    set stages [dict get $cased stages]
    lset stages 1 [dict replace [lindex $stages 1] input_slew 0.01]
    set delays [tecapa::paths::table_delays tt $netlist [dict replace $cased stages $stages] $carry_state]
    list [lindex $delays 1] [llength [lsearch -all -exact $delays {}]] [expr {[lindex $delays 0] > 0}]
} -result {{} 1 1}

test design-cased-no-min {a route log without its minimum path fails} -body {
    set text [tecapa::kit::read_file [file join [tecapa::design::path paths_dir tt] carry_test.log]]
    tecapa::paths::cased_paths [lindex [split [string map [list "== path min" \x01] $text] \x01] 0] $carry_through carry.log
} -returnCodes error -result {carry.log holds no path under min analysis}

test design-cased-other-route {a route timed through other pins fails} -body {
    set text [tecapa::kit::read_file [file join [tecapa::design::path paths_dir tt] carry_test.log]]
    tecapa::paths::cased_paths $text [lreplace $carry_through end end other/Y] carry.log
} -returnCodes error -match glob -result {under the vector and max analysis OpenSTA timed another route: *}

# the merge of a corner's libraries for ABC, on made-up files whose first templates share a name
proc merged_groups {names} {
    set paths [lmap name $names {file join $::here cases $name}]
    set out [tecapa::design::merge_libraries $paths ff [file join $::scratch merged_[join $names _]]]
    set text [tecapa::kit::read_file $out]
    list [lmap {name body} [tecapa::kit::groups $text lu_table_template] {set name}] \
        [lmap {name body} [tecapa::kit::groups $text input_voltage] {set name}] \
        [lmap {name body} [tecapa::kit::groups $text cell] {set name}] \
        [regexp -all {library \(tecapa_ff\)} $text]
}

test design-merge-shared-first {every template of both files is kept when their first templates share a name} -body {
    merged_groups {merge_first.lib merge_second.lib}
} -result {{tecapa_delay_9x9 tecapa_delay_8x9 tecapa_delay_7x7} merge_b_A {merge_a merge_b} 1}

test design-merge-other-order {the same with the files in the other order} -body {
    merged_groups {merge_second.lib merge_first.lib}
} -result {{tecapa_delay_9x9 tecapa_delay_7x7 tecapa_delay_8x9} merge_b_A {merge_b merge_a} 1}

test design-merge-clash {two templates of one name with different indexes are refused} -body {
    merged_groups {merge_first.lib merge_clash.lib}
} -returnCodes error -match glob -result {*merge_clash.lib and *merge_first.lib hold two lu_table_templates called tecapa_delay_9x9 with different contents}

test design-merge-no-cell {a file without a cell group fails} -body {
    set path [file join $scratch nocell.lib]
    tecapa::model::write_lines $path [list "library (x) \{" "\}"]
    tecapa::design::merge_libraries [list $path] ff [file join $scratch merged_nocell.lib]
} -returnCodes error -match glob -result {*nocell.lib holds no cell group}

cleanupTests
file delete -force $scratch_root
