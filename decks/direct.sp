tecapa direct capacitance check: one fresh transient per check point
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vdrive {{pin}} 0 pwl(0 {{start}} 1 {{start}})
{{sides}}
xcell {{ports}} {{cell}}
{{termination}}
.control
set num_threads=1
*> point
alter @vdrive[pwl] = [ {{ramp}} ]
{{set_load}}
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran charge integ i(vdrive) from={{from}} to={{to}}
echo "{{key}}.charge = $&charge"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
quit
.endc
.end
