* two-input NAND for hand calculations: Y = VDD - A*B/VDD from a source behind 100 ohm,
* 2 fF from A to ground and a capacitor from A to Y of 2 fF + 1 fF * tanh((V(A,Y) - 0.6 V) / 0.2 V)
.subckt linear_nand Y A B VDD VSS
cground A VSS 2f
cmiller A Y C='2f + 1f*tanh((V(A,Y) - 0.6)/0.2)'
cb B VSS 1f
* ngspice's step collapses behind the quiet output without a capacitor inside the cell
cy Y VSS 1f
bout drive VSS V = V(VDD,VSS) - V(A,VSS)*V(B,VSS)/V(VDD,VSS)
rout drive Y 100
.ends
