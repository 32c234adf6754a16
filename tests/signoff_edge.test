package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa
tecapa::kit::use ihp-sg13g2

set bench [tecapa::bench::make sg13g2_inv_1 tt]
set fixture [file join $here fixtures signoff_inv_1_tt_arcs.sp]
set fixture_text [tecapa::kit::read_file $fixture]

proc worst_of {results} {
    set worst 0.0
    foreach result $results {
        set worst [expr {max($worst, [lindex $result 2])}]
    }
    return $worst
}

# a deck of signoff's, run with the waveform of signoff/tecapa.toml
test signoff-edge-fixture {every edge of signoff's deck follows the characteriser's source within 0.1 % of its slew, rise and fall} -body {
    set results [tecapa::edgecheck::judge_deck $fixture $bench]
    list [lsort -unique [lmap result $results {lindex $result 1}]] [expr {[worst_of $results] <= 0.001}]
} -result {{fall rise} 1}

# the falling edges of the fixture replaced by the rising shape run backwards in time, which keeps
# the slew but is not the mirror of the rising edge: a point of the falling edge at time t and
# voltage v becomes one at time first + last - t and voltage VDD - v
proc unmirrored {text vdd} {
    regsub -all {\n\+} $text " " text
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(alter @va\[pwl\] = \[|va a 0 pwl\()(.*?)(\s*\]|\))$} $line -> head body tail]} {
            set joined [join [regexp -inline -all {\S+} $body]]
            foreach edge [tecapa::edgecheck::edges [regexp -inline -all {\S+} $body] $vdd] {
                if {[lindex $edge 1] < [lindex $edge end]} {
                    continue
                }
                set first [lindex $edge 0]
                set last [lindex $edge end-1]
                set replaced {}
                foreach {t v} $edge {
                    set replaced [linsert $replaced 0 [format %.12g [expr {$first + $last - $t}]] [format %.12g [expr {$vdd - $v}]]]
                }
                set joined [string map [list [join $edge] [join $replaced]] $joined]
            }
            set line "$head$joined$tail"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

test signoff-edge-unmirrored {a copy whose falling edges are the rising shape run backwards fails by far} -body {
    set path [tcltest::makeFile [unmirrored $fixture_text 1.2] unmirrored.sp]
    set results [tecapa::edgecheck::judge_deck $path $bench]
    set falls [lmap result $results {if {[lindex $result 1] ne "fall"} continue; lindex $result 2}]
    list [expr {[llength $falls] > 0}] [expr {[tcl::mathfunc::min {*}$falls] > 0.05}]
} -result {1 1}

# one point of the characteriser's own source moved in time, at the 50 % level
proc moved {slew shift} {
    set ours [tecapa::deck::ramp $::bench [tecapa::deck::plan $::bench held $slew 0 rise]]
    set index [lsearch -exact $ours 0.6]
    if {$index < 0 || $index % 2 == 0} {
        error "no point at 0.6 V"
    }
    lset ours [expr {$index - 1}] [expr {[lindex $ours [expr {$index - 1}]] + $shift * $slew}]
    lindex [tecapa::edgecheck::compare $ours [tecapa::deck::ramp $::bench [tecapa::deck::plan $::bench held $slew 0 rise]] 1.2 0.2 0.8] 2
}

test signoff-edge-inside {a crossing 0.09 % of the slew late stays within the bound} -body {
    expr {[moved 0.174e-9 0.0009] <= $tecapa::edgecheck::bound_fraction}
} -result 1

test signoff-edge-past {a crossing 0.11 % of the slew late is past the bound} -body {
    expr {[moved 0.174e-9 0.0011] <= $tecapa::edgecheck::bound_fraction}
} -result 0

test signoff-edge-order {the larger of two differences is the worst, in either order} -body {
    set ours [tecapa::deck::ramp $bench [tecapa::deck::plan $bench held 0.174e-9 0 rise]]
    set late [lsearch -exact $ours 0.6]
    set early [lsearch -exact $ours 0.96]
    set result {}
    foreach {first second} {0.002 0.005 0.005 0.002} {
        set theirs $ours
        lset theirs [expr {$late - 1}] [expr {[lindex $theirs [expr {$late - 1}]] + $first * 0.174e-9}]
        lset theirs [expr {$early - 1}] [expr {[lindex $theirs [expr {$early - 1}]] + $second * 0.174e-9}]
        lappend result [format %.4f [lindex [tecapa::edgecheck::compare $theirs $ours 1.2 0.2 0.8] 2]]
    }
    set result
} -result {0.0050 0.0050}

test signoff-edge-garbled {a source value that is no number fails} -body {
    set path [tcltest::makeFile "va a 0 pwl(0 0 1e-9 abc)\n" garbled.sp]
    tecapa::edgecheck::judge_deck $path $bench
} -returnCodes error -match glob -result {*garbled.sp: the source of A holds '1e-9 abc'}

test signoff-edge-no-source {a deck with no source on the pin fails} -body {
    set path [tcltest::makeFile "vb b 0 pwl(0 0 1e-9 1.2)\n" nosource.sp]
    tecapa::edgecheck::judge_deck $path $bench
} -returnCodes error -match glob -result {*nosource.sp: no PWL source drives A}

test signoff-edge-back {a source that runs back in time fails} -body {
    set path [tcltest::makeFile "va a 0 pwl(0 0 2e-9 0 1e-9 1.2)\n" back.sp]
    tecapa::edgecheck::judge_deck $path $bench
} -returnCodes error -match glob -result {*back.sp: the source of A runs back in time at 1e-9}

test signoff-edge-missing {no deck of signoff fails} -body {
    set saved $tecapa::edgecheck::decks
    set tecapa::edgecheck::decks [file join [tcltest::temporaryDirectory] none]
    set code [catch {tecapa::edgecheck::run {}} message]
    set tecapa::edgecheck::decks $saved
    list $code [string match "no deck of signoff in *" $message]
} -result {1 1}

test signoff-edge-one-edge {decks that hold rising edges only fail} -body {
    set folder [file join [tcltest::temporaryDirectory] rising sg13g2_inv_1 tt]
    file mkdir $folder
    set f [open [file join $folder arcs.sp] w]
    puts $f "va a 0 pwl([join [tecapa::deck::ramp $bench [tecapa::deck::plan $bench held 0.174e-9 0 rise]]])"
    close $f
    set saved $tecapa::edgecheck::decks
    set tecapa::edgecheck::decks [file join [tcltest::temporaryDirectory] rising]
    set code [catch {tecapa::edgecheck::run {}} message]
    set tecapa::edgecheck::decks $saved
    file delete -force [file join [tcltest::temporaryDirectory] rising]
    list $code $message
} -match glob -result {1 {the decks in * hold no fall edge of A}}

cleanupTests
