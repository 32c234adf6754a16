tecapa hysteresis bench: thresholds of tecapa_schmitt_1, its cascade and the ordering study
* The input ramps 0 to VDD and back in 20 us each, at most 0.066 mV/ns at ff, and every stage
* under test drives one tecapa_schmitt_1 input. A threshold is the input voltage at which a
* stage's output crosses VDD/2 within its ramp.

.param vdd=1.2
.param ramp=20u
.param wait=1u
.param up={wait}
.param down={2*wait+ramp}
.param stop={3*wait+2*ramp}
.param half={vdd/2}

vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 pwl(0 0 {up} 0 {up+ramp} {vdd} {down} {vdd} {down+ramp} 0 {stop} 0)

* tecapa_schmitt_1 alone
xs1 ys1 A VDD VSS tecapa_schmitt_1
xls1 ls1 ys1 VDD VSS tecapa_schmitt_1

* tecapa_schmitt_cascade_1
xc yc A VDD VSS tecapa_schmitt_cascade_1
xlc lc yc VDD VSS tecapa_schmitt_1

* the ordering study's second Schmitt trigger alone: M3 and M6 scaled by 0.25
xn yn A VDD VSS schmitt_narrow
xln ln yn VDD VSS tecapa_schmitt_1

* mixed cascades in both orders
xnf mns A VDD VSS schmitt_narrow
xns yns mns VDD VSS tecapa_schmitt_1
xlns lns yns VDD VSS tecapa_schmitt_1
xsf msn A VDD VSS tecapa_schmitt_1
xsn ysn msn VDD VSS schmitt_narrow
xlsn lsn ysn VDD VSS tecapa_schmitt_1

.subckt schmitt_narrow Y A VDD VSS
XM1 nfb A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XM2 Y A nfb VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XM3 VDD Y nfb VSS sg13_lv_nmos w=200.00n l=130.00n ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08e-06 ps=1.08e-06 m=1
XM4 pfb A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XM5 Y A pfb VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XM6 VSS Y pfb VDD sg13_lv_pmos w=350.00n l=130.00n ng=1 ad=1.19e-13 as=1.19e-13 pd=1.38e-06 ps=1.38e-06 m=1
.ends schmitt_narrow

.tran 1n {stop} 0 2n

* thresholds, each within its ramp
.meas tran vh_s1 find v(a) when v(ys1)={half} cross=1 from={up} to={up+ramp}
.meas tran vl_s1 find v(a) when v(ys1)={half} cross=1 from={down} to={down+ramp}
.meas tran vh_cascade find v(a) when v(yc)={half} cross=1 from={up} to={up+ramp}
.meas tran vl_cascade find v(a) when v(yc)={half} cross=1 from={down} to={down+ramp}
.meas tran vh_narrow find v(a) when v(yn)={half} cross=1 from={up} to={up+ramp}
.meas tran vl_narrow find v(a) when v(yn)={half} cross=1 from={down} to={down+ramp}
.meas tran vh_narrow_s1 find v(a) when v(yns)={half} cross=1 from={up} to={up+ramp}
.meas tran vl_narrow_s1 find v(a) when v(yns)={half} cross=1 from={down} to={down+ramp}
.meas tran vh_s1_narrow find v(a) when v(ysn)={half} cross=1 from={up} to={up+ramp}
.meas tran vl_s1_narrow find v(a) when v(ysn)={half} cross=1 from={down} to={down+ramp}

* specification figures
.meas tran width_mv param='1000*(vh_s1-vl_s1)'
.meas tran vh_fraction param='vh_s1/vdd'
.meas tran vl_fraction param='vl_s1/vdd'
.meas tran cascade_shift_mv param='1000*max(abs(vh_cascade-vh_s1),abs(vl_cascade-vl_s1))'
.meas tran order_shift_mv param='1000*max(max(abs(vh_narrow_s1-vh_narrow),abs(vl_narrow_s1-vl_narrow)),max(abs(vh_s1_narrow-vh_s1),abs(vl_s1_narrow-vl_s1)))'
.meas tran order_separation_mv param='1000*min(min(abs(vh_narrow_s1-vh_s1),abs(vl_narrow_s1-vl_s1)),min(abs(vh_s1_narrow-vh_narrow),abs(vl_s1_narrow-vl_narrow)))'
.meas tran variant_distance_mv param='1000*min(abs(vh_narrow-vh_s1),abs(vl_narrow-vl_s1))'

.end
