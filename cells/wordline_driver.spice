* one row of word-line drivers
.subckt wordline_driver SELA SELB RWL_EN WWL_EN CLAMP RWL WWL VDDP VDD VSS
* read word line, nand3 then inverter
* nand stack 4x the inverter nmos, so the three series devices match one
XMrn_p1 rwl_n SELA   VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMrn_p2 rwl_n SELB   VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMrn_p3 rwl_n RWL_EN VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMrn_n1 rwl_n  RWL_EN rwl_x1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMrn_n2 rwl_x1 SELB   rwl_x2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMrn_n3 rwl_x2 SELA   VSS    VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
* inverter for 16 footers and the line, about 25 fF
XMri_p RWL rwl_n VDDP VDD sg13_lv_pmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMri_n RWL rwl_n VSS  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* write word line, same structure
XMwn_p1 wwl_n SELA   VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMwn_p2 wwl_n SELB   VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMwn_p3 wwl_n WWL_EN VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMwn_n1 wwl_n  WWL_EN wwl_x1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMwn_n2 wwl_x1 SELB   wwl_x2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMwn_n3 wwl_x2 SELA   VSS    VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
* inverter for 32 access gates and the line, about 25 fF
XMwi_p WWL wwl_n VDDP VDD sg13_lv_pmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMwi_n WWL wwl_n VSS  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* clamps, gated from the always-on rail, hold both lines while VDDP is off
XMcl_r RWL CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMcl_w WWL CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends wordline_driver
