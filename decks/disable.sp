tecapa disable bench: one disabling edge from the settled state, the output loaded and pulled towards its other rail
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
rpull {{output}} pull {{pull_ohm}}
vpull pull 0 pwl(0 0 1 0)
.control
set num_threads=1
*> point
alter @vin[pwl] = [ {{ramp}} ]
alter cload = {{load}}
* the driver, still enabled, against the pull at the other rail
alter @vpull[pwl] = [ {{pull_held}} ]
op
let held = v({{output}})
echo "{{key}}.held = $&held"
destroy all
alter @vpull[pwl] = [ {{pull}} ]
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran before find v({{output}}) at={{start}}
meas tran after find v({{output}}) at={{end}}
meas tran off when v({{output}})={{output_off}} td={{start}} cross=1
meas tran lower when v({{output}})={{output_lower}} td={{start}} cross=1
meas tran upper when v({{output}})={{output_upper}} td={{start}} cross=1
echo "{{key}}.before = $&before"
echo "{{key}}.after = $&after"
echo "{{key}}.off = $&off"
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
