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

Delay-line bias kick
   A START switch above the starving legs kicked the bias node by 70 mV, stalled the ramp for
   about 0.4 ns and squeezed the trim range to 1.26 times. A switch on the drain side shared 0.35 V
   of charge into the ramp instead. The legs now always feed the ramp, and an NMOS holds the ramp
   low while START is low. This costs about 10 uA in the low phase on top of the replica leg.

Replica current set by its diode
   A 0.5u/0.5u PMOS diode, not the read stack, set the replica current, with the bias at 0.15 V.
   The diode is four 0.5u/0.3u devices, and the leg is eight minimum read devices in series with a
   0.18u footer, which keeps it near 10% of the cell read current at every corner.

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

Benches
-------

Supply level in ngspice control blocks
   ``{vdd}`` is not expanded inside ``.control``, so every threshold built from it was undefined and
   the write bench measured nothing. Decks take the level through ``.csparam supply={vdd}``.

XSPICE truncation tolerance
   A four-access march (``make_decks.py --short``, signoff sim at tt) took 6.9 CPU minutes, and the full march was heading for two hours a
   corner. ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present,
   which is what the d_cosim sequencer brings. The march decks set ``xtrtol=7`` in their control
   block, which halved the run time (3.6 CPU minutes for the same four accesses, the same words).

March length
   Even then one access of the whole macro costs about 30 CPU seconds, and the march has about a
   hundred. It runs as six parts (each pattern on each half of the rows), every part a whole macro
   from its own reset, side by side. CI runs it at tt. The other corners run with
   ``make march CORNER=ss MARCH_ALL_CORNERS=1`` and stay on the pending list until they have.

A failed sample read as a correct word
   With the transient aborted by "timestep too small", every DOUT sample failed to measure, and a
   word check that cleared a flag on a wrong bit left it set, so the words still counted as read.
   Words are now counted up bit by bit, and a sample that did not measure counts as wrong. A
   trapezoidal-rule trial that aborted this way is where it showed.

Package node at ss
   The trim and wakeup decks stopped at ss with "timestep too small, trouble with node supply_l",
   the node between the package resistance and inductance, which had no capacitance at all. The
   package model carries 0.5 pF of pin capacitance there, far too little to act as decoupling,
   and every corner runs through.

Threads in the margin extraction
   numpy's OpenBLAS started worker threads on every core for the curve post-processing, 0.75 CPU
   seconds in 0.39 s of wall time. The post script sets ``OPENBLAS_NUM_THREADS=1`` before it
   imports numpy.

Control-language traps in the offset bench
   ``>`` inside ``let`` is a redirection, so comparisons there use ``gt`` and ``lt``. Vectors made
   after a ``tran`` vanish with its plot, so the bisection variables are declared before the first
   analysis. A clean 0 can read -3 uV, so the level check takes ``abs()``.

Output step of the transient
   A 10 ps print step also capped the internal step at 10 ps and doubled the run time of the whole
   macro. Whole-macro decks print at 0.1 ns and let the step control choose.
