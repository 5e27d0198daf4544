una-bated ripple: calibration, then reads under 100 mV pp ripple, a 100 mV supply step and 200 mV pp ripple

.include ../spice/una_bated_core.spice
.include ../spice/column.spice
.include ../spice/column_core.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice
.include whole_core.spice

* clock and reset, released at 25 ns before the first falling edge at 40 ns
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst urst_n 0 pwl(0 0 25n 0 25.1n {vdd})

* Logic and read sequence in one cosimulated model. The sequence starts at
* the first falling edge with BUSY low, reads words 0 and 1 in turn, and sets
* the ripple's windows, phases and amplitude and the supply step.
.model ripple_bench d_cosim simulation="$ROOT/build/ripple_bench.so" delay=300p
acal [ clk_d urst_n_d
+ fp15_d fp14_d fp13_d fp12_d fp11_d fp10_d fp9_d fp8_d fp7_d fp6_d fp5_d fp4_d fp3_d fp2_d fp1_d fp0_d
+ fn15_d fn14_d fn13_d fn12_d fn11_d fn10_d fn9_d fn8_d fn7_d fn6_d fn5_d fn4_d fn3_d fn2_d fn1_d fn0_d
+ ] [
+ en_d we_d a3_d a2_d a1_d a0_d cal_d clr_d busy_d cal_fail_d w10_d w50_d w200_d p50b_d p50a_d p200b_d
+ p200a_d large_d step_d done_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d
+ d3_d d2_d d1_d d0_d wm15_d wm14_d wm13_d wm12_d wm11_d wm10_d wm9_d wm8_d wm7_d wm6_d wm5_d wm4_d
+ wm3_d wm2_d wm1_d wm0_d tp63_d tp62_d tp61_d tp60_d tp59_d tp58_d tp57_d tp56_d tp55_d tp54_d tp53_d tp52_d
+ tp51_d tp50_d tp49_d tp48_d tp47_d tp46_d tp45_d tp44_d tp43_d tp42_d tp41_d tp40_d tp39_d tp38_d tp37_d tp36_d
+ tp35_d tp34_d tp33_d tp32_d tp31_d tp30_d tp29_d tp28_d tp27_d tp26_d tp25_d tp24_d tp23_d tp22_d tp21_d tp20_d
+ tp19_d tp18_d tp17_d tp16_d tp15_d tp14_d tp13_d tp12_d tp11_d tp10_d tp9_d tp8_d tp7_d tp6_d tp5_d tp4_d
+ tp3_d tp2_d tp1_d tp0_d tn63_d tn62_d tn61_d tn60_d tn59_d tn58_d tn57_d tn56_d tn55_d tn54_d tn53_d tn52_d
+ tn51_d tn50_d tn49_d tn48_d tn47_d tn46_d tn45_d tn44_d tn43_d tn42_d tn41_d tn40_d tn39_d tn38_d tn37_d tn36_d
+ tn35_d tn34_d tn33_d tn32_d tn31_d tn30_d tn29_d tn28_d tn27_d tn26_d tn25_d tn24_d tn23_d tn22_d tn21_d tn20_d
+ tn19_d tn18_d tn17_d tn16_d tn15_d tn14_d tn13_d tn12_d tn11_d tn10_d tn9_d tn8_d tn7_d tn6_d tn5_d tn4_d
+ tn3_d tn2_d tn1_d tn0_d
+ ] ripple_bench
.model window_ramp dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20n t_fall=20n
.model phase_ramp dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=8n t_fall=8n
.model edge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p
awindow [w10_d w50_d w200_d] [w10 w50 w200] window_ramp
aphase [p50b_d p50a_d p200b_d p200a_d large_d] [p50b p50a p200b p200a large] phase_ramp
aedge [step_d done_d] [step done] edge

* Rippled supply through a 1 ohm source resistance, shared by the core and the
* bench buffers as by neighbouring logic. The phases of the 50 and 200 MHz
* windows turn by a quarter for each step of their two-bit counts.
bsupply vraw 0 v = {vdd} + (0.05 + 0.05 * v(large)) * (v(w10) * sin(2 * pi * 10e6 * time)
+ + v(w50) * sin(2 * pi * 50e6 * (time - 10e-9) + (v(p50a) + 2 * v(p50b)) * pi / 2)
+ + v(w200) * sin(2 * pi * 200e6 * (time - 10e-9) + (v(p200a) + 2 * v(p200b)) * pi / 2))
+ + 0.1 * v(step)
rsource vraw vddc 1
vbench vddb vddc 0

.tran 1n 1950n

.control
* Any XSPICE device makes ngspice cut trtol to 1, which more than doubles the
* run time of the whole core. The usual trtol of 7 gave the same macro figures
* as a trtol of 3 in 28% less time.
set xtrtol=7
save v(vddb) v(busy) v(cal_fail) v(en) v(clr) v(done)
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
save v(flag8) v(flag9) v(flag10) v(flag11) v(flag12) v(flag13) v(flag14) v(flag15)

* Run to the end of the sequence. ngspice 45 failed to converge on every
* resume after a stop in these decks, so the run is never resumed.
echo "ripple: running calibration and the reads under ripple"
stop when v(done) > 0.5
run
let supply = v(vddb)[0]
let half = supply / 2
let t_end = time[length(time) - 1]
let done_level = v(done)[length(time) - 1]
if done_level < 0.5
  echo "ripple: the sequence never ended; BUSY stayed high"
  quit
end
meas tran t_busy when v(busy)=$&half fall=1
let settled = t_busy + 10e-9
meas tran fail_at_end find v(cal_fail) at=$&settled
let cal_cycles = ceil((t_busy - 25e-9) / 20e-9)
print cal_cycles
if fail_at_end > half
  echo "ripple: CAL_FAIL is set"
end

* the sequence's clears: after the 100 mV part and after the step part
meas tran t_go when v(en)=$&half rise=1 from=$&t_busy
let t_go = t_go - 21e-9
let from = t_go + 40e-9
meas tran t_clear_small when v(clr)=$&half rise=1 from=$&from
meas tran t_clear_step when v(clr)=$&half rise=2 from=$&from

* count flags raised under 100 mV pp
echo "ripple: checking flags under 100 mV pp ripple"
let false_flags = 0
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=$&t_go to=$&t_clear_small
  if peak > half
    echo "ripple: column $&column flagged under 100 mV pp"
    let false_flags = false_flags + 1
  end
  let column = column + 1
end
print false_flags

* count flags raised by the supply step, once the clear has acted
echo "ripple: checking flags over the 100 mV supply step"
let from = t_clear_small + 10e-9
let false_flags_step = 0
let column = 0
while column < 16
  meas tran level find v(flag$&column) at=$&from
  if level > half
    echo "ripple: column $&column still flagged after the clear"
  end
  meas tran peak max v(flag$&column) from=$&from to=$&t_clear_step
  if peak > half
    echo "ripple: column $&column flagged over the supply step"
    let false_flags_step = false_flags_step + 1
  end
  let column = column + 1
end
print false_flags_step

* count flags raised under 200 mV pp
echo "ripple: checking flags under 200 mV pp ripple"
let from = t_clear_step + 10e-9
let false_flags_200mv = 0
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=$&from to=$&t_end
  if peak > half
    echo "ripple: column $&column flagged under 200 mV pp"
    let false_flags_200mv = false_flags_200mv + 1
  end
  let column = column + 1
end
print false_flags_200mv
rusage time totiter traniter tranpoints
.endc

.end
