package require tcltest
set top [file join /tmp tecapa-charge-[pid]-[clock clicks]]
set scratch [file join $top work]
file mkdir [file join $top tcltest] $scratch
tcltest::configure {*}$argv -tmpdir [file join $top tcltest]
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa

proc write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

set header pin,edge,condition,side_state,slew_ns,load_pf,whole_ff,before_ff,window_ff,tail_ff,after_ff

proc charge_file {name lines} {
    set path [file join $::scratch $name.csv]
    write_text $path "[join [concat [list $::header] $lines] \n]\n"
    return $path
}

# reading the split
test charge-read {a row gives its pin, edge, condition, state, point and the five figures} -body {
    set rows [tecapa::model::read_charge [charge_file good {A,rise,switching,B=1,0.0186,0.001,5,1,2.5,1.2,0.3}]]
    lindex $rows 0
} -result {pin A edge rise condition switching state B=1 slew 0.0186 load 0.001 whole 5 pre 1 inside 2.5 tail 1.2 post 0.3}

test charge-read-disabled {a disabled row has no load} -body {
    llength [tecapa::model::read_charge [charge_file disabled {Z,fall,disabled,A=0.TE_B=1,0.0186,,5,1,2.5,1.2,0.3}]]
} -result 1

foreach {name line message} {
    nan {A,rise,switching,none,0.0186,0.001,nan,1,2.5,1.2,0.3} {*nan.csv: garbled row 'A,rise,switching,none,0.0186,0.001,nan,1,2.5,1.2,0.3'}
    short {A,rise,switching,none,0.0186,0.001,5,1,2.5,1.2} {*short.csv: garbled row 'A,rise,switching,none,0.0186,0.001,5,1,2.5,1.2'}
    long {A,rise,switching,none,0.0186,0.001,5,1,2.5,1.2,0.3,0} {*long.csv: garbled row *}
    held {A,rise,held,none,0.0186,,5,1,2.5,1.2,0.3} {*held.csv: garbled row 'A,rise,held,none,0.0186,,5,1,2.5,1.2,0.3'}
    edge {A,up,switching,none,0.0186,0.001,5,1,2.5,1.2,0.3} {*edge.csv: garbled row *}
    infinite {A,fall,switching,none,0.0186,0.001,5,1,2.5,inf,0.3} {*infinite.csv: garbled row *}
} {
    test charge-read-$name "a $name row fails with its file" -body {
        tecapa::model::read_charge [charge_file $name [list $line]]
    } -returnCodes error -match glob -result $message
}

test charge-read-header {another header fails} -body {
    set path [file join $scratch header.csv]
    write_text $path "[string map {tail_ff late_ff} $header]\nA,rise,switching,none,0.0186,0.001,5,1,2.5,1.2,0.3\n"
    tecapa::model::read_charge $path
} -returnCodes error -match glob -result {*header.csv: unexpected header *}

test charge-read-empty {a file without rows fails} -body {
    tecapa::model::read_charge [charge_file empty {}]
} -returnCodes error -match glob -result {*empty.csv holds no rows}

test charge-read-missing {a missing file fails} -body {
    tecapa::model::read_charge [file join $scratch nowhere.csv]
} -returnCodes error -match glob -result {no charge split: *nowhere.csv}

# means at the kit's index: a grid of two slews and three loads whose corners all differ, and kit
# points off the grid in both axes, one of them in the last interval of each
set slews {0.1 0.5}
set loads {0.01 0.05 0.2}
proc figure_at {figure slew load} {
    set offsets {whole 5.0 pre 1.0 inside 2.5 tail 1.2 post 0.3}
    expr {[dict get $offsets $figure] + 2.0 * $slew + 7.0 * $load + 3.0 * $slew * $load}
}
proc grid_lines {pin edge condition state {shift 0.0}} {
    set lines {}
    foreach slew $::slews {
        foreach load $::loads {
            set values [lmap figure {whole pre inside tail post} {
                expr {[figure_at $figure $slew $load] + ($figure in {whole pre} ? $shift : 0.0)}
            }]
            lappend lines [join [concat [list $pin $edge $condition $state $slew $load] $values] ,]
        }
    }
    return $lines
}
proc capacitance_rows {pin edge condition states} {
    set rows {}
    foreach state $states {
        foreach slew $::slews {
            foreach load $::loads {
                lappend rows [dict create pin $pin edge $edge condition $condition state $state slew $slew load $load value 3.0]
            }
        }
    }
    return $rows
}

test charge-means-off-grid {each figure's mean is bilinear between the grid's points, off the grid in both axes and in the last interval} -body {
    set charge [tecapa::model::read_charge [charge_file grid [grid_lines A rise switching none]]]
    set rows [capacitance_rows A rise switching none]
    # the mean slews of an index {0.2 0.45 0.6}, whose median is 0.45
    set kit_slews [tecapa::model::mean_slews {0.2 0.45 0.6}]
    set kit_loads {0.03 0.15}
    set means [tecapa::report::charge_means $charge $rows A rise switching $kit_slews $kit_loads]
    set result {}
    foreach figure {whole pre inside tail post} {
        set values {}
        foreach slew {0.2 0.45} {
            foreach load $kit_loads {
                lappend values [figure_at $figure $slew $load]
            }
        }
        lappend result [expr {abs([dict get $means $figure] - [tecapa::model::mean $values]) < 1e-12}]
    }
    set result
} -result {1 1 1 1 1}

test charge-means-states {the mean runs over the side states of the Liberty value} -body {
    set lines [concat [grid_lines A fall switching B=1] [grid_lines A fall switching C=1 2.0]]
    set charge [tecapa::model::read_charge [charge_file states $lines]]
    set rows [capacitance_rows A fall switching {B=1 C=1}]
    set means [tecapa::report::charge_means $charge $rows A fall switching {0.1} {0.01}]
    list [format %.4f [dict get $means whole]] [format %.4f [dict get $means pre]] [format %.4f [dict get $means tail]]
} -result {6.2730 2.2730 1.4730}

test charge-means-other-states {charge rows of other side states than the capacitance rows fail} -body {
    set charge [tecapa::model::read_charge [charge_file other [grid_lines A rise switching B=1]]]
    tecapa::report::charge_means $charge [capacitance_rows A rise switching none] A rise switching {0.2} {0.03}
} -returnCodes error -result {pin A: the switching rise charge rows hold the side states {B=1}, the capacitance rows {none}}

test charge-means-no-rows {a pin without charge rows fails} -body {
    set charge [tecapa::model::read_charge [charge_file none [grid_lines B rise switching none]]]
    tecapa::report::charge_means $charge [capacitance_rows A rise switching none] A rise switching {0.2} {0.03}
} -returnCodes error -match glob -result {pin A: the switching rise charge rows hold the side states {}, *}

# the report's table
test charge-lines-row {a row gives the Liberty value, the whole swing, its four parts and their ratio} -body {
    set charge [tecapa::model::read_charge [charge_file row [concat [grid_lines A rise switching none] [grid_lines A fall switching none 0.5]]]]
    set rows [concat [capacitance_rows A rise switching none] [capacitance_rows A fall switching none]]
    set figures [dict create A [dict create rise 4.0 rise_origin switching fall 5.0 fall_origin switching]]
    lrange [tecapa::report::charge_lines $charge $rows $figures {0.1} {0.01}] end-1 end
} -result {{| A | rise | switching | 4.000 | 5.273 | 1.273 | 2.773 | 1.473 | 0.573 | 1.318 |} {| A | fall | switching | 5.000 | 5.773 | 1.773 | 2.773 | 1.473 | 0.573 | 1.155 |}}

# the settling check judges what the library is made from
test charge-settling-skips {the settling check leaves the split out and keeps every other figure} -body {
    set values {rise 3.0 rise_1 2.9 rise_whole 4.0 rise_pre 0.5 rise_inside 1.8 rise_tail 1.2 rise_post 0.5 fall_whole 4.1 delay_rise 0.1}
    set base [dict create data [dict create switching [dict create {0.1 0.01} $values]]]
    lmap triple [tecapa::settling::triples $base $base] {lindex $triple 0}
} -result {{switching rise at 0.1 0.01} {switching rise_1 at 0.1 0.01} {switching delay_rise at 0.1 0.01}}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $top
exit [expr {$failed > 0}]
