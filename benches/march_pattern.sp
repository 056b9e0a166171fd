march, {part}: a pattern written over its inverse and read, whole macro with the sequencer in d_cosim
* looser reltol, because every figure is a logic level, a split of tens of mV, a delay or a charge
* over whole cycles
* gear with KLU ran every corner through, while the trapezoidal rule stopped on a time step at the
* supply node at ss and ff, and damped with xmu=0.45 in writes at tt and sf
.option reltol=1e-3 abstol=1e-9 vntol=1e-4 method=gear klu
.include $ROOT/build/sequencer/sequencer_cosim_{library}.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/ebepacketsram.spice

* one deck for the checkerboard and for its inverse, each a part of the march of its own; {part}
* stands for the part, whose stimulus and power-up state make_decks.py writes

* macro supply through the package, no decoupling outside the macro
* the supply ramps up with RST_N low, so the run starts from the reset state
* the ramp is an S-curve in short pieces, because its corners cap the time step while the array
* settles
.include $ROOT/build/benches/supply_ramp.sp
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 1n
Vhost vhost 0 {vdd}

* host pins, each through 200 ohm with 0.1 ns edges
* RST_N released after the ramp, the pattern written and read
.include $ROOT/build/benches/{part}_pins.sp

* next stage on every output, 10 fF and a kit inverter
.include $ROOT/build/benches/output_loads.sp

Xsram clk rst_n en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ pd trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy
+ vdd 0 ebepacketsram

* power-up state of the array, the inverse of the pattern, so every write flips all sixteen cells
* one storage node of every cell starts at 50 mV, because corner runs carry no mismatch to
* break the symmetry and all 256 cells would otherwise resolve at once
.include $ROOT/build/benches/{part}_start.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for the whole circuit once an XSPICE device is present
* the bridges have explicit edges, so the analog part keeps the default truncation tolerance
set xtrtol=7
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* step limit of 0.1 ns, because at the wake-up every gate on VDDP snaps from half the rising rail
* to its own at once, and in a write sixteen identical cells flip in the same step
* 1 ns stopped the march at the wake-up at ss and 0.25 ns in a write of the walking ones at sf
* start from the discharged state, because the operating point with the supply at 0 V and the
* host pins already up did not converge within minutes at ss and -40 C
tran 0.1n 345.0n uic
wrdata waves.data v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
