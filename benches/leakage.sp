power-down supply current, sequencer on transistors, metered macro
* the figure is tens of nA, so the deck keeps the default current tolerance
* gear, because the trapezoidal rule rings by tens of uA from step to step in the block meters
.option reltol=1e-3 method=gear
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
* power-down entered through the sequencer, then held with the clock stopped
.include $ROOT/build/benches/leakage_pins.sp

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
.include $ROOT/build/benches/leakage_start.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) v(xsram.vddp) v(xsram.sleep) i(v.xsram.vmeter_vdd_cells) i(v.xsram.vmeter_vdd_decap)
+ i(v.xsram.vmeter_vdd_decoder) i(v.xsram.vmeter_vdd_delay) i(v.xsram.vmeter_vdd_drivers)
+ i(v.xsram.vmeter_vdd_header) i(v.xsram.vmeter_vdd_precharge) i(v.xsram.vmeter_vdd_sense)
+ i(v.xsram.vmeter_vdd_sequencer)
* nothing moves fast once VDDP is off, so the long settling may take 5 ns steps
* power-down is entered at 45 ns, and the run ends 1 ns after the 2 us of settling and the
* 1 us window, because its last point can land a rounding short of the stop
* start from the discharged state, because the operating point with the supply at 0 V and the
* host pins already up did not converge within minutes at ss and -40 C
tran 5n 3046.0n uic
wrdata waves.data i(vsupply) v(xsram.vddp) v(xsram.sleep) i(v.xsram.vmeter_vdd_cells)
+ i(v.xsram.vmeter_vdd_decap) i(v.xsram.vmeter_vdd_decoder)
+ i(v.xsram.vmeter_vdd_delay) i(v.xsram.vmeter_vdd_drivers)
+ i(v.xsram.vmeter_vdd_header) i(v.xsram.vmeter_vdd_precharge)
+ i(v.xsram.vmeter_vdd_sense) i(v.xsram.vmeter_vdd_sequencer)
* CPU time of this run for the README's CPU table, the kernel's count for this ngspice process;
* ngspice's own analysis time is elapsed time, which also counts the time spent waiting for a core
shell cp /proc/${PPID}/stat ngspice.stat
.endc
.end
