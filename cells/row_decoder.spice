* row decoder: 2-bit predecode, enables through a copy of the predecode path, 16 row drivers

.subckt decoder_inv A Y VDDP VDD VSS
* address buffer, drives four nand2 inputs
XMp Y A VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn Y A VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends decoder_inv

.subckt decoder_nand2 A B Y VDDP VDD VSS
XMp1 Y A VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMp2 Y B VDDP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn1 Y A x    VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn2 x B VSS  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends decoder_nand2

.subckt decoder_line A Y VDDP VDD VSS
* line driver, eight nand3 inputs of the row drivers plus wire, about 30 fF
XMp Y A VDDP VDD sg13_lv_pmos w=2.0u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn Y A VSS  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends decoder_line

.subckt decoder_enable A Y VDDP VDD VSS
* copy of the predecode path: buffer pair, nand2, line driver
* its last stage carries sixteen nand3 inputs, so the enable lands just after the select lines
X1 A  a1 VDDP VDD VSS decoder_inv
X2 a1 a2 VDDP VDD VSS decoder_inv
X3 a2 VDDP a3 VDDP VDD VSS decoder_nand2
X4 a3 Y  VDDP VDD VSS decoder_line
.ends decoder_enable

.subckt decoder_or2 A B Y VDDP VDD VSS
* column control, 16 columns and their wire, about 100 fF
XMp1 x  A VDDP VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMp2 y1 B x    VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMn1 y1 A VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn2 y1 B VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpo Y y1 VDDP VDD sg13_lv_pmos w=8.0u l=0.13u ng=4 as=1.16p ad=1.16p ps=12.6u pd=12.6u
XMno Y y1 VSS  VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 as=0.58p ad=0.58p ps=6.58u pd=6.58u
.ends decoder_or2

.subckt decoder_or3 A B C Y VDDP VDD VSS
* precharge control, WE itself for an early off in a write and the PRE_N copy for a late on
XMp1 x1 A VDDP VDD sg13_lv_pmos w=1.8u l=0.13u as=0.522p ad=0.522p ps=4.18u pd=4.18u
XMp2 x2 B x1   VDD sg13_lv_pmos w=1.8u l=0.13u as=0.522p ad=0.522p ps=4.18u pd=4.18u
XMp3 y1 C x2   VDD sg13_lv_pmos w=1.8u l=0.13u as=0.522p ad=0.522p ps=4.18u pd=4.18u
XMn1 y1 A VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn2 y1 B VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn3 y1 C VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpo Y y1 VDDP VDD sg13_lv_pmos w=8.0u l=0.13u ng=4 as=1.16p ad=1.16p ps=12.6u pd=12.6u
XMno Y y1 VSS  VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 as=0.58p ad=0.58p ps=6.58u pd=6.58u
.ends decoder_or3

.subckt row_decoder A0 A1 A2 A3 RWL_EN WWL_EN WE PRE_N CLK CLAMP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WE_COL PRE_N_COL CLK_COL RWL_EN_D VDDP VDD VSS

* address literals
Xa0n A0  a0_n VDDP VDD VSS decoder_inv
Xa0t a0_n a0_t VDDP VDD VSS decoder_inv
Xa1n A1  a1_n VDDP VDD VSS decoder_inv
Xa1t a1_n a1_t VDDP VDD VSS decoder_inv
Xa2n A2  a2_n VDDP VDD VSS decoder_inv
Xa2t a2_n a2_t VDDP VDD VSS decoder_inv
Xa3n A3  a3_n VDDP VDD VSS decoder_inv
Xa3t a3_n a3_t VDDP VDD VSS decoder_inv

* predecode, low pair
Xpa0n a0_n a1_n pa0_n VDDP VDD VSS decoder_nand2
Xpa1n a0_t a1_n pa1_n VDDP VDD VSS decoder_nand2
Xpa2n a0_n a1_t pa2_n VDDP VDD VSS decoder_nand2
Xpa3n a0_t a1_t pa3_n VDDP VDD VSS decoder_nand2
Xpa0 pa0_n pa0 VDDP VDD VSS decoder_line
Xpa1 pa1_n pa1 VDDP VDD VSS decoder_line
Xpa2 pa2_n pa2 VDDP VDD VSS decoder_line
Xpa3 pa3_n pa3 VDDP VDD VSS decoder_line

* predecode, high pair
Xpb0n a2_n a3_n pb0_n VDDP VDD VSS decoder_nand2
Xpb1n a2_t a3_n pb1_n VDDP VDD VSS decoder_nand2
Xpb2n a2_n a3_t pb2_n VDDP VDD VSS decoder_nand2
Xpb3n a2_t a3_t pb3_n VDDP VDD VSS decoder_nand2
Xpb0 pb0_n pb0 VDDP VDD VSS decoder_line
Xpb1 pb1_n pb1 VDDP VDD VSS decoder_line
Xpb2 pb2_n pb2 VDDP VDD VSS decoder_line
Xpb3 pb3_n pb3 VDDP VDD VSS decoder_line

* predecode wire: each line runs the height of the sixteen row drivers, about 66 um at the cell's
* 4.13 um row pitch, at about 0.2 fF/um
Cwire_pa0 pa0 VSS 13f
Cwire_pa1 pa1 VSS 13f
Cwire_pa2 pa2 VSS 13f
Cwire_pa3 pa3 VSS 13f
Cwire_pb0 pb0 VSS 13f
Cwire_pb1 pb1 VSS 13f
Cwire_pb2 pb2 VSS 13f
Cwire_pb3 pb3 VSS 13f

* enables through the predecode copy
Xrwl_en RWL_EN RWL_EN_D VDDP VDD VSS decoder_enable
Xwwl_en WWL_EN wwl_en_d VDDP VDD VSS decoder_enable
Xpre_n  PRE_N  pre_n_d  VDDP VDD VSS decoder_enable

* row drivers
Xrow0  pa0 pb0 RWL_EN_D wwl_en_d CLAMP RWL0  WWL0  VDDP VDD VSS wordline_driver
Xrow1  pa1 pb0 RWL_EN_D wwl_en_d CLAMP RWL1  WWL1  VDDP VDD VSS wordline_driver
Xrow2  pa2 pb0 RWL_EN_D wwl_en_d CLAMP RWL2  WWL2  VDDP VDD VSS wordline_driver
Xrow3  pa3 pb0 RWL_EN_D wwl_en_d CLAMP RWL3  WWL3  VDDP VDD VSS wordline_driver
Xrow4  pa0 pb1 RWL_EN_D wwl_en_d CLAMP RWL4  WWL4  VDDP VDD VSS wordline_driver
Xrow5  pa1 pb1 RWL_EN_D wwl_en_d CLAMP RWL5  WWL5  VDDP VDD VSS wordline_driver
Xrow6  pa2 pb1 RWL_EN_D wwl_en_d CLAMP RWL6  WWL6  VDDP VDD VSS wordline_driver
Xrow7  pa3 pb1 RWL_EN_D wwl_en_d CLAMP RWL7  WWL7  VDDP VDD VSS wordline_driver
Xrow8  pa0 pb2 RWL_EN_D wwl_en_d CLAMP RWL8  WWL8  VDDP VDD VSS wordline_driver
Xrow9  pa1 pb2 RWL_EN_D wwl_en_d CLAMP RWL9  WWL9  VDDP VDD VSS wordline_driver
Xrow10 pa2 pb2 RWL_EN_D wwl_en_d CLAMP RWL10 WWL10 VDDP VDD VSS wordline_driver
Xrow11 pa3 pb2 RWL_EN_D wwl_en_d CLAMP RWL11 WWL11 VDDP VDD VSS wordline_driver
Xrow12 pa0 pb3 RWL_EN_D wwl_en_d CLAMP RWL12 WWL12 VDDP VDD VSS wordline_driver
Xrow13 pa1 pb3 RWL_EN_D wwl_en_d CLAMP RWL13 WWL13 VDDP VDD VSS wordline_driver
Xrow14 pa2 pb3 RWL_EN_D wwl_en_d CLAMP RWL14 WWL14 VDDP VDD VSS wordline_driver
Xrow15 pa3 pb3 RWL_EN_D wwl_en_d CLAMP RWL15 WWL15 VDDP VDD VSS wordline_driver

* replica write word line, always selected, loaded like a row
* WE and precharge are held until it falls, so a written row is isolated before its bitlines move
Xrow_replica VDDP VDDP VSS wwl_en_d VSS rwl_replica wwl_replica VDDP VDD VSS wordline_driver
XMrep_load1 VSS wwl_replica VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=4 as=0.696p ad=0.696p ps=7.78u pd=7.78u
XMrep_load2 VSS wwl_replica VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=4 as=0.696p ad=0.696p ps=7.78u pd=7.78u
Cwire_replica wwl_replica VSS 10f

* column controls
* precharge off, drivers on, then the word line, so a write never pulls against the precharge and
* the bitline is low when the cell opens; the precharge returns two gates after the drivers let go
Xwe1 WE   we_n VDDP VDD VSS decoder_inv
Xwe2 we_n we_d VDDP VDD VSS decoder_inv
Xwe_col  we_d wwl_replica WE_COL VDDP VDD VSS decoder_or2
Xrep1 wwl_replica   wwl_replica_n    VDDP VDD VSS decoder_inv
Xrep2 wwl_replica_n wwl_replica_late VDDP VDD VSS decoder_inv
Xpre_col WE pre_n_d wwl_replica_late PRE_N_COL VDDP VDD VSS decoder_or3

* clock to the data latches
* kept fast, because the latches must close before DIN moves one host flip-flop delay after the edge
XMclk_in_p clk_n CLK VDDP VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMclk_in_n clk_n CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMclk_out_p CLK_COL clk_n VDDP VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.16p ad=1.16p ps=12.6u pd=12.6u
XMclk_out_n CLK_COL clk_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.58p ad=0.58p ps=6.58u pd=6.58u
.ends row_decoder
