* DFFR_X1: rising-edge D flip-flop, RN an active-low asynchronous reset (Q = 0)
.SUBCKT DFFR_X1 D CLK RN Q QN VDD VSS
*.PININFO D:I CLK:I RN:I Q:O QN:O VDD:B VSS:B
* clock inverters
MN0 CN CLK VSS VSS sg13_lv_nmos w=1.18u l=0.13u m=1
MP0 CN CLK VDD VDD sg13_lv_pmos w=1.18u l=0.13u m=1
MN1 CP CN VSS VSS sg13_lv_nmos w=1.18u l=0.13u m=1
MP1 CP CN VDD VDD sg13_lv_pmos w=1.18u l=0.13u m=1
* input gate, open while CLK is low
MN2 D CN M VSS sg13_lv_nmos w=0.57u l=0.13u m=1
MP2 D CP M VDD sg13_lv_pmos w=0.42u l=0.13u m=1
* master: MB = !(M & RN), fed back to M while CLK is high
MN3 MB M N1 VSS sg13_lv_nmos w=0.76u l=0.13u m=1
MN4 N1 RN VSS VSS sg13_lv_nmos w=0.76u l=0.13u m=1
MP3 MB M VDD VDD sg13_lv_pmos w=0.76u l=0.13u m=1
MP4 MB RN VDD VDD sg13_lv_pmos w=0.76u l=0.13u m=1
MN5 M CP N2 VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MN6 N2 MB VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=1
MP5 M CN N3 VDD sg13_lv_pmos w=0.42u l=0.13u m=1
MP6 N3 MB VDD VDD sg13_lv_pmos w=0.42u l=0.13u m=1
* slave gate, open while CLK is high
MN7 MB CP S VSS sg13_lv_nmos w=1.30u l=0.13u m=1
MP7 MB CN S VDD sg13_lv_pmos w=1.18u l=0.13u m=1
* slave: T = !S, S = !(T & RN) fed back while CLK is low
MN8 T S VSS VSS sg13_lv_nmos w=1.18u l=0.13u m=1
MP8 T S VDD VDD sg13_lv_pmos w=1.18u l=0.13u m=1
MN9 S CN N4 VSS sg13_lv_nmos w=0.30u l=0.13u m=1
MN10 N4 T N5 VSS sg13_lv_nmos w=0.30u l=0.13u m=1
MN11 N5 RN VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
MP9 S CP N6 VDD sg13_lv_pmos w=0.60u l=0.13u m=1
MP10 N6 T VDD VDD sg13_lv_pmos w=0.60u l=0.13u m=1
MP11 N6 RN VDD VDD sg13_lv_pmos w=0.60u l=0.13u m=1
* outputs
MN12 Q S VSS VSS sg13_lv_nmos w=0.64u l=0.13u m=1
MP12 Q S VDD VDD sg13_lv_pmos w=1.18u l=0.13u m=1
MN13 QN T VSS VSS sg13_lv_nmos w=1.50u l=0.13u m=1
MP13 QN T VDD VDD sg13_lv_pmos w=1.94u l=0.13u m=1
.ENDS
