tecapa capacitance against input voltage: one straight input ramp from the settled state, the source current written out
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vin {{pin}} 0 pwl({{ramp}})
xdut {{ports}} {{cell}}
{{output_line}}
.control
set num_threads=1
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran before find v({{output}}) at={{start}}
meas tran after find v({{output}}) at={{end}}
echo "before = $&before"
echo "after = $&after"
let steps = length(time)
echo "steps = $&steps"
wrdata cv.txt v({{pin}}) i(vin)
rusage all
quit
.endc
.end
