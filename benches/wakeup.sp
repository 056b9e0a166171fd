wake-up from power-down, sequencer on transistors, metered macro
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
* row 9 written, 20 ns of power-down with the clock stopped, wake-up and one read of row 9
.include $ROOT/build/benches/wakeup_pins.sp

* next stage on every output, 10 fF and a kit inverter
.include $ROOT/build/benches/output_loads.sp

* the metered macro, whose header meter gives the inrush, behaves as the product netlist
Xsram clk rst_n en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ pd trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy
+ vdd 0 ebepacketsram_metered

* power-up state of the array, checkerboard
* one storage node of every cell starts at 50 mV, because corner runs carry no mismatch to
* break the symmetry and all 256 cells would otherwise resolve at once
.include $ROOT/build/benches/wakeup_start.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(xsram.vddp) v(xsram.sleep) v(vdd) i(vsupply) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13)
+ v(dout14) v(dout15) i(v.xsram.vmeter_vdd_header)
* step limit of 0.25 ns, because at the wake-up every gate on VDDP snaps from half the rising rail
* to its own at once, and in a write sixteen identical cells flip in the same step
* a 1 ns limit stopped the march at the wake-up at ss
* start from the discharged state, because the operating point with the supply at 0 V and the
* host pins already up did not converge within minutes at ss and -40 C
tran 0.25n 125.0n uic
wrdata waves.data v(clk) v(xsram.vddp) v(xsram.sleep) v(vdd) i(vsupply) v(dout0) v(dout1) v(dout2)
+ v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15) i(v.xsram.vmeter_vdd_header)
* CPU time of this run for the README's CPU table, the kernel's count for this ngspice process;
* ngspice's own analysis time is elapsed time, which also counts the time spent waiting for a core
shell cp /proc/${PPID}/stat ngspice.stat
.endc
.end
