* threshold_vdd: VDD sensor threshold per code, guard, rail and replica, charge budget

vsupply vdd_dc VSS {vdd}
vstep vdd_st vdd_dc pwl(0 0 1 0)
vripple VDD vdd_st sin(0 0 10meg)
vss VSS 0 0
btemp temp_c VSS v=temper
xbias VDD VSS VBN VBP bias

* Two sensors on columns of their own. FIRE of xa is watched, while det of xb is held at
* its rest level, so that vdetb carries the charge that its sense branch delivers.
xa vdd_a vddv_a VSS VBN VSS T0 T1 T2 T3 CAL VSS fire_a sense_vdd
vcella VDD vdd_a 0
xb VDD vddv_b VSS VBN VSS T0 T1 T2 T3 CAL VSS fire_b sense_vdd
vdetb xb.det det_force 0
vforce det_force VSS 1.5

* 16 cells of alternating data, the n-well and the wire on each rail, as in column_core
xac0 VDD VDD VSS vddv_a VSS VSS bitcell
xac1 VDD VDD VSS vddv_a VSS VSS bitcell
xac2 VDD VDD VSS vddv_a VSS VSS bitcell
xac3 VDD VDD VSS vddv_a VSS VSS bitcell
xac4 VDD VDD VSS vddv_a VSS VSS bitcell
xac5 VDD VDD VSS vddv_a VSS VSS bitcell
xac6 VDD VDD VSS vddv_a VSS VSS bitcell
xac7 VDD VDD VSS vddv_a VSS VSS bitcell
xac8 VDD VDD VSS vddv_a VSS VSS bitcell
xac9 VDD VDD VSS vddv_a VSS VSS bitcell
xac10 VDD VDD VSS vddv_a VSS VSS bitcell
xac11 VDD VDD VSS vddv_a VSS VSS bitcell
xac12 VDD VDD VSS vddv_a VSS VSS bitcell
xac13 VDD VDD VSS vddv_a VSS VSS bitcell
xac14 VDD VDD VSS vddv_a VSS VSS bitcell
xac15 VDD VDD VSS vddv_a VSS VSS bitcell
xbc0 VDD VDD VSS vddv_b VSS VSS bitcell
xbc1 VDD VDD VSS vddv_b VSS VSS bitcell
xbc2 VDD VDD VSS vddv_b VSS VSS bitcell
xbc3 VDD VDD VSS vddv_b VSS VSS bitcell
xbc4 VDD VDD VSS vddv_b VSS VSS bitcell
xbc5 VDD VDD VSS vddv_b VSS VSS bitcell
xbc6 VDD VDD VSS vddv_b VSS VSS bitcell
xbc7 VDD VDD VSS vddv_b VSS VSS bitcell
xbc8 VDD VDD VSS vddv_b VSS VSS bitcell
xbc9 VDD VDD VSS vddv_b VSS VSS bitcell
xbc10 VDD VDD VSS vddv_b VSS VSS bitcell
xbc11 VDD VDD VSS vddv_b VSS VSS bitcell
xbc12 VDD VDD VSS vddv_b VSS VSS bitcell
xbc13 VDD VDD VSS vddv_b VSS VSS bitcell
xbc14 VDD VDD VSS vddv_b VSS VSS bitcell
xbc15 VDD VDD VSS vddv_b VSS VSS bitcell
cwa vddv_a VSS 5f
cwb vddv_b VSS 5f
xnwa VSS vddv_a sky130_fd_pr__model__parasitic__diode_pd2nw area=67 perim=87
xnwb VSS vddv_b sky130_fd_pr__model__parasitic__diode_pd2nw area=67 perim=87
.ic v(xac0.q)={vdd*0} v(xac0.qb)={vdd*1} v(xac1.q)={vdd*1} v(xac1.qb)={vdd*0} v(xac2.q)={vdd*0} v(xac2.qb)={vdd*1} v(xac3.q)={vdd*1} v(xac3.qb)={vdd*0}
.ic v(xac4.q)={vdd*0} v(xac4.qb)={vdd*1} v(xac5.q)={vdd*1} v(xac5.qb)={vdd*0} v(xac6.q)={vdd*0} v(xac6.qb)={vdd*1} v(xac7.q)={vdd*1} v(xac7.qb)={vdd*0}
.ic v(xac8.q)={vdd*0} v(xac8.qb)={vdd*1} v(xac9.q)={vdd*1} v(xac9.qb)={vdd*0} v(xac10.q)={vdd*0} v(xac10.qb)={vdd*1} v(xac11.q)={vdd*1} v(xac11.qb)={vdd*0}
.ic v(xac12.q)={vdd*0} v(xac12.qb)={vdd*1} v(xac13.q)={vdd*1} v(xac13.qb)={vdd*0} v(xac14.q)={vdd*0} v(xac14.qb)={vdd*1} v(xac15.q)={vdd*1} v(xac15.qb)={vdd*0}
.ic v(xbc0.q)={vdd*0} v(xbc0.qb)={vdd*1} v(xbc1.q)={vdd*1} v(xbc1.qb)={vdd*0} v(xbc2.q)={vdd*0} v(xbc2.qb)={vdd*1} v(xbc3.q)={vdd*1} v(xbc3.qb)={vdd*0}
.ic v(xbc4.q)={vdd*0} v(xbc4.qb)={vdd*1} v(xbc5.q)={vdd*1} v(xbc5.qb)={vdd*0} v(xbc6.q)={vdd*0} v(xbc6.qb)={vdd*1} v(xbc7.q)={vdd*1} v(xbc7.qb)={vdd*0}
.ic v(xbc8.q)={vdd*0} v(xbc8.qb)={vdd*1} v(xbc9.q)={vdd*1} v(xbc9.qb)={vdd*0} v(xbc10.q)={vdd*0} v(xbc10.qb)={vdd*1} v(xbc11.q)={vdd*1} v(xbc11.qb)={vdd*0}
.ic v(xbc12.q)={vdd*0} v(xbc12.qb)={vdd*1} v(xbc13.q)={vdd*1} v(xbc13.qb)={vdd*0} v(xbc14.q)={vdd*0} v(xbc14.qb)={vdd*1} v(xbc15.q)={vdd*1} v(xbc15.qb)={vdd*0}
.nodeset v(xac0.q)={vdd*0} v(xac0.qb)={vdd*1} v(xac1.q)={vdd*1} v(xac1.qb)={vdd*0} v(xac2.q)={vdd*0} v(xac2.qb)={vdd*1} v(xac3.q)={vdd*1} v(xac3.qb)={vdd*0}
.nodeset v(xac4.q)={vdd*0} v(xac4.qb)={vdd*1} v(xac5.q)={vdd*1} v(xac5.qb)={vdd*0} v(xac6.q)={vdd*0} v(xac6.qb)={vdd*1} v(xac7.q)={vdd*1} v(xac7.qb)={vdd*0}
.nodeset v(xac8.q)={vdd*0} v(xac8.qb)={vdd*1} v(xac9.q)={vdd*1} v(xac9.qb)={vdd*0} v(xac10.q)={vdd*0} v(xac10.qb)={vdd*1} v(xac11.q)={vdd*1} v(xac11.qb)={vdd*0}
.nodeset v(xac12.q)={vdd*0} v(xac12.qb)={vdd*1} v(xac13.q)={vdd*1} v(xac13.qb)={vdd*0} v(xac14.q)={vdd*0} v(xac14.qb)={vdd*1} v(xac15.q)={vdd*1} v(xac15.qb)={vdd*0}
.nodeset v(xbc0.q)={vdd*0} v(xbc0.qb)={vdd*1} v(xbc1.q)={vdd*1} v(xbc1.qb)={vdd*0} v(xbc2.q)={vdd*0} v(xbc2.qb)={vdd*1} v(xbc3.q)={vdd*1} v(xbc3.qb)={vdd*0}
.nodeset v(xbc4.q)={vdd*0} v(xbc4.qb)={vdd*1} v(xbc5.q)={vdd*1} v(xbc5.qb)={vdd*0} v(xbc6.q)={vdd*0} v(xbc6.qb)={vdd*1} v(xbc7.q)={vdd*1} v(xbc7.qb)={vdd*0}
.nodeset v(xbc8.q)={vdd*0} v(xbc8.qb)={vdd*1} v(xbc9.q)={vdd*1} v(xbc9.qb)={vdd*0} v(xbc10.q)={vdd*0} v(xbc10.qb)={vdd*1} v(xbc11.q)={vdd*1} v(xbc11.qb)={vdd*0}
.nodeset v(xbc12.q)={vdd*0} v(xbc12.qb)={vdd*1} v(xbc13.q)={vdd*1} v(xbc13.qb)={vdd*0} v(xbc14.q)={vdd*0} v(xbc14.qb)={vdd*1} v(xbc15.q)={vdd*1} v(xbc15.qb)={vdd*0}

* set inputs of the flag latches
xla fire_a VSS VSS VDD VDD la_out sky130_fd_sc_hd__inv_1
xlb fire_b VSS VSS VDD VDD lb_out sky130_fd_sc_hd__inv_1

* trims and guard, upset-shaped charge pulls from each rail, probes on det
vt0 T0 VSS 0
vt1 T1 VSS 0
vt2 T2 VSS 0
vt3 T3 VSS 0
vcal CAL VSS 0
ia vddv_a VSS exp(0 0 1n 10p 1n 100p)
ib vddv_b VSS exp(0 0 1n 10p 1n 100p)
iac VSS xa.det dc 0 ac 0
iramp xa.det VSS pwl(0 0 1 0)

.control
set num_threads=1
option noinit
save VDD vddv_a vddv_b fire_a xa.det xa.vrep i(vdetb) i(vcella) temp_c

* Vectors that outlive a run are made before the first analysis, so that they stay in the
* const plot.
foreach name vd half level code b0 b1 b2 b3 low high rest step q amp fire drop mv gmv
+ det_rest steady i_cell rest_a rest_r lev_a lev_r t_rail t_rep tau_rail tau_rep tau_pct
+ c_rail q_small q_det i_rest qf c_det det15 det_trip trip_step ratio code_cal thr15
+ freq fires res res_fc worst_fc n t_rec t_fall release q_up va0 vr0 va_end vr_end drop_least
+ thr15_static t_rec2 release2
  let $name = 0
end
let vd = @vsupply[dc]
let half = vd / 2
let code_cal = -1


* Operating point: xb is held at the rest level of det
echo "threshold_vdd: operating point at code 0"
op
let det_rest = v(xa.det)
alter vforce dc = $&det_rest

* Smallest VDDV drop of a 1.1 Qc upset in mV for the charge budget, as the upset bench measured
* it at the corner of the same supply and temperature
let drop_least = 124
if vd lt 1.7
  if v(temp_c) lt 0
    let drop_least = 95
  else
    let drop_least = 109
  end
end
if vd gt 1.9
  let drop_least = 162
end
echo "budget_drop_target_mv = $&drop_least"

* Steady drop, and the rail and replica time constants from a 20 mV supply step, each to
* 63% of its own settled step, since the array's leakage takes part of the rail's at 125 C
echo "threshold_vdd: rail and replica time constants"
alter @vstep[pwl] = [ 0 0 1n 0 1.01n 0.02 60n 0.02 ]
tran 20p 30n
meas tran va0 find v(vddv_a) at=0.9n
meas tran vr0 find v(xa.vrep) at=0.9n
let steady = (vd - va0) * 1000
meas tran i_cell find i(vcella) at=0.9n
let i_cell = i_cell * 1e6
echo "steady_drop_mv = $&steady"
echo "i_cell_ua = $&i_cell"
meas tran va_end find v(vddv_a) at=29n
meas tran vr_end find v(xa.vrep) at=29n
let lev_a = va0 + 0.632 * (va_end - va0)
let lev_r = vr0 + 0.632 * (vr_end - vr0)
let rest_a = va0
meas tran t_rail when v(vddv_a)=lev_a rise=1
meas tran t_rep when v(xa.vrep)=lev_r rise=1
let tau_rail = (t_rail - 1.01e-9) * 1e9
let tau_rep = (t_rep - 1.01e-9) * 1e9
let tau_pct = (tau_rep / tau_rail - 1) * 100
echo "tau_rail_ns = $&tau_rail"
echo "tau_rep_ns = $&tau_rep"
echo "tau_mismatch_pct = $&tau_pct"
alter @vstep[pwl] = [ 0 0 1 0 ]

* Rail capacitance as the upset sees it, from a 2 fC pull
let q_small = 2e-15
let amp = q_small / 90e-12
alter @ia[exp] = [ 0 $&amp 1n 10p 1n 100p ]
tran 10p 3n
let drop = v(vddv_a)[0] - vecmin(v(vddv_a))
let c_rail = q_small / drop * 1e15
echo "c_rail_ff = $&c_rail"

* Threshold per code: bisect the charge of an upset-shaped pull from VDDV that raises FIRE
* within 2 ns of its start, 8 halvings of 0 to 40 fC. A code whose FIRE is high before the
* pull trips at rest.
set suf = _mv
foreach guard 0 1
  let level = $guard * vd
  alter vcal dc = $&level
  let code = 0
  while code lt 16
    let b0 = code - 2 * floor(code / 2)
    let b1 = floor(code / 2) - 2 * floor(code / 4)
    let b2 = floor(code / 4) - 2 * floor(code / 8)
    let b3 = floor(code / 8)
    let level = b0 * vd
    alter vt0 dc = $&level
    let level = b1 * vd
    alter vt1 dc = $&level
    let level = b2 * vd
    alter vt2 dc = $&level
    let level = b3 * vd
    alter vt3 dc = $&level
    let low = 0
    let high = 40e-15
    let rest = 0
    let mv = 0
    let step = 0
    while step lt 8
      let q = (low + high) / 2
      let amp = q / 90e-12
      alter @ia[exp] = [ 0 $&amp 1n 10p 1n 100p ]
      tran 10p 3n
      if v(fire_a)[0] gt half
        let rest = 1
      end
      let fire = vecmax(v(fire_a)) gt half
      if fire
        let high = q
        let mv = (v(vddv_a)[0] - vecmin(v(vddv_a))) * 1000
      else
        let low = q
      end
      let step = step + 1
    end
    if code lt 10
      set tag = "0$&code"
    else
      set tag = "$&code"
    end
    if rest
      if $guard = 0
        echo "thr_c$tag: trips at rest"
      else
        echo "thr_guard_c$tag: trips at rest"
      end
    else
      if $guard = 0
        echo "thr_c$tag$suf = $&mv"
        if code = 15
          let thr15 = mv
        end
      else
        echo "thr_guard_c$tag$suf = $&mv"
        if code = 15
          let gmv = thr15 - mv
          echo "guard_c15_mv = $&gmv"
        end
        if code_cal lt 0
          let code_cal = code + 1
        end
      end
    end
    let code = code + 1
  end
end
alter vcal dc = 0
alter @ia[exp] = [ 0 0 1n 10p 1n 100p ]
if code_cal gt 15
  let code_cal = 15
end
echo "threshold_vdd: calibration with quiet reads would end at code $&code_cal"

* At code 15: the node capacitance and the trip step of det
alter vt0 dc = $&vd
alter vt1 dc = $&vd
alter vt2 dc = $&vd
alter vt3 dc = $&vd
op
let det15 = v(xa.det)
alter vforce dc = $&det15
alter @iac[acmag] = 1
ac lin 1 300meg 300meg
let c_det = imag(1 / v(xa.det)) / (2 * pi * 300e6) * 1e15
alter @iac[acmag] = 0
echo "c_det_ff = $&c_det"
alter @iramp[pwl] = [ 0 0 2n 0 402n 2u ]
tran 100p 402n
meas tran det_trip find v(xa.det) when v(fire_a)=half rise=1
let trip_step = (det15 - det_trip) * 1000
echo "det_rest_v = $&det15"
echo "trip_step_mv = $&trip_step"
alter @iramp[pwl] = [ 0 0 1 0 ]

* Charge budget at code 15: the charge that the sense branch of xb delivers to det within
* 2 ns of a pull that drops VDDV by drop_least, against twice the node's charge at the trip
let q = drop_least * 1e-3 * c_rail * 1e-15
let amp = q / 90e-12
alter @ib[exp] = [ 0 $&amp 1n 10p 1n 100p ]
tran 10p 3.2n
meas tran i_rest find i(vdetb) at=0.9n
meas tran q_det integ i(vdetb) from=1n to=3n
let qf = -(q_det - i_rest * 2e-9) * 1e15
let ratio = qf / (2 * c_det * trip_step * 1e-3)
let drop = (v(vddv_b)[0] - vecmin(v(vddv_b))) * 1000
echo "budget_drop_mv = $&drop"
echo "q_det_2ns_fc = $&qf"
let ratio = 2 * c_det * trip_step * 1e-3
echo "q_needed_fc = $&ratio"
let q_up = qf
let ratio = qf / (2 * c_det * trip_step * 1e-3)
echo "charge_ratio = $&ratio"
alter @ib[exp] = [ 0 0 1n 10p 1n 100p ]

* Static threshold at code 15: the smallest pull that raises FIRE within 20 ns, so that the drop
* has settled into the rail's recovery
echo "threshold_vdd: static threshold at code 15"
let low = 0
let high = 40e-15
let mv = 0
let step = 0
while step lt 8
  let q = (low + high) / 2
  let amp = q / 90e-12
  alter @ia[exp] = [ 0 $&amp 1n 10p 1n 100p ]
  tran 20p 21n
  if vecmax(v(fire_a)) gt half
    let high = q
    let mv = (v(vddv_a)[0] - vecmin(v(vddv_a))) * 1000
  else
    let low = q
  end
  let step = step + 1
end
let thr15_static = mv
echo "thr_static_c15_mv = $&thr15_static"

* FIRE release at code 15 after a drop of twice the 2 ns threshold: from the rail's return to
* within the static threshold to FIRE falling, and from its return to within the 2 ns threshold
let q = 2 * thr15 * 1e-3 * c_rail * 1e-15
let amp = q / 90e-12
alter @ia[exp] = [ 0 $&amp 1n 10p 1n 100p ]
tran 20p 60n
let lev_a = rest_a - thr15_static * 1e-3
meas tran t_rec when v(vddv_a)=lev_a rise=1
let lev_a = rest_a - thr15 * 1e-3
meas tran t_rec2 when v(vddv_a)=lev_a rise=1
meas tran t_fall when v(fire_a)=half fall=1
let release = (t_fall - t_rec) * 1e9
let release2 = (t_fall - t_rec2) * 1e9
echo "fire_release_ns = $&release"
echo "fire_release_thr2ns_ns = $&release2"
alter @ia[exp] = [ 0 0 1n 10p 1n 100p ]

* Ripple of 100 mV pp at 10, 50 and 200 MHz and a 100 mV step in 100 ps, at the code that
* calibration would leave: FIRE of xa, and the most charge xb's det takes in any 2 ns
let level = code_cal - 2 * floor(code_cal / 2)
let level = level * vd
alter vt0 dc = $&level
let level = (floor(code_cal / 2) - 2 * floor(code_cal / 4)) * vd
alter vt1 dc = $&level
let level = (floor(code_cal / 4) - 2 * floor(code_cal / 8)) * vd
alter vt2 dc = $&level
let level = floor(code_cal / 8) * vd
alter vt3 dc = $&level
op
let level = v(xa.det)
alter vforce dc = $&level
let worst_fc = 0
let fires = 0
foreach case 10meg 50meg 200meg step
  if $case = step
    alter @vripple[sin] = [ 0 0 10meg ]
    alter @vstep[pwl] = [ 0 0 5n 0 5.1n 0.1 60n 0.1 ]
  else
    alter @vripple[sin] = [ 0 0.05 $case ]
    alter @vstep[pwl] = [ 0 0 1 0 ]
  end
  tran 20p 60n 0 20p
  let fire = vecmax(v(fire_a)) gt half
  let fires = fires + fire
  linearize i(vdetb)
  let n = 100
  let qc = integ(i(vdetb) - i(vdetb)[0])
  let len = length(qc)
  let res = vecmax(abs(qc[n,len-1] - qc[0,len-1-n]))
  let res_fc = res * 1e15
  echo "threshold_vdd: $case at code $&code_cal: FIRE $&fire, charge into det $&res_fc fC in 2 ns"
  if res_fc gt worst_fc
    let worst_fc = res_fc
  end
  setplot const
end
alter @vripple[sin] = [ 0 0 10meg ]
alter @vstep[pwl] = [ 0 0 1 0 ]
let ratio = worst_fc / q_up
echo "ripple_q_fc = $&worst_fc"
echo "ripple_q_ratio = $&ratio"
echo "ripple_fires = $&fires"
.endc
.end
