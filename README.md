# una-bated

una-bated is a 16-word by 16-bit SRAM macro for SKY130 at 1.8 V, built as the scratchpad of a radiation-tolerant processor. Every column watches its own supply current. A cell that flips draws charge through its column's virtual VDD and GND rails. Each rail passes through a slow series device, and a sensing cell compares the rail with a replica rail of the same device and capacitance, so that supply ripple and steps reach both alike while an upset moves only the column's rail. A source-driven detector on trimmed unit tails turns the difference into current, and a first stage and a set-reset latch raise the column's flag. At power-up a search in the calibration logic steps each of the 32 sensors from its most sensitive trim until two reads no longer trip it, then adds one step of margin.

The macro has no column multiplexer, so column i holds bit i of every word. The array uses plain 6T cells on ordinary logic rules, with precharge, write drivers and a StrongARM sense amplifier in every column. Accesses are self-timed from the rising edge of CLK. While a column is written, a fast PMOS holds its VDDV at VDD and MASK holds its sensors idle until about 1 ns after the word line closes.

```
                 VDD
                  |
        +---------+----------------------------------------+
        |  sense_vdd: series pfet and replica rail, matched |
        |  source-driven detectors on unit tails, 4-bit     |--FIREP--+
        |  trim, CAL guard, write bypass (WEC)              |         |
        +---------+----------------------------------------+         v
                  | VDDV (pull-ups and n-well of the column)     flag_latch --> FLAG[i]
   WL0..15 --> [ 16 x bitcell ] <--> BL/BLB <--> precharge       (FP, FN,
                  | GNDV                  write_driver           CLR edge)
        +---------+----------------------+ sense_amp --> Q[i]        ^
        |  sense_gnd: series nfet and    |                           |
        |  leaking replica, read bypass, |---------FIREN-------------+
        |  PMOS detectors, 4-bit trim    |
        +---------+----------------------+
                  |
                 VSS
   column i of 16; shared: row_decoder, timing, bias (VBN, VBP)

   CLK RST_N EN WE ADDR DIN WMASK CLR --> una_bated_cal --> core port, CAL, TP/TN trims
                                                        --> BUSY, CAL_FAIL
```

## Results

Every figure below comes from the schematic (leaf cells netlisted by xschem, the levels above with estimated wire loads). The column is drawn (see Layout), but the extracted column does not yet detect, so the sign-off still simulates the schematic. Unless a row says otherwise, the figures come from one CI run, `bash .ci/run` on a clean clone of commit f73e5a6, which ran `signoff run -j 4` on signoff/column_core.toml and signoff/una_bated.toml (sign-off figures at the five corners of the specification and in four mismatch samples at tt). A dash marks a run in which a strike was missed, so the bench printed no delay.

The two read noise margin rows come from `signoff sim signoff/una_bated.toml snm --corner tt,ss,ff,sf,fs -j 4` on commit 0927100, and the CI runs of commits e5c4b00 and a56e923 gave the same figures. The margin is that of a cell at the column's read bias: its word line and both bitlines at VDD, and its rails at the levels that both sensing cells give while the column reads word 15. The second row, a limit of the project's own, shows that the sweeps leave that bias in place.

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Macro errors (calibration, 16 writes and reads, one upset, clear) | 0 | 0 | 0 | 0 | 0 | 0 |
| Calibration length (cycles) | 64 | 36 | 36 | 36 | 36 | 36 |
| False flags over the writes and reads | 0 | 0 | 0 | 0 | 0 | 0 |
| Standby current, array and all sensors (uA) | 35 at tt | 22.5 | | | | |
| Upset to flag in the macro (50 fC, idle cycle, ns) | | 0.89 | 1.20 | 0.82 | 0.88 | 1.44 |
| Upset to flag at the top codes, 1.1 Qc to 1 pC, idle, CLR edges and mask release (ns) | 3 | - | - | 1.37 | - | - |
| Upset during a read of another word, to flag (ns) | 3 | - | - | 2.07 | - | - |
| Smallest VDDV drop, 1.1 Qc n-drain (mV) | | 119 | 90 | 148 | 100 | 103 |
| Smallest GNDV rise, 1.1 Qc p-drain (mV) | | 160 | 140 | 178 | 116 | 135 |
| False flags under 100 mV pp ripple at 10, 50 and 200 MHz | 0 | 0 | 0 | 0 | 0 | 0 |
| False flags across a 100 mV supply step in 100 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| False flags under 200 mV pp ripple (stretch) | 0 | 0 | 16 | 0 | 0 | 16 |
| Read access, word line to sense output, far column (ns) | 4 | 1.80 | 2.90 | 1.38 | 2.78 | 2.18 |
| Read noise margin, mean minus 3 sigma of 30 samples (mV) | 100 | 350 | 363 | 296 | 284 | 341 |
| Largest movement of the snm bench's bitlines and rails from their read levels, 30 samples (mV) | 5 | 0.95 | 0.87 | 1.18 | 0.92 | 1.89 |
| Bias settled after the supply reaches 1.62 V (us) | 5 | 1.40 | 1.74 | 1.18 | 1.37 | 1.41 |

Under mismatch (four samples at tt): the upset bench flags every strike in one sample (2.56 ns) and misses p-drain strikes in the other three, the ripple bench raises 1 or 2 false flags in each sample after calibration ends in CAL_FAIL after 51 cycles, and the drift bench (trims found at 125 C and 1.98 V, reads under ripple at -40 C and 1.62 V; trims found cold, 1.1 Qc strikes hot) gives 0 false flags and flags in 1.47 to 1.83 ns. The GND sensor alone misses its 1.1 Qc p-drain strikes at code 10 at every corner. Every unmet row stands in `signoff/pending` with its figure and reason, and the design notes give the causes and the cells tried on the column benches since. The threshold of every trim code of both sensing cells at each corner is plotted in doc/threshold.png (`make threshold-sweep` and `make plots`), and doc/crossings.rst holds each block's shortest bench at the crossings of the range (`make crossings`).

## Layout

![column_core](doc/column_core.png)

column_core, one column of the macro, is drawn by `layout/column_core.tcl` (shown above on its side). It is 14.01 um wide, three bitcell pitches, and 306.66 um long: the 16-word array keeps the left pitch with the sensing cells' capacitors beside it, and the sensing cells and the flag latch stand below word 0. In the CI run above it gave 0 DRC errors in Magic's full rules and in the KLayout deck, matched in LVS, and extracted in signoff/column_core.toml. Its one row, an idle 1.1 Qc n-drain strike on word 15 of the extracted column at tt, is missed there and flagged in 0.83 ns on the schematic; the design notes give the cause.

## Run time

The minutes below are from the CI run of commit f88d0fe, `bash .ci/run` on a clean clone with the shared lock beside it, an empty HOME and no other simulation on the 8-core machine (`python3 benches/run_minutes.py build/signoff/una_bated` in its clone). A whole-core run holds 4.2 to 4.8 GB, so `make test` runs four sign-off jobs at once (`SIGNOFF_JOBS`). Each ngspice run uses one thread, so the summed run time is close to the CPU time. The whole CI run took 94 minutes, nearly all of it in the sign-off's spec check of una_bated (5563 s); column_core's checks took under a minute. That is longer than the 60 minutes asked, and the summed 362 minutes would take over three hours on two cores; the pending list says so.

| Bench | Runs | Longest run (min) | Summed run time (min) | Wall (min) |
|---|---|---|---|---|
| macro | 5 | 19.6 | 82.5 | 29.1 |
| ripple | 9 | 19.6 | 157.2 | 48.7 |
| upset | 9 | 8.8 | 65.8 | 22.6 |
| drift | 4 | 7.2 | 24.3 | 9.6 |
| snm | 150 | 0.2 | 18.1 | 7.7 |
| startup | 5 | 2.7 | 12.9 | 5.2 |
| access | 5 | 0.3 | 1.5 | 1.5 |
| all | 187 | | 362.4 | 92.7 |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | rising edge starts an access |
| RST_N | in | low resets the logic, rising starts the calibration |
| EN, WE | in | access enable, write (1) or read (0) |
| ADDR[3:0] | in | word address |
| DIN[15:0] | in | write data |
| WMASK[15:0] | in | bits written |
| DOUT[15:0] | out | read data, held until the next read. DOUT is the sense amplifier's output with no buffer; the read access row holds for the column's 10 fF of wire and one standard-cell input (sky130_fd_sc_hd__buf_1) placed at the macro edge, so register DOUT there |
| FLAG[15:0] | out | column upset flags, asynchronous |
| CLR | in | clears every flag on its rising edge, asynchronous |
| BUSY | out | calibration running; high from reset until the calibration ends |
| CAL_FAIL | out | a sensor ran out of trim |

The port inputs must be stable from before the rising edge of CLK until its falling edge. A flag can be cleared only once its sensor has settled, so CLR should rise at least 60 ns after the flag. Calibration overwrites words 0 and 1, so you should write the memory only after BUSY has fallen. A column is blind while its write mask holds the sensors (MASK), and a read whose column flags in the same cycle must be treated as invalid, because a large strike on another cell of that column can pull its bitline.

## Getting started

On a fresh machine with the tools below, the main job runs the whole macro at the typical corner and prints its figures:

    make macro

The tests (Python measurement tests, the logic test and `signoff run` on every configuration) run with:

    make test

Three longer jobs run outside CI. `make threshold-sweep` measures the threshold of every trim code of both sensing cells at the five corners through `signoff sim`, and `make plots` draws them into doc/threshold.png. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and process ranges and writes doc/crossings.rst. `python3 benches/run_minutes.py` prints each bench's minutes from the last sign-off run folder.

`make layout` draws column_core into build/layout, and `make layout-drc`, `make layout-klayout` and `make layout-abut` give Magic's full DRC count, the KLayout deck's item count and the DRC count of abutted, mirrored copies for the cell named by `LAYOUT_CELL`. `make layout-png` renders doc/column_core.png.

## Tools

| Tool | Used for |
|---|---|
| xschem | netlists of the leaf cells |
| ngspice 45 with d_cosim | every bench |
| Verilator | the calibration logic and the bench sequences, in d_cosim and in the logic test |
| Python 3 with numpy and pytest | measurements and their tests (installed into build/venv) |
| Magic, netgen and KLayout | the column's layout, its DRC, LVS and extraction |
| signoff | the project's sign-off, which this project needs to judge its rows |
| SKY130 PDK under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |

`signoff run` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| layout/ | the Magic script that draws column_core, and the dummy devices that LVS adds to the sensing cells |
| spice/ | hand-written levels above the leaves, with estimated wire loads |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks run by signoff, their SystemVerilog sequences in benches/drivers/, and benches/sweeps/ for longer runs outside CI |
| python/una_bated/ | measurements |
| tests/ | Python tests, tests/logic/ for the logic test, tests/cases/ for inputs |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes, crossings and the threshold plot |
