* mirror full adder: carry stage, sum stage and two output inverters, 28 devices

.SUBCKT FA_MIRROR A B CI S CO VDD VSS
XNA1 cob A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XNB1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNC1 cob CI n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XNA2 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNB2 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNA3 sb A n3 VSS sg13_lv_nmos w=0.74u l=0.13u
XNB3 n3 B n4 VSS sg13_lv_nmos w=0.74u l=0.13u
XNC3 n4 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNCO sb cob n5 VSS sg13_lv_nmos w=0.74u l=0.13u
XNA4 n5 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNB4 n5 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNC4 n5 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNS S sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XNCOUT CO cob VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPA1 cob A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XPB1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPC1 cob CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u
XPA2 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPB2 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPA3 sb A p3 VDD sg13_lv_pmos w=1.12u l=0.13u
XPB3 p3 B p4 VDD sg13_lv_pmos w=1.12u l=0.13u
XPC3 p4 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPCO sb cob p5 VDD sg13_lv_pmos w=1.12u l=0.13u
XPA4 p5 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPB4 p5 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPC4 p5 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPS S sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPCOUT CO cob VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
