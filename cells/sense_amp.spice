.subckt sense_amp BL BLB SAE ISO DOUT VDDP VDD VSS

* tail, with the inner load about 0.3 ns to resolve at ss
XMtail tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input pair, 4u by 0.3u a side in matched fingers
XMin_left1 left_inner BL tail VSS sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin_left2 left_inner BL tail VSS sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin_left3 left_inner BL tail VSS sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin_left4 left_inner BL tail VSS sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin_right1 right_inner BLB tail VSS sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin_right2 right_inner BLB tail VSS sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin_right3 right_inner BLB tail VSS sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin_right4 right_inner BLB tail VSS sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* inner node load, about 30 fF a side
* slow the fall of the inner nodes so the pair still integrates when the cross-coupled nmos turn on,
* because at a common mode near VDDP their mismatch would otherwise count double at the input
XMcap_left1 VSS left_inner VSS VSS sg13_lv_nmos w=1u l=0.8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMcap_left2 VSS left_inner VSS VSS sg13_lv_nmos w=1u l=0.8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMcap_left3 VSS left_inner VSS VSS sg13_lv_nmos w=1u l=0.8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMcap_right1 VSS right_inner VSS VSS sg13_lv_nmos w=1u l=0.8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMcap_right2 VSS right_inner VSS VSS sg13_lv_nmos w=1u l=0.8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMcap_right3 VSS right_inner VSS VSS sg13_lv_nmos w=1u l=0.8u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* cross-coupled nmos, 2u by 0.25u a side for their offset share
XMcross_nleft1 left_out right_out left_inner VSS sg13_lv_nmos w=0.5u l=0.25u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_nleft2 left_out right_out left_inner VSS sg13_lv_nmos w=0.5u l=0.25u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_nleft3 left_out right_out left_inner VSS sg13_lv_nmos w=0.5u l=0.25u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_nleft4 left_out right_out left_inner VSS sg13_lv_nmos w=0.5u l=0.25u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_nright1 right_out left_out right_inner VSS sg13_lv_nmos w=0.5u l=0.25u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_nright2 right_out left_out right_inner VSS sg13_lv_nmos w=0.5u l=0.25u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_nright3 right_out left_out right_inner VSS sg13_lv_nmos w=0.5u l=0.25u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_nright4 right_out left_out right_inner VSS sg13_lv_nmos w=0.5u l=0.25u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* cross-coupled pmos, small because their offset share is a tenth of the pair's
XMcross_pleft1 left_out right_out VDDP VDD sg13_lv_pmos w=0.5u l=0.2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_pleft2 left_out right_out VDDP VDD sg13_lv_pmos w=0.5u l=0.2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_pright1 right_out left_out VDDP VDD sg13_lv_pmos w=0.5u l=0.2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcross_pright2 right_out left_out VDDP VDD sg13_lv_pmos w=0.5u l=0.2u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* reset while SAE is low, inner nodes too so no charge is left from the last read
XMreset_out_left left_out SAE VDDP VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMreset_out_right right_out SAE VDDP VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMreset_inner_left left_inner SAE VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMreset_inner_right right_inner SAE VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* set and reset gates on VDD, small inputs to keep the StrongARM outputs light
* put ISO at the head of each pull-up stack, so a floating StrongARM output in power-down draws no current
XMset_iso_p set_stack ISO VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMset_in_p set left_out set_stack VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMset_in_n set left_out VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMset_iso_n set ISO VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMreset_iso_p reset_stack ISO VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMreset_in_p reset right_out reset_stack VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMreset_in_n reset right_out VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMreset_iso_n reset ISO VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* output latch, q held low by ISO
XMq_iso_p q_stack1 ISO VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMq_reset_p q_stack2 reset q_stack1 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMq_bar_p q q_bar q_stack2 VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMq_reset_n q reset VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMq_iso_n q ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMq_bar_n q q_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMq_bar_set_p q_bar_stack set VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMq_bar_q_p q_bar q q_bar_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMq_bar_set_n q_bar set VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMq_bar_q_n q_bar q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* output driver from q_bar, sized for 10 fF and a kit gate
XMdrive_p DOUT q_bar VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdrive_n DOUT q_bar VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends sense_amp
