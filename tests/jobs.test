package require tcltest
set scratch [file join /tmp tecapa-jobs-[pid]-[clock clicks]]
file mkdir [file join $scratch tcltest] [file join $scratch work]
tcltest::configure {*}$argv -tmpdir [file join $scratch tcltest]
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa
set work [file join $scratch work]

proc folder {name status {log ""}} {
    set dir [file join $::work $name]
    file mkdir $dir
    if {$status ne ""} {
        set f [open [file join $dir status] w]
        puts $f $status
        close $f
    }
    if {$log ne ""} {
        set f [open [file join $dir ngspice.log] w]
        puts $f $log
        close $f
    }
    return $dir
}

test jobs-command {one line runs one deck in its own folder and leaves its exit status there} -body {
    tecapa::jobs::command /data/b/run/tt/sg13g2_inv_1/held_A_none_rise_r0_0
} -result {(cd '/data/b/run/tt/sg13g2_inv_1/held_A_none_rise_r0_0' && { PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1; echo "exit $?" > status; })}

test jobs-command-quote {a quote in the folder's name stays inside the argument} -body {
    tecapa::jobs::quote "/data/it's"
} -result {'/data/it'\''s'}

test jobs-status-ok {exit 0 is ok} -body {
    tecapa::jobs::status [folder ok "exit 0"]
} -result ok

test jobs-status-failed {a nonzero exit is named} -body {
    tecapa::jobs::status [folder failed "exit 1"]
} -result {ngspice exit status 1}

test jobs-status-missing {a folder that was never run is not ok} -body {
    tecapa::jobs::status [folder never ""]
} -result {not run (no status file)}

test jobs-status-garbled {an unreadable status is not ok} -body {
    tecapa::jobs::status [folder garbled "done"]
} -result {unreadable status 'done'}

test jobs-seconds {the seconds are ngspice's own elapsed time} -body {
    tecapa::jobs::read_run [folder timed "exit 0" "p0.rise.q = 1e-15\nTotal elapsed time (seconds) = 0.486 \nngspice-45 done"]
} -result {status ok seconds 0.486}

test jobs-seconds-missing {an ok run without its elapsed time is not ok} -body {
    dict get [tecapa::jobs::read_run [folder untimed "exit 0" "ngspice-45 done"]] status
} -match glob -result {no elapsed time in *}

test jobs-load-missing {collect without a job list fails} -body {
    tecapa::jobs::load [file join $work none jobs.state]
} -returnCodes error -match glob -result {no job list was written for this corner*}

test jobs-load-garbled {a saved list that is no dict fails} -body {
    set path [file join $work garbled.state]
    set f [open $path w]
    puts $f "cells \{a b"
    close $f
    tecapa::jobs::load $path
} -returnCodes error -match glob -result {*is not a saved job list}

test jobs-other-cells {a saved list of other cells is not collected} -body {
    set options [dict create cells {sg13g2_nand2_2} cells_given 1]
    tecapa::jobs::same_cells [dict create cells {sg13g2_inv_1}] $options saved.state
} -returnCodes error -result {saved.state holds the cells sg13g2_inv_1, not sg13g2_nand2_2}

# the first round of sg13g2_inv_1, once through plain sh one line after another and once
# through the pool, must give the same measured values
test jobs-sh-against-pool {a job list run by sh and collected gives the pool's values} -body {
    set listed [file join $work listed]
    set pooled [file join $work pooled]
    set lines [exec tclsh [file join $root bin tecapa] jobs --corner tt --cells sg13g2_inv_1 --build $listed]
    set script [file join $work jobs.sh]
    set f [open $script w]
    puts $f $lines
    close $f
    exec sh $script
    exec tclsh [file join $root bin tecapa] collect --corner tt --build $listed
    set saved [tecapa::jobs::load [tecapa::layout::path $listed jobs tt]]
    set from_sh [dict get $saved state sg13g2_inv_1 data]

    set run [tecapa::refine::advance [tecapa::refine::begin {sg13g2_inv_1} tt $pooled]]
    set tecapa::pool::quiet 1
    set from_pool [dict get [tecapa::refine::pool_round $run 2] state sg13g2_inv_1 data]
    set points 0
    dict for {name table} $from_pool {
        incr points [dict size $table]
    }
    list [llength [split [string trim $lines] \n]] $points [expr {$from_sh eq $from_pool}] \
        [dict get $saved state sg13g2_inv_1 error]
} -result {7 63 1 {}}

test jobs-finish-channel {an ended refinement reports its cells on the channel given, so that a job list stays clean} -body {
    set build [file join $work finished]
    set path [tecapa::layout::path $build jobs tt]
    set run [dict create cells {sg13g2_inv_1} state [dict create sg13g2_inv_1 [dict create error "no deck"]]]
    set channel [file tempfile report]
    set status [tecapa::jobs::finish tt $run $build $path $channel]
    seek $channel 0
    set text [read $channel]
    close $channel
    list $status [string trim $text] [dict get [tecapa::jobs::load $path] done]
} -result {1 {tt sg13g2_inv_1: not characterised: no deck} 1}

# the pooled round 0 above is finished, so a job list of the same build starts at round 1
test jobs-reused-round {a round whose every deck is reused is collected, and its commands are not printed} -body {
    set pooled [file join $work pooled]
    set options [dict create corners tt cells {sg13g2_inv_1} cells_given 1 build $pooled]
    set lines [tecapa::jobs::list_jobs $options]
    set saved [tecapa::jobs::load [tecapa::layout::path $pooled jobs tt]]
    set rounds [lsort -unique [lmap line $lines {regexp -inline {_r\d+_} $line}]]
    list [dict get $saved round] $rounds [llength $lines] [llength [dict get $saved work]] [llength [dict get $saved reused]]
} -result {1 _r1_ 9 9 0}

cleanupTests
file delete -force $scratch
