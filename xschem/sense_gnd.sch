v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GND rail sensor: slow series NMOS with read bypass, gate-coupled detector with trimmed diode} -300 -520 0 0 0.3 0.3 {}
T {VBP sets 50 nA in one pfet unit W=0.5 L=1; detector and diode units are nfet W=0.42 L=0.5} -300 -485 0 0 0.25 0.25 {}
T {GNDV rises on p-drain strikes; n-drain strikes are left to the VDD sensor} -300 -460 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=GNDV}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=VBP}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=RBYP}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=T0}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=T1}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=T2}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=T3}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=CAL}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=MASK}
C {opin.sym} -300 -70 0 0 {name=p12 lab=FIRE}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MS
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {series device: slow, so a rise of GNDV lasts} 140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=GNDV}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MB
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {read bypass: a 50 uA read lifts GNDV by about 10 mV} 140 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=GNDV}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=RBYP}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CG model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
T {100 fF: couples GNDV to the detector gate} 140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 70 0 1 {name=l9 lab=GNDV}
C {lab_pin.sym} 100 130 0 1 {name=l10 lab=g}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MPR
W=0.5
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {100 nA into the diode units} 140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 80 300 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 120 330 0 1 {name=l13 lab=g}
C {lab_pin.sym} 120 300 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MND
W=0.42
L=0.5
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {diode base: 6 units} 140 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 470 0 1 {name=l15 lab=g}
C {lab_pin.sym} 80 500 0 0 {name=l16 lab=g}
C {lab_pin.sym} 120 530 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MW0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {a set bit adds its diode units and lowers the detector current} 140 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 670 0 1 {name=l19 lab=g}
C {lab_pin.sym} 80 700 0 0 {name=l20 lab=T0}
C {lab_pin.sym} 120 730 0 1 {name=l21 lab=d0}
C {lab_pin.sym} 120 700 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MND0
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1 diode units} 140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 870 0 1 {name=l23 lab=d0}
C {lab_pin.sym} 80 900 0 0 {name=l24 lab=g}
C {lab_pin.sym} 120 930 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 120 900 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MW1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1070 0 1 {name=l27 lab=g}
C {lab_pin.sym} 80 1100 0 0 {name=l28 lab=T1}
C {lab_pin.sym} 120 1130 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 120 1100 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -300 0 0 {name=MND1
W=0.42
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=l31 lab=d1}
C {lab_pin.sym} 540 -300 0 0 {name=l32 lab=g}
C {lab_pin.sym} 580 -270 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 580 -300 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=MW2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -130 0 1 {name=l35 lab=g}
C {lab_pin.sym} 540 -100 0 0 {name=l36 lab=T2}
C {lab_pin.sym} 580 -70 0 1 {name=l37 lab=d2}
C {lab_pin.sym} 580 -100 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MND2
W=0.42
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 70 0 1 {name=l39 lab=d2}
C {lab_pin.sym} 540 100 0 0 {name=l40 lab=g}
C {lab_pin.sym} 580 130 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 580 100 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MW3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 270 0 1 {name=l43 lab=g}
C {lab_pin.sym} 540 300 0 0 {name=l44 lab=T3}
C {lab_pin.sym} 580 330 0 1 {name=l45 lab=d3}
C {lab_pin.sym} 580 300 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=MND3
W=0.42
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 470 0 1 {name=l47 lab=d3}
C {lab_pin.sym} 540 500 0 0 {name=l48 lab=g}
C {lab_pin.sym} 580 530 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 580 500 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 700 0 0 {name=MDN
W=0.42
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {detector: 4 units} 600 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 670 0 1 {name=l51 lab=det}
C {lab_pin.sym} 540 700 0 0 {name=l52 lab=g}
C {lab_pin.sym} 580 730 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 580 700 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=MDG
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {guard: one more detector unit under CAL} 600 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 870 0 1 {name=l55 lab=dg}
C {lab_pin.sym} 540 900 0 0 {name=l56 lab=g}
C {lab_pin.sym} 580 930 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 580 900 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1100 0 0 {name=MGS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {guard switch} 600 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1070 0 1 {name=l59 lab=det}
C {lab_pin.sym} 540 1100 0 0 {name=l60 lab=CAL}
C {lab_pin.sym} 580 1130 0 1 {name=l61 lab=dg}
C {lab_pin.sym} 580 1100 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -300 0 0 {name=ML
W=1.1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {load: 2.2 units, so codes 0 to 3 trip at rest} 1060 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -330 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1000 -300 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 1040 -270 0 1 {name=l65 lab=det}
C {lab_pin.sym} 1040 -300 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -100 0 0 {name=MPK
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {MASK parks det at VDD} 1060 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -130 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1000 -100 0 0 {name=l68 lab=maskb}
C {lab_pin.sym} 1040 -70 0 1 {name=l69 lab=det}
C {lab_pin.sym} 1040 -100 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=MIMP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {mask inverter} 1060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 70 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1000 100 0 0 {name=l72 lab=MASK}
C {lab_pin.sym} 1040 130 0 1 {name=l73 lab=maskb}
C {lab_pin.sym} 1040 100 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MIMN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 270 0 1 {name=l75 lab=maskb}
C {lab_pin.sym} 1000 300 0 0 {name=l76 lab=MASK}
C {lab_pin.sym} 1040 330 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1040 300 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 500 0 0 {name=MPB
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {one unit for the local nfet bias} 1060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 470 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1000 500 0 0 {name=l80 lab=VBP}
C {lab_pin.sym} 1040 530 0 1 {name=l81 lab=nb}
C {lab_pin.sym} 1040 500 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 700 0 0 {name=MNB
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {nfet unit diode} 1060 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 670 0 1 {name=l83 lab=nb}
C {lab_pin.sym} 1000 700 0 0 {name=l84 lab=nb}
C {lab_pin.sym} 1040 730 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1040 700 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 900 0 0 {name=MI1P
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {skewed inverter: trips once det falls about 0.35 V} 1060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 870 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1000 900 0 0 {name=l88 lab=det}
C {lab_pin.sym} 1040 930 0 1 {name=l89 lab=o}
C {lab_pin.sym} 1040 900 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1100 0 0 {name=MI1N
W=0.5
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {two units of sink} 1060 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1070 0 1 {name=l91 lab=o}
C {lab_pin.sym} 1000 1100 0 0 {name=l92 lab=nb}
C {lab_pin.sym} 1040 1130 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1040 1100 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -300 0 0 {name=MI2P
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {buffer, long to limit the crowbar while o settles} 1520 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -330 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1460 -300 0 0 {name=l96 lab=o}
C {lab_pin.sym} 1500 -270 0 1 {name=l97 lab=ob}
C {lab_pin.sym} 1500 -300 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -100 0 0 {name=MI2N
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 -130 0 1 {name=l99 lab=ob}
C {lab_pin.sym} 1460 -100 0 0 {name=l100 lab=o}
C {lab_pin.sym} 1500 -70 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1500 -100 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 100 0 0 {name=MI3P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 70 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1460 100 0 0 {name=l104 lab=ob}
C {lab_pin.sym} 1500 130 0 1 {name=l105 lab=FIRE}
C {lab_pin.sym} 1500 100 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=MI3N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 270 0 1 {name=l107 lab=FIRE}
C {lab_pin.sym} 1460 300 0 0 {name=l108 lab=ob}
C {lab_pin.sym} 1500 330 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1500 300 0 1 {name=l110 lab=VSS}
