* INV_X1 with its output tied to VDD through 1 ohm, so the output never switches

.subckt INV_TIED A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
rtie Y VDD 1
.ends INV_TIED
