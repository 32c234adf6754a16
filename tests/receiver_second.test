package require tcltest
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tecapa-receiver-second-[pid]-[clock clicks]]
file mkdir $scratch_root
tcltest::configure {*}$argv -tmpdir $scratch_root
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa

# the committed Liberty of sg13g2_inv_1 at tt
set lib [file join [file dirname $here] liberty tt sg13g2_inv_1.lib]
set library [tecapa::receivers::read_library $lib sg13g2_inv_1]
set pins [tecapa::liberty::read_pins $lib]
lassign [tecapa::kit::index sg13g2_inv_1 tt] kit_slews kit_loads
set arc [lindex [dict get $library arcs] 0]

# the Liberty values are means at the kit's seven slews up to their median
set mean_slews [lrange $kit_slews 0 3]

# mean of both segments over the mean slews and the kit's loads, in fF
proc segment_mean {table slews loads} {
    set values {}
    foreach slew $slews {
        foreach load $loads {
            lappend values [tecapa::receivers::table_at $table $slew $load]
        }
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

test receiver-identity-arc {the arc-level segments of A average to its Liberty value over the mean slews and the kit's loads within 0.5 %, both edges} -body {
    set result {}
    foreach edge {rise fall} {
        set tables [lindex $arc 3]
        set mean [expr {([segment_mean [dict get $tables receiver_capacitance1_$edge] $mean_slews $kit_loads]
            + [segment_mean [dict get $tables receiver_capacitance2_$edge] $mean_slews $kit_loads]) / 2.0}]
        set whole [dict get $pins A ${edge}_capacitance]
        puts [format "receiver-identity: A %s, mean of the segments %.4f fF, Liberty value %.4f fF" $edge $mean $whole]
        lappend result [expr {abs($mean - $whole) <= 0.005 * $whole}]
    }
    set result
} -result {1 1}

test receiver-identity-pin {the pin-level segments of A average to the held end of its range over the mean slews within 0.5 %, both edges} -body {
    set result {}
    foreach edge {rise fall} {
        set mean [expr {([segment_mean [dict get $library pins A receiver_capacitance1_$edge] $mean_slews 0]
            + [segment_mean [dict get $library pins A receiver_capacitance2_$edge] $mean_slews 0]) / 2.0}]
        set held [lindex [dict get $pins A ${edge}_range] 0]
        puts [format "receiver-identity: A %s held, mean of the segments %.4f fF, low end of the range %.4f fF" $edge $mean $held]
        lappend result [expr {abs($mean - $held) <= 0.005 * $held}]
    }
    set result
} -result {1 1}

# receiver_capacitance1_fall at the slowest slew against a second simulation
set scratch [tcltest::makeDirectory receiver_second]
set tecapa::pool::quiet 1
source [file join $here edge_fill.tcl]

test receiver-second-edge-fill {the 20 and 80 % instants lie a slew apart from the edge's first point, a falling edge passes them mirrored, and the stop counts from the last point} -body {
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

test receiver-second-edge-missing {a missing input edge table fails} -body {
    edge_read [file join $scratch no_edge.csv]
} -returnCodes error -match glob -result {no input edge table */no_edge.csv}

test receiver-second-edge-garbled {a garbled input edge table fails, a repeated time and a share just past 0 or 1 at either end included} -body {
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

test receiver-second-edge-placeholder {an unknown, short or garbled placeholder fails} -body {
    set rows [edge_read $edge_path]
    lmap text {"{{ramp rise 0.2 0.0186 1.2}}" "{{at rise 0.2 0.0186}}" "{{at up 0.2 0.0186 0.5}}" "{{after 0.2 fast 0.1}}"} {
        catch {edge_fill $text $rows} message
        set message
    }
} -result {{unknown placeholder {{ramp rise 0.2 0.0186 1.2}}} {unknown placeholder {{at rise 0.2 0.0186}}} {placeholder {{at up 0.2 0.0186 0.5}} has no edge rise or fall} {placeholder {{after 0.2 fast 0.1}} holds 'fast'}}

# run folder, its deck filled from the input edge
set second [file join $scratch second]
file mkdir $second
set f [open [file join $here cases inv_1_receiver_second.sp]]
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
set results [tecapa::measure::read_results [file join $second ngspice.log] {second.first second.second}]
set first [expr {-[dict get $results second.first] / -0.36 * 1e15}]
set later [expr {-[dict get $results second.second] / -0.36 * 1e15}]

test receiver-second-fall {receiver_capacitance1_fall of A at 2.5074 ns and 0.0648 pF is the 80 to 50 % charge of a second simulation within 2 %} -body {
    set written1 [tecapa::receivers::table_at [dict get [lindex $arc 3] receiver_capacitance1_fall] 2.5074 0.0648]
    set written2 [tecapa::receivers::table_at [dict get [lindex $arc 3] receiver_capacitance2_fall] 2.5074 0.0648]
    puts [format "receiver-second: 80 to 50 %% %.4f fF, 50 to 20 %% %.4f fF; written segment 1 %.4f fF, segment 2 %.4f fF" \
        $first $later $written1 $written2]
    list [dict get $runs $second status] [expr {abs($written1 - $first) <= 0.02 * $first}] \
        [expr {abs($written2 - $later) <= 0.02 * $later}]
} -result {ok 1 1}

test receiver-second-apart {the two falling segments differ by more than 10 %, so a swap fails the test above} -body {
    expr {abs($first - $later) > 0.1 * max($first, $later)}
} -result 1

cleanupTests
file delete -force $scratch_root
