* inverter whose NMOS has two fingers

.SUBCKT FINGERS A Y VDD VSS
XNI Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XPI Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
