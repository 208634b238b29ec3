* MUX2_X1: Y = S ? A1 : A0, two gated branches into XN = !Y and an output inverter
.SUBCKT MUX2_X1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 SN S VSS VSS sg13_lv_nmos w=0.57u l=0.13u m=1
MP0 SN S VDD VDD sg13_lv_pmos w=0.64u l=0.13u m=1
* A0 branch, on while S is low
MN1 XN A0 N1 VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN2 N1 SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP1 XN A0 N2 VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP2 N2 S VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
* A1 branch, on while S is high
MN3 XN A1 N3 VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN4 N3 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP3 XN A1 N4 VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP4 N4 SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
* output
MN5 Y XN VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP5 Y XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
.ENDS
