.subckt delay_line START TRIM0 TRIM1 TRIM2 SAE VDDP VDD VSS

* ramp precharge while START is low
XMprecharge ramp START VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* replica read stacks, three copies of the cell's read device and footer at their own sizes
* the read gates sit on VDD like a storage node holding 1, so the ramp falls as a bitline does
XMreplica_read1 ramp VDD replica_foot1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMreplica_foot1 replica_foot1 START VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMreplica_read2 ramp VDD replica_foot2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMreplica_foot2 replica_foot2 START VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMreplica_read3 ramp VDD replica_foot3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMreplica_foot3 replica_foot3 START VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* fixed ramp load, puts code 0 just short of a 50 mV split at ss
XMramp_load VSS ramp VSS VSS sg13_lv_nmos w=5.7u l=0.5u ng=2 as=0.8265p ad=0.8265p ps=6.48u pd=6.48u

* trim loads, binary-weighted unit of 2u by 0.5u behind pmos switches, a set bit adds its load
XMtrim_inv0_p trim_bar0 TRIM0 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMtrim_inv0_n trim_bar0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMtrim_switch0 ramp trim_bar0 trim_load0 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMtrim_load0 VSS trim_load0 VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtrim_inv1_p trim_bar1 TRIM1 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMtrim_inv1_n trim_bar1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMtrim_switch1 ramp trim_bar1 trim_load1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMtrim_load1 VSS trim_load1 VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMtrim_inv2_p trim_bar2 TRIM2 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMtrim_inv2_n trim_bar2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMtrim_switch2 ramp trim_bar2 trim_load2 VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMtrim_load2 VSS trim_load2 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* threshold, pmos-heavy so it trips early in the ramp's fall
XMdetect_p detect ramp VDDP VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMdetect_n detect ramp VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* SAE is START and the detected ramp, so it falls with START
XMgate_p_start sae_bar START VDDP VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgate_p_detect sae_bar detect VDDP VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgate_n_detect sae_bar detect gate_stack VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMgate_n_start gate_stack START VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* SAE driver for 16 sense amplifiers and the wire
XMdrive_p SAE sae_bar VDDP VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=2.9p ad=2.9p ps=24.6u pd=24.6u
XMdrive_n SAE sae_bar VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

.ends delay_line
