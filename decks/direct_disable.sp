tecapa direct disable check: one fresh transient per check point, the output loaded and drawn to its other rail through the pull
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vdrive {{pin}} 0 pwl(0 0 1 0)
{{sides}}
xcell {{ports}} {{cell}}
cterm {{output}} 0 1f
rdraw {{output}} far {{resistance}}
vdraw far 0 pwl(0 0 1 0)
.control
set num_threads=1
*> point
alter @vdrive[pwl] = [ {{edge}} ]
alter @vdraw[pwl] = [ {{draw}} ]
alter cterm = {{load}}
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran first find v({{output}}) at={{lead}}
meas tran last find v({{output}}) at={{end}}
meas tran released when v({{output}})={{level}} cross=last
meas tran out_low when v({{output}})={{low}} cross=last
meas tran out_high when v({{output}})={{high}} cross=last
echo "{{key}}.first = $&first"
echo "{{key}}.last = $&last"
echo "{{key}}.released = $&released"
echo "{{key}}.out_low = $&out_low"
echo "{{key}}.out_high = $&out_high"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
quit
.endc
.end
