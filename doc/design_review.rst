Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan. They worked concrete
cases through it, and every case below failed on the plan as first written. The fix is in the
design, the fifth column names the testbench or run that covers it, and the last gives its
status in the CI run named at its head: run C7 for the reviews of the plan and its first changes,
run C16, the CI run recorded in the README, for the write-energy work and the macro as landed.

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
     - trim reads row 6 after row 5 with inverse data at every corner; the march reads rows
       in order.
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
     - open in run C7: 43 to 50 CPU minutes a corner, over the 40-minute aim, and CI over its
       300 CPU-minutes; met in run C16: 31.7 to 38.2 a corner and 285.9 in all; open again in
       run C19, with the march in three parts on a machine 1.8 times slower: 56.2 to 68.2 a
       corner and 511.6 in all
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
     - open in run C7: 2.14 ns at ss on the drawn column, 2.13 ns on the schematic (a trim run
       with ``--schematic`` recorded in commit c7afaf9), against the 2.0 ns target; met in run
       C16 with the clock-gated sequencer: 1.79 ns at ss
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

Reviews of the write-energy work
--------------------------------

The work to bring write energy under the specification's 2.5 pJ was reviewed twice before any
of it was built, each time by one pass that had the specification, the plan as built with its
energy budget, the description of the work and the circuits it would change. Both are recorded in
the project's architecture review, sections "Review of the write-energy work" and "Second review
of the write-energy work", whose numbers 17 to 27 are rows 20 to 30 here.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status in run C16
   * - 20
     - A latch clock gated to write cycles, a shorter DIN delay or a smaller CLK_COL stage saves
       nothing on a bench that writes in every cycle, and each moves the write's hold margin
       (latch shut 0.47 ns after the edge at ss, DIN at the latch at 0.61 ns).
     - serious
     - None of these is a write-energy lever, and none was built: the latch clock and the DIN
       path are as they were.
     - write at every corner moves DIN 0.3 ns after the edge; whole-macro benches.
     - holds: the latch clock and DIN path are as before; the march reads 48 words at every corner
   * - 21
     - The budget's lines sat below their loads (WE_COL about 148 fF, PRE_N_COL 98 fF, CLK_COL
       62 fF, WWL 56 fF), so resizing drivers could not go below about 2.65 pJ.
     - serious
     - The budget was rebuilt net by net and a structural change was chosen and reviewed
       (rows 38 to 45) before it was built.
     - energy at tt, both patterns, with each block beside its budget.
     - open: 3.39 pJ on the packet pattern, listed as out of reach with the floor worked out
       in the design notes
   * - 22
     - Writing row 3 every time moves no predecode node, so a packet written to changing rows
       costs 0.10 to 0.22 pJ more than the bench showed.
     - serious
     - The energy bench has a second pattern that changes the row on every write, the row holds
       the larger, and the predecode lines carry a 13 fF wire estimate each.
     - energy at tt.
     - in: 3.39 pJ on the packet pattern against 3.18 pJ on one row
   * - 23
     - The wake-up bench's supply peak (5.95 mA at ff) ran to the end of the run and included
       the first read, while the inrush grows with the clock rate, because the trickle phase lasts
       one period.
     - moderate
     - The wake-up bench prints the header's own current from sleep falling to the edge that
       serves the first access, at the rated 100 MHz, the datasheet's upper clock limit, and the
       read's pin current as a figure of its own.
     - wakeup at every corner, figures inrush_ma and read_peak_ma.
     - in: inrush 1.07 to 1.76 mA over the corners, within 3 mA; first read's peak 2.0 to 5.3 mA
   * - 24
     - The kit's clock gates are dont_use in every Liberty and in the stock flow, the functional
       view drops them, and a positive-edge gate never clocks a falling-edge flip-flop whose
       enable rises after the rising edge.
     - moderate
     - Every clock gate is a kit latch and an AND gate, which the tools model.
     - logic bench and reset test on the new sequencer; flow.
     - in: every gate a sg13g2_dllrq_1 latch and an and2; logic 0 failures, 0 unknown
       outputs; flow 0 violations
   * - 25
     - The sequencer's 0.30 pJ budget was below the cost of its own flip-flops' clock pins
       (fourteen sg13g2_dfrbpq_1 clocked every cycle, about 0.48 pJ).
     - serious
     - The pulses come from clock-gate latches, the address from latches that open only when
       EN is high, and the toggle pairs are gone; the budget is about 0.45 pJ (row 41).
     - energy at tt, the sequencer's meter on both patterns; logic; flow.
     - in: sequencer 0.34 pJ on the packet pattern, 0.27 pJ on one row (0.72 and 0.59 before)
   * - 26
     - The decoder and controls budget of 0.50 pJ was out of reach: CLK_COL, PRE_N_COL and
       WE_COL keep at least 177 fF.
     - serious
     - The column controls' stages are sized to their loads and WE_COL carries one shared
       footer a column.
     - energy at tt, the decoder's meter on both patterns.
     - open: decoder and controls 1.12 pJ on the packet pattern; the shared footer and the
       resized stages were not kept (design notes)
   * - 27
     - The precharge's 1.07 pJ is the bitline's full swing (54.8 fC a bitline from 0 V to 1.2 V,
       39.3 fC of it the cells and their metal), so a 0.75 pJ budget lay below the cells' own
       charge; BL and BLB are coupled by 0.16 fF, so moving them apart gains nothing.
     - serious
     - The precharge budget follows the charge that stays on the bitline; the analysis of the
       write-energy row gives the floor.
     - energy at tt, the precharge's meter.
     - open: precharge 1.06 pJ against its 0.82 pJ budget
   * - 28
     - With the even and odd columns' periphery at opposite ends, every column control still runs
       about 206 um, so a pitch-matched periphery shortens only the word lines.
     - serious
     - The pitch-matched periphery is not counted as an energy lever; a leaf redrawn for this
       work is at most 6.84 um wide and the control wires keep their 40 fF estimate.
     - the column's sign-off; energy.
     - holds: the column and its leaves as before; the column signs off (SIGNOFF PASS)
   * - 29
     - A clock-gate enable taken from EN, WE and PD hangs the wake-up: a host may hold EN and
       WE high through it, and gated power-state flip-flops would never clear.
     - serious
     - The power-state flip-flops take no enable from EN or WE; the logic bench wakes the
       macro with EN and WE held high.
     - logic bench and reset test.
     - in: the logic bench wakes the macro with EN and WE held high and RDY rises; 0 failures
   * - 30
     - With two rows in turn, every DIN bit toggling means no cell flips, so that pattern was not
       the worst.
     - moderate
     - The second pattern writes rows 3, 12, 5 and 10 in turn, each storing the inverse of what its
       row holds, so DIN toggles, the cells flip and two to four address bits change.
     - energy at tt.
     - in: the energy bench's packet pattern

Review of the macro as landed
-----------------------------

The macro at commit 709c60b was reviewed as a whole: a clean CI run, an independent March C-
(idle cycles, DIN moving during reads, four data backgrounds) on the drawn leaves with the
sequencer in d_cosim at ss and sf, a power-down abuse sequence at tt and ff, short runs that
counted each bitline's charge, and a 16 by 16 register file of kit latches as the alternative a
user could pick. March C- and the power-down abuse read no bit wrong. The findings are these.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status in run C16
   * - 31
     - CI took 301.2 CPU-minutes in the review's run against runs of 358 to 432 on the same
       figures, and eight full CI runs had been made to record figures that had not changed.
     - moderate
     - One CI run at the end of a change records its figures; no run is repeated to re-record.
     - the README's CPU table from run C16.
     - in: the README's CPU table from run C16 (285.9 CPU-minutes, 40 minutes)
   * - 32
     - Write energy 3.47 pJ against 2.5 pJ, with the precharge at 1.07, the decoder and
       controls at 0.94, the drivers with latches and DIN delay at 0.75 and the sequencer at
       0.59 pJ.
     - serious
     - The structure of rows 38 to 45.
     - energy at tt, both patterns.
     - open: 3.39 pJ; precharge 1.06, decoder 1.12, drivers 0.76, sequencer 0.34 pJ
   * - 33
     - CLK_COL toggles in every cycle into sixteen latches through an 8 um / 4 um inverter,
       WE_COL carries sixteen columns of 4 um of stacked gate, PRE_N passes a four-stage copy of
       the predecode path, the replica word line carries two 4.8 um loads, and each DIN bit
       passes six inverters.
     - moderate
     - WE_COL carries one shared footer a column. CLK_COL, the DIN delay and the PRE_N copy stay,
       because the write's hold margin and the precharge order rest on them (rows 20, 39, 40).
     - energy; write; trim.
     - partly: the shared footer was built and not kept; CLK_COL, the DIN delay and the PRE_N
       copy stay
   * - 34
     - The array is 206 um wide where sixteen cells need 55 um (write driver 9.69 um, sense
       amplifier 9.80 um), so the column array alone (18,750 um2) is larger than a register file of
       kit latches (11,609 um2 of cells).
     - moderate
     - A leaf redrawn from now on is at most two cell pitches (6.84 um) wide. The README gives
       the macro's area beside the register file's.
     - the column's sign-off; the README's area table.
     - open: the column pitch is still 12.88 um; the README gives the area beside the
       register file's
   * - 35
     - Read energy is 5.57 pJ, 2.7 times the register file's, and the sense amplifiers and outputs
       take 2.17 pJ of it: each amplifier's inner nodes carry six 1 um by 0.8 um loads.
     - moderate
     - Not changed: the inner loads hold the offset row (design notes, "Sense amplifier
       offset"). Read energy is printed beside write energy and did not grow.
     - energy at tt, read_pj with its breakdown.
     - holds: read 5.16 pJ against 5.60 pJ before the work; sense amplifiers and outputs 2.16 pJ
   * - 36
     - The wake-up bench printed a supply peak of 5.95 mA at ff and 3.67 mA at tt against the
       header's 3 mA inrush budget, and no pending row said so.
     - moderate
     - As row 23; an inrush above the budget stands on the pending list with its figure.
     - wakeup at every corner.
     - in: as row 23, no pending row needed
   * - 37
     - Nothing stated that the macro has no feedback amplifier and no self-biased block, which is
       why no stability or start-up row exists; and the read-failure probability used the offset
       sigma alone.
     - minor
     - The README and datasheet state it (the replica stacks are gated by START and biased from
       VDD). The failure probability adds the amplifier's input-referred noise, an estimate from
       .noise at its sampling-phase bias integrated over a 0.25 ns window (0.16 to 0.29 mV).
     - the model bench prints noise_uv at every corner; the model's tests.
     - in: both statements made; noise 0.16 to 0.29 mV at the five corners in the model bench

Review of the write-energy structure
------------------------------------

The structure chosen for the write-energy work (clock-gated sequencer pulses and address latches,
a per-column data gate on WE, two DIN inverters with an earlier-closing latch, resized column
controls) was reviewed before it was built by one pass that had only the specification and the
changed plan, with the kit's Liberty and small decks of its own. Its findings changed the
structure before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status in run C16
   * - 38
     - The plan's own block budgets add to 2.55 pJ, and a recount from Liberty and device charges
       gives about 3.2 pJ: the precharge stays near 1.05 pJ, the data gate saves 0.07 pJ net,
       the sequencer needs about 0.45 pJ and the decoder about 0.9 pJ.
     - serious
     - The write-energy row stays on the pending list with its best figure and this analysis.
       The levers that remain large are a limited bitline swing in the write (about 0.3 pJ at
       70% swing) and the sense inputs off the bitline (about 0.07 pJ net).
     - energy at tt, both patterns, each block beside its budget.
     - open: 3.39 pJ; the floor and the levers left are in the design notes
   * - 39
     - A latch opened from CLK_COL alone reopens at the falling edge while the word line is still
       high, and the next word's pull-down drops the bitline by about 0.4 V in a 0.1 ns overlap.
     - serious
     - The latch keeps its WE term and stays shut until WE_COL has fallen.
     - write; the march at every corner.
     - holds: the latch keeps its WE term; the march reads 48 words at every corner
   * - 40
     - Two DIN inverters leave about 0.07 ns of hold margin at ss and 0.12 ns at sf, and less
       than none if the latch keeps its WE term.
     - serious
     - The six-inverter DIN delay stays.
     - whole-macro benches move DIN 0.3 ns after the edge at every corner.
     - holds: six inverters; whole-macro benches at every corner write every word
   * - 41
     - The sequencer's 0.35 pJ budget is out of reach: address latches, pulse latches, the
       power-state gates and the clock wire come to 0.41 to 0.47 pJ.
     - moderate
     - Budgeted at about 0.45 pJ; the address latches open only when EN is high.
     - energy, the sequencer's meter.
     - in: 0.34 pJ on the packet pattern, within the 0.35 pJ budget
   * - 42
     - A per-column data gate (a local inverter and two NOR2) switches 11.4 fJ a column in a write,
       more than the WE_COL gate load it removes.
     - moderate
     - One shared WE footer a column in place of two stacked WE devices, with the data devices
       driven by the latch; it halves WE_COL's gate load with no switching logic.
     - energy; write; the column's LVS.
     - not kept: one footer wrote 47 to 64% slower, and sizes that restored the write cost
       more than the two stacks
   * - 43
     - With a data gate between WE_COL and the pull-downs, the precharge could turn on at the end
       of a write while a pull-down is still on.
     - moderate
     - No data gate was built, so the pull-downs follow WE_COL directly and the precharge returns
       two gates after them, as before.
     - write; energy.
     - holds: no data gate was built
   * - 44
     - A pulse latch without reset gives an unknown PRE_N while the clock is high after reset, and
       during reset with EN and WE held high the pulses would fire into row 0.
     - minor
     - Every latch has a reset, and accept holds no pulse during reset.
     - reset test; logic bench.
     - in: eight sg13g2_dllrq_1 latches with reset; the reset test reads no unknown output
   * - 45
     - A falling-edge clock gate built like the rising-edge one updates each power-state follower
       a cycle late, so RDY would rise 10 ns later.
     - minor
     - A falling-edge gate uses a latch transparent while CLK is high, or the followers stay
       ungated.
     - logic bench, wake-up cycles; wakeup.
     - in: the followers take the falling edge of the same gated clock, which the gate passes
       in the cycle that moves them; wake-up 20.4 to 20.9 ns

The review checked and found sound the rising-edge pulse gating (glitch-free, the latch holding
through the high phase), the address against the enable at the falling edge (the enable leads
by about 0.17 ns at ss and 0.08 ns at ff after the enable copy's extra load), the address settling
about 1 ns into the low phase, power-down entry and wake-up with EN and WE held high, and the
precharge turning off before the pull-downs at the start of a write.

Power-up without reset
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 46
     - A power-up with RST_N high can leave RDY high with the main header and the VDDP discharge
       device both on.
     - moderate
     - The datasheet requires RST_N low while VDD comes up.
     - every bench ramps VDD with RST_N low.
     - in: datasheet
