# ebepacketsram

ebepacketsram is a 256-bit hard SRAM macro (16 words of 16 bits) on IHP SG13G2 with sg13_lv devices, made for the packet buffer of a low-power radio baseband. One word is one row, so a row is written and read whole and no cell is ever half-selected. The cell is a fully differential read-decoupled 9T: two NMOS read devices, gated by the storage nodes, discharge BL or BLB through a footer switched by RWL, so a read never loads a storage node and read stability equals hold stability. The macro runs from 1.08 to 1.32 V and -40 to 85 C, retains its data in power-down with the periphery switched off, and has a trimmed sense-enable delay that follows the cell's read current.

```
            ADDR EN WE PD RST_N CLK        DIN[15:0]        TRIM[2:0]
                   |                          |                |
           +-------v--------+                 |   +------------v-----------+
           |   sequencer    |   rwl_en_d from |   | sense-enable delay line|--- SAE
           |  (VDD, kit     |   the decoder --|-->| (VDDP, replica stacks) |
           |   cells)       |                 |   +------------------------+
           +--+---+---+--+--+                 |
   A[3:0],    |   |   |  | sleep, sleep_main  |     VDD --+
   rwl_en,    |   |   |  +----------------------> header (trickle + main) --> VDDP
   wwl_en,    |   |   | clamp                 |
   we, pre_n  |   |   |                    DIN hold delay
           +--v---v---v--+   RWL[15:0]   +----v-------------------------+
           | row decoder |-------------->|  16 x 16 array of 9T cells   |
           | + WL drivers|   WWL[15:0]   |  (VDD)                       |
           | (VDDP)      |-------------->+--------------+---------------+
           +------+------+                              | BL/BLB x 16
                  | we_col, pre_n_col, clk_col  +-------v-----------------------------+
                  +---------------------------->| precharge, data latch, write driver, |
                                                | StrongARM sense amp, output latch    |--> DOUT[15:0]
                                                +--------------------------------------+
```

The macro has one supply. The array, the sequencer, the word-line and bitline clamps, the DOUT isolation and the header gate drivers stay on VDD in power-down. Every other block sits on VDDP, a rail fed from VDD through a two-step PMOS header, and every n-well is tied to VDD. A 10 pF MIM capacitor over the macro decouples VDD behind a 10 ohm poly resistor, which damps the package ring. The ports, the operation and the power-down order are in the datasheet (doc/datasheet.rst).

The sense-enable delay starts from the decoder's enable copy (rwl_en_d), where the sixteen word-line gates see it. Three copies of the cell's read stack discharge a small ramp, binary-weighted MOS loads switched in by TRIM lengthen it in equal steps, and a detector and driver raise SAE. The replica draws current only while it fires.

The macro has no feedback amplifier and no self-biased block. The StrongARM sense amplifier is a clocked latch, and the replica stacks are switched by START with their gates on VDD, so nothing in the macro holds a bias point of its own. No stability or start-up row therefore applies.

The drawn core is one column: sixteen cells, precharge, write driver and sense amplifier, in Magic Tcl from the kit's device generators (layout/), 12.9 um by 91.1 um. The word-line driver is drawn too. Every bench of the macro simulates these leaves from their extracted layouts, and the rest of the periphery from its schematic with estimated wire loads.

![column layout](doc/column_layout.png)

## Supply model

Every whole-macro bench feeds VDD through 0.5 ohm and 1 nH, the package of a bond-wired die, with no decoupling outside the macro, because the SoC grid that the macro sits on is not known and may give it none. The macro's own 10 pF of decoupling is part of its design and area. The supply ramps from 0 V over 4 ns with RST_N low, so every run starts from the reset state, and each cell gets a 50 mV charge on one storage node to set its power-up state, because corner runs carry no mismatch to break the symmetry. Every pin is driven through 200 ohm with 0.1 ns edges, inputs move 0.3 ns after the rising edge, and every output drives 10 fF and a kit inverter.

## Area

The drawn parts of the macro and their sizes, read from the GDS that `make layout` builds, beside a register file that a user could pick instead: 16 words of `sg13g2_dlhq_1` latches with flopped address and data and an a22oi/nand4 read multiplexer, synthesised by Yosys on the typical Liberty (the figures of the review of the macro as landed, design review).

| part | size | area (um2) |
|---|---|---|
| column array, sixteen drawn columns | 206.1 um by 91.1 um | 18,780 |
| word-line drivers, sixteen drawn rows | 11.06 um by 5.97 um each | 1,060 |
| sequencer | kit cells from synthesis, placed in a 65 um square core by the stock flow | 590 of cells |
| row decoder, delay line, header, DIN delay | not drawn | |
| decoupling | 10 pF of MIM, four 41 um squares over the circuits | (6,720 of MIM) |
| register file of kit latches | cells from synthesis | 11,609 of cells, about 16,600 placed at 70% |

The drawn column array alone is larger than the placed register file, because the write driver (9.69 um) and the sense amplifier (9.80 um) set a column pitch of 12.88 um where the cell needs 3.42 um. A leaf redrawn from now on is drawn at most two cell pitches (6.84 um) wide. A write driver drawn that way (design notes, "Shared WE footer in the write driver") made the column 10.0 um wide but was not kept, and the sense amplifier still sets 9.80 um.

## Results

The figures below come from run C7: `.ci/run` on a clean clone of commit 94a2dee with an empty HOME on 8 cores (SIGNOFF PASS for the column, SIGNOFF OPEN for the macro with 18 of 19 rows met and write_energy on the pending list; 2 of 2 planted faults caught in each configuration). Runs C8 to C13, on later commits with the same circuits and stimulus, printed the same figures and verdicts. "Extracted column" means the drawn cell, precharge, write driver, sense amplifier and word-line driver from their extracted layouts, with the rest of the macro on its schematic with estimated wire loads and the sequencer as kit cells on transistors (in the march, in d_cosim with each corner's Liberty timing). The column configuration (signoff/column.toml) passes on its own: zero DRC errors, an LVS match for every drawn leaf and the column, and the write row on the extracted column at every corner.

| Row | tt | ss | ff | sf | fs | Limit | View |
|---|---|---|---|---|---|---|---|
| march words written and read back (words) | 48 | 48 | 48 | 48 | 48 | at least 48 | whole macro, extracted column, sequencer in d_cosim |
| words read back after power-down and wake-up (words) | 16 | 16 | 16 | 16 | 16 | at least 16 | whole macro, extracted column |
| read access at the trimmed code (ns) | 1.37 | 2.14 | 0.91 | 1.74 | 1.76 | at most 4.0 | extracted column |
| write, WWL to 90% of VDD on the cell node (ns) | 0.23 | 0.39 | 0.16 | 0.31 | 0.29 | at most 2.0 | extracted column |
| read SNM, mean minus 3 sigma of 20 samples (mV) | 451 | 423 | 475 | 432 | 379 | at least 150 | extracted cell |
| write margin, mean minus 3 sigma of 20 samples (mV) | 425 | 401 | 456 | 350 | 391 | at least 150 | extracted cell |
| sense amplifier offset sigma, 20 samples (mV) | 7.3 | 7.1 | 7.6 | 6.2 | 7.7 | at most 12.5 | extracted amplifier |
| bitline split at SAE after trim (mV) | 67 | 61 | 111 | 65 | 56 | at least 50 | extracted column |
| wake-up, header release to the first correct read (ns) | 21.0 | 21.6 | 20.6 | 21.2 | 21.3 | at most 25 | extracted column |
| write energy at 1.2 V, 27 C, 100 MHz (pJ) | 3.47 |  |  |  |  | at most 2.5, not met | extracted column |
| model against transistors on read access (%) | 1.97 | 2.01 | 1.32 | 1.67 | 2.19 | at most 15 | model and extracted column |
| trimmed code | 0 | 1 | 0 | 0 | 0 |  | extracted column |
| read access at code 3 (ns) | 1.38 | 2.18 | 0.92 | 1.76 | 1.77 |  | extracted column |
| bitline split at code 3 (mV) | 182 | 126 | 252 | 185 | 148 |  | extracted column |
| power-down current, tt 27 C and ff 85 C (nA) | 31.8 | | 1921 | | | at most 300 and 2000 (stretch) | extracted column |
| sequencer bench and reset test (errors) | 0 and 0 | | | | | 0 | RTL and mapped netlist in Icarus |
| sequencer flow: route violations; setup and hold slack at slow and fast (ns) | 0; 0.446 and 0.207 slow, 0.951 and 0.118 fast | | | | | 0; at least 0 | routed sequencer, OpenSTA with parasitics, 5% derate |

For the stretch rows (power-down current, access and split at code 3, trimmed code) signoff's own notes say "measured on the schematic" or "met on the schematic", although the trim and leakage runs simulate the same extracted leaves as the binding rows: the cells file of each of those runs in build/signoff/ebepacketsram/spec names the five drawn leaves as "extracted by Magic" (read in run C10). The View column gives what was simulated.

The write energy is the one binding row not met. It is listed in signoff/pending as out of reach, with its breakdown and the eight attempts recorded in the design notes. Read access at ss is 2.14 ns against the 4.0 ns limit. The specification's crossings, run outside CI by `make crossings`, are recorded in the design notes.

## CPU time

CI's budget is 300 CPU-minutes and 60 minutes on 8 cores. Run C13, on a clean clone of commit ac124cd with an empty HOME, took 49 minutes on 8 cores and 358.1 CPU-minutes. The table gives each bench's CPU time in that run (`python3 scripts/cpu_table.py build/signoff/ebepacketsram`): user plus system time of each ngspice process, which the march and model benches take from the kernel as each process ends and each deck copies from /proc at its end:

| bench | runs | CPU-min | largest run (CPU-min) |
|---|---|---|---|
| cell_margins | 100 | 0.9 | 0.0 (ff_sample_8) |
| energy | 1 | 7.4 | 7.4 (tt) |
| flow | 1 | not reported by tt | |
| leakage | 2 | 6.2 | 3.2 (ff_temp_85) |
| logic | 1 | not reported by tt | |
| march | 5 | 219.3 | 47.5 (ff) |
| model | 5 | 22.6 | 4.8 (ff) |
| sense_offset | 100 | 17.0 | 0.2 (tt_sample_20) |
| trim | 5 | 36.3 | 8.0 (ff) |
| wakeup | 5 | 19.2 | 4.2 (ff) |
| write | 5 | 2.8 | 0.6 (fs) |
| all reported | | 331.7 | |

The flow and the logic bench print no CPU figure of their own; the flow took 0.9 CPU-minutes (user plus system of `time make -f flow/flow.mk flow` in a clean environment on commit fa0bfc6, whose flow and sequencer are those of run C13). The other 26.4 of the 358.1 CPU-minutes are the planted faults, whose benches run again on patched copies, the flow, the logic bench, the installation, the tests, the layout and the column configuration.

The runs before C13 gave the same figures: C7 on commit 94a2dee in 51 minutes and 378.2 CPU-minutes, C8 on 9c6f63f in 55 and 404.1, C9 on 5d301a6 in 51 and 378.6, C10 on 7a4ff6e in 57 and 422.3, C11 on 604db7d in 58 and 432.3, and C12 on 158758f in 52 and 390.6. Up to C11 their tables gave the deck benches in ngspice's own analysis time, which is elapsed time (design notes): the trim bench showed 75.9 minutes that way in run C11 against 40.5 CPU-minutes in run C12 and 36.3 in run C13. The march's CPU time, always taken from the kernel, was 229.7 in run C7, 255.9 in C10, 270.9 in C11, 241.6 in C12 and 219.3 in C13, so identical runs on this machine vary by up to 24% in the march and 21% in the whole. All seven runs are within the 60 minutes but over the 300 CPU-minutes, and the pending list says so, as it does for the march's aim of 40 CPU-minutes at its slowest corner. The model bench's budget of 5 CPU-minutes a corner was met in runs C12 and C13 (4.8 at ff in both, 4.2 to 4.8 a corner in C13) and missed in runs C7, C10, C11 and C14 (5.3, 5.6, 5.2 and 5.8 at ff) on the same model decks, so it stays on the pending list. Run C14, on commit cb007ab with the same figures, took 58 minutes and 425.3 CPU-minutes.

In run C13 the march takes 44.1 CPU-minutes at tt, 40.6 at ss, 47.5 at ff, 45.0 at sf and 42.2 at fs, each corner as two parts side by side (checkerboard and its inverse, 685 ns; walking ones with power-down, 415 ns). It runs the whole array and all sixteen columns on transistors, about 4,100 devices, at the rated 100 MHz clock. At tt the checkerboard part takes 13,244 time steps in run C13, as in C7, four fifths of them below the 0.1 ns step limit, so a longer limit would save at most a tenth; the solver options and the step limit that carry every corner through are recorded in the design notes, with the element-count levers measured in scratch runs on a slice of the march from run C11's folder (8.8% less CPU for the sense amplifiers' fingers merged and a two-inverter DIN delay together).

## Building and testing

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Magic, KLayout with its Python module, Python 3 with numpy and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make` | builds the sequencer views, the netlists, the layouts and the stimulus of the whole-macro decks, then runs the write and trim benches at tt |
| `make test` | the pytest tests, the rule script on the drawn column, then `signoff run` on every configuration in signoff/ |
| `make march CORNER=ss` | the whole-macro march at one corner |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (benches/crossings.toml), outside CI |
| `make sequencer-test` | the sequencer's self-checking testbench on the RTL and on the mapped netlist |
| `make flow` | the sequencer through the stock OpenROAD flow, routed, then its worst setup and hold slack at the slow and fast corners, each corner timed alone with its own parasitics |
| `make layout-rules` | the project's own LU.b and wide-metal spacing check on the drawn column |
| `make model` | the read model from its committed parameter table (model/parameters.json): access, split and read-failure probability for every code and corner, with a CSV in build/model |
| `make model-runs model-parameters` | the model bench at every corner, then the parameter table again from its runs |
| `make plots` | the datasheet's plots from the last whole sign-off run and the model (needs matplotlib) |

CI runs `.ci/run`, which installs numpy, pytest, klayout and pyyaml (read by the stock flow's defaults script) in a virtual environment, runs `make test` with as many sign-off jobs as `nproc` gives, prints the pending list, and ends with its wall time and the CPU time of every process it ran.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and each must turn a passing item into a failing one.

| patch | slip | caught by |
|---|---|---|
| write_polarity | the write driver's schematic drives the bitlines with the data inverted | LVS of the drawn write driver (column) |
| sense_pair_uncrossed | the drain straps of the sense amplifier's upper input row are drawn uncrossed, so each inner node collects two BL and two BLB devices | LVS of the drawn sense amplifier (column) |
| one_step_exit | the power-down exit releases the clamps and the main header at the same edge as the trickle header | the sequencer testbench, row logic_bench |
| sense_start | the sense-enable delay line starts from the sequencer's sense start in place of the decoder's enable copy | the model bench, row model_agreement (17 to 20% at every corner) |

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE block a file; column.spice, array.spice, ebepacketsram.spice and the metered macro are typed out by cells/make_netlists.py |
| layout/ | the Magic Tcl of each drawn leaf and of the column, the make rules and the rule script |
| rtl/ | the sequencer in SystemVerilog, its d_cosim wrapper and the make rules of its views |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, its corner timing script and the script that prints the flow's figures |
| scripts/ | the generators of the two sequencer views |
| benches/ | the block decks and the whole-macro decks (trim, wakeup, energy, leakage and the march's two parts); benches/make_decks.py writes their host pin waveforms, the array's power-up state and their schedules into build/benches, benches/march.py runs the march's two parts, benches/macro_post.py takes their figures |
| measure/ | the margin extraction and the whole-macro figures (words, access, split, wake-up, energy, leakage) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the design notes and the plots |
