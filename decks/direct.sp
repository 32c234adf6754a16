tecapa direct capacitance check: one fresh transient per check point and edge
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vdrive {{pin}} 0 pwl(0 0 1 0)
{{sides}}
xcell {{ports}} {{cell}}
{{termination}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
*> point
alter @vdrive[pwl] = [ {{edge}} ]
{{set_load}}
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran charge integ i(vdrive) from={{from}} to={{to}}
meas tran first find v({{output}}) at={{lead}}
meas tran last find v({{output}}) at={{end}}
{{timing}}
wrdata {{key}}.wave i(vdrive)
echo "{{key}}.charge = $&charge"
echo "{{key}}.first = $&first"
echo "{{key}}.last = $&last"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
quit
.endc
.end
