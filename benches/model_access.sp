read access at two trim codes, whole macro with the sequencer on transistors
* looser reltol, because every figure is a logic level or a delay
* gear with KLU, as in the other whole-macro decks
.option reltol=1e-3 abstol=1e-9 vntol=1e-4 method=gear klu
.include $ROOT/build/sequencer/sequencer_gates.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/ebepacketsram.spice

* macro supply through the package, no decoupling outside the macro
.include $ROOT/build/benches/supply_ramp.sp
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 1n
Vhost vhost 0 {vdd}

* host pins, each through 200 ohm with 0.1 ns edges
* reset is asynchronous, so RST_N rises 0.5 ns after the supply ramp, ahead of the first edge,
* and the wake-up starts at once; rows 5 and 6 power up holding inverse words and are read in turn,
* at code 7, then 3, then 7
.include $ROOT/build/benches/model_access_pins.sp

* next stage on every output, 10 fF and a kit inverter
.include $ROOT/build/benches/output_loads.sp

Xsram clk rst_n en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ pd trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy
+ vdd 0 ebepacketsram

* power-up state of the array, checkerboard, from 50 mV on one storage node of every cell
.include $ROOT/build/benches/model_access_start.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(xsram.rwl_en_d) v(xsram.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* step limit of 0.1 ns, as in the march; 0.25 ns stopped this deck at ff with a fault planted
tran 0.1n 50.5n uic
wrdata waves.data v(clk) v(xsram.rwl_en_d) v(xsram.sae) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13)
+ v(dout14) v(dout15)
.endc
.end
