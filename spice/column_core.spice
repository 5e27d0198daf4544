* column_core

* 16 cells on one pair of virtual rails, both sensing cells and the flag latch.
* Word 15 is the far end of the column from the sensing cells and the periphery.
.subckt column_core VDD VSS BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP WEC MASK CAL CLR
+ TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 FP FN FLAG

* array
xcell0 BL BLB WL0 VDDV GNDV VSS bitcell
xcell1 BL BLB WL1 VDDV GNDV VSS bitcell
xcell2 BL BLB WL2 VDDV GNDV VSS bitcell
xcell3 BL BLB WL3 VDDV GNDV VSS bitcell
xcell4 BL BLB WL4 VDDV GNDV VSS bitcell
xcell5 BL BLB WL5 VDDV GNDV VSS bitcell
xcell6 BL BLB WL6 VDDV GNDV VSS bitcell
xcell7 BL BLB WL7 VDDV GNDV VSS bitcell
xcell8 BL BLB WL8 VDDV GNDV VSS bitcell
xcell9 BL BLB WL9 VDDV GNDV VSS bitcell
xcell10 BL BLB WL10 VDDV GNDV VSS bitcell
xcell11 BL BLB WL11 VDDV GNDV VSS bitcell
xcell12 BL BLB WL12 VDDV GNDV VSS bitcell
xcell13 BL BLB WL13 VDDV GNDV VSS bitcell
xcell14 BL BLB WL14 VDDV GNDV VSS bitcell
xcell15 BL BLB WL15 VDDV GNDV VSS bitcell

* sensing cells and flag latch
xsv VDD VDDV VSS VBN WEC TP0 TP1 TP2 TP3 CAL MASK FIREP sense_vdd
xsg VDD GNDV VSS VBP RBYP TN0 TN1 TN2 TN3 CAL MASK FIREN sense_gnd
xfl VDD VSS FIREP FIREN MASK CLR FP FN FLAG flag_latch

* estimated wire loads, removed once the column is drawn
* bitlines: 16 cells at 2.0 um plus 10 um to the periphery, met1 at 0.15 fF/um
cbl BL VSS 6.3f
cblb BLB VSS 6.3f
* virtual rails: 42 um of met1 at 0.12 fF/um
cvddv VDDV VSS 5f
cgndv GNDV VSS 5f
* column n-well on VDDV: 42 um by 1.6 um over the substrate
xdnw VSS VDDV sky130_fd_pr__model__parasitic__diode_pd2nw area=67 perim=87
* flag line to the macro edge: 60 um of met2
cflag FLAG VSS 8f
.ends column_core
