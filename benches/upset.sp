* upset: strikes on the far cell of one column, with decoder, timing and bias

.include ../spice/column.spice
.include ../spice/column_core.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice

* far cell data (1 or 0) and the trim codes, changed between runs
.param data=1 codep=15 coden=15
.csparam top_code_p={codep} top_code_n={coden}

vsupply VDD 0 {vdd}
.include column_fixture.spice

.control
set num_threads=1
save FLAG FN Q CLR MASK0 WL0 RBYP xcol.xcc.vddv xcol.xcc.gndv xcol.xcc.firep xcol.xcc.firen
save xcol.xcc.xcell0.q xcol.xcc.xcell1.q xcol.xcc.xcell2.q xcol.xcc.xcell3.q xcol.xcc.xcell4.q xcol.xcc.xcell5.q
save xcol.xcc.xcell6.q xcol.xcc.xcell7.q xcol.xcc.xcell8.q xcol.xcc.xcell9.q xcol.xcc.xcell10.q xcol.xcc.xcell11.q
save xcol.xcc.xcell12.q xcol.xcc.xcell13.q xcol.xcc.xcell14.q xcol.xcc.xcell15.q

* Vectors that outlive a run are made here, before the first tran, so that they stay in the
* const plot.
foreach name low high step charge charge_fc amp ts qc_n qc_p qc_n_fc qc_p_fc delay_ns delay_gnd
+ before after before_gnd after_gnd rest_v low_v rest_g high_g drop rise same k want got kept
+ worst worst_gnd missed missed_gnd drop_least rise_least worst_read missed_read read_q_ok
+ read_cell_kept qread t_open t_close t_release t_bypass blind_ns release_gap code clean_p clean_n
+ cal_code_p cal_code_n flags fires_p fires_n t_i t_rel fire_p fire_n flag_now i hit offset
+ cycle_end
  let $name = 0
end
let vd = @vsupply[dc]
let half = vd / 2
let kept = 15
let drop_least = 1e3
let rise_least = 1e3

* Critical charge: bisect the charge that flips the far cell holding 1, within 2% after 8 steps.
foreach part 0 1
  if $part = 0
    echo "upset: bisecting the n-drain critical charge"
  else
    echo "upset: bisecting the p-drain critical charge"
  end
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
let qc_n_fc = qc_n * 1e15
let qc_p_fc = qc_p * 1e15
echo "qc_n_fc = $&qc_n_fc"
echo "qc_p_fc = $&qc_p_fc"

* Idle strikes at the highest code calibration can leave, guard off: n-drain on the node holding
* 1 and p-drain on the node holding 0, 1.1 Qc and 1 pC, with the far cell holding 1 and then 0.
* Each run pulses CLR, checks FLAG low and strikes at 1.5 ns. A delay is the time after which
* its output stays above VDD/2 up to 3 ns after the strike, so a missing flag prints no delay.
* FN alone is timed for the p-drain strikes, which the GND sensor must flag by itself.
foreach stored 1 0
  alterparam data = $stored
  reset
  foreach part 0 1
    foreach size 0 1
      if $size = 0
        if $part = 0
          let charge = 1.1 * qc_n
        else
          let charge = 1.1 * qc_p
        end
      else
        let charge = 1e-12
      end
      let amp = charge / 90e-12
      if $stored = 1
        if $part = 0
          alter @in_q[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
        else
          alter @ip_qb[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
        end
      else
        if $part = 0
          alter @in_qb[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
        else
          alter @ip_q[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
        end
      end
      alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 ]
      let ts = 1.5e-9
      tran 20p 5n
      let charge_fc = charge * 1e15
      let before = 0
      let after = 0
      meas tran before find v(FLAG) at=1.45n
      meas tran after find v(FLAG) at=4.5n
      let hit = (v(FLAG) lt half) * (time ge ts) * (time le ts + 3e-9)
      let delay_ns = (vecmax(time * hit) - ts) * 1e9
      meas tran rest_v find v(xcol.xcc.vddv) at=1.45n
      meas tran low_v min v(xcol.xcc.vddv) from=1.5n to=5n
      meas tran rest_g find v(xcol.xcc.gndv) at=1.45n
      meas tran high_g max v(xcol.xcc.gndv) from=1.5n to=5n
      let drop = (rest_v - low_v) * 1e3
      let rise = (high_g - rest_g) * 1e3
      if before gt half | after lt half
        echo "upset: strike $part (0 n-drain, 1 p-drain) of $&charge_fc fC, far cell holding $stored: missed, VDDV drop $&drop mV, GNDV rise $&rise mV"
        let missed = missed + 1
      else
        echo "upset: strike $part (0 n-drain, 1 p-drain) of $&charge_fc fC, far cell holding $stored: flag after $&delay_ns ns, VDDV drop $&drop mV, GNDV rise $&rise mV"
        if delay_ns gt worst
          let worst = delay_ns
        end
      end
      if $part = 1
        let before_gnd = 0
        let after_gnd = 0
        meas tran before_gnd find v(FN) at=1.45n
        meas tran after_gnd find v(FN) at=4.5n
        let hit = (v(FN) lt half) * (time ge ts) * (time le ts + 3e-9)
        let delay_gnd = (vecmax(time * hit) - ts) * 1e9
        if before_gnd gt half | after_gnd lt half
          echo "upset: the GND sensor alone missed that strike"
          let missed_gnd = missed_gnd + 1
        else
          echo "upset: the GND sensor alone flagged it after $&delay_gnd ns"
          if delay_gnd gt worst_gnd
            let worst_gnd = delay_gnd
          end
        end
      end
      if $size = 0
        if $part = 0
          if drop lt drop_least
            let drop_least = drop
          end
        else
          if rise lt rise_least
            let rise_least = rise
          end
        end
      end
      let same = 0
      let k = 0
      while k lt 15
        let want = k - 2 * floor(k / 2)
        let got = v(xcol.xcc.xcell{$&k}.q)[length(time)-1] gt half
        if got = want
          let same = same + 1
        end
        let k = k + 1
      end
      if same lt kept
        let kept = same
      end
      alter @in_q[exp] = [ 0 0 1u 10p 1u 100p ]
      alter @in_qb[exp] = [ 0 0 1u 10p 1u 100p ]
      alter @ip_q[exp] = [ 0 0 1u 10p 1u 100p ]
      alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
    end
  end
end

* Strikes at the edges of CLR: 1 ns before it rises, 0.1 ns after, in the middle of a 10 ns
* high level and 1 ns before it falls, each a 1.1 Qc n-drain strike at 12 ns on the far cell
* holding 1. The CLR edges below are set 60 ps early for the input buffer.
alterparam data = 1
reset
let amp = 1.1 * qc_n / 90e-12
let ts = 12e-9
foreach edge 0 1 2 3
  alter @in_q[exp] = [ 0 $&amp 12n 10p 12n 100p ]
  if $edge = 0
    alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 12.89n 0 12.99n $&vd 17n $&vd 17.1n 0 ]
  end
  if $edge = 1
    alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 11.79n 0 11.89n $&vd 17n $&vd 17.1n 0 ]
  end
  if $edge = 2
    alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 6.89n 0 6.99n $&vd 16.89n $&vd 16.99n 0 ]
  end
  if $edge = 3
    alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 2.89n 0 2.99n $&vd 12.89n $&vd 12.99n 0 ]
  end
  tran 20p 15.5n
  let before = 0
  let after = 0
  meas tran before find v(FLAG) at=11.95n
  meas tran after find v(FLAG) at=15n
  let hit = (v(FLAG) lt half) * (time ge ts) * (time le ts + 3e-9)
  let delay_ns = (vecmax(time * hit) - ts) * 1e9
  if before gt half | after lt half
    echo "upset: strike at CLR edge $edge (0 before the rise, 1 after it, 2 while held, 3 before the fall): missed"
    let missed = missed + 1
  else
    echo "upset: strike at CLR edge $edge (0 before the rise, 1 after it, 2 while held, 3 before the fall): flag after $&delay_ns ns"
    if delay_ns gt worst
      let worst = delay_ns
    end
  end
end
alter @in_q[exp] = [ 0 0 1u 10p 1u 100p ]

* Write of word 0 (flipping it) with CLK then held high, so that nothing but the timing ends
* the access. The first run measures the blind window, from word-line open to mask release.
* The next runs sweep a 1.1 Qc strike on the far cell across the release: 0.5 ns before it
* (inside the mask, reported and not counted) and 0.1, 0.5, 1 and 2 ns after it, n-drain on the
* node holding 1 and p-drain on the node holding 0. A strike after the release counts like an
* idle one.
reset
alter @vclk[pulse] = [ 0 $&vd 2.95n 100p 100p 1u 2u ]
alter @ven[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vwe[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vwm[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vd[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 ]
tran 20p 14n
let hit = v(WL0) gt half
let t_open = vecmin(time + 1 - hit)
let t_close = vecmax(time * hit)
let hit = v(MASK0) gt half
let t_release = vecmax(time * hit)
let hit = v(RBYP) gt half
let t_bypass = vecmax(time * hit)
let blind_ns = (t_release - t_open) * 1e9
let release_gap = (t_release - t_close) * 1e9
let ts = t_open * 1e9
let t_i = t_close * 1e9
let t_rel = t_release * 1e9
echo "upset: write of word 0: word line open at $&ts ns, closed at $&t_i ns, mask released at $&t_rel ns"
echo "mask_after_close_ns = $&release_gap"
if v(FLAG)[length(time)-1] gt half
  echo "upset: the write itself raised the flag"
  let missed = missed + 1
end
foreach part 0 1
  foreach offset -0.5 0.1 0.5 1 2
    let ts = t_release + $offset * 1e-9
    if $part = 0
      let amp = 1.1 * qc_n / 90e-12
      alter @in_q[exp] = [ 0 $&amp $&ts 10p $&ts 100p ]
    else
      let amp = 1.1 * qc_p / 90e-12
      alter @ip_qb[exp] = [ 0 $&amp $&ts 10p $&ts 100p ]
    end
    let cycle_end = ts + 4e-9
    tran 20p $&cycle_end
    let after = v(FLAG)[length(time)-1]
    if $offset lt 0
      let got = v(xcol.xcc.xcell15.q)[length(time)-1]
      echo "upset: write strike $part (0 n-drain, 1 p-drain) $offset ns from the release lands inside the mask: flag $&after V at the end, far cell q $&got V"
    else
      let hit = (v(FLAG) lt half) * (time ge ts) * (time le ts + 3e-9)
      let delay_ns = (vecmax(time * hit) - ts) * 1e9
      if delay_ns gt 2.99 | after lt half
        echo "upset: write strike $part (0 n-drain, 1 p-drain) $offset ns after the release: missed"
        let missed = missed + 1
      else
        echo "upset: write strike $part (0 n-drain, 1 p-drain) $offset ns after the release: flag after $&delay_ns ns"
        if delay_ns gt worst
          let worst = delay_ns
        end
      end
    end
    alter @in_q[exp] = [ 0 0 1u 10p 1u 100p ]
    alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
  end
end

* Strikes during a read of word 1, which holds 1, at word-line open: 1.1 Qc and 1 pC, n-drain
* and p-drain. RBYP bypasses the GND sensor, so the VDD sensor must see them. The read data
* and the read cell are recorded. Then the same 1.1 Qc strikes in a read of word 1 that follows
* a write of word 0 in the cycle before.
reset
alter @vclk[pulse] = [ 0 $&vd 2.95n 100p 100p 9.9n 20n ]
alter @ven[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @va0[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 ]
foreach sequence 0 1
  if $sequence = 1
    alter @vclk[pulse] = [ 0 $&vd 2.95n 100p 100p 9.9n 20n 2 ]
    alter @vwe[pulse] = [ $&vd 0 12.95n 100p 100p 1u 2u ]
    alter @vwm[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
    alter @vd[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
    alter @va0[pulse] = [ 0 $&vd 12.95n 100p 100p 1u 2u ]
    let ts = 23.7e-9
  else
    let ts = 3.7e-9
  end
  foreach part 0 1
    foreach size 0 1
      if $size = 0
        if $part = 0
          let charge = 1.1 * qc_n
        else
          let charge = 1.1 * qc_p
        end
      else
        let charge = 1e-12
      end
      if $sequence = 0 | $size = 0
        let amp = charge / 90e-12
        if $part = 0
          alter @in_q[exp] = [ 0 $&amp $&ts 10p $&ts 100p ]
        else
          alter @ip_qb[exp] = [ 0 $&amp $&ts 10p $&ts 100p ]
        end
        let cycle_end = ts + 8.3e-9
        tran 20p $&cycle_end
        let charge_fc = charge * 1e15
        let before = 0
        let after = 0
        let qread = 0
        let t_i = ts - 0.05e-9
        meas tran before find v(FLAG) at=$&t_i
        let t_i = ts + 3e-9
        meas tran after find v(FLAG) at=$&t_i
        let t_i = ts + 7.8e-9
        meas tran qread find v(Q) at=$&t_i
        let got = v(xcol.xcc.xcell1.q)[length(time)-1]
        let hit = (v(FLAG) lt half) * (time ge ts) * (time le ts + 3e-9)
        let delay_ns = (vecmax(time * hit) - ts) * 1e9
        if qread gt half
          let read_q_ok = read_q_ok + 1
        end
        if got gt half
          let read_cell_kept = read_cell_kept + 1
        end
        if before gt half | after lt half
          echo "upset: strike $part (0 n-drain, 1 p-drain) of $&charge_fc fC during a read (sequence $sequence: 0 idle before, 1 write before): missed, Q $&qread V, read cell $&got V"
          let missed_read = missed_read + 1
        else
          echo "upset: strike $part (0 n-drain, 1 p-drain) of $&charge_fc fC during a read (sequence $sequence: 0 idle before, 1 write before): flag after $&delay_ns ns, Q $&qread V, read cell $&got V"
          if delay_ns gt worst_read
            let worst_read = delay_ns
          end
        end
        alter @in_q[exp] = [ 0 0 1u 10p 1u 100p ]
        alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
      end
    end
  end
end

* Lowest codes calibration can leave: one above the lowest code that is clean at rest with
* the guard on.
let clean_p = -1
let clean_n = -1
let code = 0
while code lt 15
  alterparam codep = $&code
  alterparam coden = $&code
  reset
  alter vcal = $&vd
  tran 50p 4n
  if clean_p lt 0
    if v(xcol.xcc.firep)[length(time)-1] lt half
      let clean_p = code
    end
  end
  if clean_n lt 0
    if v(xcol.xcc.firen)[length(time)-1] lt half
      let clean_n = code
    end
  end
  if clean_p ge 0
    if clean_n ge 0
      break
    end
  end
  let code = code + 1
end
let cal_code_p = clean_p + 1
let cal_code_n = clean_n + 1
echo "upset: lowest codes calibration can leave: $&cal_code_p (VDD sensor), $&cal_code_n (GND sensor)"

* Write tail at those codes: 16 writes of alternating data, each flipping its word, CLK edges
* at 5 ns + 20 ns i. FLAG is read 18.3 ns after each edge and then cleared, FIRE just after each
* mask release.
alterparam codep = $&cal_code_p
alterparam coden = $&cal_code_n
reset
alter @vclk[pulse] = [ 0 $&vd 4.95n 100p 100p 9.9n 20n 16 ]
alter @ven[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vwe[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vwm[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vd[pulse] = [ $&vd 0 14.95n 100p 100p 19.9n 40n ]
alter @va0[pulse] = [ 0 $&vd 14.95n 100p 100p 19.9n 40n ]
alter @va1[pulse] = [ 0 $&vd 34.95n 100p 100p 39.9n 80n ]
alter @va2[pulse] = [ 0 $&vd 74.95n 100p 100p 79.9n 160n ]
alter @va3[pulse] = [ 0 $&vd 154.95n 100p 100p 159.9n 320n ]
alter @vclr[pwl] = [ 0 0 23.45n 0 23.55n $&vd 23.95n $&vd 24.05n 0 43.45n 0 43.55n $&vd 43.95n $&vd 44.05n 0 63.45n 0 63.55n $&vd 63.95n $&vd 64.05n 0 83.45n 0 83.55n $&vd 83.95n $&vd 84.05n 0 103.45n 0 103.55n $&vd 103.95n $&vd 104.05n 0 123.45n 0 123.55n $&vd 123.95n $&vd 124.05n 0 143.45n 0 143.55n $&vd 143.95n $&vd 144.05n 0 163.45n 0 163.55n $&vd 163.95n $&vd 164.05n 0 183.45n 0 183.55n $&vd 183.95n $&vd 184.05n 0 203.45n 0 203.55n $&vd 203.95n $&vd 204.05n 0 223.45n 0 223.55n $&vd 223.95n $&vd 224.05n 0 243.45n 0 243.55n $&vd 243.95n $&vd 244.05n 0 263.45n 0 263.55n $&vd 263.95n $&vd 264.05n 0 283.45n 0 283.55n $&vd 283.95n $&vd 284.05n 0 303.45n 0 303.55n $&vd 303.95n $&vd 304.05n 0 ]
tran 100p 325n
let i = 0
while i lt 16
  let t_i = 5e-9 + 20e-9 * i
  let hit = (v(MASK0) gt half) * (time gt t_i) * (time lt t_i + 10e-9)
  let t_rel = vecmax(time * hit) + 0.1e-9
  let fire_p = 0
  let fire_n = 0
  let flag_now = 0
  meas tran fire_p find v(xcol.xcc.firep) at=$&t_rel
  meas tran fire_n find v(xcol.xcc.firen) at=$&t_rel
  let t_i = t_i + 18.3e-9
  meas tran flag_now find v(FLAG) at=$&t_i
  if flag_now gt half
    let flags = flags + 1
  end
  if fire_p gt half
    let fires_p = fires_p + 1
  end
  if fire_n gt half
    let fires_n = fires_n + 1
  end
  let i = i + 1
end
echo "upset: 16 flipping writes at codes $&cal_code_p and $&cal_code_n: $&flags flagged, FIRE high at $&fires_p (VDD) and $&fires_n (GND) mask releases"
echo "tail_flags = $&flags"

* figures
echo "top_code_vdd = $&top_code_p"
echo "top_code_gnd = $&top_code_n"
echo "cal_code_vdd = $&cal_code_p"
echo "cal_code_gnd = $&cal_code_n"
echo "blind_ns = $&blind_ns"
echo "drop_mv = $&drop_least"
echo "rise_gnd_mv = $&rise_least"
echo "kept_bits = $&kept"
echo "read_q_ok = $&read_q_ok"
echo "read_cell_kept = $&read_cell_kept"
if missed = 0
  echo "detect_ns = $&worst"
else
  echo "upset: $&missed strikes missed, so detect_ns is not printed"
end
if missed_gnd = 0
  echo "detect_gnd_ns = $&worst_gnd"
else
  echo "upset: the GND sensor alone missed $&missed_gnd p-drain strikes, so detect_gnd_ns is not printed"
end
if missed_read = 0
  echo "detect_read_ns = $&worst_read"
else
  echo "upset: $&missed_read read strikes missed, so detect_read_ns is not printed"
end
.endc

.end
