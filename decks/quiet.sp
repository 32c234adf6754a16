tecapa quiet bench: input ramp with three edges, side inputs hold the output, smallest load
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
meas tran swing max v({{output}}) from={{edge2}} to={{tstop}}
meas tran dip min v({{output}}) from={{edge2}} to={{tstop}}
echo "{{key}}.q2 = $&q2"
echo "{{key}}.q3 = $&q3"
echo "{{key}}.high = $&swing"
echo "{{key}}.low = $&dip"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
quit
.endc
.end
