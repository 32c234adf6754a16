tecapa switching bench: input ramp with three edges, output free on a load
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vin {{pin}} 0 pwl(0 {{start}} 1 {{start}})
{{sides}}
xdut {{ports}} {{cell}}
cload {{output}} 0 1f
.control
set num_threads=1
*> point
alter @vin[pwl] = [ {{ramp}} ]
alter cload = {{load}}
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran q2 integ i(vin) from={{window2_from}} to={{window2_to}}
meas tran q3 integ i(vin) from={{window3_from}} to={{window3_to}}
meas tran mid2 when v({{output}})={{output_mid2}} td={{edge2}} cross=1
meas tran lower2 when v({{output}})={{output_lower2}} td={{edge2}} cross=1
meas tran upper2 when v({{output}})={{output_upper2}} td={{edge2}} cross=1
meas tran mid3 when v({{output}})={{output_mid3}} td={{edge3}} cross=1
meas tran lower3 when v({{output}})={{output_lower3}} td={{edge3}} cross=1
meas tran upper3 when v({{output}})={{output_upper3}} td={{edge3}} cross=1
echo "{{key}}.q2 = $&q2"
echo "{{key}}.q3 = $&q3"
echo "{{key}}.mid2 = $&mid2"
echo "{{key}}.lower2 = $&lower2"
echo "{{key}}.upper2 = $&upper2"
echo "{{key}}.mid3 = $&mid3"
echo "{{key}}.lower3 = $&lower3"
echo "{{key}}.upper3 = $&upper3"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
quit
.endc
.end
