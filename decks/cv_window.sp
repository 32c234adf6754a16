tecapa cv-window check: the charge of a small window of the input ramp, output forced at its level before the edge
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vin {{pin}} 0 pwl({{ramp}})
xdut {{ports}} {{cell}}
vhold {{output}} 0 {{hold}}
.control
set num_threads=1
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran q integ i(vin) from={{from}} to={{to}}
meas tran v_from find v({{pin}}) at={{from}}
meas tran v_to find v({{pin}}) at={{to}}
echo "q = $&q"
echo "v_from = $&v_from"
echo "v_to = $&v_to"
rusage all
quit
.endc
.end
