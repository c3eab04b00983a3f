* two-input nor

.SUBCKT NOR2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPB Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
