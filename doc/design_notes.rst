Design notes
============

Each entry is a failure met while the macro was built, with its cause and the fix that was kept.
Unless another run is named, a figure here comes from one ``signoff sim`` run of the block's own
bench or of a scratch deck at tt on the schematic, made while the block was designed.

Circuits
--------

Device lines outside sign-off
   A deck run straight in ngspice stopped with "could not find a valid modelname" on every MOS line.
   The kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are subcircuits, so a line starting with ``M`` names no
   model. Every device line in cells/ is written as an ``XM`` instance, which both ngspice and the
   sign-off tool read.

Sense amplifier offset
   The first sizes gave about 15 mV of offset sigma on 8 samples. Near a VDDP common mode the
   inner nodes collapse, so the input pair leaves saturation before the latch takes over and the
   cross-coupled NMOS mismatch counts double at the input. About 30 fF of MOS load on each inner
   node (three 1u/0.8u devices) cut that factor from 2.0 to 0.84. The cross-coupled NMOS became four
   0.5u/0.25u devices a side and the input pair four 1u/0.3u devices a side.

Sense amplifier output path
   DOUT came 0.37 ns after the decision at tt through an inverter pair on the latch node. DOUT is
   now one inverter on the complementary node, with a wider ISO PMOS and latch stack.

Trim code 0 at every corner
   The first delay line started with the sequencer's sense enable and starved a ramp from a
   mirrored replica current of about 11 uA, so its replica covered the decoder and the word line as
   well as the bitline. At ss codes 0 to 7 gave splits of 871 to 1060 mV and the search took code 0
   everywhere, with SAE more than a nanosecond after the split was ready. The line now starts from
   the decoder's enable copy, where the word-line gates see it, and three copies of the cell's read
   stack discharge a small ramp, so only the bitline's own development is left to the replica. Its
   earlier bias kick and diode problems went with the mirror.

SAE ahead of the split on the drawn column
   With the extracted bitlines (about 18 fF of wiring each) and a word line loaded by the wiring
   across sixteen drawn columns, the new line fired before the bitlines had moved: code 0 gave a
   split of -10 mV at tt and ff in whole-macro trim runs. A fixed ramp load of 5.4 um by 0.5 um put
   code 0 at 43 mV at ss and code 3 at 159 mV or more at every corner. A first 7 um load overshot to
   91 mV at ss, because the switched trim loads count for less than a load on the ramp itself.

Split after trim with the clock-gated sequencer
   With the clock-gated sequencer the split at the trimmed code fell at four corners and rose at
   one (trim bench on commit 6673706: 64.6, 64.6, 102.4, 62.0 and 53.5 mV at tt, ss, ff, sf and fs,
   against 67, 61, 111, 65 and 56 mV in run C7), so the margins over 50 mV were no longer those
   of the design as landed. The cause was not isolated; the pulses now rise one AND gate after CLK,
   and the predecoder has settled before the edge. The fixed ramp load went from 5.4 um to 5.7 um
   wide, which gave 72.5, 71.7, 112.0, 71.1 and 62.0 mV, with code 0 still at 45.7 mV at ss and
   code 3 at 139 mV or more everywhere, and read access at ss 1.79 ns. Loads of 5.5 and 5.6 um
   left ff at 106.8 and 110.3 mV.

Write data latched a cycle early at ss
   In whole-macro runs at ss every write stored the next cycle's word. CLK_COL reached the column
   310 ps after CLK through a minimum inverter and a 2 um line driver into about 70 fF, and the
   latch's NOR and inverter took another 340 ps, so DIN, moved by the host 0.3 ns after the edge,
   was still let in. The clock to the latches now comes through a 2 um and an 8 um inverter (latch
   shut 0.47 ns after CLK at ss), and every DIN passes six minimum inverters first (about 0.24 ns at
   ss). Long-channel inverters were tried first and dropped, because they speed up in the cold
   while the clock path does not.

Sense amplifier offset from its layout
   The first drawn sense amplifier read -39 mV of offset at tt with no mismatch, against +5 mV for
   its schematic on the same extracted bitlines. SAE coupled 0.94 fF to BL but 0.06 fF to BLB, and
   right_out carried 1.5 fF more wiring than left_out; the offset moves about 35 mV for each fF on
   a bitline and about 100 mV for each fF on an output. The core was redrawn as two mirror halves
   with a cross-quad input pair and balanced crossings, and lands within 0.75 mV of the schematic
   at every corner. Smaller slips on the way were one-sided Metal2 area pads over left_inner
   (about 2 mV), an SAE contact under the left latch gate (1.5 mV) and an output crossing over one
   inner strap (0.75 mV).

Icarus reset at time zero
   With RST_N low from the first instant, no flip-flop saw a reset edge and every sequencer output
   stayed unknown. The testbench now drives RST_N high and then low. The d_cosim shim starts every
   input at 0, which gives the same edge, so the march always starts from the reset state.

Mapping the reset-to-one flip-flops
   The kit's only flip-flop with an asynchronous set is a scan flip-flop marked dont_use. Yosys maps
   the reset-to-one registers onto ``sg13g2_dfrbpq_1`` with inverters instead, and ``opt_merge
   -share_all`` removes the duplicate clock inverters that abc leaves on the falling-edge flip-flops.

Kit Verilog models in Icarus
   The kit's cell models stop Icarus with "ifnone with an edge-sensitive path is not supported". The
   mapped netlist is checked with each cell replaced by its Liberty function, written by Yosys.

Power straps in the stock flow
   With the core sized from a 30% utilization the platform's power grid stopped with PDN-0185,
   because the core was 52.9 um wide and the TopMetal2 straps need 53.6 um. The sequencer now has a
   fixed 100 um die with a 65 um core.

Stock flow in an empty environment
   Run C6, CI on a clean clone with an empty HOME, failed the flow bench: the stock flow's
   scripts/defaults.py imports yaml, which CI's virtual environment lacked, so no default was set
   and synth.sh stopped on "YOSYS_FLAGS: unbound variable". It had passed in a shell whose Python
   had yaml. CI now installs pyyaml, and ``make -f flow/flow.mk flow`` passes under ``env -i``
   with an empty HOME (runs C7 to C9).

Control budget at the slow corner
   With every control due 1.0 ns after the edge that launches it, the routed sequencer missed setup
   by 0.077 ns at the slow corner. The worst path was BIAS_EN from the falling-edge write flip-flop
   (clock inverter, clock to output, XOR, NOR and the port buffer, 0.81 ns) against 0.8 ns left
   after the 0.2 ns clock uncertainty. The budget is now 1.5 ns, which still keeps the read access
   inside 4.0 ns with the rest of the read path at its budgeted 1.55 ns. The slack is then 0.45 ns.

A failing testbench gave no figure
   The sequencer testbench first ended with ``$fatal`` on a miss, so sign-off read the planted
   fault as a bench that gave no value, which is no catch. The testbench now ends normally and
   prints its counts, and only ``make sequencer-test`` turns a count above zero into an error.

Sequencer latches mapped without their reset
   The clock-gated sequencer first came out of synthesis with seven ``sg13g2_dlhq_1`` latches, which
   have no reset, and the reset folded into their enable and data through AND gates, so RST_N sat
   in the clock path of every gate. read_slang turns a latch with an asynchronous reset into a plain
   latch behind a multiplexer, which dfflibmap cannot place on ``sg13g2_dllrq_1``. The sequencer and
   the stock flow now read the RTL with Yosys's own SystemVerilog frontend, which keeps the reset
   on the latch, and the synthesis script fails if any latch without reset or any generic cell is
   left.

Pulses two gates after the clock
   With one latch for the access and one for WE, abc built RWL_EN and WE as gates on PRE_N, so those
   two pulses fell two gates after CLK and the address latches, which open one latch delay after
   the falling edge, lost one gate of their margin. Each pulse now has a latch of its own (access,
   read and write), and each is one AND of CLK with its latch.

Flow metrics report on the gated address clock
   The stock flow spent more than seven CPU minutes in the metrics report after global routing and
   did not finish. EN gates the address latches' clock, and ``report_checks -from`` on such an input
   never ends. The flow sets SKIP_REPORT_METRICS, and the figures come from the flow's own timing
   script as before.

Benches
-------

Supply level in ngspice control blocks
   ``{vdd}`` is not expanded inside ``.control``, so every threshold built from it was undefined and
   the write bench measured nothing. Decks take the level through ``.csparam supply={vdd}``.

XSPICE truncation tolerance
   A four-access march took 6.9 CPU minutes at tt and the full march was heading for two hours a
   corner. ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present,
   which is what the d_cosim sequencer brings. The march decks set ``xtrtol=7`` in their control
   block, which halved the run time and read the same words.

March length
   A whole-macro access costs about 15 CPU seconds at tt even with the solver options below. The
   earlier six parts repeated the reset and the wake-up in each and took 156 cycles; two parts,
   checkerboard and then its inverse (685 ns) and walking ones over power-down (415 ns), took 109.
   The march is now three parts that each start from their own reset, still 109 cycles: the
   checkerboard written over its inverse and read (345 ns), the inverse written over the
   checkerboard and read (345 ns), and the walking ones over power-down (415 ns). The two pattern
   parts release RST_N 0.5 ns after the supply ramp, as the model's decks do, in place of two
   reset cycles, so the third part costs no cycles, and each pattern now flips every cell.

CI over its CPU budget
   Run C7 took 378.2 CPU minutes against CI's 300, 230 of them in the march (43 to 50 a corner),
   and runs C8, C9 and C10, with the same figures, 404.1, 378.6 and 422.3 (55.4 in the march at
   ff in C10).
   The solver options, the damped package ring and the two-part march above brought it down from
   about two hours a corner, and the 0.25 ns step limit tried above saved nothing. At tt the
   checkerboard part takes 13,244 steps, four fifths of them shorter than the 0.1 ns limit, set by
   the edges of each 10 ns cycle, so what is left is the cost of 4,100 devices on transistors at
   the rated clock. No fix is kept; the budget stands unmet on the pending list.
   Run C11, on commit 604db7d with the same figures, took 432.3 CPU minutes, 270.9 of them in the
   march (58.7 at ff), run C12 on commit 158758f 390.6, 241.6 of them in the march (52.1 at ff),
   and run C13 on commit ac124cd 358.1, 219.3 of them in the march (47.5 at ff).
   Run C16, on commit c8612a3 with the clock-gated sequencer, took 285.9 CPU minutes in 40 minutes,
   172.0 of them in the march (38.1 at ff), inside the budget by less than the spread between
   identical runs. Run C19, on commit 354fad9 with the same circuits and the march in three parts,
   took 511.6 CPU minutes in 71 minutes, 307.4 of them in the march (68.2 at ff): every bench took
   about 1.8 times its CPU time in run C16, on a slower machine (March against sign-off's
   time-out, below).

Levers measured on a slice of the march
   Scratch runs of the first 130 ns of the checkerboard part at tt (supply ramp, reset, wake-up and
   the first writes), from the run folder of run C11 (commit 604db7d), with ngspice's
   ``rusage all``: 2,324 accepted and 594 rejected time points, 8,512 Newton iterations (2.9 a
   time point), 90% of the analysis in device load, 34 ms an iteration, so the cost is the PSP
   evaluations of about 4,100 devices.
   Sparse 1.3 in place of KLU took 20% more. Run alone the slice took 289 CPU seconds, and 328 to
   349 with eight copies side by side on the eight cores, 16% more on average from the shared
   machine alone.
   The gate-level sequencer in place of the d_cosim one took 391 seconds against 328 for the
   d_cosim slice run beside it, a fifth more at least, since it started some minutes before the
   others (the march keeps d_cosim).
   Run side by side, five at a time, against 328 seconds for the netlist as built: the sense
   amplifiers with their parallel fingers and dummies merged into one device a group (56 devices
   to 34) took 306 seconds (6.6% less), a two-inverter DIN delay in place of six inverters 317
   (3.5% less), and both 299 (8.8% less), with the same iteration counts within 1%. These are the
   two element-count levers that a redrawn sense amplifier and a shorter hold delay could give;
   over the whole-macro benches together they come to about 35 of the 132 CPU minutes that run
   C11 is over, so neither was built: each changes the drawn leaf or the write's hold margin, and
   every figure that the documents give.

ngspice's analysis time is elapsed time
   The CPU table read each deck's "Total analysis time" as its CPU time. In run C11 the
   checkerboard part of the march at ff gave 3,024 seconds of analysis time against 2,206 CPU
   seconds that the march bench took from the kernel for the same process, and an ngspice run held
   stopped for 8 seconds counted them in its analysis time, so the figure is elapsed time and
   counts the time a run waits for a core; the table's sum (437.5 minutes) came out above the
   432.3 CPU minutes that CI measured. Each deck run by sign-off now copies the /proc stat line of
   its ngspice process into ngspice.stat at its end, and scripts/cpu_table.py takes user plus
   system time from it, with tests on a known line and on garbled ones. In run C12 the table's
   rows add up to 362.4 of CI's 390.6 CPU minutes, and the trim bench takes 40.5 of them, where
   its analysis time had shown 75.9 minutes in run C11.

A failed sample read as a correct word
   With the transient aborted by "timestep too small", every DOUT sample failed to measure, and a
   word check that cleared a flag on a wrong bit left it set, so the words still counted as read.
   The figures of the whole-macro decks are now taken in Python from the waves that the deck
   writes, and a missing vector, a time outside the run or a garbled file stops the bench.

Start of the whole macro at sf
   The march and the wakeup deck stopped with "timestep too small" about 1 ns after t=0 at sf. The
   operating point had VDDP and all 32 bitlines at VDD, because the d_cosim outputs take their reset
   values only after t=0, and reset then discharged them all at once. With the supply ramped from
   0 V and RST_N low, all 256 cells rose balanced at their metastable point, since corner runs carry
   no mismatch, and resolved together 2 ns later with the same stop. The supply now ramps as an
   S-curve in 20 pieces over 4 ns, whose corners keep the time step short while the array settles,
   and a 50 mV charge on one storage node of every cell sets its power-up state.

Integration method of the whole macro
   The trapezoidal rule cut the march's CPU time by a fifth against gear in short runs, but stopped
   with "trouble with node supply_l", between the package resistance and inductance, at ss and ff
   in trim runs, with and without the 0.5 pF pin capacitance that had been put there. Damped with
   ``xmu=0.45`` it got past that node and then stopped in write cycles of the march at tt and sf
   in a CI run, 1.2 to 1.5 ns after the edge, and at ff even with a 0.1 ns step limit. Gear with
   KLU ran the same parts through, so every whole-macro deck runs on gear with KLU at reltol 1e-3,
   at about a third more CPU than the damped trapezoidal rule. The pin capacitance is gone, because the
   macro's own 10 pF decoupling sits at the pin.

Step limit at the wake-up
   At the wake-up edge every gate on VDDP sits at half of the rising rail and snaps to its own
   rail at once, the 96 inverters of the DIN delay among them, and in a write sixteen identical
   cells flip in the same step, because corner runs carry no mismatch. With a 1 ns step limit the
   march stepped 310 ps into the wake-up at ss and stopped under every method tried; 0.5 ns was not
   enough at sf, and 0.25 ns stopped a write of the walking ones at sf. The march decks, with the
   sequencer in d_cosim, and the trim deck limit the step to 0.1 ns. The wake-up deck ran every
   corner and crossing through at 0.25 ns, and so did the energy deck at tt, its only corner. The
   leakage deck, in which nothing moves fast once VDDP is off, takes 5 ns. A march at 0.25 ns was tried again to cut its
   CPU (scratch runs at sf, ff and ss on commit dd5273b): the retention part stopped at sf with
   "timestep too small" 116.5 ns into the run, in the walking-ones writes, and took as long at ff
   and ss as at 0.1 ns, so the limit stays.

Operating point at ss and -40 C
   The whole macro's operating point, with the supply at 0 V and the host pins already up, did not
   converge within five minutes at ss and -40 C. The decks start the transient from the discharged
   state (``uic``), which is what a supply ramp from 0 V begins with anyway.

Package ring
   With the package's 1 nH on the macro's own decoupling, every current step rang at about 1.6 GHz
   and the time step followed the ring through idle stretches of the march. The 10 pF MIM
   decoupling sits behind a 10 ohm poly resistor, near sqrt(L/C), which damps the ring within a
   cycle (17% less CPU in a short march at tt than undamped).

Threads in the margin extraction
   numpy's OpenBLAS started worker threads on every core for the curve post-processing, 0.75 CPU
   seconds in 0.39 s of wall time. The post script sets ``OPENBLAS_NUM_THREADS=1`` before it
   imports numpy.

Control-language traps in the offset bench
   ``>`` inside ``let`` is a redirection, so comparisons there use ``gt`` and ``lt``. Vectors made
   after a ``tran`` vanish with its plot, so the bisection variables are declared before the first
   analysis. A clean 0 can read -3 uV, so the level check takes ``abs()``.

Offset bench on ideal bitlines
   The offset bench held the bitlines through 1 kohm to ideal sources with 45 fF each, which soaked
   up the latch's kickback and hid the drawn bitlines. The bench now precharges each bitline through
   a real precharge from its own level, one of them lowered by the split, with the column's sixteen
   idle cells and its write driver on the lines, and releases the precharge before SAE. Each trial
   moves the two sources with ``alter``, because ``alterparam`` needs a ``reset`` that reloaded the
   whole circuit and the kit's models, about 1 s a trial. The bisection takes 8 trials over
   +/-48 mV (0.4 mV resolution), and a run whose bounds never moved counts as failed, in place of
   two trials at the range ends.

Output step of the transient
   A 10 ps print step also capped the internal step at 10 ps and doubled the run time of the whole
   macro. Whole-macro decks print at their step limit (0.1 or 0.25 ns) and let the step control
   choose below it.

March against sign-off's time-out
   The checkerboard part of the march was one ngspice process of 685 ns of the whole macro, and
   sign-off stops a bench command after 60 minutes. In runs C17 and C18, on commits that change
   documents only after run C16, every deck took about twice its CPU time in run C16, and that part
   passed the time-out at tt, ff and sf, while ss and fs finished it in 39.1 to 40.3 CPU minutes and
   55 to 57 minutes. The checkerboard and its inverse are now two parts, each from its own reset
   (March length above), so the longest process is the walking ones over power-down, 415 ns, which
   took 22.5 to 23.1 CPU minutes at ss and fs in run C18. A run of the march at tt alone on the
   three parts (``make march`` on commit 9da99d7) read 48 words and retained 16, in 18.1, 18.2 and
   20.2 CPU minutes for the three parts and 20 minutes in all. In CI run C19 (commit 354fad9), at
   about the same speed, every corner finished: the pattern parts took 18.1 to 22.2 CPU minutes each
   and the walking ones 20.0 to 23.9, and the last part ended 49.1 minutes after its corner started,
   at ff, because fifteen march processes share the eight cores with the other benches. The margin
   to the time-out is about a fifth, so a machine slower again than in run C19 could still reach it;
   the CPU budget (pending list) is what closes it.

Crossings
---------

``make crossings`` ran each block's shortest bench once at ss and -40 C (1.08 V, worst passives), at
ff with 1.08 V and 85 C (best passives), and at tt with worst and with best passives, on commit
c8612a3 with the clock-gated sequencer and the 5.7 um ramp load (drawn leaves extracted, the rest on
its schematic). Every row held. The first run of the table, on commit c7afaf9 with the flip-flop
sequencer, gave the same cell, write and offset figures, a trimmed code of 1 with 52.8 mV at ss and
-40 C, and wake-up times 0.4 to 0.6 ns longer.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, -40 C
     - ff, 1.08 V, 85 C
     - tt, worst passives
     - tt, best passives
   * - write (ns)
     - 0.38
     - 0.24
     - 0.23
     - 0.23
   * - read SNM, mean minus 3 sigma (mV)
     - 457
     - 369
     - 451
     - 451
   * - write margin, mean minus 3 sigma (mV)
     - 397
     - 366
     - 425
     - 425
   * - offset sigma (mV)
     - 6.0
     - 8.0
     - 7.3
     - 7.3
   * - trimmed code, split (mV), read access (ns)
     - 1, 57.9, 1.79
     - 0, 87.7, 1.15
     - 0, 71.3, 1.13
     - 0, 71.2, 1.13
   * - split at code 0 (mV)
     - 34.3
     - 87.7
     - 71.3
     - 71.2
   * - wake-up (ns)
     - 20.9
     - 20.6
     - 20.6
     - 20.6
   * - inrush at wake-up (mA)
     - 1.46
     - 1.19
     - 1.43
     - 1.42

The passives move only the kit's resistors and MIM capacitors, which the macro uses for its
decoupling and the damping resistor beside it, so the two tt columns differ a little in trim alone.

Offset trial on the offset itself
   At ss and -40 C one of the 160 bisection trials left the latch between its levels when SAE
   fell, and the bench counted the run as failed. That trial's split lay on the amplifier's
   offset, where the latch is metastable, so it carries the answer rather than a fault. The bench
   now takes such a trial's level as its decision and fails a run only when a second trial is
   undecided, since every later trial lies at least one step from the offset. It prints
   undecided_trials.

Trim at ff with 1.08 V and 85 C
   The trim deck stopped with "timestep too small" at the package node 0.85 ns after the edge of
   its first write, at a 0.25 ns step limit. With the march's 0.1 ns limit it ran through (scratch
   run on commit c7afaf9, the figures above), so the trim deck now takes 0.1 ns as well. Its CPU
   time at the CI corners is about the same, as it was for the march.

Model
-----

Offset sigma without samples
   The model takes the sense amplifier's offset sigma from deterministic threshold shifts. Each
   matched group of the extracted amplifier gets a 20 mV shift through a source in series with its
   gates, the bisection of the offset bench finds the offset that it moves, and the sensitivities
   are combined with the threshold matching coefficients of the kit's SG13G2_dev model library
   (PSP 103.6), 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos. The sensitivities were
   0.99 for the input pair, 0.77 to 0.79 for the cross-coupled NMOS and 0.08 to 0.09 for the
   cross-coupled PMOS. The computed sigma is 7.95 mV at tt and 7.83 mV at ss (runs M1 and M2,
   ``signoff sim signoff/ebepacketsram.toml model`` at each corner on commit 7ce0d5e), and 8.18,
   7.27 and 8.29 mV at ff, sf and fs in the runs behind the parameter table. The
   sense_offset row gave 7.30 mV at tt over its 20 samples (run S1, ``signoff sim`` of that bench at
   tt), so the computed figure lies 9% above it at tt. The library's current-factor and
   width and length terms are left out of the computed figure. No sense_offset run was made at ss,
   ff, sf or fs.

Noise estimate at the wrong bias
   The first .noise deck of the sense amplifier held its outputs through 2 kohm and let the inner
   nodes find their own level, which put them at 0.16 V with the input pair in triode, and gave
   6.6 mV of input noise at tt. Holding the inner nodes a threshold below VDDP and the outputs at
   VDDP, and reading the pair's current through resistors, still gave 0.64 mV, most of it the 100
   ohm resistors' own noise. The deck now holds both with sources and reads the inner nodes'
   currents through noiseless current-controlled sources: 0.21 mV at tt.

Ramp not recharged between delay pulses
   The first delay-line deck pulsed the enable every 4 ns and read the same delay at codes 4 to 7
   at ss, because 1.5 ns of low enable did not recharge the ramp with its trim loads through the
   0.6 um precharge device. The pulses are 5 ns apart with 3 ns low.

Read-current cell at its metastable point
   An operating point with a nodeset on the storage nodes settled the read-current cell at 0.51 V
   on both nodes and read 2 uA. The cell now starts from an initial condition and the current is
   taken at the end of a short transient (61 uA at ss).

Split counted from the word line's midpoint
   The first model took the cell's full read current from RWL at 50% to SAE and gave 227 mV at
   code 0 at ss, where the whole-macro trim run reads 38.8 mV. A whole-macro read at ss with RWL,
   the precharge control and three columns' bitlines saved showed two causes. RWL rises slowly,
   from 0.45 V at 320 ps after the enable copy to 0.94 V at 580 ps, because one driver carries the
   sixteen footers and the line, so the cell reaches its full current only near SAE. The bitlines
   also stay at the precharge level until about 410 ps, when the precharge control has come
   within 0.1 V of VDDP.

   The split is now the integral of the cell current at the word line's level, over the word
   line's waveform, from the later of the read threshold and the precharge release up to SAE,
   divided by the bitline capacitance. The read threshold is the RWL level at which the cell draws
   1% of its full current, and the precharge counts as released when its control reaches 90% of
   the supply. The column run ramps RWL over 5 ns to give the cell current against RWL. The
   delay-line run gives the word line's waveform at the far cell and the release, through a copy
   of the decoder's precharge control loaded by the sixteen precharge leaves. The release is the
   later of the two at every corner.

   .. list-table:: Split in mV, model against the whole-macro trim run (drawn leaves extracted,
      periphery schematic, CI run on commit dd5273b)
      :header-rows: 1

      * - Corner
        - Code 0
        - Code 3
        - Code 7
      * - tt
        - 57.7 / 66.7
        - 186 / 182
        - 418 / 381
      * - ss
        - 38.5 / 38.8
        - 136 / 126
        - 299 / 283
      * - ff
        - 80.2 / 109
        - 252 / 249
        - 537 / 486
      * - sf
        - 42.0 / 64.8
        - 169 / 184
        - 386 / 369
      * - fs
        - 62.4 / 54.9
        - 171 / 148
        - 342 / 315

   At code 7 the model is 5 to 10% high at every corner. The column run holds BLB at the
   precharge level while it measures the capacitance, but in a read the other bitline floats and
   falls by 3 to 5% of the discharged one's swing, so the split grows more slowly than the charge.
   At code 0 the model is 26% low at ff and 35% low at sf, where the PMOS is fast, and 14% high at
   fs, where it is slow. The release threshold is a fixed share of the supply, while the bitline
   starts to fall once the cell current overcomes the weakening precharge devices, which probably
   moves with the PMOS corner. The delay-line run, supplied straight from VDD, also gives SAE 5 to
   30 ps earlier than the whole macro, where the delay line sits behind the header.

Failed read without a figure
   The bench left with an error, and no figure, when a whole-macro read returned a wrong word,
   which a fault run counts as a crash and not as a catch. A read with a wrong word, or with a bit
   that did not move, now counts as an access error of 100%, and failed_reads is printed. SAE is
   looked for from the clock edge, so a sense enable that fires ahead of the enable copy still
   gives a figure.

Model bench over five CPU minutes
   With the release added, the bench took 308 CPU seconds at ss on the shared machine, 179 of them
   in the whole-macro run. The model's whole-macro and path decks now release reset 0.5 ns after
   the supply ramp, ahead of the first edge, in place of two reset cycles, and stop half a period
   and 0.5 ns after their last read edge. The runs behind the parameter table
   (``make model-runs`` on commit 3a13ace, one corner at a time) gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Access at code 3, model / transistors (ns)
        - Access at code 7, model / transistors (ns)
        - access_error_pct
        - CPU (s)
      * - tt
        - 1.410 / 1.382
        - 1.480 / 1.491
        - 1.98
        - 299
      * - ss
        - 2.230 / 2.181
        - 2.321 / 2.361
        - 2.28
        - 266
      * - ff
        - 0.938 / 0.926
        - 0.989 / 0.999
        - 1.29
        - 280
      * - sf
        - 1.780 / 1.758
        - 1.880 / 1.916
        - 1.90
        - 254
      * - fs
        - 1.785 / 1.774
        - 1.856 / 1.897
        - 2.17
        - 273

   The CPU figures are those of the bench's five ngspice runs, measured while every core of the
   machine was busy, and tt lies within a second of the budget. In CI the bench went over at ff in
   runs C7, C10 and C11 (5.3, 5.6 and 5.2 CPU minutes) and stayed within it in runs C12 and C13
   (4.8 at ff, 290.8 CPU seconds in C13), on the same decks, and went over again in run C14 (5.8
   at ff, 346.3 CPU seconds); its row stays on the pending list.

Energy
------

Write energy out of reach
   The write costs 3.47 pJ at tt against 2.5 pJ (energy bench in run C7, drawn leaves extracted).
   Its parts are the precharge's restore of one full-swing bitline in every column (1.07 pJ, about
   47 fF each), the decoder, word line and column controls (0.94 pJ), the write drivers with their
   latches and the DIN delay (0.75 pJ), the sequencer (0.59 pJ) and the cells (0.08 pJ). The plan
   had budgeted 2.15 pJ on 45 fF of bitline and no DIN delay or clock driver for the latches. Eight
   changes to the column controls and the sequencer were tried on one tree at 3.34 pJ:

   ====  =================================================================  ======  ===============================
   #     change                                                             pJ      kept
   ====  =================================================================  ======  ===============================
   1     sequencer without its access toggle pair                           3.25    no, precharge off after RWL
   2     WE_COL from the write enable copy                                  3.39    no
   3     precharge from the read and write enable copies and the replica    3.36    no
   4     1, with precharge from the enables and WE through two inverters    3.14    no, read 62 ps slower at ss
   5     1, with a four-input precharge OR                                  3.15    no, read 31 ps slower at ss
   6     5, with the replica two gates later                                3.14    no, read 27 ps slower at ff
   7     three-input precharge OR, WE through two inverters                 3.27    no, ss splits 8 to 25 mV lower
   8     7, with WE turning the precharge off early                         3.26    yes
   ====  =================================================================  ======  ===============================

   What was left lay in the drawn column (the latch clocking, 0.33 pJ, the cross-coupled keepers,
   0.21 pJ, and the bitline capacitance) and in the sequencer's clocking (about 0.19 pJ).

   The energy bench then gained a second pattern (rows 3, 12, 5 and 10 written in turn, each with the
   inverse of what it holds) and a 13 fF wire estimate on each predecode line, and the row takes the
   larger of the two patterns: 3.80 pJ on the tree of commit 4b0cfda. A reviewed structure for four
   blocks followed (design review, "Review of the write-energy structure"). Each attempt below is one
   ``signoff sim`` run of the energy bench at tt, and of the trim bench at ss for read access:

   ====  ==============================================  ========  =========  ======  =========  ==========================
   #     change                                          one row   four rows  read    access ss  kept
   ====  ==============================================  ========  =========  ======  =========  ==========================
   9     clock-gated sequencer                           3.18      3.39       5.18    1.79       yes
   10    shared WE footer, 1u devices                    3.43      3.75       5.60    2.14       no, write 50% slower
   10b   10 sized for the old write times, with 9        3.58      3.80       5.33    not run    no, costs more
   11    WE_COL stage 5.6u/2.4u, with 9 and 10                     3.31               1.79       no, load of 10 only
   11b   11 with smaller precharge-side stages                     3.27               1.79       no, split 2 mV lower at ss
   ====  ==============================================  ========  =========  ======  =========  ==========================

   Figures in pJ and ns. The attempts in this table and the reasons for each are in the entries below.

Floor of the present structure
   The bench's breakdown on the four-row pattern at tt (attempt 9) shows where the rest goes. The
   precharge restores one full-swing bitline in every column, 16 times 54.8 fC at 1.2 V, 1.05 pJ,
   and the cells with their bitline metal are 39.3 fC of each 54.8 fC, so only less bitline
   capacitance or less swing moves it. The decoder and column controls take about 1.1 pJ, of
   which the four lines that toggle in every write across the sixteen columns (CLK_COL, WE_COL,
   PRE_N_COL and the selected write word line) take 0.23 pJ in their 40 fF wire estimates alone,
   their gates about 0.3 pJ more (from their widths), and the two predecode lines that rise in
   every write about 0.10 pJ. The write drivers take about 0.76 pJ: the DIN hold delay (six
   inverters in every bit), the latch's clocking on CLK_COL in every column, its data nodes and
   the keepers' charge, each held by the write's hold margin or its order. The sequencer, at 0.34
   pJ, is within its 0.35 pJ budget. The row therefore stays about 0.9 pJ over 2.5 pJ with
   full-swing bitlines, and stays on the pending list with its best figure.
   Three levers lie outside what was built, each estimated from the bench's charges. An
   equalise-first write that shares charge between BL and BLB after a write and precharges only
   before a read would lift the high bitline from half the supply, about 0.5 pJ on the bitlines and
   0.14 pJ of PRE_N_COL that no longer toggles between writes, less about 0.07 pJ for a separate
   equaliser control; it needs a redrawn precharge, a look-ahead on WE in the sequencer and a write
   that starts from half-supply bitlines. A write that stops the pull-down at about 30% of VDD
   would save about 0.3 pJ but needs a self-timed stop in every column and a write margin that
   holds at sf and -40 C. Bitline drains shared between mirrored cells would take about 8 fF off
   each bitline (about 0.18 pJ), but the cell's bitline drains sit mid-cell, so it needs a new
   cell. Even the first and last together leave the write near 2.6 pJ.

Shared WE footer in the write driver
   Each bitline's pull-down was a 2u device on WE stacked on a 2u data device, so WE_COL carried
   sixteen columns of 4u of gate. A write driver with one WE footer for both bitlines, 1u data
   devices and a 1u footer, was drawn 6.84 um wide (commit 0c0f999: the latch across the whole
   width over the pull-downs, the bitlines crossing it on Metal3, and via and contact pads enlarged
   after M1.b, M1.d and M2.d errors) and passed the column's sign-off. The energy bench at tt gave
   3.75 pJ on the four-row pattern and 3.43 pJ on the one-row pattern (read 5.60 pJ, read access at
   ss 2.14 ns), against 3.80 and 3.47 pJ, with the decoder and column controls 0.08 pJ lower and
   the precharge and drivers 0.04 pJ higher, the foot node being recharged from a bitline after each
   write. With a 1.5u footer the same bench stopped on "timestep too small" at the package node as
   the bitlines reached ground.
   The write itself became 47 to 64% slower (0.585 ns at ss in the column's sign-off against
   0.39 ns), because the data device of a written one is gated by data, which the closed latch holds
   only through its keeper, and the falling bitline and foot couple through that gate and pull data
   to about 0.95 V at tt. Restoring the old write times took 3.3u data devices and a 6.25u footer
   (commit d66da61), more gate on WE_COL than the two stacks had, and 3.80 pJ on the four-row
   pattern with the clock-gated sequencer, against 3.39 pJ with the stacked driver. The stacked
   driver was kept.

Sequencer clocked in every cycle
   The sequencer took 0.59 pJ of a write at tt, and 0.71 pJ when every write changed the row,
   because all fourteen flip-flops were clocked in every cycle and each pulse was the XOR of a
   toggle flip-flop and its falling-edge follower. Each pulse is now CLK gated by a latch that is
   open while CLK is low, the address passes four latches that are open while CLK is low and EN is
   high, and the four power-state flip-flops run on a clock gated by PD, clamp and down. The falling
   edge of that gated clock also clocks the two followers, because clamp and down change only at a
   rising edge that it let through. BIAS_EN, which switched in every write and drove nothing, is
   gone. The figures at tt, from the energy bench and from a scratch copy of its deck whose writes
   alternate between rows 3 and 4:

   ===========================================  ==========  ==========
   figure (pJ)                                  before      after
   ===========================================  ==========  ==========
   sequencer, one row written                   0.59        0.27
   sequencer, row changed in every write        0.71        0.34
   sequencer, alternate rows read               0.68        0.31
   write, one row                               3.47        3.17
   ===========================================  ==========  ==========

   The address now moves at the falling edge, one latch delay after the pulse has fallen. In
   scratch copies of the energy deck with the word lines saved, the new row's predecode select
   crossed half the supply 0.29 to 0.31 ns at tt and 0.19 to 0.21 ns at ff after the enable copy
   had fallen through it, and no word line of the new row rose above 20 mV.

Decoder stages sized to their loads
   With the shared-footer write driver (1u footers) WE_COL's 8u/4u output stage was sized down to
   5.6u/2.4u for about 135 fF of footers, latch inputs and wire. On that tree the energy bench at
   tt went from 3.341 to 3.306 pJ on the four-row pattern (decoder 1.046 to 1.032 pJ, drivers 0.776
   to 0.758 pJ), with read access and split at ss unchanged (1.790 ns, 64.2 mV). It was not kept,
   because the stacked write driver came back and with it WE_COL's 148 fF, for which the 8u/4u
   stage was sized. Smaller stages on the precharge side, a 5.2u/2.6u PRE_N_COL stage with a 1.2u
   input stack and the PRE_N copy ending in a minimum inverter, took the figure to 3.274 pJ but
   the split after trim fell from 64.2 to 62.2 mV at ss and from 63.8 to 60.8 mV at tt, so they
   were dropped as well. The replica word line keeps a whole row's gates, because it already falls
   70 ps (tt) to 110 ps (ss) ahead of a row's word line, and its inverters and the WE inverters are
   minimum devices.
   The decoder's one-row figure rose from 0.94 to 0.97 pJ with the clock-gated sequencer because
   the measured window now holds the address move into the next write: the address latches open
   in the low phase of the last measured write, which takes 0.37 pJ against 0.18 pJ in the other
   low phases. It is the next access's decode moved earlier, not waste.

Leakage window inside a decay
   The first leakage figure (30 nA at tt) was taken 200 ns after power-down entry, while the
   current was still falling 4% every 20 ns as the periphery's floating nodes drained. The bench
   settles for 2 us, averages over 1 us and fails when the current moves more than 5% across the
   window. It takes long steps once VDDP is off, and runs on gear, because the trapezoidal rule
   rang by tens of uA from step to step in the block meters.

Two meters on one rail
   When the DIN delay joined the write drivers' group, that group's rails were metered twice and the
   header came out at -0.61 pJ. Rails and meters are merged by name, with a test.

Layout
------

Device cells replaced in the column
   The column failed DRC with hundreds of contact and poly errors while every leaf was clean.
   Magic's generator names each device cell with a short hash that can repeat across parameter sets,
   and when the column read all leaves together one leaf's device replaced another's. Each parameter
   set now gets a cell named after its leaf.

Labels without metal
   LVS reported that the port DIN had no label on a drawn shape of the top cell. Magic drops a label
   from the GDS when the cell that holds it has no metal under it. A small square of the label's
   metal is painted under each label.

Area 40,000 times too large
   With ``units microns`` the abutment box is read in microns, so values given in internal units
   were scaled 200 times each way and the bitcell read 565,110 um2. The box is given in microns.

Shared contacts out of step
   Contact spacing (Cnt.b) and poly-to-active (Gat.d) errors appeared where a wide and a narrow
   device share a contact, because Magic cuts each device's contacts on its own grid, and the narrow
   gate's end came within 0.04 um of the wide device's diffusion. The wide device takes the narrow
   one's contact coverage, with a 0.285 um contact-to-gate pitch, or the diffusion is broken.

Implant sliver between mirrored cells
   A pSD sliver narrower than pSD.a (0.175 um) formed at every shared VDD boundary, where the
   implants of two mirrored cells met beside a short well tie. The well tie spans the whole cell.

Poly notches and small pads
   A 0.13 um stem joining a wider gate to a 0.3 um contact pad left Gat.b notches. Stems are as wide
   as the gate, up to 0.3 um. Isolated via and poly-contact pads were enlarged to meet M1.d and M2.d.

Word-line driver drawn for the write row
   The column's write row read "met on the schematic" and failed, because its bench drives row 0
   through a word-line driver, and a configuration of kind analog wants every cell of the bench
   drawn. The word-line driver is drawn as a sixth leaf.

An unreadable GDS
   One column build wrote a GDS that KLayout could not read ("STRNAME record expected"); eleven
   rebuilds did not repeat it. The make rule reads every GDS back and fails the build on a bad one.
