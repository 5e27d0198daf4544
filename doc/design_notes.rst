Design notes
============

These notes keep each design failure met while the circuits were built, with its cause and its fix. Figures are from the schematic at tt (1.8 V, 25 C) unless a note names another corner, and each names the bench that gave it. The first sections keep the sensing cells of the first release, which the second release replaced.

First sensing cells
-------------------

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

VDD sensing cell
----------------

The second VDD sensor compares VDDV with a replica rail. A series pfet (W 0.42, L 1) and an identical replica pfet feed VDDV and the replica rail, whose MIM load stands for the column's rail capacitance. Equal 7 x 7 um MIM capacitors couple VDDV onto the sense detector's source and the replica onto the reference detector's source and onto both detector gates, so supply ripple and steps move gate and source alike. The detectors are source-driven nfets (W 1, L 0.25) behind minimum lvt cascodes, and a self-cascoded PMOS mirror of L 1 copies the reference current into the detector node. The tails are identical units (W 0.42, L 2.5 on VBN), and the trim bits add 1/4, 1/2, 1 and 2 units to the reference tail (the fractions as series stacks); CAL adds half a unit to the sense tail. The first stage is a pfet against a VBN sink, followed by two inverters to FIRE. The cell has 63 devices. Figures below are from ``signoff sim benches/sweeps/sweeps.toml threshold_vdd --corner C``.

Release 1's VDD sensor tripped at rest hot and missed cold
   Its detector node rested 39 to 43 mV below VDD at ff, fs and 125 C, where the lvt first stage already conducted 166 to 229 nA against a sink of two units, so every sensor ended calibration in CAL_FAIL. At ss and sf its gate bias (the supply less one PMOS VGS) was only 0.53 to 0.58 V, the tail left saturation, and the thresholds came out at 88 to 97 mV against drops of 79 and 86 mV. Its rest balance was a ratio of unlike devices (L 6 into L 0.62) that moved by 1.06 e-folds over the corners and 2.3 e-folds under 3 sigma of mismatch, against a trim span of 1.04. The new cell balances counts of identical units at equal drain-source voltage, and its codes 0 to 4 trip at rest and 5 and above stay clean at every corner.

The first rebuilt cell was too slow at code 15
   The first rebuilt cell (80 devices) had a detector node of 2.0 to 2.6 fF that had to fall 0.4 to 0.65 V before its first stage tripped, while a 150 nA branch delivers 1.3 to 2.4 fC in 2 ns. Its threshold within 2 ns at code 15 was 114 to 136 mV, and the upset bench missed 1.1 Qc n-drain strikes at ss and sf. The cell that followed has a node of 1.6 to 1.9 fF and stronger branches. Before the source clamps described below, its threshold within 2 ns at code 15 was 84.9 mV at tt, 86.8 at ss, 88.7 at ff, 80.9 at sf and 105.0 at fs, and at code 8 75.9, 78.9, 73.6, 74.8 and 87.8 mV.

FIRE still outlasts the rail by 12 to 15 ns
   FIRE falls 13.5 ns after VDDV is back within the static threshold at tt, 13.4 at ss, 13.5 at ff, 11.6 at sf and 14.7 at fs, against 10 ns. After an upset the detector node is pulled to about 0.2 V and then recharges only with the small excess of the mirror current over the sense current. Four changes were tried at fs and rejected: a lower clamp on the detector node (12.4 to 13.4 ns, threshold up by 11 to 14 mV), that clamp switched on by FIRE (threshold up to 134 to 137 mV), an extra sink on the first stage's output enabled by FIRE (FIRE chattered for 1 to 3 ns), and a narrower node clamp (1 ns gained). A release within 10 ns needs a faster recovery of the detector node that does not depend on FIRE. The macro bench clears 40 ns after its upset, so the release does not set the flag again there.

The charge budget is not met
   At the smallest drop the sense branch delivers 2.55 fC in 2 ns at tt against 1.71 fC needed for twice the node's capacitance times the trip step (ratio 1.49), 1.3 at ss, 1.6 at ff, 1.0 at sf and 0.66 at fs, against the ratio of 2 that design-review finding 10 asks for. The replica's time constant differs from the rail's by 6.6 to 13.5% (10% asked), and the guard at code 15 is only 2.4 to 6.5 mV.

A tripped code took microseconds to recover
   The first whole-core macro run with both rebuilt cells ended calibration in CAL_FAIL at tt with every flag standing. The column benches had found the codes with a fresh operating point at each step, but the logic steps the codes of a running cell. When a code trips, the detector node runs to the rail and the sense source follows it (the VDD sensor's source to 0.05 V from 0.24 V, the GND sensor's to 1.78 V from about 0.9 V), and its 100 to 160 fF coupling capacitor then recharges with the few nA left between the branches. A step from code 0 to a clean code took 650 ns to clear FIRE in the VDD sensor and more than 900 ns in the GND sensor (a column transient with the codes stepped at 100 ns, CAL high), against the 60 ns of a search step. A clamp on each source, with its twin on the reference source, holds the source near rest. With a VDD clamp of W 0.42, L 1 from VDD and a GND clamp of an lvt pfet of W 1, L 0.35 to VSS, the same step cleared FIRE after 155 ns (VDD) and 104 ns (GND), and the whole-core calibration at tt ended after 36 cycles at codes 10 (VDD) and 9 (GND) without CAL_FAIL (diagnostic copy of the macro deck, cut at 1.15 us). Those clamps were not a tenth of the detectors, as sized: the long clamp has a lower threshold than the detector of L 0.25, took a large share of the tail at rest and raised the VDD sensor's code 15 threshold from 84.9 to 117.6 mV and the GND sensor's code 10 threshold from 145 to 167 mV (threshold sweeps at tt). A VDD clamp of L 8 gives 108 mV at code 15 and clears the step after 193 ns; at L 4, 107 mV and 154 ns. Weaker GND clamps (L 1 or L 2) kept the GND sensor's thresholds (143 mV at code 10) but did not clear the step within 500 ns. The cells keep the L 8 VDD clamp and the L 0.35 GND clamp, and the macro at tt then calibrates in 36 cycles with no false flag and flags its upset after 0.89 ns (``signoff sim signoff/una_bated.toml macro --corner tt``).

GND sensing cell
----------------

The second GND sensor compares GNDV with a replica rail through a source-driven lvt PMOS pair (W 10, L 0.35) on tails of 25 identical units, and the trim moves units between the tails at constant total current. It has 70 devices and draws about 0.6 uA at tt. The threshold sweep and the GND-only upsets below are from ``signoff sim benches/sweeps/sweeps.toml threshold_gnd``, ``upset_gnd`` and ``gnd_rail`` at each corner.

Release 1's GND sensor never flagged by itself
   Its load drew 66 nA against 110 nA planned and its detector 104 nA against 67 nA, because a W of 1.1 um falls in another model bin than the devices it was ratioed to. Its thresholds ran from 94 to 281 mV across the codes, against a p-drain rise of 142 mV at tt. The new cell is built from units of one size at equal drain-source voltage, so its rest balance is a count of units.

The GND sensor's signal is a spike and a short plateau
   A p-drain strike of more than about 2 Qc lifts the struck node above VDDV, and the excess charge circulates through the junction. GNDV then sees a spike of about 50 ps and a plateau of 45 to 60 mV. Near 1.1 Qc the cell flips slowly and GNDV rises by 155 to 196 mV. Larger p-drain strikes therefore give smaller rises than 1.1 Qc, so the GND sensor is judged alone on 1.1 Qc strikes (``detect_gnd_alone``), and the VDD sensor flags the larger ones through the n-well.

A PMOS driven at its source is slower than expected
   The kit's pfets give about 40 mV per e-fold of current at tt when driven at the source, and 46 to 62 mV at 125 C, against 31 to 35 mV for an NMOS. The lvt pair of W 10, L 0.35 was the best case found.

A leakage copy on the replica removes the read-bypass settling at 125 C
   With the array leaking 250 to 290 nA, GNDV rests at 17 to 29 mV, and each time RBYP falls it climbs back from zero over about 10 ns. The replica carries copies of the 16 cells' off devices (gates on the replica, as in the cells), so it rests within 1.6 mV of GNDV and rises alike. The detector node moves less than 13 mV after an access at fs.

The first stage's load sets when FIRE ends
   With a W 2, L 0.9 load the first stage's output recovered over about 20 ns after the detector node fell back, and FIRE lasted 35 ns. A W 2, L 0.55 load ends FIRE 5 to 9 ns after the rail recovers at tt and ff (18 ns at ss, 13 ns at sf), raises the trip to 0.50 to 0.73 V, and draws current only while FIRE is high.

The code that still detects is 10
   The threshold within 2 ns at codes 8, 10 and 15 is 126, 145 and 214 mV at tt, 115, 131 and 190 mV at ss, 148, 173 and 254 mV at ff, 103, 121 and 187 mV at sf, and 285, 302 and 364 mV at fs, against the smallest GNDV rise of a 1.1 Qc p-drain strike of 183, 155, 196, 186 and 139 mV. Code 15 is above the rise at tt, ss and ff, so the logic stops the GND sensors' search at code 10 (``GND_TOP_CODE``) and raises CAL_FAIL beyond it, and the upset bench runs the GND sensor at code 10. Calibration leaves code 8 at every corner (lowest clean code with the guard on is 7). These figures are from before the source clamp described under the VDD sensing cell; with it the thresholds at code 10 are 142 to 318 mV, and the GND sensor alone no longer flags those strikes (see Rows still missed).

The sense source needs headroom above the first stage's trip at fs
   At fs the lvt pair sits only about 0.6 V above ground while the first stage trips at 0.66 V. As the detector node rises, the cascode drags the pair's drain up and the sense current collapses, so the 2 ns threshold is 285 mV at code 8. Biasing the gates from a local copy of VBP, or an lvt cascode, moved fs but lost more at tt and ss. The GND sensor alone misses 1.1 Qc strikes at fs, which stands in the pending list.

Flag latch
----------

The flag latch was redrawn with wires. A set reaches FLAG 0.12 to 0.24 ns after FIRE (``latch_check`` sweep). Its reset pulse from the rising edge of CLR first lasted 0.30 ns at tt (0.23 to 0.48 ns over the corners, same sweep), which proved too short.

A reset pulse of 0.4 ns could not clear the latch at ss
   The calibration at ss ended in CAL_FAIL although every sensor of a column came clean by code 9. A column whose trims step up every 60 ns with a clear at each step (``signoff sim benches/sweeps/sweeps.toml searchcol --corner ss``) showed FIRE low from code 9 on while FP and FN stayed high through every later clear. The delay line of three inverters of L 0.4 gave a reset pulse of 0.40 ns at ss, which ended before FP had fallen, so the hold path, whose gates are FP and rstb, set the latch again. With L 0.8 the pulse lasts 0.56 ns at ff, 0.76 ns at tt, 0.90 ns at fs and 1.10 ns at ss and sf, and the same sweep clears FP and FN at the first clean code at all five corners, also with 10 fF on FP and FN. A set still wins during the pulse, so a strike whose FIRE outlasts the pulse is not lost.

Bias
----

The bias is a beta multiplier in weak inversion: four core PMOS units (W 0.5, L 2) on each side and nfet units of W 0.5, L 4 in a 4 : 32 ratio over a 315 kohm res_high_po, about 76 nA a load unit at tt. Six core PMOS units feed a VBN diode of six nfet load units, six core nfet units a VBP diode of six pfet load units. Each line has a booster that connects a limiter of about 6 uA while the line is under-biased. The lines are designed for 8 pF each, and the bias draws 1.58 uA at tt.

The start-up branch never turned off
   Release 1 pulled its start-up node up through two pfets of L 20 against four nfet units, which could not pull the node below 1.13 V at tt, so the branch drew 264 nA at tt and 408 nA at ff for good, and the L 20 devices stopped the model check at ss. The start-up is now a latch: a core unit pulls its node high once the core runs, and an inverter then turns off the injection device. After start-up the branch draws 1.6 to 53 pA over the corners and crossings (startup bench, ``startup_na``). No device is longer than L 8.

Wide devices did not follow their units
   A single-finger pfet of W 40, L 2 carried 0.63 uA, where 80 units of W 0.5, L 2 at the same gate voltage carry 5.1 uA at tt, which is the kit's narrow-width effect on the threshold. Every ratio device is now made of fingers of the unit width or of vector instances of the unit.

A pfet follower could not pre-charge VBP at both temperature ends
   At -40 C and 1.62 V the follower's replica left its sink under 40 mV of headroom, and at 125 C the lvt replica sat in triode and the follower carried up to five times its replica's current. Both lines now use boosters.

Boosters overshot during the start-up injection
   While the injection drives the core the boosters' references run far above their normal value, and VBP fell 180 mV below its level at tt. The boosters are held off until the latch lets go.

VDD less VBP followed the slow ramp at ff
   With nfet units of L 2, VDD - VBP moved 6 mV between 1.62 V and 1.98 V at ff, which delayed settling on the 100 us ramp to about 4.5 us. Units of L 4 hold the move to 4 mV.

The start-up check must see a bias that never starts
   The startup bench first solves the operating point of the same bias at the full supply, started in its running state by a nodeset, and the ramped lines must come within 5 mV of that level. A run that never gets there prints no settle_us. An earlier version compared against a second copy of the bias, whose own mismatch draw put it 5 to 16 mV away, and three of four samples at tt failed for that reason alone. With the injection device's gate tied low the bench prints no settle_us. The lines settle in 0.85 us at tt, 2.04 us at ss, 0.81 us at ff, 0.91 us at sf and 0.96 us at fs on the fast ramp (``signoff sim signoff/una_bated.toml startup --corner C``).

Read access is judged on the far column
   The access bench simulates one column with its decoder, timing and bias. Each word line is a 16-segment RC of 4 ohm and 0.68 fF a column (4.5 um of minimum metal1), and the other 15 columns' access devices sit on the line in three groups of five. read_ns agrees with the whole core within 1% at tt and ss, and the bench runs in about 35 s instead of about 3 minutes. It gives 1.80 ns at tt, 2.90 at ss, 1.38 at ff, 2.78 at sf and 2.18 at fs (``signoff sim signoff/una_bated.toml access --corner C``).

Calibration
-----------

Each sensor type stops its search at its own top code
   The logic first searched every sensor up to code 14 and parked a sensor still tripping there at 15 with CAL_FAIL. The GND sensor detects a 1.1 Qc p-drain strike only up to about code 10 (see the GND sensing cell), so a GND sensor finished above 10 would leave its column blind to p-drain strikes. The logic now takes ``VDD_TOP_CODE`` (15) and ``GND_TOP_CODE`` (10) as parameters: a sensor still tripping one code below its top is parked at the top with CAL_FAIL, and the margin step never passes the top. The logic test checks sensors first clean at 9, 10, 13, 14 and 15 against both tops (``make logic-test``). The upset bench runs the GND sensor at code 10 and the VDD sensor at 15, and the drift bench's search stops at the same codes.

Column searches with a fresh operating point found codes too low
   The upset and drift benches step the trim of one column with a ``reset`` before each step, so each code starts from its own operating point. The logic steps the codes of running cells, which must first recover from the tripped state of the code before. At tt the column benches find code 8 (VDD) and 7 (GND), and the whole-core calibration 10 and 9 with the first source clamps (diagnostic copy of the macro deck). The benches keep the fresh operating point, which finds the most sensitive codes, so their write-tail and false-flag checks are the harsher case; the codes that the drift bench finds at each end are lower than the logic would leave.

Simulation of the whole core
----------------------------

The macro and ripple sequences come from the logic
   The benches drive the whole core from a SystemVerilog sequence (``benches/drivers``) compiled into the same Verilator model as the calibration logic. Two d_cosim instances, each its own Verilator model, crashed ngspice on loading the second, because both export the same symbols. The sequence waits for BUSY to fall, so a centred calibration shortens every run, and the run stops at the sequence's DONE (``stop when``) without a resume.

The start-up pulls are switches
   The storage nodes start from 2 kohm pulls to their rails opened by a voltage-controlled switch 5 ps after the start (``benches/core_start.py``). Each Newton iteration of the whole core took about a tenth less time than with the earlier fading behavioural sources.

A coarser relative tolerance changed the macro's figures
   With ``reltol=2e-3`` the macro run at tt took 780 s of analysis against 1073 s, and the ripple run 674 s against 984 s, with the same ripple figures. But the macro at tt then gave errors = 1 (column 15 still flagged after the clear), against errors = 0 with the default tolerance on the same netlists. Part of that was the flag latch's reset pulse, which was too short to clear the latch reliably (see Flag latch). With the longer pulse, the macro at ss gave the same errors, calibration cycles and flags at either tolerance in 603 s of analysis against 1164 s, so the macro and ripple decks were set to ``reltol=2e-3``. The next CI rehearsal (``bash .ci/run`` on a clean clone of commit b236ec4) then gave errors = 5 at sf, with word 1 read wrong and columns 0 to 3 flagged before the upset, where the default tolerance gives errors = 0 (``signoff sim signoff/una_bated.toml macro --corner sf`` on the same netlists), and the ripple runs were no faster (1058 s at tt against 1020 s). Every bench keeps the default tolerance. The upset bench is as sensitive: at ``reltol=2e-3`` it flagged a p-drain strike 2 ns after the mask release at tt after 1.30 ns, which the default tolerance misses.

Four whole-core runs at once
   A whole-core run with the rebuilt sensing cells holds 4.2 to 4.6 GB, so the sign-off runs four jobs at once on the 23 GB machine (``SIGNOFF_JOBS``).

Thresholds
----------

``make threshold-sweep`` runs ``threshold_vdd`` and ``threshold_gnd`` through ``signoff sim benches/sweeps/sweeps.toml`` at the five corners, outside CI, and ``make plots`` draws doc/threshold.png from those runs and from the upset bench's smallest drops. Each threshold is the smallest rail step, shaped like an upset and recovered by the series device, that raises FIRE within 2 ns. The run below was made on the netlists of commit 4693c52 (the run that also fed doc/threshold.png). Codes below the lowest clean code trip at rest.

.. list-table:: Threshold within 2 ns in mV, guard off, make threshold-sweep
   :header-rows: 1

   * - Corner
     - VDD lowest clean code
     - VDD code 8
     - VDD code 15
     - GND lowest clean code
     - GND code 8
     - GND code 10
   * - tt
     - 5
     - 98
     - 108
     - 5
     - 149
     - 167
   * - ss
     - 5
     - 102
     - 111
     - 5
     - 132
     - 148
   * - ff
     - 5
     - 97
     - 113
     - 6
     - 175
     - 197
   * - sf
     - 5
     - 101
     - 108
     - 4
     - 125
     - 142
   * - fs
     - 5
     - 108
     - 128
     - 0
     - 280
     - 318

With the guard on, the VDD sensor's thresholds fall by 4 to 8 mV at code 15 and the GND sensor's by 17 to 31 mV at its top codes. The VDD sensor's thresholds lie within 30 mV of each other from code 8 to 15 at every corner, because the dynamic part of the threshold (the charge that the detector node needs within 2 ns) dominates, and they sit above the smallest 1.1 Qc n-drain drop at ss (90 mV in the upset bench at ss) at every clean code. At fs the GND sensor trips at rest at no code, so calibration leaves it at code 1, where it needs 171 mV against a 1.1 Qc rise of about 139 mV.

Periphery and array
-------------------

The sense amplifier offset came from its latch
   With a latch pair of W 1 um the StrongARM's offset was set by the latch's mismatch rather than the input pair's. The latch pair is now as wide as the input pair, and the two internal nodes drive equal inverter loads so that the state of the output latch adds no offset. The input offset sigma is about 13 mV over 16 mismatch samples at tt.

The read noise margin sweep started metastable
   A DC sweep of the forcing sources under ngspice's hs compatibility mode started from an operating point with both storage nodes near 0.78 V and gave half curves. The snm bench now starts the column and the cell under test from set states, lets VDDV settle for 25 ns, and ramps each forcing source in a transient. The cell under test sits beside the column with its word line and bitlines at VDD and its rails at the column's read levels, so the forcing current stays off the column. The square is found in Python (``benches/snm_square.py``).

Simulation
----------

Storage states set by ``.ic`` made the operating point slow
   With ``.ic`` on 576 storage nodes, the first operating point of a whole-core transient took 8 to 10 minutes of gmin steps. A plain ``op`` took 2 s but left the cells balanced (q and qb near 0.78 V). Current sources drawing 50 uA from each low node fixed this at tt, but at ss (-40 C) they pulled the bitlines to -0.8 V, so whole columns started wrong and the access bench's write of 0 found the cell already low. The whole-core benches now start from fading pulls (``benches/core_start.py``): 2 kohm from each storage node to the rail it must start at, faded to nothing over 5 ps. The operating point settles in seconds at tt and ss, and access at ss gives 3.03 ns.

KLU against the default solver
   The whole-core access run took 11 to 13 minutes with the default sparse solver and 7.5 minutes with KLU, with the same figures. Every bench runs with KLU (``[spice]`` options of the configuration). KLU breaks ``.noise``, which no bench uses yet.

ngspice crashed on a long bridge line
   Whole-core decks crashed with a segmentation fault or a bus error before the first time step, depending only on the length of the deck: a comment of 15 characters added to the title line was enough. Splitting the one output bridge of the logic (168 ports, a joined line of 2.2 kB) into groups of 16 ports stopped every crash seen, in six variants of the deck that had crashed.

A resume after a stop never converged
   The macro and ripple benches first ran the calibration, stopped when BUSY fell and resumed with the user sequence. Every resume after a ``stop`` in these decks ended in "Too many iterations without convergence", and the analysis then crawled forward one step at a time. The first release then ran one transient with the user sequence at a fixed start, the 51st falling edge after the reset release. The second release's benches start the sequence when BUSY falls and stop at its end, with no resume (see Simulation of the whole core).

A whole-core run holds 4 GB
   Every whole-core ngspice run reaches about 4 GB as soon as it has read the deck, with or without KLU and the logic, against 0.8 GB for the column of the upset bench. With eight at once the machine (24 GB) killed runs for lack of memory. The sign-off runs at most five jobs at once (``SIGNOFF_JOBS`` in the Makefile).

The GND sensors finished calibration one code too low
   In the first macro run the GND sensor of column 0 was still clean at the first sample of code 0 and so finished at code 1, then tripped at rest about 100 ns after its code had changed, and its flag stood after calibration. The trims went from code 15 in reset to code 0 one cycle before the first clear, 80 ns before the first sample. The logic now holds the trims at code 0 from reset, so that they have settled before the first sample.

The sensors fail hot and cold
   The threshold sweep at 1.8 V with the tt models (``make threshold-sweep`` with the temperature set) shows every code of both sensors tripping at rest at 125 C. At -40 C the VDD sensor's code 15 falls to 57 mV (guard off) and the upset bench at ss and sf misses 1.1 Qc strikes whose drops of 79 and 86 mV lie above it, so the detector is too slow there as well. The first release is built for tt; the corners stand in the pending list.

A preset flag is an error of the macro bench
   A patched copy (``tests/cases/flag_preset_fire_cut.patch``, applied with ``patch -p1`` to a clone of commit b570d43) cuts FIRE from every flag latch and sets the flag of column 15 once calibration is over, so that the upset finds its flag already set. The macro bench at tt on that copy (``signoff sim signoff/una_bated.toml macro --corner tt``) gave errors = 1 (false_flags = 1, flag_before = 1.8 V, calibration in 9 cycles since no sensor can trip, standby 36.7 uA with the preset source drawing from the flag node), so the bench counts the preset flag as an error. The case is kept as a test input and is not yet a planted fault.

The macro's strike was stepped over
   The first macro runs at tt missed their upset: the 50 fC strike moved VDDV by 53 mV and the cell did not flip, while the upset bench flipped the same cell with 14.5 fC. The run's steps of up to 0.5 ns skipped most of the 100 ps double exponential. Sampled into the corners of a PWL, the same strike flips the cell and drops VDDV by 147 mV (a 42 ns run of the macro deck with the strike moved to 35 ns).

FIRE outlasts the upset by about 30 ns
   With the strike resolved, the macro at tt flagged its upset in 0.69 ns but column 15 was still flagged after the clear, which came 30 ns after the strike. In the column of the upset bench with a clear added, FIRE of the VDD sensor stays high from 2 ns to 32 to 34 ns after a 50 fC strike at codes 10 to 14, long after the detector node has recovered (by 10 ns), because the first stage after the detector pulls its output down with only two bias units (about 100 nA). A clear before FIRE falls leaves the flag set, since set dominates. The first release's macro bench cleared 60 ns after its upset, and the README asks for CLR at least 60 ns after a flag rises. The second release's cells end FIRE 11.6 to 14.7 ns after the rail recovers, and its macro bench clears 40 ns after the upset.

BUSY was read on the edge it falls on
   Four mismatch samples of the ripple bench at tt reported BUSY still high at the end of calibration. Those runs read BUSY exactly at the 51st falling edge from the reset release, the edge on which a calibration ending in CAL_FAIL drops it. Both benches now read BUSY 10 ns later, and the CI run gave 51 cycles at ss, ff and fs and 7 to 8 false flags in each mismatch sample.

The snm bench's cell under test started in a wrong state
   With the cell under test forced low through 1 mohm and no start state of its own, the operating point of the q sweep at tt failed dynamic gmin stepping, and true gmin stepping ended in a state that the circuit cannot hold (a buffer's output at 0.85 V with its input low). VDDV then recovered through the series device during the sweep, and ``read_bias_shift_mv`` read 457 mV. An ``.ic`` of q low and qb high on the cell under test gives a proper operating point for both sweeps.

The snm curves folded at 0 V
   At the five corners with 30 samples, 12 of 150 curves failed the fold check of ``snm_square.py`` on their first few points. The step in slope at the start of the ramp couples through the gate-drain capacitance and lifts the other storage node by about 0.5 mV within 0.1 ns, faster than the forced node rises. The curves now start 0.5 ns into the ramp, with the forced node at 18 mV at 1.8 V, and all 150 pass.

Layout
------

The column is drawn by ``layout/column_core.tcl``, a Magic script that ``make layout`` runs into build/layout. The bitcell is painted by hand to ordinary logic rules, 4.67 um wide and 2.0 um tall a word, with the NMOS at the column's edges and the two PMOS in the middle on the column's own n-well, which is VDDV. The other cells are generated from their netlists: devices stand in rows across the column with their gates across it, metal2 channels below each row take the row's terminals, and nets that leave a channel rise to lanes along the column. A device's place is one line of a short plan per cell, so that a changed netlist costs only plan lines. The unit rows of the sensing cells end in a dummy at each side. netgen keeps dummies, so the Makefile adds the devices listed in ``layout/sense_vdd.dummies`` and ``layout/sense_gnd.dummies`` to the schematic that LVS reads. The xschem schematics do not draw the dummies yet, so the simulated netlists lack them; every terminal of a dummy sits on one supply, so it adds only junction capacitance to that supply.

The column is three bitcell pitches wide
   A sensing cell could not be routed in one bitcell pitch. Its transistor rows alone reach about 190 um at 4.67 um, and a MIM capacitor keeps unrelated metal3 1.34 um away (capm.11), which leaves only metal2 along the column beside a capacitor, so the lanes ran out. The column is now 14.01 um wide. The array keeps the left pitch, the capacitors of both sensing cells stand beside it, and the sensing cells' rows and the flag latch stand below word 0, so that word 15 is the far end of VDDV and GNDV from the sensing cells and the bitlines leave at word 15's end without crossing them. column_core is 14.01 by 306.66 um. It gives 0 in Magic's full DRC and 0 items in the KLayout deck, also with copies abutted in both mirrorings, and it matches in LVS with VDD, VSS and CAL joined at the level above (``signoff run signoff/column_core.toml``).

A cell named like a kit cell opened the kit's cell
   Magic's search path holds the kit's SRAM macros, which include cells named ``bitcell_array`` and ``sense_amp``. ``load bitcell_array -force`` opened the kit's cell, and DRC counted about 1.09 million errors. The array is named ``column_array``, and the script refuses a name that loads with children.

The array's GNDV strap shorted neighbouring columns
   The tap row's GNDV strap first ran across the whole bitcell width, so abutted arrays would have joined the virtual grounds of neighbouring columns. It now stops 0.6 um from each edge.

The extracted column misses the strike that the schematic flags
   The short deck of signoff/column_core.toml (an idle 1.1 Qc n-drain strike on word 15 at tt, VDD trim at code 15) flags after 0.83 ns on the schematic and misses on the extracted column, whose critical charge is 16.57 fC against 12.97 fC and whose VDDV drops 130 mV against 202 mV. The generated sensing cells spread each detector node over about 60 um of rows, so it extracts at 19.3 fF (VDD sensor) and 23.9 fF (GND sensor) against the 1.6 to 1.9 fF it is sized for, and the VDD sensor's node moved 68 mV in 3.5 ns. The extraction also gives 40.6 fF of wiring on VDDV and 91.5 fF on GNDV against the 5 fF each that column_core's SPICE estimates, and 101.1 fF on the GND sensor's replica rail. Every device on each detector node now stands in two adjacent rows, with the first stage and its inverters, and the nodes extract at 2.16 fF (VDD sensor) and 2.26 fF (GND sensor), most of the rest from gate stubs of neighbouring devices that cross the node's track. The strike is still missed. The extracted VDDV carries 39.6 fF of wiring, mostly the metal4 lane that brings it about 130 um from the VDD sensor's rows to the array, with 4.6 fF to the replica rail vrep and 6.8 fF to the sense source ss, and the bitcells' couplings to word lines and storage nodes (about 10.5 fF). The n-well is the same in both views (60.45 um2 drawn against the estimate's 67 um2). The coupling to vrep moves the replica with the sensed rail and so eats into the difference that the sensor sees. The same deck with fixed charges on both views shows why. A 10 fC pull on VDDV drops it by 163 mV on the schematic and 81 mV extracted, so the rail's effective capacitance doubled from 61 fF to 124 fF, and the sense source ss followed VDDV by 0.71 of its drop against 0.84, because 16.7 fF of its wiring goes to VSS. The sense device's gate drive therefore rose by 66 mV against 134 mV for a 14.27 fC strike, and FIRE never rose, even at 40 fC. The replica rail and the detector gate moved less than on the schematic, so coupling into them was not the cause. Deleting wiring capacitors from the extracted netlist located the loss: without the wiring of VDDV and ss FIRE rose after 3.57 ns, without det's 2.16 fF as well after 1.50 ns, and without any of the VDD sensor's wiring after 1.00 ns, against 0.66 ns on the schematic. Four other row orders of the VDD sensor cut VDDV's wiring to 30.3 fF at best, but each moved the detector rows away from the first stage and grew det to 6.5 to 7.7 fF, so none fired. The schematic's 5 fF estimate for VDDV is far below the 30 fF that the drawn array alone carries, and the replica capacitor is matched to neither view (vrep's effective capacitance is 130 fF on the schematic and 192 fF extracted). The next step is in the circuit: the rail estimate raised to the extracted figure, the detector's charge budget closed again against it, the replica capacitor sized against the extracted rail and a larger coupling into ss, with the detector rows kept as drawn while the source nodes are shortened.

Rows still missed
-----------------

The CI run of commit f73e5a6 (``bash .ci/run`` on a clean clone) left these rows unmet. Each stands in the pending list with its figures. The rows function, no_false_alarm, no_false_alarm_ripple and no_false_alarm_step, which the run of commit 4693c52 missed at ss (and function at sf), are met at every corner since the flag latch's reset pulse was lengthened.

Detection at ss, sf and fs
   Three VDD sensing cells have been built: the first release's ratioed cell (thresholds 88 to 97 mV at ss and sf, tripping at rest at ff and fs), the first rebuilt cell of 80 devices (114 to 136 mV within 2 ns at code 15), and the present cell (84.9 to 105 mV at code 15 before the source clamps, 108 to 128 mV with them). Against the smallest 1.1 Qc n-drain drops of 90 mV (ss), 100 mV (sf) and 103 mV (fs), every clean code of the present cell is too high at those corners, and the upset bench misses those strikes. The charge budget of design-review finding 10 shows why: the branch delivers 0.66 to 1.6 times the charge it must, against 2. A larger branch current or a smaller detector node, with a clamp that costs no threshold at rest, is the next step.

   A fourth cell was tried on the column benches and is not in this release. It doubles the sense tail to 12 units with a W 2 detector, copies the reference into the detector node through a 1:2 mirror (so the unit balance and the trim steps stay as they are), and shortens the first stage's pfet to L 0.2. Its 2 ns threshold at code 15 is 80.2 mV at tt and 82.8 mV at ss (``detector_vdd`` sweep), and the upset bench at tt meets detect_ns (1.3 ns) and detect_read_ns (1.82 ns). At ss it flags the idle 1.1 Qc n-drain strike after 2.31 ns but misses p-drain strikes 0.5 to 2 ns after a write's release and an n-drain strike during a read after a write; at fs it misses a 1 pC n-drain strike during a read after a write. Its detector node grew from 1.7 to 2.0 fF, so the charge ratio is still 0.97 to 1.14, and a tripped code recovers no faster: the stepped search (``searchcol`` sweep) first reads it clean at code 12 at tt, against 9 for the present cell, which would leave three codes of room for mismatch. It was therefore not merged.

   The slow recovery was traced to the sense source ss. While the detector node was low, the sense device could pass only the mirror's current, so the tail pulled ss about 80 mV below its rest, and ss then had to be recharged through its 100 fF coupling capacitor by a surplus of one or two trim steps (about 15 nA a step), which took 200 to 280 ns. A fifth version of the cell, also tried on the column benches only, drops the source clamps and adds a minimum nfet follower from VDD to the detector node with its gate on the first stage's output. It conducts only once that output has risen and then holds the node just under the trip point, so the clamp level follows the trip at every corner, the sense device keeps its tail current while tripped, and a code that clears needs the node to rise only a few mV. The stepped search then first reads the VDD sensor clean at code 8 at tt and ss, FIRE falls 4.9 ns after the rail recovers (against 10.8 ns), the charge ratio at tt is 1.60, and the upset bench at tt gives detect_ns 1.2 ns and detect_read_ns 1.68 ns (``searchcol``, ``detector_vdd`` and ``upset`` at tt). Without the clamps' draw the surplus at code 15 grew, so code 15 lies at or above the smallest 1.1 Qc drop at ss and fs (91.0 and 108.6 mV in a deck outside the sign-off, against 90 and 103 mV). The other corners have not been run through the sign-off, so this cell is not in this release either.

   Narrowing the detector clamp's diodes (W 25 and 38 to W 6 and 10), so that the node rests lower, and half a unit more in the sense tail then brought code 15 to 67.4 mV at tt, 80.1 at ss, 63.9 at ff, 65.8 at sf and 83.1 at fs, with FIRE released 4.0 to 9.0 ns after the rail and the stepped search's first clean code at 8 or 9 at every corner (``detector_vdd`` and ``searchcol`` at each corner). The upset bench then meets detect at every corner (1.12, 2.52, 0.72, 1.18 and 1.59 ns) and detect_read at all but ss, where an n-drain strike during the read after a write lands as RBYP's edge lifts VDDV by about 5 mV, so the drop reaches 77 mV against 89.7 mV idle and the detector node stops on the first stage's trip. The drift bench at tt raises a false flag in two of its four samples, and the cell draws 912 nA at code 8 against 573 nA for the present cell (``quiescent_vdd`` sweep). These remain open before the cell can replace the present one.

   The drift false flags came from the tail units' mismatch, which in weak inversion moves a unit's current by the threshold offset over n times the thermal voltage, about 1.6 times more at -40 C than at 125 C: in sample 2 the cold search needed code 14 where the hot one found 12, one sense-side unit and the whole margin of the CAL guard, while a read moved the detector node by only 55 to 57 mV. Units of W 0.84 and L 5 halve the offset at the same current, and the drift bench at tt then found equal hot and cold codes in all four samples with no false flag (``drift`` with ``-j 1``). But the wider units added about 10 fF to the sense source, which its coupling capacitor puts on VDDV, so at ss the 1.1 Qc drop fell from 89.7 to 83.5 mV, detection took 2.98 ns and two read strikes were missed, and the cell draws 952 nA at code 8. Units of W 0.42 and L 5 are the next to try.

Calibration under mismatch
   At ss the calibration ended in CAL_FAIL because the flag latch could not be cleared there (see Flag latch); it now ends after 36 cycles at every corner. Four mismatch samples of the ripple bench at tt still end in CAL_FAIL after 51 cycles and leave 1 or 2 false flags each. The search overshoots a sensor's clean code only when a tripped code has not released FIRE by the clear, 20 ns after the step; with the present cells that costs about one code at tt (the stepped search reads the VDD sensor first clean at 9 and the GND sensor at 8, against 8 and 7 from a fresh operating point). A column of one mismatch sample first came clean at GND code 11 in a diagnostic run, above the GND sensor's top code of 10, so the GND sensor's trim leaves too little room above its nominal code. Both cells tried on the column benches (above and below) release FIRE within 5 to 15 ns of a step and read first clean at 8 at tt with a top code three or more codes higher.

The GND sensor alone
   At code 10 the GND sensor's thresholds (142 to 318 mV) lie above the 1.1 Qc p-drain rises (115 to 178 mV) at every corner once its source clamp is in, so it does not flag those strikes by itself; at fs it trips at rest at no code. The VDD sensor flags the idle 1.1 Qc p-drain strikes at every corner but sf.

   A rebuilt GND sensor was tried on the column benches and is not in this release. Its threshold was set by its sense current, not by its node: every code took one unit out of a sense tail of about six, so each code added 10 to 12 mV. The rebuilt cell has a standard-Vt pair of W 2 and L 0.35 (a W 10 lvt pair had sat at its off-current floor at fs), a detector clamp on its own gate from a diode above the gate bias, so that the node rests higher, an lvt gate-bias diode, which keeps the tails out of triode at ss, and a trim whose lowest bit moves half a unit. At code 11 the GND sensor alone flags the 1.1 Qc p-drain strike after 1.19 ns at tt, 1.05 ns at ff, 1.77 ns at ss, 1.43 ns at sf and 2.27 ns at fs (``signoff sim signoff/una_bated.toml upset --corner C --samples 0 --at coden=11``). But the stepped search (``searchcol`` sweep) first reads it clean at code 11 at tt and 13 at fs, against code 5 or lower from a fresh operating point, so a tripped code is still flagged at the clear 20 ns after the step, and its first stage trips only 66 mV (tt) to 163 mV (fs) above the node's rest level. Its recovery must fit within the search's step before it can be merged.

   The slow recovery came from the sense source: once a code tripped, the detector node ran to the top, the pair and cascode entered triode, and the sense source rose 40 to 80 mV above the reference source on its 160 fF coupling capacitor, from where only the source clamp bled it back at about 0.15 mV/ns, so FIRE stayed high 231 ns after the step to code 8 at tt. A pfet of W 0.42 and L 0.5 from the cascode node to VSS, with its gate on the first stage's output, now takes the excess sense current once the stage trips, so the node rests just past the trip and the sense source stays at its rest. The stepped search then first reads the GND sensor clean at code 8 at tt and fs, as a fresh operating point does, and FIRE falls 9.2 ns (tt) and 14.4 ns (fs) after the step to a clean code (``searchcol`` sweep). A sink of L 0.15 released in 4.0 ns but held the stage output at 0.52 to 0.73 V while tripped, too near the inverter's threshold. The search then still read the sensor first clean at code 10 at ff and 12 at sf, because the clamp's gate sat one lvt diode above the long gate-bias leaker, which at -40 C needs as much gate voltage for one unit as the first stage needs for its whole load, so the clamp still fed 60 to 100 nA into the node at the trip. The clamp's gate now has its own unit into two lvt diodes of the clamp's and first stage's own size, so the node rests below the trip by the ratio of the load current to one unit at every corner, and the search first reads the sensor clean at code 8 at tt, ff and fs and at code 6 at ss and sf. At code 11 the GND sensor alone then flags the 1.1 Qc p-drain strike after 1.09, 1.75, 1.49, 2.93 and 2.59 ns at tt, ss, ff, sf and fs (``upset`` with ``--at coden=11``), no code that the search can leave trips at rest, and no flipping write raises FIRE. The rest-to-trip step is only 54 mV (sf) to 195 mV (fs): at fs the 2 ns threshold grows by about 0.19 mV for each mV of step, so a 0.3 V step would put the fs detection near 3.6 ns, and this detector cannot have both. With the present VDD sensor the column still misses strikes after a write at ss and idle n-drain strikes at ss, sf and fs, and the drift bench has not been run with this cell, so it is not in this release.

FIRE's release after an upset
   FIRE falls 11.6 to 14.7 ns after the rail recovers, against 10 ns. The macro's clear, 40 ns after its upset, now clears column 15 at every corner, since the longer reset pulse no longer ends before the latch has flipped. The VDD sensor tried with a follower on its detector node releases FIRE 4.0 to 9.0 ns after the rail.
