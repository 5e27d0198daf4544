* drift: trims found at one end of the temperature and supply range, used at the other

.include ../spice/column.spice
.include ../spice/column_core.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice

* far cell data (1 or 0) and the trim codes, changed between runs
.param data=1 codep=0 coden=0

* Supply with 100 mV pp ripple through 1 ohm. The 10, 50 and 200 MHz windows
* follow each other in the read run; the 50 and 200 MHz phases turn by a
* quarter between reads, 2 ns clear of every clock edge. The windows are shut
* in the calibration and strike runs, which end before 10 ns or need none.
.param ripple=0
.func ramp(u, a, b) {min(max((u - a) / (b - a), 0), 1)}
.func window(u, a, b) {ramp(u, a - 10, a) - ramp(u, b, b + 10)}
.func turns(u, a) {ramp(u, a, a + 8) + ramp(u, a + 20, a + 28) + ramp(u, a + 40, a + 48)}
bsupply vraw 0 v = {vdd} + {ripple} * 0.05 * (
+ window(time * 1e9, 20, 125) * sin(2 * pi * 10e6 * time)
+ + window(time * 1e9, 135, 215) * sin(2 * pi * 50e6 * time + turns(time * 1e9, 150) * pi / 2)
+ + window(time * 1e9, 225, 305) * sin(2 * pi * 200e6 * time + turns(time * 1e9, 230) * pi / 2))
rsupply vraw VDD 1

.include column_fixture.spice

.control
set num_threads=1
save FLAG FP FN Q xcol.xcc.xcell15.q xcol.xcc.vddv

foreach name step cp cn done_p done_n fp_now fn_now vd half cp_hot cn_hot cp_cold cn_cold
+ false_flags peak low high charge amp qc_n qc_p ts before after hit delay_ns worst missed
  let $name = 0
end

* Calibrate hot (1), then cold (0). Each search step clears the flags, reads word 0 (holding 0) and word 1 (holding 1) with CAL
* high and samples FP and FN 15 ns after the second read, as the calibration logic does. A
* sensor that tripped steps its code, one that did not is finished and keeps one code more as
* margin. A sensor still tripping at code 14 ends at 15.
foreach hot 1 0
  if $hot = 1
    let vd = 1.98
    echo "drift: calibrating at 125 C and 1.98 V"
  else
    let vd = 1.62
    echo "drift: calibrating at -40 C and 1.62 V"
  end
  let half = vd / 2
  let cp = 0
  let cn = 0
  let done_p = 0
  let done_n = 0
  let step = 0
  while step lt 15
    alterparam vdd = $&vd
    alterparam codep = $&cp
    alterparam coden = $&cn
    reset
    if $hot = 1
      option temp=125
    else
      option temp=-40
    end
    alter vcal = $&vd
    alter @vclk[pulse] = [ 0 $&vd 24.95n 100p 100p 9.9n 20n 2 ]
    alter @ven[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
    alter @va0[pulse] = [ 0 $&vd 34.95n 100p 100p 1u 2u ]
    alter @vclr[pwl] = [ 0 0 2n 0 2.1n $&vd 2.4n $&vd 2.5n 0 ]
    tran 100p 60n
    let fp_now = v(FP)[length(time)-1]
    let fn_now = v(FN)[length(time)-1]
    if done_p = 0
      if fp_now lt half
        let done_p = 1
        let cp = cp + 1
      else
        if cp = 14
          let done_p = 1
          let cp = 15
        else
          let cp = cp + 1
        end
      end
    end
    if done_n = 0
      if fn_now lt half
        let done_n = 1
        let cn = cn + 1
      else
        if cn = 14
          let done_n = 1
          let cn = 15
        else
          let cn = cn + 1
        end
      end
    end
    if done_p = 1
      if done_n = 1
        break
      end
    end
    let step = step + 1
  end
  echo "drift: codes $&cp (VDD sensor) and $&cn (GND sensor)"
  if $hot = 1
    let cp_hot = cp
    let cn_hot = cn
  else
    let cp_cold = cp
    let cn_cold = cn
  end

  * Use the codes at the other end: reads under ripple when calibrated hot, strikes when
  * calibrated cold.
  if $hot = 1
    echo "drift: reading under 100 mV pp ripple at -40 C and 1.62 V"
    let vd = 1.62
    let half = vd / 2
    alterparam vdd = $&vd
    alterparam ripple = 1
    alterparam codep = $&cp
    alterparam coden = $&cn
    reset
    option temp=-40
    alter @vclk[pulse] = [ 0 $&vd 24.95n 100p 100p 9.9n 20n 14 ]
    alter @ven[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
    alter @va0[pulse] = [ 0 $&vd 34.95n 100p 100p 19.9n 40n ]
    alter @vclr[pwl] = [ 0 0 2n 0 2.1n $&vd 2.4n $&vd 2.5n 0 ]
    tran 100p 310n
    let false_flags = 0
    meas tran peak max v(FP) from=5n to=310n
    if peak gt half
      echo "drift: the VDD sensor flagged"
      let false_flags = false_flags + 1
    end
    meas tran peak max v(FN) from=5n to=310n
    if peak gt half
      echo "drift: the GND sensor flagged"
      let false_flags = false_flags + 1
    end
    alterparam ripple = 0
  else
    echo "drift: striking at 125 C and 1.98 V"
    let vd = 1.98
    let half = vd / 2
    alterparam vdd = $&vd
    alterparam data = 1
    reset
    option temp=125

    * critical charge there, bisected within 2% as in the upset bench
    foreach part 0 1
      let low = 4e-15
      let high = 200e-15
      let step = 0
      while step lt 8
        let charge = sqrt(low * high)
        let amp = charge / 90e-12
        if $part = 0
          alter @in_q[exp] = [ 0 $&amp 1n 10p 1n 100p ]
        else
          alter @ip_qb[exp] = [ 0 $&amp 1n 10p 1n 100p ]
        end
        tran 10p 5n
        if v(xcol.xcc.xcell15.q)[length(time)-1] lt half
          let high = charge
        else
          let low = charge
        end
        let step = step + 1
      end
      alter @in_q[exp] = [ 0 0 1u 10p 1u 100p ]
      alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
      if $part = 0
        let qc_n = high
      else
        let qc_p = high
      end
    end

    * 1.1 Qc n-drain and p-drain strikes at the cold codes, guard off
    alterparam codep = $&cp
    alterparam coden = $&cn
    reset
    option temp=125
    let worst = 0
    let missed = 0
    let ts = 1.5e-9
    foreach part 0 1
      if $part = 0
        let amp = 1.1 * qc_n / 90e-12
        alter @in_q[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
      else
        let amp = 1.1 * qc_p / 90e-12
        alter @ip_qb[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
      end
      alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 ]
      tran 20p 5n
      let before = 0
      let after = 0
      meas tran before find v(FLAG) at=1.45n
      meas tran after find v(FLAG) at=4.5n
      let hit = (v(FLAG) lt half) * (time ge ts) * (time le ts + 3e-9)
      let delay_ns = (vecmax(time * hit) - ts) * 1e9
      if before gt half | after lt half
        echo "drift: strike $part (0 n-drain, 1 p-drain) at 1.1 Qc missed"
        let missed = missed + 1
      else
        echo "drift: strike $part (0 n-drain, 1 p-drain) at 1.1 Qc flagged after $&delay_ns ns"
        if delay_ns gt worst
          let worst = delay_ns
        end
      end
      alter @in_q[exp] = [ 0 0 1u 10p 1u 100p ]
      alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
    end
  end
end

* figures
echo "cal_code_hot_vdd = $&cp_hot"
echo "cal_code_hot_gnd = $&cn_hot"
echo "cal_code_cold_vdd = $&cp_cold"
echo "cal_code_cold_gnd = $&cn_cold"
echo "false_flags = $&false_flags"
if missed = 0
  echo "detect_ns = $&worst"
else
  echo "drift: $&missed strikes missed, so detect_ns is not printed"
end
.endc

.end
