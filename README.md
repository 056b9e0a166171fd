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

Every whole-macro bench feeds VDD through 0.5 ohm and 1 nH, the package of a bond-wired die, with no decoupling outside the macro, because the SoC grid that the macro sits on is not known and may give it none. The macro's own 10 pF of decoupling is part of its design and area. The supply ramps from 0 V over 4 ns with RST_N low, as the macro requires at power-up (datasheet, Operation), so every run starts from the reset state, and each cell gets a 50 mV charge on one storage node to set its power-up state, because corner runs carry no mismatch to break the symmetry. Every pin is driven through 200 ohm with 0.1 ns edges, inputs move 0.3 ns after the rising edge, and every output drives 10 fF and a kit inverter.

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

The figures below come from run C16: `.ci/run` on a clean clone of commit c8612a3 with an empty HOME on 8 cores (SIGNOFF PASS for the column, SIGNOFF OPEN for the macro with 18 of 19 rows met and write_energy on the pending list; 2 of 2 planted faults caught in each configuration). "Extracted column" means the drawn cell, precharge, write driver, sense amplifier and word-line driver from their extracted layouts, with the rest of the macro on its schematic with estimated wire loads and the sequencer as kit cells on transistors (in the march, in d_cosim with each corner's Liberty timing). Run C19, the same on a clean clone of commit 354fad9 with the march in three parts (benches below), gave the same worst figure in every row, 48 words written and read back and 16 retained at every corner. The column configuration (signoff/column.toml) passes on its own: zero DRC errors, an LVS match for every drawn leaf and the column, and the write row on the extracted column at every corner.

| Row | tt | ss | ff | sf | fs | Limit | View |
|---|---|---|---|---|---|---|---|
| march words written and read back (words) | 48 | 48 | 48 | 48 | 48 | at least 48 | whole macro, extracted column, sequencer in d_cosim |
| words read back after power-down and wake-up (words) | 16 | 16 | 16 | 16 | 16 | at least 16 | whole macro, extracted column |
| read access at the trimmed code (ns) | 1.13 | 1.79 | 0.75 | 1.43 | 1.44 | at most 4.0 | extracted column |
| write, WWL to 90% of VDD on the cell node (ns) | 0.23 | 0.39 | 0.16 | 0.31 | 0.29 | at most 2.0 | extracted column |
| read SNM, mean minus 3 sigma of 20 samples (mV) | 451 | 423 | 475 | 432 | 379 | at least 150 | extracted cell |
| write margin, mean minus 3 sigma of 20 samples (mV) | 425 | 401 | 456 | 350 | 391 | at least 150 | extracted cell |
| sense amplifier offset sigma, 20 samples (mV) | 7.3 | 7.1 | 7.6 | 6.2 | 7.7 | at most 12.5 | extracted amplifier |
| bitline split at SAE after trim (mV) | 72 | 72 | 112 | 71 | 62 | at least 50 | extracted column |
| wake-up, header release to the first correct read (ns) | 20.6 | 20.9 | 20.4 | 20.7 | 20.8 | at most 25 | extracted column |
| write energy at 1.2 V, 27 C, 100 MHz, larger of two patterns (pJ) | 3.39 |  |  |  |  | at most 2.5, not met | extracted column |
| model against transistors on read access (%) | 0.88 | 1.11 | 0.19 | 0.89 | 1.40 | at most 15 | model and extracted column |
| trimmed code | 0 | 1 | 0 | 0 | 0 |  | extracted column |
| read access at code 3 (ns) | 1.17 | 1.84 | 0.79 | 1.49 | 1.48 |  | extracted column |
| bitline split at code 3 (mV) | 188 | 139 | 273 | 192 | 159 |  | extracted column |
| power-down current, tt 27 C and ff 85 C (nA) | 29.1 | | 1771 | | | at most 300 and 2000 (stretch) | extracted column |
| sequencer bench and reset test (errors) | 0 and 0 | | | | | 0 | RTL and mapped netlist in Icarus |
| sequencer flow: route violations; setup and hold slack at slow and fast (ns) | 0; 0.597 and 0.172 slow, 1.009 and 0.099 fast | | | | | 0; at least 0 | routed sequencer, OpenSTA with parasitics, 5% derate |

For the stretch rows (power-down current, access and split at code 3, trimmed code) signoff's own notes say "measured on the schematic" or "met on the schematic", although the trim and leakage runs simulate the same extracted leaves as the binding rows: the cells file of each of those runs in build/signoff/ebepacketsram/spec names the five drawn leaves as "extracted by Magic" (read in run C10). The View column gives what was simulated.

The write energy is the one binding row not met. The energy bench writes two patterns and the row takes the larger: rows 3, 12, 5 and 10 in turn, each write storing the inverse of what its row holds, 3.39 pJ, and one row written four times, 3.18 pJ. Against the design as landed at commit 709c60b (3.80 and 3.47 pJ on the same bench), the clock-gated sequencer took 0.39 pJ off, and the rest lies in the full-swing bitlines, the column controls and the write drivers, as the design notes work out ("Floor of the present structure"). The row is listed in signoff/pending as out of reach with its attempts. Read energy fell from 5.60 to 5.16 pJ. The wake-up's inrush, the header's own current from sleep falling to the edge that serves the first access at 100 MHz, is 1.07 to 1.76 mA across the corners, within the header's 3 mA budget, and the first read's supply peak is 2.0 to 5.3 mA. The figures of the read energy, the inrush and the block breakdown are in the datasheet.

The specification's crossings, run outside CI by `make crossings` on commit c8612a3, are recorded in the design notes.

## CPU time

CI's budget is 300 CPU-minutes and 60 minutes on 8 cores. Run C16, on a clean clone of commit c8612a3 with an empty HOME, took 40 minutes on 8 cores and 285.9 CPU-minutes, both printed by `.ci/run` at its end. The table gives each bench's CPU time in that run (`python3 scripts/cpu_table.py build/signoff/ebepacketsram`): user plus system time of each ngspice process, which the march and model benches take from the kernel as each process ends and each deck copies from /proc at its end:

| bench | runs | CPU-min | largest run (CPU-min) |
|---|---|---|---|
| cell_margins | 100 | 0.7 | 0.0 (ff_sample_14) |
| energy | 1 | 7.5 | 7.5 (tt) |
| flow | 1 | not reported by tt | |
| leakage | 2 | 5.3 | 2.7 (tt) |
| logic | 1 | not reported by tt | |
| march | 5 | 172.0 | 38.1 (ff) |
| model | 5 | 18.3 | 3.9 (ff) |
| sense_offset | 100 | 12.6 | 0.2 (tt_sample_14) |
| trim | 5 | 27.9 | 6.1 (ff) |
| wakeup | 5 | 14.6 | 3.2 (sf) |
| write | 5 | 2.4 | 0.5 (tt) |
| all reported | | 261.4 | |

The flow and the logic bench print no CPU figure of their own. The other 24.5 of the 285.9 CPU-minutes are the planted faults, whose benches run again on patched copies, the flow, the logic bench, the installation, the tests, the layout and the column configuration.

In run C16 the march took 34.3 CPU-minutes at tt, 31.7 at ss, 38.2 at ff, 35.3 at sf and 32.6 at fs, each corner as two parts side by side (checkerboard and then its inverse, 685 ns; walking ones with power-down, 415 ns), so it met its aim of 40 at its slowest corner, and the model bench took 3.9 at its slowest corner against its 5. It runs the whole array and all sixteen columns on transistors, about 4,100 devices, at the rated 100 MHz clock; the solver options and the step limit that carry every corner through are recorded in the design notes.

A CPU figure moves by up to a third between identical runs on this machine. Runs C7 to C14, on earlier commits with the flip-flop sequencer, took 358 to 432 CPU-minutes and 49 to 58 minutes (the march 219 to 271 of them, 40.6 to 59 a corner), and the review of the macro as landed (design review) measured 301.2 on commit 709c60b. Run C16 is the first to meet the budget, by 14 CPU-minutes, which is inside that spread, so a later run on the same commit may miss it. Runs C17 and C18, on clean clones of commits 0f14726 and 9cab175, whose benches and design are those of run C16, took 79 and 77 minutes and 361.5 and 353.4 CPU-minutes: each bench took about twice its CPU time in run C16, and the march at tt, ff and sf passed signoff's 60-minute time-out, so both runs failed (pending list; design notes, "March against sign-off's time-out"). The march now runs as three parts side by side, the checkerboard over its inverse and the inverse over the checkerboard (345 ns each) and the walking ones with power-down (415 ns), so that its longest process is about 60% of what it was. Run C19, on a clean clone of commit 354fad9, passed in 71 minutes and 511.6 CPU-minutes, both over the budget: the march took 307.4 CPU-minutes (56.2 at ss to 68.2 at ff, 1.8 times run C16), the other benches 160.7 (1.8 times), and the last part of the march ended 49.1 minutes into its 60-minute time-out, at ff. The budget stands on the pending list with these figures.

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
| one_step_exit | the power-down exit releases the clamps and the main header at the same edge as the trickle header | the sequencer testbench, row logic_bench (646 failures in run C16) |
| sense_start | the sense-enable delay line starts from the sequencer's sense start in place of the decoder's enable copy | the model bench, row model_agreement (19.9 to 21.3% at every corner in run C16) |

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE block a file; column.spice, array.spice, ebepacketsram.spice and the metered macro are typed out by cells/make_netlists.py |
| layout/ | the Magic Tcl of each drawn leaf and of the column, the make rules and the rule script |
| rtl/ | the sequencer in SystemVerilog, its d_cosim wrapper and the make rules of its views |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, its corner timing script and the script that prints the flow's figures |
| scripts/ | the generators of the two sequencer views |
| benches/ | the block decks and the whole-macro decks (trim, wakeup, energy, leakage, and the march's pattern deck, which serves its checkerboard and inverse parts, and its retention deck); benches/make_decks.py writes their host pin waveforms, the array's power-up state and their schedules into build/benches, benches/march.py runs the march's three parts, benches/macro_post.py takes their figures |
| measure/ | the margin extraction and the whole-macro figures (words, access, split, wake-up, energy, leakage) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the design notes and the plots |
