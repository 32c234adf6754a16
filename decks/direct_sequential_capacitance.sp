tecapa sequential capacitance check: the state written through the ports, then one measured edge per transient; Q on the load or the smallest load, Q_N on the smallest load, both forced by closed switches in the held runs
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vclock {{clock}} 0 pwl(0 0 1 0)
vdata {{data}} 0 pwl(0 0 1 0)
vclear {{clear}} 0 pwl(0 0 1 0)
xcell {{ports}} {{cell}}
cfirst {{first}} 0 1f
csecond {{second}} 0 1f
{{holds}}
.control
set num_threads=1
*> point
alter @vclock[pwl] = [ {{clock_source}} ]
alter @vdata[pwl] = [ {{data_source}} ]
alter @vclear[pwl] = [ {{clear_source}} ]
alter cfirst = {{first_load}}
alter csecond = {{second_load}}
{{close}}
stop after {{step_limit}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran m_q integ i({{source}}) from={{from}} to={{to}}
meas tran m_q1 integ i({{source}}) from={{from}} to={{split}}
meas tran m_q2 integ i({{source}}) from={{split}} to={{to}}
meas tran m_before_first find v({{first}}) at={{judge}}
meas tran m_before_second find v({{second}}) at={{judge}}
meas tran m_after_first find v({{first}}) at={{end}}
meas tran m_after_second find v({{second}}) at={{end}}
echo "{{key}}.q = $&m_q"
echo "{{key}}.q1 = $&m_q1"
echo "{{key}}.q2 = $&m_q2"
echo "{{key}}.before_first = $&m_before_first"
echo "{{key}}.before_second = $&m_before_second"
echo "{{key}}.after_first = $&m_after_first"
echo "{{key}}.after_second = $&m_after_second"
let steps = length(time)
echo "{{key}}.steps = $&steps"
delete all
destroy all
*< point
rusage all
quit
.endc
.end
