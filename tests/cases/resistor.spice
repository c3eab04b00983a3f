* inverter with a resistor on its output

.SUBCKT RLOAD A Y VDD VSS
XNI Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPI Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R1 Y VSS 10k
.ENDS
