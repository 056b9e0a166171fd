.subckt sense_amp BL BLB SAE ISO DOUT VDDP VDD VSS
X0 left_inner BL tail VSS sg13_lv_nmos w=1u l=0.3u pre_layout=0
X1 tail BL left_inner VSS sg13_lv_nmos w=1u l=0.3u pre_layout=0
X2 right_inner BLB tail VSS sg13_lv_nmos w=1u l=0.3u pre_layout=0
X3 tail BLB right_inner VSS sg13_lv_nmos w=1u l=0.3u pre_layout=0
X4 tail tail tail VSS sg13_lv_nmos w=1u l=0.3u pre_layout=0
X5 left_out right_out left_inner VSS sg13_lv_nmos w=0.5u l=0.25u pre_layout=0
X6 right_inner left_out right_out VSS sg13_lv_nmos w=0.5u l=0.25u pre_layout=0
X8 VDDP left_out right_out VDD sg13_lv_pmos w=0.5u l=0.2u pre_layout=0
X9 tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
Cw0 BL BLB 0.7f
.ends sense_amp
