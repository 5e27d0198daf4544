* searchcol: one column's trims stepped up every 60 ns, as the calibration search steps them

.include ../../spice/column.spice
.include ../../spice/column_core.spice
.include ../../spice/row_decoder.spice
.include ../../spice/timing.spice

.param data=1 codep=0 coden=0
vsupply VDD 0 {vdd}
.include search_fixture.spice

.control
set num_threads=1
save VDD FP FN CLR xcol.xcc.firep xcol.xcc.firen xcol.xcc.xsv.det xcol.xcc.xsg.det
tran 0.1n 1000n
write search.raw

* Sample each flag at the end of its code's step, where the logic samples it
let half = v(vdd)[0] / 2
let first_clean_p = -1
let first_clean_n = -1
let code = 0
while code < 16
  let at = 40e-9 + (code + 1) * 60e-9 - 0.5e-9
  meas tran level_p find v(fp) at=$&at
  meas tran level_n find v(fn) at=$&at
  echo "searchcol: code $&code FP $&level_p V FN $&level_n V"
  if level_p < half and first_clean_p < 0
    let first_clean_p = code
  end
  if level_n < half and first_clean_n < 0
    let first_clean_n = code
  end
  let code = code + 1
end
print first_clean_p first_clean_n
.endc

.end
