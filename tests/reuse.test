package require tcltest
set top [file join /tmp tecapa-reuse-[pid]-[clock clicks]]
set scratch [file join $top work]
file mkdir [file join $top tcltest] $scratch
tcltest::configure {*}$argv -tmpdir [file join $top tcltest]
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa
set tecapa::pool::quiet 1

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# a run folder that looks finished, without running ngspice
proc finished_folder {name text {status "exit 0"}} {
    set dir [file join $::scratch $name]
    tecapa::deck::write $dir $text "* netlist"
    write_text [file join $dir status] "$status\n"
    write_text [file join $dir ngspice.log] "Total elapsed time (seconds) = 0.01\n"
    foreach output [lrange [tecapa::reuse::outputs $text] 1 end] {
        write_text [file join $dir $output] "0 0\n"
    }
    return $dir
}

proc kept_after_rewrite {dir text} {
    tecapa::deck::write $dir $text "* netlist"
    tecapa::reuse::kept $dir
}

set deck "tecapa reuse test\n.end\n"

test reuse-same {an unchanged finished folder is kept} -body {
    kept_after_rewrite [finished_folder same $deck] $deck
} -result 1

test reuse-one-character {one changed character in the deck runs it again} -body {
    set dir [finished_folder character $deck]
    list [kept_after_rewrite $dir [string map {test tesT} $deck]] [file exists [file join $dir status]]
} -result {0 0}

test reuse-netlist {a changed netlist runs it again} -body {
    set dir [finished_folder netlist $deck]
    tecapa::deck::write $dir $deck "* other netlist"
    tecapa::reuse::kept $dir
} -result 0

test reuse-failed-status {a failed status runs it again} -body {
    kept_after_rewrite [finished_folder failed $deck "exit 1"] $deck
} -result 0

test reuse-no-status {a folder that never finished runs again} -body {
    set dir [finished_folder unfinished $deck]
    file delete [file join $dir status]
    kept_after_rewrite $dir $deck
} -result 0

test reuse-missing-hash {a folder without its hash runs again} -body {
    set dir [finished_folder unhashed $deck]
    file delete [file join $dir inputs.sha256]
    kept_after_rewrite $dir $deck
} -result 0

test reuse-garbled-hash {a folder with a garbled hash runs again} -body {
    set dir [finished_folder garbled $deck]
    set path [file join $dir inputs.sha256]
    write_text $path [string map {a b 0 1 7 8} [read [set f [open $path]]]][close $f]
    kept_after_rewrite $dir $deck
} -result 0

test reuse-edited-deck {a deck edited in its folder after the run runs again} -body {
    set dir [finished_folder edited $deck]
    write_text [file join $dir deck.sp] [string map {reuse REUSE} $deck]
    kept_after_rewrite $dir $deck
} -result 0

test reuse-pool-skips {the pool does not run a kept folder} -body {
    set dir [finished_folder pooled $deck]
    tecapa::deck::write $dir $deck "* netlist"
    set runs [tecapa::pool::run [list $dir] 1]
    set f [open [file join $dir ngspice.log]]
    set log [read $f]
    close $f
    list [dict get $runs $dir reused] [dict get $runs $dir status] $log
} -result [list 1 ok "Total elapsed time (seconds) = 0.01\n"]

# the files that the readers need
set waved "tecapa reuse test\n.control\n  wrdata loop.txt v(a) v(y)\nwrdata p0.rise.wave i(vin)\n* wrdata note.txt\n.endc\n.end\n"

test reuse-outputs {the outputs are ngspice's log and every file that the deck writes with wrdata} -body {
    tecapa::reuse::outputs $waved
} -result {ngspice.log loop.txt p0.rise.wave}

test reuse-outputs-present {a finished folder with all of its outputs is kept} -body {
    kept_after_rewrite [finished_folder waved $waved] $waved
} -result 1

test reuse-missing-waveform {a finished folder whose waveform file is gone runs again} -body {
    set dir [finished_folder unwaved $waved]
    file delete [file join $dir loop.txt]
    list [kept_after_rewrite $dir $waved] [file exists [file join $dir status]]
} -result {0 0}

test reuse-missing-second-waveform {and so does one without the second of its waveforms} -body {
    set dir [finished_folder half_waved $waved]
    file delete [file join $dir p0.rise.wave]
    kept_after_rewrite $dir $waved
} -result 0

test reuse-missing-log {a finished folder without ngspice's log runs again} -body {
    set dir [finished_folder unlogged $deck]
    file delete [file join $dir ngspice.log]
    kept_after_rewrite $dir $deck
} -result 0

test reuse-waveform-folder {a folder in place of a waveform file runs again} -body {
    set dir [finished_folder folder_waved $waved]
    file delete [file join $dir loop.txt]
    file mkdir [file join $dir loop.txt]
    kept_after_rewrite $dir $waved
} -result 0

# a deck that ngspice runs: a finished run is reused, and once its waveform is deleted it is run
# again and the waveform is back
set resistor "tecapa reuse test with a waveform\nvin a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 0.1n 1n\nwrdata wave.txt v(a)\nrusage all\nquit\n.endc\n.end\n"

test reuse-waveform-run-again {ngspice runs a finished deck again when its waveform file is gone} -body {
    set dir [file join $scratch resistor]
    tecapa::deck::write $dir $resistor "* netlist"
    set first [tecapa::pool::run [list $dir] 1]
    tecapa::deck::write $dir $resistor "* netlist"
    set second [tecapa::pool::run [list $dir] 1]
    file delete [file join $dir wave.txt]
    tecapa::deck::write $dir $resistor "* netlist"
    set third [tecapa::pool::run [list $dir] 1]
    list [dict get $first $dir reused] [dict get $second $dir reused] [dict get $third $dir reused] \
        [dict get $third $dir status] [file exists [file join $dir wave.txt]]
} -result {0 1 0 ok 1}

# a copy of the kit whose ngspice tree is copied and the rest linked
proc kit_copy {name} {
    set kit [file join $::scratch $name ihp-sg13g2]
    file mkdir $kit
    set original [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach entry [glob -directory $original *] {
        if {[file tail $entry] ne "libs.tech"} {
            file link -symbolic [file join $kit [file tail $entry]] $entry
        }
    }
    file mkdir [file join $kit libs.tech]
    foreach entry [glob -directory [file join $original libs.tech] *] {
        if {[file tail $entry] ne "ngspice"} {
            file link -symbolic [file join $kit libs.tech [file tail $entry]] $entry
        }
    }
    file copy [file join $original libs.tech ngspice] [file join $kit libs.tech ngspice]
    return [file dirname $kit]
}

proc with_kit {pdk_root script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $pdk_root
    set tecapa::reuse::environment {}
    try {
        uplevel 1 $script
    } finally {
        set ::env(PDK_ROOT) $saved
        set tecapa::reuse::environment {}
    }
}

test reuse-kit-file {one changed file in a copy of the kit's ngspice tree runs it again} -body {
    set copy [kit_copy kit]
    set dir [file join $scratch kit_run]
    with_kit $copy {
        tecapa::deck::write $dir $deck "* netlist"
        write_text [file join $dir status] "exit 0\n"
        write_text [file join $dir ngspice.log] "Total elapsed time (seconds) = 0.01\n"
        set before [kept_after_rewrite $dir $deck]
    }
    set model [file join $copy ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set f [open $model a]
    puts $f "* one more line"
    close $f
    with_kit $copy {
        set after [kept_after_rewrite $dir $deck]
    }
    list $before $after
} -result {1 0}

test reuse-pdk-root {another PDK_ROOT runs it again} -body {
    set dir [finished_folder moved $deck]
    with_kit [kit_copy moved_kit] {
        kept_after_rewrite $dir $deck
    }
} -result 0

test reuse-tree-digest {the tree digest covers hidden files} -body {
    set tree [file join $scratch tree]
    file mkdir [file join $tree inner]
    write_text [file join $tree .hidden] a
    write_text [file join $tree inner file] b
    set first [tecapa::reuse::tree_digest $tree]
    write_text [file join $tree .hidden] c
    list [tecapa::reuse::tree_files $tree] [expr {$first ne [tecapa::reuse::tree_digest $tree]}]
} -result {{.hidden inner/file} 1}

test reuse-empty-tree {a tree without files fails} -body {
    file mkdir [file join $scratch empty]
    tecapa::reuse::tree_digest [file join $scratch empty]
} -returnCodes error -match glob -result {no files below *}

# one held point of sg13g2_inv_1, run by ngspice, then kept and read again
test reuse-values {a reused run gives the same values} -body {
    set bench [tecapa::bench::make sg13g2_inv_1 tt]
    set table [dict create kind held pin A state {} edge rise enable 0]
    set dir [file join $scratch held]
    set points {{0.174 0}}
    tecapa::deck::write_deck $bench $table $points $dir
    set first [tecapa::pool::run [list $dir] 1]
    set values [tecapa::measure::read_deck $bench $table $points $dir]
    tecapa::deck::write_deck $bench $table $points $dir
    set second [tecapa::pool::run [list $dir] 1]
    list [dict get $first $dir reused] [dict get $second $dir reused] \
        [expr {$values eq [tecapa::measure::read_deck $bench $table $points $dir]}] [dict size $values]
} -result {0 1 1 1}

cleanupTests
file delete -force $top
