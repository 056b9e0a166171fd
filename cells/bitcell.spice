* 9T read-decoupled cell
.subckt bitcell BL BLB WWL RWL VDD VSS
* storage pair, pull-down twice the pull-up for hold margin
XMpu_q  Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpu_qb QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* write access, sized for writing alone against the weak pull-up
XMwa_q  BL  WWL Q  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMwa_qb BLB WWL QB VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* read stack, the storage nodes only see gates
XMrd_bl  BL  QB F VSS sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrd_blb BLB Q  F VSS sg13_lv_nmos w=0.50u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMfoot   F  RWL VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends bitcell
