* inverter with its PMOS bulk on VSS

.SUBCKT PBULK A Y VDD VSS
XNI Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPI Y A VDD VSS sg13_lv_pmos w=1.12u l=0.13u
.ENDS
