* gnd_rail: capacitance and leakage of GNDV with the 16 cells of a column

vsupply VDD 0 {vdd}
vss VSS 0 0

* 16 cells, odd words holding 1, bitlines precharged, word lines low
xcell0 VDD VDD VSS VDD GNDV VSS bitcell
xcell1 VDD VDD VSS VDD GNDV VSS bitcell
xcell2 VDD VDD VSS VDD GNDV VSS bitcell
xcell3 VDD VDD VSS VDD GNDV VSS bitcell
xcell4 VDD VDD VSS VDD GNDV VSS bitcell
xcell5 VDD VDD VSS VDD GNDV VSS bitcell
xcell6 VDD VDD VSS VDD GNDV VSS bitcell
xcell7 VDD VDD VSS VDD GNDV VSS bitcell
xcell8 VDD VDD VSS VDD GNDV VSS bitcell
xcell9 VDD VDD VSS VDD GNDV VSS bitcell
xcell10 VDD VDD VSS VDD GNDV VSS bitcell
xcell11 VDD VDD VSS VDD GNDV VSS bitcell
xcell12 VDD VDD VSS VDD GNDV VSS bitcell
xcell13 VDD VDD VSS VDD GNDV VSS bitcell
xcell14 VDD VDD VSS VDD GNDV VSS bitcell
xcell15 VDD VDD VSS VDD GNDV VSS bitcell
vgndv GNDV VSS dc 0 ac 1
.nodeset v(xcell0.q)=0 v(xcell0.qb)={vdd}
.nodeset v(xcell1.q)={vdd} v(xcell1.qb)=0
.nodeset v(xcell2.q)=0 v(xcell2.qb)={vdd}
.nodeset v(xcell3.q)={vdd} v(xcell3.qb)=0
.nodeset v(xcell4.q)=0 v(xcell4.qb)={vdd}
.nodeset v(xcell5.q)={vdd} v(xcell5.qb)=0
.nodeset v(xcell6.q)=0 v(xcell6.qb)={vdd}
.nodeset v(xcell7.q)={vdd} v(xcell7.qb)=0
.nodeset v(xcell8.q)=0 v(xcell8.qb)={vdd}
.nodeset v(xcell9.q)={vdd} v(xcell9.qb)=0
.nodeset v(xcell10.q)=0 v(xcell10.qb)={vdd}
.nodeset v(xcell11.q)={vdd} v(xcell11.qb)=0
.nodeset v(xcell12.q)=0 v(xcell12.qb)={vdd}
.nodeset v(xcell13.q)={vdd} v(xcell13.qb)=0
.nodeset v(xcell14.q)=0 v(xcell14.qb)={vdd}
.nodeset v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
op
let leak_na = i(vgndv) * 1e9
echo "gndv_leak_na = $&leak_na"
ac lin 1 100meg 100meg
let cap = imag(i(vgndv)) / (2 * pi * 100e6)
let cap_ff = abs(cap) * 1e15
echo "gndv_cells_ff = $&cap_ff"
.endc
.end
