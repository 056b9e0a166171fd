clock to the decoder's enable copy, sequencer on transistors with the decoder
.option reltol=1e-3 abstol=1e-9 vntol=1e-4 method=gear klu
.include $ROOT/build/sequencer/sequencer_gates.spice
.include $ROOT/cells/row_decoder.spice

* macro supply through the package
.include $ROOT/build/benches/supply_ramp.sp
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 1n
Vhost vhost 0 {vdd}

* the sequencer's pins, each through 200 ohm with 0.1 ns edges, for the reads of model_access
.include $ROOT/build/benches/model_path_pins.sp
Crdy rdy 0 10f
Xload_rdy rdy_next rdy vhost 0 sg13g2_inv_1

* periphery as the macro has it
Xseq clk rst_n en we addr0 addr1 addr2 addr3 pd a0 a1 a2 a3 rwl_en wwl_en we_ctl pre_n
+ sense_start clamp sleep sleep_main rdy vdd 0 sequencer
Xdecoder a0 a1 a2 a3 rwl_en wwl_en we_ctl pre_n clk clamp
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ we_col pre_n_col clk_col rwl_en_d vddp vdd 0 row_decoder
Xdelay rwl_en_d trim0 trim1 trim2 sae vddp vdd 0 delay_line
Xheader sleep sleep_main vddp vdd 0 header
Xdecap vdd 0 decap

* the measured net, rwl_en_d, carries its real loads (the row drivers and the delay line); the
* lines into the array, which no figure of this deck passes through, carry their wire alone
.include $ROOT/build/benches/model_path_wires.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rwl_en_d)
tran 0.25n 40.5n uic
wrdata waves.data v(clk) v(rwl_en_d)
.endc
.end
