* eight inverters in a chain, the last of twice the width

.SUBCKT INV_CHAIN8_X2 A Y VDD VSS
XN1 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 N2 N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 N3 N2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 N4 N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN5 N5 N4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN6 N6 N5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN7 N7 N6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN8 Y N7 VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XP1 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 N2 N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP3 N3 N2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP4 N4 N3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP5 N5 N4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP6 N6 N5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP7 N7 N6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP8 Y N7 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
.ENDS
