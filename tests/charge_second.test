package require tcltest
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-charge-second-[pid]-[clock clicks]]
file mkdir $scratch_root
tcltest::configure {*}$argv -tmpdir $scratch_root
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa
source [file join $here edge_fill.tcl]

# the charge of tecapa_schmitt_1 over the whole swing at tt, the means of the committed datasheet
# against a second simulation: the fixed deck tests/cases/schmitt_charge_second.sp
set datasheet_path [file join [file dirname $here] liberty datasheet tecapa_schmitt_1.md]
set scratch [tcltest::makeDirectory charge_second]
set tecapa::pool::quiet 1
lassign [tecapa::kit::index tecapa_schmitt_1 tt] kit_slews kit_loads
set vdd 1.2
set figures {whole before window tail after}

# Each mean may lie 0.01 fF from the datasheet's. The deck's largest step, a 400th of its run, puts
# single points up to 0.005 fF and the means up to 0.003 fF from the characteriser's, and the
# datasheet rounds to 0.0005 fF. A stop twice as long adds about 0.024 fF to the whole figure, so
# both integrate to the project's stop.
set bounds {whole 0.01 before 0.01 window 0.01 tail 0.01 after 0.01}
set settle_share 0.01

# The source gets a breakpoint at every fiftieth of the slew between the 20 and 80 % crossings,
# which holds the time step below that there. Each added row lies on the line between its
# neighbours, so the edge keeps its shape.
proc edge_refine {rows parts} {
    set low [edge_time $rows 0.2]
    set high [edge_time $rows 0.8]
    set refined [lrange $rows 0 1]
    set k 1
    foreach {t0 s0} [lrange $rows 0 end-2] {t1 s1} [lrange $rows 2 end] {
        for {} {$k < $parts} {incr k} {
            set time [expr {$low + $k * ($high - $low) / double($parts)}]
            if {$time >= $t1} {
                break
            }
            if {$time > $t0} {
                lappend refined $time [expr {$s0 + ($time - $t0) * ($s1 - $s0) / ($t1 - $t0)}]
            }
        }
        lappend refined $t1 $s1
    }
    return $refined
}

# transients of the deck
proc deck_points {text} {
    set blocks [regexp -all -inline -line {^alter @va\[pwl\] = \[ \{\{source (\S+) 0\.1 (\S+) 1\.2\}\} \]\nalter cy (\S+)f\ntran \S+ \{\{after 0\.1 (\S+) \S+\}\} 0 \S+\nwrdata (\S+) i\(va\) v\(a\) v\(y\)\ndestroy all$} $text]
    set writes [regexp -all -line {^wrdata } $text]
    if {[llength $blocks] != 6 * $writes} {
        error "the deck writes $writes waveforms, but only [expr {[llength $blocks] / 6}] of them in a whole transient"
    }
    set points {}
    foreach {- edge slew load_ff stop_slew name} $blocks {
        set load [format %g [expr {$load_ff / 1000.0}]]
        if {$stop_slew != $slew || $name ne "${edge}_${slew}_$load"} {
            error "the deck's transient $name does not run edge $edge, slew $slew, load $load_ff fF"
        }
        lappend points [list $edge $slew $load $name]
    }
    return $points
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
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time i(va) v(a) v(y)}} {
        error "$path: line 1 is not the header time i(va) v(a) v(y)"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s*\$"
    set times {}
    set currents {}
    set inputs {}
    set outputs {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        if {![regexp $pattern $line -> time current input output]} {
            error "$path: line $count is not four numbers: $line"
        }
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "$path: line $count goes back in time: $line"
        }
        lappend times $time
        lappend currents $current
        lappend inputs $input
        lappend outputs $output
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two samples"
    }
    dict create time $times current $currents input $inputs output $outputs
}

# running charge by trapezoids
proc running_charge {times currents} {
    set sum 0.0
    set running [list $sum]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ($i0 + $i1)}]
        lappend running $sum
    }
    return $running
}

# last sample at or before an instant
proc sample_before {times instant} {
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

proc value_at {times values instant} {
    set k [sample_before $times $instant]
    if {[lindex $times $k+1] == [lindex $times $k]} {
        return [lindex $values $k]
    }
    lassign [lrange $times $k $k+1] t0 t1
    lassign [lrange $values $k $k+1] v0 v1
    expr {$v0 + ($instant - $t0) * ($v1 - $v0) / ($t1 - $t0)}
}

# charge up to an instant
proc charge_at {times currents running instant} {
    set k [sample_before $times $instant]
    expr {[lindex $running $k] + 0.5 * ($instant - [lindex $times $k]) * ([lindex $currents $k] + [value_at $times $currents $instant])}
}

proc settled {level rail} {
    expr {abs($level - $rail) <= $::settle_share * $::vdd}
}

# The five figures in fF at the project's stop, the whole at twice that stop, and the faults of
# one run. A falling edge crosses 80 % first, where the table's share is 0.2 as for a rising 20 %.
proc run_figures {path rows edge slew load} {
    set wave [wave_read $path]
    set times [dict get $wave time]
    set currents [dict get $wave current]
    set first [edge_fill "{{at $edge 0.1 $slew [expr {$edge eq "rise" ? 0.2 : 0.8}]}}" $rows]
    set second [edge_fill "{{at $edge 0.1 $slew [expr {$edge eq "rise" ? 0.8 : 0.2}]}}" $rows]
    set last [edge_fill "{{after 0.1 $slew 0}}" $rows]
    set stop [edge_fill "{{after 0.1 $slew [expr {1 + 25 * $load}]}}" $rows]
    set twice_stop [expr {2 * $stop}]
    if {[lindex $times end] < $twice_stop} {
        error "$path: the run ends at [lindex $times end] s, before twice the project's stop, $twice_stop s"
    }

    # input at the slew thresholds
    set faults {}
    foreach instant [list $first $second] fraction [expr {$edge eq "rise" ? {0.2 0.8} : {0.8 0.2}}] {
        set level [value_at $times [dict get $wave input] $instant]
        if {abs($level - $fraction * $::vdd) > 1e-3} {
            lappend faults [format "input %.4f V at the %g crossing" $level $fraction]
        }
    }

    # output at its rail
    set rail [expr {$edge eq "rise" ? 0.0 : $::vdd}]
    foreach instant [list $stop $twice_stop] name {stop {twice the stop}} {
        set level [value_at $times [dict get $wave output] $instant]
        if {![settled $level $rail]} {
            lappend faults [format "output %.4f V at %s" $level $name]
        }
    }

    set running [running_charge $times $currents]
    set charges [lmap instant [list 0 $first $second $last $stop $twice_stop] {charge_at $times $currents $running $instant}]
    set swing [expr {$edge eq "rise" ? $::vdd : -$::vdd}]
    set parts [lmap from [lrange $charges 0 end-1] to [lrange $charges 1 end] {expr {-($to - $from) / $swing * 1e15}}]
    lassign $parts before window tail after later
    set whole [expr {$before + $window + $tail + $after}]
    dict create whole $whole before $before window $window tail $tail after $after twice [expr {$whole + $later}] \
        faults $faults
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

# datasheet rows by pin and edge
proc charge_rows {text origin} {
    set header "| pin | edge | from | Liberty value | whole swing | before the window | in the window | after it, input moving | after the source | whole swing over Liberty value |"
    set lines [split $text \n]
    set corner [lsearch -exact $lines "## Corner tt"]
    if {$corner < 0} {
        error "$origin: no section Corner tt"
    }
    set section -1
    foreach index [lsearch -all -exact $lines "### Charge over the whole swing"] {
        if {$index > $corner} {
            set section $index
            break
        }
    }
    set next [lsearch -start [expr {$corner + 1}] -regexp $lines {^## }]
    if {$section < 0 || ($next >= 0 && $section > $next)} {
        error "$origin: no section Charge over the whole swing under Corner tt"
    }
    set start [lsearch -start $section -exact $lines $header]
    set end [lsearch -start [expr {$section + 1}] -regexp $lines {^##}]
    if {$start < 0 || ($end >= 0 && $start > $end)} {
        error "$origin: the section Charge over the whole swing at tt has no table with the header $header"
    }
    if {![regexp {^\|( --- \|){10}$} [lindex $lines $start+1]]} {
        error "$origin: the table of the section Charge over the whole swing at tt has no rule under its header"
    }
    set decimal {^-?[0-9]+\.[0-9]+$}
    set rows [dict create]
    foreach line [lrange $lines $start+2 end] {
        if {![string match |* $line]} {
            break
        }
        set fields [lmap field [split [string trim $line |] |] {string trim $field}]
        if {[llength $fields] != 10} {
            error "$origin: row '$line' holds [llength $fields] fields, not 10"
        }
        set numbers [lrange $fields 3 end]
        foreach number $numbers {
            if {![regexp $decimal $number]} {
                error "$origin: row '$line' holds '$number' where a number belongs"
            }
        }
        lassign $fields pin edge
        if {[dict exists $rows [list $pin $edge]]} {
            error "$origin: two rows for pin $pin, edge $edge"
        }
        dict set rows [list $pin $edge] [dict create liberty [lindex $numbers 0] whole [lindex $numbers 1] \
            before [lindex $numbers 2] window [lindex $numbers 3] tail [lindex $numbers 4] after [lindex $numbers 5]]
    }
    return $rows
}

proc charge_row {rows pin edge origin} {
    if {![dict exists $rows [list $pin $edge]]} {
        error "$origin: no row for pin $pin, edge $edge in the section Charge over the whole swing at tt"
    }
    dict get $rows [list $pin $edge]
}

proc datasheet_row {edge} {
    if {![file exists $::datasheet_path]} {
        error "no datasheet $::datasheet_path"
    }
    set f [open $::datasheet_path]
    set text [read $f]
    close $f
    charge_row [charge_rows $text $::datasheet_path] A $edge $::datasheet_path
}

# figures outside their bounds
proc misses {means row} {
    set found {}
    foreach figure $::figures {
        if {!(abs([dict get $means $figure] - [dict get $row $figure]) <= [dict get $::bounds $figure])} {
            lappend found $figure
        }
    }
    return $found
}

# reading and integration
test charge-second-refine {the refined edge keeps the table's rows and instants, and its rows lie at most a fiftieth apart between the 20 and 80 % crossings} -body {
    set rows [edge_read $edge_path]
    set refined [edge_refine $rows 50]
    set refined_times [lmap {time share} $refined {set time}]
    set kept [expr {[llength [lmap {time share} $rows {expr {$time in $refined_times ? 1 : [continue]}}]] == [llength $rows] / 2}]
    set widest 0.0
    foreach {t0 s0} [lrange $refined 0 end-2] {t1 s1} [lrange $refined 2 end] {
        if {$s0 >= 0.2 && $s1 <= 0.8} {
            set widest [expr {max($widest, $t1 - $t0)}]
        }
    }
    set instants [lmap share {0.1 0.2 0.5 0.8 0.95} {expr {abs([edge_time $refined $share] - [edge_time $rows $share]) < 1e-12}}]
    set placeholders "{{at fall 0.1 0.0186 0.5}} {{after 0.1 0.0186 1}}"
    list $kept [expr {$widest <= 1.0 / 50 + 1e-12}] $instants [expr {[llength $refined] / 2 - [llength $rows] / 2}] \
        [expr {[edge_fill $placeholders $refined] eq [edge_fill $placeholders $rows]}]
} -result {1 1 {1 1 1 1 1} 49 1}

test charge-second-integral {trapezoids between instants that fall between samples give the charge of a current that is linear in time, and an instant outside the run fails} -body {
    set times {0 1 1 3 4}
    set currents {0 2 2 6 8}
    set running [running_charge $times $currents]
    list [charge_at $times $currents $running 0] [charge_at $times $currents $running 2.5] \
        [charge_at $times $currents $running 4] [value_at $times $currents 3.5] \
        [catch {charge_at $times $currents $running 4.5} message] $message
} -result {0.0 6.25 16.0 7.0 1 {instant 4.5 lies outside the run, 0 to 4}}

test charge-second-wave-garbled {a missing, short or garbled waveform fails} -body {
    set good " time i(va) v(a) v(y)\n 0.0e+00 -1.0e-11 1.2e+00 0.0e+00\n 1.0e-12 -2.0e-11 1.1e+00 0.0e+00\n"
    set cases [dict create \
        missing {} \
        header [string map {v(y) v(x)} $good] \
        short " time i(va) v(a) v(y)\n 0.0e+00 -1.0e-11 1.2e+00 0.0e+00\n" \
        fields [string map {" 1.1e+00 0.0e+00" " 1.1e+00"} $good] \
        nan [string map {-2.0e-11 nan} $good] \
        back [string map {1.0e-12 -1.0e-12} $good]]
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
    puts -nonewline $f $good
    close $f
    lappend messages [dict get [wave_read $path] current]
} -result {{no waveform PATH} {PATH: line 1 is not the header time i(va) v(a) v(y)} {PATH: fewer than two samples} {PATH: line 3 is not four numbers:  1.0e-12 -2.0e-11 1.1e+00} {PATH: line 3 is not four numbers:  1.0e-12 nan 1.1e+00 0.0e+00} {PATH: line 3 goes back in time:  -1.0e-12 -2.0e-11 1.1e+00 0.0e+00} {-1.0e-11 -2.0e-11}}

test charge-second-settled-limit {an output 1 % of VDD from its rail is settled, just past it is not, on either rail} -body {
    list [settled 0.0119 0.0] [settled 0.0121 0.0] [settled 1.1881 1.2] [settled 1.1879 1.2]
} -result {1 0 1 0}

test charge-second-slew-attributes {the committed Liberty at tt has the slew thresholds 20 and 80 % and a derate of 1, and a missing, repeated or garbled attribute fails} -body {
    set path [file join [file dirname $here] liberty tt tecapa_schmitt_1.lib]
    set f [open $path]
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

# A constant current of 1.2 uA that the pin takes gives each figure in fF as the span's length in ns.
proc synthetic_wave {path edge input_offset output} {
    set current [expr {$edge eq "rise" ? -1.2e-6 : 1.2e-6}]
    set f [open $path w]
    puts $f " time i(va) v(a) v(y)"
    foreach {time level} [edge_fill "{{source $edge 0.1 1 1.2}}" [edge_read $::edge_path]] {
        puts $f "$time $current [expr {$level + $input_offset}] $output"
    }
    foreach time {5e-09 8e-09 12e-09} {
        puts $f "$time $current [expr {($edge eq "rise" ? 1.2 : 0.0) + $input_offset}] $output"
    }
    close $f
}

test charge-second-figures {the spans of a run at slew 1 ns and load 0.04 pF, both edges, and an input or output just past its limit} -body {
    set rows [edge_read $edge_path]
    set path [file join $scratch synthetic]
    set result {}
    foreach {edge offset output} {rise 0 0.0 fall 0 1.2 rise 0.0009 0.0119 rise 0.0011 0.0121 fall -0.0011 1.1879} {
        synthetic_wave $path $edge $offset $output
        set values [run_figures $path $rows $edge 1 0.04]
        lappend result [lmap figure {whole before window tail after twice} {format %.4f [dict get $values $figure]}] \
            [dict get $values faults]
    }
    set result
} -result {{5.7653 0.4284 1.0000 2.3369 2.0000 11.5306} {} {5.7653 0.4284 1.0000 2.3369 2.0000 11.5306} {} {5.7653 0.4284 1.0000 2.3369 2.0000 11.5306} {} {5.7653 0.4284 1.0000 2.3369 2.0000 11.5306} {{input 0.2411 V at the 0.2 crossing} {input 0.9611 V at the 0.8 crossing} {output 0.0121 V at stop} {output 0.0121 V at twice the stop}} {5.7653 0.4284 1.0000 2.3369 2.0000 11.5306} {{input 0.9589 V at the 0.8 crossing} {input 0.2389 V at the 0.2 crossing} {output 1.1879 V at stop} {output 1.1879 V at twice the stop}}}

test charge-second-short-run {a run that ends just before twice the project's stop fails, one that ends just after it does not} -body {
    set path [file join $scratch synthetic]
    synthetic_wave $path rise 0 0.0
    set rows [edge_read $edge_path]
    list [dict get [run_figures $path $rows rise 1 0.049] faults] [catch {run_figures $path $rows rise 1 0.0495} message] \
        [string map [list $path PATH] $message]
} -match glob -result {{} 1 {PATH: the run ends at 12e-09 s, before twice the project's stop, 1.2005*e-8 s}}

# datasheet section
set section_text "# tecapa_schmitt_1

## Corner tt

### Charge over the whole swing

Text.

| pin | edge | from | Liberty value | whole swing | before the window | in the window | after it, input moving | after the source | whole swing over Liberty value |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | rise | switching | 6.299 | 8.009 | 0.987 | 3.780 | 2.352 | 0.891 | 1.271 |
| A | fall | switching | 6.140 | 8.015 | 0.929 | 3.684 | 2.335 | 1.067 | 1.305 |

### Plots

## Corner ss
"

test charge-second-section {the rows of the section are read by pin and edge} -body {
    set rows [charge_rows $section_text case]
    list [dict keys $rows] [charge_row $rows A fall case]
} -result {{{A rise} {A fall}} {liberty 6.140 whole 8.015 before 0.929 window 3.684 tail 2.335 after 1.067}}

test charge-second-section-missing {a datasheet without the section, or with it only under another corner, fails} -body {
    set without [string map {"### Charge over the whole swing" "### Timing"} $section_text]
    set moved [string map {"## Corner tt" "## Corner ff" "## Corner ss" "## Corner tt"} $section_text]
    lmap text [list $without $moved [string map {"## Corner tt" "## Corner"} $section_text]] {
        catch {charge_rows $text case} message
        set message
    }
} -result {{case: no section Charge over the whole swing under Corner tt} {case: no section Charge over the whole swing under Corner tt} {case: no section Corner tt}}

test charge-second-section-garbled {a row with a garbled number or a missing field, another header, a missing rule and a repeated row fail} -body {
    set fall "| A | fall | switching | 6.140 | 8.015 | 0.929 | 3.684 | 2.335 | 1.067 | 1.305 |"
    set variants [list \
        [string map {"| 0.929 |" "| O.929 |"} $section_text] \
        [string map {"| 1.067 |" "| nan |"} $section_text] \
        [string map {"| 2.335 | 1.067 |" "| 2.335 |"} $section_text] \
        [string map {"after the source |" "after the stop |"} $section_text] \
        [string map {"| --- | --- |" "| --- |"} $section_text] \
        [string map [list $fall "$fall\n$fall"] $section_text]]
    lmap text $variants {
        catch {charge_rows $text case} message
        set message
    }
} -match glob -result {{case: row '| A | fall | switching | 6.140 | 8.015 | O.929 |*' holds 'O.929' where a number belongs} {case: row '| A | fall |*| nan | 1.305 |' holds 'nan' where a number belongs} {case: row '| A | fall |*| 2.335 | 1.305 |' holds 9 fields, not 10} {case: the section Charge over the whole swing at tt has no table with the header *} {case: the table of the section Charge over the whole swing at tt has no rule under its header} {case: two rows for pin A, edge fall}}

test charge-second-row-missing {a missing row fails} -body {
    set rows [charge_rows [string map {"| A | rise |" "| B | rise |"} $section_text] case]
    charge_row $rows A rise case
} -returnCodes error -result {case: no row for pin A, edge rise in the section Charge over the whole swing at tt}

test charge-second-bounds {a mean just inside each bound passes and one just past it fails, above and below} -body {
    set row [charge_row [charge_rows $section_text case] A fall case]
    set result {}
    foreach figure $figures {
        set bound [dict get $bounds $figure]
        foreach step [list [expr {0.99 * $bound}] [expr {-0.99 * $bound}] [expr {1.01 * $bound}] [expr {-1.01 * $bound}]] {
            set means $row
            dict set means $figure [expr {[dict get $row $figure] + $step}]
            lappend result [misses $means $row]
        }
    }
    set result
} -result {{} {} whole whole {} {} before before {} {} window window {} {} tail tail {} {} after after}

test charge-second-deck {the deck runs both edges at every point of the kit's index} -body {
    set f [open [file join $here cases schmitt_charge_second.sp]]
    set points [deck_points [read $f]]
    close $f
    set expected {}
    foreach edge {fall rise} {
        foreach slew $kit_slews {
            foreach load $kit_loads {
                lappend expected [list $edge $slew $load]
            }
        }
    }
    expr {[lsort [lmap point $points {lrange $point 0 2}]] eq [lsort $expected]}
} -result 1

test charge-second-deck-garbled {a transient whose name, slew or load disagree, or a waveform written outside a whole transient, fails} -body {
    set block "alter @va\[pwl\] = \[ {{source fall 0.1 0.0186 1.2}} \]\nalter cy 23.4f\ntran 8.77p {{after 0.1 0.0186 3.339}} 0 8.77p\nwrdata fall_0.0186_0.0234 i(va) v(a) v(y)\ndestroy all\n"
    set variants [list $block [string map {"cy 23.4f" "cy 39f"} $block] [string map {"after 0.1 0.0186" "after 0.1 0.0966"} $block] \
        [string map {"destroy all" ""} $block]]
    lmap text $variants {
        catch {deck_points $text} message
        set message
    }
} -result {{{fall 0.0186 0.0234 fall_0.0186_0.0234}} {the deck's transient fall_0.0186_0.0234 does not run edge fall, slew 0.0186, load 39 fF} {the deck's transient fall_0.0186_0.0234 does not run edge fall, slew 0.0186, load 23.4 fF} {the deck writes 1 waveforms, but only 0 of them in a whole transient}}

# run folder, its deck filled from the input edge
set second [file join $scratch second]
file mkdir $second
set f [open [file join $here cases schmitt_charge_second.sp]]
set deck [read $f]
close $f
set rows [edge_read $edge_path]
set f [open [file join $second deck.sp] w]
puts -nonewline $f [edge_fill $deck [edge_refine $rows 50]]
close $f
file copy [tecapa::kit::path spiceinit] [file join $second .spiceinit]
set f [open [file join $second cell.sp] w]
puts $f [dict get [tecapa::kit::subckt tecapa_schmitt_1] text]
close $f
set runs [tecapa::pool::run [list $second] 1]
if {[dict get $runs $second status] ne "ok"} {
    error "the second simulation failed: [dict get $runs $second status]"
}

# figures and means over the kit's index, all seven slews of which tecapa_schmitt_1 takes (capacitance_slews all)
set results [dict create]
foreach point [deck_points $deck] {
    lassign $point edge slew load name
    dict set results $name [run_figures [file join $second $name] $rows $edge $slew $load]
    dict set results $name edge $edge
}
set means [dict create]
foreach edge {fall rise} {
    set names {}
    foreach slew $kit_slews {
        foreach load $kit_loads {
            if {![dict exists $results ${edge}_${slew}_$load]} {
                error "the deck has no run of A, $edge, at slew $slew and load $load"
            }
            lappend names ${edge}_${slew}_$load
        }
    }
    foreach figure [list {*}$figures twice] {
        set values [lmap name $names {dict get $results $name $figure}]
        dict set means $edge $figure [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
}

test charge-second-runs {every transient's input crosses the slew thresholds at the table's instants and its output lies at its rail at the project's stop and at twice that} -body {
    set faults {}
    dict for {name values} $results {
        foreach fault [dict get $values faults] {
            lappend faults "$name: $fault"
        }
    }
    list [dict size $results] $faults
} -result {98 {}}

test charge-second-stop {the whole figure at twice the project's stop, against the project's stop} -body {
    foreach edge {fall rise} {
        set changes [lmap name [dict keys $results] {
            if {[dict get $results $name edge] ne $edge} {
                continue
            }
            expr {[dict get $results $name twice] - [dict get $results $name whole]}
        }]
        puts [format "charge-second: A %s, whole swing at twice the stop less at the stop: mean %.4f fF (%.2f %%), from %.4f to %.4f fF" \
            $edge [expr {[dict get $means $edge twice] - [dict get $means $edge whole]}] \
            [expr {100 * ([dict get $means $edge twice] / [dict get $means $edge whole] - 1)}] \
            [tcl::mathfunc::min {*}$changes] [tcl::mathfunc::max {*}$changes]]
    }
} -result {}

test charge-second-means {the means of A over the kit's index lie within their bounds of the datasheet's rows at tt, both edges} -body {
    set result {}
    foreach edge {fall rise} {
        set row [datasheet_row $edge]
        puts "charge-second: A $edge, second simulation against datasheet, fF: [join [lmap figure $figures {
            format "%s %.4f / %s" $figure [dict get $means $edge $figure] [dict get $row $figure]
        }] {, }]"
        lappend result [misses [dict get $means $edge] $row]
    }
    set result
} -result {{} {}}

# The whole figures of the two edges lie 0.006 fF apart, within the bound, and their tails 0.017 fF.
# The parts before, in and after the window lie 0.058, 0.096 and 0.176 fF apart.
test charge-second-swapped {the rising means miss the falling row and the falling means the rising row, in the parts before, in and after the window} -body {
    lmap {edge other} {rise fall fall rise} {
        set found [misses [dict get $means $edge] [datasheet_row $other]]
        puts "charge-second: A $edge against the $other row misses in: $found"
        lmap figure {before window after} {expr {$figure in $found ? $figure : [continue]}}
    }
} -result {{before window after} {before window after}}

test charge-second-factor {twice or half the means, or the means with the other sign, miss in every figure} -body {
    set result {}
    foreach edge {fall rise} {
        set row [datasheet_row $edge]
        foreach factor {2.0 0.5 -1.0} {
            lappend result [misses [dict map {figure mean} [dict get $means $edge] {expr {$factor * $mean}}] $row]
        }
    }
    lsort -unique $result
} -result {{whole before window tail after}}

cleanupTests
file delete -force $scratch_root
