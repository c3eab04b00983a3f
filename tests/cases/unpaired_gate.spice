* nand2 with an enable NMOS that has no PMOS

.SUBCKT UNPAIRED A B EN Y VDD VSS
XNA Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XNE n2 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
