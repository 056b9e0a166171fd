write and read energy at 100 MHz, every bit toggling, sequencer on transistors, metered macro
* looser reltol, because every figure is a logic level, a split of tens of mV, a delay or a charge
* over whole cycles
* gear with KLU ran every corner through, while the trapezoidal rule stopped on a time step at the
* supply node at ss and ff, and damped with xmu=0.45 in writes at tt and sf
.option reltol=1e-3 abstol=1e-9 vntol=1e-4 method=gear klu
.include $ROOT/build/sequencer/sequencer_gates.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/ebepacketsram_metered.spice

* macro supply through the package, no decoupling outside the macro
* the supply ramps up with RST_N low, so the run starts from the reset state
* the ramp is an S-curve in short pieces, because its corners cap the time step while the array
* settles
.include $ROOT/build/benches/supply_ramp.sp
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 1n
Vhost vhost 0 {vdd}

* host pins, each through 200 ohm with 0.1 ns edges
* packet pattern: row 14 written, then rows 3, 12, 5 and 10 measured, each written with the inverse
* of its power-up word, so every cell flips, DIN toggles and two to four address bits change
* one-row pattern: row 3 written six times with every bit toggling, the last four measured
* then row 4 written with the inverse of row 3 and the two read in turn four times, every DOUT bit
* toggling
* both patterns and the reads share one run, which pays for the supply ramp and the wake-up once
.include $ROOT/build/benches/energy_pins.sp

* next stage on every output, 10 fF and a kit inverter
.include $ROOT/build/benches/output_loads.sp

Xsram clk rst_n en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ pd trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy
+ vdd 0 ebepacketsram_metered

* power-up state of the array, checkerboard
* one storage node of every cell starts at 50 mV, because corner runs carry no mismatch to
* break the symmetry and all 256 cells would otherwise resolve at once
.include $ROOT/build/benches/energy_start.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xsram.xarray.xcol0.xcell3.q) v(xsram.xarray.xcol1.xcell3.q) v(xsram.xarray.xcol2.xcell3.q)
+ v(xsram.xarray.xcol3.xcell3.q) v(xsram.xarray.xcol4.xcell3.q) v(xsram.xarray.xcol5.xcell3.q)
+ v(xsram.xarray.xcol6.xcell3.q) v(xsram.xarray.xcol7.xcell3.q) v(xsram.xarray.xcol8.xcell3.q)
+ v(xsram.xarray.xcol9.xcell3.q) v(xsram.xarray.xcol10.xcell3.q) v(xsram.xarray.xcol11.xcell3.q)
+ v(xsram.xarray.xcol12.xcell3.q) v(xsram.xarray.xcol13.xcell3.q) v(xsram.xarray.xcol14.xcell3.q)
+ v(xsram.xarray.xcol15.xcell3.q) v(xsram.xarray.xcol0.xcell5.q) v(xsram.xarray.xcol1.xcell5.q)
+ v(xsram.xarray.xcol2.xcell5.q) v(xsram.xarray.xcol3.xcell5.q) v(xsram.xarray.xcol4.xcell5.q)
+ v(xsram.xarray.xcol5.xcell5.q) v(xsram.xarray.xcol6.xcell5.q) v(xsram.xarray.xcol7.xcell5.q)
+ v(xsram.xarray.xcol8.xcell5.q) v(xsram.xarray.xcol9.xcell5.q) v(xsram.xarray.xcol10.xcell5.q)
+ v(xsram.xarray.xcol11.xcell5.q) v(xsram.xarray.xcol12.xcell5.q) v(xsram.xarray.xcol13.xcell5.q)
+ v(xsram.xarray.xcol14.xcell5.q) v(xsram.xarray.xcol15.xcell5.q) v(xsram.xarray.xcol0.xcell10.q)
+ v(xsram.xarray.xcol1.xcell10.q) v(xsram.xarray.xcol2.xcell10.q) v(xsram.xarray.xcol3.xcell10.q)
+ v(xsram.xarray.xcol4.xcell10.q) v(xsram.xarray.xcol5.xcell10.q) v(xsram.xarray.xcol6.xcell10.q)
+ v(xsram.xarray.xcol7.xcell10.q) v(xsram.xarray.xcol8.xcell10.q) v(xsram.xarray.xcol9.xcell10.q)
+ v(xsram.xarray.xcol10.xcell10.q) v(xsram.xarray.xcol11.xcell10.q) v(xsram.xarray.xcol12.xcell10.q)
+ v(xsram.xarray.xcol13.xcell10.q) v(xsram.xarray.xcol14.xcell10.q) v(xsram.xarray.xcol15.xcell10.q)
+ v(xsram.xarray.xcol0.xcell12.q) v(xsram.xarray.xcol1.xcell12.q) v(xsram.xarray.xcol2.xcell12.q)
+ v(xsram.xarray.xcol3.xcell12.q) v(xsram.xarray.xcol4.xcell12.q) v(xsram.xarray.xcol5.xcell12.q)
+ v(xsram.xarray.xcol6.xcell12.q) v(xsram.xarray.xcol7.xcell12.q) v(xsram.xarray.xcol8.xcell12.q)
+ v(xsram.xarray.xcol9.xcell12.q) v(xsram.xarray.xcol10.xcell12.q) v(xsram.xarray.xcol11.xcell12.q)
+ v(xsram.xarray.xcol12.xcell12.q) v(xsram.xarray.xcol13.xcell12.q) v(xsram.xarray.xcol14.xcell12.q)
+ v(xsram.xarray.xcol15.xcell12.q) i(v.xsram.vmeter_vdd_cells) i(v.xsram.vmeter_vdd_decap)
+ i(v.xsram.vmeter_vdd_decoder) i(v.xsram.vmeter_vdd_delay) i(v.xsram.vmeter_vdd_drivers)
+ i(v.xsram.vmeter_vdd_header) i(v.xsram.vmeter_vdd_precharge) i(v.xsram.vmeter_vdd_sense)
+ i(v.xsram.vmeter_vdd_sequencer) i(v.xsram.vmeter_vddp_decoder) i(v.xsram.vmeter_vddp_delay)
+ i(v.xsram.vmeter_vddp_drivers) i(v.xsram.vmeter_vddp_precharge) i(v.xsram.vmeter_vddp_sense)
* step limit of 0.25 ns, because at the wake-up every gate on VDDP snaps from half the rising rail
* to its own at once, and in a write sixteen identical cells flip in the same step
* a 1 ns limit stopped the march at the wake-up at ss
* start from the discharged state, because the operating point with the supply at 0 V and the
* host pins already up did not converge within minutes at ss and -40 C
tran 0.25n 215.0n uic
wrdata waves.data i(vsupply) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xsram.xarray.xcol0.xcell3.q) v(xsram.xarray.xcol1.xcell3.q) v(xsram.xarray.xcol2.xcell3.q)
+ v(xsram.xarray.xcol3.xcell3.q) v(xsram.xarray.xcol4.xcell3.q) v(xsram.xarray.xcol5.xcell3.q)
+ v(xsram.xarray.xcol6.xcell3.q) v(xsram.xarray.xcol7.xcell3.q) v(xsram.xarray.xcol8.xcell3.q)
+ v(xsram.xarray.xcol9.xcell3.q) v(xsram.xarray.xcol10.xcell3.q) v(xsram.xarray.xcol11.xcell3.q)
+ v(xsram.xarray.xcol12.xcell3.q) v(xsram.xarray.xcol13.xcell3.q) v(xsram.xarray.xcol14.xcell3.q)
+ v(xsram.xarray.xcol15.xcell3.q) v(xsram.xarray.xcol0.xcell5.q) v(xsram.xarray.xcol1.xcell5.q)
+ v(xsram.xarray.xcol2.xcell5.q) v(xsram.xarray.xcol3.xcell5.q) v(xsram.xarray.xcol4.xcell5.q)
+ v(xsram.xarray.xcol5.xcell5.q) v(xsram.xarray.xcol6.xcell5.q) v(xsram.xarray.xcol7.xcell5.q)
+ v(xsram.xarray.xcol8.xcell5.q) v(xsram.xarray.xcol9.xcell5.q) v(xsram.xarray.xcol10.xcell5.q)
+ v(xsram.xarray.xcol11.xcell5.q) v(xsram.xarray.xcol12.xcell5.q) v(xsram.xarray.xcol13.xcell5.q)
+ v(xsram.xarray.xcol14.xcell5.q) v(xsram.xarray.xcol15.xcell5.q) v(xsram.xarray.xcol0.xcell10.q)
+ v(xsram.xarray.xcol1.xcell10.q) v(xsram.xarray.xcol2.xcell10.q) v(xsram.xarray.xcol3.xcell10.q)
+ v(xsram.xarray.xcol4.xcell10.q) v(xsram.xarray.xcol5.xcell10.q) v(xsram.xarray.xcol6.xcell10.q)
+ v(xsram.xarray.xcol7.xcell10.q) v(xsram.xarray.xcol8.xcell10.q) v(xsram.xarray.xcol9.xcell10.q)
+ v(xsram.xarray.xcol10.xcell10.q) v(xsram.xarray.xcol11.xcell10.q) v(xsram.xarray.xcol12.xcell10.q)
+ v(xsram.xarray.xcol13.xcell10.q) v(xsram.xarray.xcol14.xcell10.q) v(xsram.xarray.xcol15.xcell10.q)
+ v(xsram.xarray.xcol0.xcell12.q) v(xsram.xarray.xcol1.xcell12.q) v(xsram.xarray.xcol2.xcell12.q)
+ v(xsram.xarray.xcol3.xcell12.q) v(xsram.xarray.xcol4.xcell12.q) v(xsram.xarray.xcol5.xcell12.q)
+ v(xsram.xarray.xcol6.xcell12.q) v(xsram.xarray.xcol7.xcell12.q) v(xsram.xarray.xcol8.xcell12.q)
+ v(xsram.xarray.xcol9.xcell12.q) v(xsram.xarray.xcol10.xcell12.q) v(xsram.xarray.xcol11.xcell12.q)
+ v(xsram.xarray.xcol12.xcell12.q) v(xsram.xarray.xcol13.xcell12.q) v(xsram.xarray.xcol14.xcell12.q)
+ v(xsram.xarray.xcol15.xcell12.q) i(v.xsram.vmeter_vdd_cells) i(v.xsram.vmeter_vdd_decap)
+ i(v.xsram.vmeter_vdd_decoder) i(v.xsram.vmeter_vdd_delay) i(v.xsram.vmeter_vdd_drivers)
+ i(v.xsram.vmeter_vdd_header) i(v.xsram.vmeter_vdd_precharge) i(v.xsram.vmeter_vdd_sense)
+ i(v.xsram.vmeter_vdd_sequencer) i(v.xsram.vmeter_vddp_decoder) i(v.xsram.vmeter_vddp_delay)
+ i(v.xsram.vmeter_vddp_drivers) i(v.xsram.vmeter_vddp_precharge) i(v.xsram.vmeter_vddp_sense)
* CPU time of this run for the README's CPU table, the kernel's count for this ngspice process;
* ngspice's own analysis time is elapsed time, which also counts the time spent waiting for a core
shell cp /proc/${PPID}/stat ngspice.stat
.endc
.end
