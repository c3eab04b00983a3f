* three inverters with their own inputs and outputs

.SUBCKT INV3 A B C X Y Z VDD VSS
XNA X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNC Z C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPC Z C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
