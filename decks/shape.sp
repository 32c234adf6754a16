tecapa input edge: a sg13g2_inv_1 driven by a sg13g2_inv_1 from a ramp and loaded by the input capacitance of four sg13g2_inv_1, its output written out
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
vin in 0 pwl({{ramp}})
xdriver {{driver}} sg13g2_inv_1
xstage {{stage}} sg13g2_inv_1
cload out 0 {{load}}
.control
set num_threads=1
set wr_singlescale
stop after {{step_limit}}
tran {{step}} {{stop}} 0 {{step}}
let steps = length(time)
echo "shape.steps = $&steps"
wrdata out.txt v(out)
quit
.endc
.end
