* startup: sensor bias with its 32 loads, fast and slow supply ramps

.param ramp=100n
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply VDD 10
vss VSS 0 0

* bias and every sensing cell of the core, held at code 15
xbias VDD VSS VBN VBP bias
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

.control
set num_threads=1
save VDD VBN VBP
let worst = 0
let missing = 0

* fast ramp, then the slow one
foreach ramp 100n 100u
  alterparam ramp = $ramp
  reset
  if $ramp = 100n
    tran 2n 10u
  else
    tran 20n 130u
  end
  echo "startup: ramp $ramp simulated"
  let tail = length(time) - 1
  let vbn_end = v(VBN)[tail]
  let vbp_end = v(VDD)[tail] - v(VBP)[tail]

  * VBP is a gate voltage below VDD, so it settles when VDD - VBP does
  let out_n = abs(v(VBN) - vbn_end) gt 0.01 * vbn_end
  let out_p = abs(v(VDD) - v(VBP) - vbp_end) gt 0.01 * vbp_end
  let out = (out_n + out_p) gt 0
  let t_settle = vecmax(time * out)

  * At the slow corner the supply ends at 1.62 V, so the count starts within 0.5% of its end.
  let v_reached = 1.62
  if v(VDD)[tail] * 0.995 lt v_reached
    let v_reached = v(VDD)[tail] * 0.995
  end
  let reached = v(VDD) ge v_reached
  let t_vdd = vecmin(time + 1 - reached)
  if t_vdd gt time[tail] | t_settle gt 0.9 * time[tail]
    echo "startup: ramp $ramp gave no settling point"
    let missing = 1
  else
    let settle = (t_settle - t_vdd) * 1e6
    if settle lt 0
      let settle = 0
    end
    echo "startup: ramp $ramp settles $&settle us after VDD reaches $&v_reached V, VBN $&vbn_end V, VDD - VBP $&vbp_end V"
    if settle gt worst
      let worst = settle
    end
  end
end

if missing = 0
  echo "settle_us = $&worst"
end
.endc
.end
