* two inverters of ideal voltage-controlled switches on one input, each flipping at VDD/2 of the typical corner

.model switch sw vt=0.6 vh=0 ron=10k roff=1e12

.subckt SWINV2 A Y Z VDD VSS
spully Y VDD VDD A switch
spushy Y VSS A VSS switch
spullz Z VDD VDD A switch
spushz Z VSS A VSS switch
.ends SWINV2
