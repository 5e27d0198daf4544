* upset_gnd: p-drain strikes seen by the GND sensor alone, far cell, calibrated GND code

.include ../../spice/column.spice
.include ../../spice/column_core.spice
.include ../../spice/row_decoder.spice
.include ../../spice/timing.spice

* far cell data (1 or 0) and the trim codes, changed between runs
.param data=1 codep=15 coden=8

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
save FLAG CLR RBYP WL0 WL1 xcol.xcc.gndv xcol.xcc.firen xcol.xcc.xcell15.q xcol.xcc.xcell15.qb

* Vectors that outlive a run are made here, before the first tran, so that they stay in the
* const plot.
foreach name low high step charge charge_fc amp ts qc_p qc_fc hit delay_ns rest_g high_g rise
+ worst missed rise_least t_fall half vd before q1
  let $name = 0
end
let vd = @vsupply[dc]
let half = vd / 2
let rise_least = 1e3

* Critical charge: bisect the p-drain charge that flips the far cell holding 1, within 2%.
echo "upset_gnd: bisecting the p-drain critical charge"
let low = 4e-15
let high = 200e-15
let step = 0
while step lt 8
  let charge = sqrt(low * high)
  let amp = charge / 90e-12
  alter @ip_qb[exp] = [ 0 $&amp 1n 10p 1n 100p ]
  tran 10p 5n
  if v(xcol.xcc.xcell15.q)[length(time)-1] lt half
    let high = charge
  else
    let low = charge
  end
  let step = step + 1
end
alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
let qc_p = high
let qc_fc = qc_p * 1e15
echo "qc_p_fc = $&qc_fc"

* Idle strikes on the node holding 0, far cell holding 1 and then 0, at 1.1, 2 and 4 times Qc
* and 1 pC. The delay is from the strike start to the GND sensor's FIRE above VDD/2, within
* 3 ns. Steps of 10 ps resolve the 100 ps strike.
let worst = 0
let missed = 0
foreach stored 1 0
  alterparam data = $stored
  reset
  foreach size 1.1 2 4 1000
    let charge = $size * qc_p
    if $size = 1000
      let charge = 1e-12
    end
    let amp = charge / 90e-12
    if $stored = 1
      alter @ip_qb[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
    else
      alter @ip_q[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
    end
    let ts = 1.5e-9
    tran 10p 6n
    let charge_fc = charge * 1e15
    meas tran before find v(xcol.xcc.firen) at=1.45n
    meas tran rest_g find v(xcol.xcc.gndv) at=1.45n
    let high_g = vecmax(v(xcol.xcc.gndv))
    let rise = (high_g - rest_g) * 1000
    let hit = (v(xcol.xcc.firen) gt half) * (time ge ts)
    let delay_ns = (vecmin(time + 1 - hit) - ts) * 1e9
    if $size = 1.1
      if rise lt rise_least
        let rise_least = rise
      end
    end
    if before gt half
      echo "upset_gnd: FIRE already high before the strike, far cell holding $stored"
      let missed = missed + 1
    else
      if delay_ns le 3
        echo "upset_gnd: $&charge_fc fC on the node holding 0, far cell holding $stored: GND FIRE after $&delay_ns ns, GNDV rise $&rise mV"
        if $size lt 3
          if delay_ns gt worst
            let worst = delay_ns
          end
        end
      else
        echo "upset_gnd: $&charge_fc fC on the node holding 0, far cell holding $stored: no GND FIRE within 3 ns, GNDV rise $&rise mV"
        let missed = missed + 1
      end
    end
    alter @ip_q[exp] = [ 0 0 1u 10p 1u 100p ]
    alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
  end
end

* Strikes during a read of word 1 (at word-line open, with RBYP high) and just after RBYP falls,
* 1.1 Qc and 1 pC on the far cell holding 1.
alterparam data = 1
reset
alter @vclk[pulse] = [ 0 $&vd 2.95n 100p 100p 9.9n 20n ]
alter @ven[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
alter @va0[pulse] = [ $&vd $&vd 0 100p 100p 1u 2u ]
tran 20p 14n
let hit = v(RBYP) gt half
let t_fall = vecmax(time * hit)
let q1 = t_fall * 1e9
echo "upset_gnd: RBYP falls at $&q1 ns"
foreach when 0 1
  if $when = 0
    let ts = 3.7e-9
  else
    let ts = t_fall + 0.2e-9
  end
  foreach size 1.1 1000
    let charge = $size * qc_p
    if $size = 1000
      let charge = 1e-12
    end
    let amp = charge / 90e-12
    alter @ip_qb[exp] = [ 0 $&amp $&ts 10p $&ts 100p ]
    tran 10p 14n
    let charge_fc = charge * 1e15
    let hit = (v(xcol.xcc.firen) gt half) * (time ge ts)
    let delay_ns = (vecmin(time + 1 - hit) - ts) * 1e9
    let q1 = ts * 1e9
    if delay_ns le 3
      echo "upset_gnd: $&charge_fc fC at $&q1 ns (read $when: 0 word line open, 1 after RBYP falls): GND FIRE after $&delay_ns ns"
    else
      echo "upset_gnd: $&charge_fc fC at $&q1 ns (read $when: 0 word line open, 1 after RBYP falls): no GND FIRE within 3 ns"
    end
    alter @ip_qb[exp] = [ 0 0 1u 10p 1u 100p ]
  end
end

echo "gnd_rise_least_mv = $&rise_least"
echo "gnd_missed = $&missed"
if missed = 0
  echo "gnd_detect_ns = $&worst"
end
.endc

.end
