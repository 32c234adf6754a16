tecapa direct sequential check: a state preamble through the ports, then one measured edge per transient; the measured output on the load, the other on the smallest load
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
* a tighter local error bound puts time points on the fast output edges that a slow input edge
* brings, where a step limit alone left light-load transitions about 1 ps long
.option trtol=1 reltol=1e-4
vdd VDD 0 {{vdd}}
vss VSS 0 0
vclock {{clock}} 0 pwl(0 0 1 0)
vdata {{data}} 0 pwl(0 0 1 0)
vclear {{clear}} 0 pwl(0 0 1 0)
xcell {{ports}} {{cell}}
cfirst {{first}} 0 1f
csecond {{second}} 0 1f
.control
set num_threads=1
*> point
alter @vclock[pwl] = [ {{clock_source}} ]
alter @vdata[pwl] = [ {{data_source}} ]
alter @vclear[pwl] = [ {{clear_source}} ]
alter cfirst = {{first_load}}
alter csecond = {{second_load}}
stop after {{step_limit}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran before_first find v({{first}}) at={{start}}
meas tran before_second find v({{second}}) at={{start}}
meas tran after_first find v({{first}}) at={{end}}
meas tran after_second find v({{second}}) at={{end}}
meas tran out_mid when v({{measured}})={{mid}} {{direction}}=last
meas tran out_low when v({{measured}})={{low}} {{direction}}=last
meas tran out_high when v({{measured}})={{high}} {{direction}}=last
echo "{{key}}.before_first = $&before_first"
echo "{{key}}.before_second = $&before_second"
echo "{{key}}.after_first = $&after_first"
echo "{{key}}.after_second = $&after_second"
echo "{{key}}.out_mid = $&out_mid"
echo "{{key}}.out_low = $&out_low"
echo "{{key}}.out_high = $&out_high"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
rusage all
quit
.endc
.end
