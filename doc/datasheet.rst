ebepacketsram datasheet
=======================

ebepacketsram is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 (sg13_lv devices) for
the packet buffer of a low-power radio baseband. It runs from 1.08 to 1.32 V and from -40 to 85 C
at a 100 MHz clock, keeps its data in power-down with the periphery switched off, and has a
sense-enable delay trimmed by three pins.

Design
------

The cell is a fully differential read-decoupled 9T. A write goes through two NMOS access devices
on WWL. A read pulls BL or BLB down through one of two NMOS read devices, gated by the storage
nodes, and a footer switched by RWL, so a read never loads a storage node and read stability
equals hold stability. One word is one row, so a row is written and read whole and no cell is
half-selected.

A sequencer of kit standard cells takes the host pins through latches that are open while CLK is
low, starts each access at the rising edge of CLK with pulses gated from the clock, and drives
the row decoder, the column controls and the power-down order. A static NAND decoder drives the
word lines, which are clamped low in power-down. Each of the sixteen columns has a PMOS precharge
and equaliser, a DIN latch with a cross-coupled write driver, a StrongARM sense amplifier and an
output latch. The sense-enable delay line starts when the decoder's enable reaches the word-line
gates, and discharges a small ramp through three copies of the cell's read stack, so its delay
follows the cell's read current. TRIM[2:0] adds binary-weighted MOS load to the ramp.

The macro contains no feedback amplifier and no self-biased block. The sense amplifier is a
clocked latch, and the replica stacks of the delay line are switched by START with their gates on
VDD, so no block holds a bias point of its own and none needs a stability or start-up check.

The array, the sequencer, the clamps, the output isolation and the header gate drivers sit on VDD.
Every other block sits on VDDP, which a two-step PMOS header (a trickle device, then the main
device) feeds from VDD. A 10 pF MIM capacitor behind a 10 ohm poly resistor decouples VDD inside
the macro. The drawn column (sixteen cells, precharge, write driver and sense amplifier) is
12.9 um by 91.1 um.

.. image:: column_layout.png
   :width: 30%

The drawn column from its Magic Tcl layout (``make layout-plot``: doc/make_layout_plot.py on the
column that ``make layout`` builds).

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
     - asynchronous reset, active low, into the power-down state; must be low while VDD comes up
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
     - sense-enable delay code, static, a higher code gives a longer delay
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operation
---------

An access is accepted at a rising edge of CLK where EN is high, PD is low and RDY was already high.
A read completes within the high phase of CLK. The falling edge ends the word-line pulse, resets
the sense amplifiers and starts the precharge, and DOUT holds the word until the next read. A
write latches DIN in the columns at the rising edge and drives the selected row while CLK is high.
EN, WE and PD are taken at the rising edge by latches that are open while CLK is low. ADDR passes
latches that are open while CLK is low and EN is high, so a new row is decoded in the low phase
before its access, and an idle cycle leaves the decoder as it was. Every input is therefore due by
about the falling edge that precedes its access (input timing below). CLK runs at up to
100 MHz (a period of at least 10 ns) with a 50% duty cycle, and every figure here is characterised
at that rate. The upper limit is set by the half-cycle input timing and by the wake-up, whose
trickle phase lasts one period: a faster clock would open the main header on a lower VDDP and
raise the inrush above the figure given under Power.

DIN reaches the column latches through a delay of about 0.24 ns at the slow corner, and the latches
close about 0.47 ns after the edge. A kit flip-flop driving DIN directly can change its output
0.24 ns after the edge at the slow corner, so a host that does this needs a delay cell on each
DIN. RST_N can be asserted at any time. It must be held low while VDD ramps up and released once
VDD is in range. A macro powered up with RST_N high can start with RDY high while the main header
and the VDDP discharge device are both on, so that it holds its bitlines below VDDP and draws
supply current until PD or RST_N is asserted. The release of RST_N is timed like the other inputs,
so it must come from a register clocked by CLK or arrive with CLK stopped.

Power-down and wake-up
----------------------

The rising edge that samples PD high clamps every word line and isolates DOUT, and the falling
edge of the same cycle switches VDDP off and discharges it. No further clock edge is needed, and
CLK may stop. The array stays on VDD and keeps its data.

The edge that samples PD low opens the trickle header (the wake-up starts here), the next edge
opens the main header and raises RDY, and the edge after that serves the first access. The first
read data therefore come two clock periods plus one read access after the wake-up starts. A reset,
in power-down or not, leaves the macro in the power-down state, and it leaves through the same
wake-up.

.. image:: wakeup_tt.png
   :width: 60%

The wake-up at tt: run C16, wakeup bench, extracted column (``make plots``).

Timing
------

Every figure below names the run that made it and its view. Run C16 is the CI run recorded in the
README. "Extracted column" means the drawn cell, precharge, write driver, sense amplifier and
word-line driver from their extracted layouts with the rest of the macro on its schematic and
estimated wire loads, and the sequencer on the kit's cells. The flow figures come from OpenSTA on
the routed sequencer (``make flow``), each corner alone with its own parasitics, a 5% derate and
0.2 ns of clock uncertainty.

.. list-table:: Input timing to the rising edge of CLK (flow: ``make flow`` on the sequencer of
   commit 633c2f2, the sequencer of run C16, whose flow gave the same slacks; DIN: run C16)
   :header-rows: 1

   * - Input
     - Setup (ns)
     - Hold (ns)
     - Source
   * - ADDR[3:0]
     - 4.95
     - 0
     - flow, slow corner (setup) and fast corner (hold); the hold slack is 0.10 ns or more
   * - WE
     - 4.75
     - 0
     - flow, as above
   * - EN
     - 5.85
     - 0
     - flow, as above; EN gates the address latches, so it must settle before the falling edge
   * - PD
     - 5.05
     - 0
     - flow, as above
   * - RST_N (release)
     - 5.90
     - 0
     - flow; the release is timed against the latches and the gated flip-flops, so it may come
       up to 4.10 ns after a rising edge
   * - DIN[15:0]
     - 9.7
     - 0.3
     - run C16, extracted column; every bench moves DIN 0.3 ns after the previous edge, so no
       shorter setup was characterised

.. list-table:: Access timing (run C16, extracted column)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - read access at the trimmed code, CLK to the last DOUT bit (ns)
     - 1.13
     - 1.79
     - 0.75
     - 1.43
     - 1.44
     - at most 4.0
   * - read access at code 3 (ns)
     - 1.17
     - 1.84
     - 0.79
     - 1.49
     - 1.48
     -
   * - write, WWL to 90% of VDD on the cell node (ns)
     - 0.23
     - 0.39
     - 0.16
     - 0.31
     - 0.29
     - at most 2.0
   * - wake-up, trickle header open to the first correct read (ns)
     - 20.6
     - 20.9
     - 20.4
     - 20.7
     - 20.8
     - at most 25

The corners are tt (1.2 V, 27 C), ss (1.08 V, 85 C, worst passives), ff (1.32 V, -40 C, best
passives), sf (1.08 V, -40 C) and fs (1.08 V, 85 C). Read access is measured with each DOUT
driving 10 fF and a kit inverter. The wake-up takes two clock periods plus one read access, less
the delay from the edge to sleep falling, so at the slow corner it is two periods plus 0.94 ns
(20.94 ns at a 10 ns period). The 25 ns limit therefore holds for clock
periods up to 12.0 ns (83 MHz and faster).

Power
-----

.. list-table:: Supply energy and current (run C16, extracted column)
   :header-rows: 1

   * - Figure
     - Value
     - Condition
     - Limit
   * - write energy, packet pattern
     - 3.39 pJ
     - tt, 100 MHz, rows 3, 12, 5 and 10 in turn, each write storing the inverse of its row
     - at most 2.5, not met
   * - write energy, one row
     - 3.18 pJ
     - tt, 100 MHz, one row written four times, every bit toggling
     - at most 2.5, not met
   * - read energy
     - 5.16 pJ
     - tt, 100 MHz, two rows read in turn, every DOUT bit toggling
     -
   * - inrush at wake-up
     - 1.42 mA (tt), 1.66 mA (ss), 1.76 mA (ff)
     - the header's own current from sleep falling to the edge that serves the first access, 100 MHz
     - at most 3 mA (header budget)
   * - supply peak of the first read after wake-up
     - 3.46 mA (tt), 2.01 mA (ss), 5.33 mA (ff)
     - pin current from the edge that serves the first access to the next edge
     -
   * - power-down current
     - 29 nA
     - tt, 27 C, VDDP settled
     - at most 300 (stretch)
   * - power-down current
     - 1771 nA
     - ff, 85 C
     - at most 2000 (stretch)

The energy bench meters each block's supply pins, so every write and read figure splits by block.
The budget is that of the write-energy work, 2.37 pJ in all.

.. list-table:: Energy by block at tt (run C16, energy bench, pJ)
   :header-rows: 1

   * - Block
     - write, packet pattern
     - write, one row
     - write budget
     - read
   * - precharge (bitline restore)
     - 1.06
     - 1.06
     - 0.82
     - 0.81
   * - decoder, word lines and column controls
     - 1.12
     - 0.98
     - 0.70
     - 0.74
   * - write drivers, data latches and DIN delay
     - 0.76
     - 0.76
     - 0.40
     - 0.59
   * - sequencer
     - 0.34
     - 0.27
     - 0.35
     - 0.31
   * - sense amplifiers and outputs
     - 0.01
     - 0.01
     -
     - 2.16
   * - delay line
     - 0.00
     - 0.00
     -
     - 0.54
   * - cells, decoupling, header
     - 0.11
     - 0.10
     - 0.10
     - 0.01
   * - total
     - 3.39
     - 3.18
     - 2.37
     - 5.16

The write energy misses the specification's 2.5 pJ. The precharge restores one full-swing bitline
in every column, and the column controls cross all sixteen columns in every write, so the present
structure cannot go much below 3.3 pJ. The design notes record each attempt and the levers left. A
read costs more than a write, because the read word line stays high for the whole high phase and
the sense amplifiers, output latches and DOUT loads switch on every bit.

Margins
-------

.. list-table:: Margins (run C16)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - read SNM, mean minus 3 sigma of 20 samples, extracted cell (mV)
     - 451
     - 423
     - 475
     - 432
     - 379
     - at least 150
   * - write margin, mean minus 3 sigma of 20 samples, extracted cell (mV)
     - 425
     - 401
     - 456
     - 350
     - 391
     - at least 150
   * - sense amplifier offset sigma, 20 samples, extracted amplifier (mV)
     - 7.3
     - 7.1
     - 7.6
     - 6.2
     - 7.7
     - at most 12.5
   * - bitline split at SAE, trimmed code, extracted column (mV)
     - 72
     - 72
     - 112
     - 71
     - 62
     - at least 50
   * - bitline split at SAE, code 3, extracted column (mV)
     - 188
     - 139
     - 273
     - 192
     - 159
     -

Read SNM comes from the butterfly curve with RWL high, WWL low and the bitlines precharged, and the
write margin from the write-mode curves. The split counts the bitline that should fall against
the other, so a read that goes the wrong way gives a negative split.

.. image:: butterfly_tt.png
   :width: 45%

.. image:: write_curves_tt.png
   :width: 45%

The butterfly and write-mode curves of the first mismatch sample at tt: run C16, cell_margins bench,
extracted cell (``make plots``).

Trim
----

TRIM[2:0] is static and may change only while the macro is idle. Each code step lengthens the
delay from the decoder's enable to SAE by 4.4 to 7.1% (27 to 31 ps at ss; trim bench, run C16,
extracted column). On the tester, take the lowest code that reads the pattern at 1.08 V, plus one. In simulation the trimmed code is the
lowest code whose split at SAE reaches 50 mV, four times the offset sigma limit.

.. list-table:: Trimmed code in simulation (run C16, extracted column)
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - trimmed code
     - 0
     - 1
     - 0
     - 0
     - 0
   * - split at code 0 (mV)
     - 72
     - 45.7
     - 112
     - 71
     - 62
   * - split at the trimmed code (mV)
     - 72
     - 72
     - 112
     - 71
     - 62

The read model (model/, ``make model``) predicts read access and the read-failure probability at
every code and corner from block simulations: the cell's read current against the word-line level,
the extracted column's bitline capacitance, the delay line's delay at each code, the word-line
waveform and the precharge release, the clock-to-enable delay, the sense amplifier's resolution and
its offset. Access is clock to the delay line's start, plus its delay, the resolution at the
predicted split and the output stage. The split is the cell current at the word line's level,
integrated from the word line's read threshold (or the precharge release, if later) to SAE, over the
bitline capacitance. A column fails with probability ``Q((split - |mean offset|) / sigma)``, and a
word with ``1 - (1 - p)^16``. The offset sigma is computed from each device group's offset
sensitivity to a threshold shift and the kit's matching coefficients, and sigma adds to it in
quadrature the amplifier's input-referred noise. The noise is an estimate, because ngspice has no
periodic noise analysis: .noise of the extracted amplifier held at its sampling-phase bias (SAE
high, inner nodes a threshold below VDDP, outputs at VDDP), integrated up to 2 GHz, the band of a
0.25 ns sampling window. In the model bench of run C16 it gives 0.21, 0.29, 0.16, 0.19 and 0.27 mV
at tt, ss, ff, sf and fs, against about 8 mV of offset. The model bench compares the predicted access with a whole-macro read
at codes 3 and 7 at every corner.

.. list-table:: Model against transistors on read access (run C16, model bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - worst access error, codes 3 and 7 (%)
     - 0.88
     - 1.11
     - 0.19
     - 0.89
     - 1.40
     - at most 15

.. list-table:: Read-failure probability of a word, from the model (parameters from the model bench
   at each corner on commit 2978a04, ``signoff sim`` of the model bench at every corner and
   ``make model-parameters``; the offset sigma and the amplifier's noise estimate add in quadrature)
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 7e-13
     - 2e-6
     - 1e-25
     - 3e-9
     - 4e-14
   * - 1
     - 1e-37
     - 2e-18
     - 2e-64
     - 4e-30
     - 1e-32
   * - 3
     - below 1e-60
     - below 1e-60
     - below 1e-60
     - below 1e-60
     - below 1e-60

Against the trim bench of run C16 (extracted column), the model's split runs 3 to 11% above the
transistors' at code 7. At code 0 it is 17% below them at ff and 29% below at sf, where its
failure probability is on the safe side, equal at ss, and 13% above them at fs, where it is
optimistic. The design notes give the comparison at every code from the model bench's own runs.

.. image:: read_failure.png
   :width: 50%

.. image:: trim.png
   :width: 90%

The read-failure probability comes from the model alone. The split and access against code are
the model's lines over the points of the trim bench in run C16, extracted column (``make plots``).
