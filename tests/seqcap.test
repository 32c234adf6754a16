package require tcltest
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-seqcap-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv -tmpdir $scratch
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa

# the check is sourced here while the package index does not yet list it
if {[info commands tecapa::seqcap::judge] eq ""} {
    source [file join $root tcl checks sequential_capacitance.tcl]
}

set cases [file join $root tests cases]
set cell sg13g2_dfrbp_1
set roles [tecapa::seqcap::roles $cell]

proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * abs($e) + 1e-12} {return 0}
    }
    return 1
}
tcltest::customMatch close close_to

proc read_case {name} {
    set path [file join $::cases seqcap_capacitance_$name.csv]
    return [tecapa::seqcap::tables [tecapa::seqcap::read_table $path $tecapa::seqcap::header "capacitance model" $::roles] \
        capacitance_ff $path]
}

proc models {capacitance receiver} {
    return [tecapa::seqcap::read_models [file join $::cases seqcap_capacitance_$capacitance.csv] \
        [file join $::cases seqcap_receiver_$receiver.csv] $::roles]
}

# reading the models
test seqcap-read-good {both models give every table, held at load 0, with the extremes of each pin and edge} -body {
    set models [models good good]
    list [lsort [dict keys [dict get $models model]]] [dict size [dict get $models model {CLK rise held D=1.RESET_B=1.IQ=0}]] \
        [dict exists [dict get $models model {CLK rise held D=1.RESET_B=1.IQ=0}] {0.2 0}] \
        [dict get $models second {D rise quiet CLK=0.RESET_B=1.IQ=1} {0.4 0.001}] [dict get $models extremes]
} -result {{{CLK rise held D=1.RESET_B=1.IQ=0} {CLK rise switching D=1.RESET_B=1.IQ=0} {D rise quiet CLK=0.RESET_B=1.IQ=1}} 3 1 5.1 {{CLK rise} {1 11} {D rise} {1 5}}}

foreach {name message} {
    header {*the header is 'pin,edge,condition,state,*'*}
    empty {*holds no rows}
    fields {*garbled row 'CLK,rise,switching,D=1.RESET_B=1.IQ=0,0.1,0.02'}
    number {*garbled row '*,nan'}
    edge {*garbled row 'CLK,up,*'}
    condition {*garbled row 'CLK,rise,stage_held,*'}
    held_load {*garbled row 'CLK,rise,held,D=1.RESET_B=1.IQ=0,0.1,0.001,1.5'}
    quiet_load {*garbled row 'D,rise,quiet,CLK=0.RESET_B=1.IQ=1,0.1,,1'}
    state {*garbled side state 'D=1.RESET_B=2.IQ=0'}
    state_names {*the side state 'D=1.CLK=0.IQ=0' of CLK does not name D, IQ, RESET_B}
    pin {*garbled row 'Q,rise,*'}
    twice {*two rows of CLK/rise/switching/D=1.RESET_B=1.IQ=0 at slew 0.1 ns, load 0.01 pF}
    blank {*garbled row ''}
} {
    test seqcap-read-$name "a garbled capacitance model fails: $name" -body {
        read_case $name
    } -returnCodes error -match glob -result $message
}

test seqcap-read-missing {a missing capacitance model fails} -body {
    read_case absent
} -returnCodes error -match glob -result {no capacitance model: *seqcap_capacitance_absent.csv}

foreach {name message} {
    number {*garbled row 'CLK,rise,switching,D=1.RESET_B=1.IQ=0,0.2,0.01,2.5,inf'}
    header {*the header is 'pin,edge,condition,side_state,slew_ns,load_pf,segment1_ff', not *}
    missing_row {*does not hold the points of CLK/rise/switching/D=1.RESET_B=1.IQ=0 that *}
    absent {no receiver model: *}
} {
    test seqcap-receiver-$name "a garbled or missing receiver model fails: $name" -body {
        models good $name
    } -returnCodes error -match glob -result $message
}

# the model between its entries: corners 3 and 7, 8 and 6, 11 all differ, and (0.3, 0.04) lies in
# the last interval of both axes
set table [dict get [read_case good] {CLK rise switching D=1.RESET_B=1.IQ=0}]
test seqcap-model-middle {bilinear off the grid in both axes} -body {
    tecapa::seqcap::value_at $table switching 0.15 0.015 table
} -match close -result 3.25

test seqcap-model-last {bilinear in the last interval of both axes} -body {
    tecapa::seqcap::value_at $table switching 0.3 0.04 table
} -match close -result 8.5

test seqcap-model-skewed {weights that differ in the two axes} -body {
    tecapa::seqcap::value_at $table switching 0.125 0.03 table
} -match close -result [expr {0.75 * (2 * 2.0 / 3 + 4 / 3.0) + 0.25 * (7 * 2.0 / 3 + 8 / 3.0)}]

test seqcap-model-end {the far corner is its own entry} -body {
    tecapa::seqcap::value_at $table switching 0.4 0.05 table
} -match close -result 11

test seqcap-model-slew {linear over slew for a quiet table, in the last interval} -body {
    tecapa::seqcap::value_at [dict get [read_case good] {D rise quiet CLK=0.RESET_B=1.IQ=1}] quiet 0.35 0.001 table
} -match close -result 4.5

test seqcap-model-outside {a point outside the table fails} -body {
    tecapa::seqcap::value_at $table switching 0.41 0.02 table
} -returnCodes error -match glob -result {slew of table: 0.41 lies outside 0.1 to 0.4}

test seqcap-model-hole {a table without an entry around the point fails} -body {
    tecapa::seqcap::value_at [dict remove $table {0.4 0.05}] switching 0.3 0.04 table
} -returnCodes error -match glob -result {table has no value at slew 0.4 ns, load 0.05 pF}

# the points of direct-capacitance
test seqcap-points-switching {thirds of both axes, and the last points together} -body {
    tecapa::seqcap::points switching {0.1 0.4 1.0} {0.01 0.04}
} -result {{0.2 0.02} {0.6 0.02} {0.8 0.03}}

test seqcap-points-held {thirds of the slews and the last point at the first load} -body {
    tecapa::seqcap::points held {0.1 0.4 1.0} {0}
} -result {{0.2 0} {0.6 0} {0.8 0}}

# the bound of direct-capacitance, 5 % or 0.1 fF
test seqcap-bound-fraction-inside {just inside 5 % of 10 fF} -body {
    dict get [tecapa::seqcap::worst {{a 10.0 10.499}} 0.05 0.1] pass
} -result 1

test seqcap-bound-fraction-past {just past 5 % of 10 fF} -body {
    dict get [tecapa::seqcap::worst {{a 10.0 10.501}} 0.05 0.1] pass
} -result 0

test seqcap-bound-floor-inside {just inside the 0.1 fF floor of a 1 fF value} -body {
    dict get [tecapa::seqcap::worst {{a 1.0 0.901}} 0.05 0.1] pass
} -result 1

test seqcap-bound-floor-past {just past the 0.1 fF floor of a 1 fF value} -body {
    dict get [tecapa::seqcap::worst {{a 1.0 0.899}} 0.05 0.1] pass
} -result 0

test seqcap-bound-check {the bounds are the combinational checks' own} -body {
    list $tecapa::direct::fraction $tecapa::direct::floor_ff $tecapa::receivers::fraction $tecapa::receivers::floor_ff
} -result {0.05 0.1 0.05 0.1}

test seqcap-worst-order {the worst against its tolerance in both orders} -body {
    set first {{a 10.0 10.3} {b 1.0 1.09}}
    set second [lreverse $first]
    list [dict get [tecapa::seqcap::worst $first 0.05 0.1] worst label] [dict get [tecapa::seqcap::worst $second 0.05 0.1] worst label]
} -result {b b}

test seqcap-worst-nan {a value that is no number fails} -body {
    tecapa::seqcap::worst {{a 1.0 NaN}} 0.05 0.1
} -returnCodes error -match glob -result {can't compare a: 'NaN' is not a number}

test seqcap-extremes {a value past the extremes by more than its tolerance fails, one within passes} -body {
    set result [tecapa::seqcap::judge_values {{a 3.0 3.0 3.5 4.0} {b 3.0 3.0 3.1 4.0}} 0.05 0.1]
    list [dict get $result pass] [dict get $result range_misses]
} -result {0 {{a: 3.0000 fF outside 3.5000 to 4.0000}}}

# the input edge, scaled by the check's own code
foreach {name lower upper derate edge} {20-80 20 80 1.0 rise 20-80-fall 20 80 1.0 fall 10-90 10 90 0.5 fall} {
    test seqcap-edge-$name "the edge passes its slew thresholds slew times derate apart: $name" -body {
        set thresholds [dict create input_threshold_pct_$edge 50 slew_lower_threshold_pct_$edge $lower \
            slew_upper_threshold_pct_$edge $upper]
        set bench [dict create thresholds $thresholds derate $derate vdd 1.2]
        set stimulus [tecapa::seqcap::stimulus $bench 0.2 $edge 3e-9]
        lassign [dict get $stimulus window] from v_from to v_to
        set source [tecapa::seqcap::edge_source $stimulus]
        set steps {}
        foreach {t0 v0} [lrange $source 0 end-2] {t1 v1} [lrange $source 2 end] {
            if {$t0 >= $from && $t1 <= $to} {
                lappend steps [expr {$t1 - $t0}]
            }
        }
        list [expr {($to - $from) / ($derate * 0.2e-9)}] [expr {$v_from / 1.2}] [expr {$v_to / 1.2}] \
            [expr {[tcl::mathfunc::max {*}$steps] <= 0.2e-9 * $derate / 50 * 1.000001}] [lindex $source 0] \
            [expr {[lindex $source end] / 1.2}]
    } -match close -result [list 1.0 [expr {($edge eq "rise" ? $lower : $upper) / 100.0}] \
        [expr {($edge eq "rise" ? $upper : $lower) / 100.0}] 1 3e-9 [expr {$edge eq "rise" ? 1 : 0}]]
}

# the preamble: every table of the flip-flop, the measured edge's levels reached through the ports
set series_list {
    {CLK rise switching D=1.RESET_B=1.IQ=0} {CLK rise switching D=0.RESET_B=1.IQ=1}
    {RESET_B fall switching CLK=0.D=1.IQ=1} {RESET_B fall switching CLK=1.D=1.IQ=1}
    {CLK rise held D=1.RESET_B=1.IQ=0} {CLK rise held D=0.RESET_B=1.IQ=1}
    {RESET_B fall held CLK=0.D=1.IQ=1} {RESET_B fall held CLK=1.D=1.IQ=1}
    {CLK rise quiet D=0.RESET_B=1.IQ=0} {CLK fall quiet D=0.RESET_B=1.IQ=0}
    {CLK rise quiet D=1.RESET_B=1.IQ=1} {CLK fall quiet D=1.RESET_B=1.IQ=1}
    {CLK fall quiet D=1.RESET_B=1.IQ=0} {CLK fall quiet D=0.RESET_B=1.IQ=1}
    {D rise quiet CLK=0.RESET_B=1.IQ=0} {D fall quiet CLK=0.RESET_B=1.IQ=0}
    {D rise quiet CLK=0.RESET_B=1.IQ=1} {D fall quiet CLK=0.RESET_B=1.IQ=1}
    {D rise quiet CLK=1.RESET_B=1.IQ=0} {D fall quiet CLK=1.RESET_B=1.IQ=0}
    {D rise quiet CLK=1.RESET_B=1.IQ=1} {D fall quiet CLK=1.RESET_B=1.IQ=1}
    {RESET_B rise quiet CLK=0.D=0.IQ=0} {RESET_B fall quiet CLK=0.D=0.IQ=0}
    {RESET_B rise quiet CLK=0.D=1.IQ=0} {RESET_B fall quiet CLK=0.D=1.IQ=0}
    {RESET_B rise quiet CLK=1.D=0.IQ=0} {RESET_B fall quiet CLK=1.D=0.IQ=0}
    {RESET_B rise quiet CLK=1.D=1.IQ=0} {RESET_B fall quiet CLK=1.D=1.IQ=0}
}

test seqcap-preamble-walk {each preamble leaves the levels before the edge, its data edges ending over 2 ns before the edge} -body {
    set wrong {}
    foreach entry $series_list {
        set series [tecapa::seqcap::series $roles {*}$entry]
        set preamble [tecapa::seqcap::preamble $roles [dict get $series before] 0.3 ss]
        set reached [tecapa::seqcap::walk $roles $preamble]
        if {[lsort -stride 2 $reached] ne [lsort -stride 2 [dict get $series before]]} {
            lappend wrong $entry
        }
        foreach item [dict get $preamble items] {
            lassign $item pin time
            if {$pin eq "D" && $time + $tecapa::seqcap::ramp > [dict get $preamble ready] - 2e-9} {
                lappend wrong "$entry: D at $time"
            }
        }
    }
    set wrong
} -result {}

test seqcap-preamble-stored-one {a stored 1 is written by one clock edge with the data high} -body {
    set series [tecapa::seqcap::series $roles D rise quiet CLK=0.RESET_B=1.IQ=1]
    set preamble [tecapa::seqcap::preamble $roles [dict get $series before] 0.001 tt]
    list [lsort -stride 2 [dict get $preamble dc]] [lmap item [dict get $preamble items] {lreplace $item 1 1}]
} -result {{CLK 0 D 1 RESET_B 0} {{RESET_B rise} {CLK rise} {CLK fall} {D fall}}}

test seqcap-preamble-clear {a stored 1 with the clear low fails} -body {
    tecapa::seqcap::preamble $roles {CLK 0 D 1 RESET_B 0 IQ 1} 0.001 tt
} -returnCodes error -result {a stored 1 with RESET_B low}

test seqcap-series-quiet {a quiet edge that moves the outputs fails} -body {
    tecapa::seqcap::series $roles CLK rise quiet D=1.RESET_B=1.IQ=0
} -returnCodes error -result {the quiet rise edge of CLK in D=1.RESET_B=1.IQ=0 moves the outputs}

test seqcap-series-switching {a switching edge that moves no output fails} -body {
    tecapa::seqcap::series $roles CLK fall switching D=1.RESET_B=1.IQ=0
} -returnCodes error -result {the switching fall edge of CLK in D=1.RESET_B=1.IQ=0 moves no output}

test seqcap-deck-ports {no deck forces or sets an inner node: every element reaches only ports, supplies and the held sources} -body {
    set bench [tecapa::seqcap::bench tt $cell]
    set allowed [concat [dict get $bench ports] {0 close hold_Q hold_Q_N}]
    set wrong {}
    foreach entry $series_list {
        set series [tecapa::seqcap::series $roles {*}$entry]
        set text [lindex [tecapa::seqcap::deck_text $bench $series {{0.0186 0.001} {2.5074 0.3}}] 0]
        set netlist [string range $text 0 [string first .control $text]-1]
        foreach line [lrange [split $netlist \n] 1 end] {
            set words [regexp -all -inline {\S+} $line]
            switch -regexp -- [string tolower [lindex $words 0]] {
                {^$} - {^\.(lib|include|temp|option|model)$} {}
                {^x} {
                    if {[lrange $words 1 end-1] ne [dict get $bench ports] || [lindex $words end] ne $cell} {
                        lappend wrong $line
                    }
                }
                {^[vc]} {
                    foreach node [lrange $words 1 2] {
                        if {$node ni $allowed} {
                            lappend wrong $line
                        }
                    }
                }
                {^s} {
                    foreach node [lrange $words 1 4] {
                        if {$node ni $allowed} {
                            lappend wrong $line
                        }
                    }
                }
                default { lappend wrong $line }
            }
        }
        if {[regexp -nocase {\.ic\M|\.nodeset|xcell\.|uic} $text]} {
            lappend wrong "$entry sets a node"
        }
    }
    set wrong
} -result {}

test seqcap-deck-held {only the held decks close switches on the outputs, at the level before the edge} -body {
    set bench [tecapa::seqcap::bench tt $cell]
    set series [tecapa::seqcap::series $roles CLK rise held D=0.RESET_B=1.IQ=1]
    set text [lindex [tecapa::seqcap::deck_text $bench $series {{0.0186 0}}] 0]
    set quiet [lindex [tecapa::seqcap::deck_text $bench [tecapa::seqcap::series $roles CLK rise quiet D=0.RESET_B=1.IQ=0] {{0.0186 0.001}}] 0]
    list [regexp -all -inline -line {^vhold_\S+ \S+ 0 \S+$} $text] [regexp {shold_|vclose|seqcap_switch} $quiet]
} -result {{{vhold_Q hold_Q 0 1.2} {vhold_Q_N hold_Q_N 0 0}} 0}

test seqcap-log-garbled {a complaint of ngspice, a missing or garbled result fails} -body {
    set dir [tcltest::makeDirectory logs]
    set results {}
    foreach {name text} {
        complaint "p0.q = 1e-15\nError: measure m_q1 out of interval\np0.q1 = 1e-15\n"
        missing "p0.q = 1e-15\n"
        garbled "p0.q = 1e-15\np0.q1 = nan\n"
        twice "p0.q = 1e-15\np0.q = 1e-15\np0.q1 = 1e-15\n"
    } {
        set path [tcltest::makeFile $text $name.log $dir]
        lappend results [catch {tecapa::measure::read_results $path {p0.q p0.q1}} message] [regsub {^[^:]*: } $message {}]
    }
    set results
} -result {1 {ngspice reports 'Error: measure m_q1 out of interval'} 1 {no result for p0.q1} 1 {p0.q1 is 'nan', not a number} 1 {p0.q is printed twice}}

# one short real run of two decks: a stored 1 kept with the clock high and the data low, and a
# stored 0 released with the clock and the data high; both outputs judged before the measured edge
test seqcap-preamble-ngspice {the stored value comes out of the ports in ngspice} -body {
    set bench [tecapa::seqcap::bench tt $cell]
    set dirs {}
    foreach entry {{CLK fall quiet D=0.RESET_B=1.IQ=1} {RESET_B fall quiet CLK=1.D=1.IQ=0}} name {one zero} {
        set series [tecapa::seqcap::series $roles {*}$entry]
        set dir [file join [tcltest::makeDirectory runs] $name]
        tecapa::deck::write $dir [lindex [tecapa::seqcap::deck_text $bench $series {{0.0186 0.001}}] 0] \
            [dict get $bench netlist]
        lappend dirs $dir
    }
    set tecapa::pool::quiet 1
    set runs [tecapa::pool::run $dirs 2]
    set tecapa::pool::quiet 0
    set levels {}
    foreach dir $dirs {
        set found [tecapa::measure::read_results [file join $dir ngspice.log] {p0.before_first p0.before_second p0.after_first p0.after_second}]
        lappend levels [dict get $runs $dir status] [lmap name {before_first before_second after_first after_second} {
            expr {round([dict get $found p0.$name] / 1.2)}
        }]
    }
    set levels
} -result {ok {1 0 1 0} ok {0 1 0 1}}

# the whole check on a build of one quiet table whose model lies far from the cell
test seqcap-judge-fails {a model far from the runs fails both checks and writes both point files} -body {
    set build [tcltest::makeDirectory build]
    foreach {kind name} {model seqcap_judge_capacitance.csv receiver seqcap_judge_receiver.csv lib seqcap_judge.lib} {
        set path [tecapa::layout::path $build $kind tt $cell]
        file mkdir [file dirname $path]
        file copy -force [file join $cases $name] $path
    }
    set tecapa::pool::quiet 1
    set result [tecapa::seqcap::judge [dict create build $build jobs 2] tt $cell]
    set tecapa::pool::quiet 0
    set points [tecapa::direct::read_points [tecapa::layout::path $build points tt direct-capacitance $cell]]
    list [lsort [dict keys $result]] [lindex [dict get $result direct-capacitance] 0] \
        [regexp {^worst error 9\d\.\d+ fF \(\d+\.\d+ %, allowed 0\.\d+ fF\), 2 of 2 values outside the reported extremes$} \
            [lindex [dict get $result direct-capacitance] 1]] \
        [lindex [dict get $result direct-receiver] 0] [llength [dict get $points rows]] \
        [file exists [tecapa::layout::path $build points tt direct-receiver $cell]]
} -output {*} -match glob -result {{direct-capacitance direct-receiver} 0 1 0 2 1}

test seqcap-judge-missing {a build without the receiver model fails} -body {
    set build [tcltest::makeDirectory missing]
    foreach {kind name} {model seqcap_judge_capacitance.csv lib seqcap_judge.lib} {
        set path [tecapa::layout::path $build $kind tt $cell]
        file mkdir [file dirname $path]
        file copy -force [file join $cases $name] $path
    }
    tecapa::seqcap::judge [dict create build $build jobs 2] tt $cell
} -returnCodes error -match glob -result {no receiver model: *}

cleanupTests
file delete -force $scratch
