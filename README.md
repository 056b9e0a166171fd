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

The drawn core is one column: sixteen cells, precharge, write driver and sense amplifier, in Magic Tcl from the kit's device generators (layout/), 12.9 um by 91.1 um. The word-line driver is drawn too. Every bench of the macro simulates these leaves from their extracted layouts, and the rest of the periphery from its schematic with estimated wire loads.

![column layout](doc/column_layout.png)

## Supply model

Every whole-macro bench feeds VDD through 0.5 ohm and 1 nH, the package of a bond-wired die, with no decoupling outside the macro, because the SoC grid that the macro sits on is not known and may give it none. The macro's own 10 pF of decoupling is part of its design and area. The supply ramps from 0 V over 4 ns with RST_N low, so every run starts from the reset state, and each cell gets a 50 mV charge on one storage node to set its power-up state, because corner runs carry no mismatch to break the symmetry. Every pin is driven through 200 ohm with 0.1 ns edges, inputs move 0.3 ns after the rising edge, and every output drives 10 fF and a kit inverter.

## Results

RESULTS

## CPU time

CPUTABLE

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

CI runs `.ci/run`, which installs numpy, pytest and klayout in a virtual environment, runs `make test` with as many sign-off jobs as `nproc` gives, prints the pending list, and ends with its wall time and the CPU time of every process it ran.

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
