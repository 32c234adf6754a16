tecapa held bench: opposite edge, then the measured edge, output forced at its level before the edge
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vin {{pin}} 0 pwl(0 {{start}} 1 {{start}})
{{sides}}
xdut {{ports}} {{cell}}
vhold {{output}} 0 {{hold}}
.control
set num_threads=1
*> point
alter @vin[pwl] = [ {{ramp}} ]
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran q2 integ i(vin) from={{window2_from}} to={{window2_to}}
echo "{{key}}.q2 = $&q2"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
quit
.endc
.end
