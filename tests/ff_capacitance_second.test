package require tcltest
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-ff-capacitance-second-[pid]-[clock clicks]]
file mkdir $scratch_root
tcltest::configure {*}$argv -tmpdir $scratch_root
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa
source [file join $here edge_fill.tcl]

# the capacitance of D of sg13g2_dfrbp_1 at tt with the clock low and high, the means of the
# committed datasheet against a second simulation
set cell sg13g2_dfrbp_1
set datasheet_path [file join [file dirname $here] liberty datasheet $cell.md]
set liberty_path [file join [file dirname $here] liberty tt $cell.lib]
set scratch [tcltest::makeDirectory ff_capacitance_second]
set tecapa::pool::quiet 1
lassign [tecapa::kit::index $cell tt] kit_slews
set vdd 1.2
set clock_levels {0 1}
set settle_share 0.01

# D's source starts 0.38 ns after RESET_B is released, and each run stops 0.2 ns after the
# source's last point. Both times are in ns.
set edge_start 0.5
set edge_wait 0.2

# side state of D
proc state_label {clock} {
    return "CLK=$clock.RESET_B=1.IQ=0"
}

# pin levels before D's edge, from a state label; only a stored 0 is written here
proc state_levels {label edge} {
    if {![regexp {^CLK=([01])\.RESET_B=([01])\.IQ=([01])$} $label -> clock reset stored]} {
        error "side state '$label' is not CLK=n.RESET_B=n.IQ=n"
    }
    if {$reset != 1 || $stored != 0} {
        error "side state '$label': this deck writes RESET_B=1 and a stored 0 alone"
    }
    if {$edge ni {rise fall}} {
        error "edge '$edge' is neither rise nor fall"
    }
    dict create CLK $clock RESET_B 1 D [expr {$edge eq "rise" ? 0 : 1}]
}

# share of the swing at a table time, linear between rows
proc edge_share {rows time} {
    foreach {t0 s0} [lrange $rows 0 end-2] {t1 s1} [lrange $rows 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$s0 + ($time - $t0) * ($s1 - $s0) / ($t1 - $t0)}]
        }
    }
    error "time $time lies outside the input edge"
}

# The source gets a row at every fiftieth of the 20 to 80 % time between those crossings, so that
# ngspice's breakpoints hold its step below a fiftieth of the slew there.
proc edge_split {rows parts} {
    set low [edge_time $rows 0.2]
    set high [edge_time $rows 0.8]
    set times [lmap {time share} $rows {set time}]
    for {set k 1} {$k < $parts} {incr k} {
        lappend times [expr {$low + $k * ($high - $low) / double($parts)}]
    }
    set split {}
    set last ""
    foreach time [lsort -real $times] {
        if {$last ne "" && $time - $last < 1e-9} {
            continue
        }
        lappend split $time [edge_share $rows $time]
        set last $time
    }
    return $split
}

# deck text, edges in double braces for edge_fill
proc deck_text {slews rows} {
    set text [join {
        "* second simulation of the capacitance of pin D of sg13g2_dfrbp_1 at tt, clock low and high"
        ".lib cornerMOSlv.lib mos_tt"
        ".include cell.sp"
        ".temp 25"
        ".option chgtol=1e-16"
        ""
        "vdd VDD 0 1.2"
        "vss VSS 0 0"
        "vclk CLK 0 0"
        "vd D 0 pwl(0 0 1 0)"
        "vreset RESET_B 0 pwl(0 0 0.1n 0 0.12n 1.2)"
        "x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1"
        "cq Q 0 1f"
        "cqn Q_N 0 1f"
        ""
        ".control"
        "set num_threads=1"
        "set wr_singlescale"
        "set wr_vecnames"
        "set numdgt=12"
    } \n]
    foreach edge {rise fall} {
        foreach clock $::clock_levels {
            set levels [state_levels [state_label $clock] $edge]
            foreach slew $slews {
                # largest step outside the window, a hundredth of the run
                set stop [edge_fill "{{after $::edge_start $slew $::edge_wait}}" $rows]
                set step [format %.4g [expr {$stop / 100}]]
                append text \n [join [list \
                    "alter vclk dc = [expr {[dict get $levels CLK] * $::vdd}]" \
                    "alter @vd\[pwl\] = \[ {{source $edge $::edge_start $slew $::vdd}} \]" \
                    "tran $step {{after $::edge_start $slew $::edge_wait}} 0 $step" \
                    "wrdata [run_name $edge $clock $slew] v(clk) v(reset_b) v(d) i(vd) v(q) v(q_n)" \
                    "destroy all"] \n]
            }
        }
    }
    append text \n "quit" \n ".endc" \n ".end" \n
}

proc run_name {edge clock slew} {
    return ${edge}_clk${clock}_$slew
}

# one wrdata file
proc wave_read {path} {
    if {![file exists $path]} {
        error "no waveform $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set lines [split [string trimright $text \n] \n]
    set names {time v(clk) v(reset_b) v(d) i(vd) v(q) v(q_n)}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        error "$path: line 1 is not the header $names"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set columns [dict create]
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        set garbled [lmap field $fields {
            if {[regexp "^$number\$" $field]} {
                continue
            }
            set field
        }]
        if {[llength $fields] != [llength $names] || [llength $garbled] > 0} {
            error "$path: line $count is not [llength $names] numbers: $line"
        }
        if {[dict exists $columns time] && [lindex $fields 0] < [lindex [dict get $columns time] end]} {
            error "$path: line $count goes back in time: $line"
        }
        foreach name $names field $fields {
            dict lappend columns $name $field
        }
    }
    if {$count < 3} {
        error "$path: fewer than two samples"
    }
    return $columns
}

# index of the last sample at or before an instant
proc sample_index {times instant} {
    if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
        error "instant $instant lies outside the run, [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $instant} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave_at {times values instant} {
    set k [sample_index $times $instant]
    lassign [lrange $times $k $k+1] t0 t1
    lassign [lrange $values $k $k+1] v0 v1
    if {$t1 eq "" || $t1 == $t0} {
        return $v0
    }
    expr {$v0 + ($instant - $t0) * ($v1 - $v0) / ($t1 - $t0)}
}

# charge between two instants by trapezoids, the ends interpolated
proc charge_between {times currents from to} {
    set first [sample_index $times $from]
    set last [sample_index $times $to]
    set points [list $from [wave_at $times $currents $from]]
    for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
        lappend points [lindex $times $k] [lindex $currents $k]
    }
    lappend points $to [wave_at $times $currents $to]
    set sum 0.0
    foreach {t0 i0} [lrange $points 0 end-2] {t1 i1} [lrange $points 2 end] {
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ($i0 + $i1)}]
    }
    return $sum
}

# The capacitance in fF and the faults of one run. The window runs from the input's first slew
# threshold to its second; a falling edge crosses 80 % first.
proc run_capacitance {path rows edge clock slew} {
    set wave [wave_read $path]
    set times [dict get $wave time]
    set fractions [expr {$edge eq "rise" ? {0.2 0.8} : {0.8 0.2}}]
    lassign [lmap fraction $fractions {edge_fill "{{at $edge $::edge_start $slew $fraction}}" $rows}] from to
    set start [expr {$::edge_start * 1e-9}]
    set stop [edge_fill "{{after $::edge_start $slew $::edge_wait}}" $rows]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "$path: the run ends at [lindex $times end] s, before its stop, $stop s"
    }

    # pins at their levels
    set faults {}
    set levels [state_levels [state_label $clock] $edge]
    foreach instant [list $start $from $to] {
        foreach {pin level} [list CLK [dict get $levels CLK] RESET_B 1] {
            set voltage [wave_at $times [dict get $wave v([string tolower $pin])] $instant]
            if {abs($voltage - $level * $::vdd) > 1e-3} {
                lappend faults [format "%s %.4f V at %.4g s" $pin $voltage $instant]
            }
        }
    }
    foreach instant [list $start $from $to] fraction [list [dict get $levels D] {*}$fractions] {
        set voltage [wave_at $times [dict get $wave v(d)] $instant]
        if {abs($voltage - $fraction * $::vdd) > 1e-3} {
            lappend faults [format "D %.4f V at %.4g s, not %g of VDD" $voltage $instant $fraction]
        }
    }

    # outputs of a stored 0 before the edge and at the stop
    foreach instant [list $start [lindex $times end]] {
        foreach {output level} {q 0.0 q_n 1.2} {
            set voltage [wave_at $times [dict get $wave v($output)] $instant]
            if {abs($voltage - $level) > $::settle_share * $::vdd} {
                lappend faults [format "%s %.4f V at %.4g s" [string toupper $output] $voltage $instant]
            }
        }
    }

    # step in the window
    set widest 0.0
    foreach t0 [lrange $times [sample_index $times $from] end-1] t1 [lrange $times [sample_index $times $from]+1 end] {
        if {$t0 >= $to} {
            break
        }
        set widest [expr {max($widest, $t1 - $t0)}]
    }
    if {$widest > $slew * 1e-9 / 50 * 1.001} {
        lappend faults [format "a step of %.4g s between the slew thresholds" $widest]
    }

    set charge [charge_between $times [dict get $wave i(vd)] $from $to]
    set swing [expr {($edge eq "rise" ? 0.6 : -0.6) * $::vdd}]
    dict create capacitance [expr {-$charge / $swing * 1e15}] faults $faults
}

# The deck scales the table's 20 to 80 % time to the slew, which holds for these attributes alone.
proc slew_attributes {text origin} {
    set found {}
    foreach name {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
            slew_upper_threshold_pct_fall slew_derate_from_library} {
        set values [regexp -all -inline -line "^\\s*$name\\s*:\\s*(\[^;\]*?)\\s*;" $text]
        if {[llength $values] != 2} {
            error "$origin: [expr {[llength $values] == 0 ? "no" : "more than one"}] $name"
        }
        set value [lindex $values 1]
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
            error "$origin: $name is '$value'"
        }
        lappend found $value
    }
    return $found
}

# datasheet rows of the capacitance per state at tt, by pin, edge, condition and side state
proc capacitance_rows {text origin} {
    set header "| pin | edge | condition | side state | mean at the mean slews | span over the measured points |"
    set lines [split $text \n]
    set corner [lsearch -exact $lines "## Corner tt"]
    if {$corner < 0} {
        error "$origin: no section Corner tt"
    }
    set next [lsearch -start [expr {$corner + 1}] -regexp $lines {^## }]
    set section [lsearch -start $corner -exact $lines "### Capacitance per state"]
    if {$section < 0 || ($next >= 0 && $section > $next)} {
        error "$origin: no section Capacitance per state under Corner tt"
    }
    set start [lsearch -start $section -exact $lines $header]
    set end [lsearch -start [expr {$section + 1}] -regexp $lines {^##}]
    if {$start < 0 || ($end >= 0 && $start > $end)} {
        error "$origin: the section Capacitance per state at tt has no table with the header $header"
    }
    if {![regexp {^\|( *:?-+:? *\|){6}$} [lindex $lines $start+1]]} {
        error "$origin: the table of the section Capacitance per state at tt has no rule under its header"
    }
    set decimal {-?[0-9]+\.[0-9]+}
    set rows [dict create]
    foreach line [lrange $lines $start+2 end] {
        if {![string match |* $line]} {
            break
        }
        if {![string match *| $line]} {
            error "$origin: row '$line' does not end in |"
        }
        set fields [lmap field [split [string trim $line |] |] {string trim $field}]
        if {[llength $fields] != 6} {
            error "$origin: row '$line' holds [llength $fields] fields, not 6"
        }
        lassign $fields pin edge condition state mean span
        if {$pin eq "" || $condition eq "" || $edge ni {rise fall} || ![regexp {^[A-Z_]+=[01](\.[A-Z_]+=[01])*$} $state]} {
            error "$origin: row '$line' has no pin, edge, condition and side state"
        }
        if {![regexp "^$decimal\$" $mean] || ![regexp "^($decimal) to ($decimal)\$" $span -> low high]} {
            error "$origin: row '$line' holds no mean and span in fF"
        }
        if {$low > $high || $mean < $low || $mean > $high} {
            error "$origin: row '$line' has a mean outside its span"
        }
        set key [list $pin $edge $condition $state]
        if {[dict exists $rows $key]} {
            error "$origin: two rows for pin $pin, edge $edge, $condition, $state"
        }
        dict set rows $key [dict create mean $mean low $low high $high]
    }
    return $rows
}

proc capacitance_row {rows pin edge condition state origin} {
    set key [list $pin $edge $condition $state]
    if {![dict exists $rows $key]} {
        error "$origin: no row for pin $pin, edge $edge, $condition, $state in the section Capacitance per state at tt"
    }
    dict get $rows $key
}

proc datasheet_mean {edge clock} {
    if {![file exists $::datasheet_path]} {
        error "no datasheet $::datasheet_path"
    }
    set f [open $::datasheet_path]
    set text [read $f]
    close $f
    dict get [capacitance_row [capacitance_rows $text $::datasheet_path] D $edge quiet [state_label $clock] \
        $::datasheet_path] mean
}

# 0.01 fF or 0.5 % of the datasheet's mean, whichever is larger
proc bound {reference} {
    expr {max(0.01, 0.005 * abs($reference))}
}

proc within {value reference} {
    expr {abs($value - $reference) <= [bound $reference]}
}

# state, deck and edge
test ff-capacitance-second-index {the kit's index of sg13g2_dfrbp_1 at tt} -body {
    set kit_slews
} -result {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}

test ff-capacitance-second-levels {the side states give the clock's level, RESET_B high and D at the level before its edge, and any other state fails} -body {
    set result [lmap {clock edge} {0 rise 0 fall 1 rise 1 fall} {state_levels [state_label $clock] $edge}]
    foreach {label edge} {CLK=0.RESET_B=1.IQ=1 rise CLK=1.RESET_B=0.IQ=0 fall CLK=2.RESET_B=1.IQ=0 rise
            RESET_B=1.CLK=0.IQ=0 rise CLK=0.RESET_B=1.IQ=0 up} {
        catch {state_levels $label $edge} message
        lappend result $message
    }
    join $result \n
} -result {CLK 0 RESET_B 1 D 0
CLK 0 RESET_B 1 D 1
CLK 1 RESET_B 1 D 0
CLK 1 RESET_B 1 D 1
side state 'CLK=0.RESET_B=1.IQ=1': this deck writes RESET_B=1 and a stored 0 alone
side state 'CLK=1.RESET_B=0.IQ=0': this deck writes RESET_B=1 and a stored 0 alone
side state 'CLK=2.RESET_B=1.IQ=0' is not CLK=n.RESET_B=n.IQ=n
side state 'RESET_B=1.CLK=0.IQ=0' is not CLK=n.RESET_B=n.IQ=n
edge 'up' is neither rise nor fall}

test ff-capacitance-second-split {the split edge keeps the table's rows and instants, and its rows lie at most a fiftieth apart between the 20 and 80 % crossings} -body {
    set rows [edge_read $edge_path]
    set split [edge_split $rows 50]
    set split_times [lmap {time share} $split {set time}]
    set kept [llength [lmap {time share} $rows {expr {$time in $split_times ? $time : [continue]}}]]
    set widest 0.0
    foreach {t0 s0} [lrange $split 0 end-2] {t1 s1} [lrange $split 2 end] {
        if {$s0 >= 0.2 && $s1 <= 0.8} {
            set widest [expr {max($widest, $t1 - $t0)}]
        }
    }
    set instants [lmap share {0.1 0.2 0.5 0.8 0.95} {expr {abs([edge_time $split $share] - [edge_time $rows $share]) < 1e-12}}]
    list [expr {$kept == [llength $rows] / 2}] [expr {$widest <= 1.0 / 50 + 1e-12}] $instants \
        [expr {[llength $split] / 2 - [llength $rows] / 2}]
} -result {1 1 {1 1 1 1 1} 49}

test ff-capacitance-second-deck {the deck runs both edges with the clock low and high at every slew of the kit's index, with CLK at the level of its side state} -body {
    set text [deck_text $kit_slews [edge_read $edge_path]]
    set blocks [regexp -all -inline -line {^alter vclk dc = (\S+)\nalter @vd\[pwl\] = \[ \{\{source (rise|fall) 0\.5 (\S+) 1\.2\}\} \]\ntran (\S+) \{\{after 0\.5 (\S+) 0\.2\}\} 0 (\S+)\nwrdata (\S+) v\(clk\) v\(reset_b\) v\(d\) i\(vd\) v\(q\) v\(q_n\)\ndestroy all$} $text]
    set found {}
    foreach {- level edge slew step stop_slew last_step name} $blocks {
        if {$stop_slew != $slew || $last_step != $step || $name ne [run_name $edge [expr {$level > 0.6}] $slew]} {
            lappend found "garbled $name"
        }
        lappend found [list $edge $level $slew]
    }
    set expected {}
    foreach edge {rise fall} {
        foreach level {0.0 1.2} {
            foreach slew $kit_slews {
                lappend expected [list $edge $level $slew]
            }
        }
    }
    list [regexp -all -line {^tran } $text] [expr {$found eq $expected}]
} -result {28 1}

# reading and integration
test ff-capacitance-second-integral {trapezoids between instants that fall between samples give the charge of a current linear in time, and an instant outside the run fails} -body {
    set times {0 1 1 3 4}
    set currents {0 2 2 6 8}
    list [charge_between $times $currents 0 4] [charge_between $times $currents 0.5 2.5] \
        [charge_between $times $currents 1.5 1.75] [wave_at $times $currents 3.5] [wave_at $times $currents 4] \
        [catch {charge_between $times $currents 0 4.5} message] $message
} -result {16.0 6.0 0.8125 7.0 8 1 {instant 4.5 lies outside the run, 0 to 4}}

test ff-capacitance-second-wave-garbled {a missing, short or garbled waveform fails} -body {
    set header " time v(clk) v(reset_b) v(d) i(vd) v(q) v(q_n)\n"
    set one " 0.0e+00 0.0 1.2 0.0 -1.0e-11 0.0 1.2\n"
    set two " 1.0e-12 0.0 1.2 0.1 -2.0e-11 0.0 1.2\n"
    set cases [dict create \
        missing {} \
        header [string map {v(q_n) v(qn)} $header$one$two] \
        short $header$one \
        fields $header$one[string map {" 0.0 1.2\n" " 0.0\n"} $two] \
        nan $header$one[string map {-2.0e-11 nan} $two] \
        back $header$one[string map {1.0e-12 -1.0e-12} $two]]
    set messages {}
    dict for {name text} $cases {
        set path [file join $::scratch wave_$name]
        if {$name ne "missing"} {
            set f [open $path w]
            puts -nonewline $f $text
            close $f
        }
        catch {wave_read $path} message
        lappend messages [string map [list $path PATH] $message]
    }
    set path [file join $::scratch wave_good]
    set f [open $path w]
    puts -nonewline $f $header$one$two
    close $f
    lappend messages [dict get [wave_read $path] i(vd)]
    join $messages \n
} -result {no waveform PATH
PATH: line 1 is not the header time v(clk) v(reset_b) v(d) i(vd) v(q) v(q_n)
PATH: fewer than two samples
PATH: line 3 is not 7 numbers:  1.0e-12 0.0 1.2 0.1 -2.0e-11 0.0
PATH: line 3 is not 7 numbers:  1.0e-12 0.0 1.2 0.1 nan 0.0 1.2
PATH: line 3 goes back in time:  -1.0e-12 0.0 1.2 0.1 -2.0e-11 0.0 1.2
-1.0e-11 -2.0e-11}

# A constant current of 0.72 uA that the pin takes gives a capacitance in fF of the slew in ns.
# The samples are the rows of the edge split into the given parts.
proc synthetic_wave {path edge clock parts offset output} {
    set levels [state_levels [state_label $clock] $edge]
    set current [expr {$edge eq "rise" ? -0.72e-6 : 0.72e-6}]
    set q $output
    set q_n [expr {1.2 - $output}]
    set clock_level [expr {[dict get $levels CLK] * 1.2}]
    set f [open $path w]
    puts $f " time v(clk) v(reset_b) v(d) i(vd) v(q) v(q_n)"
    foreach {time level} [edge_fill "{{source $edge $::edge_start 1 1.2}}" [edge_split [edge_read $::edge_path] $parts]] {
        puts $f "$time $clock_level 1.2 [expr {$level + $offset}] $current $q $q_n"
    }
    puts $f "6e-09 $clock_level 1.2 [expr {($edge eq "rise" ? 1.2 : 0.0) + $offset}] $current $q $q_n"
    close $f
}

test ff-capacitance-second-run {a run at slew 1 ns both edges, an input, output or step just past its limit, the clock at the other level, and a run that stops short} -body {
    set rows [edge_read $edge_path]
    set path [file join $scratch synthetic]
    set result {}
    foreach {edge clock parts offset output} {rise 0 50 0 0.0 fall 1 50 0 0.0 rise 1 50 0.0009 0.0119 fall 0 50 0.0011 0.0121
            rise 0 49 0 0.0} {
        synthetic_wave $path $edge $clock $parts $offset $output
        set values [run_capacitance $path $rows $edge $clock 1]
        lappend result [format %.6f [dict get $values capacitance]] {*}[dict get $values faults]
    }
    synthetic_wave $path fall 1 50 0 0.0
    lappend result {*}[dict get [run_capacitance $path $rows fall 0 1] faults]
    lappend result [catch {run_capacitance $path $rows rise 0 1.7} message] [string map [list $path PATH] $message]
    join $result \n
} -match glob -result {1.000000
1.000000
1.000000
1.000000
D 1.2011 V at 5e-10 s, not 1 of VDD
D 0.9611 V at * s, not 0.8 of VDD
D 0.2411 V at * s, not 0.2 of VDD
Q 0.0121 V at 5e-10 s
Q_N 1.1879 V at 5e-10 s
Q 0.0121 V at 6e-09 s
Q_N 1.1879 V at 6e-09 s
1.000000
a step of 2.04*e-11 s between the slew thresholds
CLK 1.2000 V at 5e-10 s
CLK 1.2000 V at * s
CLK 1.2000 V at * s
1
PATH: the run ends at 6e-09 s, before its stop, 6.9*e-09 s}

test ff-capacitance-second-slew-attributes {the committed Liberty at tt has the slew thresholds 20 and 80 % and a derate of 1, and a missing, repeated or garbled attribute fails} -body {
    if {![file exists $liberty_path]} {
        error "no Liberty $liberty_path"
    }
    set f [open $liberty_path]
    set text [read $f]
    close $f
    set variants [list [string map {"slew_derate_from_library : 1;" ""} $text] \
        [string map {"slew_derate_from_library : 1;" "slew_derate_from_library : 1;\n  slew_derate_from_library : 1;"} $text] \
        [string map {"slew_upper_threshold_pct_fall : 80;" "slew_upper_threshold_pct_fall : 8O;"} $text]]
    list [slew_attributes $text lib] {*}[lmap variant $variants {
        catch {slew_attributes $variant lib} message
        set message
    }]
} -result {{20 20 80 80 1} {lib: no slew_derate_from_library} {lib: more than one slew_derate_from_library} {lib: slew_upper_threshold_pct_fall is '8O'}}

# datasheet table
set case_path [file join $here cases ff_capacitance_datasheet.md]
set f [open $case_path]
set case_text [read $f]
close $f

test ff-capacitance-second-table {the rows of the section at tt are read by pin, edge, condition and side state, and those of another corner are not} -body {
    set rows [capacitance_rows $case_text case]
    list [dict size $rows] [capacitance_row $rows D rise quiet CLK=0.RESET_B=1.IQ=0 case] \
        [capacitance_row $rows D fall quiet CLK=1.RESET_B=1.IQ=0 case] \
        [capacitance_row $rows CLK rise quiet D=0.RESET_B=1.IQ=0 case]
} -result {5 {mean 1.500 low 1.450 high 1.550} {mean 1.400 low 1.350 high 1.450} {mean 2.000 low 1.900 high 2.100}}

test ff-capacitance-second-table-section {a datasheet without the section, with it only under another corner, or without Corner tt fails} -body {
    set without [string map {"### Capacitance per state" "### Capacitance"} $case_text]
    regsub {### Capacitance per state} $case_text {### Capacitance} moved
    set no_corner [string map {"## Corner tt" "## Corner"} $case_text]
    join [lmap text [list $without $moved $no_corner] {
        catch {capacitance_rows $text case} message
        set message
    }] \n
} -result {case: no section Capacitance per state under Corner tt
case: no section Capacitance per state under Corner tt
case: no section Corner tt}

test ff-capacitance-second-table-garbled {a garbled number, span, edge or side state, a missing field, another header, a missing rule, a mean outside its span and a repeated row fail} -body {
    set row "| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | 1.500 | 1.450 to 1.550 |"
    set variants [list \
        [string map [list $row [string map {"| 1.500 |" "| 1.5OO |"} $row]] $case_text] \
        [string map [list $row [string map {"| 1.500 |" "| nan |"} $row]] $case_text] \
        [string map [list $row [string map {"1.450 to 1.550" "1.450 - 1.550"} $row]] $case_text] \
        [string map [list $row [string map {"| rise |" "| up |"} $row]] $case_text] \
        [string map [list $row [string map {"CLK=0." "CLK=low."} $row]] $case_text] \
        [string map [list $row [string map {"| quiet |" "|"} $row]] $case_text] \
        [string map [list $row [string trimright $row |]] $case_text] \
        [string map {"| side state |" "| state |"} $case_text] \
        [string map {"| --- | --- | --- | --- | --- | --- |" ""} $case_text] \
        [string map [list $row [string map {"| 1.500 |" "| 1.551 |"} $row]] $case_text] \
        [string map [list $row [string map {"1.450 to 1.550" "1.550 to 1.450"} $row]] $case_text] \
        [string map [list $row "$row\n$row"] $case_text]]
    join [lmap text $variants {
        if {![catch {capacitance_rows $text case} message]} {
            set message read
        }
        set message
    }] \n
} -match glob -result {case: row '| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | 1.5OO | 1.450 to 1.550 |' holds no mean and span in fF
case: row '| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | nan | 1.450 to 1.550 |' holds no mean and span in fF
case: row '| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | 1.500 | 1.450 - 1.550 |' holds no mean and span in fF
case: row '| D | up | quiet | CLK=0.RESET_B=1.IQ=0 | 1.500 | 1.450 to 1.550 |' has no pin, edge, condition and side state
case: row '| D | rise | quiet | CLK=low.RESET_B=1.IQ=0 | 1.500 | 1.450 to 1.550 |' has no pin, edge, condition and side state
case: row '| D | rise | CLK=0.RESET_B=1.IQ=0 | 1.500 | 1.450 to 1.550 |' holds 5 fields, not 6
case: row '| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | 1.500 | 1.450 to 1.550 ' does not end in |
case: the section Capacitance per state at tt has no table with the header *
case: the table of the section Capacitance per state at tt has no rule under its header
case: row '| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | 1.551 | 1.450 to 1.550 |' has a mean outside its span
case: row '| D | rise | quiet | CLK=0.RESET_B=1.IQ=0 | 1.500 | 1.550 to 1.450 |' has a mean outside its span
case: two rows for pin D, edge rise, quiet, CLK=0.RESET_B=1.IQ=0}

test ff-capacitance-second-table-row-missing {a missing row fails, and a row of another condition or pin does not stand in for it} -body {
    set rows [capacitance_rows [string map {"| D | fall | quiet | CLK=0" "| D | fall | held | CLK=0"} $case_text] case]
    list [catch {capacitance_row $rows D fall quiet CLK=0.RESET_B=1.IQ=0 case} message] $message \
        [catch {capacitance_row $rows CLK fall quiet CLK=0.RESET_B=1.IQ=0 case} message] $message
} -result {1 {case: no row for pin D, edge fall, quiet, CLK=0.RESET_B=1.IQ=0 in the section Capacitance per state at tt} 1 {case: no row for pin CLK, edge fall, quiet, CLK=0.RESET_B=1.IQ=0 in the section Capacitance per state at tt}}

test ff-capacitance-second-bounds {a mean just inside the bound passes and one just past it fails, above and below, where 0.01 fF is the larger and where 0.5 % is} -body {
    lmap reference {1.500 3.000} {
        set limit [bound $reference]
        list $limit {*}[lmap step [list [expr {0.99 * $limit}] [expr {-0.99 * $limit}] [expr {1.01 * $limit}] [expr {-1.01 * $limit}]] {
            within [expr {$reference + $step}] $reference
        }]
    }
} -result {{0.01 1 1 0 0} {0.015 1 1 0 0}}

# run folder, its deck filled from the input edge
set second [file join $scratch second]
file mkdir $second
set rows [edge_read $edge_path]
set f [open [file join $second deck.sp] w]
puts -nonewline $f [edge_fill [deck_text $kit_slews $rows] [edge_split $rows 50]]
close $f
file copy [tecapa::kit::path spiceinit] [file join $second .spiceinit]
set f [open [file join $second cell.sp] w]
puts $f [dict get [tecapa::kit::subckt $cell] text]
close $f
set started [clock milliseconds]
set runs [tecapa::pool::run [list $second] 1]
set run_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
if {[dict get $runs $second status] ne "ok"} {
    error "the second simulation failed: [dict get $runs $second status]"
}
puts [format "ff-capacitance-second: the deck of 28 transients ran in %.1f s" $run_seconds]

# capacitance of each run, and the means at the kit's seven slews up to their median, which the
# datasheet's rows take
set results [dict create]
set means [dict create]
foreach edge {rise fall} {
    foreach clock $clock_levels {
        set values {}
        foreach slew $kit_slews {
            set name [run_name $edge $clock $slew]
            set result [run_capacitance [file join $second $name] $rows $edge $clock $slew]
            dict set results $name $result
            lappend values [dict get $result capacitance]
        }
        set kept [lrange $values 0 3]
        dict set means $edge $clock [expr {[tcl::mathop::+ {*}$kept] / double([llength $kept])}]
        puts "ff-capacitance-second: D $edge, [state_label $clock], fF at the kit's slews: [join [lmap value $values {format %.4f $value}] {, }]"
    }
}

test ff-capacitance-second-runs {every transient holds CLK and RESET_B at their levels, its input crosses the slew thresholds at the table's instants, and its outputs lie at the rails of a stored 0 at the edge's start and at the stop} -body {
    set faults {}
    dict for {name values} $results {
        foreach fault [dict get $values faults] {
            lappend faults "$name: $fault"
        }
    }
    list [dict size $results] $faults
} -result {28 {}}

test ff-capacitance-second-means {the means of D over the kit's slews up to their median lie within their bounds of the datasheet's rows at tt, both edges, clock low and high} -body {
    set result {}
    foreach edge {rise fall} {
        foreach clock $clock_levels {
            set mean [dict get $means $edge $clock]
            set reference [datasheet_mean $edge $clock]
            puts [format "ff-capacitance-second: D %s, %s, second simulation %.5f fF, datasheet %s fF, difference %+.5f fF, bound %.4f fF" \
                $edge [state_label $clock] $mean $reference [expr {$mean - $reference}] [bound $reference]]
            lappend result [within $mean $reference]
        }
    }
    set result
} -result {1 1 1 1}

# Each swap is caught when the swapped mean misses its row in both directions.
test ff-capacitance-second-clock-swapped {the means with the clock low miss the datasheet's rows with the clock high and the reverse, both edges} -body {
    set result {}
    foreach edge {rise fall} {
        set low [datasheet_mean $edge 0]
        set high [datasheet_mean $edge 1]
        set caught [expr {![within [dict get $means $edge 0] $high] && ![within [dict get $means $edge 1] $low]}]
        puts [format "ff-capacitance-second: D %s, datasheet clock high less clock low %+.3f fF, bound %.4f fF, swap %s" \
            $edge [expr {$high - $low}] [expr {max([bound $low], [bound $high])}] [expr {$caught ? "caught" : "not caught"}]]
        lappend result $edge $caught
    }
    set result
} -result {rise 1 fall 1}

test ff-capacitance-second-edge-swapped {the rising means miss the datasheet's falling rows and the reverse, clock low and high} -body {
    set result {}
    foreach clock $clock_levels {
        set rise [datasheet_mean rise $clock]
        set fall [datasheet_mean fall $clock]
        set caught [expr {![within [dict get $means rise $clock] $fall] && ![within [dict get $means fall $clock] $rise]}]
        puts [format "ff-capacitance-second: D, %s, datasheet fall less rise %+.3f fF, bound %.4f fF, swap %s" \
            [state_label $clock] [expr {$fall - $rise}] [expr {max([bound $rise], [bound $fall])}] [expr {$caught ? "caught" : "not caught"}]]
        lappend result $clock $caught
    }
    set result
} -result {0 1 1 1}

cleanupTests
file delete -force $scratch_root
