* threshold: step threshold of both sensing cells at every code, guard off and on

.lib sky130.lib.spice tt
.include cells.spice

vsupply VDD 0 1.8
vss VSS 0 0

* one bias and one cell of each kind
xbias VDD VSS VBN VBP bias
xsv VDD VDDV VSS VBN T0 T1 T2 T3 CAL VSS FIREP sense_vdd
xsg VDD GNDV VSS VBP VSS T0 T1 T2 T3 CAL VSS FIREN sense_gnd
vt0 T0 VSS 0
vt1 T1 VSS 0
vt2 T2 VSS 0
vt3 T3 VSS 0
vcal CAL VSS 0

* The rails are stepped through 1 kohm into the cells' own rail capacitance (16 cells,
* n-well and wire), with 100 ps edges at 3 ns, and held for 3 ns.
cvddv VDDV VSS 95f
cgndv GNDV VSS 40f
vvddv vddv_src VSS pwl(0 1.8 3n 1.8 3.1n 1.8 6n 1.8)
rvddv vddv_src VDDV 1k
vgndv gndv_src VSS pwl(0 0 3n 0 3.1n 0 6n 0)
rgndv gndv_src GNDV 1k

.control
set num_threads=1
save FIREP FIREN
echo "code  guard  vdd_mv  gnd_mv"
foreach guard 0 1
  let level = $guard * 1.8
  alter vcal dc = $&level
  let code = 0
  while code lt 16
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

    * Bisect both steps at once, 9 halvings of 0 to 300 mV. A cell that fires before its
    * step trips at rest and reads 0 mV, one that never fires reads 300 mV.
    let low_p = 0
    let high_p = 0.3
    let low_n = 0
    let high_n = 0.3
    let rest_p = 0
    let rest_n = 0
    let step = 0
    while step lt 9
      let dv_p = (low_p + high_p) / 2
      let dv_n = (low_n + high_n) / 2
      let level = 1.8 - dv_p
      alter @vvddv[pwl] = [ 0 1.8 3n 1.8 3.1n $&level 6n $&level ]
      alter @vgndv[pwl] = [ 0 0 3n 0 3.1n $&dv_n 6n $&dv_n ]
      tran 20p 6n
      let fire_p = vecmax(v(FIREP)) gt 0.9
      let fire_n = vecmax(v(FIREN)) gt 0.9
      if v(FIREP)[0] gt 0.9
        let rest_p = 1
      end
      if v(FIREN)[0] gt 0.9
        let rest_n = 1
      end
      if fire_p
        let high_p = dv_p
      else
        let low_p = dv_p
      end
      if fire_n
        let high_n = dv_n
      else
        let low_n = dv_n
      end
      let step = step + 1
    end
    let mv_p = high_p * 1000
    let mv_n = high_n * 1000
    if rest_p
      let mv_p = 0
    end
    if rest_n
      let mv_n = 0
    end
    echo "$&code  $guard  $&mv_p  $&mv_n"
    let code = code + 1
  end
end
.endc
.end
