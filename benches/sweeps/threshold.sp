* threshold: step threshold of both sensing cells at every code, guard off and on

.lib sky130.lib.spice tt
.include cells.spice

vsupply VDD 0 1.8
vss VSS 0 0

* one bias and one cell of each kind, each rail loaded as in the column
xbias VDD VSS VBN VBP bias
xsv VDD VDDV VSS VBN T0 T1 T2 T3 CAL MASK FIREP sense_vdd
xsg VDD GNDV VSS VBP VSS T0 T1 T2 T3 CAL MASK FIREN sense_gnd
cvddv VDDV VSS 100f
cgndv GNDV VSS 40f
vt0 T0 VSS 0
vt1 T1 VSS 0
vt2 T2 VSS 0
vt3 T3 VSS 0
vcal CAL VSS 0
vmask MASK VSS 0

* current steps that pull VDDV down and push GNDV up, 20 ps edges, held for 3 ns
ivdd VDDV VSS pwl(0 0 3n 0 3.02n 0 6n 0)
ignd VDD GNDV pwl(0 0 3n 0 3.02n 0 6n 0)

.control
set num_threads=1
save VDDV GNDV FIREP FIREN
echo "code  guard  vdd_mv  gnd_mv"
foreach guard 0 1
  let level = $guard * 1.8
  alter vcal dc = $&level
  let code = 0
  while code < 16
    let b0 = code - 2 * floor(code / 2)
    let b1 = floor(code / 2) - 2 * floor(code / 4)
    let b2 = floor(code / 4) - 2 * floor(code / 8)
    let b3 = floor(code / 8)
    let level = b0 * 1.8
    alter vt0 dc = $&level
    let level = b1 * 1.8
    alter vt1 dc = $&level
    let level = b2 * 1.8
    alter vt2 dc = $&level
    let level = b3 * 1.8
    alter vt3 dc = $&level

    * bisect the step current of each rail; a cell that trips at rest reads 0 mV
    let result = vector(2)
    let side = 0
    while side < 2
      let low = 0
      let high = 200e-6
      let step = 0
      while step < 9
        let current = (low + high) / 2
        if side = 0
          alter @ivdd[pwl] = [ 0 0 3n 0 3.02n $&current 6n $&current ]
          alter @ignd[pwl] = [ 0 0 6n 0 ]
        else
          alter @ivdd[pwl] = [ 0 0 6n 0 ]
          alter @ignd[pwl] = [ 0 0 3n 0 3.02n $&current 6n $&current ]
        end
        tran 10p 6n
        if side = 0
          let fired = vecmax(v(FIREP)) > 0.9
          let rail = (v(VDDV)[0] - v(VDDV)[length(time)-1]) * 1000
        else
          let fired = vecmax(v(FIREN)) > 0.9
          let rail = (v(GNDV)[length(time)-1] - v(GNDV)[0]) * 1000
        end
        if fired
          let high = current
          let result[side] = rail
        else
          let low = current
        end
        let step = step + 1
      end
      if high > 199e-6
        let result[side] = -1
      end
      let side = side + 1
    end
    echo "$&code  $guard  $&result[0]  $&result[1]"
    let code = code + 1
  end
end
.endc
.end
