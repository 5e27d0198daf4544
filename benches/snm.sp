* una-bated read noise margin of the far cell with both sensing cells in place

.include ../spice/column_core.spice

.csparam top={vdd}

* supply
vdd vdd 0 {vdd}

* bias, one column core and the precharge that holds its bitlines
xbias vdd 0 vbn vbp bias
x1 vdd 0 bl blb low low low low low low low low low low low low low low low high vbn vbp high low low low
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

* forcing sources: each is switched in by dropping its resistor from 1 Tohm to 1 mohm
vforce_q force_q 0 0
rforce_q force_q x1.xcell15.q 1e12
vforce_qb force_qb 0 0
rforce_qb force_qb x1.xcell15.qb 1e12

* the other cells alternate, so the rail carries a typical load
.nodeset v(x1.xcell0.q)=0 v(x1.xcell0.qb)={vdd}
.nodeset v(x1.xcell1.q)={vdd} v(x1.xcell1.qb)=0
.nodeset v(x1.xcell2.q)=0 v(x1.xcell2.qb)={vdd}
.nodeset v(x1.xcell3.q)={vdd} v(x1.xcell3.qb)=0
.nodeset v(x1.xcell4.q)=0 v(x1.xcell4.qb)={vdd}
.nodeset v(x1.xcell5.q)={vdd} v(x1.xcell5.qb)=0
.nodeset v(x1.xcell6.q)=0 v(x1.xcell6.qb)={vdd}
.nodeset v(x1.xcell7.q)={vdd} v(x1.xcell7.qb)=0
.nodeset v(x1.xcell8.q)=0 v(x1.xcell8.qb)={vdd}
.nodeset v(x1.xcell9.q)={vdd} v(x1.xcell9.qb)=0
.nodeset v(x1.xcell10.q)=0 v(x1.xcell10.qb)={vdd}
.nodeset v(x1.xcell11.q)={vdd} v(x1.xcell11.qb)=0
.nodeset v(x1.xcell12.q)=0 v(x1.xcell12.qb)={vdd}
.nodeset v(x1.xcell13.q)={vdd} v(x1.xcell13.qb)=0
.nodeset v(x1.xcell14.q)=0 v(x1.xcell14.qb)={vdd}

.control
* sweep q and record qb
alter rforce_q = 1e-3
dc vforce_q 0 $&top 2m
wrdata butterfly_q.txt v(x1.xcell15.qb)

* sweep qb and record q
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $&top 2m
wrdata butterfly_qb.txt v(x1.xcell15.q)
.endc

.end
