* TIEHI: HI = 1, driven by a PMOS whose gate X an NMOS holds at VSS
* No gate is on a rail. The NMOS gate B sits at the level of a diode-connected PMOS, with only leakage flowing.
.SUBCKT TIEHI HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MP0 B B VDD VDD sg13_lv_pmos w=1.94u l=0.13u m=1
MN0 X B VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP1 HI X VDD VDD sg13_lv_pmos w=1.94u l=0.13u m=1
.ENDS
