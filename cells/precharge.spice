* bitline precharge, equaliser and power-down hold
.subckt precharge BL BLB PRE_N HOLD VDDP VDD VSS
* precharge pair, restores a fully written bitline within 2 ns at ss
XMpre_bl  BL  PRE_N VDDP VDD sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMpre_blb BLB PRE_N VDDP VDD sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* equaliser, half width, only removes the residual split
XMeq      BL  PRE_N BLB  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bitline hold in power-down
* gated by sleep, not clamp, so the bitlines are free and precharging during the wake-up cycle
XMhold_bl  BL  HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMhold_blb BLB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends precharge
