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

* clock: 91 cycles, then held low for the standby window
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 91)

* reset released at 25 ns, before the first falling edge at 40 ns
vrst urst_n 0 pwl(0 0 25n 0 25.1n {vdd})

* user port: 16 writes launched from the falling edge at 1080 ns, then 16 reads
* from 1400 ns, both in address order. Calibration takes at most 51 cycles and
* ends by 1060 ns.
ven uen 0 pwl(0 0 1080.5n 0 1080.6n {vdd} 1720.5n {vdd} 1720.6n 0)
vwe uwe 0 pwl(0 0 1080.5n 0 1080.6n {vdd} 1400.5n {vdd} 1400.6n 0)
va0 ua0 0 pulse(0 {vdd} 1100.5n 100p 100p 19.9n 40n 16)
va1 ua1 0 pulse(0 {vdd} 1120.5n 100p 100p 39.9n 80n 8)
va2 ua2 0 pulse(0 {vdd} 1160.5n 100p 100p 79.9n 160n 4)
va3 ua3 0 pulse(0 {vdd} 1240.5n 100p 100p 159.9n 320n 2)
vwm uwm 0 {vdd}

* upset in the idle cycle from 1750 ns: 50 fC on the 1 node of word 15, column 15
istrike x1.xcol15.xcc.xcell15.q 0 exp(0 0.556m 1755n 10p 1755n 100p)

* user clear 30 ns after the upset
vclr uclr 0 pwl(0 0 1785n 0 1785.1n {vdd} 1805n {vdd} 1805.1n 0)

.option klu trtol=2
.tran 0.5n 1900n

.control
save v(vddc) v(busy) v(cal_fail) v(x1.xcol15.xcc.vddv) i(vcore)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
save v(flag8) v(flag9) v(flag10) v(flag11) v(flag12) v(flag13) v(flag14) v(flag15)
run

* logic threshold from the supply
meas tran supply find v(vddc) at=1n
let half = supply / 2
let errors = 0

* check calibration
echo "checking calibration"
meas tran busy_high find v(busy) at=100n
meas tran busy_end find v(busy) at=1075n
meas tran fail_end find v(cal_fail) at=1075n
if busy_high < half
  echo "BUSY never rose"
  let errors = errors + 1
end
if busy_end > half
  echo "calibration not finished at 1075 ns"
  let errors = errors + 1
else
  if busy_high > half
    meas tran busy_fall when v(busy)=$&half fall=1 from=30n
    let cal_cycles = ceil((busy_fall - 25e-9) / 20e-9)
    print cal_cycles
  end
end
if fail_end > half
  echo "CAL_FAIL is set"
  let errors = errors + 1
end

* check every read against the written word
echo "checking reads of words 0 to 15"
let word = 0
while word < 16
  let at = 1425e-9 + word * 20e-9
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
let false_flags = 0
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=1065n to=1754n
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
meas tran struck find v(flag15) at=1758n
if struck < half
  echo "column 15 not flagged within 3 ns"
  let errors = errors + 1
else
  meas tran flag_rise when v(flag15)=$&half rise=1 from=1755n
  let detect_ns = (flag_rise - 1755e-9) * 1e9
  print detect_ns
end
let column = 0
while column < 15
  meas tran peak max v(flag$&column) from=1754n to=1784n
  if peak > half
    echo "column $&column flagged by the upset in column 15"
    let errors = errors + 1
  end
  let column = column + 1
end
meas tran rail_rest find v(x1.xcol15.xcc.vddv) at=1754n
meas tran rail_low min v(x1.xcol15.xcc.vddv) from=1755n to=1765n
let drop_mv = (rail_rest - rail_low) * 1000
print drop_mv

* check the clear and the idle cycles after it
echo "checking the clear"
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=1795n to=1900n
  if peak > half
    echo "column $&column still flagged after the clear"
    let errors = errors + 1
  end
  let column = column + 1
end

* standby with the clock held low
meas tran core_current avg i(vcore) from=1850n to=1900n
let standby_ua = -core_current * 1e6
print standby_ua

print errors
rusage time totiter traniter tranpoints
.endc

.end
