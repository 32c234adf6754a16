* tecapa_schmitt_cascade_1: two tecapa_schmitt_1 in series, Y = A with hysteresis
.include tecapa_schmitt_1.sp
.subckt tecapa_schmitt_cascade_1 Y A VDD VSS
X1 M A VDD VSS tecapa_schmitt_1
X2 Y M VDD VSS tecapa_schmitt_1
.ends tecapa_schmitt_cascade_1
