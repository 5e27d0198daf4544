* column

* column_core with its precharge, write driver and sense amplifier
.subckt column VDD VSS BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK CAL CLR
+ TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 FP FN FLAG PRE_N WEC D SAE Q
xcc VDD VSS BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP WEC MASK CAL CLR
+ TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 FP FN FLAG column_core
xpre VDD BL BLB PRE_N precharge
xwd VDD VSS BL BLB D WEC write_driver
xsa VDD VSS BL BLB SAE Q sense_amp

* estimated wire load, removed once the column is drawn
* sense output to the macro edge: 65 um of met2 at 0.15 fF/um
cq Q VSS 10f
.ends column
