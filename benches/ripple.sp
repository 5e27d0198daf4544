una-bated ripple: calibration, then reads under 100 mV and 200 mV pp supply ripple

.include ../spice/una_bated_core.spice
.include ../spice/column.spice
.include ../spice/column_core.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice
.include whole_core.spice

* rippled supply through a 1 ohm source resistance, shared by the core and the
* bench buffers as by neighbouring logic
bsupply vraw 0 v = {vdd} + v(amplitude) * (v(w10) * sin(2 * pi * 10e6 * time)
+ + v(w50) * sin(2 * pi * 50e6 * (time - 10e-9) + v(p50) * pi / 2)
+ + v(w200) * sin(2 * pi * 200e6 * (time - 10e-9) + v(p200) * pi / 2))
rsource vraw vddc 1
vbench vddb vddc 0

* ripple amplitude in volts: 100 mV pp from 1080 ns, 200 mV pp from 1620 ns
vamplitude amplitude 0 pwl(0 0.05 1600n 0.05 1601n 0.1)

* Each part runs 10 MHz, 50 MHz, then 200 MHz, with one-cycle ramps between
* them and no read during a ramp. The 50 and 200 MHz phases step by a quarter
* turn against the rising clock edge after every two reads. Each step is spread
* over the 12 ns between two reads, so that no step lands on the supply.
vw10 w10 0 pwl(0 0 1080n 0 1100n 1 1200n 1 1220n 0
+ 1620n 0 1640n 1 1740n 1 1760n 0)
vw50 w50 0 pwl(0 0 1200n 0 1220n 1 1380n 1 1400n 0
+ 1740n 0 1760n 1 1920n 1 1940n 0)
vw200 w200 0 pwl(0 0 1380n 0 1400n 1 1560n 1 1580n 0
+ 1920n 0 1940n 1 2100n 1 2120n 0)
vp50 p50 0 pwl(0 0 1256n 0 1268n 1 1296n 1 1308n 2 1336n 2 1348n 3
+ 1600n 3 1601n 0 1796n 0 1808n 1 1836n 1 1848n 2 1876n 2 1888n 3)
vp200 p200 0 pwl(0 0 1436n 0 1448n 1 1476n 1 1488n 2 1516n 2 1528n 3
+ 1600n 3 1601n 0 1976n 0 1988n 1 2016n 1 2028n 2 2056n 2 2068n 3)

* clock: 106 cycles, to the end of the run
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 106)

* reset released at 25 ns; calibration ends by 1060 ns
vrst urst_n 0 pwl(0 0 25n 0 25.1n {vdd})

* reads of words 0 and 1 in turn, launched on falling edges: five at 10 MHz,
* eight at 50 MHz and eight at 200 MHz in each part
ven uen 0 pwl(0 0
+ 1100.5n 0 1100.6n {vdd} 1200.5n {vdd} 1200.6n 0
+ 1220.5n 0 1220.6n {vdd} 1380.5n {vdd} 1380.6n 0
+ 1400.5n 0 1400.6n {vdd} 1560.5n {vdd} 1560.6n 0
+ 1640.5n 0 1640.6n {vdd} 1740.5n {vdd} 1740.6n 0
+ 1760.5n 0 1760.6n {vdd} 1920.5n {vdd} 1920.6n 0
+ 1940.5n 0 1940.6n {vdd} 2100.5n {vdd} 2100.6n 0)
vwe uwe 0 0
va0 ua0 0 pulse(0 {vdd} 1120.5n 100p 100p 19.9n 40n 25)
va1 ua1 0 0
va2 ua2 0 0
va3 ua3 0 0
vwm uwm 0 {vdd}

* user clear between the two parts
vclr uclr 0 pwl(0 0 1590n 0 1590.1n {vdd} 1610n {vdd} 1610.1n 0)

.option klu trtol=2
.tran 0.5n 2130n

.control
save v(vddc) v(busy) v(cal_fail)
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
save v(flag8) v(flag9) v(flag10) v(flag11) v(flag12) v(flag13) v(flag14) v(flag15)
run

* logic threshold from the mean supply
meas tran supply avg v(vddc) from=0 to=1000n
let half = supply / 2

* check calibration
echo "checking calibration"
meas tran busy_end find v(busy) at=1075n
meas tran fail_end find v(cal_fail) at=1075n
if busy_end > half
  echo "calibration not finished at 1075 ns"
end
if fail_end > half
  echo "CAL_FAIL is set"
end

* count flags raised under 100 mV pp
echo "checking flags under 100 mV pp ripple"
let false_flags = 0
let column = 0
while column < 16
  meas tran peak max v(flag$&column) from=1065n to=1588n
  if peak > half
    echo "column $&column flagged under 100 mV pp"
    let false_flags = false_flags + 1
  end
  let column = column + 1
end
print false_flags

* check the clear between the parts
echo "checking the clear"
let column = 0
while column < 16
  meas tran level find v(flag$&column) at=1615n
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
  meas tran peak max v(flag$&column) from=1615n to=2130n
  if peak > half
    echo "column $&column flagged under 200 mV pp"
    let false_flags_200mv = false_flags_200mv + 1
  end
  let column = column + 1
end
print false_flags_200mv
.endc

.end
