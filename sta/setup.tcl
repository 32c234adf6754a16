# the mapped adder as both OpenSTA scripts time it: every Liberty file of the corner (libs), the
# netlist (netlist), an input slew of 0.0966 ns and an output load of 0.0234 pF
foreach lib $libs {
    read_liberty $lib
}
read_verilog $netlist
link_design adder4
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]
