* una-bated read noise margin of the far cell with both sensing cells in place

.include ../spice/column_core.spice

* supply
vdd vdd 0 {vdd}

* bias, one column core and the precharge that holds its bitlines
xbias vdd 0 vbn vbp bias
x1 vdd 0 bl blb low low low low low low low low low low low low low low low high vbn vbp high low low low low
+ high high high high high high high high fp fn flag column_core
xpre vdd bl blb low precharge

* read bias: word line 15 and the bypass high, trims at code 15, everything else low
vhigh high_source 0 {vdd}
vlow low_source 0 0
xbuf_high high_source 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* flag loads
xload_fp fp 0 0 vdd vdd fp_pin sky130_fd_sc_hd__buf_1
xload_fn fn 0 0 vdd vdd fn_pin sky130_fd_sc_hd__buf_1
xload_flag flag 0 0 vdd vdd flag_pin sky130_fd_sc_hd__buf_1

* forcing ramps, each switched in by dropping its resistor from 1 Tohm to 1 mohm
* A 50 ns ramp stands in for .dc, because in HSPICE compatibility mode every DC point is solved
* afresh with gmin stepping, which is 30 times slower here and once landed on a wrong state.
* The ramp waits 5 ns for the column to settle from its initial conditions.
vforce_q force_q 0 pwl(0 0 5n 0 55n {vdd})
rforce_q force_q x1.xcell15.q 1e12
vforce_qb force_qb 0 pwl(0 0 5n 0 55n {vdd})
rforce_qb force_qb x1.xcell15.qb 1e12

* The other cells alternate. They need .ic, because the DC solution ignores .nodeset and leaves them metastable.
.ic v(x1.xcell0.q)=0 v(x1.xcell0.qb)={vdd}
.ic v(x1.xcell1.q)={vdd} v(x1.xcell1.qb)=0
.ic v(x1.xcell2.q)=0 v(x1.xcell2.qb)={vdd}
.ic v(x1.xcell3.q)={vdd} v(x1.xcell3.qb)=0
.ic v(x1.xcell4.q)=0 v(x1.xcell4.qb)={vdd}
.ic v(x1.xcell5.q)={vdd} v(x1.xcell5.qb)=0
.ic v(x1.xcell6.q)=0 v(x1.xcell6.qb)={vdd}
.ic v(x1.xcell7.q)={vdd} v(x1.xcell7.qb)=0
.ic v(x1.xcell8.q)=0 v(x1.xcell8.qb)={vdd}
.ic v(x1.xcell9.q)={vdd} v(x1.xcell9.qb)=0
.ic v(x1.xcell10.q)=0 v(x1.xcell10.qb)={vdd}
.ic v(x1.xcell11.q)={vdd} v(x1.xcell11.qb)=0
.ic v(x1.xcell12.q)=0 v(x1.xcell12.qb)={vdd}
.ic v(x1.xcell13.q)={vdd} v(x1.xcell13.qb)=0
.ic v(x1.xcell14.q)=0 v(x1.xcell14.qb)={vdd}

* flags start clear
.ic v(fp)=0 v(fn)=0 v(x1.xfl.fpb)={vdd} v(x1.xfl.fnb)={vdd}

.control
save v(x1.xcell15.q) v(x1.xcell15.qb) v(vdd) v(bl) v(blb) v(x1.vddv) v(x1.gndv)

* read levels with nothing forced
tran 50p 5n
meas tran vddv_read find v(x1.vddv) at=5n
meas tran gndv_read find v(x1.gndv) at=5n
meas tran vdd_read find v(vdd) at=5n
set vdd_read = $&vdd_read
set vddv_read = $&vddv_read
set gndv_read = $&gndv_read

* ramp q and record qb
alter rforce_q = 1e-3
tran 50p 55n 5n
let q = v(x1.xcell15.q)
let qb = v(x1.xcell15.qb)
setscale q
wrdata butterfly_q.txt qb
meas tran bl_low min v(bl)
meas tran blb_low min v(blb)
meas tran vddv_low min v(x1.vddv)
meas tran gndv_high max v(x1.gndv)
let shift = vector(4)
let shift[0] = $vdd_read - bl_low
let shift[1] = $vdd_read - blb_low
let shift[2] = $vddv_read - vddv_low
let shift[3] = gndv_high - $gndv_read
let worst = vecmax(shift)
set shift_q = $&worst

* ramp qb and record q
alter rforce_q = 1e12
alter rforce_qb = 1e-3
tran 50p 55n 5n
let q = v(x1.xcell15.q)
let qb = v(x1.xcell15.qb)
setscale qb
wrdata butterfly_qb.txt q
meas tran bl_low min v(bl)
meas tran blb_low min v(blb)
meas tran vddv_low min v(x1.vddv)
meas tran gndv_high max v(x1.gndv)
let shift = vector(4)
let shift[0] = $vdd_read - bl_low
let shift[1] = $vdd_read - blb_low
let shift[2] = $vddv_read - vddv_low
let shift[3] = gndv_high - $gndv_read
let worst = vecmax(shift)
set shift_qb = $&worst

* largest departure of the bitlines and rails from their read levels
let shift = vector(2)
let shift[0] = $shift_q
let shift[1] = $shift_qb
let read_bias_shift_mv = 1000 * vecmax(shift)
print read_bias_shift_mv
.endc

.end
