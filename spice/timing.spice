* timing

.subckt timing VDD VSS CLK EN WE WM0 WM1 WM2 WM3 WM4 WM5 WM6 WM7 WM8 WM9 WM10 WM11 WM12 WM13 WM14 WM15
+ PRE_N WLEN SAE RBYP WEC0 WEC1 WEC2 WEC3 WEC4 WEC5 WEC6 WEC7 WEC8 WEC9 WEC10 WEC11 WEC12 WEC13 WEC14 WEC15
+ MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15

* access start
xstart CLK EN VSS VSS VDD VDD start sky130_fd_sc_hd__and2_2

* delay line from the rising edge
* The line uses no dlygate4sd3. Its slow stage gets faster at ss and -40 C,
* which would shorten the word line where the bitline is slowest.
xdelay1 start VSS VSS VDD VDD delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2 delay1 VSS VSS VDD VDD delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 delay2 VSS VSS VDD VDD delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay4 delay3 VSS VSS VDD VDD delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay5 delay4 VSS VSS VDD VDD delay5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay6 delay5 VSS VSS VDD VDD line_end sky130_fd_sc_hd__dlygate4sd1_1
xdelay7 delay3 VSS VSS VDD VDD delay7 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay8 delay7 VSS VSS VDD VDD sense_start sky130_fd_sc_hd__dlygate4sd1_1
xdelay9 line_end VSS VSS VDD VDD delay9 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay10 delay9 VSS VSS VDD VDD bypass_end sky130_fd_sc_hd__dlygate4sd1_1
xdelay11 bypass_end VSS VSS VDD VDD delay11 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay12 delay11 VSS VSS VDD VDD delay12 sky130_fd_sc_hd__dlygate4sd2_1
xdelay13 delay12 VSS VSS VDD VDD mask_end sky130_fd_sc_hd__dlygate4sd1_1

* precharge off for the whole access
xprecharge start VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_8

* word-line enable
xwlen line_end start VSS VSS VDD VDD WLEN sky130_fd_sc_hd__and2b_2

* read bypass
xbypass bypass_end start VSS VSS VDD VDD bypass sky130_fd_sc_hd__and2b_1
xbypassbuf bypass VSS VSS VDD VDD RBYP sky130_fd_sc_hd__buf_8

* sense enable for reads
xread WE VSS VSS VDD VDD read sky130_fd_sc_hd__inv_1
xsense mask_end sense_start read VSS VSS VDD VDD sense sky130_fd_sc_hd__and3b_1
xsensebuf sense VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8

* mask window
xmask mask_end start VSS VSS VDD VDD mask_window sky130_fd_sc_hd__and2b_2

* column write enables and masks
xwrite0 WE WM0 VSS VSS VDD VDD write0 sky130_fd_sc_hd__and2_1
xwec0 WLEN write0 VSS VSS VDD VDD WEC0 sky130_fd_sc_hd__and2_2
xmask0 mask_window write0 VSS VSS VDD VDD MASK0 sky130_fd_sc_hd__and2_2
xwrite1 WE WM1 VSS VSS VDD VDD write1 sky130_fd_sc_hd__and2_1
xwec1 WLEN write1 VSS VSS VDD VDD WEC1 sky130_fd_sc_hd__and2_2
xmask1 mask_window write1 VSS VSS VDD VDD MASK1 sky130_fd_sc_hd__and2_2
xwrite2 WE WM2 VSS VSS VDD VDD write2 sky130_fd_sc_hd__and2_1
xwec2 WLEN write2 VSS VSS VDD VDD WEC2 sky130_fd_sc_hd__and2_2
xmask2 mask_window write2 VSS VSS VDD VDD MASK2 sky130_fd_sc_hd__and2_2
xwrite3 WE WM3 VSS VSS VDD VDD write3 sky130_fd_sc_hd__and2_1
xwec3 WLEN write3 VSS VSS VDD VDD WEC3 sky130_fd_sc_hd__and2_2
xmask3 mask_window write3 VSS VSS VDD VDD MASK3 sky130_fd_sc_hd__and2_2
xwrite4 WE WM4 VSS VSS VDD VDD write4 sky130_fd_sc_hd__and2_1
xwec4 WLEN write4 VSS VSS VDD VDD WEC4 sky130_fd_sc_hd__and2_2
xmask4 mask_window write4 VSS VSS VDD VDD MASK4 sky130_fd_sc_hd__and2_2
xwrite5 WE WM5 VSS VSS VDD VDD write5 sky130_fd_sc_hd__and2_1
xwec5 WLEN write5 VSS VSS VDD VDD WEC5 sky130_fd_sc_hd__and2_2
xmask5 mask_window write5 VSS VSS VDD VDD MASK5 sky130_fd_sc_hd__and2_2
xwrite6 WE WM6 VSS VSS VDD VDD write6 sky130_fd_sc_hd__and2_1
xwec6 WLEN write6 VSS VSS VDD VDD WEC6 sky130_fd_sc_hd__and2_2
xmask6 mask_window write6 VSS VSS VDD VDD MASK6 sky130_fd_sc_hd__and2_2
xwrite7 WE WM7 VSS VSS VDD VDD write7 sky130_fd_sc_hd__and2_1
xwec7 WLEN write7 VSS VSS VDD VDD WEC7 sky130_fd_sc_hd__and2_2
xmask7 mask_window write7 VSS VSS VDD VDD MASK7 sky130_fd_sc_hd__and2_2
xwrite8 WE WM8 VSS VSS VDD VDD write8 sky130_fd_sc_hd__and2_1
xwec8 WLEN write8 VSS VSS VDD VDD WEC8 sky130_fd_sc_hd__and2_2
xmask8 mask_window write8 VSS VSS VDD VDD MASK8 sky130_fd_sc_hd__and2_2
xwrite9 WE WM9 VSS VSS VDD VDD write9 sky130_fd_sc_hd__and2_1
xwec9 WLEN write9 VSS VSS VDD VDD WEC9 sky130_fd_sc_hd__and2_2
xmask9 mask_window write9 VSS VSS VDD VDD MASK9 sky130_fd_sc_hd__and2_2
xwrite10 WE WM10 VSS VSS VDD VDD write10 sky130_fd_sc_hd__and2_1
xwec10 WLEN write10 VSS VSS VDD VDD WEC10 sky130_fd_sc_hd__and2_2
xmask10 mask_window write10 VSS VSS VDD VDD MASK10 sky130_fd_sc_hd__and2_2
xwrite11 WE WM11 VSS VSS VDD VDD write11 sky130_fd_sc_hd__and2_1
xwec11 WLEN write11 VSS VSS VDD VDD WEC11 sky130_fd_sc_hd__and2_2
xmask11 mask_window write11 VSS VSS VDD VDD MASK11 sky130_fd_sc_hd__and2_2
xwrite12 WE WM12 VSS VSS VDD VDD write12 sky130_fd_sc_hd__and2_1
xwec12 WLEN write12 VSS VSS VDD VDD WEC12 sky130_fd_sc_hd__and2_2
xmask12 mask_window write12 VSS VSS VDD VDD MASK12 sky130_fd_sc_hd__and2_2
xwrite13 WE WM13 VSS VSS VDD VDD write13 sky130_fd_sc_hd__and2_1
xwec13 WLEN write13 VSS VSS VDD VDD WEC13 sky130_fd_sc_hd__and2_2
xmask13 mask_window write13 VSS VSS VDD VDD MASK13 sky130_fd_sc_hd__and2_2
xwrite14 WE WM14 VSS VSS VDD VDD write14 sky130_fd_sc_hd__and2_1
xwec14 WLEN write14 VSS VSS VDD VDD WEC14 sky130_fd_sc_hd__and2_2
xmask14 mask_window write14 VSS VSS VDD VDD MASK14 sky130_fd_sc_hd__and2_2
xwrite15 WE WM15 VSS VSS VDD VDD write15 sky130_fd_sc_hd__and2_1
xwec15 WLEN write15 VSS VSS VDD VDD WEC15 sky130_fd_sc_hd__and2_2
xmask15 mask_window write15 VSS VSS VDD VDD MASK15 sky130_fd_sc_hd__and2_2

* estimated wire loads, removed once the timing block is drawn
* start: 30 um of met1 to the delay line, the precharge buffer and three gates, at 0.15 fF/um
cstart start VSS 4.5f
* delay line: 5 um of met1 between neighbouring cells, 10 um where a net taps two branches
cdelay1 delay1 VSS 0.75f
cdelay2 delay2 VSS 0.75f
cdelay3 delay3 VSS 1.5f
cdelay4 delay4 VSS 0.75f
cdelay5 delay5 VSS 0.75f
cline_end line_end VSS 1.5f
cdelay7 delay7 VSS 0.75f
csense_start sense_start VSS 0.75f
cdelay9 delay9 VSS 0.75f
cbypass_end bypass_end VSS 1.5f
cdelay11 delay11 VSS 0.75f
cdelay12 delay12 VSS 0.75f
cmask_end mask_end VSS 1.5f
* enables: 3 um of met1 from each gate to its buffer, 5 um from the read inverter
cbypass bypass VSS 0.45f
csense sense VSS 0.45f
cread read VSS 0.75f
* rows of 16 per-column gates: 60 um of met1 along the row for WE, WLEN and the mask window
cwe WE VSS 9f
cwlen WLEN VSS 9f
cmask_window mask_window VSS 9f
* column write selects: 5 um of met1 to their two gates
cwrite0 write0 VSS 0.75f
cwrite1 write1 VSS 0.75f
cwrite2 write2 VSS 0.75f
cwrite3 write3 VSS 0.75f
cwrite4 write4 VSS 0.75f
cwrite5 write5 VSS 0.75f
cwrite6 write6 VSS 0.75f
cwrite7 write7 VSS 0.75f
cwrite8 write8 VSS 0.75f
cwrite9 write9 VSS 0.75f
cwrite10 write10 VSS 0.75f
cwrite11 write11 VSS 0.75f
cwrite12 write12 VSS 0.75f
cwrite13 write13 VSS 0.75f
cwrite14 write14 VSS 0.75f
cwrite15 write15 VSS 0.75f
.ends timing
