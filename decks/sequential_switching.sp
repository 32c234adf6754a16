tecapa sequential switching bench: a state preamble through the ports, then one measured edge that moves the outputs; the measured output on the load, the other on the smallest load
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
.control
set num_threads=1
*> point
{{alters}}
{{load_alter}}
stop after {{step_limit}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran m_q integ i(vin) from={{from}} to={{to}}
meas tran m_q1 integ i(vin) from={{from}} to={{split}}
meas tran m_q2 integ i(vin) from={{split}} to={{to}}
* the charge of the measured edge outside the window, counted from the edge's start
meas tran m_qpre integ i(vin) from={{start}} to={{from}}
meas tran m_qtail integ i(vin) from={{to}} to={{last}}
meas tran m_qpost integ i(vin) from={{last}} to={{tstop}}
meas tran m_qall integ i(vin) from={{start}} to={{tstop}}
meas tran m_before_first find v({{first}}) at={{start}}
meas tran m_before_second find v({{second}}) at={{start}}
meas tran m_after_first find v({{first}}) at={{end}}
meas tran m_after_second find v({{second}}) at={{end}}
meas tran m_mid when v({{measured}})={{output_mid}} td={{start}} cross=1
meas tran m_lower when v({{measured}})={{output_lower}} td={{start}} cross=1
meas tran m_upper when v({{measured}})={{output_upper}} td={{start}} cross=1
echo "{{key}}.q = $&m_q"
echo "{{key}}.q1 = $&m_q1"
echo "{{key}}.q2 = $&m_q2"
echo "{{key}}.qpre = $&m_qpre"
echo "{{key}}.qtail = $&m_qtail"
echo "{{key}}.qpost = $&m_qpost"
echo "{{key}}.qall = $&m_qall"
echo "{{key}}.before_first = $&m_before_first"
echo "{{key}}.before_second = $&m_before_second"
echo "{{key}}.after_first = $&m_after_first"
echo "{{key}}.after_second = $&m_after_second"
echo "{{key}}.mid = $&m_mid"
echo "{{key}}.lower = $&m_lower"
echo "{{key}}.upper = $&m_upper"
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
