# libs, netlist, top, cases (port value ...), from, from_edge, through (the output pins of the
# path's cells), to and to_edge come from bin/tecapa check paths
source [file join [file dirname [info script]] setup.tcl]

# side inputs by case analysis, so that the arcs of their state are timed
foreach {port value} $cases {
    set_case_analysis $value [get_ports $port]
}

# OpenSTA 3.1 still merges the slews of arcs from pins that the case analysis holds constant into
# the slew of their output (fixed upstream after this version), so the arcs of every pin that the
# vector holds still are disabled
foreach pin $still {
    set_disable_timing [get_pins $pin]
}
set throughs {}
foreach pin $through {
    lappend throughs -through [get_pins $pin]
}

# maximum and minimum analysis take the upper and the lower ends of the capacitance ranges
foreach analysis {max min} {
    puts "== path $analysis"
    report_checks -unconstrained -path_delay $analysis -${from_edge}_from [get_ports $from] {*}$throughs \
        -${to_edge}_to [get_ports $to] -fields {slew cap input_pins} -digits 6 -format full
}
