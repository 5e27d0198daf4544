* access: read access at the far word and far column, with decoder, timing and bias

.include ../spice/column.spice
.include ../spice/column_core.spice
.include ../spice/row_decoder.spice
.include ../spice/timing.spice

.csparam half={vdd/2}

vsupply VDD 0 {vdd}
vss VSS 0 0

* far column, periphery and bias
xcol VDD VSS BL BLB wl_far0 wl_far1 wl_far2 wl_far3 wl_far4 wl_far5 wl_far6 wl_far7 wl_far8 wl_far9 wl_far10 wl_far11 wl_far12 wl_far13 wl_far14 wl_far15 VBN VBP RBYP MASK15 CAL CLR
+ trim trim trim trim trim trim trim trim FP FN FLAG PRE_N WEC15 D SAE Q column
xrd VDD VSS A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 row_decoder
xtm VDD VSS CLK EN WE WM0 WM1 WM2 WM3 WM4 WM5 WM6 WM7 WM8 WM9 WM10 WM11 WM12 WM13 WM14 WM15
+ PRE_N WLEN SAE RBYP WEC0 WEC1 WEC2 WEC3 WEC4 WEC5 WEC6 WEC7 WEC8 WEC9 WEC10 WEC11 WEC12 WEC13 WEC14 WEC15
+ MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15 timing
xbias VDD VSS VBN VBP bias

* word lines from the decoder to the far column
* Each line crosses 16 columns of 4.5 um in metal1 of the minimum width 0.14 um. The kit's
* Magic extraction rules give metal1 0.125 ohm/sq (0.9 ohm/um), and the other levels use
* 0.15 fF/um, so each column adds 4 ohm and 0.68 fF. The access devices of the other 15
* columns (two of W 0.42 each) sit on the line in three groups of five, at their middle columns.
.subckt word_line DRIVE FAR VSS
r0 DRIVE n0 4
c0 n0 VSS 0.68f
r1 n0 n1 4
c1 n1 VSS 0.68f
r2 n1 n2 4
c2 n2 VSS 0.68f
r3 n2 n3 4
c3 n3 VSS 0.68f
r4 n3 n4 4
c4 n4 VSS 0.68f
r5 n4 n5 4
c5 n5 VSS 0.68f
r6 n5 n6 4
c6 n6 VSS 0.68f
r7 n6 n7 4
c7 n7 VSS 0.68f
r8 n7 n8 4
c8 n8 VSS 0.68f
r9 n8 n9 4
c9 n9 VSS 0.68f
r10 n9 n10 4
c10 n10 VSS 0.68f
r11 n10 n11 4
c11 n11 VSS 0.68f
r12 n11 n12 4
c12 n12 VSS 0.68f
r13 n12 n13 4
c13 n13 VSS 0.68f
r14 n13 n14 4
c14 n14 VSS 0.68f
r15 n14 FAR 4
c15 FAR VSS 0.68f
xgate0 VSS n2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xgate1 VSS n7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xgate2 VSS n12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends word_line
xwl0 WL0 wl_far0 VSS word_line
xwl1 WL1 wl_far1 VSS word_line
xwl2 WL2 wl_far2 VSS word_line
xwl3 WL3 wl_far3 VSS word_line
xwl4 WL4 wl_far4 VSS word_line
xwl5 WL5 wl_far5 VSS word_line
xwl6 WL6 wl_far6 VSS word_line
xwl7 WL7 wl_far7 VSS word_line
xwl8 WL8 wl_far8 VSS word_line
xwl9 WL9 wl_far9 VSS word_line
xwl10 WL10 wl_far10 VSS word_line
xwl11 WL11 wl_far11 VSS word_line
xwl12 WL12 wl_far12 VSS word_line
xwl13 WL13 wl_far13 VSS word_line
xwl14 WL14 wl_far14 VSS word_line
xwl15 WL15 wl_far15 VSS word_line

* the other 15 columns' gates on the shared controls, and 80 um of met2 on each
xload_pre VDD PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=31.5 nf=1 ad=9.135 as=9.135 pd=63.58 ps=63.58
xload_sae_n VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xload_sae_p VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=25.2 nf=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xload_rbyp VSS RBYP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
cpre_n PRE_N VSS 12f
csae SAE VSS 12f
crbyp RBYP VSS 12f
ccal CAL VSS 12f
cclr CLR VSS 12f

* per-column write enables and masks: 4.5 um per column along the array plus 20 um down the column
cwec0 WEC0 VSS 3.7f
cwec1 WEC1 VSS 4.3f
cwec2 WEC2 VSS 5.0f
cwec3 WEC3 VSS 5.7f
cwec4 WEC4 VSS 6.4f
cwec5 WEC5 VSS 7.0f
cwec6 WEC6 VSS 7.7f
cwec7 WEC7 VSS 8.4f
cwec8 WEC8 VSS 9.1f
cwec9 WEC9 VSS 9.8f
cwec10 WEC10 VSS 10.4f
cwec11 WEC11 VSS 11.1f
cwec12 WEC12 VSS 11.8f
cwec13 WEC13 VSS 12.4f
cwec14 WEC14 VSS 13.1f
cwec15 WEC15 VSS 13.8f
cmask0 MASK0 VSS 3.7f
cmask1 MASK1 VSS 4.3f
cmask2 MASK2 VSS 5.0f
cmask3 MASK3 VSS 5.7f
cmask4 MASK4 VSS 6.4f
cmask5 MASK5 VSS 7.0f
cmask6 MASK6 VSS 7.7f
cmask7 MASK7 VSS 8.4f
cmask8 MASK8 VSS 9.1f
cmask9 MASK9 VSS 9.8f
cmask10 MASK10 VSS 10.4f
cmask11 MASK11 VSS 11.1f
cmask12 MASK12 VSS 11.8f
cmask13 MASK13 VSS 12.4f
cmask14 MASK14 VSS 13.1f
cmask15 MASK15 VSS 13.8f

* bias lines to 16 columns
cvbn VBN VSS 10f
cvbp VBP VSS 10f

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
xbuf_clk clk_source 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_1
xbuf_en en_source 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
xbuf_we we_source 0 0 VDD VDD WE sky130_fd_sc_hd__buf_1
xbuf_a0 address_source 0 0 VDD VDD A0 sky130_fd_sc_hd__buf_1
xbuf_a1 address_source 0 0 VDD VDD A1 sky130_fd_sc_hd__buf_1
xbuf_a2 address_source 0 0 VDD VDD A2 sky130_fd_sc_hd__buf_1
xbuf_a3 address_source 0 0 VDD VDD A3 sky130_fd_sc_hd__buf_1
xbuf_d d_source 0 0 VDD VDD D sky130_fd_sc_hd__buf_1
xbuf_wm0 wm_source 0 0 VDD VDD WM0 sky130_fd_sc_hd__buf_1
xbuf_wm1 wm_source 0 0 VDD VDD WM1 sky130_fd_sc_hd__buf_1
xbuf_wm2 wm_source 0 0 VDD VDD WM2 sky130_fd_sc_hd__buf_1
xbuf_wm3 wm_source 0 0 VDD VDD WM3 sky130_fd_sc_hd__buf_1
xbuf_wm4 wm_source 0 0 VDD VDD WM4 sky130_fd_sc_hd__buf_1
xbuf_wm5 wm_source 0 0 VDD VDD WM5 sky130_fd_sc_hd__buf_1
xbuf_wm6 wm_source 0 0 VDD VDD WM6 sky130_fd_sc_hd__buf_1
xbuf_wm7 wm_source 0 0 VDD VDD WM7 sky130_fd_sc_hd__buf_1
xbuf_wm8 wm_source 0 0 VDD VDD WM8 sky130_fd_sc_hd__buf_1
xbuf_wm9 wm_source 0 0 VDD VDD WM9 sky130_fd_sc_hd__buf_1
xbuf_wm10 wm_source 0 0 VDD VDD WM10 sky130_fd_sc_hd__buf_1
xbuf_wm11 wm_source 0 0 VDD VDD WM11 sky130_fd_sc_hd__buf_1
xbuf_wm12 wm_source 0 0 VDD VDD WM12 sky130_fd_sc_hd__buf_1
xbuf_wm13 wm_source 0 0 VDD VDD WM13 sky130_fd_sc_hd__buf_1
xbuf_wm14 wm_source 0 0 VDD VDD WM14 sky130_fd_sc_hd__buf_1
xbuf_wm15 wm_source 0 0 VDD VDD WM15 sky130_fd_sc_hd__buf_1
xbuf_cal low_source 0 0 VDD VDD CAL sky130_fd_sc_hd__buf_1
xbuf_clr low_source 0 0 VDD VDD CLR sky130_fd_sc_hd__buf_1
* The trims are static at code 15, so one buffer holds all eight of them.
xbuf_trim trim_source 0 0 VDD VDD trim sky130_fd_sc_hd__buf_1

* pin loads
xload_q Q 0 0 VDD VDD q_pin sky130_fd_sc_hd__buf_1
xload_fp FP 0 0 VDD VDD fp_pin sky130_fd_sc_hd__buf_1
xload_fn FN 0 0 VDD VDD fn_pin sky130_fd_sc_hd__buf_1
xload_flag FLAG 0 0 VDD VDD flag_pin sky130_fd_sc_hd__buf_1

* initial data, set as in the whole core by pulls that fade out by 5 ps
* Odd words store 1, so word 15 starts at 1 and the first write flips it. The sense output
* starts at 1 so that the first read moves Q, and the flags start clear.
bw0l xcol.xcc.xcell0.q xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell0.q) - v(xcol.xcc.gndv)) / 2e3
bw0h xcol.xcc.xcell0.qb xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell0.qb) - v(xcol.xcc.vddv)) / 2e3
bw1l xcol.xcc.xcell1.qb xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell1.qb) - v(xcol.xcc.gndv)) / 2e3
bw1h xcol.xcc.xcell1.q xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell1.q) - v(xcol.xcc.vddv)) / 2e3
bw2l xcol.xcc.xcell2.q xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell2.q) - v(xcol.xcc.gndv)) / 2e3
bw2h xcol.xcc.xcell2.qb xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell2.qb) - v(xcol.xcc.vddv)) / 2e3
bw3l xcol.xcc.xcell3.qb xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell3.qb) - v(xcol.xcc.gndv)) / 2e3
bw3h xcol.xcc.xcell3.q xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell3.q) - v(xcol.xcc.vddv)) / 2e3
bw4l xcol.xcc.xcell4.q xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell4.q) - v(xcol.xcc.gndv)) / 2e3
bw4h xcol.xcc.xcell4.qb xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell4.qb) - v(xcol.xcc.vddv)) / 2e3
bw5l xcol.xcc.xcell5.qb xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell5.qb) - v(xcol.xcc.gndv)) / 2e3
bw5h xcol.xcc.xcell5.q xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell5.q) - v(xcol.xcc.vddv)) / 2e3
bw6l xcol.xcc.xcell6.q xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell6.q) - v(xcol.xcc.gndv)) / 2e3
bw6h xcol.xcc.xcell6.qb xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell6.qb) - v(xcol.xcc.vddv)) / 2e3
bw7l xcol.xcc.xcell7.qb xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell7.qb) - v(xcol.xcc.gndv)) / 2e3
bw7h xcol.xcc.xcell7.q xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell7.q) - v(xcol.xcc.vddv)) / 2e3
bw8l xcol.xcc.xcell8.q xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell8.q) - v(xcol.xcc.gndv)) / 2e3
bw8h xcol.xcc.xcell8.qb xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell8.qb) - v(xcol.xcc.vddv)) / 2e3
bw9l xcol.xcc.xcell9.qb xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell9.qb) - v(xcol.xcc.gndv)) / 2e3
bw9h xcol.xcc.xcell9.q xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell9.q) - v(xcol.xcc.vddv)) / 2e3
bw10l xcol.xcc.xcell10.q xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell10.q) - v(xcol.xcc.gndv)) / 2e3
bw10h xcol.xcc.xcell10.qb xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell10.qb) - v(xcol.xcc.vddv)) / 2e3
bw11l xcol.xcc.xcell11.qb xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell11.qb) - v(xcol.xcc.gndv)) / 2e3
bw11h xcol.xcc.xcell11.q xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell11.q) - v(xcol.xcc.vddv)) / 2e3
bw12l xcol.xcc.xcell12.q xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell12.q) - v(xcol.xcc.gndv)) / 2e3
bw12h xcol.xcc.xcell12.qb xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell12.qb) - v(xcol.xcc.vddv)) / 2e3
bw13l xcol.xcc.xcell13.qb xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell13.qb) - v(xcol.xcc.gndv)) / 2e3
bw13h xcol.xcc.xcell13.q xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell13.q) - v(xcol.xcc.vddv)) / 2e3
bw14l xcol.xcc.xcell14.q xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell14.q) - v(xcol.xcc.gndv)) / 2e3
bw14h xcol.xcc.xcell14.qb xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell14.qb) - v(xcol.xcc.vddv)) / 2e3
bw15l xcol.xcc.xcell15.qb xcol.xcc.gndv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell15.qb) - v(xcol.xcc.gndv)) / 2e3
bw15h xcol.xcc.xcell15.q xcol.xcc.vddv i = max(0, 1 - time / 5e-12) * (v(xcol.xcc.xcell15.q) - v(xcol.xcc.vddv)) / 2e3
bsa xcol.xsa.qn 0 i = max(0, 1 - time / 5e-12) * v(xcol.xsa.qn) / 2e3
bfp FP 0 i = max(0, 1 - time / 5e-12) * v(FP) / 2e3
bfn FN 0 i = max(0, 1 - time / 5e-12) * v(FN) / 2e3

.control
save CLK v(WL15) v(wl_far15) v(Q) v(SAE) v(RBYP) v(WEC15) v(MASK15) v(BL) v(BLB) v(xcol.xcc.xcell15.q)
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
let open0 = -1
let close0 = -1
let bypass0 = -1
let enable0 = -1
let mask0 = -1

* write 0 in the cycle at 10 ns and write 1 in the cycle at 50 ns
meas tran write0 trig v(WL15) val=$&half td=10n rise=1 targ v(xcol.xcc.xcell15.q) val=$&half td=10n fall=1
meas tran write1 trig v(WL15) val=$&half td=50n rise=1 targ v(xcol.xcc.xcell15.q) val=$&half td=50n rise=1

* reads in the cycles at 30 ns and 70 ns, from the word line at its driver
meas tran read0 trig v(WL15) val=$&half td=30n rise=1 targ v(Q) val=$&half td=30n fall=1
meas tran read1 trig v(WL15) val=$&half td=70n rise=1 targ v(Q) val=$&half td=70n rise=1
meas tran data0 find v(Q) at=49n
meas tran data1 find v(Q) at=79n

* word line to sense enable, and the bitline split it leaves
meas tran sense0 trig v(WL15) val=$&half td=30n rise=1 targ v(SAE) val=$&half td=30n rise=1
meas tran sense1 trig v(WL15) val=$&half td=70n rise=1 targ v(SAE) val=$&half td=70n rise=1
meas tran bl0 find v(BL) when v(SAE)=$&half td=30n rise=1
meas tran blb0 find v(BLB) when v(SAE)=$&half td=30n rise=1
meas tran bl1 find v(BL) when v(SAE)=$&half td=70n rise=1
meas tran blb1 find v(BLB) when v(SAE)=$&half td=70n rise=1

* write cycle at 10 ns: word line, read bypass, write enable and mask after the clock edge
meas tran open0 trig v(CLK) val=$&half td=5n rise=1 targ v(WL15) val=$&half td=5n rise=1
meas tran close0 trig v(CLK) val=$&half td=5n rise=1 targ v(WL15) val=$&half td=5n fall=1
meas tran bypass0 trig v(CLK) val=$&half td=5n rise=1 targ v(RBYP) val=$&half td=5n fall=1
meas tran enable0 trig v(CLK) val=$&half td=5n rise=1 targ v(WEC15) val=$&half td=5n fall=1
meas tran mask0 trig v(CLK) val=$&half td=5n rise=1 targ v(MASK15) val=$&half td=5n fall=1

* print the figures only when both reads returned the written data
if write0 > 0 and write1 > 0
  let write0_ns = write0 * 1e9
  let write1_ns = write1 * 1e9
  print write0_ns write1_ns
else
  echo "access: the far cell did not flip on a write"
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
  echo "access: a read returned wrong data or missed a crossing"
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

* The mask must outlast the word line and end inside the 20 ns cycle.
if open0 > 0 and close0 > 0 and bypass0 > 0 and enable0 > 0 and mask0 > 0
  let wl_open_ns = open0 * 1e9
  let wl_close_ns = close0 * 1e9
  let rbyp_fall_ns = bypass0 * 1e9
  let wec_fall_ns = enable0 * 1e9
  let mask_fall_ns = mask0 * 1e9
  let mask_after_close_ns = mask_fall_ns - wl_close_ns
  print wl_open_ns wl_close_ns rbyp_fall_ns wec_fall_ns mask_fall_ns mask_after_close_ns
  if mask_fall_ns > 20 or mask_after_close_ns < 0
    echo "access: the mask does not end inside the write cycle after the word line"
  end
else
  echo "access: an edge of the write cycle is missing"
end
.endc

.end
