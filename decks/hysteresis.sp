tecapa hysteresis bench: one slow input ramp, the output loaded by one tecapa_schmitt_1 input
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
vdd VDD 0 {{vdd}}
vss VSS 0 0
vin {{pin}} 0 pwl({{ramp}})
xdut {{ports}} {{cell}}
xload load_out {{output}} VDD VSS tecapa_schmitt_1
.control
set num_threads=1
stop after {{step_limit}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran crossing when v({{output}})={{level}} cross=1 from={{from}} to={{to}}
meas tran threshold find v({{pin}}) at=crossing
meas tran before find v({{output}}) at={{from}}
meas tran after find v({{output}}) at={{settled}}
echo "crossing = $&crossing"
echo "threshold = $&threshold"
echo "before = $&before"
echo "after = $&after"
set wr_singlescale
set wr_vecnames
wrdata {{waveform}} v({{pin}}) v({{output}})
let steps = length(time)
echo "steps = $&steps"
rusage all
quit
.endc
.end
