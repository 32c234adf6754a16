* Second simulation of the three_state_disable delay of sg13g2_ebufn_2 at tt, at one grid point
* (slew 0.3294 ns, load 0.0054993 pF): a fixed deck, written apart from the characteriser's
* templates and code to the definition of the Characterisation method, section "Three-state
* disable delay". Its test fills each placeholder in double braces from the library's input edge
* in decks/input_edge.csv: the points of the source, the instant it crosses a fraction of 1.2 V,
* or the instant a wait after its last point.
* TE_B is the library's input edge scaled so that its 20 to 80 % time is 0.3294 ns, rising from
* 0 to 1.2 V from its first point at 1 ns to its last, and it crosses 0.6 V where the table's
* share is 0.5. From 1 ns on, a 60 kohm resistor draws Z from the rail that A drives it to
* towards the other rail. The delay ends where Z has moved 0.12 V (a tenth of VDD).
* Z of x0 is driven low (A = 0) and drawn up: Liberty's cell_rise (0 to Z).
* Z of x1 is driven high (A = 1) and drawn down: Liberty's cell_fall (1 to Z).
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option chgtol=1e-16
vdd VDD 0 1.2
vss VSS 0 0
vte TE_B 0 pwl({{source rise 1 0.3294 1.2}})
va0 A0 0 0
x0 Z0 A0 TE_B VDD VSS sg13g2_ebufn_2
c0 Z0 0 5.4993f
r0 Z0 up 60k
vup up 0 pwl(0 0 1n 0 1.002n 1.2)
va1 A1 0 1.2
x1 Z1 A1 TE_B VDD VSS sg13g2_ebufn_2
c1 Z1 0 5.4993f
r1 Z1 down 60k
vdown down 0 pwl(0 1.2 1n 1.2 1.002n 0)
.control
set num_threads=1
tran 1p {{after 1 0.3294 2.451}} 0 1p
meas tran z0 when v(Z0)=0.12 cross=1
meas tran z1 when v(Z1)=1.08 cross=1
let rise = z0 - {{at rise 1 0.3294 0.5}}
let fall = z1 - {{at rise 1 0.3294 0.5}}
echo "second.cell_rise = $&rise"
echo "second.cell_fall = $&fall"
quit
.endc
.end
