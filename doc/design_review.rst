Design review
=============

The plan of the macro was reviewed twice before any circuit was designed. The reviewers had the specification, the plan, the locked limits and the tool notes, and worked concrete cases through the plan by hand. No circuit was simulated in either review. Rows 1 to 10 come from the first review and rows 11 to 13 from the second. A third round reviewed the revised sensing plan with a short deck of the planned detector; its findings follow in a table of their own, under the review's numbers, and a last table traces each failure measured on the built design to the bench that now covers it. Each finding below gives its failing case, its severity, the fix that the design now carries, and the bench, case and figure that cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One flip drops VDDV by only about VDD/16, so 15 trim steps larger than the ripple put code 15 far above the smallest upset drop, while steps small enough for detection left one step of margin below the ripple.
     - serious
     - Code 15 below the smallest drop, and a guard (CAL) that cuts the detector load to 0.6 during calibration. The fast rail of the plan was dropped (case 11 below): the rail is slow and the detector compares it with a replica rail.
     - upset bench at code 15: drop_mv beside detect_ns for 1.1 Qc and 1 pC, n and p strikes. ripple bench: reads at four phases against CLK at 10, 50 and 200 MHz, false_flags. Threshold-per-code sweep (make threshold-sweep), table in the design notes.
   * - 2
     - CLR is a level held for a whole cycle, so a strike while it is high sets nothing, or is reset when FIRE falls.
     - serious
     - flag_latch turns the rising edge of CLR into a reset pulse of 0.6 ns at ff to 1.1 ns at ss, and set dominates. A pulse of 0.4 ns at ss was too short to clear the latch (design notes, Flag latch).
     - upset bench: strikes 1 ns before CLR rises, 0.1 ns after, in the middle and 1 ns before it falls, each part of detect_ns. macro bench: errors and cal_cycles at every corner; searchcol sweep: first clean codes with a clear at each step.
   * - 3
     - MASK and RBYP lasted until CLK fell, leaving written columns blind for about 10 ns of every write, and forever with CLK stopped high.
     - serious
     - MASK rises with the word line and falls a fixed delay after it closes. RBYP ends shortly after the word line. Both are self-timed from the rising edge of CLK.
     - upset bench: all-column write with CLK held high, strikes on another word of the written column at word-line open, close plus 1 ns and close plus 5 ns; blind_ns.
   * - 4
     - A flipping write draws 5 to 7 fC from VDDV, and a ratioed detector node recovers over 50 to 130 ns, so FIRE was still high when MASK fell.
     - serious
     - MASK also holds the detector node of both sensing cells idle.
     - upset bench: alternating data written into all 16 words at codes 0 and 1, false flags and FIRE at mask release. macro bench: false_flags over its 16 writes.
   * - 5
     - A sensor that first stayed clean at code 15 got no margin step and no CAL_FAIL, and the plan never finished a sensor still tripping at 15, so BUSY might never fall.
     - serious
     - The search covers codes 0 to 14. A sensor still tripping at 14 ends at 15 with CAL_FAIL. BUSY always falls, after at most 51 cycles.
     - Logic quick test (make logic-test): sensors first clean at 13, 14, 15 and never give codes 14, 15, 15, 15, CAL_FAIL 0, 0, 1, 1 and BUSY falling each time.
   * - 6
     - The macro bench ran 200 mV ripple before its one upset with no clear between, so a stretch false flag decided the binding function row.
     - serious
     - Ripple reads are in their own bench with a check and a clear between the 100 mV and 200 mV parts. The macro bench checks every flag low just before its upset, which falls in an idle cycle.
     - A patched copy with the struck column's flag preset and its FIRE cut gives macro.errors = 1 at tt (design notes).
   * - 7
     - CI time was underestimated for a whole core of about 4,500 to 4,800 devices.
     - minor
     - Benches start with the bias settled, ripple is its own bench, logic outputs enter through the smallest kit buffer.
     - One whole-core run timed at ss and the whole CI run timed, both in the README.
   * - 8
     - Trim devices load VBN and VBP with about 1 to 3 pF, which 0.5 uA branches slew in about 5 us.
     - minor
     - Start-up circuit and line drivers on the bias lines, budget 3 us.
     - startup bench, fast and slow ramps with all 32 loads, settle_us, also run at ss with the slow ramp.
   * - 9
     - A 1 pC n-drain strike during a read of another word drains the floating bitline through the struck cell, so the read data can be wrong.
     - minor
     - A read whose column flags in the same cycle is invalid, as the datasheet states. The macro bench's upset falls in an idle cycle.
     - upset bench: DOUT and the read cell's final state recorded in each detect_read case.
   * - 10
     - A clamp from VDD to VDDV was planned against rail collapse under a 1 pC p-drain strike, but once the struck junction is forward biased the excess charge circulates through it and VDDV supplies only some tens of fC.
     - minor
     - The clamp was removed.
     - upset bench: kept_bits, the least number of the other 15 cells of the struck column that keep their data after each strike.
   * - 11
     - A 100 mV drop on a rail of 0.25 ns stays above a 60 mV threshold for about 0.13 ns, far less than a detector of about 0.5 uA needs, while a rail slow enough for the detector passes more 200 MHz ripple than the guard.
     - serious
     - The rail is slow (a series device of about 30 kohm) and the detector's gate follows a replica rail of the same time constant, so ripple moves gate and source together and an upset's drop lasts a few ns.
     - upset bench at code 15: detect_ns and drop_mv. ripple bench: false_flags at 100 mV pp, false_flags_200mv.
   * - 12
     - Trims are found once at power-up and never checked at another temperature. In weak inversion a threshold set by a current ratio scales with absolute temperature, so codes found hot can sit too close to the read disturbance when cold.
     - serious
     - The drift bench calibrates one column at one end of the range and uses the codes at the other. Its rows (drift_no_false_alarm, drift_detect) carry the mismatch samples of the other mismatch rows.
     - drift bench: trims found at 125 C and 1.98 V, reads under 100 mV pp ripple at 10, 50 and 200 MHz at -40 C and 1.62 V (false_flags); trims found at -40 C and 1.62 V, 1.1 Qc n-drain and p-drain strikes at 125 C and 1.98 V (detect_ns).
   * - 13
     - A BUSY that resets to 0 would read low for the two cycles of the reset synchroniser, so a user who waits for BUSY low could start while calibration has not begun.
     - serious
     - BUSY resets to 1 while RST_N is low and stays high until the calibration ends.
     - Logic quick test: BUSY high at every clock edge while RST_N is low, and BUSY falls only after the calibration writes and search reads.

Revised sensing plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A 79 mV drop at code 15 moves only about 0.4 fC into a detector node of a few fF in 2 ns, and a node resting at VDD leaves the mirror in triode.
     - serious
     - A minimum cascode isolates a node of 1.6 to 1.9 fF, clamped off the rail. The charge budget is printed by the threshold sweep at every corner (design notes, VDD sensing cell); it is not met.
     - upset bench at the highest code calibration can leave (VDD 15, GND 10), guard off, every corner: detect_ns, drop_mv, rise_gnd_mv.
   * - 11
     - A 100 mV supply step in 100 ps delivers more charge to the detector node than an upset, through the mirror's large gate.
     - serious
     - The replica is coupled onto the detector gates through a capacitor matched to the source coupling, with a slow leaker for its DC.
     - ripple bench: a supply step of 100 mV in 100 ps at the start of a read and back at the next, false_flags_step, every corner.
   * - 12
     - The trim does not close once code 15 is judged hot and with 3 sigma of mismatch, and each mV of read disturbance costs about 3 mV of trim.
     - serious
     - The logic stops each sensor type's search at the highest code that still detects (VDD 15, GND 10) and raises CAL_FAIL beyond it. The tails are units of one size, so the balance is a count of units.
     - logic test (top codes), upset bench at those codes, drift bench, detect_mismatch and no_false_alarm_mismatch.
   * - 13
     - A write, then a read of another word of the same column with an upset: MASK ending four rail time constants after the write leaves the upset inside the mask at ss.
     - serious
     - A fast PMOS driven by the write enable bypasses VDDV while the word line is open; MASK falls about 1 ns after the word line closes (0.94 ns at tt, 1.64 ns at ss).
     - upset bench: a write then a read strike in the next cycle (detect_read_ns), and strikes at 0.5 ns before and 0.1, 0.5, 1 and 2 ns after the release of MASK, n-drain and p-drain.

Failures measured on the built design
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Failure
     - Now covered by
   * - 1
     - The VDD sensor tripped at rest at ff, fs and 125 C.
     - threshold_vdd sweep: codes 0 to 4 trip at rest and 5 and above stay clean at every corner; macro and ripple benches: false_flags at every corner.
   * - 2
     - At ss and sf the detector's gate bias left the tail out of saturation and the upset was missed.
     - upset bench at every corner at the top codes: detect_ns, detect_read_ns.
   * - 3
     - The rest balance was a ratio of unlike devices, beyond the trim's span over corners and mismatch.
     - Both cells balance counts of identical units. threshold sweeps (lowest clean code at every corner), ripple and upset mismatch samples.
   * - 4
     - The reference did not track VDDV under ripple and supply steps.
     - ripple bench: false_flags, false_flags_step, false_flags_200mv at every corner and under mismatch; threshold_vdd prints the ripple and step charge at the detector.
   * - 5
     - sense_gnd never flagged by itself.
     - upset bench: detect_gnd_ns, the GND sensor's own latch output for idle 1.1 Qc p-drain strikes (row detect_gnd_alone).
   * - 6
     - FIRE stayed high 32 to 35 ns after an upset.
     - macro bench: the clear 40 ns after the upset (errors); threshold_vdd and latch_check sweeps print the release after the rail's recovery.
   * - 7
     - The guard was smaller than the step residue at ss.
     - ripple bench: false_flags_step at every corner; threshold sweeps print the guard per code.
   * - 8
     - The bias start-up branch never turned off, and the bias settled in 15.2 us at ff.
     - startup bench: settle_us on both ramps at every corner, against the running bias's own level; startup_na after start-up.
   * - 9
     - Trim units made with m shared one mismatch draw.
     - Every unit is a vector instance; the mismatch rows draw each unit on its own.
   * - 10
     - Leaf schematics were grids of devices joined by labels.
     - sense_vdd, sense_gnd and flag_latch are drawn with wires; the other leaves follow in the next release.
   * - 11
     - The threshold sweep used its own .lib call, and the startup bench measured settling against its own final value.
     - threshold_vdd and threshold_gnd run through ``signoff sim`` (``make threshold-sweep``); the startup bench checks VBN and VBP against the running bias.
   * - 12
     - A p-drain strike shortly after MASK fell, after a write of the same column, was flagged more than 3 ns after its start.
     - upset bench: strikes swept across the release of MASK, and a write then a read strike in the next cycle (detect_ns, detect_read_ns).
   * - 13
     - The snm bench forced a cell inside the column, so the forcing current pulled its bitlines and rails and overstated the read margin.
     - snm bench: a cell at the column's read bias, read_bias_shift_mv (row snm_read_bias).
   * - 14
     - DOUT, an unbuffered sense output, had no stated load; a route longer than the access bench's could miss read access at ss.
     - access bench: Q drives one sky130_fd_sc_hd__buf_1 input, the DOUT load in the Pins table.
