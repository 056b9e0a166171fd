Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan. They worked concrete
cases through it, and every case below failed on the plan as first written. The fix is in the
design, the fifth column names the testbench or run that covers it, and the last gives its
status in run C7, the CI run recorded in the README.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status in run C7
   * - 1
     - At ss, a read of row 6 after row 5 saw rwl_en reach the word-line gates before the new
       select lines, so row 5 pulsed and stole charge from the wrong bitline.
     - serious
     - The read and write enables pass through a copy of the predecode path (buffer pair, NAND2
       and line driver) and reach the row gates after the select lines.
     - trim reads row 6 after row 5 with inverse data at every corner; the march reads rows in order.
     - passes: trim and the march at every corner
   * - 2
     - Write energy came to 2.7 to 2.9 pJ with 29 sequencer flip-flops and a replica bias that ran
       all cycle, and a bench with the sequencer in d_cosim would have hidden it.
     - serious
     - DIN is latched in each column, so the sequencer has 14 flip-flops. The replica leg is off
       in the high phase of a write. The energy bench runs the sequencer as kit cells on transistors.
     - energy, row write_energy.
     - fails: 3.47 pJ at tt, listed as out of reach
   * - 3
     - The model added the decoder delay to the delay-line delay although both start together,
       and came out 26% slow.
     - serious
     - Access is clock to sense_start, plus the delay line, resolution and output. The decoder
       enters the split only.
     - model bench, row model_agreement.
     - passes in run C7: within 1.3 to 2.2% of the whole macro at the five corners
   * - 4
     - The march would take 27 to 54 minutes a corner, over its time limit.
     - serious
     - Measured at 4,100 devices, a whole-macro access costs about 30 CPU seconds at tt once the
       XSPICE truncation tolerance is restored. The march runs as two independent parts side by
       side, each from its own power-up, at every corner.
     - the README gives the CPU time of each bench from the sign-off run.
     - open: 43 to 50 CPU minutes a corner in run C7, over the 40-minute aim; CI's
       300 CPU-minutes are exceeded, and the pending list says so
   * - 5
     - In a 100 ns power-down VDDP fell by 3 mV, so retention passed with the periphery still
       powered.
     - serious
     - An NMOS on SLEEP discharges VDDP, and the bitlines are held at VSS in power-down.
     - the march and wakeup print VDDP just before the wake-up, rows retention and wakeup.
     - passes: VDDP at 0.6 to 1.4 mV before the wake-up
   * - 6
     - A single 110 um header charged 2.2 pF at up to 40 mA at ff and dragged the always-on VDD
       towards 0.6 V behind the package.
     - serious
     - A 4 um trickle device opens first, the 120 um main device one cycle later. Whole-macro
       benches feed VDD through 0.5 ohm and 1 nH.
     - wakeup prints the lowest VDD and the peak supply current.
     - VDD stays above 1.06 V; the peak current is 6.0 mA at ff, over the 3 mA budget
   * - 7
     - The wakeup bench started in power-down from an operating point with every cell metastable,
       so its read was random.
     - serious
     - The bench writes its word through the sequencer, powers down until VDDP is below 0.1 V and
       wakes up.
     - wakeup.
     - passes at every corner
   * - 8
     - DOUT had no isolation, so the output latch drew crowbar current and woke up random.
     - moderate
     - The output latch sits on VDD behind isolation gates on CLAMP, which hold DOUT low until the
       first read after wake-up.
     - the march prints the highest DOUT level in power-down.
     - passes: DOUT at most 0.2 mV in power-down
   * - 9
     - Power-down entry took several edges, so a host that stopped CLK left the header on.
     - moderate
     - Entry completes in the cycle that samples PD, with SLEEP and SLEEP_MAIN raised at its
       falling edge.
     - the sequencer testbench stops CLK after entry and checks SLEEP; the march stops CLK in
       power-down.
     - passes: no failure and no unknown output
   * - 10
     - The fast-hot leakage budget scaled the array alone and came out low.
     - moderate
     - The budget was corrected, and the stretch row is expected to stay unmet.
     - leakage at ff and 85 C.
     - printed: 1921 nA at ff and 85 C
   * - 11
     - A 2 um by 0.3 um input pair alone used most of the offset aim.
     - minor
     - Each side of the pair is four repeated devices of 1 um by 0.3 um.
     - sense_offset.
     - passes: 7.7 mV worst (fs)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status in run C7
   * - 12
     - The DIN latch was strobed by WE alone, which arrives 0.7 ns after the edge, so data that a
       host changed 0.3 ns after the edge was written instead.
     - serious
     - The latch is open only while CLK and WE are both low, so it closes at the rising edge and
       stays shut until WE has fallen.
     - write moves DIN 0.3 ns after each edge and checks the stored word; every whole-macro bench
       launches DIN 0.3 ns after the edge.
     - passes at every corner
   * - 13
     - The bitlines were still clamped to VSS at the edge that served the first read after
       wake-up, and the write drivers' PMOS pairs loaded the trickle header.
     - serious
     - The bitline hold follows SLEEP, so the bitlines precharge during the wake-up cycle, and the
       first access is served at the edge after RDY rises.
     - the march reads the walking ones after wake-up; wakeup.
     - passes at every corner (march and wakeup)
   * - 14
     - At the end of a write, precharge reached the bitlines while WWL was still high, with no
       read ratio in the cell to protect the new value.
     - serious
     - A replica write word line in the decoder, loaded like a row, holds WE and precharge off
       until it has fallen.
     - write checks the stored value after the word line has fallen; run outside CI at tt and ss
       with 20 mismatch samples each (``signoff sim ... write --samples 20``), every sample kept
       its new value.
     - passes
   * - 15
     - A reset during power-down released the word-line clamps and both headers with VDDP at 0 V.
     - serious
     - Reset puts the sequencer in the power-down state (CLAMP, SLEEP and SLEEP_MAIN high, RDY
       low), and it leaves through the normal wake-up.
     - the march pulses RST_N in power-down and reads the walking ones back; the sequencer
       testbench resets in power-down.
     - passes at tt

Review of the sense-enable change
---------------------------------

The change that starts the delay line from the decoder's enable copy, discharges its ramp through
copies of the cell's read stack and trims it with switched loads was reviewed once before it was
kept, together with the decoupling and the DIN hold delay, by a reviewer who had only the
specification and the changed plan. The reviewer worked cases with the kit's Liberty and device
models and decks of its own with representative sizes. The table gives each fault it showed and
what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 16
     - At ss a first DIN delay of two long-channel inverters (0.2 ns) left 30 ps against the
       latch closing 0.47 ns after CLK, and less at ss and -40 C, because long channels speed
       up in the cold while the clock path does not. The kit's fastest flip-flop moves its
       output 0.24 ns after the edge at the slow corner, not 0.3 ns.
     - serious
     - Six minimum short-channel inverters (about 0.24 ns at ss, flat from -40 to 85 C). The
       datasheet gives a DIN hold of 0.3 ns and says that a kit flip-flop driving DIN directly
       needs a delay cell.
     - every whole-macro bench moves DIN 0.3 ns after the edge at every corner; a scratch run
       of the whole macro at ss and sf (latch shut at 0.47 and 0.39 ns, DIN at the latch at
       0.61 and 0.56 ns); make crossings at ss and -40 C.
     - passes at every corner in run C7 (48 words read right); at ss and -40 C the crossing
       trim run read every word
   * - 17
     - With representative sizes the delay line's fixed stages after START take longer than
       the word line, so code 0 would clear 50 mV at every corner and the trim would have no
       job; the plan's 0.50 ns delay-line row contradicted its own word-line timing.
     - moderate
     - The whole-macro trim runs on the drawn column disagree with the hand sizes: without a
       fixed load SAE fired before the split at tt and ff. A fixed ramp load of 5.4 um by
       0.5 um puts code 0 just under 50 mV at ss. The budget row was corrected.
     - trim at every corner prints the split and the START-to-SAE delay of each code.
     - passes in run C7: code 0 gives 38.6 mV at ss and misses, the trimmed code is 0 or 1,
       each step is 4.3 to 6.8% of the delay across the corners
   * - 18
     - The read-access budget at ss comes to 2.10 ns against the 2.0 ns target on the
       schematic, before the header drop.
     - minor
     - None kept: the clock-to-enable path (sequencer and predecode copy, about 1.0 ns at ss)
       and the sense amplifier's output stage (about 0.6 ns) set it. The specification's
       4.0 ns limit holds with margin.
     - trim at ss, on the drawn column and with ``--schematic``.
     - open: 2.14 ns at ss in run C7 on the drawn column, 2.13 ns on the schematic (a trim run
       with ``--schematic`` recorded in commit c7afaf9), against
       the 2.0 ns target; the 4.0 ns limit is met
   * - 19
     - The write-energy budget used 45 fF of bitline where the drawn column gives about 52 fF
       (1.20 pJ, not 1.04), and left out the DIN delay (about 0.18 pJ with every bit toggling).
     - minor
     - The energy bench prints the supply energy of each block group from a metered netlist,
       and the design notes record each attempt to cut it.
     - energy at tt, row write_energy.
     - open: 3.47 pJ in run C7, listed as out of reach with its attempts

The reviewer checked and found sound the replica current against the cell's at every corner and
at the crossings, the detector's trip, the step sizes (7 to 9% of the START-to-SAE delay in the review's case; the
trim bench in run C7 measures 4.3 to 6.8% on the drawn column) and
their monotony, SAE never firing before the word line with its own sizes, the ramp precharge
within half a clock period, the falling edge of START, the trim switches, write cycles,
power-down and wake-up, and the damping of the decoupling (VDD between 0.987 and 1.083 V for a
12 mA pulse, against 0.918 to 1.206 V without decoupling). It did not check the offset, the cell
margins, the wake-up time or mismatch in the replica.
