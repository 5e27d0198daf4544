* una-bated core with its calibration logic

* core under test
x1 vddc 0 clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6
+ d7 d8 d9 d10 d11 d12 d13 d14 d15 wm0 wm1 wm2 wm3 wm4 wm5 wm6
+ wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15 cal clr tp0 tp1 tp2 tp3 tp4
+ tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36
+ tp37 tp38 tp39 tp40 tp41 tp42 tp43 tp44 tp45 tp46 tp47 tp48 tp49 tp50 tp51 tp52
+ tp53 tp54 tp55 tp56 tp57 tp58 tp59 tp60 tp61 tp62 tp63 tn0 tn1 tn2 tn3 tn4
+ tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36
+ tn37 tn38 tn39 tn40 tn41 tn42 tn43 tn44 tn45 tn46 tn47 tn48 tn49 tn50 tn51 tn52
+ tn53 tn54 tn55 tn56 tn57 tn58 tn59 tn60 tn61 tn62 tn63 q0 q1 q2 q3 q4
+ q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 fp0 fp1 fp2 fp3 fp4
+ fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15 fn0 fn1 fn2 fn3 fn4
+ fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15 flag0 flag1 flag2 flag3 flag4
+ flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15 una_bated_core

* bench clock into the core
xclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2

* The deck adds the logic, cosimulated together with its own sequence, as acal.

* bridges with real edges
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
aport_in [clk urst_n] [clk_d urst_n_d] to_logic
aflag_in [ fp15 fp14 fp13 fp12 fp11 fp10 fp9 fp8 fp7 fp6 fp5 fp4 fp3 fp2 fp1 fp0
+ fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ ] [ fp15_d fp14_d fp13_d fp12_d fp11_d fp10_d fp9_d fp8_d fp7_d fp6_d fp5_d fp4_d fp3_d fp2_d fp1_d fp0_d
+ fn15_d fn14_d fn13_d fn12_d fn11_d fn10_d fn9_d fn8_d fn7_d fn6_d fn5_d fn4_d fn3_d fn2_d fn1_d fn0_d
+ ] to_logic
* Keep every joined line well under 2 kB: ngspice crashed while reading a deck whose
* single output bridge, 168 ports on one line, ran to 2.2 kB, at some deck sizes only.
acore_out0 [ en_d we_d a3_d a2_d a1_d a0_d cal_d clr_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d ]
+ [ en_l we_l a3_l a2_l a1_l a0_l cal_l clr_l d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l ] from_logic
acore_out1 [ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d wm15_d wm14_d wm13_d wm12_d wm11_d wm10_d wm9_d wm8_d ]
+ [ d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l wm15_l wm14_l wm13_l wm12_l wm11_l wm10_l wm9_l wm8_l ] from_logic
acore_out2 [ wm7_d wm6_d wm5_d wm4_d wm3_d wm2_d wm1_d wm0_d tp63_d tp62_d tp61_d tp60_d tp59_d tp58_d tp57_d tp56_d ]
+ [ wm7_l wm6_l wm5_l wm4_l wm3_l wm2_l wm1_l wm0_l tp63_l tp62_l tp61_l tp60_l tp59_l tp58_l tp57_l tp56_l ] from_logic
acore_out3 [ tp55_d tp54_d tp53_d tp52_d tp51_d tp50_d tp49_d tp48_d tp47_d tp46_d tp45_d tp44_d tp43_d tp42_d tp41_d tp40_d ]
+ [ tp55_l tp54_l tp53_l tp52_l tp51_l tp50_l tp49_l tp48_l tp47_l tp46_l tp45_l tp44_l tp43_l tp42_l tp41_l tp40_l ] from_logic
acore_out4 [ tp39_d tp38_d tp37_d tp36_d tp35_d tp34_d tp33_d tp32_d tp31_d tp30_d tp29_d tp28_d tp27_d tp26_d tp25_d tp24_d ]
+ [ tp39_l tp38_l tp37_l tp36_l tp35_l tp34_l tp33_l tp32_l tp31_l tp30_l tp29_l tp28_l tp27_l tp26_l tp25_l tp24_l ] from_logic
acore_out5 [ tp23_d tp22_d tp21_d tp20_d tp19_d tp18_d tp17_d tp16_d tp15_d tp14_d tp13_d tp12_d tp11_d tp10_d tp9_d tp8_d ]
+ [ tp23_l tp22_l tp21_l tp20_l tp19_l tp18_l tp17_l tp16_l tp15_l tp14_l tp13_l tp12_l tp11_l tp10_l tp9_l tp8_l ] from_logic
acore_out6 [ tp7_d tp6_d tp5_d tp4_d tp3_d tp2_d tp1_d tp0_d tn63_d tn62_d tn61_d tn60_d tn59_d tn58_d tn57_d tn56_d ]
+ [ tp7_l tp6_l tp5_l tp4_l tp3_l tp2_l tp1_l tp0_l tn63_l tn62_l tn61_l tn60_l tn59_l tn58_l tn57_l tn56_l ] from_logic
acore_out7 [ tn55_d tn54_d tn53_d tn52_d tn51_d tn50_d tn49_d tn48_d tn47_d tn46_d tn45_d tn44_d tn43_d tn42_d tn41_d tn40_d ]
+ [ tn55_l tn54_l tn53_l tn52_l tn51_l tn50_l tn49_l tn48_l tn47_l tn46_l tn45_l tn44_l tn43_l tn42_l tn41_l tn40_l ] from_logic
acore_out8 [ tn39_d tn38_d tn37_d tn36_d tn35_d tn34_d tn33_d tn32_d tn31_d tn30_d tn29_d tn28_d tn27_d tn26_d tn25_d tn24_d ]
+ [ tn39_l tn38_l tn37_l tn36_l tn35_l tn34_l tn33_l tn32_l tn31_l tn30_l tn29_l tn28_l tn27_l tn26_l tn25_l tn24_l ] from_logic
acore_out9 [ tn23_d tn22_d tn21_d tn20_d tn19_d tn18_d tn17_d tn16_d tn15_d tn14_d tn13_d tn12_d tn11_d tn10_d tn9_d tn8_d ]
+ [ tn23_l tn22_l tn21_l tn20_l tn19_l tn18_l tn17_l tn16_l tn15_l tn14_l tn13_l tn12_l tn11_l tn10_l tn9_l tn8_l ] from_logic
acore_out10 [ tn7_d tn6_d tn5_d tn4_d tn3_d tn2_d tn1_d tn0_d ]
+ [ tn7_l tn6_l tn5_l tn4_l tn3_l tn2_l tn1_l tn0_l ] from_logic
astatus_out [busy_d cal_fail_d] [busy cal_fail] from_logic

* logic outputs into the core, on the bench supply so that the core current stands alone
xben en_l 0 0 vddb vddb en sky130_fd_sc_hd__buf_1
xbwe we_l 0 0 vddb vddb we sky130_fd_sc_hd__buf_2
xba0 a0_l 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_1
xba1 a1_l 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_1
xba2 a2_l 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_1
xba3 a3_l 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_1
xbd0 d0_l 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_1
xbd1 d1_l 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_1
xbd2 d2_l 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_1
xbd3 d3_l 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_1
xbd4 d4_l 0 0 vddb vddb d4 sky130_fd_sc_hd__buf_1
xbd5 d5_l 0 0 vddb vddb d5 sky130_fd_sc_hd__buf_1
xbd6 d6_l 0 0 vddb vddb d6 sky130_fd_sc_hd__buf_1
xbd7 d7_l 0 0 vddb vddb d7 sky130_fd_sc_hd__buf_1
xbd8 d8_l 0 0 vddb vddb d8 sky130_fd_sc_hd__buf_1
xbd9 d9_l 0 0 vddb vddb d9 sky130_fd_sc_hd__buf_1
xbd10 d10_l 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_1
xbd11 d11_l 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_1
xbd12 d12_l 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_1
xbd13 d13_l 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_1
xbd14 d14_l 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_1
xbd15 d15_l 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_1
xbwm0 wm0_l 0 0 vddb vddb wm0 sky130_fd_sc_hd__buf_1
xbwm1 wm1_l 0 0 vddb vddb wm1 sky130_fd_sc_hd__buf_1
xbwm2 wm2_l 0 0 vddb vddb wm2 sky130_fd_sc_hd__buf_1
xbwm3 wm3_l 0 0 vddb vddb wm3 sky130_fd_sc_hd__buf_1
xbwm4 wm4_l 0 0 vddb vddb wm4 sky130_fd_sc_hd__buf_1
xbwm5 wm5_l 0 0 vddb vddb wm5 sky130_fd_sc_hd__buf_1
xbwm6 wm6_l 0 0 vddb vddb wm6 sky130_fd_sc_hd__buf_1
xbwm7 wm7_l 0 0 vddb vddb wm7 sky130_fd_sc_hd__buf_1
xbwm8 wm8_l 0 0 vddb vddb wm8 sky130_fd_sc_hd__buf_1
xbwm9 wm9_l 0 0 vddb vddb wm9 sky130_fd_sc_hd__buf_1
xbwm10 wm10_l 0 0 vddb vddb wm10 sky130_fd_sc_hd__buf_1
xbwm11 wm11_l 0 0 vddb vddb wm11 sky130_fd_sc_hd__buf_1
xbwm12 wm12_l 0 0 vddb vddb wm12 sky130_fd_sc_hd__buf_1
xbwm13 wm13_l 0 0 vddb vddb wm13 sky130_fd_sc_hd__buf_1
xbwm14 wm14_l 0 0 vddb vddb wm14 sky130_fd_sc_hd__buf_1
xbwm15 wm15_l 0 0 vddb vddb wm15 sky130_fd_sc_hd__buf_1
xbcal cal_l 0 0 vddb vddb cal sky130_fd_sc_hd__buf_2
xbclr clr_l 0 0 vddb vddb clr sky130_fd_sc_hd__buf_2
xbtp0 tp0_l 0 0 vddb vddb tp0 sky130_fd_sc_hd__buf_1
xbtp1 tp1_l 0 0 vddb vddb tp1 sky130_fd_sc_hd__buf_1
xbtp2 tp2_l 0 0 vddb vddb tp2 sky130_fd_sc_hd__buf_1
xbtp3 tp3_l 0 0 vddb vddb tp3 sky130_fd_sc_hd__buf_1
xbtp4 tp4_l 0 0 vddb vddb tp4 sky130_fd_sc_hd__buf_1
xbtp5 tp5_l 0 0 vddb vddb tp5 sky130_fd_sc_hd__buf_1
xbtp6 tp6_l 0 0 vddb vddb tp6 sky130_fd_sc_hd__buf_1
xbtp7 tp7_l 0 0 vddb vddb tp7 sky130_fd_sc_hd__buf_1
xbtp8 tp8_l 0 0 vddb vddb tp8 sky130_fd_sc_hd__buf_1
xbtp9 tp9_l 0 0 vddb vddb tp9 sky130_fd_sc_hd__buf_1
xbtp10 tp10_l 0 0 vddb vddb tp10 sky130_fd_sc_hd__buf_1
xbtp11 tp11_l 0 0 vddb vddb tp11 sky130_fd_sc_hd__buf_1
xbtp12 tp12_l 0 0 vddb vddb tp12 sky130_fd_sc_hd__buf_1
xbtp13 tp13_l 0 0 vddb vddb tp13 sky130_fd_sc_hd__buf_1
xbtp14 tp14_l 0 0 vddb vddb tp14 sky130_fd_sc_hd__buf_1
xbtp15 tp15_l 0 0 vddb vddb tp15 sky130_fd_sc_hd__buf_1
xbtp16 tp16_l 0 0 vddb vddb tp16 sky130_fd_sc_hd__buf_1
xbtp17 tp17_l 0 0 vddb vddb tp17 sky130_fd_sc_hd__buf_1
xbtp18 tp18_l 0 0 vddb vddb tp18 sky130_fd_sc_hd__buf_1
xbtp19 tp19_l 0 0 vddb vddb tp19 sky130_fd_sc_hd__buf_1
xbtp20 tp20_l 0 0 vddb vddb tp20 sky130_fd_sc_hd__buf_1
xbtp21 tp21_l 0 0 vddb vddb tp21 sky130_fd_sc_hd__buf_1
xbtp22 tp22_l 0 0 vddb vddb tp22 sky130_fd_sc_hd__buf_1
xbtp23 tp23_l 0 0 vddb vddb tp23 sky130_fd_sc_hd__buf_1
xbtp24 tp24_l 0 0 vddb vddb tp24 sky130_fd_sc_hd__buf_1
xbtp25 tp25_l 0 0 vddb vddb tp25 sky130_fd_sc_hd__buf_1
xbtp26 tp26_l 0 0 vddb vddb tp26 sky130_fd_sc_hd__buf_1
xbtp27 tp27_l 0 0 vddb vddb tp27 sky130_fd_sc_hd__buf_1
xbtp28 tp28_l 0 0 vddb vddb tp28 sky130_fd_sc_hd__buf_1
xbtp29 tp29_l 0 0 vddb vddb tp29 sky130_fd_sc_hd__buf_1
xbtp30 tp30_l 0 0 vddb vddb tp30 sky130_fd_sc_hd__buf_1
xbtp31 tp31_l 0 0 vddb vddb tp31 sky130_fd_sc_hd__buf_1
xbtp32 tp32_l 0 0 vddb vddb tp32 sky130_fd_sc_hd__buf_1
xbtp33 tp33_l 0 0 vddb vddb tp33 sky130_fd_sc_hd__buf_1
xbtp34 tp34_l 0 0 vddb vddb tp34 sky130_fd_sc_hd__buf_1
xbtp35 tp35_l 0 0 vddb vddb tp35 sky130_fd_sc_hd__buf_1
xbtp36 tp36_l 0 0 vddb vddb tp36 sky130_fd_sc_hd__buf_1
xbtp37 tp37_l 0 0 vddb vddb tp37 sky130_fd_sc_hd__buf_1
xbtp38 tp38_l 0 0 vddb vddb tp38 sky130_fd_sc_hd__buf_1
xbtp39 tp39_l 0 0 vddb vddb tp39 sky130_fd_sc_hd__buf_1
xbtp40 tp40_l 0 0 vddb vddb tp40 sky130_fd_sc_hd__buf_1
xbtp41 tp41_l 0 0 vddb vddb tp41 sky130_fd_sc_hd__buf_1
xbtp42 tp42_l 0 0 vddb vddb tp42 sky130_fd_sc_hd__buf_1
xbtp43 tp43_l 0 0 vddb vddb tp43 sky130_fd_sc_hd__buf_1
xbtp44 tp44_l 0 0 vddb vddb tp44 sky130_fd_sc_hd__buf_1
xbtp45 tp45_l 0 0 vddb vddb tp45 sky130_fd_sc_hd__buf_1
xbtp46 tp46_l 0 0 vddb vddb tp46 sky130_fd_sc_hd__buf_1
xbtp47 tp47_l 0 0 vddb vddb tp47 sky130_fd_sc_hd__buf_1
xbtp48 tp48_l 0 0 vddb vddb tp48 sky130_fd_sc_hd__buf_1
xbtp49 tp49_l 0 0 vddb vddb tp49 sky130_fd_sc_hd__buf_1
xbtp50 tp50_l 0 0 vddb vddb tp50 sky130_fd_sc_hd__buf_1
xbtp51 tp51_l 0 0 vddb vddb tp51 sky130_fd_sc_hd__buf_1
xbtp52 tp52_l 0 0 vddb vddb tp52 sky130_fd_sc_hd__buf_1
xbtp53 tp53_l 0 0 vddb vddb tp53 sky130_fd_sc_hd__buf_1
xbtp54 tp54_l 0 0 vddb vddb tp54 sky130_fd_sc_hd__buf_1
xbtp55 tp55_l 0 0 vddb vddb tp55 sky130_fd_sc_hd__buf_1
xbtp56 tp56_l 0 0 vddb vddb tp56 sky130_fd_sc_hd__buf_1
xbtp57 tp57_l 0 0 vddb vddb tp57 sky130_fd_sc_hd__buf_1
xbtp58 tp58_l 0 0 vddb vddb tp58 sky130_fd_sc_hd__buf_1
xbtp59 tp59_l 0 0 vddb vddb tp59 sky130_fd_sc_hd__buf_1
xbtp60 tp60_l 0 0 vddb vddb tp60 sky130_fd_sc_hd__buf_1
xbtp61 tp61_l 0 0 vddb vddb tp61 sky130_fd_sc_hd__buf_1
xbtp62 tp62_l 0 0 vddb vddb tp62 sky130_fd_sc_hd__buf_1
xbtp63 tp63_l 0 0 vddb vddb tp63 sky130_fd_sc_hd__buf_1
xbtn0 tn0_l 0 0 vddb vddb tn0 sky130_fd_sc_hd__buf_1
xbtn1 tn1_l 0 0 vddb vddb tn1 sky130_fd_sc_hd__buf_1
xbtn2 tn2_l 0 0 vddb vddb tn2 sky130_fd_sc_hd__buf_1
xbtn3 tn3_l 0 0 vddb vddb tn3 sky130_fd_sc_hd__buf_1
xbtn4 tn4_l 0 0 vddb vddb tn4 sky130_fd_sc_hd__buf_1
xbtn5 tn5_l 0 0 vddb vddb tn5 sky130_fd_sc_hd__buf_1
xbtn6 tn6_l 0 0 vddb vddb tn6 sky130_fd_sc_hd__buf_1
xbtn7 tn7_l 0 0 vddb vddb tn7 sky130_fd_sc_hd__buf_1
xbtn8 tn8_l 0 0 vddb vddb tn8 sky130_fd_sc_hd__buf_1
xbtn9 tn9_l 0 0 vddb vddb tn9 sky130_fd_sc_hd__buf_1
xbtn10 tn10_l 0 0 vddb vddb tn10 sky130_fd_sc_hd__buf_1
xbtn11 tn11_l 0 0 vddb vddb tn11 sky130_fd_sc_hd__buf_1
xbtn12 tn12_l 0 0 vddb vddb tn12 sky130_fd_sc_hd__buf_1
xbtn13 tn13_l 0 0 vddb vddb tn13 sky130_fd_sc_hd__buf_1
xbtn14 tn14_l 0 0 vddb vddb tn14 sky130_fd_sc_hd__buf_1
xbtn15 tn15_l 0 0 vddb vddb tn15 sky130_fd_sc_hd__buf_1
xbtn16 tn16_l 0 0 vddb vddb tn16 sky130_fd_sc_hd__buf_1
xbtn17 tn17_l 0 0 vddb vddb tn17 sky130_fd_sc_hd__buf_1
xbtn18 tn18_l 0 0 vddb vddb tn18 sky130_fd_sc_hd__buf_1
xbtn19 tn19_l 0 0 vddb vddb tn19 sky130_fd_sc_hd__buf_1
xbtn20 tn20_l 0 0 vddb vddb tn20 sky130_fd_sc_hd__buf_1
xbtn21 tn21_l 0 0 vddb vddb tn21 sky130_fd_sc_hd__buf_1
xbtn22 tn22_l 0 0 vddb vddb tn22 sky130_fd_sc_hd__buf_1
xbtn23 tn23_l 0 0 vddb vddb tn23 sky130_fd_sc_hd__buf_1
xbtn24 tn24_l 0 0 vddb vddb tn24 sky130_fd_sc_hd__buf_1
xbtn25 tn25_l 0 0 vddb vddb tn25 sky130_fd_sc_hd__buf_1
xbtn26 tn26_l 0 0 vddb vddb tn26 sky130_fd_sc_hd__buf_1
xbtn27 tn27_l 0 0 vddb vddb tn27 sky130_fd_sc_hd__buf_1
xbtn28 tn28_l 0 0 vddb vddb tn28 sky130_fd_sc_hd__buf_1
xbtn29 tn29_l 0 0 vddb vddb tn29 sky130_fd_sc_hd__buf_1
xbtn30 tn30_l 0 0 vddb vddb tn30 sky130_fd_sc_hd__buf_1
xbtn31 tn31_l 0 0 vddb vddb tn31 sky130_fd_sc_hd__buf_1
xbtn32 tn32_l 0 0 vddb vddb tn32 sky130_fd_sc_hd__buf_1
xbtn33 tn33_l 0 0 vddb vddb tn33 sky130_fd_sc_hd__buf_1
xbtn34 tn34_l 0 0 vddb vddb tn34 sky130_fd_sc_hd__buf_1
xbtn35 tn35_l 0 0 vddb vddb tn35 sky130_fd_sc_hd__buf_1
xbtn36 tn36_l 0 0 vddb vddb tn36 sky130_fd_sc_hd__buf_1
xbtn37 tn37_l 0 0 vddb vddb tn37 sky130_fd_sc_hd__buf_1
xbtn38 tn38_l 0 0 vddb vddb tn38 sky130_fd_sc_hd__buf_1
xbtn39 tn39_l 0 0 vddb vddb tn39 sky130_fd_sc_hd__buf_1
xbtn40 tn40_l 0 0 vddb vddb tn40 sky130_fd_sc_hd__buf_1
xbtn41 tn41_l 0 0 vddb vddb tn41 sky130_fd_sc_hd__buf_1
xbtn42 tn42_l 0 0 vddb vddb tn42 sky130_fd_sc_hd__buf_1
xbtn43 tn43_l 0 0 vddb vddb tn43 sky130_fd_sc_hd__buf_1
xbtn44 tn44_l 0 0 vddb vddb tn44 sky130_fd_sc_hd__buf_1
xbtn45 tn45_l 0 0 vddb vddb tn45 sky130_fd_sc_hd__buf_1
xbtn46 tn46_l 0 0 vddb vddb tn46 sky130_fd_sc_hd__buf_1
xbtn47 tn47_l 0 0 vddb vddb tn47 sky130_fd_sc_hd__buf_1
xbtn48 tn48_l 0 0 vddb vddb tn48 sky130_fd_sc_hd__buf_1
xbtn49 tn49_l 0 0 vddb vddb tn49 sky130_fd_sc_hd__buf_1
xbtn50 tn50_l 0 0 vddb vddb tn50 sky130_fd_sc_hd__buf_1
xbtn51 tn51_l 0 0 vddb vddb tn51 sky130_fd_sc_hd__buf_1
xbtn52 tn52_l 0 0 vddb vddb tn52 sky130_fd_sc_hd__buf_1
xbtn53 tn53_l 0 0 vddb vddb tn53 sky130_fd_sc_hd__buf_1
xbtn54 tn54_l 0 0 vddb vddb tn54 sky130_fd_sc_hd__buf_1
xbtn55 tn55_l 0 0 vddb vddb tn55 sky130_fd_sc_hd__buf_1
xbtn56 tn56_l 0 0 vddb vddb tn56 sky130_fd_sc_hd__buf_1
xbtn57 tn57_l 0 0 vddb vddb tn57 sky130_fd_sc_hd__buf_1
xbtn58 tn58_l 0 0 vddb vddb tn58 sky130_fd_sc_hd__buf_1
xbtn59 tn59_l 0 0 vddb vddb tn59 sky130_fd_sc_hd__buf_1
xbtn60 tn60_l 0 0 vddb vddb tn60 sky130_fd_sc_hd__buf_1
xbtn61 tn61_l 0 0 vddb vddb tn61 sky130_fd_sc_hd__buf_1
xbtn62 tn62_l 0 0 vddb vddb tn62 sky130_fd_sc_hd__buf_1
xbtn63 tn63_l 0 0 vddb vddb tn63 sky130_fd_sc_hd__buf_1

* start state: every cell holds 0, every flag and sense output is clear
.include core_start_zeros.spice
