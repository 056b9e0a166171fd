* write data hold delay, one bit
.subckt din_buffer A Y VDDP VDD VSS
* six minimum inverters, about 0.24 ns at ss, so DIN reaches the column latch after it has closed
* when the host moves DIN 0.3 ns after the edge; short channels, like the clock path to the latch,
* so the margin holds from -40 to 85 C
XMstage1_p d1 A VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstage1_n d1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMstage2_p d2 d1 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstage2_n d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMstage3_p d3 d2 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstage3_n d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMstage4_p d4 d3 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstage4_n d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMstage5_p d5 d4 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstage5_n d5 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMstage6_p Y d5 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstage6_n Y d5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends din_buffer
