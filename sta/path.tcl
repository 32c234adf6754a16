# OpenSTA script of one timed path of the mapped adder under a vector of its side inputs.
# bin/tecapa check paths sources it after setting libs, netlist, cases (port value ...),
# from, from_edge, through (the output pins of the path's cells), to and to_edge. The side
# inputs are set by set_case_analysis, so that the state-dependent arcs of that state are used
source [file join [file dirname [info script]] setup.tcl]
foreach {port value} $cases {
    set_case_analysis $value [get_ports $port]
}
set throughs {}
foreach pin $through {
    lappend throughs -through [get_pins $pin]
}
puts "== path"
report_checks -unconstrained -${from_edge}_from [get_ports $from] {*}$throughs \
    -${to_edge}_to [get_ports $to] -fields {slew cap input_pins} -digits 6 -format full
