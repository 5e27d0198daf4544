* row_decoder

.subckt row_decoder VDD VSS A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15

* address complements
xinv0 A0 VSS VSS VDD VDD a0_n sky130_fd_sc_hd__inv_1
xinv1 A1 VSS VSS VDD VDD a1_n sky130_fd_sc_hd__inv_1
xinv2 A2 VSS VSS VDD VDD a2_n sky130_fd_sc_hd__inv_1
xinv3 A3 VSS VSS VDD VDD a3_n sky130_fd_sc_hd__inv_1

* low pair, gated by the word-line enable
xlow0 a0_n a1_n WLEN VSS VSS VDD VDD low0 sky130_fd_sc_hd__and3_2
xlow1 A0 a1_n WLEN VSS VSS VDD VDD low1 sky130_fd_sc_hd__and3_2
xlow2 a0_n A1 WLEN VSS VSS VDD VDD low2 sky130_fd_sc_hd__and3_2
xlow3 A0 A1 WLEN VSS VSS VDD VDD low3 sky130_fd_sc_hd__and3_2

* high pair
xhigh0 a2_n a3_n VSS VSS VDD VDD high0 sky130_fd_sc_hd__and2_2
xhigh1 A2 a3_n VSS VSS VDD VDD high1 sky130_fd_sc_hd__and2_2
xhigh2 a2_n A3 VSS VSS VDD VDD high2 sky130_fd_sc_hd__and2_2
xhigh3 A2 A3 VSS VSS VDD VDD high3 sky130_fd_sc_hd__and2_2

* word-line drivers
xsel0 low0 high0 VSS VSS VDD VDD sel0_n sky130_fd_sc_hd__nand2_1
xdrv0 sel0_n VSS VSS VDD VDD WL0 sky130_fd_sc_hd__inv_2
xsel1 low1 high0 VSS VSS VDD VDD sel1_n sky130_fd_sc_hd__nand2_1
xdrv1 sel1_n VSS VSS VDD VDD WL1 sky130_fd_sc_hd__inv_2
xsel2 low2 high0 VSS VSS VDD VDD sel2_n sky130_fd_sc_hd__nand2_1
xdrv2 sel2_n VSS VSS VDD VDD WL2 sky130_fd_sc_hd__inv_2
xsel3 low3 high0 VSS VSS VDD VDD sel3_n sky130_fd_sc_hd__nand2_1
xdrv3 sel3_n VSS VSS VDD VDD WL3 sky130_fd_sc_hd__inv_2
xsel4 low0 high1 VSS VSS VDD VDD sel4_n sky130_fd_sc_hd__nand2_1
xdrv4 sel4_n VSS VSS VDD VDD WL4 sky130_fd_sc_hd__inv_2
xsel5 low1 high1 VSS VSS VDD VDD sel5_n sky130_fd_sc_hd__nand2_1
xdrv5 sel5_n VSS VSS VDD VDD WL5 sky130_fd_sc_hd__inv_2
xsel6 low2 high1 VSS VSS VDD VDD sel6_n sky130_fd_sc_hd__nand2_1
xdrv6 sel6_n VSS VSS VDD VDD WL6 sky130_fd_sc_hd__inv_2
xsel7 low3 high1 VSS VSS VDD VDD sel7_n sky130_fd_sc_hd__nand2_1
xdrv7 sel7_n VSS VSS VDD VDD WL7 sky130_fd_sc_hd__inv_2
xsel8 low0 high2 VSS VSS VDD VDD sel8_n sky130_fd_sc_hd__nand2_1
xdrv8 sel8_n VSS VSS VDD VDD WL8 sky130_fd_sc_hd__inv_2
xsel9 low1 high2 VSS VSS VDD VDD sel9_n sky130_fd_sc_hd__nand2_1
xdrv9 sel9_n VSS VSS VDD VDD WL9 sky130_fd_sc_hd__inv_2
xsel10 low2 high2 VSS VSS VDD VDD sel10_n sky130_fd_sc_hd__nand2_1
xdrv10 sel10_n VSS VSS VDD VDD WL10 sky130_fd_sc_hd__inv_2
xsel11 low3 high2 VSS VSS VDD VDD sel11_n sky130_fd_sc_hd__nand2_1
xdrv11 sel11_n VSS VSS VDD VDD WL11 sky130_fd_sc_hd__inv_2
xsel12 low0 high3 VSS VSS VDD VDD sel12_n sky130_fd_sc_hd__nand2_1
xdrv12 sel12_n VSS VSS VDD VDD WL12 sky130_fd_sc_hd__inv_2
xsel13 low1 high3 VSS VSS VDD VDD sel13_n sky130_fd_sc_hd__nand2_1
xdrv13 sel13_n VSS VSS VDD VDD WL13 sky130_fd_sc_hd__inv_2
xsel14 low2 high3 VSS VSS VDD VDD sel14_n sky130_fd_sc_hd__nand2_1
xdrv14 sel14_n VSS VSS VDD VDD WL14 sky130_fd_sc_hd__inv_2
xsel15 low3 high3 VSS VSS VDD VDD sel15_n sky130_fd_sc_hd__nand2_1
xdrv15 sel15_n VSS VSS VDD VDD WL15 sky130_fd_sc_hd__inv_2

* estimated wire loads, removed once the decoder is drawn
* address pins and their complements: 15 um of met1 to two of the four predecoder gates, at 0.15 fF/um
ca0 A0 VSS 2.3f
ca1 A1 VSS 2.3f
ca2 A2 VSS 2.3f
ca3 A3 VSS 2.3f
ca0_n a0_n VSS 2.3f
ca1_n a1_n VSS 2.3f
ca2_n a2_n VSS 2.3f
ca3_n a3_n VSS 2.3f
* word-line enable: 15 um of met1 to the four low predecoder gates
cwlen WLEN VSS 2.3f
* predecoder lines: 42 um of met1 along the 16 word-line drivers, beside the array's 16 rows of 2 um plus 10 um
clow0 low0 VSS 6.3f
clow1 low1 VSS 6.3f
clow2 low2 VSS 6.3f
clow3 low3 VSS 6.3f
chigh0 high0 VSS 6.3f
chigh1 high1 VSS 6.3f
chigh2 high2 VSS 6.3f
chigh3 high3 VSS 6.3f
.ends row_decoder
