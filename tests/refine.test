package require tcltest
set top [file join /tmp tecapa-refine-[pid]-[clock clicks]]
set scratch [file join $top work]
file mkdir [file join $top tcltest] $scratch
tcltest::configure {*}$argv -tmpdir [file join $top tcltest]
namespace import tcltest::test tcltest::cleanupTests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require tecapa

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# round 0 of some cells, planned without running a deck
proc plan {cells name} {
    lassign [tecapa::refine::plan_round [tecapa::refine::start $cells tt] 0 tt [file join $::scratch $name]] state work
    return [dict create state $state work $work]
}

# the decks of one cell, by folder name
proc decks {work cell} {
    set result {}
    foreach w $work {
        lassign $w owner item dir
        if {$owner eq $cell} {
            lappend result [file tail $dir] [read_text [file join $dir deck.sp]]
        }
    }
    return $result
}

proc transients {cells} {
    set state [tecapa::refine::start $cells tt]
    return [tecapa::refine::plan_transients [tecapa::refine::round_plan [dict get $state [lindex $cells 0]] 0]]
}

set inv_need [transients sg13g2_inv_1]
set nand_need [transients sg13g2_nand2_2]

test refine-needs {round 0 of sg13g2_nand2_2 needs more transients than that of sg13g2_inv_1} -body {
    list $inv_need [expr {$nand_need > $inv_need}]
} -result {112 1}

test refine-alone-together {a cell planned alone gets the decks it gets with another cell} -body {
    set alone [plan sg13g2_inv_1 alone]
    set together [plan {sg13g2_nand2_2 sg13g2_inv_1} together]
    set decks [decks [dict get $alone work] sg13g2_inv_1]
    list [expr {[llength $decks] > 0}] [expr {$decks eq [decks [dict get $together work] sg13g2_inv_1]}] \
        [dict get $together state sg13g2_inv_1 planned]
} -result [list 1 1 $inv_need]

test refine-limit-one-cell {the limit reached by one cell leaves the other cell's plan as it is} -body {
    set saved $tecapa::refine::transient_limit
    set tecapa::refine::transient_limit $inv_need
    try {
        set alone [plan sg13g2_inv_1 limit_alone]
        set together [plan {sg13g2_nand2_2 sg13g2_inv_1} limit_together]
    } finally {
        set tecapa::refine::transient_limit $saved
    }
    list [dict get $together state sg13g2_inv_1 error] \
        [expr {[decks [dict get $alone work] sg13g2_inv_1] eq [decks [dict get $together work] sg13g2_inv_1]}] \
        [dict get $together state sg13g2_nand2_2 error] [llength [decks [dict get $together work] sg13g2_nand2_2]]
} -result [list {} 1 "transient limit: sg13g2_nand2_2 would need $nand_need transients at tt, more than $inv_need" 0]

test refine-limit-just-past {one transient under a cell's need is an error of that cell} -body {
    set saved $tecapa::refine::transient_limit
    set tecapa::refine::transient_limit [expr {$inv_need - 1}]
    try {
        set planned [plan sg13g2_inv_1 past]
    } finally {
        set tecapa::refine::transient_limit $saved
    }
    list [dict get $planned state sg13g2_inv_1 error] [llength [dict get $planned work]]
} -result [list "transient limit: sg13g2_inv_1 would need $inv_need transients at tt, more than [expr {$inv_need - 1}]" 0]

cleanupTests
file delete -force $top
