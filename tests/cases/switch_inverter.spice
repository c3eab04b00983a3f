* inverter of two ideal voltage-controlled switches that flip at VDD/2 of the typical corner

.model switch sw vt=0.6 vh=0 ron=10k roff=1e12

.subckt SWINV A Y VDD VSS
spull Y VDD VDD A switch
spush Y VSS A VSS switch
.ends SWINV
