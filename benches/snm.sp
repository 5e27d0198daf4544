* una-bated read noise margin at the read bias of a column with both sensing cells

.include ../spice/column_core.spice

* supply
vdd vdd 0 {vdd}

* bias, one column core reading word 15, and the precharge that holds its bitlines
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

* cell under test at the read bias: word line and both bitlines at VDD, rails at the column's read levels
* The rails follow the column's own through unity-gain sources, so the current that the sweep forces
* into the cell stays off the column's bitlines and rails, which a read never loads that way.
vbl_cut bl_cut vdd 0
vblb_cut blb_cut vdd 0
evddv_cut vddv_cut 0 x1.vddv 0 1
egndv_cut gndv_cut 0 x1.gndv 0 1
xcut bl_cut blb_cut vdd vddv_cut gndv_cut 0 bitcell

* forcing ramps, each switched in by dropping its resistor from 1 Tohm to 1 mohm
* A 50 ns ramp stands in for .dc, because in HSPICE compatibility mode every DC point is solved
* afresh with gmin stepping, which is 30 times slower here and once landed on a wrong state.
* The ramp waits 25 ns for VDDV to settle within 0.2 mV of its read level after the initial conditions.
* The curves start 0.5 ns into the ramp, because the step in slope at its start kicks the other
* storage node by about 0.5 mV through the gate-drain capacitance, which reads as a fold at 0 V.
vforce_q force_q 0 pwl(0 0 25n 0 75n {vdd})
rforce_q force_q xcut.q 1e12
vforce_qb force_qb 0 pwl(0 0 25n 0 75n {vdd})
rforce_qb force_qb xcut.qb 1e12

* The operating point with q forced low failed without a start state for the cell under test.
* The qb sweep overrides it with its forcing source.
.ic v(xcut.q)=0 v(xcut.qb)={vdd}

* The column's cells alternate. They need .ic, because the DC solution ignores .nodeset and leaves them metastable.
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
.ic v(x1.xcell15.q)={vdd} v(x1.xcell15.qb)=0

* flags start clear
.ic v(fp)=0 v(fn)=0 v(x1.xfl.fpb)={vdd} v(x1.xfl.fnb)={vdd}

.control
save v(xcut.q) v(xcut.qb) v(vdd) v(bl_cut) v(blb_cut) v(vddv_cut) v(gndv_cut)

* vectors made before the first tran stay in the const plot and outlive each run
let shift = vector(12)
let k = 0

* ramp q and record qb
alter rforce_q = 1e-3
tran 50p 75n 25.5n
let q = v(xcut.q)
let qb = v(xcut.qb)
setscale q
wrdata butterfly_q.txt qb
set sweep_q = $curplot

* ramp qb and record q
alter rforce_q = 1e12
alter rforce_qb = 1e-3
tran 50p 75n 25.5n
let q = v(xcut.q)
let qb = v(xcut.qb)
setscale qb
wrdata butterfly_qb.txt q
set sweep_qb = $curplot

* departure of the bitlines and rails from their levels at the start of each curve
foreach run $sweep_q $sweep_qb
  setplot $run
  let vdd_read = v(vdd)[0]
  let vddv_read = v(vddv_cut)[0]
  let gndv_read = v(gndv_cut)[0]
  meas tran bl_low min v(bl_cut)
  meas tran blb_low min v(blb_cut)
  meas tran vddv_low min v(vddv_cut)
  meas tran vddv_high max v(vddv_cut)
  meas tran gndv_low min v(gndv_cut)
  meas tran gndv_high max v(gndv_cut)
  let const.shift[const.k] = vdd_read - bl_low
  let const.shift[const.k + 1] = vdd_read - blb_low
  let const.shift[const.k + 2] = vddv_read - vddv_low
  let const.shift[const.k + 3] = vddv_high - vddv_read
  let const.shift[const.k + 4] = gndv_read - gndv_low
  let const.shift[const.k + 5] = gndv_high - gndv_read
  let const.k = const.k + 6
end
let read_bias_shift_mv = 1000 * vecmax(const.shift)
print read_bias_shift_mv
.endc

.end
