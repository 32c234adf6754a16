# writes tests/cases/schmitt_1_tt_rise.trace: the output of tecapa_schmitt_1 at tt on the rising
# ramp of the hysteresis deck, time relative to the output's crossing of VDD/2
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require tecapa

set cases [file dirname [file normalize [info script]]]
set dir [file join /tmp tecapa-trace-[pid]]
set cell tecapa_schmitt_1
set vdd [dict get [tecapa::kit::corner tt] vdd]
set plan [tecapa::hysteresis::plan $vdd $tecapa::hysteresis::ramp_time rise]
tecapa::hysteresis::write_deck $cell tt $plan $dir

# the trace is written by a copy of the deck
set deck [file join $dir deck.sp]
set text [tecapa::kit::read_file $deck]
set f [open $deck w]
puts -nonewline $f [string map {"rusage all" "wrdata trace.txt v(Y)\nrusage all"} $text]
close $f
tecapa::reuse::forget $dir
set runs [tecapa::pool::run [list $dir] 1]
if {[dict get $runs $dir status] ne "ok"} {
    error "trace run: [dict get $runs $dir status]"
}
set crossing [dict get [tecapa::measure::read_results [file join $dir ngspice.log] {crossing}] crossing]

# every point within 2 us before and 0.5 us after the crossing where the output moves, one in
# twenty elsewhere
set lines [list "# output Y of $cell at tt on the rising ramp of decks/hysteresis.sp, time in s after its crossing of VDD/2" \
    "# written by tests/cases/record_trace.tcl"]
set count 0
foreach line [split [string trim [tecapa::kit::read_file [file join $dir trace.txt]]] \n] {
    lassign $line time value
    set time [expr {$time - $crossing}]
    if {$time < -2e-6 || $time > 0.5e-6} {
        continue
    }
    incr count
    if {($value > 0.02 * $vdd && $value < 0.98 * $vdd) || $count % 20 == 0} {
        lappend lines [format "%.6e %.6e" $time $value]
    }
}
set f [open [file join $cases schmitt_1_tt_rise.trace] w]
puts $f [join $lines \n]
close $f
file delete -force $dir
puts "[expr {[llength $lines] - 2}] points"
