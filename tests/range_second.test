package require tcltest
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-range-second-[pid]-[clock clicks]]
file mkdir $scratch_root
tcltest::configure {*}$argv -tmpdir $scratch_root
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa

# the low end of rise_capacitance_range of A in the committed Liberty of sg13g2_inv_1 at tt, the
# held mean, against a second simulation: the fixed deck tests/cases/inv_1_held_second.sp
set lib [file join [file dirname $here] liberty tt sg13g2_inv_1.lib]
set scratch [tcltest::makeDirectory range_second]
set tecapa::pool::quiet 1

source [file join $here edge_fill.tcl]

test range-second-edge-fill {the 20 and 80 % instants lie a slew apart from the edge's first point, a falling edge passes them mirrored, and the stop counts from the last point} -body {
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

test range-second-edge-missing {a missing input edge table fails} -body {
    edge_read [file join $scratch no_edge.csv]
} -returnCodes error -match glob -result {no input edge table */no_edge.csv}

test range-second-edge-garbled {a garbled input edge table fails, a repeated time and a share just past 0 or 1 at either end included} -body {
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

test range-second-edge-placeholder {an unknown, short or garbled placeholder fails} -body {
    set rows [edge_read $edge_path]
    lmap text {"{{ramp rise 0.2 0.0186 1.2}}" "{{at rise 0.2 0.0186}}" "{{at up 0.2 0.0186 0.5}}" "{{after 0.2 fast 0.1}}"} {
        catch {edge_fill $text $rows} message
        set message
    }
} -result {{unknown placeholder {{ramp rise 0.2 0.0186 1.2}}} {unknown placeholder {{at rise 0.2 0.0186}}} {placeholder {{at up 0.2 0.0186 0.5}} has no edge rise or fall} {placeholder {{after 0.2 fast 0.1}} holds 'fast'}}

# run folder, its deck filled from the input edge
set second [file join $scratch second]
file mkdir $second
set f [open [file join $here cases inv_1_held_second.sp]]
set deck [read $f]
close $f
set f [open [file join $second deck.sp] w]
puts -nonewline $f [edge_fill $deck [edge_read $edge_path]]
close $f
file copy [tecapa::kit::path spiceinit] [file join $second .spiceinit]
set f [open [file join $second cell.sp] w]
puts $f [dict get [tecapa::kit::subckt sg13g2_inv_1] text]
close $f
set runs [tecapa::pool::run [list $second] 1]

# capacitances in fF
set charges [lmap k {1 2 3 4 5 6 7} {format second.q%d $k}]
set results [tecapa::measure::read_results [file join $second ngspice.log] $charges]
set held [lmap name $charges {expr {-[dict get $results $name] / (0.6 * 1.2) * 1e15}}]
set held_mean [expr {[tcl::mathop::+ {*}$held] / 7.0}]

# both ends of rise_capacitance_range of A, in fF
proc range_ends {text origin} {
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)} $text -> count unit]} {
        error "$origin has no capacitive_load_unit"
    }
    switch -- [string tolower $unit] {
        pf { set factor [expr {$count * 1000.0}] }
        ff { set factor [expr {$count * 1.0}] }
        default { error "$origin: capacitive_load_unit in '$unit', neither pf nor ff" }
    }
    if {![regexp {pin\s*\(\s*"?A"?\s*\)\s*\{([^\}]*)\}} $text -> body]} {
        error "$origin has no pin A"
    }
    if {![regexp {rise_capacitance_range\s*\(([^)]*)\)} $body -> ends]} {
        error "$origin: pin A has no rise_capacitance_range"
    }
    set numbers [lmap number [split $ends ,] {string trim $number}]
    if {[llength $numbers] != 2 || ![tecapa::measure::finite [lindex $numbers 0]]
            || ![tecapa::measure::finite [lindex $numbers 1]]} {
        error "$origin: rise_capacitance_range of pin A is '([string trim $ends])', not two numbers"
    }
    return [lmap number $numbers {expr {$number * $factor}}]
}

proc tolerance {held_mean} {
    expr {max(0.05 * $held_mean, 0.1)}
}

# the written low end against the held mean of the second simulation
proc compare_low {text held_mean origin} {
    set low [lindex [range_ends $text $origin] 0]
    set allowed [tolerance $held_mean]
    if {abs($low - $held_mean) > $allowed} {
        error [format "%s: the low end of rise_capacitance_range of A, %.4f fF, is %.4f fF from the second simulation's held mean %.4f fF, more than %.4f fF" \
            $origin $low [expr {abs($low - $held_mean)}] $held_mean $allowed]
    }
    return $low
}

proc committed_text {} {
    tecapa::kit::read_file $::lib
}

test range-second-run {the fixed deck gives seven held capacitances between 1 and 10 fF} -body {
    list [dict get $runs $second status] [llength $held] \
        [llength [lmap value $held {if {$value > 1.0 && $value < 10.0} {set value} continue}]]
} -result {ok 7 7}

test range-second-low {the committed low end of rise_capacitance_range of A is the second simulation's held mean within 5 % or 0.1 fF} -body {
    set low [compare_low [committed_text] $held_mean $lib]
    puts [format "range-second: sg13g2_inv_1 A rise at tt, second simulation held mean %.4f fF (%s), committed low end %.4f fF" \
        $held_mean [join [lmap value $held {format %.4f $value}] " "] $low]
    expr {$low > 0}
} -result 1

test range-second-swapped {the committed range with its ends swapped fails the same comparison} -body {
    set text [committed_text]
    if {![regsub {(rise_capacitance_range\s*\(\s*)([^,\s)]+)\s*,\s*([^,\s)]+)} $text {\1\3, \2} swapped]} {
        error "$::lib has no range to swap"
    }
    compare_low $swapped $held_mean swapped
} -returnCodes error -match glob -result {swapped: the low end of rise_capacitance_range of A, * fF, is * fF from the second simulation's held mean * fF, more than * fF}

test range-second-missing {a Liberty without the range line fails} -body {
    if {![regsub {\s*rise_capacitance_range\s*\([^)]*\)\s*;} [committed_text] {} text]} {
        error "$::lib has no range to remove"
    }
    compare_low $text $held_mean missing
} -returnCodes error -result {missing: pin A has no rise_capacitance_range}

test range-second-garbled {a range of one number fails} -body {
    if {![regsub {(rise_capacitance_range\s*\(\s*[^,\s)]+)\s*,[^)]*\)} [committed_text] {\1)} text]} {
        error "$::lib has no range to cut"
    }
    compare_low $text $held_mean garbled
} -returnCodes error -match glob -result {garbled: rise_capacitance_range of pin A is '(*)', not two numbers}

test range-second-apart {the high end, the switching mean, lies further from the held mean than the tolerance} -body {
    lassign [range_ends [committed_text] $lib] low high
    set allowed [tolerance $held_mean]
    puts [format "range-second: switching mean (high end) %.4f fF, held mean %.4f fF, apart %.4f fF, allowed %.4f fF" \
        $high $held_mean [expr {$high - $held_mean}] $allowed]
    expr {abs($high - $held_mean) > $allowed}
} -result 1

cleanupTests
file delete -force $scratch_root
