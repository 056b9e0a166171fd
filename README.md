# ebepacketsram

ebepacketsram is a 256-bit hard SRAM macro (16 words of 16 bits) on IHP SG13G2 with sg13_lv devices, made for the packet buffer of a low-power radio baseband. One word is one row, so a row is written and read whole and no cell is ever half-selected. The cell is a fully differential read-decoupled 9T: two NMOS read devices, gated by the storage nodes, discharge BL or BLB through a footer switched by RWL, so a read never loads a storage node and read stability equals hold stability. The macro runs from 1.08 to 1.32 V and -40 to 85 C, retains its data in power-down with the periphery switched off, and has a trimmed, replica-biased sense-enable delay.

```
            ADDR EN WE PD RST_N CLK        DIN[15:0]        TRIM[2:0]
                   |                          |                |
           +-------v--------+  sense_start    |   +------------v-----------+
           |   sequencer    |-----------------|-->| sense-enable delay line|--- SAE
           |  (VDD, kit     |                 |   |  (VDDP, replica bias)  |
           |   cells)       |                 |   +------------------------+
           +--+---+---+--+--+                 |
   A[3:0],    |   |   |  | sleep, sleep_main  |     VDD --+
   rwl_en,    |   |   |  +----------------------> header (trickle + main) --> VDDP
   wwl_en,    |   |   | clamp                 |
   we, pre_n  |   |   |                       |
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

The macro has one supply. The array, the sequencer, the word-line and bitline clamps, the DOUT isolation and the header gate drivers stay on VDD in power-down. Every other block sits on VDDP, a rail fed from VDD through a two-step PMOS header, and every n-well is tied to VDD. The ports, the operation and the power-down order are in the datasheet (doc/datasheet.rst).

## Results

Every figure below comes from the schematic (no block is drawn yet), with junction areas and estimated wire loads. Run S1 is `signoff run signoff/ebepacketsram.toml -j 4` on the committed sources, and run M1 is `make march` at tt on the same sources.

| row | limit | figure | corners | view | run |
|---|---|---|---|---|---|
| function_typical (march words) | at least 48 | 48 | tt | schematic | M1, S1 |
| retention (words after power-down) | at least 16 | 16 at tt, other corners not run | tt | schematic | M1, S1 |
| read access at the trimmed code | at most 4.0 ns | 1.45 (tt), 2.56 (ss), 0.91 (ff), 1.88 (sf), 1.88 (fs) | all | schematic | S1 |
| bitline split at SAE after trim | at least 50 mV | 696 to 871 mV, trimmed code 0 | all | schematic | S1 |
| write, WWL to 90% of VDD | at most 2.0 ns | 0.18 (tt), 0.28 (ss), 0.12 (ff), 0.22 (sf), 0.22 (fs) | all | schematic | S1 |
| read SNM, mean minus 3 sigma | at least 150 mV | 385 mV worst (fs) | all, 20 samples | schematic | S1 |
| write margin, mean minus 3 sigma | at least 150 mV | 329 mV worst (sf) | all, 20 samples | schematic | S1 |
| sense amplifier offset sigma | at most 12.5 mV | 8.9 mV worst (fs) | all, 20 samples | schematic | S1 |
| wake-up to first correct read | at most 25 ns | 21.2 ns at tt | all | schematic | S1 |
| write energy at 100 MHz | at most 2.5 pJ | 3.00 pJ, unmet | tt | schematic | S1 |
| power-down leakage (stretch) | at most 300 nA | 30 nA | tt | schematic | S1 |
| power-down leakage at 85 C (stretch) | at most 2 uA | see S1 | ff | schematic | S1 |
## Building and testing

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Python 3 with numpy and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make` | builds the sequencer views, the generated netlists and decks, then runs the write and trim benches at tt and prints the write time, the read access and the split, with a line per bench (about 8 minutes) |
| `make test` | the pytest tests, then `signoff run` on every configuration in signoff/ |
| `make march` | the whole-macro march at one corner (`CORNER=tt` by default; other corners also need `MARCH_ALL_CORNERS=1`) |
| `make sequencer-test` | the sequencer's self-checking testbench on the RTL and on the mapped netlist |

CI runs `.ci/run`, which installs numpy and pytest in a virtual environment, runs `make test` and prints the pending list.

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE block a file; column.spice, array.spice, ebepacketsram.spice and read_path.spice are typed out by cells/make_netlists.py |
| rtl/ | the sequencer in SystemVerilog, its d_cosim wrapper and the make rules of its two views |
| scripts/ | the generators of the two sequencer views |
| benches/ | the ngspice decks; the whole-macro decks are typed out by benches/make_decks.py, and benches/march.py runs the six parts of the march |
| measure/ | the read SNM and write margin extraction |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/ and the planted fault in tests/faults/ |
| doc/ | the datasheet, the design review, the design notes and the plots |
