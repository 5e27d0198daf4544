v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
W=1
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
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=GNDV}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VSS}
T {series device} 160 -370 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=GNDV}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=RBYP}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
T {read bypass: a 50 uA read current lifts GNDV by about 10 mV} 160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MLS
W=0.42
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l9 lab=vl}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=vl}
C {lab_pin.sym} 120 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l12 lab=VSS}
T {level shift, MC is a 1:16 mirror of it} 160 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=CV model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l13 lab=vl}
C {lab_pin.sym} 100 330 0 1 {name=l14 lab=VSS}
T {holds vl through a strike} 160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MPR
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
C {lab_pin.sym} 120 470 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 120 530 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 120 500 0 1 {name=l18 lab=VDD}
T {one unit, 100 nA into the trim diode} 160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MND
W=0.42
L=8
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
C {lab_pin.sym} 120 670 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 80 700 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 120 730 0 1 {name=l21 lab=vl}
C {lab_pin.sym} 120 700 0 1 {name=l22 lab=VSS}
T {trim diode base, 4 units} 160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=IT0P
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
C {lab_pin.sym} 120 870 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 80 900 0 0 {name=l24 lab=T0}
C {lab_pin.sym} 120 930 0 1 {name=l25 lab=tb0}
C {lab_pin.sym} 120 900 0 1 {name=l26 lab=VDD}
T {bit inverter} 160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=IT0N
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
C {lab_pin.sym} 120 1070 0 1 {name=l27 lab=tb0}
C {lab_pin.sym} 80 1100 0 0 {name=l28 lab=T0}
C {lab_pin.sym} 120 1130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 120 1100 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MNS0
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
C {lab_pin.sym} 540 -330 0 1 {name=l31 lab=y0}
C {lab_pin.sym} 500 -300 0 0 {name=l32 lab=tb0}
C {lab_pin.sym} 540 -270 0 1 {name=l33 lab=vl}
C {lab_pin.sym} 540 -300 0 1 {name=l34 lab=VSS}
T {bit 0 switch} 580 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MNU0
W=0.42
L=8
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
C {lab_pin.sym} 540 -130 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 500 -100 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 540 -70 0 1 {name=l37 lab=y0}
C {lab_pin.sym} 540 -100 0 1 {name=l38 lab=VSS}
T {a set bit removes its diode units and raises the load current} 580 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=IT1P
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
C {lab_pin.sym} 540 70 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 500 100 0 0 {name=l40 lab=T1}
C {lab_pin.sym} 540 130 0 1 {name=l41 lab=tb1}
C {lab_pin.sym} 540 100 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=IT1N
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
C {lab_pin.sym} 540 270 0 1 {name=l43 lab=tb1}
C {lab_pin.sym} 500 300 0 0 {name=l44 lab=T1}
C {lab_pin.sym} 540 330 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 540 300 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MNS1
W=0.42
L=0.15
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
C {lab_pin.sym} 540 470 0 1 {name=l47 lab=y1}
C {lab_pin.sym} 500 500 0 0 {name=l48 lab=tb1}
C {lab_pin.sym} 540 530 0 1 {name=l49 lab=vl}
C {lab_pin.sym} 540 500 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=MNU1
W=0.42
L=8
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
C {lab_pin.sym} 540 670 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 500 700 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 540 730 0 1 {name=l53 lab=y1}
C {lab_pin.sym} 540 700 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=IT2P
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
C {lab_pin.sym} 540 870 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 500 900 0 0 {name=l56 lab=T2}
C {lab_pin.sym} 540 930 0 1 {name=l57 lab=tb2}
C {lab_pin.sym} 540 900 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=IT2N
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
C {lab_pin.sym} 540 1070 0 1 {name=l59 lab=tb2}
C {lab_pin.sym} 500 1100 0 0 {name=l60 lab=T2}
C {lab_pin.sym} 540 1130 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 540 1100 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=MNS2
W=0.42
L=0.15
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
C {lab_pin.sym} 960 -330 0 1 {name=l63 lab=y2}
C {lab_pin.sym} 920 -300 0 0 {name=l64 lab=tb2}
C {lab_pin.sym} 960 -270 0 1 {name=l65 lab=vl}
C {lab_pin.sym} 960 -300 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 -100 0 0 {name=MNU2
W=0.42
L=8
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
C {lab_pin.sym} 960 -130 0 1 {name=l67 lab=nb}
C {lab_pin.sym} 920 -100 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 960 -70 0 1 {name=l69 lab=y2}
C {lab_pin.sym} 960 -100 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=IT3P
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
C {lab_pin.sym} 960 70 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 920 100 0 0 {name=l72 lab=T3}
C {lab_pin.sym} 960 130 0 1 {name=l73 lab=tb3}
C {lab_pin.sym} 960 100 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=IT3N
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
C {lab_pin.sym} 960 270 0 1 {name=l75 lab=tb3}
C {lab_pin.sym} 920 300 0 0 {name=l76 lab=T3}
C {lab_pin.sym} 960 330 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 960 300 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 500 0 0 {name=MNS3
W=0.42
L=0.15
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
C {lab_pin.sym} 960 470 0 1 {name=l79 lab=y3}
C {lab_pin.sym} 920 500 0 0 {name=l80 lab=tb3}
C {lab_pin.sym} 960 530 0 1 {name=l81 lab=vl}
C {lab_pin.sym} 960 500 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=MNU3
W=0.42
L=8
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
C {lab_pin.sym} 960 670 0 1 {name=l83 lab=nb}
C {lab_pin.sym} 920 700 0 0 {name=l84 lab=nb}
C {lab_pin.sym} 960 730 0 1 {name=l85 lab=y3}
C {lab_pin.sym} 960 700 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 900 0 0 {name=CG model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 870 0 1 {name=l87 lab=nb}
C {lab_pin.sym} 940 930 0 1 {name=l88 lab=vl}
T {keeps nb on vl against the det swing} 1000 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1100 0 0 {name=IMP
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
C {lab_pin.sym} 960 1070 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 920 1100 0 0 {name=l90 lab=MASK}
C {lab_pin.sym} 960 1130 0 1 {name=l91 lab=maskb}
C {lab_pin.sym} 960 1100 0 1 {name=l92 lab=VDD}
T {mask inverter} 1000 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -300 0 0 {name=IMN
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
C {lab_pin.sym} 1380 -330 0 1 {name=l93 lab=maskb}
C {lab_pin.sym} 1340 -300 0 0 {name=l94 lab=MASK}
C {lab_pin.sym} 1380 -270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1380 -300 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -100 0 0 {name=ICP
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
C {lab_pin.sym} 1380 -130 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1340 -100 0 0 {name=l98 lab=CAL}
C {lab_pin.sym} 1380 -70 0 1 {name=l99 lab=calb}
C {lab_pin.sym} 1380 -100 0 1 {name=l100 lab=VDD}
T {guard inverter} 1420 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=ICN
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
C {lab_pin.sym} 1380 70 0 1 {name=l101 lab=calb}
C {lab_pin.sym} 1340 100 0 0 {name=l102 lab=CAL}
C {lab_pin.sym} 1380 130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1380 100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MSW
W=2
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
C {lab_pin.sym} 1380 270 0 1 {name=l105 lab=top}
C {lab_pin.sym} 1340 300 0 0 {name=l106 lab=maskb}
C {lab_pin.sym} 1380 330 0 1 {name=l107 lab=GNDV}
C {lab_pin.sym} 1380 300 0 1 {name=l108 lab=VSS}
T {coupling switch} 1420 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 500 0 0 {name=MSH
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
C {lab_pin.sym} 1380 470 0 1 {name=l109 lab=top}
C {lab_pin.sym} 1340 500 0 0 {name=l110 lab=MASK}
C {lab_pin.sym} 1380 530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1380 500 0 1 {name=l112 lab=VSS}
T {MASK parks the coupling cap on VSS} 1420 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 700 0 0 {name=CC model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 670 0 1 {name=l113 lab=top}
C {lab_pin.sym} 1360 730 0 1 {name=l114 lab=s}
T {72 fF against a smaller rail than VDDV} 1420 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 900 0 0 {name=MD
W=4
L=0.3
nf=2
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
C {lab_pin.sym} 1380 870 0 1 {name=l115 lab=s}
C {lab_pin.sym} 1340 900 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1380 930 0 1 {name=l117 lab=det}
C {lab_pin.sym} 1380 900 0 1 {name=l118 lab=VDD}
T {source-driven detector, gate on VSS} 1420 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1100 0 0 {name=MT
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
C {lab_pin.sym} 1380 1070 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1340 1100 0 0 {name=l120 lab=VBP}
C {lab_pin.sym} 1380 1130 0 1 {name=l121 lab=s}
C {lab_pin.sym} 1380 1100 0 1 {name=l122 lab=VDD}
T {tail, 2 units = 200 nA} 1420 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -300 0 0 {name=MG
W=0.5
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 -330 0 1 {name=l123 lab=gx}
C {lab_pin.sym} 1760 -300 0 0 {name=l124 lab=VBP}
C {lab_pin.sym} 1800 -270 0 1 {name=l125 lab=s}
C {lab_pin.sym} 1800 -300 0 1 {name=l126 lab=VDD}
T {guard, 4 units} 1840 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -100 0 0 {name=MGS
W=0.84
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
C {lab_pin.sym} 1800 -130 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1760 -100 0 0 {name=l128 lab=calb}
C {lab_pin.sym} 1800 -70 0 1 {name=l129 lab=gx}
C {lab_pin.sym} 1800 -100 0 1 {name=l130 lab=VDD}
T {guard switch} 1840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 100 0 0 {name=ML
W=0.42
L=0.35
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
C {lab_pin.sym} 1800 70 0 1 {name=l131 lab=det}
C {lab_pin.sym} 1760 100 0 0 {name=l132 lab=nb}
C {lab_pin.sym} 1800 130 0 1 {name=l133 lab=vl}
C {lab_pin.sym} 1800 100 0 1 {name=l134 lab=VSS}
T {load} 1840 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 300 0 0 {name=MC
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1800 270 0 1 {name=l135 lab=o}
C {lab_pin.sym} 1760 300 0 0 {name=l136 lab=det}
C {lab_pin.sym} 1800 330 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1800 300 0 1 {name=l138 lab=VSS}
T {comparator} 1840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 500 0 0 {name=MK
W=0.5
L=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 470 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1760 500 0 0 {name=l140 lab=VBP}
C {lab_pin.sym} 1800 530 0 1 {name=l141 lab=o}
C {lab_pin.sym} 1800 500 0 1 {name=l142 lab=VDD}
T {comparator source, 3 units} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 700 0 0 {name=IB1P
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
C {lab_pin.sym} 1800 670 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1760 700 0 0 {name=l144 lab=o}
C {lab_pin.sym} 1800 730 0 1 {name=l145 lab=FIRE}
C {lab_pin.sym} 1800 700 0 1 {name=l146 lab=VDD}
T {output inverter} 1840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 900 0 0 {name=IB1N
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
C {lab_pin.sym} 1800 870 0 1 {name=l147 lab=FIRE}
C {lab_pin.sym} 1760 900 0 0 {name=l148 lab=o}
C {lab_pin.sym} 1800 930 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1800 900 0 1 {name=l150 lab=VSS}
T {GND rail sensor: series NMOS, read bypass, source-coupled detector, trimmed load} -300 -560 0 0 0.3 0.3 {}
T {VBP sets 100 nA in one pfet unit W=0.5 L=1; the tail is 2 units} -300 -520 0 0 0.25 0.25 {}
