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

* pull-downs into one WE footer, only one side conducts in a write
* data devices 1u, so each bitline carries half the drain junction of the old 2u WE device
XMdd_bl  BL  data_b foot VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdd_blb BLB data   foot VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* footer 1u, a quarter of the WE_COL gate of the old stacks
* the foot node is recharged from a bitline after every write, so a wider footer costs precharge
* energy. A 2u footer wrote faster but saved less in a scratch energy run (3.45 against 3.43 pJ)
XMfoot   foot WE     VSS  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* cross-coupled pull-ups hold the high bitline at VDDP while the other is driven low
* kept narrow so they stay a weak keeper during reads
XMx_bl  BL  BLB VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMx_blb BLB BL  VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends write_driver
