* upset: strikes on the far cell of one column, with decoder, timing and bias

.include ../spice/column.spice
.include ../spice/column_core.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice

* far cell data (1 or 0) and the trim codes, changed between runs
.param data=1 codep=15 coden=15

vsupply VDD 0 {vdd}
vss VSS 0 0

* column, periphery and bias
xcol VDD VSS BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK0 CAL CLR
+ TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 FP FN FLAG PRE_N WEC0 D SAE Q column
xrd VDD VSS A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 row_decoder
xtm VDD VSS CLK EN WE WM0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ PRE_N WLEN SAE RBYP WEC0 wec1 wec2 wec3 wec4 wec5 wec6 wec7 wec8 wec9 wec10 wec11 wec12 wec13 wec14 wec15
+ MASK0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 timing
xbias VDD VSS VBN VBP bias

* the other 15 columns' access devices and 11 fF of wire on every word line
xwload0 VSS WL0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl0 WL0 VSS 11f
xwload1 VSS WL1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl1 WL1 VSS 11f
xwload2 VSS WL2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl2 WL2 VSS 11f
xwload3 VSS WL3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl3 WL3 VSS 11f
xwload4 VSS WL4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl4 WL4 VSS 11f
xwload5 VSS WL5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl5 WL5 VSS 11f
xwload6 VSS WL6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl6 WL6 VSS 11f
xwload7 VSS WL7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl7 WL7 VSS 11f
xwload8 VSS WL8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl8 WL8 VSS 11f
xwload9 VSS WL9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl9 WL9 VSS 11f
xwload10 VSS WL10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl10 WL10 VSS 11f
xwload11 VSS WL11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl11 WL11 VSS 11f
xwload12 VSS WL12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl12 WL12 VSS 11f
xwload13 VSS WL13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl13 WL13 VSS 11f
xwload14 VSS WL14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl14 WL14 VSS 11f
xwload15 VSS WL15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl15 WL15 VSS 11f

* flag and read data into kit buffers
xflag FLAG VSS VSS VDD VDD flag_out sky130_fd_sc_hd__buf_1
xq Q VSS VSS VDD VDD q_out sky130_fd_sc_hd__buf_1

* inputs through kit buffers; the control section sets the levels and edges
vclk clk_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xbclk clk_in VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_1
ven en_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xben en_in VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_1
vwe we_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xbwe we_in VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_1
vwm wm_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xbwm wm_in VSS VSS VDD VDD WM0 sky130_fd_sc_hd__buf_1
vd d_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xbd d_in VSS VSS VDD VDD D sky130_fd_sc_hd__buf_1
va0 a0_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xba0 a0_in VSS VSS VDD VDD A0 sky130_fd_sc_hd__buf_1
va1 a1_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xba1 a1_in VSS VSS VDD VDD A1 sky130_fd_sc_hd__buf_1
va2 a2_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xba2 a2_in VSS VSS VDD VDD A2 sky130_fd_sc_hd__buf_1
va3 a3_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xba3 a3_in VSS VSS VDD VDD A3 sky130_fd_sc_hd__buf_1
vclr clr_in VSS pwl(0 0 1 0)
xbclr clr_in VSS VSS VDD VDD CLR sky130_fd_sc_hd__buf_1
vcal cal_in VSS 0
xbcal cal_in VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1

* trim codes: bit b of a code is floor(code / 2^b) mod 2
vtp0 tp0_in VSS {vdd*(codep-2*floor(codep/2))}
vtp1 tp1_in VSS {vdd*(floor(codep/2)-2*floor(codep/4))}
vtp2 tp2_in VSS {vdd*(floor(codep/4)-2*floor(codep/8))}
vtp3 tp3_in VSS {vdd*floor(codep/8)}
vtn0 tn0_in VSS {vdd*(coden-2*floor(coden/2))}
vtn1 tn1_in VSS {vdd*(floor(coden/2)-2*floor(coden/4))}
vtn2 tn2_in VSS {vdd*(floor(coden/4)-2*floor(coden/8))}
vtn3 tn3_in VSS {vdd*floor(coden/8)}
xbtp0 tp0_in VSS VSS VDD VDD TP0 sky130_fd_sc_hd__buf_1
xbtp1 tp1_in VSS VSS VDD VDD TP1 sky130_fd_sc_hd__buf_1
xbtp2 tp2_in VSS VSS VDD VDD TP2 sky130_fd_sc_hd__buf_1
xbtp3 tp3_in VSS VSS VDD VDD TP3 sky130_fd_sc_hd__buf_1
xbtn0 tn0_in VSS VSS VDD VDD TN0 sky130_fd_sc_hd__buf_1
xbtn1 tn1_in VSS VSS VDD VDD TN1 sky130_fd_sc_hd__buf_1
xbtn2 tn2_in VSS VSS VDD VDD TN2 sky130_fd_sc_hd__buf_1
xbtn3 tn3_in VSS VSS VDD VDD TN3 sky130_fd_sc_hd__buf_1

* strikes on the far cell, off until a run sets them
in_q xcol.xcc.xcell15.q VSS exp(0 0 1u 10p 1u 100p)
in_qb xcol.xcc.xcell15.qb VSS exp(0 0 1u 10p 1u 100p)
ip_q xcol.xcc.vddv xcol.xcc.xcell15.q exp(0 0 1u 10p 1u 100p)
ip_qb xcol.xcc.vddv xcol.xcc.xcell15.qb exp(0 0 1u 10p 1u 100p)

* odd words hold 1 and even words 0; the far cell holds data; flags and read latch start clear
.ic v(xcol.xcc.xcell0.q)=0 v(xcol.xcc.xcell0.qb)={vdd} v(xcol.xcc.xcell1.q)={vdd} v(xcol.xcc.xcell1.qb)=0
.ic v(xcol.xcc.xcell2.q)=0 v(xcol.xcc.xcell2.qb)={vdd} v(xcol.xcc.xcell3.q)={vdd} v(xcol.xcc.xcell3.qb)=0
.ic v(xcol.xcc.xcell4.q)=0 v(xcol.xcc.xcell4.qb)={vdd} v(xcol.xcc.xcell5.q)={vdd} v(xcol.xcc.xcell5.qb)=0
.ic v(xcol.xcc.xcell6.q)=0 v(xcol.xcc.xcell6.qb)={vdd} v(xcol.xcc.xcell7.q)={vdd} v(xcol.xcc.xcell7.qb)=0
.ic v(xcol.xcc.xcell8.q)=0 v(xcol.xcc.xcell8.qb)={vdd} v(xcol.xcc.xcell9.q)={vdd} v(xcol.xcc.xcell9.qb)=0
.ic v(xcol.xcc.xcell10.q)=0 v(xcol.xcc.xcell10.qb)={vdd} v(xcol.xcc.xcell11.q)={vdd} v(xcol.xcc.xcell11.qb)=0
.ic v(xcol.xcc.xcell12.q)=0 v(xcol.xcc.xcell12.qb)={vdd} v(xcol.xcc.xcell13.q)={vdd} v(xcol.xcc.xcell13.qb)=0
.ic v(xcol.xcc.xcell14.q)=0 v(xcol.xcc.xcell14.qb)={vdd}
.ic v(xcol.xcc.xcell15.q)={vdd*data} v(xcol.xcc.xcell15.qb)={vdd*(1-data)}
.ic v(FP)=0 v(FN)=0 v(xcol.xcc.xfl.fpb)={vdd} v(xcol.xcc.xfl.fnb)={vdd}
.ic v(xcol.xsa.qi)=0 v(xcol.xsa.qn)={vdd}

.control
set num_threads=1
save FLAG Q CLR MASK0 WL0 xcol.xcc.vddv xcol.xcc.gndv xcol.xcc.firep xcol.xcc.firen
save xcol.xcc.xcell0.q xcol.xcc.xcell1.q xcol.xcc.xcell2.q xcol.xcc.xcell3.q xcol.xcc.xcell4.q xcol.xcc.xcell5.q
save xcol.xcc.xcell6.q xcol.xcc.xcell7.q xcol.xcc.xcell8.q xcol.xcc.xcell9.q xcol.xcc.xcell10.q xcol.xcc.xcell11.q
save xcol.xcc.xcell12.q xcol.xcc.xcell13.q xcol.xcc.xcell14.q xcol.xcc.xcell15.q

* Vectors that outlive a run are made here, before the first tran, so that they stay in the
* const plot.
foreach name low high step charge charge_fc amp ts qc_n qc_p qc_n_fc qc_p_fc hit delay_ns
+ before after rest_v low_v rest_g high_g drop rise same k want got kept worst missed drop_least
+ rise_least worst_read missed_read read_q_ok read_cell_kept qread t_open t_close t_release blind_ns
+ clean_p clean_n code flags fires_p fires_n t_i t_rel fire_p fire_n flag_now i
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

* Strikes in an idle cycle at code 15: n-drain on the node holding 1 and p-drain on the node
* holding 0, 1.1 Qc and 1 pC, with the far cell holding 1 and then 0. Each run pulses CLR,
* checks FLAG low and strikes at 1.5 ns. The delay is the time after which FLAG stays above
* VDD/2 up to 3 ns after the strike, so a flag missing at 3 ns prints no delay.
let worst = 0
let missed = 0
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
        echo "upset: strike $part (0 n-drain, 1 p-drain) of $&charge_fc fC, far cell holding $stored: missed, VDDV drop $&drop mV"
        let missed = missed + 1
      else
        echo "upset: strike $part (0 n-drain, 1 p-drain) of $&charge_fc fC, far cell holding $stored: flag after $&delay_ns ns, VDDV drop $&drop mV, GNDV rise $&rise mV"
        if delay_ns gt worst
          let worst = delay_ns
        end
      end
      if $size = 0
        if drop lt drop_least
          let drop_least = drop
        end
        if rise lt rise_least
          let rise_least = rise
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

* Write of word 0 (flipping it) with CLK then held high. The first run measures the blind
* window, from word-line open to mask release. A strike that lands before the release is
* reported for what it does and is not counted in detect_ns, because the column is blind
* while MASK is high. A strike after the release counts like an idle one.
reset
alter @vclk[pulse] = [ 0 $&vd 2.95n 100p 100p 1u 2u ]
alter @ven[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vwe[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vwm[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vd[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 ]
foreach at 0 1 2 3
  if $at = 1
    let ts = t_open
  end
  if $at = 2
    let ts = t_close + 1e-9
  end
  if $at = 3
    let ts = t_close + 5e-9
  end
  if $at gt 0
    alter @in_q[exp] = [ 0 $&amp $&ts 10p $&ts 100p ]
  end
  tran 20p 14n
  let after = v(FLAG)[length(time)-1]
  if $at = 0
    let hit = v(WL0) gt half
    let t_open = vecmin(time + 1 - hit)
    let t_close = vecmax(time * hit)
    let hit = v(MASK0) gt half
    let t_release = vecmax(time * hit)
    let blind_ns = (t_release - t_open) * 1e9
    let ts = t_open * 1e9
    let t_i = t_close * 1e9
    let t_rel = t_release * 1e9
    echo "upset: write of word 0: word line open at $&ts ns, closed at $&t_i ns, mask released at $&t_rel ns"
    if after gt half
      echo "upset: the write itself raised the flag"
      let missed = missed + 1
    end
  else
    let got = v(xcol.xcc.xcell15.q)[length(time)-1]
    if ts lt t_release
      echo "upset: write strike $at lands inside the mask: flag $&after V at the end, far cell q $&got V"
    else
      let hit = (v(FLAG) lt half) * (time ge ts) * (time le ts + 3e-9)
      let delay_ns = (vecmax(time * hit) - ts) * 1e9
      if delay_ns gt 2.99 | after lt half
        echo "upset: write strike $at lands after mask release: missed"
        let missed = missed + 1
      else
        echo "upset: write strike $at lands after mask release: flag after $&delay_ns ns"
        if delay_ns gt worst
          let worst = delay_ns
        end
      end
    end
  end
  alter @in_q[exp] = [ 0 0 1u 10p 1u 100p ]
end

* Strikes during a read of word 1, which holds 1, at word-line open. RBYP bypasses the GND
* sensor, so the VDD sensor must see them. The read data and the read cell are recorded.
reset
alter @vclk[pulse] = [ 0 $&vd 2.95n 100p 100p 9.9n 20n ]
alter @ven[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @va0[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 ]
let ts = 3.7e-9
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
    if $part = 0
      alter @in_q[exp] = [ 0 $&amp $&ts 10p $&ts 100p ]
    else
      alter @ip_qb[exp] = [ 0 $&amp $&ts 10p $&ts 100p ]
    end
    tran 20p 12n
    let charge_fc = charge * 1e15
    meas tran before find v(FLAG) at=3.65n
    meas tran after find v(FLAG) at=6.7n
    meas tran qread find v(Q) at=11.5n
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
      echo "upset: strike $part (0 n-drain, 1 p-drain) of $&charge_fc fC during a read: missed, Q $&qread V, read cell $&got V"
      let missed_read = missed_read + 1
    else
      echo "upset: strike $part (0 n-drain, 1 p-drain) of $&charge_fc fC during a read: flag after $&delay_ns ns, Q $&qread V, read cell $&got V"
      if delay_ns gt worst_read
        let worst_read = delay_ns
      end
    end
    alter @in_q[exp] = [ 0 0 1u 10p 1u 100p ]
    alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
  end
end

* lowest codes that are clean at rest
let clean_p = -1
let clean_n = -1
let code = 1
while code lt 16
  alterparam codep = $&code
  alterparam coden = $&code
  reset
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
echo "upset: lowest codes clean at rest: $&clean_p (VDD sensor), $&clean_n (GND sensor)"

* Write tail: 16 writes of alternating data, each flipping its word, CLK edges at 5 ns + 20 ns i.
* FLAG is read 18.3 ns after each edge and then cleared, FIRE just after each mask release.
* Codes 0 and 1 trip at rest by design, so FIRE is already high and every cycle flags once MASK
* falls; those runs show only that MASK holds the latch through the write. The run at the lowest
* codes that are clean at rest is the check of the write tail.
foreach tail 0 1 2
  if $tail lt 2
    alterparam codep = $tail
    alterparam coden = $tail
  else
    alterparam codep = $&clean_p
    alterparam coden = $&clean_n
  end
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
  let flags = 0
  let fires_p = 0
  let fires_n = 0
  let i = 0
  while i lt 16
    let t_i = 5e-9 + 20e-9 * i
    let hit = (v(MASK0) gt half) * (time gt t_i) * (time lt t_i + 10e-9)
    let t_rel = vecmax(time * hit) + 0.1e-9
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
  if $tail = 2
    echo "upset: writes at codes $&clean_p and $&clean_n: $&flags of 16 flagged, FIRE high at $&fires_p (VDD) and $&fires_n (GND) mask releases"
    echo "tail_code_vdd = $&clean_p"
    echo "tail_code_gnd = $&clean_n"
    echo "tail_flags_clean = $&flags"
    echo "tail_fire_vdd_clean = $&fires_p"
    echo "tail_fire_gnd_clean = $&fires_n"
  else
    echo "upset: writes at code $tail: $&flags of 16 flagged, FIRE high at $&fires_p (VDD) and $&fires_n (GND) mask releases"
    echo "tail_flags_code$tail = $&flags"
    echo "tail_fire_vdd_code$tail = $&fires_p"
    echo "tail_fire_gnd_code$tail = $&fires_n"
  end
end

* figures
echo "blind_ns = $&blind_ns"
echo "drop_mv = $&drop_least"
echo "drop_gnd_mv = $&rise_least"
echo "kept_bits = $&kept"
echo "read_q_ok = $&read_q_ok"
echo "read_cell_kept = $&read_cell_kept"
if missed = 0
  echo "detect_ns = $&worst"
else
  echo "upset: $&missed strikes missed, so detect_ns is not printed"
end
if missed_read = 0
  echo "detect_read_ns = $&worst_read"
else
  echo "upset: $&missed_read read strikes missed, so detect_read_ns is not printed"
end
.endc

.end
