* tecapa_schmitt_1: inverting six-transistor CMOS Schmitt trigger, Y = !A with hysteresis
* after Fig. 2 of "Does Cascading Schmitt-Trigger Stages Improve the Metastable Behavior?" (Section II)
* drain area and perimeter as the kit's standard cells give them for one finger (0.34 um diffusion)
.subckt tecapa_schmitt_1 Y A VDD VSS
XM1 nfb A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XM2 Y A nfb VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XM3 VDD Y nfb VSS sg13_lv_nmos w=800.00n l=130.00n ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1
XM4 pfb A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XM5 Y A pfb VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XM6 VSS Y pfb VDD sg13_lv_pmos w=1.40u l=130.00n ng=1 ad=4.76e-13 as=4.76e-13 pd=3.48e-06 ps=3.48e-06 m=1
.ends tecapa_schmitt_1
