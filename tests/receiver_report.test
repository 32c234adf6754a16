package require tcltest
set top [file join /tmp tecapa-receiver-report-[pid]-[clock clicks]]
set scratch [file join $top work]
file mkdir [file join $top tcltest] $scratch
tcltest::configure {*}$argv -tmpdir [file join $top tcltest]
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa
tecapa::kit::use ihp-sg13g2

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# made-up runs of pin A on the kit's index: capacitance rows, receiver rows and timing rows
# as CSV lines. The whole-window value of a switching run is 3 fF plus the slew in ns plus ten
# times the load in pF on the rising edge, 0.1 fF less on the falling one, and held runs sit 0.5 fF
# below. Segment 1 lies below the value by the split, segment 2 above it by the split plus the skew
proc inv_tables {cell skew} {
    lassign [tecapa::kit::index $cell tt] slews loads
    set model {pin,edge,condition,side_state,slew_ns,load_pf,capacitance_ff}
    set halves {pin,edge,condition,side_state,slew_ns,load_pf,segment1_ff,segment2_ff}
    set timing {pin,input_edge,output_edge,side_state,slew_ns,load_pf,delay_ns,output_slew_ns}
    foreach edge {rise fall} base {3.0 2.9} output {fall rise} {
        foreach slew $slews {
            set split [expr {0.25 + 0.5 * $slew}]
            set held [expr {$base - 0.5 + $slew}]
            lappend model "A,$edge,held,none,$slew,,$held"
            lappend halves "A,$edge,held,none,$slew,,[expr {$held - $split}],[expr {$held + $split + $skew}]"
            foreach load $loads {
                set value [expr {$base + $slew + 10 * $load}]
                lappend model "A,$edge,switching,none,$slew,$load,$value"
                lappend halves "A,$edge,switching,none,$slew,$load,[expr {$value - $split}],[expr {$value + $split + $skew}]"
                lappend timing "A,$edge,$output,none,$slew,$load,[expr {0.02 + $slew + $load}],[expr {0.01 + $slew + 2 * $load}]"
            }
        }
    }
    return [list $model $halves $timing]
}

# the rows of a pin and edge in the report's pin table, as lists of cells
proc report_rows {lines pin edge} {
    return [lmap line [lsearch -all -inline -glob $lines "| $pin | $edge | *"] {
        lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}
    }]
}

proc report_of {cell skew} {
    lassign [inv_tables $cell $skew] model halves timing
    set path [file join $::scratch $cell-$skew]
    tecapa::model::write_lines $path.csv $model
    tecapa::model::write_lines $path.receiver.csv $halves
    set rows [tecapa::model::read $path.csv]
    set halves [tecapa::model::read_receiver $path.receiver.csv]
    lassign [tecapa::kit::index $cell tt] slews loads
    set mean_slews [lindex [tecapa::model::mean_index $cell tt] 0]
    set figures [tecapa::model::liberty_figures $rows $mean_slews $loads]
    set miller [tecapa::model::miller_rows $rows]
    return [list $figures [tecapa::report::cell $cell $figures $miller $rows $halves $mean_slews $slews $loads {} {}]]
}

# the fixture's Liberty value and segment means at the mean slews and the kit's loads, rise then fall
proc fixture_means {skew} {
    lassign [tecapa::kit::index sg13g2_inv_1 tt] slews loads

    # the mean slews: the kit's seven up to their median
    set slews [lrange $slews 0 3]
    set slew [tecapa::model::mean $slews]
    set load [tecapa::model::mean $loads]
    set split [expr {0.25 + 0.5 * $slew}]
    set means {}
    foreach base {3.0 2.9} {
        set value [expr {$base + $slew + 10 * $load}]
        lappend means [format %.3f $value] [format %.3f [expr {$value - $split}]] [format %.3f [expr {$value + $split + $skew}]]
    }
    return $means
}

test receiver-report-header {the pin table names both segments beside the Liberty value} -body {
    lassign [report_of sg13g2_inv_1 0] figures lines
    lrange [lmap cell [split [lindex $lines 2] |] {string trim $cell}] 1 6
} -result {pin edge {Liberty value} {segment 1 (to the delay threshold)} {segment 2 (from the delay threshold)} from}

test receiver-report-row {each row gives the segment means at the mean slews and the kit's loads} -body {
    lassign [report_of sg13g2_inv_1 0] figures lines
    concat {*}[lmap edge {rise fall} {lrange [lindex [report_rows $lines A $edge] 0] 2 4}]
} -result [fixture_means 0]

test receiver-report-symmetric {with a symmetric split the mean of the two segments is the Liberty value} -body {
    lassign [report_of sg13g2_inv_1 0] figures lines
    lmap edge {rise fall} {
        lassign [lindex [report_rows $lines A $edge] 0] pin edge value first second
        list [expr {[format %.3f [dict get $figures A $edge]] eq $value}] \
            [expr {abs(($first + $second) / 2.0 - $value) <= 0.0015}]
    }
} -result {{1 1} {1 1}}

test receiver-report-symmetric-exact {before rounding the two segment means average to the whole-window value} -body {
    lassign [inv_tables sg13g2_inv_1 0] model halves
    set path [file join $scratch exact]
    tecapa::model::write_lines $path.csv $model
    tecapa::model::write_lines $path.receiver.csv $halves
    set rows [tecapa::model::read $path.csv]
    set halves [tecapa::model::read_receiver $path.receiver.csv]
    lassign [tecapa::kit::index sg13g2_inv_1 tt] slews loads
    set figures [tecapa::model::liberty_figures $rows $slews $loads]
    lmap edge {rise fall} {
        lassign [tecapa::report::segments $rows $halves A $edge switching $slews $loads] first second
        expr {abs(($first + $second) / 2.0 - [dict get $figures A $edge]) <= 1e-9}
    }
} -result {1 1}

test receiver-report-skewed {the segments come from the receiver rows, not from the whole-window value} -body {
    lassign [report_of sg13g2_inv_1 0.2] figures lines
    concat {*}[lmap edge {rise fall} {lrange [lindex [report_rows $lines A $edge] 0] 2 4}]
} -result [fixture_means 0.2]

test receiver-report-kit-cell {a kit cell's report has no table at the fastest and slowest slew} -body {
    lassign [report_of sg13g2_inv_1 0] figures lines
    lsearch -all -inline -glob $lines "### Receiver segments*"
} -result {}

test receiver-report-states {receiver rows of other side states than the capacitance rows fail} -body {
    lassign [inv_tables sg13g2_inv_1 0] model halves
    set path [file join $scratch states]
    tecapa::model::write_lines $path.csv $model
    tecapa::model::write_lines $path.receiver.csv [string map {A,rise,switching,none, A,rise,switching,B=1,} $halves]
    set rows [tecapa::model::read $path.csv]
    lassign [tecapa::kit::index sg13g2_inv_1 tt] slews loads
    tecapa::report::segments $rows [tecapa::model::read_receiver $path.receiver.csv] A rise switching $slews $loads
} -returnCodes error -result {pin A: the switching rise receiver rows hold the side states {B=1}, the capacitance rows {none}}

# switching segments of tecapa_schmitt_1 that differ at the fastest, the slowest and every other
# slew, with segment 1 the larger at one end and the smaller at the other on each edge, so that a
# swap of the two slews, or a slew next to them, changes the table
set ends {
    rise {fastest {4.0 5.0} slowest {6.5 6.0} between {8.0 8.0}}
    fall {fastest {5.5 4.5} slowest {4.2 6.9} between {7.0 7.0}}
}

proc own_rows {} {
    lassign [tecapa::kit::index tecapa_schmitt_1 tt] slews loads
    set model {pin,edge,condition,side_state,slew_ns,load_pf,capacitance_ff}
    set halves {pin,edge,condition,side_state,slew_ns,load_pf,segment1_ff,segment2_ff}
    foreach edge {rise fall} {
        foreach slew $slews {
            set where between
            if {$slew == [lindex $slews 0]} {
                set where fastest
            } elseif {$slew == [lindex $slews end]} {
                set where slowest
            }
            lassign [dict get $::ends $edge $where] first second
            set value [expr {($first + $second) / 2.0}]
            lappend model "A,$edge,held,none,$slew,,[expr {$value - 0.5}]"
            lappend halves "A,$edge,held,none,$slew,,[expr {$value - 0.6}],[expr {$value - 0.4}]"
            foreach load $loads {
                lappend model "A,$edge,switching,none,$slew,$load,$value"
                lappend halves "A,$edge,switching,none,$slew,$load,$first,$second"
            }
        }
    }
    set path [file join $::scratch own]
    tecapa::model::write_lines $path.csv $model
    tecapa::model::write_lines $path.receiver.csv $halves
    return [list [tecapa::model::read $path.csv] [tecapa::model::read_receiver $path.receiver.csv]]
}

set own_expected [list \
    {| A | rise | fastest, 0.0186 ns | 4.000 | 5.000 | +1.000 |} \
    {| A | rise | slowest, 2.5074 ns | 6.500 | 6.000 | -0.500 |} \
    {| A | fall | fastest, 0.0186 ns | 5.500 | 4.500 | -1.000 |} \
    {| A | fall | slowest, 2.5074 ns | 4.200 | 6.900 | +2.700 |}]

test receiver-report-slews {an own cell's report gives the segments at the kit's fastest and slowest slew} -body {
    lassign [own_rows] rows halves
    lassign [tecapa::kit::index tecapa_schmitt_1 tt] slews loads
    set figures [tecapa::model::liberty_figures $rows $slews $loads]
    set lines [tecapa::report::cell tecapa_schmitt_1 $figures [tecapa::model::miller_rows $rows] $rows $halves $slews $slews $loads {} {}]
    set at [lsearch -exact $lines "### Receiver segments at the fastest and the slowest slew"]
    expr {$at < 0 ? "no table" : [lrange $lines [expr {$at + 6}] [expr {$at + 9}]]}
} -result $own_expected

test receiver-report-slews-order {the fastest and slowest slew are found by value, whatever the order of the index} -body {
    lassign [own_rows] rows halves
    lassign [tecapa::kit::index tecapa_schmitt_1 tt] slews loads
    lrange [tecapa::report::slew_segments $halves A [lreverse $slews] $loads] 4 end
} -result $own_expected

test receiver-report-slews-missing {an own pin without switching receiver rows fails} -body {
    lassign [own_rows] rows halves
    lassign [tecapa::kit::index tecapa_schmitt_1 tt] slews loads
    set held [lmap row $halves {if {[dict get $row condition] ne "held"} continue; set row}]
    tecapa::report::slew_segments $held A $slews $loads
} -returnCodes error -result {pin A has no switching rise receiver rows}

# a build of sg13g2_inv_1 at tt from the fixture, written with bin/tecapa write's own step
proc inv_build {name} {
    set build [file join $::scratch $name]
    lassign [inv_tables sg13g2_inv_1 0] model halves timing
    set charge {pin,edge,condition,side_state,slew_ns,load_pf,whole_ff,before_ff,window_ff,tail_ff,after_ff}
    foreach line [lrange $model 1 end] {
        lassign [split $line ,] pin edge condition state slew load value
        if {$condition eq "switching"} {
            set parts [list [expr {0.4 + $slew}] [expr {0.6 * $value}] [expr {0.9 + $load}] 0.1]
            lappend charge [join [concat [list $pin $edge $condition $state $slew $load [tcl::mathop::+ {*}$parts]] $parts] ,]
        }
    }
    foreach what {model receiver timing charge} lines [list $model $halves $timing $charge] {
        set path [tecapa::layout::path $build $what tt sg13g2_inv_1]
        file mkdir [file dirname $path]
        tecapa::model::write_lines $path $lines
    }
    return $build
}

test receiver-report-write {the written report carries the segment means of each edge} -body {
    set build [inv_build write]
    set errors [tecapa::views::write_corner $build tt sg13g2_inv_1]
    set lines [split [read_text [tecapa::layout::path $build report tt]] \n]
    list $errors [concat {*}[lmap edge {rise fall} {lrange [lindex [report_rows $lines A $edge] 0] 2 4}]]
} -result [list {sg13g2_inv_1 {}} [fixture_means 0]]

test receiver-report-charge {the written report gives the whole swing's charge and its parts beside each edge's Liberty value} -body {
    set build [inv_build charge]
    tecapa::views::write_corner $build tt sg13g2_inv_1
    set lines [split [read_text [tecapa::layout::path $build report tt]] \n]
    set at [lsearch -exact $lines "### Charge over the whole swing"]
    set rows [lmap line [lrange $lines [expr {$at + 6}] [expr {$at + 7}]] {
        lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}
    }]
    lassign [tecapa::kit::index sg13g2_inv_1 tt] slews loads
    set slew [tecapa::model::mean [lrange $slews 0 3]]
    set load [tecapa::model::mean $loads]
    lassign [fixture_means 0] rise - - fall
    set expected {}
    foreach edge {rise fall} value [list $rise $fall] {
        set parts [list [expr {0.4 + $slew}] [expr {0.6 * $value}] [expr {0.9 + $load}] 0.1]
        set whole [tcl::mathop::+ {*}$parts]
        lappend expected [concat [list A $edge switching $value [format %.3f $whole]] [lmap part $parts {format %.3f $part}] \
            [list [format %.3f [expr {$whole / $value}]]]]
    }
    expr {$rows eq $expected ? "equal" : "$rows against $expected"}
} -result equal

# a receiver file that cannot be read leaves the cell out and the report names the file
foreach {name change message} {
    missing {file delete $path} {no receiver model: */write_missing/char/tt/sg13g2_inv_1/receiver.csv}
    garbled {write_text $path [regsub -line {^(A,fall,switching,none,[^,]*,[^,]*,)[^,]*} [read_text $path] {\1nan}]}
        {*/write_garbled/char/tt/sg13g2_inv_1/receiver.csv: garbled row 'A,fall,switching,none,*,nan,*'}
    short {write_text $path [regsub -line {^(A,rise,held,none,[^,]*,,[^,]*),.*$} [read_text $path] {\1}]}
        {*/write_short/char/tt/sg13g2_inv_1/receiver.csv: garbled row 'A,rise,held,none,*,,*'}
    header {write_text $path [string map {segment2_ff second_ff} [read_text $path]]}
        {*/write_header/char/tt/sg13g2_inv_1/receiver.csv: unexpected header *}
} {
    test receiver-report-write-$name "a receiver file that is $name fails the cell with its path" -body {
        set build [inv_build write_$name]
        set path [tecapa::layout::path $build receiver tt sg13g2_inv_1]
        eval $change
        set errors [tecapa::views::write_corner $build tt sg13g2_inv_1]
        set text [read_text [tecapa::layout::path $build report tt]]
        set reason [dict get $errors sg13g2_inv_1]
        list [string match $message $reason] [string match "*Not written: $message*" $text] \
            [file exists [tecapa::layout::path $build lib tt sg13g2_inv_1]]
    } -result {1 1 0}
}

# an exit status, so that a planted fault can be told from a clean copy
set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $top
exit [expr {$failed > 0}]
