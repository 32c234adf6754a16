package require tcltest
set scratch [file join /tmp tecapa-timestep-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv -tmpdir $scratch
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

set bench [tecapa::bench::make sg13g2_inv_1 tt]
set tables [dict create \
    switching [dict create kind switching pin A state {} edges {rise fall} enable 0] \
    held [dict create kind held pin A state {} edge rise enable 0]]
set points {{0.174 0.0234}}

# decks at the default step and at half of it
proc write_decks {} {
    global bench tables points
    set saved [list $tecapa::deck::steps_per_slew $tecapa::deck::steps_per_stop]
    set dirs {}
    try {
        foreach {step slew stop} [list default {*}$saved half [expr {2 * [lindex $saved 0]}] [expr {2 * [lindex $saved 1]}]] {
            set tecapa::deck::steps_per_slew $slew
            set tecapa::deck::steps_per_stop $stop
            dict for {kind table} $tables {
                set dir [tcltest::makeDirectory ${kind}_$step]
                tecapa::deck::write_deck $bench $table $points $dir
                dict set dirs $kind $step $dir
            }
        }
    } finally {
        lassign $saved tecapa::deck::steps_per_slew tecapa::deck::steps_per_stop
    }
    return $dirs
}

proc run_decks {dirs} {
    set all [concat {*}[lmap {kind steps} $dirs {dict values $steps}]]
    set quiet $tecapa::pool::quiet
    set tecapa::pool::quiet 1
    try {
        set runs [tecapa::pool::run $all 2]
    } finally {
        set tecapa::pool::quiet $quiet
    }
    return [lsort -unique [lmap dir $all {dict get $runs $dir status}]]
}

# capacitance of one edge at both steps, printed for the record
proc compare {kind edge} {
    global bench tables points dirs
    set values {}
    foreach step {default half} {
        set result [tecapa::measure::read_deck $bench [dict get $tables $kind] $points [dict get $dirs $kind $step]]
        lappend values [dict get $result [lindex $points 0] $edge]
    }
    lassign $values coarse fine
    set change [expr {100.0 * abs($fine - $coarse) / abs($coarse)}]
    puts [format "timestep sg13g2_inv_1/A %s %s at slew 0.174 ns, load 0.0234 pF: %.5f fF at the default step, %.5f fF at half of it, change %.4f %%" \
        $kind $edge $coarse $fine $change]
    return [expr {$change < 0.5}]
}

test timestep-variables-restored {writing the decks leaves the step settings as they were} -body {
    set before [list $tecapa::deck::steps_per_slew $tecapa::deck::steps_per_stop]
    set dirs [write_decks]
    expr {[list $tecapa::deck::steps_per_slew $tecapa::deck::steps_per_stop] eq $before}
} -result 1

test timestep-runs {all four runs end well} -body {
    run_decks $dirs
} -result ok

# a deck whose ramp ngspice refused still runs, on a flat input
test timestep-ramp-accepted {ngspice takes the whole ramp of every deck} -body {
    set refused {}
    dict for {kind steps} $dirs {
        dict for {step dir} $steps {
            if {[string match "*too many args*" [tecapa::kit::read_file [file join $dir ngspice.log]]]} {
                lappend refused ${kind}_$step
            }
        }
    }
    set refused
} -result {}

test timestep-held-rise {held rise changes by less than 0.5 %} -body {
    compare held rise
} -result 1

test timestep-switching-rise {switching rise changes by less than 0.5 %} -body {
    compare switching rise
} -result 1

test timestep-switching-fall {switching fall changes by less than 0.5 %} -body {
    compare switching fall
} -result 1

# a transient broken off by "stop after" prints "tran simulation interrupted" and stays short of its stop
test timestep-step-limit {a run stopped at its step limit is an error of its job} -body {
    set saved $tecapa::deck::step_limit
    set dir [tcltest::makeDirectory step_limit]
    try {
        set tecapa::deck::step_limit 50
        tecapa::deck::write_deck $bench [dict get $tables held] $points $dir
    } finally {
        set tecapa::deck::step_limit $saved
    }
    set quiet $tecapa::pool::quiet
    set tecapa::pool::quiet 1
    try {
        set runs [tecapa::pool::run [list $dir] 1]
    } finally {
        set tecapa::pool::quiet $quiet
    }
    list [dict get $runs $dir status] [catch {tecapa::measure::read_deck $bench [dict get $tables held] $points $dir} message] $message
} -match glob -result {ok 1 {*ngspice reports 'tran simulation interrupted'}}

cleanupTests
file delete -force $scratch
