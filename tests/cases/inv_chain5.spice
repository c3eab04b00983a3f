* five inverters in a chain

.SUBCKT INV_CHAIN5 A Y VDD VSS
XN1 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 N2 N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 N3 N2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 N4 N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN5 Y N4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 N2 N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP3 N3 N2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP4 N4 N3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP5 Y N4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
