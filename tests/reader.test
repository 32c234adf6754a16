package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa

proc case {name} {
    set path [file join $::here cases $name]
    return [tecapa::kit::read_library [tecapa::kit::read_file $path] $name]
}

proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * abs($e) + 1e-21} {return 0}
    }
    return 1
}
tcltest::customMatch close close_to

# a bench on a case header, with the kit's inverter netlist left out
proc bench_of {library} {
    dict create cell case corner tt function "!A" inputs {A} output Y ports {Y A VDD VSS} netlist "" \
        section mos_tt temp 25 vdd 1.2 thresholds [dict get $library thresholds] derate [dict get $library derate]
}

# the committed input edge's time at a share that is one of its rows, read apart from the reader
proc row_time {share} {
    set f [open [file join [file dirname $::here] decks input_edge.csv]]
    set lines [lrange [split [string trim [read $f]] \n] 2 end]
    close $f
    foreach line $lines {
        lassign [split $line ,] time value
        if {$value == $share} {
            return $time
        }
    }
    error "no row at share $share"
}
proc first_time {} {
    set f [open [file join [file dirname $::here] decks input_edge.csv]]
    set line [lindex [split [read $f] \n] 2]
    close $f
    return [lindex [split $line ,] 0]
}

# edge length
test reader-edge-10-90 {with 10 and 90 % thresholds on the rise the table's time from share 0.1 to 0.9 is the slew, with 20 and 80 % on the fall that from 0.2 to 0.8} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    list [tecapa::deck::edge_unit $bench 1e-9 rise] [tecapa::deck::edge_unit $bench 1e-9 fall]
} -match close -result [list [expr {1e-9 / ([row_time 0.9] - [row_time 0.1])}] [expr {1e-9 / ([row_time 0.8] - [row_time 0.2])}]]

test reader-edge-derate {a derate of 0.5 halves the edge} -body {
    set bench [bench_of [case derate_half.lib]]
    list [tecapa::deck::edge_unit $bench 1e-9 rise] [tecapa::deck::edge_duration $bench 1e-9 fall]
} -match close -result [list 0.5e-9 [expr {0.5e-9 * ([row_time 1] - [first_time])}]]

test reader-window-10-90 {the rising window runs from the 10 to the 90 % crossing of the edge and spans 0.8 VDD} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    tecapa::deck::window $bench [tecapa::deck::plan $bench held 0.8e-9 0 rise]
} -match close -result [list [expr {0.1e-9 + 0.8e-9 * ([row_time 0.1] - [first_time]) / ([row_time 0.9] - [row_time 0.1])}] \
    [expr {0.1e-9 + 0.8e-9 * ([row_time 0.9] - [first_time]) / ([row_time 0.9] - [row_time 0.1])}] [expr {0.8 * 1.2}]]

test reader-window-fall {the falling window starts where the voltage passes the upper threshold and spans minus 0.6 VDD} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    tecapa::deck::window $bench [tecapa::deck::plan $bench held 0.6e-9 0 fall]
} -match close -result [list [expr {0.1e-9 + 0.6e-9 * ([row_time 0.2] - [first_time]) / ([row_time 0.8] - [row_time 0.2])}] \
    [expr {0.1e-9 + 0.6e-9 * ([row_time 0.8] - [first_time]) / ([row_time 0.8] - [row_time 0.2])}] [expr {-0.6 * 1.2}]]

test reader-edge-points {the edge holds still until its start and reaches the rail at the end of its time} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    set plan [tecapa::deck::plan $bench held 0.8e-9 0 rise]
    set points [tecapa::deck::ramp $bench $plan]
    list [lrange $points 0 3] [expr {abs([lindex $points end-1] - 0.1e-9 - [dict get $plan duration]) < 1e-20}] [lindex $points end]
} -result {{0 0.0 1e-10 0} 1 1.2}

# fitted end of a switching transient, on a derate of 0.5: slew 0.6 ns makes the edge's unit
# 0.3 ns, and an output slew of 0.1 ns is 0.05 ns between thresholds
test reader-finish {input crossing, delay and three output slews between thresholds} -body {
    set bench [bench_of [case derate_half.lib]]
    list [tecapa::deck::finish $bench 0.6 rise 0.2 0.1] [tecapa::deck::finish $bench 0.6 fall 0.3 0.2]
} -match close -result [list [expr {0.3e-9 * ([row_time 0.5] - [first_time]) + 0.2e-9 + 0.15e-9}] \
    [expr {0.3e-9 * ([row_time 0.5] - [first_time]) + 0.3e-9 + 0.3e-9}]]

test reader-finish-negative {a delay that ends before the ramp's crossing gives no negative time} -body {
    tecapa::deck::finish [bench_of [case derate_half.lib]] 0.6 rise -0.5 0.1
} -match close -result 0.0

# on a derate of 0.5 the edge of slew 0.6 ns lasts 0.3 ns per unit of the table, and a fitted
# transient lasts at least that and 0.1 ns
proc edge_floor {} {
    expr {0.3e-9 * ([row_time 1] - [first_time]) + 0.1e-9}
}

test reader-plan-fitted {an expected time of 1 ns ends the transient 1.5 times later} -body {
    set plan [tecapa::deck::plan [bench_of [case derate_half.lib]] switching 0.6e-9 0.02e-12 rise 1e-9]
    list [dict get $plan stop] [dict get $plan fitted]
} -match close -result {1.6e-9 1}

test reader-plan-floor-within {1.5 times an expected time 1 % short of the floor ends before the edge and 0.1 ns, which win} -body {
    dict get [tecapa::deck::plan [bench_of [case derate_half.lib]] switching 0.6e-9 0.02e-12 rise [expr {0.99 * [edge_floor] / 1.5}]] stop
} -match close -result [expr {0.1e-9 + [edge_floor]}]

test reader-plan-floor-past {1.5 times an expected time 1 % past the floor ends after the edge and 0.1 ns} -body {
    dict get [tecapa::deck::plan [bench_of [case derate_half.lib]] switching 0.6e-9 0.02e-12 rise [expr {1.01 * [edge_floor] / 1.5}]] stop
} -match close -result [expr {0.1e-9 + 1.01 * [edge_floor]}]

test reader-plan-plain {without an expected time the transient settles 1 ns plus 25 ns per pF after the edge's last point} -body {
    set plan [tecapa::deck::plan [bench_of [case derate_half.lib]] switching 0.6e-9 0.02e-12 rise]
    list [dict get $plan stop] [dict get $plan fitted]
} -match close -result [list [expr {0.1e-9 + 0.3e-9 * ([row_time 1] - [first_time]) + 1e-9 + 0.5e-9}] 0]

test reader-plan-slow-corner {at ss the wait per pF is doubled, at ff it is that of tt} -body {
    lmap corner {ss ff} {
        set bench [dict replace [bench_of [case derate_half.lib]] corner $corner]
        dict get [tecapa::deck::plan $bench switching 0.6e-9 0.2e-12 rise] stop
    }
} -match close -result [list [expr {0.1e-9 + 0.3e-9 * ([row_time 1] - [first_time]) + 1e-9 + 10e-9}] \
    [expr {0.1e-9 + 0.3e-9 * ([row_time 1] - [first_time]) + 1e-9 + 5e-9}]]

test reader-plan-unknown-corner {a corner without a settling scale fails} -body {
    tecapa::deck::plan [dict replace [bench_of [case derate_half.lib]] corner nokit_corner] switching 0.6e-9 0.02e-12 rise
} -returnCodes error -result {no settling scale for corner nokit_corner}

test reader-step-fitted {a fitted transient steps at most a 200th of its length, a plain one a 400th} -body {
    set bench [bench_of [case derate_half.lib]]
    set table [dict create kind switching pin A state {} edges {rise fall} enable 0]
    list [dict get [tecapa::deck::transient_values $bench $table 0.6 0.00002 p0.rise rise 1e-9] tmax] \
        [dict get [tecapa::deck::transient_values $bench $table 0.6 0.00002 p0.rise rise] tmax]
} -match close -result [list [expr {1.6e-9 / 200}] [expr {(0.1e-9 + 0.3e-9 * ([row_time 1] - [first_time]) + 1e-9 + 25e-9 * 0.00002) / 400}]]

# a measured edge whose output moved 0.1 ns between the output's slew thresholds
proc raw_edge {key} {
    dict create $key.q -1e-15 $key.q1 0.96e-15 $key.q2 1.44e-15 $key.before 0 $key.after 1.2 $key.mid 0.5e-9 \
        $key.lower 0.45e-9 $key.upper 0.55e-9 $key.steps 100 \
        $key.qpre -0.2e-15 $key.qtail -0.3e-15 $key.qpost -0.1e-15 $key.qall -1.6e-15
}

test reader-segments-falling {a falling edge's first segment runs from the upper slew threshold down to the delay threshold} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    set table [dict create kind switching pin A state {}]
    set values [tecapa::measure::read_edge $bench $table [raw_edge p0.fall] p0.fall 0.1 0.01 fall deck]
    list [dict get $values fall_1] [dict get $values fall_2]
} -match close -result [list [expr {0.96 / 0.36}] [expr {1.44 / 0.36}]]

test reader-segments-rising {a rising edge's segments span 10 to 50 and 50 to 90 % with thresholds at 10 and 90 %} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    set table [dict create kind switching pin A state {}]
    set raw [dict create p0.rise.q -1e-15 p0.rise.q1 -0.96e-15 p0.rise.q2 -1.44e-15 p0.rise.before 1.2 p0.rise.after 0 \
        p0.rise.mid 0.5e-9 p0.rise.lower 0.55e-9 p0.rise.upper 0.45e-9 p0.rise.steps 100 \
        p0.rise.qpre -0.1e-15 p0.rise.qtail -0.2e-15 p0.rise.qpost 0 p0.rise.qall -1.3e-15]
    set values [tecapa::measure::read_edge $bench $table $raw p0.rise 0.1 0.01 rise deck]
    list [dict get $values rise_1] [dict get $values rise_2]
} -match close -result {2.0 3.0}

test reader-split-thresholds {the split divides by the whole swing whatever the slew thresholds, while the window value divides by the swing between them} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    set table [dict create kind switching pin A state {}]
    set raw [dict replace [raw_edge p0.rise] p0.rise.before 1.2 p0.rise.after 0]
    set values [tecapa::measure::read_edge $bench $table $raw p0.rise 0.1 0.01 rise deck]
    lmap figure {rise rise_whole rise_pre rise_inside rise_tail rise_post} {dict get $values $figure}
} -match close -result [list [expr {1.0 / 0.96}] [expr {1.6 / 1.2}] [expr {0.2 / 1.2}] [expr {1.0 / 1.2}] [expr {0.3 / 1.2}] [expr {0.1 / 1.2}]]

test reader-segments-split {the split is the edge's crossing of the delay threshold, in time order on both edges} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    set rise [tecapa::deck::plan $bench held 1e-9 0 rise]
    set fall [tecapa::deck::plan $bench held 1e-9 0 fall]
    list [lindex [tecapa::deck::segments $bench $rise] 0] [lindex [tecapa::deck::window $bench $rise] 0] \
        [lindex [tecapa::deck::segments $bench $fall] 0] [lindex [tecapa::deck::window $bench $fall] 0]
} -match close -result [list \
    [expr {0.1e-9 + 1e-9 * ([row_time 0.5] - [first_time]) / ([row_time 0.9] - [row_time 0.1])}] \
    [expr {0.1e-9 + 1e-9 * ([row_time 0.1] - [first_time]) / ([row_time 0.9] - [row_time 0.1])}] \
    [expr {0.1e-9 + 1e-9 * ([row_time 0.5] - [first_time])}] [expr {0.1e-9 + 1e-9 * ([row_time 0.2] - [first_time])}]]

test reader-slew-derate {with a derate of 0.5 the written slew is twice the measured time} -body {
    set bench [bench_of [case derate_half.lib]]
    set table [dict create kind switching pin A state {}]
    set values [tecapa::measure::read_edge $bench $table [raw_edge p0.fall] p0.fall 0.1 0.01 fall deck]
    dict get $values slew_fall
} -match close -result 0.2

test reader-slew-plain {with a derate of 1 the written slew is the measured time} -body {
    set bench [bench_of [case thresholds_10_90.lib]]
    set table [dict create kind switching pin A state {}]
    set values [tecapa::measure::read_edge $bench $table [raw_edge p0.fall] p0.fall 0.1 0.01 fall deck]
    list [dict get $values slew_fall] [dict get $values delay_fall]
} -match close -result [list 0.1 [expr {(0.5e-9 - (0.1e-9 + 0.1e-9 * ([row_time 0.5] - [first_time]))) * 1e9}]]

test reader-derate-garbled {a derate above 1 fails and is named} -body {
    tecapa::kit::parse_derate "  slew_derate_from_library : 1.5;\n" case.lib
} -returnCodes error -match glob -result {case.lib: slew_derate_from_library is '1.5'*}

# units
test reader-units-ff-ps {loads in fF and times in ps come back as pF and ns} -body {
    tecapa::kit::table_index [case units_ff_ps.lib] sg13g2_inv_1
} -result {{0.02 0.2} {0.001 0.01 0.1}}

test reader-units-pf-ns {the same index in pF and ns stays as it is} -body {
    tecapa::kit::table_index [case thresholds_10_90.lib] sg13g2_inv_1
} -result {{0.02 0.2} {0.001 0.01 0.1}}

test reader-units-unknown-time {a time unit that Liberty does not know fails and is named} -body {
    case unit_unknown.lib
} -returnCodes error -match glob -result {unit_unknown.lib: time_unit '1us' is none of *}

test reader-units-unknown-load {a load unit of nF fails and is named} -body {
    case unit_nf.lib
} -returnCodes error -match glob -result {unit_nf.lib: capacitive_load_unit (1,nf) is neither ff nor pf}

test reader-units-written {a library in fF is written and read back in its own unit} -setup {
    set dir [file join [tcltest::temporaryDirectory] tecapa-units-[pid]]
    file mkdir $dir
    set saved [tecapa::kit::library tt]
} -body {
    dict set tecapa::kit::library_cache tt [dict merge $saved [dict create cap_unit (1,ff) cap_pf 0.001]]
    set figures [dict create A [dict create rise 2.5 fall 2.7 capacitance 2.6 rise_range {2.0 3.0} fall_range {2.1 3.1}]]
    set path [tecapa::liberty::write sg13g2_inv_1 tt $figures {} [file join $dir inv.lib] "tests/reader.test"]
    set text [tecapa::kit::read_file $path]
    list {*}[regexp -inline {capacitive_load_unit \S+;} $text] {*}[regexp -inline {rise_capacitance : \S+;} $text] \
        [dict get [tecapa::liberty::read_pins $path] A rise_capacitance]
} -cleanup {
    dict set tecapa::kit::library_cache tt $saved
    file delete -force $dir
} -result {{capacitive_load_unit (1,ff);} {rise_capacitance : 2.5;} 2.5}

test reader-kit-capacitance-ff {the kit's pin capacitances in fF are read in fF} -body {
    set library [case units_ff_ps.lib]
    set saved [tecapa::kit::library tt]
    try {
        dict set tecapa::kit::library_cache tt $library
        set pins [tecapa::kit::pin_capacitances sg13g2_inv_1 tt]
    } finally {
        dict set tecapa::kit::library_cache tt $saved
    }
    dict values [dict get $pins A]
} -match close -result {3.1 3.2 3.0}

# index order
test reader-template-swapped {a template with the load first is transposed} -body {
    tecapa::kit::table_index [case template_swapped.lib] sg13g2_inv_1
} -result {{0.02 0.2} {0.001 0.01 0.1}}

test reader-template-other {a template over another variable fails and is named} -body {
    tecapa::kit::table_index [case template_swapped.lib] sg13g2_nand2_2
} -returnCodes error -match glob -result {*template voltage_3x2 of sg13g2_nand2_2 is indexed by input_voltage and input_net_transition*}

test reader-kit-index {the kit's own grid of sg13g2_inv_1 at tt} -body {
    tecapa::kit::index sg13g2_inv_1 tt
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}

# cell functions
test reader-function-garbled {a NOR in place of the kit's NAND fails and names both} -body {
    tecapa::kit::compare_function sg13g2_nand2_2 [tecapa::kit::cell sg13g2_nand2_2] [case functions.lib]
} -returnCodes error -result {functions.lib: function of sg13g2_nand2_2 is '!(A+B)' in the kit, and tecapa has '!(A&B)'}

test reader-function-spelling {the same mux in the kit's spelling passes} -body {
    tecapa::kit::compare_function sg13g2_mux2_1 [tecapa::kit::cell sg13g2_mux2_1] [case functions.lib]
} -result {}

test reader-three-state {a three-state condition of the other sense fails} -body {
    tecapa::kit::compare_function sg13g2_ebufn_2 [tecapa::kit::cell sg13g2_ebufn_2] [case functions.lib]
} -returnCodes error -match glob -result {*three_state of sg13g2_ebufn_2 is '!TE_B' in the kit, and tecapa has 'TE_B'}

test reader-function-unknown-pin {a kit function over a pin tecapa does not know fails} -body {
    tecapa::kit::compare_function sg13g2_xor2_1 [tecapa::kit::cell sg13g2_xor2_1] [case functions.lib]
} -returnCodes error -match glob -result {*function of sg13g2_xor2_1 is '(A^C)' in the kit*}

test reader-function-kit {every kit cell of the release agrees with the kit's Liberty at tt} -body {
    set failed {}
    foreach cell [tecapa::kit::cell_names] {
        if {[catch {tecapa::kit::check_function $cell tt} message]} {
            lappend failed $message
        }
    }
    set failed
} -result {}

cleanupTests
