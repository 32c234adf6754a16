# a netlist as every OpenSTA script times it: every Liberty file of the corner (libs), the
# netlist (netlist) with its module (top), an input slew of 0.0966 ns and an output load of
# 0.0234 pF
foreach lib $libs {
    read_liberty $lib
}
read_verilog $netlist
link_design $top
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]
