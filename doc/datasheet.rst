ebepacketsram datasheet
=======================

ebepacketsram is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 (sg13_lv devices) with a
read-decoupled 9T cell, a data-retaining power-down and a trimmed sense-enable delay. It runs from
1.08 to 1.32 V and from -40 to 85 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - rising edge samples the inputs and starts an access
   * - RST_N
     - in
     - asynchronous reset, active low, into the power-down state
   * - EN
     - in
     - access enable
   * - WE
     - in
     - 1 writes DIN, 0 reads
   * - ADDR[3:0]
     - in
     - word address
   * - DIN[15:0]
     - in
     - write data, latched in the columns at the rising edge
   * - DOUT[15:0]
     - out
     - read data, held until the next read, low from power-down entry until the first read after
       wake-up
   * - PD
     - in
     - power-down request
   * - RDY
     - out
     - high while accesses are accepted
   * - TRIM[2:0]
     - in
     - sense-enable delay code, static, code 3 before trim, a higher code gives a longer delay
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operation
---------

An access is accepted at a rising edge of CLK where EN is high, PD is low and RDY was already high.
A read must complete within the high phase of CLK: the falling edge ends the word-line pulse,
resets the sense amplifiers and starts the precharge, and DOUT holds the word until the next read.
DIN must hold for 0.3 ns after the rising edge of CLK at the pins. The column data latches close
about 0.47 ns after the edge at the slow corner, and DIN reaches them through a delay of about
0.24 ns. Note that a kit flip-flop driving DIN directly can change its output 0.24 ns after the
edge at the slow corner, so a host that does this needs a delay cell on each DIN. ADDR, EN, WE and
PD are sampled by the sequencer's flip-flops and need only their hold time. RST_N can be asserted
at any time, and its release is timed like the other inputs, so it must come from a register
clocked by CLK or with CLK stopped.

The rising edge that samples PD high clamps every word line and isolates DOUT, and the falling edge
of the same cycle switches the periphery rail VDDP off and discharges it. No further clock edge is
needed. The array stays on VDD and keeps its data. The edge that samples PD low opens the trickle
header, the next edge opens the main header and raises RDY, and the edge after that serves the
first access, so the first read data come two cycles plus one read access after the wake-up
starts. The wake-up limit of 25 ns therefore holds for clock periods of up to about 11 ns (about
90 MHz and faster). A reset, in power-down or not, leaves the macro in the power-down state, and it
leaves it through the same wake-up.

The sense-enable delay starts when the decoder's enable reaches the word-line gates. Three copies
of the cell's read stack discharge a small ramp, so the delay follows the cell's read current over
process, supply and temperature, and TRIM adds load to the ramp in equal steps, about 7% of the
delay each. In simulation the trimmed code is the lowest code whose bitline split at sense enable
reaches 50 mV at that corner. On the tester it is the lowest code that reads the pattern at
1.08 V, plus one. TRIM is static and may change only while the macro is idle.

Characterisation
----------------

The figures are listed in the README with the view and the run that made each one.
