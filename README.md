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

Every figure below comes from the schematic, because no block is drawn yet, with junction areas on every device and estimated wire loads. They were printed by run C1: `.ci/run` on a clean clone of commit fd2d224 on 2026-12-23, which took 33 minutes on 8 cores. C1 ended in SIGNOFF FAIL only because the wakeup row at sf was missing from the pending list. Run C2, the same command on commit 0cee77b with that row added, printed the same figures, ended in SIGNOFF OPEN and took 31 minutes.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| march words (function_typical, function) | at least 48 | 48 | not run | not run | not run | not run |
| words retained over power-down (retention) | at least 16 | 16 | not run | not run | not run | not run |
| read access at the trimmed code (ns) | at most 4.0 | 1.45 | 2.56 | 0.91 | 1.88 | 1.88 |
| bitline split at SAE after trim (mV) | at least 50 | 747 | 871 | 696 | 705 | 686 |
| trimmed code | | 0 | 0 | 0 | 0 | 0 |
| read access at code 3 (ns) | printed | 1.55 | 2.76 | 0.96 | 2.00 | 2.00 |
| split at code 3 (mV) | printed | 871 | 972 | 767 | 807 | 806 |
| write, WWL to 90% of VDD (ns) | at most 2.0 | 0.18 | 0.28 | 0.12 | 0.22 | 0.22 |
| read SNM, mean minus 3 sigma, 20 samples (mV) | at least 150 | 458 | 426 | 482 | 437 | 385 |
| write margin, mean minus 3 sigma, 20 samples (mV) | at least 150 | 427 | 399 | 460 | 329 | 390 |
| sense amplifier offset sigma, 20 samples (mV) | at most 12.5 | 8.6 | 8.2 | 8.9 | 7.6 | 8.9 |
| wake-up to the first correct read (ns) | at most 25 | 21.2 | 22.2 | 20.7 | no figure | 21.6 |
| write energy at 100 MHz (pJ) | at most 2.5 | 3.00, unmet | | | | |
| power-down current (nA, stretch) | at most 300 | 30 | | | | |
| power-down current at 85 C (nA, stretch) | at most 2000 | | | 1922 | | |

The wakeup bench also prints the lowest VDD behind the package (1.168 V at tt, 1.057 V at fs) and the peak supply current during the wake-up (3.7 mA at tt, 5.3 mA at ff), which is over the 3 mA the plan budgets for the trickle header. The sense amplifier's offset has a systematic part of about -3.5 mV at every corner. With the cell's read current of 110 uA at tt, the bitlines split by hundreds of millivolts before SAE even at code 0, so the trim search takes code 0 at every corner.

The read butterfly at tt (doc/butterfly_tt.png, sample 1 of the cell_margins row) and the trim sweep at tt (doc/trim_tt.png) are drawn by doc/make_plots.py from the run folders of C1, on the schematic.

## CPU time

The CPU time of each bench in run C1, where every ngspice run has one thread. The march figure is the sum over its six parts, the others are the time of one run.

| bench | runs in CI | one run | whole bench |
|---|---|---|---|
| march | 1 (tt) | 9.6 to 13.2 min a part, 15.3 min wall | 67 CPU min |
| cell_margins | 5 x 20 | under 1 s, plus the extraction | 1.5 min |
| sense_offset | 5 x 20 | 10 s | 16 min |
| write | 5 | 12 s | 1 min |
| trim | 5 | 6.6 to 14.5 min | 42.5 min |
| wakeup | 5 | 6 to 8 min (sf stops after 1.3 min) | 25.8 min |
| energy | 1 | 8.6 min | 8.6 min |
| leakage | 2 | 4.8 to 6.7 min | 11.4 min |
| logic | 1 | under 1 s | |

Before the march was split, a four-access version of it (nine clock cycles with reset and wake-up) took 6.9 CPU minutes at tt, and 3.6 CPU minutes once the XSPICE truncation tolerance was restored, about 30 CPU seconds for each access of the whole macro. The runs of trim, wakeup, energy and leakage are wall times of single-thread runs on a loaded machine, read from their run folders.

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
