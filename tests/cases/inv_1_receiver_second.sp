* second simulation of the receiver segments of sg13g2_inv_1, pin A falling at tt, at the kit's
* slowest slew 2.5074 ns and its load 0.0648 pF: a fixed deck, written apart from the
* characteriser's templates and code to the definition of the Characterisation method, section
* Receiver capacitance. Its test fills each placeholder in double braces from the library's input
* edge in decks/input_edge.csv: the points of the source, the instant it crosses a fraction of
* 1.2 V, or the instant a wait after its last point.
* A is the library's input edge scaled so that its 20 to 80 % time is 2.5074 ns and mirrored,
* falling from 1.2 V to 0 from its first point at 0.2 ns to its last. It crosses 0.96 V, 0.6 V
* and 0.24 V where the table's share is 0.2, 0.5 and 0.8. ngspice counts a source's current into
* its + terminal, so the charge that A takes is -q, and segment 1 of the falling edge, 0.96 V
* down to 0.6 V, is -q / -0.36 V.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option chgtol=1e-16

vdd VDD 0 1.2
vss VSS 0 0
va a 0 pwl({{source fall 0.2 2.5074 1.2}})
cy y 0 64.8f
x1 y a VDD VSS sg13g2_inv_1

.control
set num_threads=1
tran 5p {{after 0.2 2.5074 1.621}} 0 5p
meas tran first integ i(va) from={{at fall 0.2 2.5074 0.8}} to={{at fall 0.2 2.5074 0.5}}
meas tran second integ i(va) from={{at fall 0.2 2.5074 0.5}} to={{at fall 0.2 2.5074 0.2}}
echo "second.first = $&first"
echo "second.second = $&second"
quit
.endc
.end
