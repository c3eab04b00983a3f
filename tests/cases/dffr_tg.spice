* rising-edge flip-flop with active-low reset: transmission-gate master and slave latches,
* NAND2 reset gates in the master's forward path and the slave's feedback path, 24 devices

.SUBCKT DFFR_TG D CLK RESET_B Q VDD VSS
* clock inverters
XNC1 cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPC1 cn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNC2 cp cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPC2 cp cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* master: input gate open while CLK is low
XNT1 D cn m1 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT1 D cp m1 VDD sg13_lv_pmos w=1.12u l=0.13u
XNM1 mb m1 mx VSS sg13_lv_nmos w=0.74u l=0.13u
XNM2 mx RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPM1 mb m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPM2 mb RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNF1 mf mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPF1 mf mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNT2 mf cp m1 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT2 mf cn m1 VDD sg13_lv_pmos w=1.12u l=0.13u
* slave: input gate open while CLK is high
XNT3 mb cp s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT3 mb cn s1 VDD sg13_lv_pmos w=1.12u l=0.13u
XNQ Q s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPQ Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNS1 sf Q sx VSS sg13_lv_nmos w=0.74u l=0.13u
XNS2 sx RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPS1 sf Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPS2 sf RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNT4 sf cn s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT4 sf cp s1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
