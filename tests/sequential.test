package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

set here [file dirname [file normalize [info script]]]
tecapa::kit::use ihp-sg13g2
set bench [tecapa::bench::make sg13g2_dfrbp_1 tt]
set tables [tecapa::bench::tables $bench]

proc table_named {name} {
    foreach table $::tables {
        if {[tecapa::bench::table_name $table] eq $name} {
            return $table
        }
    }
    error "no table $name"
}

test sequential-next-capture {the clock's rising edge stores D, only while RESET_B is high} -body {
    set roles [dict get $bench roles]
    list [tecapa::sequential::next $roles CLK rise {D 1 RESET_B 1 IQ 0}] \
        [tecapa::sequential::next $roles CLK rise {D 0 RESET_B 1 IQ 1}] \
        [tecapa::sequential::next $roles CLK fall {D 0 RESET_B 1 IQ 1}] \
        [tecapa::sequential::next $roles CLK rise {D 1 RESET_B 0 IQ 0}] \
        [tecapa::sequential::next $roles RESET_B fall {CLK 1 D 1 IQ 1}] \
        [tecapa::sequential::next $roles D rise {CLK 1 RESET_B 1 IQ 0}]
} -result {1 0 1 0 0 0}

test sequential-switching-tables {rising_edge and reset move both outputs, a table for each output} -body {
    lmap table $tables {
        if {[dict get $table kind] ne "switching"} continue
        tecapa::bench::table_name $table
    }
} -result {switching_CLK_D=1.RESET_B=1.IQ=0_Q switching_CLK_D=1.RESET_B=1.IQ=0_Q_N switching_CLK_D=0.RESET_B=1.IQ=1_Q switching_CLK_D=0.RESET_B=1.IQ=1_Q_N switching_RESET_B_CLK=0.D=0.IQ=1_Q switching_RESET_B_CLK=0.D=0.IQ=1_Q_N switching_RESET_B_CLK=0.D=1.IQ=1_Q switching_RESET_B_CLK=0.D=1.IQ=1_Q_N switching_RESET_B_CLK=1.D=0.IQ=1_Q switching_RESET_B_CLK=1.D=0.IQ=1_Q_N switching_RESET_B_CLK=1.D=1.IQ=1_Q switching_RESET_B_CLK=1.D=1.IQ=1_Q_N}

test sequential-held-shares-grid {a held table grows with the first output's switching table} -body {
    list [tecapa::bench::group [table_named held_CLK_D=1.RESET_B=1.IQ=0_rise_Q]] \
        [tecapa::bench::group [table_named switching_CLK_D=1.RESET_B=1.IQ=0_Q]] \
        [tecapa::bench::group [table_named switching_CLK_D=1.RESET_B=1.IQ=0_Q_N]]
} -result {CLK_D=1.RESET_B=1.IQ=0_Q CLK_D=1.RESET_B=1.IQ=0_Q CLK_D=1.RESET_B=1.IQ=0_Q_N}

test sequential-quiet-edges {the clock's rising edge is quiet only with D like the stored value or under reset} -body {
    lmap table $tables {
        if {[dict get $table kind] ne "quiet" || [dict get $table pin] ne "CLK"} continue
        list [tecapa::logic::state_label [dict get $table state]] [dict get $table edges]
    }
} -result {{D=0.RESET_B=1.IQ=0 {rise fall}} {D=1.RESET_B=1.IQ=1 {rise fall}} {D=1.RESET_B=1.IQ=0 fall} {D=0.RESET_B=1.IQ=1 fall} {D=0.RESET_B=0.IQ=0 {rise fall}} {D=1.RESET_B=0.IQ=0 {rise fall}}}

test sequential-reset-grid {both data levels of a reset grow one grid with their held tables} -body {
    lsort -unique [lmap table $tables {
        if {[dict get $table pin] ne "RESET_B" || [dict get $table kind] eq "quiet"} continue
        tecapa::bench::group $table
    }]
} -result {RESET_B_CLK=0.IQ=1_Q RESET_B_CLK=0.IQ=1_Q_N RESET_B_CLK=1.IQ=1_Q RESET_B_CLK=1.IQ=1_Q_N}

test sequential-preamble-under-reset {an edge under reset starts from the DC solution with RESET_B low} -body {
    set preamble [tecapa::sequential::preamble $bench [table_named quiet_D_CLK=1.RESET_B=0.IQ=0] fall 0.001]
    list [dict get $preamble dc] [dict get $preamble edges]
} -result {{CLK 1 RESET_B 0 D 1} {}}

test sequential-preamble-stored-zero {a stored 0 comes from the DC solution with RESET_B low, then released} -body {
    set preamble [tecapa::sequential::preamble $bench [table_named switching_CLK_D=1.RESET_B=1.IQ=0_Q] rise 0.3]
    list [dict get $preamble dc] [dict get $preamble edges] [format %.3g [dict get $preamble start]]
} -result {{RESET_B 0 CLK 0 D 1} {{RESET_B 0.1e-9 rise}} 1.15e-09}

test sequential-preamble-stored-one {a stored 1 is written by D high and one clock edge, and D moves last} -body {
    set preamble [tecapa::sequential::preamble $bench [table_named switching_CLK_D=0.RESET_B=1.IQ=1_Q] rise 0.001]
    list [dict get $preamble dc] [lmap item [dict get $preamble edges] {lreplace $item 1 1}]
} -result {{RESET_B 0 CLK 0 D 1} {{RESET_B rise} {CLK rise} {CLK fall} {D fall}}}

test sequential-preamble-data-wait {the data edge ends over 2 ns before the measured edge starts} -body {
    set preamble [tecapa::sequential::preamble $bench [table_named switching_CLK_D=0.RESET_B=1.IQ=1_Q] rise 0.001]
    set data [lindex [dict get $preamble edges] end]
    expr {[dict get $preamble start] - ([lindex $data 1] + $tecapa::sequential::preamble_slew) > 2e-9}
} -result 1

test sequential-preamble-load-wait {the wait after the capture grows with the load of the measured output} -body {
    set table [table_named switching_RESET_B_CLK=1.D=1.IQ=1_Q]
    set small [dict get [tecapa::sequential::preamble $bench $table fall 0.001] start]
    set large [dict get [tecapa::sequential::preamble $bench $table fall 0.3] start]
    format %.3g [expr {$large - $small}]
} -result 7.47e-09

test sequential-preamble-reset-rise {RESET_B rising starts from the DC solution, with no preamble edge} -body {
    set preamble [tecapa::sequential::preamble $bench [table_named quiet_RESET_B_CLK=1.D=1.IQ=0] rise 0.001]
    list [dict get $preamble dc] [dict get $preamble edges]
} -result {{CLK 1 D 1 RESET_B 0} {}}

test sequential-check-preamble-wrong {a preamble that leaves the other stored value fails} -body {
    set table [table_named switching_CLK_D=0.RESET_B=1.IQ=1_Q]
    tecapa::sequential::check_preamble $bench $table rise [dict create dc {RESET_B 0 CLK 0 D 0} \
        edges {{RESET_B 1e-10 rise}} start 2e-9]
} -returnCodes error -match glob -result {*leaves 0 stored, not 1}

test sequential-check-preamble-level {a preamble that leaves a pin at the wrong level fails} -body {
    set table [table_named switching_CLK_D=0.RESET_B=1.IQ=1_Q]
    tecapa::sequential::check_preamble $bench $table rise [dict create dc {RESET_B 0 CLK 0 D 1} \
        edges {{RESET_B 1e-10 rise} {CLK 6e-10 rise} {CLK 1.1e-9 fall}} start 4e-9]
} -returnCodes error -match glob -result {*leaves D at 1, not 0}

test sequential-deck-no-inner-node {a deck drives only the ports and forces no inner node} -setup {
    set dir [file join [tcltest::temporaryDirectory] seq_deck]
} -body {
    tecapa::deck::write_deck $bench [table_named held_CLK_D=0.RESET_B=1.IQ=1_rise_Q] {{0.0186 0}} $dir
    set text [tecapa::kit::read_file [file join $dir deck.sp]]
    list [regexp -nocase {\.ic|\.nodeset|xdut\.} $text] [regexp -all {shold_Q\S* (\S+) } $text] \
        [regexp {alter @vside_D\[pwl\] = \[ 0 1\.2 } $text]
} -cleanup {
    file delete -force $dir
} -result {0 2 1}

# a transient's log: both outputs before and after, the window's charge and the output's crossings
proc log_text {before_q before_qn after_q after_qn} {
    set lines {}
    foreach {name value} [list q -1e-15 q1 -5e-16 q2 -5e-16 qpre -1e-16 qtail -1e-16 qpost -1e-17 qall -1.21e-15 \
            before_first $before_q before_second $before_qn after_first $after_q after_second $after_qn \
            mid 4.5e-9 lower 4.45e-9 upper 4.55e-9 steps 900] {
        lappend lines "p0.rise.$name = $value"
    }
    return [join $lines \n]
}

proc read_case {text} {
    set dir [file join [tcltest::temporaryDirectory] seq_read]
    file mkdir $dir
    set f [open [file join $dir ngspice.log] w]
    puts $f $text
    close $f
    try {
        return [tecapa::sequential::read_deck $::bench [table_named switching_CLK_D=0.RESET_B=1.IQ=1_Q] {{0.0186 0.001}} $dir]
    } finally {
        file delete -force $dir
    }
}

test sequential-read-rails {a stored 1 before a clock edge that stores 0} -body {
    set values [dict get [read_case [log_text 1.2 0 0 1.2]] {0.0186 0.001}]
    list [expr {[dict get $values delay_rise] > 0}] [format %.4f [dict get $values slew_rise]]
} -result {1 0.1000}

test sequential-read-rail-just-past {Q just over 1 % of VDD from its rail after the preamble fails} -body {
    read_case [log_text 1.1879 0 0 1.2]
} -returnCodes error -match glob -result {*Q after the preamble*not within 1 %*}

test sequential-read-rail-just-inside {Q just under 1 % of VDD from its rail passes} -body {
    dict size [read_case [log_text 1.1881 0 0 1.2]]
} -result 1

test sequential-read-wrong-store {an output that ends at the old level fails} -body {
    read_case [log_text 1.2 0 1.2 0]
} -returnCodes error -match glob -result {*Q at the end of the rise edge*}

test sequential-read-missing {a missing result fails} -body {
    read_case [string map {"p0.rise.mid = 4.5e-9" ""} [log_text 1.2 0 0 1.2]]
} -returnCodes error -match glob -result {*no result for p0.rise.mid}

test sequential-read-garbled {a result that is no number fails} -body {
    read_case [string map {"p0.rise.upper = 4.55e-9" "p0.rise.upper = upper"} [log_text 1.2 0 0 1.2]]
} -returnCodes error -match glob -result {*p0.rise.upper is 'upper', not a number}

test sequential-rows-garbled {a garbled arc row fails} -setup {
    set path [file join [tcltest::temporaryDirectory] sequential.csv]
    set f [open $path w]
    puts $f "[join $tecapa::sequential::header ,]\nCLK,rise,Q,rise,D=1.RESET_B=1.IQ=0,0.0186,0.001,abc,0.02"
    close $f
} -body {
    tecapa::sequential::read $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*garbled row*}

# rows of one output edge from a full 2 by 2 grid
proc arc_rows {pin output edge state {delay 0.3}} {
    set rows {}
    foreach slew {0.0186 2.5074} {
        foreach load {0.001 0.3} {
            lappend rows [dict create pin $pin input_edge [expr {$pin eq "CLK" ? "rise" : "fall"}] output $output \
                output_edge $edge state $state slew $slew load $load delay [expr {$delay + $slew + $load}] output_slew 0.05]
        }
    }
    return $rows
}

proc all_rows {} {
    set rows {}
    foreach output {Q Q_N} rise {D=1.RESET_B=1.IQ=0 D=0.RESET_B=1.IQ=1} fall {D=0.RESET_B=1.IQ=1 D=1.RESET_B=1.IQ=0} {
        lappend rows {*}[arc_rows CLK $output rise $rise] {*}[arc_rows CLK $output fall $fall]
    }
    foreach level {0 1} {
        foreach value {0 1} {
            lappend rows {*}[arc_rows RESET_B Q fall CLK=$level.D=$value.IQ=1 [expr {0.4 + $level + 0.01 * $value}]]
            lappend rows {*}[arc_rows RESET_B Q_N rise CLK=$level.D=$value.IQ=1 [expr {0.5 + $level - 0.01 * $value}]]
        }
    }
    return $rows
}

test sequential-arcs {rising_edge on both outputs, clear on Q and preset on Q_N for each clock level} -body {
    lmap arc [tecapa::sequential::arcs sg13g2_dfrbp_1 [all_rows]] {
        list [dict get $arc output] [dict get $arc pin] [dict get $arc type] [dict get $arc sense] [dict get $arc when] \
            [lsort [dict keys [dict get $arc tables]]]
    }
} -result {{Q CLK rising_edge non_unate {} {cell_fall cell_rise fall_transition rise_transition}} {Q RESET_B clear positive_unate !CLK {cell_fall fall_transition}} {Q RESET_B clear positive_unate CLK {cell_fall fall_transition}} {Q_N CLK rising_edge non_unate {} {cell_fall cell_rise fall_transition rise_transition}} {Q_N RESET_B preset negative_unate !CLK {cell_rise rise_transition}} {Q_N RESET_B preset negative_unate CLK {cell_rise rise_transition}}}

test sequential-arcs-clock-levels {each clear arc takes the rows of its own clock level} -body {
    set arcs [tecapa::sequential::arcs sg13g2_dfrbp_1 [all_rows]]
    lmap arc $arcs {
        if {[dict get $arc type] ne "clear"} continue
        format %.4f [dict get $arc tables cell_fall {0.0186 0.001}]
    }
} -result {0.4296 1.4296}

test sequential-arcs-slowest {a reset takes the slower data level, D high on Q and D low on Q_N} -body {
    set arcs [tecapa::sequential::arcs sg13g2_dfrbp_1 [all_rows]]
    lmap arc $arcs {
        if {[dict get $arc type] eq "rising_edge"} continue
        set name [expr {[dict get $arc type] eq "clear" ? "cell_fall" : "cell_rise"}]
        format %.4f [dict get $arc tables $name {2.5074 0.3}]
    }
} -result {3.2174 4.2174 3.3074 4.3074}

test sequential-arcs-slowest-slew {the slew comes from the run whose delay is taken} -body {
    set rows [lmap row [all_rows] {
        if {[dict get $row pin] eq "RESET_B" && [dict get $row output] eq "Q" && [string match *D=1* [dict get $row state]]} {
            dict set row output_slew 0.09
        }
        set row
    }]
    set arc [lindex [tecapa::sequential::arcs sg13g2_dfrbp_1 $rows] 1]
    dict get $arc tables fall_transition {0.0186 0.001}
} -result 0.09

test sequential-arcs-slowest-hole {a reset whose data levels were run at different points fails} -body {
    set rows [lmap row [all_rows] {
        if {[dict get $row pin] eq "RESET_B" && [dict get $row state] eq "CLK=0.D=0.IQ=1" && [dict get $row slew] == 0.0186
                && [dict get $row load] == 0.3} continue
        set row
    }]
    tecapa::sequential::arcs sg13g2_dfrbp_1 $rows
} -returnCodes error -match glob -result {*side state CLK=0.D=0.IQ=1 has no run at slew 0.0186, load 0.3}

test sequential-arcs-two-states {an output edge from two side states fails} -body {
    set rows [concat [all_rows] [arc_rows CLK Q rise D=1.RESET_B=0.IQ=0]]
    tecapa::sequential::arcs sg13g2_dfrbp_1 $rows
} -returnCodes error -match glob -result {rising_edge of Q: the output rise comes from 2 side states, not one}

test sequential-arcs-hole {a table without every slew and load fails} -body {
    set rows [lrange [all_rows] 1 end]
    tecapa::sequential::arcs sg13g2_dfrbp_1 $rows
} -returnCodes error -match glob -result {*has no value at slew 0.0186, load 0.001}

cleanupTests
