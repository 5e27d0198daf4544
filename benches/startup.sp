* startup: sensor bias with its 32 loads, fast and slow supply ramps

.param ramp=100n
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply VDD 10
vss VSS 0 0

* bias on its own branch of the supply
vbias VDD vdd_bias 0
xbias vdd_bias VSS VBN VBP bias

* every sensing cell of the core, held at code 15
xsv0 VDD vddv0 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep0 sense_vdd
xsg0 VDD gndv0 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen0 sense_gnd
xsv1 VDD vddv1 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep1 sense_vdd
xsg1 VDD gndv1 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen1 sense_gnd
xsv2 VDD vddv2 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep2 sense_vdd
xsg2 VDD gndv2 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen2 sense_gnd
xsv3 VDD vddv3 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep3 sense_vdd
xsg3 VDD gndv3 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen3 sense_gnd
xsv4 VDD vddv4 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep4 sense_vdd
xsg4 VDD gndv4 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen4 sense_gnd
xsv5 VDD vddv5 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep5 sense_vdd
xsg5 VDD gndv5 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen5 sense_gnd
xsv6 VDD vddv6 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep6 sense_vdd
xsg6 VDD gndv6 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen6 sense_gnd
xsv7 VDD vddv7 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep7 sense_vdd
xsg7 VDD gndv7 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen7 sense_gnd
xsv8 VDD vddv8 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep8 sense_vdd
xsg8 VDD gndv8 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen8 sense_gnd
xsv9 VDD vddv9 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep9 sense_vdd
xsg9 VDD gndv9 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen9 sense_gnd
xsv10 VDD vddv10 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep10 sense_vdd
xsg10 VDD gndv10 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen10 sense_gnd
xsv11 VDD vddv11 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep11 sense_vdd
xsg11 VDD gndv11 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen11 sense_gnd
xsv12 VDD vddv12 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep12 sense_vdd
xsg12 VDD gndv12 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen12 sense_gnd
xsv13 VDD vddv13 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep13 sense_vdd
xsg13 VDD gndv13 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen13 sense_gnd
xsv14 VDD vddv14 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep14 sense_vdd
xsg14 VDD gndv14 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen14 sense_gnd
xsv15 VDD vddv15 VSS VBN VSS VDD VDD VDD VDD VSS VSS firep15 sense_vdd
xsg15 VDD gndv15 VSS VBP VSS VDD VDD VDD VDD VSS VSS firen15 sense_gnd

* bias lines to 16 columns
cvbn VBN VSS 10f
cvbp VBP VSS 10f

* one load unit on each line
vunit_n VDD unit_n 0
xunit_n unit_n VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vunit_p unit_p VSS 0
xunit_p unit_p VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* running state for the operating point
* The operating point at the full supply starts from the running core, so the level that the
* ramped lines must reach does not depend on the start-up circuit under test.
.nodeset v(xbias.n1)=0.55 v(xbias.p)={vdd-0.9} v(xbias.k)={vdd} v(xbias.su)=0

.control
set num_threads=1

* Vectors that outlive an analysis are made before the first one, so that they stay in the
* const plot.
let tolerance = 0.005
let vbn_ref = 0
let drop_ref = 0
let reference_n = 0
let reference_p = 0
let settle = -1
let t_vdd = -1
let t_out = -1
let run_failed = 0
let failed = 0
let worst = 0
let settle_fast = -1
let settle_slow = -1
let bias_settled = 0
let startup_most = 0

* running levels of this bias at the full supply
save VDD VBN VBP vunit_n#branch vunit_p#branch
op
let vbn_ref = v(VBN)
let drop_ref = v(VDD) - v(VBP)
let reference_n = i(vunit_n) * 1e9
let reference_p = i(vunit_p) * 1e9
echo "startup: running bias at the full supply: VBN $&vbn_ref V, VDD - VBP $&drop_ref V, load units $&reference_n nA and $&reference_p nA"
if reference_n lt 10 | reference_p lt 10
  echo "startup: the bias does not run at the full supply"
  let failed = 1
end

foreach ramp 100n 100u
  alterparam ramp = $ramp
  reset

  * clear this run's results first
  let settle = -1
  let t_vdd = -1
  let t_out = -1
  let run_failed = 0

  * simulate
  * The save list is given after every reset, because reset drops the device currents from it.
  save VDD VBN VBP vbias#branch vunit_n#branch vunit_p#branch
  save @m.xbias.xmk1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmsl.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]
  if $ramp = 100n
    tran 2n 10u
  else
    tran 20n 130u
  end
  echo "startup: ramp $ramp simulated"
  let tail = length(time) - 1

  * last time either line lies outside the tolerance of the running level
  let error_n = abs(v(VBN) - vbn_ref)
  let error_p = abs(v(VDD) - v(VBP) - drop_ref)
  let outside = ((error_n gt tolerance) + (error_p gt tolerance)) gt 0
  let t_out = vecmax(time * outside)

  * start of the count: VDD at 1.62 V, or within 0.5% of its end where it ends there
  let v_reached = 1.62
  if v(VDD)[tail] * 0.995 lt v_reached
    let v_reached = v(VDD)[tail] * 0.995
  end
  let reached = v(VDD) ge v_reached
  if vecmax(reached) lt 1
    echo "startup: ramp $ramp never reached $&v_reached V"
    let run_failed = 1
  else
    let t_vdd = vecmin(time + 1 - reached)
  end

  * lines still away from the running level near the end count as never settled
  if outside[tail] gt 0 | t_out gt 0.9 * time[tail]
    let end_n = error_n[tail] * 1e3
    let end_p = error_p[tail] * 1e3
    echo "startup: ramp $ramp did not settle, VBN $&end_n mV and VDD - VBP $&end_p mV from the running level at the end"
    let run_failed = 1
  end
  if run_failed = 0
    let settle = (t_out - t_vdd) * 1e6
    if settle lt 0
      let settle = 0
    end
    if settle gt worst
      let worst = settle
    end
    if $ramp = 100n
      let settle_fast = settle
    else
      let settle_slow = settle
    end
    echo "startup: ramp $ramp settles $&settle us after VDD reaches $&v_reached V"
  else
    let failed = 1
  end

  * levels and currents at the end of the run
  let vbn_end = v(VBN)[tail]
  let vbp_end = v(VBP)[tail]
  let unit_n = i(vunit_n)[tail] * 1e9
  let unit_p = i(vunit_p)[tail] * 1e9
  let bias_end = i(vbias)[tail] * 1e6
  let startup_k = abs(@m.xbias.xmk1.msky130_fd_pr__pfet_01v8[id])
  let startup_su = abs(@m.xbias.xmsl.msky130_fd_pr__pfet_01v8[id])
  let startup_n1 = abs(@m.xbias.xmsi.msky130_fd_pr__nfet_01v8[id])
  let startup_end = (startup_k[tail] + startup_su[tail] + startup_n1[tail]) * 1e9
  if $ramp = 100u
    let bias_settled = bias_end
  end
  if startup_end gt startup_most
    let startup_most = startup_end
  end
  echo "startup: ramp $ramp ends with VBN $&vbn_end V, VBP $&vbp_end V, load units $&unit_n nA and $&unit_p nA, bias $&bias_end uA, start-up branch $&startup_end nA"
end

* figures
if failed = 0
  echo "settle_us = $&worst"
  echo "settle_fast_us = $&settle_fast"
  echo "settle_slow_us = $&settle_slow"
end
echo "vbn_v = $&vbn_end"
echo "vbp_v = $&vbp_end"
echo "unit_n_na = $&unit_n"
echo "unit_p_na = $&unit_p"
echo "bias_ua = $&bias_settled"
echo "startup_na = $&startup_most"
.endc
.end
