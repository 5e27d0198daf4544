# una-bated

una-bated is a 16-word by 16-bit SRAM macro for SKY130 at 1.8 V, built as the scratchpad of a radiation-tolerant processor. Every column watches its own supply current. A cell that flips draws charge through its column's virtual VDD and GND rails, a sensing cell on each rail turns that charge into a voltage step against a trimmed threshold, and a set-reset latch raises the column's flag. At power-up a search in the calibration logic steps each of the 32 sensors from its most sensitive trim until reads no longer trip it, then adds one step of margin.

The macro has no column multiplexer, so column i holds bit i of every word. The array uses plain 6T cells on ordinary logic rules, with precharge, write drivers and a StrongARM sense amplifier in every column. Accesses are self-timed from the rising edge of CLK.

```
                 VDD
                  |
        +---------+----------------------------------------+
        |  sense_vdd (slow series pfet, replica rail,      |
        |  detector, 4-bit trim, guard, skewed inverter)   |--FIREP--+
        +---------+----------------------------------------+         |
                  | VDDV (pull-ups and n-well of the column)          v
   WL0..15 --> [ 16 x bitcell ] <--> BL/BLB <--> precharge      flag_latch --> FLAG[i]
                  | GNDV                  write_driver           (FP, FN,
        +---------+----------------------+ sense_amp --> Q[i]    CLR edge)
        |  sense_gnd (series nfet, read  |                           ^
        |  bypass, detector, trim)       |---------FIREN-------------+
        +---------+----------------------+
                  |
                 VSS
   column i of 16; shared: row_decoder, timing, bias (VBN, VBP)

   CLK RST_N EN WE ADDR DIN WMASK CLR --> una_bated_cal --> core port, CAL, TP/TN trims
                                                        --> BUSY, CAL_FAIL
```

## Results

Every figure below comes from the schematic (leaf cells netlisted by xschem, the levels above with estimated wire loads), at tt, 1.8 V and 25 C unless the row says otherwise. The Run column gives the command that made it, each with `--samples 0` unless a sample count is given. No layout exists yet.

| Figure | Specification | Measured | Run |
|---|---|---|---|
| Macro errors (calibration, 16 writes and reads, one upset, clear) | 0 | 0 | `signoff sim signoff/una_bated.toml macro --corner tt` |
| Calibration length | at most 64 cycles | 48 cycles | same |
| False flags over the writes and reads | 0 | 0 | same |
| Standby current, array and all sensors (transient, clock stopped) | at most 35 uA | 13.6 uA | same |
| Upset to flag in the macro (50 fC, idle cycle) | at most 3 ns | 0.69 ns (VDDV drop 163 mV) | same |
| Upset to flag, 1.1 Qc to 1 pC, either node and value, at code 15 | at most 3 ns | 1.45 ns | `signoff sim signoff/una_bated.toml upset --corner tt` |
| Upset during a read of another word, to flag | at most 3 ns | 1.72 ns | same |
| Critical charge, n-drain and p-drain | | 13.2 fC, 50.6 fC | same |
| VDDV drop at 1.1 Qc (n-drain) | | 115 mV | same |
| Blind window after a write with CLK held high | | 2.91 ns | same |
| False flags under 100 mV pp ripple at 10, 50 and 200 MHz | 0 | 0 | `signoff sim signoff/una_bated.toml ripple --corner tt` |
| False flags under 200 mV pp ripple (stretch) | 0 | 0 | same |
| Read access, word line to sense output | at most 4 ns | 1.84 ns (ss: 3.03 ns) | `signoff sim signoff/una_bated.toml access --corner tt` (and `--corner ss`) |
| Read noise margin, mean minus 3 sigma of 30 samples | at least 100 mV | 369 mV (worst corner ff: 309 mV) | `signoff sim signoff/una_bated.toml snm` (all corners, 30 samples) |
| Bias settled after the supply reaches 1.62 V | at most 5 us | 1.44 us (ss: 1.84 us, ff: 15.2 us) | `signoff sim signoff/una_bated.toml startup` (all corners) |

The design is built for the typical corner in this release. In the macro runs of `signoff run`, every sensor still trips after calibration at ss, ff and fs (CAL_FAIL, 16 false flags, 33 errors), and at sf the upset is missed (1 error). The upset bench misses 1.1 Qc strikes at all four other corners, and the bias start-up takes 15.2 us at ff. Every unmet row stands in `signoff/pending` with its figure and reason.

## Run time

The sign-off holds 19 whole-core runs (macro and access at five corners, ripple at five corners and four mismatch samples) beside the column, snm and start-up runs. A whole-core run holds about 4 GB, so `make test` runs at most five sign-off jobs at once (`SIGNOFF_JOBS`). Inside the CI run started on a clean clone on this 8-core, 24 GB machine, one macro run took 26 minutes of analysis at tt and 32 minutes at ss, and one ripple run 29 minutes at tt. That CI run took 108 minutes, far past the specification's aim of 30 minutes. It built everything, passed the Python tests and the logic test, and ended SIGNOFF FAIL only on a pending row for calibration under which nothing failed; that row has since been removed, and every other failed item was open in the pending list.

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
| DOUT[15:0] | out | read data, held until the next read |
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

## Tools

| Tool | Used for |
|---|---|
| xschem | netlists of the leaf cells |
| ngspice 45 with d_cosim | every bench |
| Verilator | the calibration logic, in d_cosim and in its quick test |
| Python 3 with numpy and pytest | measurements and their tests (installed into build/venv) |
| signoff | the project's sign-off |
| SKY130 PDK under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |

`signoff run` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | hand-written levels above the leaves, with estimated wire loads |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks run by signoff, and benches/sweeps/ for longer runs outside CI |
| python/una_bated/ | measurements |
| tests/ | Python tests, tests/logic/ for the logic test, tests/cases/ for inputs |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review and design notes |
