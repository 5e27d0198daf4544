* Column under test with its row decoder, timing and bias

* The deck supplies VDD and the parameters data, codep and coden.
vss VSS 0 0

* column, periphery and bias
xcol VDD VSS BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK0 CAL CLR
+ TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 FP FN FLAG PRE_N WEC0 D SAE Q column
xrd VDD VSS A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 row_decoder
xtm VDD VSS CLK EN WE WM0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ PRE_N WLEN SAE RBYP WEC0 wec1 wec2 wec3 wec4 wec5 wec6 wec7 wec8 wec9 wec10 wec11 wec12 wec13 wec14 wec15
+ MASK0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 timing
xbias VDD VSS VBN VBP bias

* the other 15 columns' access devices and 11 fF of wire on every word line
xwload0 VSS WL0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl0 WL0 VSS 11f
xwload1 VSS WL1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl1 WL1 VSS 11f
xwload2 VSS WL2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl2 WL2 VSS 11f
xwload3 VSS WL3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl3 WL3 VSS 11f
xwload4 VSS WL4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl4 WL4 VSS 11f
xwload5 VSS WL5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl5 WL5 VSS 11f
xwload6 VSS WL6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl6 WL6 VSS 11f
xwload7 VSS WL7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl7 WL7 VSS 11f
xwload8 VSS WL8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl8 WL8 VSS 11f
xwload9 VSS WL9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl9 WL9 VSS 11f
xwload10 VSS WL10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl10 WL10 VSS 11f
xwload11 VSS WL11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl11 WL11 VSS 11f
xwload12 VSS WL12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl12 WL12 VSS 11f
xwload13 VSS WL13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl13 WL13 VSS 11f
xwload14 VSS WL14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl14 WL14 VSS 11f
xwload15 VSS WL15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 mult=1 m=1
cwl15 WL15 VSS 11f

* flag and read data into kit buffers
xflag FLAG VSS VSS VDD VDD flag_out sky130_fd_sc_hd__buf_1
xq Q VSS VSS VDD VDD q_out sky130_fd_sc_hd__buf_1

* inputs through kit buffers; the control section sets the levels and edges
vclk clk_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xbclk clk_in VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_1
ven en_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xben en_in VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_1
vwe we_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xbwe we_in VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_1
vwm wm_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xbwm wm_in VSS VSS VDD VDD WM0 sky130_fd_sc_hd__buf_1
vd d_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xbd d_in VSS VSS VDD VDD D sky130_fd_sc_hd__buf_1
va0 a0_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xba0 a0_in VSS VSS VDD VDD A0 sky130_fd_sc_hd__buf_1
va1 a1_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xba1 a1_in VSS VSS VDD VDD A1 sky130_fd_sc_hd__buf_1
va2 a2_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xba2 a2_in VSS VSS VDD VDD A2 sky130_fd_sc_hd__buf_1
va3 a3_in VSS pulse(0 0 1u 100p 100p 1u 2u)
xba3 a3_in VSS VSS VDD VDD A3 sky130_fd_sc_hd__buf_1
vclr clr_in VSS pwl(0 0 1 0)
xbclr clr_in VSS VSS VDD VDD CLR sky130_fd_sc_hd__buf_1
vcal cal_in VSS 0
xbcal cal_in VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1

* trim codes: bit b of a code is floor(code / 2^b) mod 2
vtp0 tp0_in VSS {vdd*(codep-2*floor(codep/2))}
vtp1 tp1_in VSS {vdd*(floor(codep/2)-2*floor(codep/4))}
vtp2 tp2_in VSS {vdd*(floor(codep/4)-2*floor(codep/8))}
vtp3 tp3_in VSS {vdd*floor(codep/8)}
vtn0 tn0_in VSS {vdd*(coden-2*floor(coden/2))}
vtn1 tn1_in VSS {vdd*(floor(coden/2)-2*floor(coden/4))}
vtn2 tn2_in VSS {vdd*(floor(coden/4)-2*floor(coden/8))}
vtn3 tn3_in VSS {vdd*floor(coden/8)}
xbtp0 tp0_in VSS VSS VDD VDD TP0 sky130_fd_sc_hd__buf_1
xbtp1 tp1_in VSS VSS VDD VDD TP1 sky130_fd_sc_hd__buf_1
xbtp2 tp2_in VSS VSS VDD VDD TP2 sky130_fd_sc_hd__buf_1
xbtp3 tp3_in VSS VSS VDD VDD TP3 sky130_fd_sc_hd__buf_1
xbtn0 tn0_in VSS VSS VDD VDD TN0 sky130_fd_sc_hd__buf_1
xbtn1 tn1_in VSS VSS VDD VDD TN1 sky130_fd_sc_hd__buf_1
xbtn2 tn2_in VSS VSS VDD VDD TN2 sky130_fd_sc_hd__buf_1
xbtn3 tn3_in VSS VSS VDD VDD TN3 sky130_fd_sc_hd__buf_1

* strikes on the far cell, off until a run sets them
in_q xcol.xcc.xcell15.q VSS exp(0 0 1u 10p 1u 100p)
in_qb xcol.xcc.xcell15.qb VSS exp(0 0 1u 10p 1u 100p)
ip_q xcol.xcc.vddv xcol.xcc.xcell15.q exp(0 0 1u 10p 1u 100p)
ip_qb xcol.xcc.vddv xcol.xcc.xcell15.qb exp(0 0 1u 10p 1u 100p)

* odd words hold 1 and even words 0; the far cell holds data; flags and read latch start clear
.ic v(xcol.xcc.xcell0.q)=0 v(xcol.xcc.xcell0.qb)={vdd} v(xcol.xcc.xcell1.q)={vdd} v(xcol.xcc.xcell1.qb)=0
.ic v(xcol.xcc.xcell2.q)=0 v(xcol.xcc.xcell2.qb)={vdd} v(xcol.xcc.xcell3.q)={vdd} v(xcol.xcc.xcell3.qb)=0
.ic v(xcol.xcc.xcell4.q)=0 v(xcol.xcc.xcell4.qb)={vdd} v(xcol.xcc.xcell5.q)={vdd} v(xcol.xcc.xcell5.qb)=0
.ic v(xcol.xcc.xcell6.q)=0 v(xcol.xcc.xcell6.qb)={vdd} v(xcol.xcc.xcell7.q)={vdd} v(xcol.xcc.xcell7.qb)=0
.ic v(xcol.xcc.xcell8.q)=0 v(xcol.xcc.xcell8.qb)={vdd} v(xcol.xcc.xcell9.q)={vdd} v(xcol.xcc.xcell9.qb)=0
.ic v(xcol.xcc.xcell10.q)=0 v(xcol.xcc.xcell10.qb)={vdd} v(xcol.xcc.xcell11.q)={vdd} v(xcol.xcc.xcell11.qb)=0
.ic v(xcol.xcc.xcell12.q)=0 v(xcol.xcc.xcell12.qb)={vdd} v(xcol.xcc.xcell13.q)={vdd} v(xcol.xcc.xcell13.qb)=0
.ic v(xcol.xcc.xcell14.q)=0 v(xcol.xcc.xcell14.qb)={vdd}
.ic v(xcol.xcc.xcell15.q)={vdd*data} v(xcol.xcc.xcell15.qb)={vdd*(1-data)}
.ic v(FP)=0 v(FN)=0 v(xcol.xcc.xfl.fpb)={vdd} v(xcol.xcc.xfl.fnb)={vdd}
.ic v(xcol.xsa.qi)=0 v(xcol.xsa.qn)={vdd}
