.subckt delay_line START TRIM0 TRIM1 TRIM2 BIAS_EN SAE VDDP VDD VSS

* bias diode, wide so the read stack sets the current
XMbias_diode1 bias bias VDDP VDD sg13_lv_pmos w=0.5u l=0.3u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMbias_diode2 bias bias VDDP VDD sg13_lv_pmos w=0.5u l=0.3u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMbias_diode3 bias bias VDDP VDD sg13_lv_pmos w=0.5u l=0.3u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMbias_diode4 bias bias VDDP VDD sg13_lv_pmos w=0.5u l=0.3u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* replica read stack, about 11 uA at tt
* cut the cell's read device and footer to 0.15u and 0.18u and split the read device into eight in series,
* which keeps the kind and length of the cell devices so the current follows the cell over corner
XMreplica_read1 bias VDDP replica1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMreplica_read2 replica1 VDDP replica2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMreplica_read3 replica2 VDDP replica3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMreplica_read4 replica3 VDDP replica4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMreplica_read5 replica4 VDDP replica5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMreplica_read6 replica5 VDDP replica6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMreplica_read7 replica6 VDDP replica7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMreplica_read8 replica7 VDDP replica8 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMreplica_foot replica8 BIAS_EN VSS VSS sg13_lv_nmos w=0.18u l=0.13u as=0.0522p ad=0.0522p ps=0.94u pd=0.94u

* bias held at VDDP while BIAS_EN is low
XMbias_off bias BIAS_EN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* start inverter, drives only the discharge device
XMstart_p start_bar START VDDP VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMstart_n start_bar START VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* starving legs, each a sixteenth of the diode
* eight fixed legs and 1, 2 and 4 legs on TRIM0 to TRIM2, a set bit turns its legs off
* leave the legs on while START is low and let the discharge device sink their current,
* because a switch in their source or drain kicks the bias or shares charge into the ramp when START rises
XMselect_base_1 leg_base_1 VSS VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_base_1 ramp bias leg_base_1 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_base_2 leg_base_2 VSS VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_base_2 ramp bias leg_base_2 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_base_3 leg_base_3 VSS VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_base_3 ramp bias leg_base_3 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_base_4 leg_base_4 VSS VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_base_4 ramp bias leg_base_4 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_base_5 leg_base_5 VSS VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_base_5 ramp bias leg_base_5 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_base_6 leg_base_6 VSS VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_base_6 ramp bias leg_base_6 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_base_7 leg_base_7 VSS VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_base_7 ramp bias leg_base_7 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_base_8 leg_base_8 VSS VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_base_8 ramp bias leg_base_8 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_trim0_1 leg_trim0_1 TRIM0 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_trim0_1 ramp bias leg_trim0_1 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_trim1_1 leg_trim1_1 TRIM1 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_trim1_1 ramp bias leg_trim1_1 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_trim1_2 leg_trim1_2 TRIM1 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_trim1_2 ramp bias leg_trim1_2 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_trim2_1 leg_trim2_1 TRIM2 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_trim2_1 ramp bias leg_trim2_1 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_trim2_2 leg_trim2_2 TRIM2 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_trim2_2 ramp bias leg_trim2_2 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_trim2_3 leg_trim2_3 TRIM2 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_trim2_3 ramp bias leg_trim2_3 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMselect_trim2_4 leg_trim2_4 TRIM2 VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstarve_trim2_4 ramp bias leg_trim2_4 VDD sg13_lv_pmos w=0.15u l=0.36u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* ramp reset and load, the load sets the delay against the starving current
XMdischarge ramp start_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMramp_load VSS ramp VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* threshold and delayed start, a minimum inverter senses the ramp and the second drives the nand
XMsense_p ramp_bar ramp VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMsense_n ramp_bar ramp VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMdelayed_p delayed ramp_bar VDDP VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdelayed_n delayed ramp_bar VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* SAE is START and its delayed copy, so it falls with START; sized to drive the 20u/10u driver
XMgate_p_start sae_bar START VDDP VDD sg13_lv_pmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMgate_p_delayed sae_bar delayed VDDP VDD sg13_lv_pmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMgate_n_start sae_bar START gate_stack VSS sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMgate_n_delayed gate_stack delayed VSS VSS sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* SAE driver for 16 sense amplifiers and the wire
XMdrive_p SAE sae_bar VDDP VDD sg13_lv_pmos w=20u l=0.13u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMdrive_n SAE sae_bar VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.58u pd=20.58u

.ends delay_line
