* inverter with an unreadable width

.SUBCKT GARBLED A Y VDD VSS
XNI Y A VSS VSS sg13_lv_nmos w=abc l=0.13u
XPI Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
