package require tcltest
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-disable-[pid]-[clock clicks]]
file mkdir $scratch_root
tcltest::configure {*}$argv -tmpdir $scratch_root
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa

# the three_state_disable delay of sg13g2_ebufn_2: the characteriser's disable decks, their
# reading, the direct check's own deck, and a second simulation from a fixed deck
set bench [tecapa::bench::make sg13g2_ebufn_2 tt]
set scratch [tcltest::makeDirectory disable]
set tecapa::pool::quiet 1

proc table_of {name} {
    foreach table [tecapa::bench::tables $::bench] {
        if {[tecapa::bench::table_name $table] eq $name} {
            return $table
        }
    }
    error "no table $name"
}

proc values_of {name slew load} {
    tecapa::deck::transient_values $::bench [table_of $name] $slew $load p0.rise rise
}

proc close_to {expected actual} {
    expr {abs($actual - $expected) <= 1e-9 * max(abs($expected), 1e-12)}
}
tcltest::customMatch close close_to

# the pull
test disable-pull-level {Z driven low by A=0 is pulled to 1, Z driven high by A=1 to 0} -body {
    lmap name {disable_TE_B_A=0 disable_TE_B_A=1} {
        set table [table_of $name]
        list [tecapa::bench::output_before $::bench $table rise] [tecapa::bench::pull_level $::bench $table rise] \
            [tecapa::bench::undriven_after $table] [tecapa::refine::table_loads $table {0.01 0.02}]
    }
} -result {{0 1 1 {0.01 0.02}} {1 0 1 {0.01 0.02}}}

test disable-pull-level-other {a table of another kind has no pull} -body {
    tecapa::bench::pull_level $::bench [table_of quiet_TE_B_A=0] rise
} -returnCodes error -result {quiet_TE_B_A=0 is no disable table}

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

test disable-values-low {Z driven low: the held run pulls to 1.2 V, the pull steps from 0 to 1.2 V over a fiftieth of the slew, the delay ends at 0.12 V} -body {
    set values [values_of disable_TE_B_A=0 0.0966 0.0512993]
    list [dict get $values pull_held] [dict get $values pull] [dict get $values output_off] \
        [dict get $values output_lower] [dict get $values output_upper]
} -result {{0 1.2 1 1.2} {0 0 1e-10 0 1.01932e-10 1.2} 0.12 0.24 0.96}

test disable-values-high {Z driven high: the held run pulls to 0, the pull steps from 1.2 V to 0, the delay ends at 1.08 V} -body {
    set values [values_of disable_TE_B_A=1 0.0966 0.0512993]
    list [dict get $values pull_held] [dict get $values pull] [dict get $values output_off] \
        [dict get $values output_lower] [dict get $values output_upper]
} -result {{0 0 1 0} {0 1.2 1e-10 1.2 1.01932e-10 0} 1.08 0.24 0.96}

test disable-values-stop {the transient runs 1 ns plus 2.5 times the pull's resistance times the load past the input edge's last point} -body {
    dict get [values_of disable_TE_B_A=0 0.0966 0.0512993] tstop
} -match close -result [expr {1e-10 + 0.0966e-9 * ([row_time 1] - [row_time 0]) + 1e-9 + 2.5 * 60e3 * 0.0512993e-12}]

test disable-deck-lines {the disable deck loads Z, pulls it through 60 kohm, runs the held point first and ends the delay at 0.12 V} -body {
    set dir [tecapa::deck::write_deck $::bench [table_of disable_TE_B_A=0] {{0.0966 0.0512993}} [file join $::scratch deck_low]]
    set lines [split [tecapa::kit::read_file [file join $dir deck.sp]] \n]
    list [lsearch -inline $lines "rpull *"] [lsearch -inline $lines "vside_A *"] [lsearch -inline $lines "alter cload*"] \
        [expr {[lsearch $lines "op"] < [lsearch -glob $lines "tran *"]}] [lsearch -inline $lines "meas tran off *"]
} -result {{rpull Z pull 60000} {vside_A A 0 0} {alter cload = 5.12993e-14} 1 {meas tran off when v(Z)=0.12 td=1e-10 cross=1}}

# reading a disable point
proc raw {changes} {
    set raw [dict create p0.rise.held 0.02 p0.rise.before 0.0 p0.rise.after 1.19 p0.rise.off 5e-10 \
        p0.rise.lower 1e-9 p0.rise.upper 5e-9 p0.rise.steps 100]
    return [dict merge $raw $changes]
}

proc read_low {changes} {
    set plan [tecapa::deck::plan $::bench disable 0.0966e-9 0.0512993e-12 rise]
    tecapa::measure::read_disable $::bench [table_of disable_TE_B_A=0] [raw $changes] p0.rise 0.0966 0.0512993 rise $plan case
}

test disable-read {the delay runs from the input's 50 % crossing to the 0.12 V crossing, the slew from 20 to 80 %} -body {
    set result [read_low {}]
    list [format %.6g [dict get $result delay_rise]] [format %.6g [dict get $result slew_rise]]
} -result [list [format %.6g [expr {0.5 - 0.1 - 0.0966 * ([row_time 0.5] - [row_time 0])}]] 4]

test disable-read-held-within {an enabled output held 4.99 % of VDD from its rail against the pull passes} -body {
    dict exists [read_low [dict create p0.rise.held [expr {0.0499 * 1.2}]]] delay_rise
} -result 1

test disable-read-held-past {an enabled output held 5.01 % of VDD from its rail against the pull fails: the pull would end the delay itself} -body {
    read_low [dict create p0.rise.held [expr {0.0501 * 1.2}]]
} -returnCodes error -match glob -result {case: the enabled output holds 0.06012 V against the pull, more than 5 % of VDD*}

test disable-read-before {an output 1.1 % of VDD off its rail before the edge fails} -body {
    read_low [dict create p0.rise.before [expr {0.011 * 1.2}]]
} -returnCodes error -match glob -result {case: output before the rise edge*not within 1 % of its rail*}

test disable-read-after {an output that ends 1 mV short of the 0.12 V threshold fails, 1 mV past it passes} -body {
    list [catch {read_low [dict create p0.rise.after 0.119]} message] $message \
        [dict exists [read_low [dict create p0.rise.after 0.121]] delay_rise]
} -result {1 {case: the output is 0.119 V at the end of the rise edge at slew 0.0966, load 0.0512993, not past 0.12 V} 1}

test disable-read-after-high {for Z driven high, an output that ends above 1.08 V fails} -body {
    set plan [tecapa::deck::plan $::bench disable 0.0966e-9 0.0512993e-12 rise]
    set raw [raw [dict create p0.rise.held 1.18 p0.rise.before 1.2 p0.rise.after 1.081]]
    tecapa::measure::read_disable $::bench [table_of disable_TE_B_A=1] $raw p0.rise 0.0966 0.0512993 rise $plan case
} -returnCodes error -match glob -result {*not past 1.08 V}

test disable-read-names {a disable point reads its held level, rails, threshold and slew crossings and steps} -body {
    tecapa::measure::names [table_of disable_TE_B_A=0] 1
} -result {p0.rise.held p0.rise.before p0.rise.after p0.rise.off p0.rise.lower p0.rise.upper p0.rise.steps}

test disable-read-no-crossing {a threshold that ngspice never saw crossed is an error of the job, never a default} -body {
    tecapa::measure::parse "meas off failed!\np0.rise.off = \n" [tecapa::measure::names [table_of disable_TE_B_A=0] 1] case
} -returnCodes error -match glob -result {case: ngspice reports*}

# real runs: the product's deck, once as written, once with the pull on the wrong rail and once
# with the transient cut short of the crossing
set point {{0.0966 0.0054993}}
set good [tecapa::deck::write_deck $bench [table_of disable_TE_B_A=0] $point [file join $scratch good]]
proc variant {name map} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach file {cell.sp .spiceinit} {
        file copy -force [file join $::good $file] [file join $dir $file]
    }
    set text [string map $map [tecapa::kit::read_file [file join $::good deck.sp]]]
    if {$text eq [tecapa::kit::read_file [file join $::good deck.sp]]} {
        error "variant $name changes nothing"
    }
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $text
    close $f
    return $dir
}
set values [tecapa::deck::transient_values $bench [table_of disable_TE_B_A=0] 0.0966 0.0054993 p0.rise rise]
set wrong_rail [variant wrong_rail [list [dict get $values pull] [string map {" 1.2" " 0"} [dict get $values pull]]]]
set short [variant short [list "tran [dict get $values tstep] [dict get $values tstop]" "tran [dict get $values tstep] 2.5e-10" \
    "at=[dict get $values end]" "at=2.4e-10"]]
set runs [tecapa::pool::run [list $good $wrong_rail $short] 2]

proc read_real {dir} {
    tecapa::measure::read_deck $::bench [table_of disable_TE_B_A=0] $::point $dir
}

test disable-run-good {the deck as written gives a delay and a slew} -body {
    set result [dict get [read_real $good] {0.0966 0.0054993}]
    list [expr {[dict get $result delay_rise] > 0.05 && [dict get $result delay_rise] < 0.5}] \
        [expr {[dict get $result slew_rise] > 0.2 && [dict get $result slew_rise] < 2}]
} -result {1 1}

test disable-run-wrong-rail {with the pull on the rail Z is driven to, Z never reaches the threshold and the job fails} -body {
    read_real $wrong_rail
} -returnCodes error -match glob -result {*ngspice reports 'Error: measure  off *'}

test disable-run-short {a transient that ends before Z reaches the threshold fails} -body {
    read_real $short
} -returnCodes error -match glob -result {*ngspice reports 'Error: measure  off *'}

# the direct check's own deck
test disable-direct-levels {the direct check draws Z from the rail the function drives it to and ends at a tenth of VDD from it} -body {
    set dir [file join $scratch direct_low]
    tecapa::direct::disable_deck $bench TE_B A=1 rise {{0.0966 0.0054993}} $dir
    set lines [split [tecapa::kit::read_file [file join $dir deck.sp]] \n]
    list [lsearch -inline $lines "rdraw *"] [lsearch -inline $lines "meas tran released *"] \
        [lsearch -inline $lines "alter @vdraw*"]
} -result {{rdraw Z far 60000} {meas tran released when v(Z)=1.08 cross=last} {alter @vdraw[pwl] = [ 0 1.2 2e-10 1.2 2.00966e-10 0 ]}}

test disable-direct-not-disabling {a pin edge that does not turn the output off has no disable deck} -body {
    tecapa::direct::driven_level $bench TE_B {A 0} fall
} -returnCodes error -result {sg13g2_ebufn_2: the fall edge of TE_B in {A 0} does not turn the output off}

test disable-direct-constants {the direct check's definition and the characteriser's are written apart and both state 60 kohm and a tenth of VDD} -body {
    list $tecapa::direct::draw_ohm $tecapa::direct::release_share $tecapa::deck::pull_ohm $tecapa::deck::disable_fraction
} -result {60e3 0.1 60e3 0.1}

# the disable part of the direct-timing report
# the point of every made-up comparison, and a library for the points file to name
set point {series cell_rise pin TE_B edge rise state A=1 slew 0.1 load 0.01}

test disable-direct-report {direct-timing prints the worst of the disable tables apart from the cell's worst, here in the second of three} -body {
    set build [file join $scratch report_build]
    tecapa::model::write_lines [tecapa::layout::path $build lib tt sg13g2_ebufn_2] {library}
    set timings [dict create sg13g2_ebufn_2 [list [list {cell_rise of x} 0.1 0.1045 $point] \
        [list {cell_rise of the disable arc of a} 0.2 0.201 $point] [list {cell_fall of the disable arc of b} 0.2 0.203 $point]]]
    set pass [tecapa::direct::report_timing $build tt $timings sg13g2_ebufn_2]
    list $pass [lindex [split [tecapa::kit::read_file [tecapa::layout::path $build checks tt direct-timing]] \n] 1]
} -result {1 {  of which three_state_disable: 2 delays and slews, worst error 3.00 ps (1.50 %, allowed 10.00 ps) at cell_fall of the disable arc of b}}

test disable-direct-report-other-order {the disable worst is found with the larger error first too} -body {
    set build [file join $scratch report_build_2]
    tecapa::model::write_lines [tecapa::layout::path $build lib tt sg13g2_ebufn_2] {library}
    set timings [dict create sg13g2_ebufn_2 [list [list {cell_fall of the disable arc of b} 0.2 0.203 $point] \
        [list {cell_rise of the disable arc of a} 0.2 0.201 $point] [list {cell_rise of x} 0.1 0.1045 $point]]]
    tecapa::direct::report_timing $build tt $timings sg13g2_ebufn_2
    lindex [split [tecapa::kit::read_file [tecapa::layout::path $build checks tt direct-timing]] \n] 1
} -result {  of which three_state_disable: 2 delays and slews, worst error 3.00 ps (1.50 %, allowed 10.00 ps) at cell_fall of the disable arc of b}

# the written disable tables against the kit's
proc kit_disable {} {
    set library [tecapa::kit::library tt]
    set text [dict get $library text]
    set header [tecapa::kit::header_text $text kit]
    set group [tecapa::kit::cell_group $text sg13g2_ebufn_2 kit]
    foreach arc [tecapa::specify::liberty_arcs "[string range $header 0 end-1]$group\n\}" sg13g2_ebufn_2 kit] {
        if {[lindex $arc 5] eq "three_state_disable"} {
            return [lindex $arc 3]
        }
    }
}

# a disable arc whose tables are the kit's times a factor per table, on the kit's own index
proc scaled_arc {factors} {
    set tables [dict create]
    dict for {name table} [kit_disable] {
        lassign $table slews loads rows
        set written [dict create]
        foreach slew $slews row $rows {
            foreach load $loads value $row {
                dict set written [list $slew $load] [expr {[dict get $factors $name] * $value}]
            }
        }
        dict set tables $name $written
    }
    return [dict create pin TE_B type three_state_disable tables $tables]
}

test disable-kit-ratio {tables of 2, 3, 4 and 5 times the kit's give those ratios at all 49 points of each} -body {
    set lines [tecapa::report::disable_kit sg13g2_ebufn_2 tt \
        [list [scaled_arc {cell_rise 2 cell_fall 3 rise_transition 4 fall_transition 5}]]]
    lmap line [lsearch -all -inline $lines "| *_*"] {lrange [split $line |] 1 5}
} -result {{{ cell_rise } { 49 } { 2.00 } { 2.00 } { 2.00 }} {{ cell_fall } { 49 } { 3.00 } { 3.00 } { 3.00 }} {{ rise_transition } { 49 } { 4.00 } { 4.00 } { 4.00 }} {{ fall_transition } { 49 } { 5.00 } { 5.00 } { 5.00 }}}

test disable-kit-none {a cell without a disable arc gets no comparison} -body {
    tecapa::report::disable_kit sg13g2_inv_1 tt {}
} -result {}

test disable-kit-outside {a written grid that holds no point of the kit's index fails} -body {
    set arc [dict create pin TE_B type three_state_disable tables [dict create cell_rise \
        [dict create {3.0 1.0} 0.1 {3.0 2.0} 0.2 {4.0 1.0} 0.3 {4.0 2.0} 0.4]]]
    tecapa::report::disable_kit sg13g2_ebufn_2 tt [list $arc]
} -returnCodes error -result {no point of the kit's cell_rise index of sg13g2_ebufn_2 lies within the written grid}

# a second simulation, the fixed deck tests/cases/ebufn_2_disable_second.sp, against the committed
# Liberty at slew 0.3294 ns and load 0.0054993 pF. Its two values differ by more than a factor of 2,
# so a swapped high and low fails as a factor of 2 does
source [file join $here edge_fill.tcl]

test disable-second-edge-fill {the 20 and 80 % instants lie a slew apart from the edge's first point, a falling edge passes them mirrored, and the stop counts from the last point} -body {
    set rows [edge_read $edge_path]
    set first [lindex $rows 0]
    foreach {time share} $rows {
        if {$share == 0.2} {
            set row20 $time
        }
    }
    lassign [edge_fill "{{at rise 0.2 0.0186 0.2}} {{at rise 0.2 0.0186 0.8}} {{at fall 0.2 0.0186 0.8}}\
        {{at fall 0.2 0.0186 0.2}} {{after 0.2 0.0186 0.1}}" $rows] low high fall_high fall_low stop
    set rise [edge_fill "{{source rise 0.2 0.0186 1.2}}" $rows]
    set fall [edge_fill "{{source fall 0.2 0.0186 1.2}}" $rows]
    list [expr {abs($low - (0.2 + ($row20 - $first) * 0.0186) * 1e-9) < 1e-17}] \
        [expr {abs($high - $low - 0.0186e-9) < 1e-17}] \
        [expr {abs($fall_high - $low) < 1e-17 && abs($fall_low - $high) < 1e-17}] \
        [expr {abs($stop - (0.2 + ([lindex $rows end-1] - $first) * 0.0186 + 0.1) * 1e-9) < 1e-17}] \
        [expr {[llength $rise] == [llength $rows] + 2}] [lrange $rise 0 3] [lindex $rise end] \
        [lrange $fall 0 3] [lindex $fall end] [expr {[lindex $rise end-1] == [lindex $fall end-1]}]
} -result {1 1 1 1 1 {0 0 2e-10 0} 1.2 {0 1.2 2e-10 1.2} 0 1}

test disable-second-edge-missing {a missing input edge table fails} -body {
    edge_read [file join $scratch no_edge.csv]
} -returnCodes error -match glob -result {no input edge table */no_edge.csv}

test disable-second-edge-garbled {a garbled input edge table fails, a repeated time and a share just past 0 or 1 at either end included} -body {
    join [lmap change {generator header empty blank fields number infinite order repeat first last} {
        if {![catch {edge_parse [edge_variant $change] $change} message]} {
            set message "$change: read"
        }
        set message
    }] \n
} -match glob -result {generator: line 1 is no generator comment
header: line 2 is not the header time,share
empty: the shares do not run from 0 to 1
blank: line 6 is not a time and a share:*
fields: line 6 is not a time and a share: *,0.1
number: line 6 is not a time and a share: *,half
infinite: line 6 is not a time and a share: Inf,*
order: line 7 does not rise in time and share: *
repeat: line 7 does not rise in time and share: *
first: the shares do not run from 0 to 1
last: the shares do not run from 0 to 1}

test disable-second-edge-placeholder {an unknown, short or garbled placeholder fails} -body {
    set rows [edge_read $edge_path]
    lmap text {"{{ramp rise 0.2 0.0186 1.2}}" "{{at rise 0.2 0.0186}}" "{{at up 0.2 0.0186 0.5}}" "{{after 0.2 fast 0.1}}"} {
        catch {edge_fill $text $rows} message
        set message
    }
} -result {{unknown placeholder {{ramp rise 0.2 0.0186 1.2}}} {unknown placeholder {{at rise 0.2 0.0186}}} {placeholder {{at up 0.2 0.0186 0.5}} has no edge rise or fall} {placeholder {{after 0.2 fast 0.1}} holds 'fast'}}

# run folder, its deck filled from the input edge
set second [file join $scratch second]
file mkdir $second
set f [open [file join $here cases ebufn_2_disable_second.sp]]
set deck [read $f]
close $f
set f [open [file join $second deck.sp] w]
puts -nonewline $f [edge_fill $deck [edge_read $edge_path]]
close $f
file copy [file join $good .spiceinit] [file join $second .spiceinit]
file copy [file join $good cell.sp] [file join $second cell.sp]
set second_runs [tecapa::pool::run [list $second] 1]

proc committed {name} {
    set lib [file join [file dirname $::here] liberty tt sg13g2_ebufn_2.lib]
    foreach arc [tecapa::specify::liberty_arcs [tecapa::kit::read_file $lib] sg13g2_ebufn_2 $lib] {
        lassign $arc input output condition tables when type
        if {$input eq "TE_B" && $type eq "three_state_disable"} {
            lassign [dict get $tables $name] slews loads rows
            return [lindex $rows [tecapa::specify::position $slews 0.3294 slew] [tecapa::specify::position $loads 0.0054993 load]]
        }
    }
    error "$lib has no three_state_disable group of TE_B"
}

test disable-second {the fixed deck gives the committed cell_rise and cell_fall within 2 %, and the two differ by more than a factor of 2} -body {
    set results [tecapa::measure::read_results [file join $second ngspice.log] {second.cell_rise second.cell_fall}]
    set rise [expr {[dict get $results second.cell_rise] * 1e9}]
    set fall [expr {[dict get $results second.cell_fall] * 1e9}]
    puts [format "disable-second: fixed deck cell_rise %.6f ns, cell_fall %.6f ns; committed %.6f ns, %.6f ns" \
        $rise $fall [committed cell_rise] [committed cell_fall]]
    list [expr {abs($rise - [committed cell_rise]) <= 0.02 * $rise}] [expr {abs($fall - [committed cell_fall]) <= 0.02 * $fall}] \
        [expr {$rise > 2.0 * $fall}]
} -result {1 1 1}

test disable-direct-defined {the written disable transition must be the scalar 0: 0 passes, 0.001 ns and a table of zeros fail} -body {
    lmap table {{{} {} {{0.0}}} {{} {} {{0.001}}} {{0.1 0.2} {0.01 0.02} {{0 0} {0 0}}}} {
        catch {tecapa::direct::defined $table $tecapa::direct::disable_transition case}
    }
} -result {0 1 1}

test disable-direct-defined-own {the direct check states the disable transition apart from the characteriser, and both state 0} -body {
    list $tecapa::direct::disable_transition $tecapa::timing::disable_transition
} -result {0.0 0.0}

cleanupTests
file delete -force $scratch_root
