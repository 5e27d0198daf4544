Design notes
============

These notes keep each design failure met while the first circuit was built, with its cause and its fix. Figures are from the schematic at tt (1.8 V, 25 C) unless a note names another corner, and each names the bench that gave it.

Sensing cells
-------------

The first sensing cells did not detect
   The first ``sense_vdd`` and ``sense_gnd`` coupled the rail step onto a ratioed detector node through a capacitor. The upset bench saw no flag at code 15 for 1.1 Qc. The rail recovered through the fast series device (the plan's 0.25 ns time constant) in about 0.13 ns above the threshold, while the detector, at about 0.5 uA, needed close to 1 ns to move its node by the inverter's trip step. The charge it could move in that time was well under 1 fC. The fix was the redesign below.

An AC-coupled node fought its own load
   A detector node that is both AC-coupled and held by a DC load recovers at the rate of that load, so a threshold set by the load also sets how much of the step is lost before the inverter responds. Faster loads lost the step, slower ones held write tails for tens of ns. The redesign moved the coupling to the detector's source and the trim to its tail.

A PMOS detector had too shallow a slope
   A PMOS detector gate-driven by VDDV gave about 55 to 66 mV of gate step per e-fold of current in weak inversion, so code 15 needed more than the 100 mV drop that one flip gives. An NMOS driven at its source gives about 31 mV per e-fold at the same current, which the current design uses (``MD``, W 4 L 0.15).

Narrow mirrors did not match
   Load mirrors of minimum width spread the thresholds of the sensors by more than a trim step in the first mismatch samples. The load and the tail are built from units of W 0.42 to 0.5 and L 0.62 to 9, whose area sets the matching.

Starved stages were too slow
   Inverters after the detector starved to 100 nA took more than 2 ns to fire. The stage after the detector is a low-threshold PMOS against a sink of two bias units, followed by a long-channel buffer and a minimum inverter. A 1.1 Qc n-drain strike now sets the flag 1.19 ns after it starts (upset bench at tt).

The rail time constant conflicted with ripple
   A 0.25 ns rail recovers before a 0.5 uA detector responds, while a 1 ns rail passes more than the guard's 30 mV of 200 MHz ripple to the detector. The series devices are now slow (about 30 kohm on the rail), and the detector's gate hangs from a replica rail of the same time constant (``MR`` and an 80 fF MIM capacitor), coupled through an accumulation capacitor. Supply ripple then moves the detector's gate and source alike. With an inversion capacitor a fifth of the replica ripple was lost to the substrate, and the detector still saw 13, 7 and 2 mV pp at 10, 50 and 200 MHz for 100 mV pp on VDD. A write bypass (``MB``, driven by MASK) holds VDDV at VDD while a column is written, so writes do not see the slow rail.

A code that tripped at rest collapsed the detector source
   At codes that trip at rest the load starved the detector and its source node fell to ground, so a step back to a higher code took microseconds. A clamp device a quarter of the detector's width feeds the tail when that happens, and a code change now settles in tens of ns.

The GND sensor does not see n-drain strikes
   An n-drain strike on the node holding 1 draws its charge from VDDV through the cell's pull-up, and GNDV moves by about -5 mV (upset bench, ``drop_gnd_mv``). The GND sensor is kept for p-drain strikes and for the read bypass; the VDD sensor covers every upset.

Thresholds
----------

The threshold sweep (``make threshold-sweep``, the deck ``benches/sweeps/threshold.sp``, run outside CI) steps each rail of one sensing cell through 1 kohm into its rail capacitance and bisects the smallest step that fires within 3 ns, at every code with the guard off and on. The run below is at tt, 1.8 V and 25 C.

.. list-table:: Step threshold in mV, tt, make threshold-sweep
   :header-rows: 1

   * - Code
     - VDD sensor
     - VDD sensor, guard on
     - GND sensor
     - GND sensor, guard on
   * - 0
     - trips at rest
     - trips at rest
     - trips at rest
     - trips at rest
   * - 1
     - trips at rest
     - trips at rest
     - trips at rest
     - trips at rest
   * - 2
     - 16
     - trips at rest
     - trips at rest
     - trips at rest
   * - 3
     - 21
     - trips at rest
     - trips at rest
     - trips at rest
   * - 4
     - 25
     - trips at rest
     - 105
     - trips at rest
   * - 5
     - 28
     - trips at rest
     - 166
     - trips at rest
   * - 6
     - 32
     - trips at rest
     - 178
     - trips at rest
   * - 7
     - 35
     - trips at rest
     - 188
     - 162
   * - 8
     - 39
     - trips at rest
     - 194
     - 174
   * - 9
     - 42
     - trips at rest
     - 202
     - 183
   * - 10
     - 46
     - 23
     - 209
     - 190
   * - 11
     - 49
     - 30
     - 216
     - 198
   * - 12
     - 53
     - 35
     - 221
     - 203
   * - 13
     - 57
     - 40
     - 228
     - 210
   * - 14
     - 63
     - 46
     - 233
     - 215
   * - 15
     - 67
     - 52
     - 240
     - 221

At code 15 with the guard off the VDD sensor fires at 67 mV, below the smallest VDDV drop of an upset (115 mV, upset bench at tt), and its steps are 3 to 5 mV above code 2. The guard takes 16 mV off the code 15 threshold, less than the 30 mV the plan asked for, and holds codes 0 to 9 tripped at rest, so calibration ends the VDD sensors at code 10 or above. The GND sensor's thresholds are far higher (105 to 240 mV) and rise in a large step between codes 4 and 5. GNDV rises by 142 mV under a 1.1 Qc p-drain strike and by 232 mV under 1 pC (upset bench at tt), both below its code 15 threshold, so at code 15 the VDD sensor flags every strike and the GND sensor adds nothing. Lower codes found by calibration can still let it fire first.

Periphery and array
-------------------

The sense amplifier offset came from its latch
   With a latch pair of W 1 um the StrongARM's offset was set by the latch's mismatch rather than the input pair's. The latch pair is now as wide as the input pair, and the two internal nodes drive equal inverter loads so that the state of the output latch adds no offset. The input offset sigma is about 13 mV over 16 mismatch samples at tt.

The read noise margin sweep started metastable
   A DC sweep of the forcing sources under ngspice's hs compatibility mode started from an operating point with both storage nodes near 0.78 V and gave half curves. The snm bench now starts the column from set states, lets it settle, and ramps each forcing source in a transient. The square is found in Python (``benches/snm_square.py``).

Simulation
----------

Storage states set by ``.ic`` made the operating point slow
   With ``.ic`` on 576 storage nodes, the first operating point of a whole-core transient took 8 to 10 minutes of gmin steps. A plain ``op`` took 2 s but left the cells balanced (q and qb near 0.78 V). Current sources drawing 50 uA from each low node fixed this at tt, but at ss (-40 C) they pulled the bitlines to -0.8 V, so whole columns started wrong and the access bench's write of 0 found the cell already low. The whole-core benches now start from fading pulls (``benches/core_start.py``): 2 kohm from each storage node to the rail it must start at, faded to nothing over 5 ps. The operating point settles in seconds at tt and ss, and access at ss gives 3.03 ns.

KLU against the default solver
   The whole-core access run took 11 to 13 minutes with the default sparse solver and 7.5 minutes with KLU, with the same figures. Every bench runs with KLU (``[spice]`` options of the configuration). KLU breaks ``.noise``, which no bench uses yet.

ngspice crashed on a long bridge line
   Whole-core decks crashed with a segmentation fault or a bus error before the first time step, depending only on the length of the deck: a comment of 15 characters added to the title line was enough. Splitting the one output bridge of the logic (168 ports, a joined line of 2.2 kB) into groups of 16 ports stopped every crash seen, in six variants of the deck that had crashed.

A resume after a stop never converged
   The macro and ripple benches first ran the calibration, stopped when BUSY fell and resumed with the user sequence. Every resume after a ``stop`` in these decks ended in "Too many iterations without convergence", and the analysis then crawled forward one step at a time. Both benches now run one transient with the user sequence at a fixed start, the 51st falling edge after the reset release, the latest that BUSY can fall. The bench checks that BUSY has fallen by then.

A whole-core run holds 4 GB
   Every whole-core ngspice run reaches about 4 GB as soon as it has read the deck, with or without KLU and the logic, against 0.8 GB for the column of the upset bench. With eight at once the machine (24 GB) killed runs for lack of memory. The sign-off runs at most five jobs at once (``SIGNOFF_JOBS`` in the Makefile).

The GND sensors finished calibration one code too low
   In the first macro run the GND sensor of column 0 was still clean at the first sample of code 0 and so finished at code 1, then tripped at rest about 100 ns after its code had changed, and its flag stood after calibration. The trims went from code 15 in reset to code 0 one cycle before the first clear, 80 ns before the first sample. The logic now holds the trims at code 0 from reset, so that they have settled before the first sample.

The sensors fail hot and cold
   The threshold sweep at 1.8 V with the tt models (``make threshold-sweep`` with the temperature set) shows every code of both sensors tripping at rest at 125 C. At -40 C the VDD sensor's code 15 falls to 57 mV (guard off) and the upset bench at ss and sf misses 1.1 Qc strikes whose drops of 79 and 86 mV lie above it, so the detector is too slow there as well. The first release is built for tt; the corners stand in the pending list.

A preset flag is an error of the macro bench
   A patched copy (``tests/cases/flag_preset_fire_cut.patch``) cuts FIRE from every flag latch and sets the flag of column 15 just after calibration, so that the upset finds its flag already set. The macro bench at tt on that copy (``signoff sim signoff/una_bated.toml macro --corner tt``) gave errors = 1 (false_flags = 1, every read correct, calibration in 9 cycles, standby 27.7 uA). That run was made before the strike was sampled into a PWL and before trtol was raised to 7; the patch was then brought to the present bench and not run again. It is kept as a test case and is not yet a planted fault.

The macro's strike was stepped over
   The first macro runs at tt missed their upset: the 50 fC strike moved VDDV by 53 mV and the cell did not flip, while the upset bench flipped the same cell with 14.5 fC. The run's steps of up to 0.5 ns skipped most of the 100 ps double exponential. Sampled into the corners of a PWL, the same strike flips the cell and drops VDDV by 147 mV (a 42 ns run of the macro deck with the strike moved to 35 ns).

FIRE outlasts the upset by about 30 ns
   With the strike resolved, the macro at tt flagged its upset in 0.69 ns but column 15 was still flagged after the clear, which came 30 ns after the strike. In the column of the upset bench with a clear added, FIRE of the VDD sensor stays high from 2 ns to 32 to 34 ns after a 50 fC strike at codes 10 to 14, long after the detector node has recovered (by 10 ns), because the first stage after the detector pulls its output down with only two bias units (about 100 nA). A clear before FIRE falls leaves the flag set, since set dominates. The macro bench now clears 60 ns after its upset, and the datasheet asks for CLR at least 60 ns after a flag rises. A stronger pull-down in that stage would shorten the wait but moves the trip point, and is left for the next release.

BUSY was read on the edge it falls on
   Four mismatch samples of the ripple bench at tt reported BUSY still high at the end of calibration. Those runs read BUSY exactly at the 51st falling edge from the reset release, the edge on which a calibration ending in CAL_FAIL drops it. Both benches now read BUSY 10 ns later, and the CI run gave 51 cycles at ss, ff and fs and 7 to 8 false flags in each mismatch sample.

