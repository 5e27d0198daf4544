Design review
=============

The plan of the macro was reviewed twice before any circuit was designed. The reviewers had the specification, the plan, the locked limits and the tool notes, and worked concrete cases through the plan by hand. No circuit was simulated in either review. Rows 1 to 10 come from the first review and rows 11 to 13 from the second. Each finding below gives its failing case, its severity, the fix that the design now carries, and the bench, case and figure that cover it.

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
     - flag_latch turns the rising edge of CLR into a reset pulse of about 0.3 ns, and set dominates.
     - upset bench: strikes 1 ns before CLR rises, 0.1 ns after, in the middle and 1 ns before it falls, each part of detect_ns.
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
     - None yet. The drift is not budgeted and no bench calibrates at one temperature and reads at another. The case stands in the pending list.
     - Not covered yet.
   * - 13
     - A BUSY that resets to 0 would read low for the two cycles of the reset synchroniser, so a user who waits for BUSY low could start while calibration has not begun.
     - serious
     - BUSY resets to 1 while RST_N is low and stays high until the calibration ends.
     - Logic quick test: BUSY high at every clock edge while RST_N is low, and BUSY falls only after the calibration writes and search reads.
