* una-bated read access at the far word and far column

.include ../spice/column_core.spice
.include ../spice/column.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice
.include ../spice/una_bated_core.spice

.csparam half={vdd/2}

* supply
vdd vdd 0 {vdd}

* core
x1 vdd 0 clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15
+ cal clr
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15
+ flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15
+ una_bated_core

* write 0, read, write 1, read at word 15
* Inputs change on the falling clock edge, as the logic launches them.
vclk clk_source 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
ven en_source 0 {vdd}
vwe we_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vd d_source 0 pwl(0 0 40n 0 40.1n {vdd})
vaddress address_source 0 {vdd}
vwm wm_source 0 {vdd}
vlow low_source 0 0
vtrim trim_source 0 {vdd}

* input buffers
xbuf_clk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xbuf_en en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbuf_we we_source 0 0 vdd vdd we sky130_fd_sc_hd__buf_1
xbuf_a0 address_source 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_1
xbuf_a1 address_source 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_1
xbuf_a2 address_source 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_1
xbuf_a3 address_source 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_1
xbuf_d0 d_source 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xbuf_d1 d_source 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xbuf_d2 d_source 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
xbuf_d3 d_source 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
xbuf_d4 d_source 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
xbuf_d5 d_source 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
xbuf_d6 d_source 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_1
xbuf_d7 d_source 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_1
xbuf_d8 d_source 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_1
xbuf_d9 d_source 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_1
xbuf_d10 d_source 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_1
xbuf_d11 d_source 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_1
xbuf_d12 d_source 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_1
xbuf_d13 d_source 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_1
xbuf_d14 d_source 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_1
xbuf_d15 d_source 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_1
xbuf_wm0 wm_source 0 0 vdd vdd wm0 sky130_fd_sc_hd__buf_1
xbuf_wm1 wm_source 0 0 vdd vdd wm1 sky130_fd_sc_hd__buf_1
xbuf_wm2 wm_source 0 0 vdd vdd wm2 sky130_fd_sc_hd__buf_1
xbuf_wm3 wm_source 0 0 vdd vdd wm3 sky130_fd_sc_hd__buf_1
xbuf_wm4 wm_source 0 0 vdd vdd wm4 sky130_fd_sc_hd__buf_1
xbuf_wm5 wm_source 0 0 vdd vdd wm5 sky130_fd_sc_hd__buf_1
xbuf_wm6 wm_source 0 0 vdd vdd wm6 sky130_fd_sc_hd__buf_1
xbuf_wm7 wm_source 0 0 vdd vdd wm7 sky130_fd_sc_hd__buf_1
xbuf_wm8 wm_source 0 0 vdd vdd wm8 sky130_fd_sc_hd__buf_1
xbuf_wm9 wm_source 0 0 vdd vdd wm9 sky130_fd_sc_hd__buf_1
xbuf_wm10 wm_source 0 0 vdd vdd wm10 sky130_fd_sc_hd__buf_1
xbuf_wm11 wm_source 0 0 vdd vdd wm11 sky130_fd_sc_hd__buf_1
xbuf_wm12 wm_source 0 0 vdd vdd wm12 sky130_fd_sc_hd__buf_1
xbuf_wm13 wm_source 0 0 vdd vdd wm13 sky130_fd_sc_hd__buf_1
xbuf_wm14 wm_source 0 0 vdd vdd wm14 sky130_fd_sc_hd__buf_1
xbuf_wm15 wm_source 0 0 vdd vdd wm15 sky130_fd_sc_hd__buf_1
xbuf_cal low_source 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xbuf_clr low_source 0 0 vdd vdd clr sky130_fd_sc_hd__buf_1
* The trims are static at code 15, so one buffer holds all 128 of them.
xbuf_trim trim_source 0 0 vdd vdd trim sky130_fd_sc_hd__buf_1

* pin loads
* The flags are idle in this bench, so only the far column's flags carry a logic input.
xload_q0 q0 0 0 vdd vdd q0_pin sky130_fd_sc_hd__buf_1
xload_q1 q1 0 0 vdd vdd q1_pin sky130_fd_sc_hd__buf_1
xload_q2 q2 0 0 vdd vdd q2_pin sky130_fd_sc_hd__buf_1
xload_q3 q3 0 0 vdd vdd q3_pin sky130_fd_sc_hd__buf_1
xload_q4 q4 0 0 vdd vdd q4_pin sky130_fd_sc_hd__buf_1
xload_q5 q5 0 0 vdd vdd q5_pin sky130_fd_sc_hd__buf_1
xload_q6 q6 0 0 vdd vdd q6_pin sky130_fd_sc_hd__buf_1
xload_q7 q7 0 0 vdd vdd q7_pin sky130_fd_sc_hd__buf_1
xload_q8 q8 0 0 vdd vdd q8_pin sky130_fd_sc_hd__buf_1
xload_q9 q9 0 0 vdd vdd q9_pin sky130_fd_sc_hd__buf_1
xload_q10 q10 0 0 vdd vdd q10_pin sky130_fd_sc_hd__buf_1
xload_q11 q11 0 0 vdd vdd q11_pin sky130_fd_sc_hd__buf_1
xload_q12 q12 0 0 vdd vdd q12_pin sky130_fd_sc_hd__buf_1
xload_q13 q13 0 0 vdd vdd q13_pin sky130_fd_sc_hd__buf_1
xload_q14 q14 0 0 vdd vdd q14_pin sky130_fd_sc_hd__buf_1
xload_q15 q15 0 0 vdd vdd q15_pin sky130_fd_sc_hd__buf_1
xload_fp15 fp15 0 0 vdd vdd fp15_pin sky130_fd_sc_hd__buf_1
xload_fn15 fn15 0 0 vdd vdd fn15_pin sky130_fd_sc_hd__buf_1
xload_flag15 flag15 0 0 vdd vdd flag15_pin sky130_fd_sc_hd__buf_1

* initial data
* Word 15 starts at 1 so that the first write flips it.
.include core_start_rows.spice
* Each sense output starts at 1 so that the first read moves Q.

* flags start clear

.control
save v(x1.wl15) v(q15) v(x1.sae) v(x1.bl15) v(x1.blb15) v(x1.xcol15.xcc.xcell15.q)
tran 50p 80n

* clear every figure first, because a failed meas keeps its old value
let read0 = -1
let read1 = -1
let write0 = -1
let write1 = -1
let data0 = -100
let data1 = -100
let sense0 = -1
let sense1 = -1
let bl0 = -100
let blb0 = -100
let bl1 = -100
let blb1 = -100

* write 0 in the cycle at 10 ns and write 1 in the cycle at 50 ns
meas tran write0 trig v(x1.wl15) val=$&half td=10n rise=1 targ v(x1.xcol15.xcc.xcell15.q) val=$&half td=10n fall=1
meas tran write1 trig v(x1.wl15) val=$&half td=50n rise=1 targ v(x1.xcol15.xcc.xcell15.q) val=$&half td=50n rise=1

* reads in the cycles at 30 ns and 70 ns
meas tran read0 trig v(x1.wl15) val=$&half td=30n rise=1 targ v(q15) val=$&half td=30n fall=1
meas tran read1 trig v(x1.wl15) val=$&half td=70n rise=1 targ v(q15) val=$&half td=70n rise=1
meas tran data0 find v(q15) at=49n
meas tran data1 find v(q15) at=79n

* word line to sense enable, and the bitline split it leaves
meas tran sense0 trig v(x1.wl15) val=$&half td=30n rise=1 targ v(x1.sae) val=$&half td=30n rise=1
meas tran sense1 trig v(x1.wl15) val=$&half td=70n rise=1 targ v(x1.sae) val=$&half td=70n rise=1
meas tran bl0 find v(x1.bl15) when v(x1.sae)=$&half td=30n rise=1
meas tran blb0 find v(x1.blb15) when v(x1.sae)=$&half td=30n rise=1
meas tran bl1 find v(x1.bl15) when v(x1.sae)=$&half td=70n rise=1
meas tran blb1 find v(x1.blb15) when v(x1.sae)=$&half td=70n rise=1

* print the figures only when both reads returned the written data
if write0 > 0 and write1 > 0
  let write0_ns = write0 * 1e9
  let write1_ns = write1 * 1e9
  print write0_ns write1_ns
else
  echo "the far cell did not flip on a write"
end
if read0 > 0 and read1 > 0 and data0 > -10 and data0 < half and data1 > half
  let read0_ns = read0 * 1e9
  let read1_ns = read1 * 1e9
  let read_ns = read0_ns
  if read1_ns > read0_ns
    let read_ns = read1_ns
  end
  print read0_ns read1_ns read_ns
else
  echo "a read returned wrong data or missed a crossing"
end
if bl0 > -10 and blb0 > -10 and bl1 > -10 and blb1 > -10
  let split0_mv = (blb0 - bl0) * 1e3
  let split1_mv = (bl1 - blb1) * 1e3
  print split0_mv split1_mv
end
if sense0 > 0 and sense1 > 0
  let sense0_ns = sense0 * 1e9
  let sense1_ns = sense1 * 1e9
  print sense0_ns sense1_ns
end
.endc

.end
