sense-enable delay line at every trim code, started by the decoder's enable copy
.include $ROOT/cells/row_decoder.spice
.option reltol=1e-3 abstol=1e-9 vntol=1e-4

.csparam supply={vdd}

Vdd vdd 0 {vdd}

* enable pulses from the sequencer's output buffer, one a code from 0 up, 5 ns apart, so that the ramp and its trim loads
* recharge fully in the 3 ns between them
Venable enable_source 0 pwl(0 0 1.00n 0 1.10n {vdd} 3.00n {vdd} 3.10n 0 6.00n 0 6.10n {vdd} 8.00n {vdd} 8.10n 0 11.00n 0 11.10n {vdd} 13.00n {vdd} 13.10n 0 16.00n 0 16.10n {vdd} 18.00n {vdd} 18.10n 0 21.00n 0 21.10n {vdd} 23.00n {vdd} 23.10n 0 26.00n 0 26.10n {vdd} 28.00n {vdd} 28.10n 0 31.00n 0 31.10n {vdd} 33.00n {vdd} 33.10n 0 36.00n 0 36.10n {vdd} 38.00n {vdd} 38.10n 0)
Renable enable_source enable_in 200
Xenable_buffer rwl_en enable_in vdd 0 sg13g2_buf_2
Xenable rwl_en rwl_en_d vdd vdd 0 decoder_enable

* precharge release as the decoder builds it, PRE_N rising with the enable, its own copy of the
* predecode path and the column control with the write inputs low, loaded by the sixteen precharge leaves
Xprecharge_buffer pre_n enable_in vdd 0 sg13g2_buf_2
Xprecharge_enable pre_n pre_n_d vdd vdd 0 decoder_enable
Xprecharge_control deselect pre_n_d deselect pre_n_col vdd vdd 0 decoder_or3

* trim code moves while the enable is low
Vtrim0 trim0_source 0 pwl(0 0 5.20n 0 5.30n {vdd} 10.20n {vdd} 10.30n 0 15.20n 0 15.30n {vdd} 20.20n {vdd} 20.30n 0 25.20n 0 25.30n {vdd} 30.20n {vdd} 30.30n 0 35.20n 0 35.30n {vdd})
Rtrim0 trim0_source trim0 200
Vtrim1 trim1_source 0 pwl(0 0 10.20n 0 10.30n {vdd} 20.20n {vdd} 20.30n 0 30.20n 0 30.30n {vdd})
Rtrim1 trim1_source trim1 200
Vtrim2 trim2_source 0 pwl(0 0 20.20n 0 20.30n {vdd})
Rtrim2 trim2_source trim2 200

* the sixteen row drivers on the enable, row 0 selected with its cells and wire
Xselect select vdd 0 sg13g2_tiehi
Xdeselect deselect vdd 0 sg13g2_tielo
Xrow0 select select rwl_en_d deselect deselect rwl0 wwl0 vdd vdd 0 wordline_driver
Xrow1 deselect deselect rwl_en_d deselect deselect rwl1 wwl1 vdd vdd 0 wordline_driver
Xrow2 deselect deselect rwl_en_d deselect deselect rwl2 wwl2 vdd vdd 0 wordline_driver
Xrow3 deselect deselect rwl_en_d deselect deselect rwl3 wwl3 vdd vdd 0 wordline_driver
Xrow4 deselect deselect rwl_en_d deselect deselect rwl4 wwl4 vdd vdd 0 wordline_driver
Xrow5 deselect deselect rwl_en_d deselect deselect rwl5 wwl5 vdd vdd 0 wordline_driver
Xrow6 deselect deselect rwl_en_d deselect deselect rwl6 wwl6 vdd vdd 0 wordline_driver
Xrow7 deselect deselect rwl_en_d deselect deselect rwl7 wwl7 vdd vdd 0 wordline_driver
Xrow8 deselect deselect rwl_en_d deselect deselect rwl8 wwl8 vdd vdd 0 wordline_driver
Xrow9 deselect deselect rwl_en_d deselect deselect rwl9 wwl9 vdd vdd 0 wordline_driver
Xrow10 deselect deselect rwl_en_d deselect deselect rwl10 wwl10 vdd vdd 0 wordline_driver
Xrow11 deselect deselect rwl_en_d deselect deselect rwl11 wwl11 vdd vdd 0 wordline_driver
Xrow12 deselect deselect rwl_en_d deselect deselect rwl12 wwl12 vdd vdd 0 wordline_driver
Xrow13 deselect deselect rwl_en_d deselect deselect rwl13 wwl13 vdd vdd 0 wordline_driver
Xrow14 deselect deselect rwl_en_d deselect deselect rwl14 wwl14 vdd vdd 0 wordline_driver
Xrow15 deselect deselect rwl_en_d deselect deselect rwl15 wwl15 vdd vdd 0 wordline_driver
Xcell0 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell1 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell2 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell3 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell4 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell5 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell6 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell7 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell8 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell9 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell10 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell11 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell12 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell13 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell14 vdd vdd wwl0 rwl0 vdd 0 bitcell
Xcell15 vdd vdd wwl0 rwl0 vdd 0 bitcell
Cwire_rwl0 rwl0 0 40f
Cwire_wwl0 wwl0 0 40f

Xdelay rwl_en_d trim0 trim1 trim2 sae vdd vdd 0 delay_line

* the column precharge on its control line, bitlines at the precharge level
Xprecharge0 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge1 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge2 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge3 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge4 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge5 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge6 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge7 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge8 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge9 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge10 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge11 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge12 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge13 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge14 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Xprecharge15 vdd vdd pre_n_col deselect vdd vdd 0 precharge
Cwire_pre_n_col pre_n_col 0 40f

* SAE into the sixteen sense amplifiers and the wire; each sees a full split, so it resolves at once
Xiso iso vdd 0 sg13g2_tielo
Xsense0 vdd 0 sae iso dout0 vdd vdd 0 sense_amp
Xsense1 vdd 0 sae iso dout1 vdd vdd 0 sense_amp
Xsense2 vdd 0 sae iso dout2 vdd vdd 0 sense_amp
Xsense3 vdd 0 sae iso dout3 vdd vdd 0 sense_amp
Xsense4 vdd 0 sae iso dout4 vdd vdd 0 sense_amp
Xsense5 vdd 0 sae iso dout5 vdd vdd 0 sense_amp
Xsense6 vdd 0 sae iso dout6 vdd vdd 0 sense_amp
Xsense7 vdd 0 sae iso dout7 vdd vdd 0 sense_amp
Xsense8 vdd 0 sae iso dout8 vdd vdd 0 sense_amp
Xsense9 vdd 0 sae iso dout9 vdd vdd 0 sense_amp
Xsense10 vdd 0 sae iso dout10 vdd vdd 0 sense_amp
Xsense11 vdd 0 sae iso dout11 vdd vdd 0 sense_amp
Xsense12 vdd 0 sae iso dout12 vdd vdd 0 sense_amp
Xsense13 vdd 0 sae iso dout13 vdd vdd 0 sense_amp
Xsense14 vdd 0 sae iso dout14 vdd vdd 0 sense_amp
Xsense15 vdd 0 sae iso dout15 vdd vdd 0 sense_amp
Cwire_sae sae 0 40f

* cells start in a checkerboard, so none sits at its metastable point
.ic v(xcell0.q)=0 v(xcell1.q)={vdd} v(xcell2.q)=0 v(xcell3.q)={vdd} v(xcell4.q)=0 v(xcell5.q)={vdd} v(xcell6.q)=0 v(xcell7.q)={vdd}
.ic v(xcell8.q)=0 v(xcell9.q)={vdd} v(xcell10.q)=0 v(xcell11.q)={vdd} v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}
.ic v(xcell0.qb)={vdd} v(xcell1.qb)=0 v(xcell2.qb)={vdd} v(xcell3.qb)=0 v(xcell4.qb)={vdd} v(xcell5.qb)=0 v(xcell6.qb)={vdd} v(xcell7.qb)=0
.ic v(xcell8.qb)={vdd} v(xcell9.qb)=0 v(xcell10.qb)={vdd} v(xcell11.qb)=0 v(xcell12.qb)={vdd} v(xcell13.qb)=0 v(xcell14.qb)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rwl_en) v(rwl_en_d) v(sae) v(rwl0) v(pre_n_col)
tran 0.25n 41n
wrdata waves.data v(rwl_en) v(rwl_en_d) v(sae) v(rwl0) v(pre_n_col)
.endc
.end
