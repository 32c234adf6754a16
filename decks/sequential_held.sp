tecapa sequential held bench: a state preamble through the ports, the outputs judged at their rails and then forced there by switched sources, then one measured edge
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
* a tighter local error bound puts time points on the fast output edges that a slow input edge
* brings, where the step limit alone left light-load slews up to 4 ps long at ss
.option chgtol=1e-16 trtol=1 reltol=1e-4
vdd VDD 0 {{vdd}}
vss VSS 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
{{holds}}
.control
set num_threads=1
*> point
{{alters}}
{{close_alter}}
stop after {{step_limit}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran m_q integ i(vin) from={{from}} to={{to}}
meas tran m_q1 integ i(vin) from={{from}} to={{split}}
meas tran m_q2 integ i(vin) from={{split}} to={{to}}
meas tran m_before_first find v({{first}}) at={{judge}}
meas tran m_before_second find v({{second}}) at={{judge}}
echo "{{key}}.q = $&m_q"
echo "{{key}}.q1 = $&m_q1"
echo "{{key}}.q2 = $&m_q2"
echo "{{key}}.before_first = $&m_before_first"
echo "{{key}}.before_second = $&m_before_second"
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
