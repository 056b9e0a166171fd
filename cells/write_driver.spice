* data latch and write driver
.subckt write_driver BL BLB DIN CLK WE VDDP VDD VSS
* latch open only while CLK and WE are both low
* it closes at the rising edge, and stays shut until WE has fallen after the write
XMopen_p1 open_x CLK VDDP  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMopen_p2 open   WE  open_x VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMopen_n1 open   CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMopen_n2 open   WE  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMopenb_p open_b open VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMopenb_n open_b open VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* input gate
XMin_n DIN open   data VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMin_p DIN open_b data VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* storage loop, feedback gate opposite to the input gate
XMfwd_p data_b data VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMfwd_n data_b data VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMbck_p keep   data_b VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMbck_n keep   data_b VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMfb_n  keep   open_b data VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMfb_p  keep   open   data VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* pull-downs, stacked with WE, each discharges 45 fF well inside the word-line pulse
XMdn_bl   BL  WE     x_bl  VSS sg13_lv_nmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdd_bl   x_bl data_b VSS  VSS sg13_lv_nmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdn_blb  BLB WE     x_blb VSS sg13_lv_nmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdd_blb  x_blb data VSS   VSS sg13_lv_nmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* cross-coupled pull-ups hold the high bitline at VDDP while the other is driven low
* kept narrow so they stay a weak keeper during reads
XMx_bl  BL  BLB VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMx_blb BLB BL  VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends write_driver
