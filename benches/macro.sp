una-bated macro: calibration, every word written and read, one upset and its clear

.include ../spice/una_bated_core.spice
.include ../spice/column.spice
.include ../spice/column_core.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice
.include whole_core.spice

* supplies: the core alone on vddc, the bench buffers on vddb
vcore vddc 0 {vdd}
vbench vddb 0 {vdd}

* clock and reset, released at 25 ns before the first falling edge at 40 ns
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst urst_n 0 pwl(0 0 25n 0 25.1n {vdd})

* Logic and user sequence in one cosimulated model. The sequence starts at
* the first falling edge with BUSY low: writes of words 0 to 15, reads of
* words 0 to 15, an upset in an idle cycle, a clear 40 ns after it and idle
* cycles for standby.
.model macro_bench d_cosim simulation="$ROOT/build/macro_bench.so" delay=300p
acal [ clk_d urst_n_d
+ fp15_d fp14_d fp13_d fp12_d fp11_d fp10_d fp9_d fp8_d fp7_d fp6_d fp5_d fp4_d fp3_d fp2_d fp1_d fp0_d
+ fn15_d fn14_d fn13_d fn12_d fn11_d fn10_d fn9_d fn8_d fn7_d fn6_d fn5_d fn4_d fn3_d fn2_d fn1_d fn0_d
+ ] [
+ en_d we_d a3_d a2_d a1_d a0_d cal_d clr_d busy_d cal_fail_d strike_d done_d d15_d d14_d d13_d d12_d
+ d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d wm15_d wm14_d wm13_d wm12_d
+ wm11_d wm10_d wm9_d wm8_d wm7_d wm6_d wm5_d wm4_d wm3_d wm2_d wm1_d wm0_d tp63_d tp62_d tp61_d tp60_d
+ tp59_d tp58_d tp57_d tp56_d tp55_d tp54_d tp53_d tp52_d tp51_d tp50_d tp49_d tp48_d tp47_d tp46_d tp45_d tp44_d
+ tp43_d tp42_d tp41_d tp40_d tp39_d tp38_d tp37_d tp36_d tp35_d tp34_d tp33_d tp32_d tp31_d tp30_d tp29_d tp28_d
+ tp27_d tp26_d tp25_d tp24_d tp23_d tp22_d tp21_d tp20_d tp19_d tp18_d tp17_d tp16_d tp15_d tp14_d tp13_d tp12_d
+ tp11_d tp10_d tp9_d tp8_d tp7_d tp6_d tp5_d tp4_d tp3_d tp2_d tp1_d tp0_d tn63_d tn62_d tn61_d tn60_d
+ tn59_d tn58_d tn57_d tn56_d tn55_d tn54_d tn53_d tn52_d tn51_d tn50_d tn49_d tn48_d tn47_d tn46_d tn45_d tn44_d
+ tn43_d tn42_d tn41_d tn40_d tn39_d tn38_d tn37_d tn36_d tn35_d tn34_d tn33_d tn32_d tn31_d tn30_d tn29_d tn28_d
+ tn27_d tn26_d tn25_d tn24_d tn23_d tn22_d tn21_d tn20_d tn19_d tn18_d tn17_d tn16_d tn15_d tn14_d tn13_d tn12_d
+ tn11_d tn10_d tn9_d tn8_d tn7_d tn6_d tn5_d tn4_d tn3_d tn2_d tn1_d tn0_d
+ ] macro_bench
.model sequence_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p
asequence [strike_d done_d] [strike done] sequence_out

* Upset of 50 fC on the 1 node of word 15, column 15. Two RC lags of the
* sequence's strike step give exp(-t/100p) - exp(-t/10p) exactly, so the
* double exponential starts wherever the sequence places it and the
* integrator must resolve it.
rrise strike strike_rise 1k
crise strike_rise 0 10f
rfall strike strike_fall 1k
cfall strike_fall 0 100f
bstrike x1.xcol15.xcc.xcell15.q 0 i = 50e-15 / 90e-12 * (v(strike_rise) - v(strike_fall))

.tran 1n 1900n

.control
* Any XSPICE device makes ngspice cut trtol to 1, which more than doubles the
* run time of the whole core. The usual trtol of 7 gave the same macro figures
* as a trtol of 3 in 28% less time.
set xtrtol=7
save v(vddc) v(busy) v(cal_fail) v(en) v(strike) v(done) v(x1.xcol15.xcc.vddv) i(vcore)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
save v(flag8) v(flag9) v(flag10) v(flag11) v(flag12) v(flag13) v(flag14) v(flag15)

* Run to the end of the sequence. ngspice 45 failed to converge on every
* resume after a stop in these decks, so the run is never resumed.
echo "macro: running calibration, writes, reads, the upset and the clear"
stop when v(done) > 0.5
run
let supply = v(vddc)[0]
let half = supply / 2
let errors = 0
let t_end = time[length(time) - 1]
let done_level = v(done)[length(time) - 1]
if done_level < 0.5
  echo "macro: the sequence never ended; BUSY stayed high"
  quit
end

* calibration length from the reset release at 25 ns
meas tran t_busy when v(busy)=$&half fall=1
let settled = t_busy + 10e-9
meas tran fail_at_end find v(cal_fail) at=$&settled
let cal_cycles = ceil((t_busy - 25e-9) / 20e-9)
print cal_cycles
if fail_at_end > half
  echo "macro: CAL_FAIL is set"
  let errors = errors + 1
end

* first launch of the sequence; access k starts 10 ns after launch k
meas tran t_go when v(en)=$&half rise=1 from=$&t_busy
let t_go = t_go - 1e-9

* check every read against the written word, 25 ns after its launch
echo "macro: checking reads of words 0 to 15"
let word = 0
while word < 16
  let at = t_go + (16 + word) * 20e-9 + 25e-9
  let wrong = 0
  let bit = 0
  while bit < 16
    let nibble = floor(bit / 4)
    let place = bit - 4 * nibble
    let expect = floor(word / (2 ^ place)) - 2 * floor(word / (2 ^ (place + 1)))
    if nibble - 2 * floor(nibble / 2) = 0
      let expect = 1 - expect
    end
    meas tran level find v(q$&bit) at=$&at
    let got = 0
    if level > half
      let got = 1
    end
    if got <> expect
      let wrong = 1
    end
    let bit = bit + 1
  end
  if wrong > 0
    echo "macro: word $&word read wrong"
    let errors = errors + 1
  end
  let word = word + 1
end

* count flags raised by the writes and reads
echo "macro: checking flags before the upset"
meas tran t_strike when v(strike)=0.5 rise=1
let from = t_go
let to = t_strike - 1e-9
let false_flags = 0
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=$&from to=$&to
  if peak > half
    echo "macro: column $&column flagged before the upset"
    let false_flags = false_flags + 1
  end
  let column = column + 1
end
let errors = errors + false_flags
print false_flags

* check the upset's flag and no other before the clear
echo "macro: checking the upset"
let at = t_strike - 0.1e-9
meas tran flag_before find v(flag15) at=$&at
let at = t_strike + 3e-9
meas tran struck find v(flag15) at=$&at
if struck < half
  echo "macro: column 15 not flagged within 3 ns"
  let errors = errors + 1
else
  if flag_before < half
    meas tran flag_rise when v(flag15)=$&half rise=1 from=$&t_strike
    let detect_ns = (flag_rise - t_strike) * 1e9
    print detect_ns
  end
end
let before = t_strike - 0.1e-9
let t_clear = t_strike + 40e-9
let column = 0
while column < 15
  meas tran level find v(flag$&column) at=$&before
  meas tran peak max v(flag$&column) from=$&t_strike to=$&t_clear
  if level < half
    if peak > half
      echo "macro: column $&column flagged by the upset in column 15"
      let errors = errors + 1
    end
  end
  let column = column + 1
end
let at = t_strike - 1e-9
let to = t_strike + 10e-9
meas tran rail_rest find v(x1.xcol15.xcc.vddv) at=$&at
meas tran rail_low min v(x1.xcol15.xcc.vddv) from=$&t_strike to=$&to
let drop_mv = (rail_rest - rail_low) * 1000
print drop_mv

* check the clear and the idle cycles after it
echo "macro: checking the clear"
let from = t_clear + 5e-9
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=$&from to=$&t_end
  if peak > half
    echo "macro: column $&column still flagged after the clear"
    let errors = errors + 1
  end
  let column = column + 1
end

* standby over the last two idle cycles
let from = t_end - 40e-9
meas tran core_current avg i(vcore) from=$&from to=$&t_end
let standby_ua = -core_current * 1e6
print standby_ua

print errors
rusage time totiter traniter tranpoints
.endc

.end
