tecapa switching bench: one input edge from the settled state, output free on a load
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vin {{pin}} 0 pwl(0 0 1 0)
{{sides}}
xdut {{ports}} {{cell}}
cload {{output}} 0 1f
{{initial}}
.control
set num_threads=1
*> point
alter @vin[pwl] = [ {{ramp}} ]
alter cload = {{load}}
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran q integ i(vin) from={{from}} to={{to}}
meas tran q1 integ i(vin) from={{from}} to={{split}}
meas tran q2 integ i(vin) from={{split}} to={{to}}
* the charge outside the window: before its first slew threshold, after its last one while
* the input still moves, after the source's last point, and over the whole run
meas tran qpre integ i(vin) from=0 to={{from}}
meas tran qtail integ i(vin) from={{to}} to={{last}}
meas tran qpost integ i(vin) from={{last}} to={{tstop}}
meas tran qall integ i(vin) from=0 to={{tstop}}
meas tran before find v({{output}}) at={{start}}
meas tran after find v({{output}}) at={{end}}
meas tran mid when v({{output}})={{output_mid}} td={{start}} cross=1
meas tran lower when v({{output}})={{output_lower}} td={{start}} cross=1
meas tran upper when v({{output}})={{output_upper}} td={{start}} cross=1
echo "{{key}}.q = $&q"
echo "{{key}}.q1 = $&q1"
echo "{{key}}.q2 = $&q2"
echo "{{key}}.qpre = $&qpre"
echo "{{key}}.qtail = $&qtail"
echo "{{key}}.qpost = $&qpost"
echo "{{key}}.qall = $&qall"
echo "{{key}}.before = $&before"
echo "{{key}}.after = $&after"
echo "{{key}}.mid = $&mid"
echo "{{key}}.lower = $&lower"
echo "{{key}}.upper = $&upper"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
* the cost of the deck, read back as "Total elapsed time"
rusage all
quit
.endc
.end
