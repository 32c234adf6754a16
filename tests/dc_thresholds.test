package require tcltest
set scratch [file join /tmp tecapa-dc-[pid]-[clock clicks]]
file mkdir $scratch
tcltest::configure {*}$argv -tmpdir $scratch
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

proc transient {vh vl {rate 0.06}} {
    return [dict create vh $vh vl $vl rate $rate]
}
set dc [dict create vh 0.7805 vl 0.4223]

# bound
test judge-inside {4.99 mV passes} -body {
    set result [tecapa::dcthresholds::judge [transient 0.78549 0.4223] $dc]
    list [format %.2f [dict get $result worst]] [dict get $result pass]
} -result {4.99 1}

test judge-past {5.01 mV fails} -body {
    set result [tecapa::dcthresholds::judge [transient 0.7805 0.41729] $dc]
    list [format %.2f [dict get $result worst]] [dict get $result where] [dict get $result pass]
} -result {5.01 V_L 0}

# worst of the two thresholds, either way round
test judge-worst-vh {V_H is the worst when it lies farther} -body {
    dict get [tecapa::dcthresholds::judge [transient 0.7835 0.4233] $dc] where
} -result V_H

test judge-worst-vl {V_L is the worst when it lies farther} -body {
    dict get [tecapa::dcthresholds::judge [transient 0.7815 0.4193] $dc] where
} -result V_L

test judge-swapped {transient thresholds with V_H and V_L swapped fail} -body {
    set result [tecapa::dcthresholds::judge [transient 0.4223 0.7805] $dc]
    list [format %.1f [dict get $result worst]] [dict get $result pass]
} -result {358.2 0}

# ramp rate
test judge-rate-limit {a ramp of exactly 0.2 mV/ns is judged} -body {
    dict get [tecapa::dcthresholds::judge [transient 0.7817 0.4204 0.2] $dc] pass
} -result 1

test judge-rate-fast {a ramp one step faster is refused} -body {
    tecapa::dcthresholds::judge [transient 0.7817 0.4204 0.20001] $dc
} -returnCodes error -match glob -result {the transient ramp moved 0.20001 mV/ns, too fast*}

test judge-missing {a missing transient number fails} -body {
    tecapa::dcthresholds::judge [dict create vh 0.78 rate 0.06] $dc
} -returnCodes error -result {transient thresholds lack a number for vl}

test judge-garbled {a DC value that is no number fails} -body {
    tecapa::dcthresholds::judge [transient 0.78 0.42] [dict create vh nan vl 0.42]
} -returnCodes error -result {DC thresholds lack a number for vh}

# sweeps
proc sweep {args} {
    return [dict merge [dict create up 0.7805 up_first 1.2 up_last 1e-7 up_points 6001 \
        down 0.4223 down_first 1e-7 down_last 1.2 down_points 6001] $args]
}

test sweep-good {each direction gives its crossing} -body {
    list [tecapa::dcthresholds::sweep_result [sweep] up 1.2 good] [tecapa::dcthresholds::sweep_result [sweep] down 1.2 good]
} -result {0.7805 0.4223}

test sweep-short {a sweep that stopped early fails} -body {
    tecapa::dcthresholds::sweep_result [sweep up_points 5999] up 1.2 short
} -returnCodes error -result {short: the up sweep holds 5999 points, not 6001}

test sweep-one-rail {a sweep whose output ends on the rail it started from fails} -body {
    tecapa::dcthresholds::sweep_result [sweep down_last 0.01] down 1.2 stuck
} -returnCodes error -match glob -result {stuck: the down sweep takes the output from 1e-07 V to 0.01 V*}

test sweep-between {a sweep that ends between the rails fails} -body {
    tecapa::dcthresholds::sweep_result [sweep up_last 0.3] up 1.2 between
} -returnCodes error -match glob -result {*not from one rail to the other}

test sweep-outside {a crossing outside the rails fails} -body {
    tecapa::dcthresholds::sweep_result [sweep up 1.3] up 1.2 outside
} -returnCodes error -result {outside: the up sweep crosses at 1.3 V, outside the rails}

# ngspice output
set log {Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
up = 0.780498
up_first = 1.2
up_last = 1.31221E-07
up_points = 6001
down = 0.422302
down_first = 1.31221E-07
down_last = 1.2
down_points = 6001
}

test log-stepping {the convergence aids at a fold are no failure} -body {
    dict get [tecapa::dcthresholds::read_log [tcltest::makeFile $log stepping.log]] down
} -result 0.422302

test log-error {any other complaint fails} -body {
    tecapa::dcthresholds::read_log [tcltest::makeFile "Warning: source stepping failed\n$log" failed.log]
} -returnCodes error -match glob -result {*ngspice reports 'Warning: source stepping failed'}

test log-missing-result {a missing result fails} -body {
    tecapa::dcthresholds::read_log [tcltest::makeFile [string map {"down = 0.422302\n" ""} $log] missing.log]
} -returnCodes error -match glob -result {*no result for down}

test log-garbled-result {a garbled result fails} -body {
    tecapa::dcthresholds::read_log [tcltest::makeFile [string map {"down = 0.422302" "down = 0.42.2302"} $log] garbled.log]
} -returnCodes error -match glob -result {*down is '0.42.2302', not a number}

test log-missing-file {a missing log fails} -body {
    tecapa::dcthresholds::read_log [file join [tcltest::temporaryDirectory] none.log]
} -returnCodes error -match glob -result {no ngspice output: *}

test cells-kit {a kit cell is refused} -body {
    tecapa::dcthresholds::check_cells {tecapa_schmitt_1 sg13g2_inv_1}
} -returnCodes error -result {dc-thresholds judges own cells only, and sg13g2_inv_1 is a kit cell}

cleanupTests
file delete -force $scratch
