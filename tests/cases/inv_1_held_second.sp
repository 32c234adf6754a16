* second simulation of the held capacitance of sg13g2_inv_1, pin A rising, at tt, at the kit's
* seven slews 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns: a fixed deck, written
* apart from the characteriser's templates and code to the definition of the Characterisation
* method, section Capacitance model. Its test fills each placeholder in double braces from the
* library's input edge in decks/input_edge.csv: the points of a source, the instant a source
* crosses a fraction of 1.2 V, or the instant a wait after a source's last point.
* instance k takes the k-th slew. Its A is the library's input edge scaled so that its 20 to
* 80 % time is the slew, rising from 0 to 1.2 V from its first point at 0.2 ns to its last. The
* charge is taken from its 0.24 V crossing to its 0.96 V crossing, the instants where the table's
* share is 0.2 and 0.8, and its Y is held at 1.2 V throughout. ngspice counts a source's current
* into its + terminal, so the charge that A takes is -q and the capacitance is -q / 0.72 V.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option chgtol=1e-16

vdd VDD 0 1.2
vss VSS 0 0

va1 a1 0 pwl({{source rise 0.2 0.0186 1.2}})
va2 a2 0 pwl({{source rise 0.2 0.0966 1.2}})
va3 a3 0 pwl({{source rise 0.2 0.174 1.2}})
va4 a4 0 pwl({{source rise 0.2 0.3294 1.2}})
va5 a5 0 pwl({{source rise 0.2 0.6408 1.2}})
va6 a6 0 pwl({{source rise 0.2 1.263 1.2}})
va7 a7 0 pwl({{source rise 0.2 2.5074 1.2}})

vy1 y1 0 1.2
vy2 y2 0 1.2
vy3 y3 0 1.2
vy4 y4 0 1.2
vy5 y5 0 1.2
vy6 y6 0 1.2
vy7 y7 0 1.2

x1 y1 a1 VDD VSS sg13g2_inv_1
x2 y2 a2 VDD VSS sg13g2_inv_1
x3 y3 a3 VDD VSS sg13g2_inv_1
x4 y4 a4 VDD VSS sg13g2_inv_1
x5 y5 a5 VDD VSS sg13g2_inv_1
x6 y6 a6 VDD VSS sg13g2_inv_1
x7 y7 a7 VDD VSS sg13g2_inv_1

.control
set num_threads=1
* the largest step, 0.372 ps, is a fiftieth of the fastest slew and holds for all seven edges
tran 0.372p {{after 0.2 2.5074 0.121}} 0 0.372p

meas tran q1 integ i(va1) from={{at rise 0.2 0.0186 0.2}} to={{at rise 0.2 0.0186 0.8}}
meas tran q2 integ i(va2) from={{at rise 0.2 0.0966 0.2}} to={{at rise 0.2 0.0966 0.8}}
meas tran q3 integ i(va3) from={{at rise 0.2 0.174 0.2}} to={{at rise 0.2 0.174 0.8}}
meas tran q4 integ i(va4) from={{at rise 0.2 0.3294 0.2}} to={{at rise 0.2 0.3294 0.8}}
meas tran q5 integ i(va5) from={{at rise 0.2 0.6408 0.2}} to={{at rise 0.2 0.6408 0.8}}
meas tran q6 integ i(va6) from={{at rise 0.2 1.263 0.2}} to={{at rise 0.2 1.263 0.8}}
meas tran q7 integ i(va7) from={{at rise 0.2 2.5074 0.2}} to={{at rise 0.2 2.5074 0.8}}

echo "second.q1 = $&q1"
echo "second.q2 = $&q2"
echo "second.q3 = $&q3"
echo "second.q4 = $&q4"
echo "second.q5 = $&q5"
echo "second.q6 = $&q6"
echo "second.q7 = $&q7"
quit
.endc
.end
