# OpenSTA script of the mapped adder. bin/tecapa sta sources it after setting libs, netlist, top
# and sdf, and reads its standard output: it reads every Liberty file of the corner, times the
# adder with an input slew of 0.0966 ns and an output load of 0.0234 pF, reports the worst
# rising and falling paths and the carry path from a[0] to cout, each after a line
# "== path NAME", and writes the SDF and reads it back
source [file join [file dirname [info script]] setup.tcl]
foreach {name options} [list rise [list -rise_to [all_outputs]] fall [list -fall_to [all_outputs]] \
        carry [list -from [get_ports a_0] -to [get_ports cout]]] {
    puts "== path $name"
    report_checks -unconstrained {*}$options -fields {slew cap input_pins} -digits 6 -format full
}
puts "== sdf"
write_sdf -include_typ -digits 6 $sdf
read_sdf $sdf
