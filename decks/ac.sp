tecapa small-signal input capacitance over the input bias, output forced
.lib cornerMOSlv.lib {{section}}
.include cell.sp
.temp {{temp}}
vdd VDD 0 {{vdd}}
vss VSS 0 0
vbias {{pin}} 0 dc 0 ac 1
{{sides}}
xcell {{ports}} {{cell}}
vhold {{output}} 0 {{hold}}
.control
set num_threads=1
let k = 0
while k < {{count}}
  let bias = {{low}} + k * {{step}}
  alter vbias dc = bias
  ac lin 1 {{frequency}} {{frequency}}
  let c = -imag(i(vbias)) / (2 * pi * {{frequency}})
  echo "c$&k = $&c"
  destroy all
  let k = k + 1
end
quit
.endc
.end
