package require tcltest
set scratch [file join /tmp tecapa-dfflibmap-[pid]-[clock clicks]]
file mkdir [file join $scratch tcltest] [file join $scratch work]
tcltest::configure {*}$argv -tmpdir [file join $scratch tcltest]
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require tecapa

set lib [file join $root liberty tt sg13g2_dfrbp_1.lib]

proc warnings {log} {
    lsearch -all -inline -regexp [split $log \n] {(?i)^\s*warning}
}

# the flip-flop of tests/cases/clear_flop.v mapped by Yosys's dfflibmap on a library: the instances
# of the mapped netlist; Yosys failing or warning fails
proc map_flop {lib name} {
    if {![file exists $lib]} {
        error "no library $lib"
    }
    set script [file join $::scratch work $name.ys]
    set log [file join $::scratch work $name.log]
    set netlist [file join $::scratch work $name.v]
    tecapa::model::write_lines $script [list \
        "read_verilog [file join $::root tests cases clear_flop.v]" proc opt_clean simplemap \
        "dfflibmap -liberty $lib" opt_clean "write_verilog -noattr $netlist"]
    if {[catch {exec yosys -q -l $log -s $script 2>@1} message]} {
        error "yosys failed on $script: [string range $message 0 400]"
    }
    set found [warnings [tecapa::kit::read_file $log]]
    if {[llength $found] > 0} {
        error "yosys warns: [join $found {; }]"
    }
    dict get [tecapa::design::read_netlist $netlist] instances
}

test dfflibmap-flop {the flip-flop with an active-low clear maps to one sg13g2_dfrbp_1, its Q the stored output} -body {
    set instances [map_flop $lib committed]
    lmap {name instance} $instances {
        list [dict get $instance cell] [lsort -stride 2 [dict remove [dict get $instance pins] Q_N]]
    }
} -result {{sg13g2_dfrbp_1 {CLK clock D data Q stored RESET_B reset_n}}}

test dfflibmap-missing {a missing library fails} -body {
    map_flop [file join $scratch work none.lib] missing
} -returnCodes error -match glob -result {no library *none.lib}

test dfflibmap-no-flop {a library without a flip-flop leaves the flip-flop unmapped, and Yosys fails} -body {
    map_flop [file join $root tests cases specify_nand2.lib] no_flop
} -returnCodes error -match glob -result {yosys failed on *cannot be legalized*}

test dfflibmap-warning {a warning in the log is found} -body {
    warnings "1. Executing\nWarning: Found unsupported expression\nEnd of script."
} -result {{Warning: Found unsupported expression}}

cleanupTests
file delete -force $scratch
