tecapa dc-thresholds check: the input swept up, then down, in DC, the output loaded by one tecapa_schmitt_1 input
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
vdd VDD 0 {{vdd}}
vss VSS 0 0
vsweep {{pin}} 0 0
xdut {{ports}} {{cell}}
xload load_out {{output}} VDD VSS tecapa_schmitt_1
.control
set num_threads=1
* each point starts from the solution of the one before, so the sweep follows one branch up to its
* fold, where ngspice needs gmin or source stepping to reach the other branch
dc vsweep 0 {{vdd}} {{step}}
meas dc up when v({{output}})={{middle}} cross=1
let up_first = v({{output}})[0]
let up_last = v({{output}})[length(v({{output}})) - 1]
echo "up = $&up"
echo "up_first = $&up_first"
let up_points = length(v({{output}}))
echo "up_last = $&up_last"
echo "up_points = $&up_points"
dc vsweep {{vdd}} 0 -{{step}}
meas dc down when v({{output}})={{middle}} cross=1
let down_first = v({{output}})[0]
let down_last = v({{output}})[length(v({{output}})) - 1]
echo "down = $&down"
echo "down_first = $&down_first"
let down_points = length(v({{output}}))
echo "down_last = $&down_last"
echo "down_points = $&down_points"
rusage all
quit
.endc
.end
