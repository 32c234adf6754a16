tecapa path playback: the mapped design built from the kit's cell netlists, one input edge
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
.option chgtol=1e-16
vdd VDD 0 {{vdd}}
vss VSS 0 0
{{sources}}
{{instances}}
{{loads}}
.control
set num_threads=1
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran first find v({{end}}) at={{start}}
meas tran last find v({{end}}) at={{late}}
meas tran out when v({{end}})={{level}} cross=last
{{stages}}
echo "path.first = $&first"
echo "path.last = $&last"
echo "path.out = $&out"
let steps = length(time)
echo "path.steps = $&steps"
quit
.endc
.end
