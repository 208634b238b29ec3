* XOR2_X1: Y = A ^ B, a NOR2 into an AOI21
.SUBCKT XOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* NOR2
MN0 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MN1 X B VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP0 X A N1 VDD sg13_lv_pmos w=0.84u l=0.13u m=1
MP1 N1 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u m=1
* AOI21 of A.B and X
MN2 Y A N2 VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN3 N2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN4 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MP2 N3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP3 N3 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP4 Y X N3 VDD sg13_lv_pmos w=1.12u l=0.13u m=1
.ENDS
