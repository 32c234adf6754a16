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

# run folder
set second [file join $scratch second]
file mkdir $second
file copy [file join $here cases inv_1_held_second.sp] [file join $second deck.sp]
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
