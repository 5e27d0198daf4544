una-bated ripple: calibration, then reads under 100 mV and 200 mV pp supply ripple

.include ../spice/una_bated_core.spice
.include ../spice/column.spice
.include ../spice/column_core.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice
.include whole_core.spice

* Every stimulus after calibration follows u, the time in ns since the start,
* one cycle after the 51st falling edge from the reset release, the latest that
* BUSY can fall.
.param start=1060n
.func since() {(time - start) * 1e9}
.func ramp(u, a, b) {min(max((u - a) / (b - a), 0), 1)}
.func gate(u, a, b) {ramp(u, a, a + 0.1) - ramp(u, b, b + 0.1)}
.func window(u, a, b) {ramp(u, a, a + 20) - ramp(u, b, b + 20)}
.func quarter_turns(u, a) {ramp(u, a, a + 12) + ramp(u, a + 40, a + 52) + ramp(u, a + 80, a + 92)}

* Each part runs 10 MHz, 50 MHz, then 200 MHz, with one-cycle ramps between
* them and no read during a ramp. The 50 and 200 MHz phases step by a quarter
* turn against the rising clock edge after every two reads. Each step is spread
* over the 12 ns between two reads, so that no step lands on the supply.
bw10 w10 0 v = window(since(), 0, 120) + window(since(), 540, 660)
bw50 w50 0 v = window(since(), 120, 300) + window(since(), 660, 840)
bw200 w200 0 v = window(since(), 300, 480) + window(since(), 840, 1020)
bp50 p50 0 v = quarter_turns(since(), 176) + quarter_turns(since(), 716)
bp200 p200 0 v = quarter_turns(since(), 356) + quarter_turns(since(), 896)
bamplitude amplitude 0 v = 0.05 + 0.05 * ramp(since(), 520, 521)

* rippled supply through a 1 ohm source resistance, shared by the core and the
* bench buffers as by neighbouring logic
bsupply vraw 0 v = {vdd} + v(amplitude) * (v(w10) * sin(2 * pi * 10e6 * time)
+ + v(w50) * sin(2 * pi * 50e6 * (time - 10e-9) + v(p50) * pi / 2)
+ + v(w200) * sin(2 * pi * 200e6 * (time - 10e-9) + v(p200) * pi / 2))
rsource vraw vddc 1
vbench vddb vddc 0

* clock
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 200)

* reset released at 25 ns, before the first falling edge at 40 ns
vrst urst_n 0 pwl(0 0 25n 0 25.1n {vdd})

* reads of words 0 and 1 in turn, launched on falling edges: five at 10 MHz,
* eight at 50 MHz and eight at 200 MHz in each part, and a clear between parts
ben uen 0 v = {vdd} * (gate(since(), 20.5, 120.5) + gate(since(), 140.5, 300.5) + gate(since(), 320.5, 480.5)
+ + gate(since(), 560.5, 660.5) + gate(since(), 680.5, 840.5) + gate(since(), 860.5, 1020.5))
bclr uclr 0 v = {vdd} * gate(since(), 510, 530)
vwe uwe 0 0
va0 ua0 0 pulse(0 {vdd} {start + 40.5n} 100p 100p 19.9n 40n 25)
va1 ua1 0 0
va2 ua2 0 0
va3 ua3 0 0
vwm uwm 0 {vdd}

.option klu
.tran 0.5n 2110n

.control
* Any XSPICE device makes ngspice cut trtol to 1, which more than doubles the
* run time of the whole core. The usual trtol of 7 gave the same macro figures
* as a trtol of 3 in 28% less time.
set xtrtol=7
save v(uwm) v(busy) v(cal_fail)
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
save v(flag8) v(flag9) v(flag10) v(flag11) v(flag12) v(flag13) v(flag14) v(flag15)

* One transient runs it all. ngspice 45 failed to converge on every resume after
* a stop in this deck, so the reads have a fixed start instead of one taken
* from BUSY.
echo "running calibration and the reads under ripple"
run
let supply = v(uwm)[0]
let half = supply / 2
let start = 1060e-9
let base = start - 20e-9
let t_end = start + 1050e-9
let settled = base + 10e-9
meas tran busy_at_start find v(busy) at=$&settled
meas tran fail_at_start find v(cal_fail) at=$&settled
if busy_at_start > half
  echo "calibration not finished by the 51st falling edge"
  quit
end
if fail_at_start > half
  echo "CAL_FAIL is set"
end

* count flags raised under 100 mV pp
echo "checking flags under 100 mV pp ripple"
let from = base + 5e-9
let to = start + 508e-9
let false_flags = 0
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=$&from to=$&to
  if peak > half
    echo "column $&column flagged under 100 mV pp"
    let false_flags = false_flags + 1
  end
  let column = column + 1
end
print false_flags

* check the clear between the parts
echo "checking the clear"
let at = start + 535e-9
let column = 0
while column < 16
  meas tran level find v(flag$&column) at=$&at
  if level > half
    echo "column $&column still flagged after the clear"
  end
  let column = column + 1
end

* count flags raised under 200 mV pp
echo "checking flags under 200 mV pp ripple"
let false_flags_200mv = 0
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=$&at to=$&t_end
  if peak > half
    echo "column $&column flagged under 200 mV pp"
    let false_flags_200mv = false_flags_200mv + 1
  end
  let column = column + 1
end
print false_flags_200mv
rusage time totiter traniter tranpoints
.endc

.end
