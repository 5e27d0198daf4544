* una_bated_core

* 16 columns, the row decoder and timing on the left edge, one bias for all 32 sensing cells.
* Column 0 sits next to the row decoder, so column 15 is the far column.
.subckt una_bated_core VDD VSS CLK EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WM0 WM1 WM2 WM3 WM4 WM5 WM6 WM7 WM8 WM9 WM10 WM11 WM12 WM13 WM14 WM15
+ CAL CLR
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TP32 TP33 TP34 TP35 TP36 TP37 TP38 TP39 TP40 TP41 TP42 TP43 TP44 TP45 TP46 TP47 TP48 TP49 TP50 TP51 TP52 TP53 TP54 TP55 TP56 TP57 TP58 TP59 TP60 TP61 TP62 TP63
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 TN32 TN33 TN34 TN35 TN36 TN37 TN38 TN39 TN40 TN41 TN42 TN43 TN44 TN45 TN46 TN47 TN48 TN49 TN50 TN51 TN52 TN53 TN54 TN55 TN56 TN57 TN58 TN59 TN60 TN61 TN62 TN63
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15
+ FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 FLAG8 FLAG9 FLAG10 FLAG11 FLAG12 FLAG13 FLAG14 FLAG15

* bias, decoder and timing
xbias VDD VSS VBN VBP bias
xrd VDD VSS A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 row_decoder
xtm VDD VSS CLK EN WE WM0 WM1 WM2 WM3 WM4 WM5 WM6 WM7 WM8 WM9 WM10 WM11 WM12 WM13 WM14 WM15
+ PRE_N WLEN SAE RBYP WEC0 WEC1 WEC2 WEC3 WEC4 WEC5 WEC6 WEC7 WEC8 WEC9 WEC10 WEC11 WEC12 WEC13 WEC14 WEC15
+ MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15 timing

* columns
xcol0 VDD VSS bl0 blb0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK0 CAL CLR
+ TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 FP0 FN0 FLAG0 PRE_N WEC0 D0 SAE Q0 column
xcol1 VDD VSS bl1 blb1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK1 CAL CLR
+ TP4 TP5 TP6 TP7 TN4 TN5 TN6 TN7 FP1 FN1 FLAG1 PRE_N WEC1 D1 SAE Q1 column
xcol2 VDD VSS bl2 blb2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK2 CAL CLR
+ TP8 TP9 TP10 TP11 TN8 TN9 TN10 TN11 FP2 FN2 FLAG2 PRE_N WEC2 D2 SAE Q2 column
xcol3 VDD VSS bl3 blb3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK3 CAL CLR
+ TP12 TP13 TP14 TP15 TN12 TN13 TN14 TN15 FP3 FN3 FLAG3 PRE_N WEC3 D3 SAE Q3 column
xcol4 VDD VSS bl4 blb4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK4 CAL CLR
+ TP16 TP17 TP18 TP19 TN16 TN17 TN18 TN19 FP4 FN4 FLAG4 PRE_N WEC4 D4 SAE Q4 column
xcol5 VDD VSS bl5 blb5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK5 CAL CLR
+ TP20 TP21 TP22 TP23 TN20 TN21 TN22 TN23 FP5 FN5 FLAG5 PRE_N WEC5 D5 SAE Q5 column
xcol6 VDD VSS bl6 blb6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK6 CAL CLR
+ TP24 TP25 TP26 TP27 TN24 TN25 TN26 TN27 FP6 FN6 FLAG6 PRE_N WEC6 D6 SAE Q6 column
xcol7 VDD VSS bl7 blb7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK7 CAL CLR
+ TP28 TP29 TP30 TP31 TN28 TN29 TN30 TN31 FP7 FN7 FLAG7 PRE_N WEC7 D7 SAE Q7 column
xcol8 VDD VSS bl8 blb8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK8 CAL CLR
+ TP32 TP33 TP34 TP35 TN32 TN33 TN34 TN35 FP8 FN8 FLAG8 PRE_N WEC8 D8 SAE Q8 column
xcol9 VDD VSS bl9 blb9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK9 CAL CLR
+ TP36 TP37 TP38 TP39 TN36 TN37 TN38 TN39 FP9 FN9 FLAG9 PRE_N WEC9 D9 SAE Q9 column
xcol10 VDD VSS bl10 blb10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK10 CAL CLR
+ TP40 TP41 TP42 TP43 TN40 TN41 TN42 TN43 FP10 FN10 FLAG10 PRE_N WEC10 D10 SAE Q10 column
xcol11 VDD VSS bl11 blb11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK11 CAL CLR
+ TP44 TP45 TP46 TP47 TN44 TN45 TN46 TN47 FP11 FN11 FLAG11 PRE_N WEC11 D11 SAE Q11 column
xcol12 VDD VSS bl12 blb12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK12 CAL CLR
+ TP48 TP49 TP50 TP51 TN48 TN49 TN50 TN51 FP12 FN12 FLAG12 PRE_N WEC12 D12 SAE Q12 column
xcol13 VDD VSS bl13 blb13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK13 CAL CLR
+ TP52 TP53 TP54 TP55 TN52 TN53 TN54 TN55 FP13 FN13 FLAG13 PRE_N WEC13 D13 SAE Q13 column
xcol14 VDD VSS bl14 blb14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK14 CAL CLR
+ TP56 TP57 TP58 TP59 TN56 TN57 TN58 TN59 FP14 FN14 FLAG14 PRE_N WEC14 D14 SAE Q14 column
xcol15 VDD VSS bl15 blb15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBN VBP RBYP MASK15 CAL CLR
+ TP60 TP61 TP62 TP63 TN60 TN61 TN62 TN63 FP15 FN15 FLAG15 PRE_N WEC15 D15 SAE Q15 column

* estimated wire loads, removed once the core is drawn
* word lines: 16 columns at 4.5 um, met1 at 0.15 fF/um
cwl0 WL0 VSS 11f
cwl1 WL1 VSS 11f
cwl2 WL2 VSS 11f
cwl3 WL3 VSS 11f
cwl4 WL4 VSS 11f
cwl5 WL5 VSS 11f
cwl6 WL6 VSS 11f
cwl7 WL7 VSS 11f
cwl8 WL8 VSS 11f
cwl9 WL9 VSS 11f
cwl10 WL10 VSS 11f
cwl11 WL11 VSS 11f
cwl12 WL12 VSS 11f
cwl13 WL13 VSS 11f
cwl14 WL14 VSS 11f
cwl15 WL15 VSS 11f
* shared column controls: 80 um of met2 each
cpre PRE_N VSS 12f
csae SAE VSS 12f
crbyp RBYP VSS 12f
ccal CAL VSS 12f
cclr CLR VSS 12f
* per-column write enables and masks: 4.5 um per column along the array plus 20 um down the column, met2 at 0.15 fF/um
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
.ends una_bated_core
