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

* clock, stopped low by the control section for the standby window
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 90)

* reset released at 25 ns, before the first falling edge at 40 ns
vrst urst_n 0 pwl(0 0 25n 0 25.1n {vdd})

* User sequence, launched 0.5 ns after falling edges from base, the 51st falling
* edge after the reset release and so the latest that BUSY can fall. Writes of
* words 0 to 15 in cycles 1 to 16, reads in 17 to 32, an upset in idle cycle 34,
* a clear 60 ns after it, and the clock stopped after cycle 38 for standby.
.param base=1040n
.param launch={base + 0.5n}
.param t_strike={base + 695n}
ven uen 0 pwl(0 0 {launch + 20n} 0 {launch + 20.1n} {vdd} {launch + 660n} {vdd} {launch + 660.1n} 0)
vwe uwe 0 pwl(0 0 {launch + 20n} 0 {launch + 20.1n} {vdd} {launch + 340n} {vdd} {launch + 340.1n} 0)
va0 ua0 0 pulse(0 {vdd} {launch + 40n} 100p 100p 19.9n 40n 16)
va1 ua1 0 pulse(0 {vdd} {launch + 60n} 100p 100p 39.9n 80n 8)
va2 ua2 0 pulse(0 {vdd} {launch + 100n} 100p 100p 79.9n 160n 4)
va3 ua3 0 pulse(0 {vdd} {launch + 180n} 100p 100p 159.9n 320n 2)
vwm uwm 0 {vdd}
* The clear comes 60 ns after the upset, because FIRE stays high for about 30 ns
* after an upset and a clear before it falls leaves the flag set.
vclr uclr 0 pwl(0 0 {t_strike + 60n} 0 {t_strike + 60.1n} {vdd} {t_strike + 80n} {vdd} {t_strike + 80.1n} 0)

* upset of 50 fC on the 1 node of word 15, column 15, in an idle cycle at t_strike
* The double exponential (rise 10 ps, fall 100 ps) is sampled into the corners of a
* PWL. As an exp source it was stepped over by the run's 0.5 ns steps and the cell
* never flipped.
istrike x1.xcol15.xcc.xcell15.q 0 pwl(0 0
+ {t_strike + 0p} 0.0u {t_strike + 5p} 191.7u {t_strike + 10p} 298.5u {t_strike + 15p} 354.5u {t_strike + 20p} 380.0u
+ {t_strike + 25p} 387.4u {t_strike + 30p} 384.2u {t_strike + 40p} 362.5u {t_strike + 50p} 333.5u {t_strike + 60p} 303.8u
+ {t_strike + 80p} 249.6u {t_strike + 100p} 204.5u {t_strike + 130p} 151.5u {t_strike + 160p} 112.3u {t_strike + 200p} 75.2u
+ {t_strike + 250p} 45.6u {t_strike + 300p} 27.7u {t_strike + 400p} 10.2u {t_strike + 500p} 3.7u {t_strike + 700p} 0.5u
+ {t_strike + 1n} 0)

.option klu
.tran 0.5n 1880n

.control
* Any XSPICE device makes ngspice cut trtol to 1, which more than doubles the
* run time of the whole core. The usual trtol of 7 gave the same macro figures
* as a trtol of 3 in 28% less time.
set xtrtol=7
save v(uwm) v(busy) v(cal_fail) v(x1.xcol15.xcc.vddv) i(vcore)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
save v(flag8) v(flag9) v(flag10) v(flag11) v(flag12) v(flag13) v(flag14) v(flag15)

* One transient runs it all. ngspice 45 failed to converge on every resume after
* a stop in this deck, so the user sequence has a fixed start instead of one
* taken from BUSY.
echo "running calibration, writes, reads, the upset and the clear"
run
let supply = v(uwm)[0]
let half = supply / 2
let errors = 0
let base = 1040e-9
let t_strike = base + 695e-9
let t_end = base + 840e-9

* calibration length from the reset release at 25 ns; BUSY falls at the latest
* on the falling edge at base, and the first user access starts 20 ns later
meas tran t_busy when v(busy)=$&half fall=1
let settled = base + 10e-9
meas tran busy_at_base find v(busy) at=$&settled
meas tran fail_at_base find v(cal_fail) at=$&settled
if busy_at_base > half
  echo "calibration not finished by the 51st falling edge"
  let errors = errors + 1
else
  let cal_cycles = ceil((t_busy - 25e-9) / 20e-9)
  print cal_cycles
end
if fail_at_base > half
  echo "CAL_FAIL is set"
  let errors = errors + 1
end

* check every read against the written word
echo "checking reads of words 0 to 15"
let word = 0
while word < 16
  let at = base + 365e-9 + word * 20e-9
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
    echo "word $&word read wrong"
    let errors = errors + 1
  end
  let word = word + 1
end

* count flags raised by the writes and reads
echo "checking flags before the upset"
let from = base + 5e-9
let to = t_strike - 1e-9
let false_flags = 0
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=$&from to=$&to
  if peak > half
    echo "column $&column flagged before the upset"
    let false_flags = false_flags + 1
  end
  let column = column + 1
end
let errors = errors + false_flags
print false_flags

* check the upset's flag and no other
echo "checking the upset"
let at = t_strike - 0.1e-9
meas tran flag_before find v(flag15) at=$&at
let at = t_strike + 3e-9
meas tran struck find v(flag15) at=$&at
if struck < half
  echo "column 15 not flagged within 3 ns"
  let errors = errors + 1
end
if struck > half
  if flag_before < half
    meas tran flag_rise when v(flag15)=$&half rise=1 from=$&t_strike
    let detect_ns = (flag_rise - t_strike) * 1e9
    print detect_ns
  end
end
let before = t_strike - 0.1e-9
let to = t_strike + 59e-9
let column = 0
while column < 15
  meas tran level find v(flag$&column) at=$&before
  meas tran peak max v(flag$&column) from=$&t_strike to=$&to
  if level < half
    if peak > half
      echo "column $&column flagged by the upset in column 15"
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
echo "checking the clear"
let from = t_strike + 85e-9
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=$&from to=$&t_end
  if peak > half
    echo "column $&column still flagged after the clear"
    let errors = errors + 1
  end
  let column = column + 1
end

* standby with the clock held low
let from = t_end - 50e-9
meas tran core_current avg i(vcore) from=$&from to=$&t_end
let standby_ua = -core_current * 1e6
print standby_ua

print errors
rusage time totiter traniter tranpoints
.endc

.end
