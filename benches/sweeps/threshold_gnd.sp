* threshold_gnd: GND sensing cell, threshold per code, guard, rails and charge budget

* code and rise of the charge budget, settable with --at
.param budget_code=15 budget_rise_mv=120
.csparam budget_code={budget_code}
.csparam budget_rise_mv={budget_rise_mv}

vsupply VDD 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vss VSS 0 0

* bias and the 16 cells of a column on GNDV, with 5 fF of rail wire
xbias VDD VSS VBN VBP bias
xcell0 VDD VDD VSS VDDV GNDV VSS bitcell
xcell1 VDD VDD VSS VDDV GNDV VSS bitcell
xcell2 VDD VDD VSS VDDV GNDV VSS bitcell
xcell3 VDD VDD VSS VDDV GNDV VSS bitcell
xcell4 VDD VDD VSS VDDV GNDV VSS bitcell
xcell5 VDD VDD VSS VDDV GNDV VSS bitcell
xcell6 VDD VDD VSS VDDV GNDV VSS bitcell
xcell7 VDD VDD VSS VDDV GNDV VSS bitcell
xcell8 VDD VDD VSS VDDV GNDV VSS bitcell
xcell9 VDD VDD VSS VDDV GNDV VSS bitcell
xcell10 VDD VDD VSS VDDV GNDV VSS bitcell
xcell11 VDD VDD VSS VDDV GNDV VSS bitcell
xcell12 VDD VDD VSS VDDV GNDV VSS bitcell
xcell13 VDD VDD VSS VDDV GNDV VSS bitcell
xcell14 VDD VDD VSS VDDV GNDV VSS bitcell
xcell15 VDD VDD VSS VDDV GNDV VSS bitcell
cgndv GNDV VSS 5f

* VDDV through a slow series PMOS with the column n-well, as the cells see it
xmsv VDDV VSS VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
+ sa=0 sb=0 sd=0 mult=1 m=1
xdnw VSS VDDV sky130_fd_pr__model__parasitic__diode_pd2nw area=67 perim=87
cvddv VDDV VSS 5f

* the cell under test, its supply current through vcell, FIRE into a flag latch
vcell VDD VDDC 0
xsg VDDC GNDV VSS VBP RBYP T0 T1 T2 T3 CAL MASK FIRE sense_gnd
xfl VDD VSS VSS FIRE MASK VSS FP FN FLAG flag_latch

* static inputs through kit buffers
vt0 t0_in VSS 0
vt1 t1_in VSS 0
vt2 t2_in VSS 0
vt3 t3_in VSS 0
vcal cal_in VSS 0
vrbyp rbyp_in VSS pwl(0 0 1 0)
vmask mask_in VSS pwl(0 0 1 0)
xbt0 t0_in VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_1
xbt1 t1_in VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xbt2 t2_in VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xbt3 t3_in VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xbcal cal_in VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
xbrbyp rbyp_in VSS VSS VDD VDD RBYP sky130_fd_sc_hd__buf_1
xbmask mask_in VSS VSS VDD VDD MASK sky130_fd_sc_hd__buf_1

* charge pushed into GNDV or into the replica, set by alter in each run
iinj VSS GNDV pwl(0 0 1 0)
irep VSS xsg.rep pwl(0 0 1 0)

* The detector node can be forced through rforce for the DC trip of the first stage, and takes
* an AC current from iac for its capacitance.
iac VSS xsg.det dc 0 ac 0
vforce force VSS 0
rforce force xsg.det 1e15

* Cells start in alternating states, the flag latch clear: 2 kohm pulls to the starting rails,
* faded out over 5 ps, settle the operating point, where nodesets alone once left cells balanced.
bs0l xcell0.q GNDV i = max(0, 1 - time / 5e-12) * (v(xcell0.q) - v(GNDV)) / 2e3
bs0h xcell0.qb VDDV i = max(0, 1 - time / 5e-12) * (v(xcell0.qb) - v(VDDV)) / 2e3
bs1l xcell1.qb GNDV i = max(0, 1 - time / 5e-12) * (v(xcell1.qb) - v(GNDV)) / 2e3
bs1h xcell1.q VDDV i = max(0, 1 - time / 5e-12) * (v(xcell1.q) - v(VDDV)) / 2e3
bs2l xcell2.q GNDV i = max(0, 1 - time / 5e-12) * (v(xcell2.q) - v(GNDV)) / 2e3
bs2h xcell2.qb VDDV i = max(0, 1 - time / 5e-12) * (v(xcell2.qb) - v(VDDV)) / 2e3
bs3l xcell3.qb GNDV i = max(0, 1 - time / 5e-12) * (v(xcell3.qb) - v(GNDV)) / 2e3
bs3h xcell3.q VDDV i = max(0, 1 - time / 5e-12) * (v(xcell3.q) - v(VDDV)) / 2e3
bs4l xcell4.q GNDV i = max(0, 1 - time / 5e-12) * (v(xcell4.q) - v(GNDV)) / 2e3
bs4h xcell4.qb VDDV i = max(0, 1 - time / 5e-12) * (v(xcell4.qb) - v(VDDV)) / 2e3
bs5l xcell5.qb GNDV i = max(0, 1 - time / 5e-12) * (v(xcell5.qb) - v(GNDV)) / 2e3
bs5h xcell5.q VDDV i = max(0, 1 - time / 5e-12) * (v(xcell5.q) - v(VDDV)) / 2e3
bs6l xcell6.q GNDV i = max(0, 1 - time / 5e-12) * (v(xcell6.q) - v(GNDV)) / 2e3
bs6h xcell6.qb VDDV i = max(0, 1 - time / 5e-12) * (v(xcell6.qb) - v(VDDV)) / 2e3
bs7l xcell7.qb GNDV i = max(0, 1 - time / 5e-12) * (v(xcell7.qb) - v(GNDV)) / 2e3
bs7h xcell7.q VDDV i = max(0, 1 - time / 5e-12) * (v(xcell7.q) - v(VDDV)) / 2e3
bs8l xcell8.q GNDV i = max(0, 1 - time / 5e-12) * (v(xcell8.q) - v(GNDV)) / 2e3
bs8h xcell8.qb VDDV i = max(0, 1 - time / 5e-12) * (v(xcell8.qb) - v(VDDV)) / 2e3
bs9l xcell9.qb GNDV i = max(0, 1 - time / 5e-12) * (v(xcell9.qb) - v(GNDV)) / 2e3
bs9h xcell9.q VDDV i = max(0, 1 - time / 5e-12) * (v(xcell9.q) - v(VDDV)) / 2e3
bs10l xcell10.q GNDV i = max(0, 1 - time / 5e-12) * (v(xcell10.q) - v(GNDV)) / 2e3
bs10h xcell10.qb VDDV i = max(0, 1 - time / 5e-12) * (v(xcell10.qb) - v(VDDV)) / 2e3
bs11l xcell11.qb GNDV i = max(0, 1 - time / 5e-12) * (v(xcell11.qb) - v(GNDV)) / 2e3
bs11h xcell11.q VDDV i = max(0, 1 - time / 5e-12) * (v(xcell11.q) - v(VDDV)) / 2e3
bs12l xcell12.q GNDV i = max(0, 1 - time / 5e-12) * (v(xcell12.q) - v(GNDV)) / 2e3
bs12h xcell12.qb VDDV i = max(0, 1 - time / 5e-12) * (v(xcell12.qb) - v(VDDV)) / 2e3
bs13l xcell13.qb GNDV i = max(0, 1 - time / 5e-12) * (v(xcell13.qb) - v(GNDV)) / 2e3
bs13h xcell13.q VDDV i = max(0, 1 - time / 5e-12) * (v(xcell13.q) - v(VDDV)) / 2e3
bs14l xcell14.q GNDV i = max(0, 1 - time / 5e-12) * (v(xcell14.q) - v(GNDV)) / 2e3
bs14h xcell14.qb VDDV i = max(0, 1 - time / 5e-12) * (v(xcell14.qb) - v(VDDV)) / 2e3
bs15l xcell15.qb GNDV i = max(0, 1 - time / 5e-12) * (v(xcell15.qb) - v(GNDV)) / 2e3
bs15h xcell15.q VDDV i = max(0, 1 - time / 5e-12) * (v(xcell15.q) - v(VDDV)) / 2e3
bsfn FN VSS i = max(0, 1 - time / 5e-12) * v(FN) / 2e3
bsfp FP VSS i = max(0, 1 - time / 5e-12) * v(FP) / 2e3

.control
set num_threads=1
save GNDV FIRE xsg.rep xsg.det xsg.o vcell#branch force
+ @m.xsg.xmk.msky130_fd_pr__pfet_01v8[id] @m.xsg.xmc2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xsg.xmcl.msky130_fd_pr__nfet_01v8_lvt[id]

* Vectors that outlive a run are made here, before the first analysis, so that they stay in
* the const plot.
foreach name vd half code guard k lv bit low high q step fired rest rise rest_g rest_r peak thr
+ lowest_clean cal_code r1 r5 tau_g tau_r ratio c_gndv c_rep t_on t_off end_ns t_rec
+ q_net q_ratio c_node trip det_rest trip_step cell_na det_max a b gmv fired_any qb
+ rise_b det_lo fire_max rip_q rip_mv
  let $name = 0
end
let vd = @vsupply[dc]
let half = vd / 2
let lowest_clean = -1
let thr_off = vector(16) * 0
let thr_on = vector(16) * 0

* Sample a 1 fC upset shape (10 ps rise, 100 ps fall) starting at 2 ns into a PWL list, so
* that its corners are breakpoints and long steps cannot skip it.
let tp = vector(24) * 0
let ip = vector(24) * 0
let tp[1] = 2n
let k = 2
foreach dt 2p 5p 10p 15p 20p 30p 40p 50p 70p 100p 130p 160p 200p 250p 300p 400p 500p 700p 1n 1.5n 2n 3n
  let tp[k] = 2n + $dt
  let ip[k] = (exp(-$dt / 100p) - exp(-$dt / 10p)) / 90p * 1f
  let k = k + 1
end

* ------------------------------------------------------------------ rails
echo "threshold_gnd: rail levels and time constants at code 8"
let lv = vd
alter vt3 dc = $&lv
op
let rest_g = v(GNDV)
let rest_r = v(xsg.rep)
let r1 = rest_g * 1000
let r5 = rest_r * 1000
echo "gndv_rest_mv = $&r1"
echo "rep_rest_mv = $&r5"

* A 1 fC pulse into each rail in turn: the jump gives its capacitance, two later samples its
* time constant.
set plist = ( )
let k = 0
while k lt 24
  let a = tp[k]
  let b = ip[k]
  set plist = ( $plist $&a $&b )
  let k = k + 1
end
alter @iinj[pwl] = [ $plist ]
alter @irep[pwl] = [ 0 0 1 0 ]
tran 10p 14n
meas tran peak max v(GNDV) from=2n to=3n
meas tran r1 find v(GNDV) at=3n
meas tran r5 find v(GNDV) at=13n
let c_gndv = 1e-15 / (peak - rest_g) * 1e15
let tau_g = 10 / ln((r1 - rest_g) / (r5 - rest_g))
alter @iinj[pwl] = [ 0 0 1 0 ]
alter @irep[pwl] = [ $plist ]
tran 10p 14n
meas tran peak max v(xsg.rep) from=2n to=3n
meas tran r1 find v(xsg.rep) at=3n
meas tran r5 find v(xsg.rep) at=13n
let c_rep = 1e-15 / (peak - rest_r) * 1e15
let tau_r = 10 / ln((r1 - rest_r) / (r5 - rest_r))
alter @irep[pwl] = [ 0 0 1 0 ]
let ratio = tau_r / tau_g
echo "tau_gndv_ns = $&tau_g"
echo "tau_rep_ns = $&tau_r"
echo "tau_ratio = $&ratio"
echo "c_gndv_ff = $&c_gndv"
echo "c_rep_ff = $&c_rep"

* ------------------------------------------------------------------ threshold per code
* For each code, guard off and on, bisect the charge whose rise raises FIRE within 2 ns of the
* pulse start: 11 halvings of 0 to 40 fC, about 0.2 mV of rise. FIRE high before the pulse
* means the code trips at rest.
foreach guard 0 1
  let lv = $guard * vd
  alter vcal dc = $&lv
  foreach cs 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let code = $cs
    let bit = code - 2 * floor(code / 2)
    let lv = bit * vd
    alter vt0 dc = $&lv
    let bit = floor(code / 2) - 2 * floor(code / 4)
    let lv = bit * vd
    alter vt1 dc = $&lv
    let bit = floor(code / 4) - 2 * floor(code / 8)
    let lv = bit * vd
    alter vt2 dc = $&lv
    let bit = floor(code / 8)
    let lv = bit * vd
    alter vt3 dc = $&lv
    alter @iinj[pwl] = [ 0 0 1 0 ]
    tran 20p 2n
    let rest = v(FIRE)[length(time) - 1] gt half
    if rest
      echo "threshold_gnd: code $cs, guard $guard: trips at rest"
      let thr = -1
    else
      if $guard = 1
        if lowest_clean lt 0
          let lowest_clean = code
        end
      end
      let low = 0
      let high = 40e-15
      let step = 0
      let fired_any = 0
      while step lt 11
        let q = (low + high) / 2
        set plist = ( )
        let k = 0
        while k lt 24
          let a = tp[k]
          let b = ip[k] * q / 1e-15
          set plist = ( $plist $&a $&b )
          let k = k + 1
        end
        alter @iinj[pwl] = [ $plist ]
        tran 20p 4n
        let fired = vecmax(v(FIRE)) gt half
        if fired
          let high = q
          let fired_any = 1
        else
          let low = q
        end
        let step = step + 1
      end
      if fired_any
        let q = high
        set plist = ( )
        let k = 0
        while k lt 24
          let a = tp[k]
          let b = ip[k] * q / 1e-15
          set plist = ( $plist $&a $&b )
          let k = k + 1
        end
        alter @iinj[pwl] = [ $plist ]
        tran 20p 4n
        let thr = (vecmax(v(GNDV)) - rest_g) * 1000
        echo "threshold_gnd: code $cs, guard $guard: $&thr mV"
        if $guard = 0
          echo "thr_c{$cs}_mv = $&thr"
        else
          echo "thr_guard_c{$cs}_mv = $&thr"
        end
      else
        echo "threshold_gnd: code $cs, guard $guard: no flag within 2 ns up to 40 fC"
        let thr = 1e3
      end
    end
    if $guard = 0
      let thr_off[code] = thr
    else
      let thr_on[code] = thr
    end
  end
end
alter vcal dc = 0
alter @iinj[pwl] = [ 0 0 1 0 ]

* guard: the drop of the threshold under CAL at each code where both sides are thresholds
foreach cs 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $cs
  if thr_on[code] gt 0
    if thr_on[code] lt 1e3
      let gmv = thr_off[code] - thr_on[code]
      echo "guard_c{$cs}_mv = $&gmv"
    end
  end
end
let cal_code = lowest_clean + 1
echo "lowest_clean_code = $&lowest_clean"
echo "calibrated_code = $&cal_code"

* guard off from here on
alter vcal dc = 0

* ------------------------------------------------------------------ charge budget
foreach which 0 1
if $which = 0
  let code = cal_code
  set tag = cal
else
  let code = budget_code
  set tag = budget
end
echo "threshold_gnd: charge budget at code $&code"
let bit = code - 2 * floor(code / 2)
let lv = bit * vd
alter vt0 dc = $&lv
let bit = floor(code / 2) - 2 * floor(code / 4)
let lv = bit * vd
alter vt1 dc = $&lv
let bit = floor(code / 4) - 2 * floor(code / 8)
let lv = bit * vd
alter vt2 dc = $&lv
let bit = floor(code / 8)
let lv = bit * vd
alter vt3 dc = $&lv

* node capacitance from an AC current at 1 GHz, and the rest level
op
let det_rest = v(xsg.det)
alter iac ac = 1
ac lin 1 1e9 1e9
let c_node = abs(imag(1 / v(xsg.det))) / (2 * pi * 1e9) * 1e15
alter iac ac = 0

* DC trip of the first stage, with the node forced through 1 ohm
alter rforce = 1
dc vforce 0 1.2 0.002
let trip = vecmin(v(force) + 10 * (v(xsg.o) gt half))
alter rforce = 1e15
let trip_step = (trip - det_rest) * 1000
let trip = trip * 1000
let det_lo = det_rest * 1000

* A pulse sized for budget_rise_mv, from the 1 fC jump of the rail. The net charge into the
* detector node over 2 ns is that of the sense cascode and the clamp less the mirror.
let qb = budget_rise_mv / 1000 * c_gndv * 1e-15
set plist = ( )
let k = 0
while k lt 24
  let a = tp[k]
  let b = ip[k] * qb / 1e-15
  set plist = ( $plist $&a $&b )
  let k = k + 1
end
alter @iinj[pwl] = [ $plist ]
tran 10p 40n
let rise_b = (vecmax(v(GNDV)) - rest_g) * 1000
let inet = @m.xsg.xmk.msky130_fd_pr__pfet_01v8[id] + @m.xsg.xmcl.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xsg.xmc2.msky130_fd_pr__nfet_01v8_lvt[id]
let qcum = integ(inet)
meas tran a find qcum at=2n
meas tran b find qcum at=4n
let q_net = (b - a) * 1e15
let q_ratio = q_net / (c_node * trip_step / 1000)
let hit = v(FIRE) gt half
let t_on = (vecmin(time + 1 - hit) - 2n) * 1e9
let t_off = (vecmax(time * hit) - 2n) * 1e9
let hit = (v(GNDV) - rest_g) * 1000 gt rise_b / 10
let t_rec = (vecmax(time * hit) - 2n) * 1e9
let end_ns = t_off - t_rec
echo "{$tag}_code = $&code"
echo "{$tag}_rise_mv = $&rise_b"
echo "{$tag}_det_rest_mv = $&det_lo"
echo "{$tag}_first_trip_mv = $&trip"
echo "{$tag}_trip_step_mv = $&trip_step"
echo "{$tag}_c_node_ff = $&c_node"
echo "{$tag}_q_2ns_fc = $&q_net"
echo "{$tag}_q_ratio = $&q_ratio"
if t_on lt 38
  echo "{$tag}_fire_on_ns = $&t_on"
  echo "{$tag}_fire_off_ns = $&t_off"
  echo "{$tag}_rail_recovered_ns = $&t_rec"
  echo "{$tag}_fire_end_after_rail_ns = $&end_ns"
else
  echo "threshold_gnd: no flag at the budget rise at code $&code"
end
alter @iinj[pwl] = [ 0 0 1 0 ]
end

* ------------------------------------------------------------------ at the calibrated code
let code = cal_code
echo "threshold_gnd: access, mask, ripple and steps at the calibrated code $&code"
let bit = code - 2 * floor(code / 2)
let lv = bit * vd
alter vt0 dc = $&lv
let bit = floor(code / 2) - 2 * floor(code / 4)
let lv = bit * vd
alter vt1 dc = $&lv
let bit = floor(code / 4) - 2 * floor(code / 8)
let lv = bit * vd
alter vt2 dc = $&lv
let bit = floor(code / 8)
let lv = bit * vd
alter vt3 dc = $&lv
op
let cell_na = i(vcell) * 1e9
let det_rest = v(xsg.det)
echo "cell_na = $&cell_na"

* A read: RBYP high from 2 ns to 8 ns. A write: MASK as well, falling 1 ns after RBYP.
foreach kind 0 1
  alter @vrbyp[pwl] = [ 0 0 2n 0 2.1n $&vd 8n $&vd 8.1n 0 ]
  if $kind = 1
    alter @vmask[pwl] = [ 0 0 2.1n 0 2.2n $&vd 9n $&vd 9.1n 0 ]
  end
  tran 20p 60n
  let fire_max = vecmax(v(FIRE) * (time gt 9.2n))
  let det_max = (vecmax(v(xsg.det) * (time gt 9.2n)) - det_rest) * 1000
  if $kind = 0
    echo "read_fire_v = $&fire_max"
    echo "read_det_mv = $&det_max"
  else
    echo "write_fire_v = $&fire_max"
    echo "write_det_mv = $&det_max"
  end
end
alter @vrbyp[pwl] = [ 0 0 1 0 ]
alter @vmask[pwl] = [ 0 0 1 0 ]

* 100 mV pp of supply ripple at 10, 50 and 200 MHz, four periods each, and 100 mV steps in
* 100 ps up and down. The charge is the node capacitance times the detector node's rise.
foreach f 10 50 200
  let a = 4 / ($f * 1e6)
  alter @vsupply[pwl] = [ 0 $&vd 1 $&vd ]
  let b = vd + 0.05
  set plist = ( 0 $&vd )
  let k = 1
  while k le 160
    let a = k / 40 / ($f * 1e6)
    let b = vd + 0.05 * sin(2 * pi * k / 40)
    set plist = ( $plist $&a $&b )
    let k = k + 1
  end
  alter @vsupply[pwl] = [ $plist ]
  let a = 4 / ($f * 1e6)
  tran 20p $&a
  let rip_mv = (vecmax(v(xsg.det)) - det_rest) * 1000
  let rip_q = c_node * rip_mv / 1000
  let fire_max = vecmax(v(FIRE))
  echo "ripple{$f}_det_mv = $&rip_mv"
  echo "ripple{$f}_q_fc = $&rip_q"
  echo "ripple{$f}_fire_v = $&fire_max"
end
foreach dir 1 -1
  let b = vd + $dir * 0.1
  alter @vsupply[pwl] = [ 0 $&vd 2n $&vd 2.1n $&b 1 $&b ]
  tran 20p 40n
  let rip_mv = (vecmax(v(xsg.det)) - det_rest) * 1000
  let rip_q = c_node * rip_mv / 1000
  let fire_max = vecmax(v(FIRE))
  if $dir = 1
    echo "step_up_det_mv = $&rip_mv"
    echo "step_up_q_fc = $&rip_q"
    echo "step_up_fire_v = $&fire_max"
  else
    echo "step_down_det_mv = $&rip_mv"
    echo "step_down_q_fc = $&rip_q"
    echo "step_down_fire_v = $&fire_max"
  end
end
alter @vsupply[pwl] = [ 0 $&vd 1 $&vd ]
.endc
.end
